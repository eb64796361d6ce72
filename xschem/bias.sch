v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference and self-cascoded nmos mirror} -20 -120 0 0 0.3 0.3 {}
T {each lower device keeps about 0.2 V across it whatever the upper drain does,
so the 1 uA copy into the pmos diode does not follow the pmos gate voltage} -20 -180 0 0 0.2 0.2 {}
T {pmos mirrors} 380 -420 0 0 0.3 0.3 {}
T {output widths are trimmed in simulation at typical, because the narrow-width shift
of the small outputs is worth up to 20% against a plain width ratio} 380 -480 0 0 0.2 0.2 {}
T {wire loads} 2080 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=ipre1}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=idac1}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ipre2}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=idac2}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=icomp}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=ilad}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=ivcm}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=idiv}
C {iopin.sym} -400 -170 0 0 {name=p90 lab=iserv1}
C {iopin.sym} -400 -140 0 0 {name=p91 lab=iserv2}
C {iopin.sym} -400 -110 0 0 {name=p92 lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNRA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {upper device, 20x the W/L of MNRB} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=na}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNRB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for matching} 40 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=p15 lab=na}
C {lab_pin.sym} -20 200 0 0 {name=p16 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNOA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNRA} 240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=p19 lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=p20 lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=p21 lab=nb}
C {lab_pin.sym} 220 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNOB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNRB} 240 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 1 {name=p23 lab=nb}
C {lab_pin.sym} 180 200 0 0 {name=p24 lab=iref}
C {lab_pin.sym} 220 230 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPR l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1 uA diode, long for matching} 440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -270 0 1 {name=p27 lab=pg}
C {lab_pin.sym} 380 -300 0 0 {name=p28 lab=pg}
C {lab_pin.sym} 420 -330 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=p30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPPRE1 l=16u w=3.82u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2988p ad=1.2988p ps=8.32u pd=8.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5 uA} 640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -270 0 1 {name=p31 lab=ipre1}
C {lab_pin.sym} 580 -300 0 0 {name=p32 lab=pg}
C {lab_pin.sym} 620 -330 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=p34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPPRE2 l=16u w=3.82u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2988p ad=1.2988p ps=8.32u pd=8.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5 uA} 840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 1 {name=p35 lab=ipre2}
C {lab_pin.sym} 780 -300 0 0 {name=p36 lab=pg}
C {lab_pin.sym} 820 -330 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=p38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPDAC1 l=16u w=0.465u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1581p ad=0.1581p ps=1.61u pd=1.61u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.075 uA, four dac units} 1040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -270 0 1 {name=p39 lab=idac1}
C {lab_pin.sym} 980 -300 0 0 {name=p40 lab=pg}
C {lab_pin.sym} 1020 -330 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPDAC2 l=16u w=0.465u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1581p ad=0.1581p ps=1.61u pd=1.61u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.075 uA, four dac units} 1240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -270 0 1 {name=p43 lab=idac2}
C {lab_pin.sym} 1180 -300 0 0 {name=p44 lab=pg}
C {lab_pin.sym} 1220 -330 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPCOMP l=16u w=3.82u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2988p ad=1.2988p ps=8.32u pd=8.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5 uA} 1440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -270 0 1 {name=p47 lab=icomp}
C {lab_pin.sym} 1380 -300 0 0 {name=p48 lab=pg}
C {lab_pin.sym} 1420 -330 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=p50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPLAD l=16u w=0.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.2244p ad=0.2244p ps=2.0u pd=2.0u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.1 uA} 1640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -270 0 1 {name=p51 lab=ilad}
C {lab_pin.sym} 1580 -300 0 0 {name=p52 lab=pg}
C {lab_pin.sym} 1620 -330 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=p54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPVCM l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1 uA for the vcm output stage, same as MPR} 1840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -270 0 1 {name=p55 lab=ivcm}
C {lab_pin.sym} 1780 -300 0 0 {name=p56 lab=pg}
C {lab_pin.sym} 1820 -330 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=p58 lab=vdd}
C {capa.sym} 2100 -300 0 0 {name=C1 m=1 value=10f}
T {wire load} 2120 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -330 0 1 {name=p59 lab=pg}
C {lab_pin.sym} 2100 -270 0 1 {name=p60 lab=vdd}
C {capa.sym} 2100 -150 0 0 {name=C2 m=1 value=2f}
T {wire load} 2120 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -180 0 1 {name=p61 lab=na}
C {lab_pin.sym} 2100 -120 0 1 {name=p62 lab=vss}
C {capa.sym} 2100 0 0 0 {name=C3 m=1 value=2f}
T {wire load} 2120 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 1 {name=p63 lab=nb}
C {lab_pin.sym} 2100 30 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPDIV l=16u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.1 uA, tail of the vcm amplifier} 1840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 30 0 1 {name=p70 lab=idiv}
C {lab_pin.sym} 1780 0 0 0 {name=p71 lab=pg}
C {lab_pin.sym} 1820 -30 0 1 {name=p72 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=p73 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=CPG model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {about 1 pF, keeps switching in the calibration blocks off the shared gate} 2420 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -330 0 1 {name=p80 lab=pg}
C {lab_pin.sym} 2400 -270 0 1 {name=p81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPSERV1 l=64u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA for the out servo, long so that narrow-width spread stays small} 2740 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 30 0 1 {name=p82 lab=iserv1}
C {lab_pin.sym} 2680 0 0 0 {name=p83 lab=pg}
C {lab_pin.sym} 2720 -30 0 1 {name=p84 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=p85 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPSERV2 l=64u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 nA for the node a servo} 3040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 30 0 1 {name=p86 lab=iserv2}
C {lab_pin.sym} 2980 0 0 0 {name=p87 lab=pg}
C {lab_pin.sym} 3020 -30 0 1 {name=p88 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=p89 lab=vdd}
