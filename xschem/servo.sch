v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias} -20 -200 0 0 0.3 0.3 {}
T {input pair and diode loads} 1480 -200 0 0 0.3 0.3 {}
T {divided copies} 2080 -200 0 0 0.3 0.3 {}
T {the copies' sources sit on vs, about 5.5 kT/q above vss, so at the W/L of the diode loads
they carry about 1/70 of the load current. A plain 1:70 NMOS mirror does not work here,
because a sub-nanoampere NMOS diode sits below its saturation voltage when hot} 2080 -320 0 0 0.2 0.2 {}
T {output} 2680 -200 0 0 0.3 0.3 {}
T {out rises while inp is above inn} 2680 -260 0 0 0.2 0.2 {}
T {integration capacitor} 3280 -200 0 0 0.3 0.3 {}
T {wire loads} -20 1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -350 0 0 {name=p6 lab=out}
C {opin.sym} -400 -320 0 0 {name=p7 lab=drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode for the tail and MPC} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPT1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail unit, copy of MPB} 340 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPT2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail unit, 40 nA with MPT1} 640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 7 nA into MNC} 940 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=ncas}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNB l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA diode, dense enough to stay saturated when hot} 40 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MIS l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNB, sinks vs} 340 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 1 {name=l21 lab=vs}
C {lab_pin.sym} 280 600 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNP l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNB into MPB} 640 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 620 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MVS l=10u w=8.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.958p ad=2.958p ps=18.08u pd=18.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide follower, vs near 5.5 kT/q} 940 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 920 630 0 1 {name=l31 lab=vs}
C {lab_pin.sym} 920 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNC l=25u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode bias stacked on vs} 1240 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l33 lab=ncas}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 1220 630 0 1 {name=l35 lab=vs}
C {lab_pin.sym} 1220 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MIP l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide for low Vsg, 32 um2 for matching} 1540 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=gp}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MIN l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MIP} 1840 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=gn}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MDLP l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same density as MNB, 35 um2 for matching} 1540 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 1 {name=l45 lab=gp}
C {lab_pin.sym} 1480 600 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1520 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MDLN l=35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MDLP} 1840 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 570 0 1 {name=l49 lab=gn}
C {lab_pin.sym} 1780 600 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 1820 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MONP l=53u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sets gm, 80 um2 for matching} 2140 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 570 0 1 {name=l53 lab=xp}
C {lab_pin.sym} 2080 600 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 2120 630 0 1 {name=l55 lab=vs}
C {lab_pin.sym} 2120 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MONN l=53u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MONP} 2440 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 570 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 2380 600 0 0 {name=l58 lab=gn}
C {lab_pin.sym} 2420 630 0 1 {name=l59 lab=vs}
C {lab_pin.sym} 2420 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MCNP l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode, NMOS ro alone is 10 GOhm} 2140 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l61 lab=drive}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=ncas}
C {lab_pin.sym} 2120 330 0 1 {name=l63 lab=xp}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MCNN l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MCNP, holds MONN at the drain voltage of MONP} 2440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 1 {name=l65 lab=pm}
C {lab_pin.sym} 2380 300 0 0 {name=l66 lab=ncas}
C {lab_pin.sym} 2420 330 0 1 {name=l67 lab=xn}
C {lab_pin.sym} 2420 300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MDPM l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, keeps Vsg above Vdsat at 0.3 nA} 2740 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 30 0 1 {name=l69 lab=pm}
C {lab_pin.sym} 2680 0 0 0 {name=l70 lab=pm}
C {lab_pin.sym} 2720 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MOPM l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MDPM, pmos ro needs no cascode} 3040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 30 0 1 {name=l73 lab=drive}
C {lab_pin.sym} 2980 0 0 0 {name=l74 lab=pm}
C {lab_pin.sym} 3020 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CINTH model=cap_cmim w=24.4u l=24.4u m=1 spiceprefix=X}
T {about 2 pF with CINTL, 0.46 of it to vdd like the set point, so the output starts there at power-up;
returned to the set point itself, the servo's 38 kHz current rippled the set point} 3320 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3300 270 0 1 {name=l77 lab=out}
C {lab_pin.sym} 3300 330 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3700 300 0 0 {name=CINTL model=cap_cmim w=26.4u l=26.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 270 0 1 {name=l78b lab=out}
C {lab_pin.sym} 3700 330 0 1 {name=l78c lab=vss}
C {capa.sym} 0 1150 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 0 1120 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 0 1180 0 0 {name=l80 lab=vss}
C {capa.sym} 150 1150 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 150 1120 0 0 {name=l81 lab=gp}
C {lab_pin.sym} 150 1180 0 0 {name=l82 lab=vss}
C {capa.sym} 300 1150 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 300 1120 0 0 {name=l83 lab=gn}
C {lab_pin.sym} 300 1180 0 0 {name=l84 lab=vss}
C {capa.sym} 450 1150 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 450 1120 0 0 {name=l85 lab=vs}
C {lab_pin.sym} 450 1180 0 0 {name=l86 lab=vss}
C {capa.sym} 600 1150 0 0 {name=C5 m=1 value=1f}
C {lab_pin.sym} 600 1120 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 600 1180 0 0 {name=l88 lab=vss}
C {capa.sym} 750 1150 0 0 {name=C6 m=1 value=1f}
C {lab_pin.sym} 750 1120 0 0 {name=l89 lab=xn}
C {lab_pin.sym} 750 1180 0 0 {name=l90 lab=vss}
C {capa.sym} 900 1150 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 900 1120 0 0 {name=l91 lab=pm}
C {lab_pin.sym} 900 1180 0 0 {name=l92 lab=vss}
C {capa.sym} 1050 1150 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1050 1120 0 0 {name=l93 lab=ncas}
C {lab_pin.sym} 1050 1180 0 0 {name=l94 lab=vss}
C {capa.sym} 1200 1150 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1200 1120 0 0 {name=l95 lab=pb}
C {lab_pin.sym} 1200 1180 0 0 {name=l96 lab=vdd}
C {capa.sym} 1350 1150 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 1350 1120 0 0 {name=l97 lab=ibias}
C {lab_pin.sym} 1350 1180 0 0 {name=l98 lab=vss}
C {capa.sym} 1500 1150 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 1500 1120 0 0 {name=l99 lab=out}
C {lab_pin.sym} 1500 1180 0 0 {name=l100 lab=vss}
T {estimated wire loads, removed once drawn} 1750 1150 0 0 0.2 0.2 {}
T {output currents leave on drive, which the filter joins to out; the overload detector steers them to mid
instead while it freezes the servo, so the stored correction keeps its charge} 2680 -560 0 0 0.2 0.2 {}
C {capa.sym} 1650 1150 0 0 {name=C12 m=1 value=1f}
C {lab_pin.sym} 1650 1120 0 0 {name=l128 lab=drive}
C {lab_pin.sym} 1650 1180 0 0 {name=l129 lab=vss}
