v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=pg}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=osc_en}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=hold}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=mid}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=sout}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=seta}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=drive1}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=drive2}
C {opin.sym} -400 -170 0 0 {name=p12 lab=join}
C {opin.sym} -400 -140 0 0 {name=p13 lab=joinb}
T {bias} -20 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MPDET l=64u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA from the bias block's shared gate, same as its servo mirrors} -260 50 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA diode, dense enough to stay saturated when hot} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNTH l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail of the upper comparator, copy of MNB} 340 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=tailh}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPB l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNB into MPB} 640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA diode for the pmos copies} 940 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPTL l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail of the lower comparator, copy of MPB} 1240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=taill}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CIB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {about 0.15 pF, keeps the switching nodes' kicks off ibias and so off the shared mirror} 1520 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 1500 30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CPB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {about 0.15 pF, the same for pbias} 1820 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l28 lab=pbias}
T {thresholds} -20 300 0 0 0.3 0.3 {}
T {24 equal units from vdd to vss, taps 7 units from the top and 5 from the bottom, so the thresholds sit at
17/24 and 5/24 of the supply, 0.25 of it either side of mid (0.46); at 1.08 V that is 0.27 V, past the
0.24 V of the largest wanted signal and short of the 0.31 to 0.35 V where the slow corner starts its cycle} -20 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=RT1 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 100 530 0 0 {name=l30 lab=r1}
T {0.5 MOhm unit, 0.1 uA at 1.2 V} 120 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RT2 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 470 0 0 {name=l31 lab=r1}
C {lab_pin.sym} 250 530 0 0 {name=l32 lab=r2}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RT3 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l33 lab=r2}
C {lab_pin.sym} 400 530 0 0 {name=l34 lab=r3}
C {sg13g2_pr/rppd.sym} 550 500 0 0 {name=RT4 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 470 0 0 {name=l35 lab=r3}
C {lab_pin.sym} 550 530 0 0 {name=l36 lab=r4}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RT5 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l37 lab=r4}
C {lab_pin.sym} 700 530 0 0 {name=l38 lab=r5}
C {sg13g2_pr/rppd.sym} 850 500 0 0 {name=RT6 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 470 0 0 {name=l39 lab=r5}
C {lab_pin.sym} 850 530 0 0 {name=l40 lab=r6}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RT7 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l41 lab=r6}
C {lab_pin.sym} 1000 530 0 0 {name=l42 lab=thh}
C {sg13g2_pr/rppd.sym} 1150 500 0 0 {name=RT8 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 470 0 0 {name=l43 lab=thh}
C {lab_pin.sym} 1150 530 0 0 {name=l44 lab=r8}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=RT9 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l45 lab=r8}
C {lab_pin.sym} 1300 530 0 0 {name=l46 lab=r9}
C {sg13g2_pr/rppd.sym} 1450 500 0 0 {name=RT10 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 470 0 0 {name=l47 lab=r9}
C {lab_pin.sym} 1450 530 0 0 {name=l48 lab=r10}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RT11 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l49 lab=r10}
C {lab_pin.sym} 1600 530 0 0 {name=l50 lab=r11}
C {sg13g2_pr/rppd.sym} 1750 500 0 0 {name=RT12 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l51 lab=r11}
C {lab_pin.sym} 1750 530 0 0 {name=l52 lab=r12}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=RT13 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=l53 lab=r12}
C {lab_pin.sym} 100 730 0 0 {name=l54 lab=r13}
C {sg13g2_pr/rppd.sym} 250 700 0 0 {name=RT14 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 670 0 0 {name=l55 lab=r13}
C {lab_pin.sym} 250 730 0 0 {name=l56 lab=r14}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RT15 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l57 lab=r14}
C {lab_pin.sym} 400 730 0 0 {name=l58 lab=r15}
C {sg13g2_pr/rppd.sym} 550 700 0 0 {name=RT16 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 670 0 0 {name=l59 lab=r15}
C {lab_pin.sym} 550 730 0 0 {name=l60 lab=r16}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RT17 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=l61 lab=r16}
C {lab_pin.sym} 700 730 0 0 {name=l62 lab=r17}
C {sg13g2_pr/rppd.sym} 850 700 0 0 {name=RT18 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 670 0 0 {name=l63 lab=r17}
C {lab_pin.sym} 850 730 0 0 {name=l64 lab=r18}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RT19 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l65 lab=r18}
C {lab_pin.sym} 1000 730 0 0 {name=l66 lab=thl}
C {sg13g2_pr/rppd.sym} 1150 700 0 0 {name=RT20 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 670 0 0 {name=l67 lab=thl}
C {lab_pin.sym} 1150 730 0 0 {name=l68 lab=r20}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=RT21 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 670 0 0 {name=l69 lab=r20}
C {lab_pin.sym} 1300 730 0 0 {name=l70 lab=r21}
C {sg13g2_pr/rppd.sym} 1450 700 0 0 {name=RT22 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 670 0 0 {name=l71 lab=r21}
C {lab_pin.sym} 1450 730 0 0 {name=l72 lab=r22}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RT23 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l73 lab=r22}
C {lab_pin.sym} 1600 730 0 0 {name=l74 lab=r23}
C {sg13g2_pr/rppd.sym} 1750 700 0 0 {name=RT24 w=0.5e-6 l=985e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 670 0 0 {name=l75 lab=r23}
C {lab_pin.sym} 1750 730 0 0 {name=l76 lab=vss}
T {upper comparator, hb falls when out is above thh} -20 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MHO l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2.3 um2, about 9 mV of offset at 3 sigma with the mirror, and little gate capacitance on out} 40 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=dh}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=out}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=tailh}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MHT l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MHO} 340 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1070 0 1 {name=l81 lab=hi1}
C {lab_pin.sym} 280 1100 0 0 {name=l82 lab=thh}
C {lab_pin.sym} 320 1130 0 1 {name=l83 lab=tailh}
C {lab_pin.sym} 320 1100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MHD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long diode, 8 um2 for offset} 640 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1070 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l86 lab=dh}
C {lab_pin.sym} 620 1130 0 1 {name=l87 lab=dh}
C {lab_pin.sym} 620 1100 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MHM l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MHD} 940 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1070 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l90 lab=dh}
C {lab_pin.sym} 920 1130 0 1 {name=l91 lab=hi1}
C {lab_pin.sym} 920 1100 0 1 {name=l92 lab=vdd}
T {hi1 cannot fall below tailh, about 0.5 V, so a second stage gives a full swing} 1180 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MHS l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage, fully on with hi1 at tailh} 1240 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l94 lab=hi1}
C {lab_pin.sym} 1220 1130 0 1 {name=l95 lab=hb}
C {lab_pin.sym} 1220 1100 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MHK l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same W/L as MNB, about 20 nA} 1540 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1070 0 1 {name=l97 lab=hb}
C {lab_pin.sym} 1480 1100 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1520 1130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l100 lab=vss}
T {lower comparator, lb falls when out is below thl} -20 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MLO l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2.3 um2, about 9 mV of offset at 3 sigma with the mirror, and little gate capacitance on out} 40 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 1 {name=l101 lab=taill}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=out}
C {lab_pin.sym} 20 1530 0 1 {name=l103 lab=lo1}
C {lab_pin.sym} 20 1500 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MLT l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MLO} 340 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1470 0 1 {name=l105 lab=taill}
C {lab_pin.sym} 280 1500 0 0 {name=l106 lab=thl}
C {lab_pin.sym} 320 1530 0 1 {name=l107 lab=dl}
C {lab_pin.sym} 320 1500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MLD l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long diode, 8 um2 for offset} 640 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1470 0 1 {name=l109 lab=dl}
C {lab_pin.sym} 580 1500 0 0 {name=l110 lab=dl}
C {lab_pin.sym} 620 1530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MLM l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MLD} 940 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1470 0 1 {name=l113 lab=lo1}
C {lab_pin.sym} 880 1500 0 0 {name=l114 lab=dl}
C {lab_pin.sym} 920 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l116 lab=vss}
T {lo1 cannot rise above taill, about 0.7 V, so a second stage gives a full swing} 1180 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MLS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage, fully on with lo1 at taill} 1240 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l117 lab=lb}
C {lab_pin.sym} 1180 1500 0 0 {name=l118 lab=lo1}
C {lab_pin.sym} 1220 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MLK l=3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same W/L as MPB, about 20 nA} 1540 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 1520 1530 0 1 {name=l123 lab=lb}
C {lab_pin.sym} 1520 1500 0 1 {name=l124 lab=vdd}
T {trigger, off in calibration and through hold} 1480 -200 0 0 0.3 0.3 {}
T {in calibration C1 is off the input, so no overload can reach the filter, and the relay's swing is left alone;
through hold both integrators are held at vcm already} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {trig is low unless hb or lb is low, with osc_en and hold low} 2140 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l126 lab=osc_en}
C {lab_pin.sym} 2120 30 0 1 {name=l127 lab=trm1}
C {lab_pin.sym} 2120 0 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {in series with MTP1} 2440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l129 lab=trm1}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 2420 30 0 1 {name=l131 lab=trm2}
C {lab_pin.sym} 2420 0 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MTP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {in parallel with MTP4} 2740 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l133 lab=trm2}
C {lab_pin.sym} 2680 0 0 0 {name=l134 lab=hb}
C {lab_pin.sym} 2720 30 0 1 {name=l135 lab=trig}
C {lab_pin.sym} 2720 0 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MTP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {in parallel with MTP3} 3040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -30 0 1 {name=l137 lab=trm2}
C {lab_pin.sym} 2980 0 0 0 {name=l138 lab=lb}
C {lab_pin.sym} 3020 30 0 1 {name=l139 lab=trig}
C {lab_pin.sym} 3020 0 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {in series with MTN2} 2140 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l141 lab=trig}
C {lab_pin.sym} 2080 300 0 0 {name=l142 lab=hb}
C {lab_pin.sym} 2120 330 0 1 {name=l143 lab=trn}
C {lab_pin.sym} 2120 300 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {in series with MTN1} 2440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 1 {name=l145 lab=trn}
C {lab_pin.sym} 2380 300 0 0 {name=l146 lab=lb}
C {lab_pin.sym} 2420 330 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MTN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds trig low in calibration} 2740 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 270 0 1 {name=l149 lab=trig}
C {lab_pin.sym} 2680 300 0 0 {name=l150 lab=osc_en}
C {lab_pin.sym} 2720 330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2720 300 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MTN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds trig low through hold} 3040 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 270 0 1 {name=l153 lab=trig}
C {lab_pin.sym} 2980 300 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 3020 330 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l156 lab=vss}
T {one-shot} 1480 600 0 0 0.3 0.3 {}
T {a rising trig lifts kick through CK, and while kick is high MXU fills CX; RK1 to RK8 drain kick within about 1 us
and MXS empties CX with 20 nA, so ovl lasts about C V / I = 20 us whatever the length of the overload; kick is
AC-coupled, so at any DC point ovl is low and cannot hold the filter at vcm with the servos frozen; every idle
node of the one-shot and of the freeze timer rests at vss, where gmin stepping pulls it too, because with idle
levels at vdd held by nA sources the operating point was lost at some codes} 1480 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CK model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
T {about 0.18 pF, lifts kick to about 0.95 of the supply} 1520 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 770 0 1 {name=l157 lab=trig}
C {lab_pin.sym} 1500 830 0 1 {name=l158 lab=kick}
C {sg13g2_pr/rhigh.sym} 1500 1000 0 0 {name=RK1 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l159 lab=kick}
C {lab_pin.sym} 1500 1030 0 0 {name=l160 lab=k1}
T {about 0.67 MOhm each, 5.3 MOhm with CK gives 1 us} 1520 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1650 1000 0 0 {name=RK2 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 970 0 0 {name=l161 lab=k1}
C {lab_pin.sym} 1650 1030 0 0 {name=l162 lab=k2}
C {sg13g2_pr/rhigh.sym} 1800 1000 0 0 {name=RK3 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l163 lab=k2}
C {lab_pin.sym} 1800 1030 0 0 {name=l164 lab=k3}
C {sg13g2_pr/rhigh.sym} 1950 1000 0 0 {name=RK4 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 970 0 0 {name=l165 lab=k3}
C {lab_pin.sym} 1950 1030 0 0 {name=l166 lab=k4}
C {sg13g2_pr/rhigh.sym} 2100 1000 0 0 {name=RK5 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l167 lab=k4}
C {lab_pin.sym} 2100 1030 0 0 {name=l168 lab=k5}
C {sg13g2_pr/rhigh.sym} 2250 1000 0 0 {name=RK6 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 970 0 0 {name=l169 lab=k5}
C {lab_pin.sym} 2250 1030 0 0 {name=l170 lab=k6}
C {sg13g2_pr/rhigh.sym} 2400 1000 0 0 {name=RK7 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l171 lab=k6}
C {lab_pin.sym} 2400 1030 0 0 {name=l172 lab=k7}
C {sg13g2_pr/rhigh.sym} 2550 1000 0 0 {name=RK8 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 970 0 0 {name=l173 lab=k7}
C {lab_pin.sym} 2550 1030 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MKIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {inverts kick for MXU and MYU} 1840 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 770 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l176 lab=kick}
C {lab_pin.sym} 1820 830 0 1 {name=l177 lab=kickn}
C {lab_pin.sym} 1820 800 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MKIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {inverts kick for MXU and MYU} 2140 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 770 0 1 {name=l179 lab=kickn}
C {lab_pin.sym} 2080 800 0 0 {name=l180 lab=kick}
C {lab_pin.sym} 2120 830 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MXU l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {fills CX in about 0.3 us, no faster, for the simulator} 2440 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 770 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l184 lab=kickn}
C {lab_pin.sym} 2420 830 0 1 {name=l185 lab=x}
C {lab_pin.sym} 2420 800 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MXS l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same W/L as MNB, 20 nA} 2740 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 770 0 1 {name=l187 lab=x}
C {lab_pin.sym} 2680 800 0 0 {name=l188 lab=ibias}
C {lab_pin.sym} 2720 830 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 800 0 0 {name=CX model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {about 0.8 pF} 3020 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 3000 770 0 1 {name=l191 lab=x}
C {lab_pin.sym} 3000 830 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {x ramps slowly only after an overload} 2140 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1070 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2080 1100 0 0 {name=l194 lab=x}
C {lab_pin.sym} 2120 1130 0 1 {name=l195 lab=xn}
C {lab_pin.sym} 2120 1100 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {x ramps slowly only after an overload} 2440 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 1070 0 1 {name=l197 lab=xn}
C {lab_pin.sym} 2380 1100 0 0 {name=l198 lab=x}
C {lab_pin.sym} 2420 1130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2420 1100 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1100 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the join gate} 2740 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1070 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2680 1100 0 0 {name=l202 lab=xn}
C {lab_pin.sym} 2720 1130 0 1 {name=l203 lab=ovl}
C {lab_pin.sym} 2720 1100 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the join gate} 3040 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1070 0 1 {name=l205 lab=ovl}
C {lab_pin.sym} 2980 1100 0 0 {name=l206 lab=xn}
C {lab_pin.sym} 3020 1130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3020 1100 0 1 {name=l208 lab=vss}
T {servo freeze} 1480 2200 0 0 0.3 0.3 {}
T {the same kick fills CY, which MYS empties with about 2 nA, so the servos stay frozen for about 200 us after the
last trigger, through a whole overload and the first two time constants of the ring-down after it} 1480 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MYU l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MXU} 1540 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2370 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l210 lab=kickn}
C {lab_pin.sym} 1520 2430 0 1 {name=l211 lab=y}
C {lab_pin.sym} 1520 2400 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MYS l=100u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a tenth of the W/L of MNB, about 2 nA} 1840 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2370 0 1 {name=l213 lab=y}
C {lab_pin.sym} 1780 2400 0 0 {name=l214 lab=ibias}
C {lab_pin.sym} 1820 2430 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CY model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {about 0.8 pF} 2120 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2370 0 1 {name=l217 lab=y}
C {lab_pin.sym} 2100 2430 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MY1P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, y crosses the threshold over tens of us} 2440 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 2370 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2380 2400 0 0 {name=l220 lab=y}
C {lab_pin.sym} 2420 2430 0 1 {name=l221 lab=frzb}
C {lab_pin.sym} 2420 2400 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=MY1N l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, y crosses the threshold over tens of us} 2740 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 2370 0 1 {name=l223 lab=frzb}
C {lab_pin.sym} 2680 2400 0 0 {name=l224 lab=y}
C {lab_pin.sym} 2720 2430 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2720 2400 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=MY2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the servos' park switches} 3040 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 2370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2980 2400 0 0 {name=l228 lab=frzb}
C {lab_pin.sym} 3020 2430 0 1 {name=l229 lab=frz}
C {lab_pin.sym} 3020 2400 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2400 0 0 {name=MY2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the servos' park switches} 3340 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 2370 0 1 {name=l231 lab=frz}
C {lab_pin.sym} 3280 2400 0 0 {name=l232 lab=frzb}
C {lab_pin.sym} 3320 2430 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3320 2400 0 1 {name=l234 lab=vss}
T {join, hold or ovl} 1480 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MJP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor of hold and ovl, two in series} 1540 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3170 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1480 3200 0 0 {name=l236 lab=hold}
C {lab_pin.sym} 1520 3230 0 1 {name=l237 lab=joinm}
C {lab_pin.sym} 1520 3200 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MJP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor of hold and ovl} 1840 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3170 0 1 {name=l239 lab=joinm}
C {lab_pin.sym} 1780 3200 0 0 {name=l240 lab=ovl}
C {lab_pin.sym} 1820 3230 0 1 {name=l241 lab=joinb}
C {lab_pin.sym} 1820 3200 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=MJN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor of hold and ovl} 2140 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3170 0 1 {name=l243 lab=joinb}
C {lab_pin.sym} 2080 3200 0 0 {name=l244 lab=hold}
C {lab_pin.sym} 2120 3230 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 2120 3200 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=MJN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor of hold and ovl} 2440 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 3170 0 1 {name=l247 lab=joinb}
C {lab_pin.sym} 2380 3200 0 0 {name=l248 lab=ovl}
C {lab_pin.sym} 2420 3230 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2420 3200 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3200 0 0 {name=MJIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the two nmos gates of hold_switch} 2740 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 3170 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2680 3200 0 0 {name=l252 lab=joinb}
C {lab_pin.sym} 2720 3230 0 1 {name=l253 lab=join}
C {lab_pin.sym} 2720 3200 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3200 0 0 {name=MJIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the two nmos gates of hold_switch} 3040 3250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 3170 0 1 {name=l255 lab=join}
C {lab_pin.sym} 2980 3200 0 0 {name=l256 lab=joinb}
C {lab_pin.sym} 3020 3230 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3020 3200 0 1 {name=l258 lab=vss}
T {servo output switches} 1480 3500 0 0 0.3 0.3 {}
T {each servo's output current reaches its integration node through a minimum transmission gate and goes to mid
instead while frozen, so the devices and their bias keep running and the stored correction keeps its charge;
the switches pass well under 1 nA, and each fC they inject moves the servo's output by 0.5 mV} 1480 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3700 0 0 {name=MSWN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum size, about 0.03 fC of channel charge} 1540 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3670 0 1 {name=l259 lab=sout}
C {lab_pin.sym} 1480 3700 0 0 {name=l260 lab=frzb}
C {lab_pin.sym} 1520 3730 0 1 {name=l261 lab=drive1}
C {lab_pin.sym} 1520 3700 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3700 0 0 {name=MSWP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {with the nmos a transmission gate, for the output's range} 1840 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3670 0 1 {name=l263 lab=drive1}
C {lab_pin.sym} 1780 3700 0 0 {name=l264 lab=frz}
C {lab_pin.sym} 1820 3730 0 1 {name=l265 lab=sout}
C {lab_pin.sym} 1820 3700 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3700 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds drive near the output's level while frozen} 2140 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3670 0 1 {name=l267 lab=drive1}
C {lab_pin.sym} 2080 3700 0 0 {name=l268 lab=frz}
C {lab_pin.sym} 2120 3730 0 1 {name=l269 lab=mid}
C {lab_pin.sym} 2120 3700 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3700 0 0 {name=MSWN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum size, about 0.03 fC of channel charge} 2440 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 3670 0 1 {name=l271 lab=seta}
C {lab_pin.sym} 2380 3700 0 0 {name=l272 lab=frzb}
C {lab_pin.sym} 2420 3730 0 1 {name=l273 lab=drive2}
C {lab_pin.sym} 2420 3700 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3700 0 0 {name=MSWP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {with the nmos a transmission gate, for the output's range} 2740 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 3670 0 1 {name=l275 lab=drive2}
C {lab_pin.sym} 2680 3700 0 0 {name=l276 lab=frz}
C {lab_pin.sym} 2720 3730 0 1 {name=l277 lab=seta}
C {lab_pin.sym} 2720 3700 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3700 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds drive near the output's level while frozen} 3040 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 3670 0 1 {name=l279 lab=drive2}
C {lab_pin.sym} 2980 3700 0 0 {name=l280 lab=frz}
C {lab_pin.sym} 3020 3730 0 1 {name=l281 lab=mid}
C {lab_pin.sym} 3020 3700 0 1 {name=l282 lab=vss}
T {wire loads} -20 1800 0 0 0.3 0.3 {}
C {capa.sym} 0 1900 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 0 1870 0 1 {name=l283 lab=out}
C {lab_pin.sym} 0 1930 0 1 {name=l284 lab=vss}
C {capa.sym} 150 1900 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 150 1870 0 1 {name=l285 lab=thh}
C {lab_pin.sym} 150 1930 0 1 {name=l286 lab=vss}
C {capa.sym} 300 1900 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 300 1870 0 1 {name=l287 lab=thl}
C {lab_pin.sym} 300 1930 0 1 {name=l288 lab=vss}
C {capa.sym} 450 1900 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 450 1870 0 1 {name=l289 lab=tailh}
C {lab_pin.sym} 450 1930 0 1 {name=l290 lab=vss}
C {capa.sym} 600 1900 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 600 1870 0 1 {name=l291 lab=taill}
C {lab_pin.sym} 600 1930 0 1 {name=l292 lab=vss}
C {capa.sym} 750 1900 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 750 1870 0 1 {name=l293 lab=dh}
C {lab_pin.sym} 750 1930 0 1 {name=l294 lab=vss}
C {capa.sym} 900 1900 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 900 1870 0 1 {name=l295 lab=dl}
C {lab_pin.sym} 900 1930 0 1 {name=l296 lab=vss}
C {capa.sym} 1050 1900 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1050 1870 0 1 {name=l297 lab=hi1}
C {lab_pin.sym} 1050 1930 0 1 {name=l298 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1200 1870 0 1 {name=l299 lab=lo1}
C {lab_pin.sym} 1200 1930 0 1 {name=l300 lab=vss}
C {capa.sym} 1350 1900 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 1350 1870 0 1 {name=l301 lab=hb}
C {lab_pin.sym} 1350 1930 0 1 {name=l302 lab=vss}
C {capa.sym} 1500 1900 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 1500 1870 0 1 {name=l303 lab=lb}
C {lab_pin.sym} 1500 1930 0 1 {name=l304 lab=vss}
C {capa.sym} 1650 1900 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 1650 1870 0 1 {name=l305 lab=ibias}
C {lab_pin.sym} 1650 1930 0 1 {name=l306 lab=vss}
C {capa.sym} 1800 1900 0 0 {name=C13 m=1 value=3f}
C {lab_pin.sym} 1800 1870 0 1 {name=l307 lab=pbias}
C {lab_pin.sym} 1800 1930 0 1 {name=l308 lab=vss}
C {capa.sym} 1950 1900 0 0 {name=C14 m=1 value=1f}
C {lab_pin.sym} 1950 1870 0 1 {name=l309 lab=trm1}
C {lab_pin.sym} 1950 1930 0 1 {name=l310 lab=vss}
C {capa.sym} 2100 1900 0 0 {name=C15 m=1 value=1f}
C {lab_pin.sym} 2100 1870 0 1 {name=l311 lab=trm2}
C {lab_pin.sym} 2100 1930 0 1 {name=l312 lab=vss}
C {capa.sym} 2250 1900 0 0 {name=C16 m=1 value=1f}
C {lab_pin.sym} 2250 1870 0 1 {name=l313 lab=trn}
C {lab_pin.sym} 2250 1930 0 1 {name=l314 lab=vss}
C {capa.sym} 2400 1900 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 2400 1870 0 1 {name=l315 lab=trig}
C {lab_pin.sym} 2400 1930 0 1 {name=l316 lab=vss}
C {capa.sym} 2550 1900 0 0 {name=C18 m=1 value=2f}
C {lab_pin.sym} 2550 1870 0 1 {name=l317 lab=kick}
C {lab_pin.sym} 2550 1930 0 1 {name=l318 lab=vss}
C {capa.sym} 2700 1900 0 0 {name=C19 m=1 value=1f}
C {lab_pin.sym} 2700 1870 0 1 {name=l319 lab=k1}
C {lab_pin.sym} 2700 1930 0 1 {name=l320 lab=vss}
C {capa.sym} 2850 1900 0 0 {name=C20 m=1 value=2f}
C {lab_pin.sym} 2850 1870 0 1 {name=l321 lab=kickn}
C {lab_pin.sym} 2850 1930 0 1 {name=l322 lab=vss}
C {capa.sym} 3000 1900 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 3000 1870 0 1 {name=l323 lab=x}
C {lab_pin.sym} 3000 1930 0 1 {name=l324 lab=vss}
C {capa.sym} 3150 1900 0 0 {name=C22 m=1 value=2f}
C {lab_pin.sym} 3150 1870 0 1 {name=l325 lab=xn}
C {lab_pin.sym} 3150 1930 0 1 {name=l326 lab=vss}
C {capa.sym} 3300 1900 0 0 {name=C23 m=1 value=2f}
C {lab_pin.sym} 3300 1870 0 1 {name=l327 lab=y}
C {lab_pin.sym} 3300 1930 0 1 {name=l328 lab=vss}
C {capa.sym} 3450 1900 0 0 {name=C24 m=1 value=2f}
C {lab_pin.sym} 3450 1870 0 1 {name=l329 lab=ovl}
C {lab_pin.sym} 3450 1930 0 1 {name=l330 lab=vss}
C {capa.sym} 3600 1900 0 0 {name=C25 m=1 value=3f}
C {lab_pin.sym} 3600 1870 0 1 {name=l331 lab=frz}
C {lab_pin.sym} 3600 1930 0 1 {name=l332 lab=vss}
C {capa.sym} 3750 1900 0 0 {name=C26 m=1 value=3f}
C {lab_pin.sym} 3750 1870 0 1 {name=l333 lab=frzb}
C {lab_pin.sym} 3750 1930 0 1 {name=l334 lab=vss}
C {capa.sym} 3900 1900 0 0 {name=C27 m=1 value=1f}
C {lab_pin.sym} 3900 1870 0 1 {name=l335 lab=joinm}
C {lab_pin.sym} 3900 1930 0 1 {name=l336 lab=vss}
C {capa.sym} 4050 1900 0 0 {name=C28 m=1 value=2f}
C {lab_pin.sym} 4050 1870 0 1 {name=l337 lab=join}
C {lab_pin.sym} 4050 1930 0 1 {name=l338 lab=vss}
C {capa.sym} 4200 1900 0 0 {name=C29 m=1 value=2f}
C {lab_pin.sym} 4200 1870 0 1 {name=l339 lab=joinb}
C {lab_pin.sym} 4200 1930 0 1 {name=l340 lab=vss}
C {capa.sym} 4350 1900 0 0 {name=C30 m=1 value=1f}
C {lab_pin.sym} 4350 1870 0 1 {name=l341 lab=drive1}
C {lab_pin.sym} 4350 1930 0 1 {name=l342 lab=vss}
C {capa.sym} 4500 1900 0 0 {name=C31 m=1 value=1f}
C {lab_pin.sym} 4500 1870 0 1 {name=l343 lab=drive2}
C {lab_pin.sym} 4500 1930 0 1 {name=l344 lab=vss}
T {estimated wire loads, removed once drawn} 4650 1900 0 0 0.2 0.2 {}
