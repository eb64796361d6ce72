v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {control inverters} -20 -420 0 0 0.3 0.3 {}
T {c1 input plate} 780 -420 0 0 0.3 0.3 {}
T {both gates are sized for 350 ohm at mid-rail at slow_cold, where neither device
is far above threshold, because the resistance in series with C1 adds Gm^2 Rs of damping
at out, in normal mode through the inp gate and in calibration through the vcm gate} 780 -500 0 0 0.2 0.2 {}
T {inn2 selection} 1580 -420 0 0 0.3 0.3 {}
T {ladder current} -20 380 0 0 0.3 0.3 {}
T {the string is fed by a matched source at the top and sink at the bottom, so that
only their mismatch flows into vcm} -20 320 0 0 0.2 0.2 {}
T {relay and kick ladder} 1180 380 0 0 0.3 0.3 {}
T {wire loads} 3380 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=osc_en}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=kick}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=relay}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=inp}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=tap}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=c1p}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=inn2}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ilad}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives 180u of switch gate} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -270 0 1 {name=p20 lab=oscb}
C {lab_pin.sym} -20 -300 0 0 {name=p21 lab=osc_en}
C {lab_pin.sym} 20 -330 0 1 {name=p22 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=p23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives 180u of switch gate} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=p24 lab=oscb}
C {lab_pin.sym} -20 0 0 0 {name=p25 lab=osc_en}
C {lab_pin.sym} 20 30 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small switch load} 240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -270 0 1 {name=p28 lab=kickb}
C {lab_pin.sym} 180 -300 0 0 {name=p29 lab=kick}
C {lab_pin.sym} 220 -330 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=p31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small switch load} 240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=p32 lab=kickb}
C {lab_pin.sym} 180 0 0 0 {name=p33 lab=kick}
C {lab_pin.sym} 220 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small switch load} 440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -270 0 1 {name=p36 lab=relayb}
C {lab_pin.sym} 380 -300 0 0 {name=p37 lab=relay}
C {lab_pin.sym} 420 -330 0 1 {name=p38 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=p39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small switch load} 440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=p40 lab=relayb}
C {lab_pin.sym} 380 0 0 0 {name=p41 lab=relay}
C {lab_pin.sym} 420 30 0 1 {name=p42 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MI4P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives 180u of switch gate} 640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -270 0 1 {name=p240 lab=oscp}
C {lab_pin.sym} 580 -300 0 0 {name=p241 lab=oscb}
C {lab_pin.sym} 620 -330 0 1 {name=p242 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=p243 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI4N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives 180u of switch gate} 640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=p244 lab=oscp}
C {lab_pin.sym} 580 0 0 0 {name=p245 lab=oscb}
C {lab_pin.sym} 620 30 0 1 {name=p246 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1N l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {low series resistance} 840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=p44 lab=inp}
C {lab_pin.sym} 780 0 0 0 {name=p45 lab=oscb}
C {lab_pin.sym} 820 30 0 1 {name=p46 lab=c1p}
C {lab_pin.sym} 820 0 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MS1P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=40.8p ad=40.8p ps=240.68u pd=240.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos for the weaker pmos} 840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 1 {name=p48 lab=c1p}
C {lab_pin.sym} 780 -300 0 0 {name=p49 lab=oscp}
C {lab_pin.sym} 820 -330 0 1 {name=p50 lab=inp}
C {lab_pin.sym} 820 -300 0 1 {name=p51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MS3N l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as the inp gate} 1140 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -30 0 1 {name=p52 lab=vcm}
C {lab_pin.sym} 1080 0 0 0 {name=p53 lab=oscp}
C {lab_pin.sym} 1120 30 0 1 {name=p54 lab=c1p}
C {lab_pin.sym} 1120 0 0 1 {name=p55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MS3P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=40.8p ad=40.8p ps=240.68u pd=240.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as the inp gate} 1140 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -270 0 1 {name=p56 lab=c1p}
C {lab_pin.sym} 1080 -300 0 0 {name=p57 lab=oscb}
C {lab_pin.sym} 1120 -330 0 1 {name=p58 lab=vcm}
C {lab_pin.sym} 1120 -300 0 1 {name=p59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold, about 15 fF on tap} 1640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p60 lab=tap}
C {lab_pin.sym} 1580 0 0 0 {name=p61 lab=oscb}
C {lab_pin.sym} 1620 30 0 1 {name=p62 lab=inn2}
C {lab_pin.sym} 1620 0 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MS2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 1640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -270 0 1 {name=p64 lab=inn2}
C {lab_pin.sym} 1580 -300 0 0 {name=p65 lab=osc_en}
C {lab_pin.sym} 1620 -330 0 1 {name=p66 lab=tap}
C {lab_pin.sym} 1620 -300 0 1 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold} 1840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 1 {name=p68 lab=k}
C {lab_pin.sym} 1780 0 0 0 {name=p69 lab=osc_en}
C {lab_pin.sym} 1820 30 0 1 {name=p70 lab=inn2}
C {lab_pin.sym} 1820 0 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MS4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 1840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -270 0 1 {name=p72 lab=inn2}
C {lab_pin.sym} 1780 -300 0 0 {name=p73 lab=oscb}
C {lab_pin.sym} 1820 -330 0 1 {name=p74 lab=k}
C {lab_pin.sym} 1820 -300 0 1 {name=p75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold} 2040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=p76 lab=kk}
C {lab_pin.sym} 1980 0 0 0 {name=p77 lab=kick}
C {lab_pin.sym} 2020 30 0 1 {name=p78 lab=k}
C {lab_pin.sym} 2020 0 0 1 {name=p79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MSKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 2040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -270 0 1 {name=p80 lab=k}
C {lab_pin.sym} 1980 -300 0 0 {name=p81 lab=kickb}
C {lab_pin.sym} 2020 -330 0 1 {name=p82 lab=kk}
C {lab_pin.sym} 2020 -300 0 1 {name=p83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MSRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold} 2240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -30 0 1 {name=p84 lab=r}
C {lab_pin.sym} 2180 0 0 0 {name=p85 lab=kickb}
C {lab_pin.sym} 2220 30 0 1 {name=p86 lab=k}
C {lab_pin.sym} 2220 0 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MSRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 2240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -270 0 1 {name=p88 lab=k}
C {lab_pin.sym} 2180 -300 0 0 {name=p89 lab=kick}
C {lab_pin.sym} 2220 -330 0 1 {name=p90 lab=r}
C {lab_pin.sym} 2220 -300 0 1 {name=p91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold} 2440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 1 {name=p92 lab=m}
C {lab_pin.sym} 2380 0 0 0 {name=p93 lab=relay}
C {lab_pin.sym} 2420 30 0 1 {name=p94 lab=r}
C {lab_pin.sym} 2420 0 0 1 {name=p95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MSMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 2440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -270 0 1 {name=p96 lab=r}
C {lab_pin.sym} 2380 -300 0 0 {name=p97 lab=relayb}
C {lab_pin.sym} 2420 -330 0 1 {name=p98 lab=m}
C {lab_pin.sym} 2420 -300 0 1 {name=p99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MSPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on at mid-rail at slow_cold} 2640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -30 0 1 {name=p100 lab=p}
C {lab_pin.sym} 2580 0 0 0 {name=p101 lab=relayb}
C {lab_pin.sym} 2620 30 0 1 {name=p102 lab=r}
C {lab_pin.sym} 2620 0 0 1 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MSPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the nmos} 2640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -270 0 1 {name=p104 lab=r}
C {lab_pin.sym} 2580 -300 0 0 {name=p105 lab=relay}
C {lab_pin.sym} 2620 -330 0 1 {name=p106 lab=p}
C {lab_pin.sym} 2620 -300 0 1 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {few mV drop at 0.1 uA} 40 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 1 {name=p110 lab=ilad}
C {lab_pin.sym} -20 700 0 0 {name=p111 lab=osc_en}
C {lab_pin.sym} 20 730 0 1 {name=p112 lab=nl}
C {lab_pin.sym} 20 700 0 1 {name=p113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MLO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 240 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 670 0 1 {name=p114 lab=nl}
C {lab_pin.sym} 180 700 0 0 {name=p115 lab=oscb}
C {lab_pin.sym} 220 730 0 1 {name=p116 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=p117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MLD l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for matching, narrow to lift ilad above 0.2 V} 440 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 670 0 1 {name=p118 lab=nl}
C {lab_pin.sym} 380 700 0 0 {name=p119 lab=nl}
C {lab_pin.sym} 420 730 0 1 {name=p120 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=p121 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MLB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bottom sink, copy of MLD} 640 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 670 0 1 {name=p122 lab=kk}
C {lab_pin.sym} 580 700 0 0 {name=p123 lab=nl}
C {lab_pin.sym} 620 730 0 1 {name=p124 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=p125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MLM l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {feeds the pmos diode, copy of MLD} 840 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 670 0 1 {name=p126 lab=pd}
C {lab_pin.sym} 780 700 0 0 {name=p127 lab=nl}
C {lab_pin.sym} 820 730 0 1 {name=p128 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=p129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPD l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for matching} 440 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 530 0 1 {name=p130 lab=pd}
C {lab_pin.sym} 380 500 0 0 {name=p131 lab=pd}
C {lab_pin.sym} 420 470 0 1 {name=p132 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=p133 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 640 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 530 0 1 {name=p134 lab=pd}
C {lab_pin.sym} 580 500 0 0 {name=p135 lab=osc_en}
C {lab_pin.sym} 620 470 0 1 {name=p136 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=p137 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPT l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {top source, copy of MPD} 840 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 530 0 1 {name=p138 lab=t}
C {lab_pin.sym} 780 500 0 0 {name=p139 lab=pd}
C {lab_pin.sym} 820 470 0 1 {name=p140 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=p141 lab=vdd}
T {t to p, 12.5 kohm in eight units, a = 1.25 mV at 0.1 uA} 1180 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RT1 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=p150 lab=t}
C {lab_pin.sym} 1200 530 0 1 {name=p151 lab=t1}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RT2 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=p152 lab=t1}
C {lab_pin.sym} 1200 630 0 1 {name=p153 lab=t2}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RT3 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 1 {name=p154 lab=t2}
C {lab_pin.sym} 1200 730 0 1 {name=p155 lab=t3}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RT4 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=p156 lab=t3}
C {lab_pin.sym} 1200 830 0 1 {name=p157 lab=t4}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RT5 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=p158 lab=t4}
C {lab_pin.sym} 1200 930 0 1 {name=p159 lab=t5}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RT6 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 1 {name=p160 lab=t5}
C {lab_pin.sym} 1200 1030 0 1 {name=p161 lab=t6}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RT7 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 1 {name=p162 lab=t6}
C {lab_pin.sym} 1200 1130 0 1 {name=p163 lab=t7}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RT8 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=p164 lab=t7}
C {lab_pin.sym} 1200 1230 0 1 {name=p165 lab=p}
T {p to vcm, 12.5 kohm} 1480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RP1 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 1 {name=p170 lab=p}
C {lab_pin.sym} 1500 530 0 1 {name=p171 lab=p1}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RP2 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=p172 lab=p1}
C {lab_pin.sym} 1500 630 0 1 {name=p173 lab=p2}
C {sg13g2_pr/rppd.sym} 1500 700 0 0 {name=RP3 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 670 0 1 {name=p174 lab=p2}
C {lab_pin.sym} 1500 730 0 1 {name=p175 lab=p3}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RP4 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=p176 lab=p3}
C {lab_pin.sym} 1500 830 0 1 {name=p177 lab=p4}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RP5 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=p178 lab=p4}
C {lab_pin.sym} 1500 930 0 1 {name=p179 lab=p5}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RP6 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 1 {name=p180 lab=p5}
C {lab_pin.sym} 1500 1030 0 1 {name=p181 lab=p6}
C {sg13g2_pr/rppd.sym} 1500 1100 0 0 {name=RP7 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1070 0 1 {name=p182 lab=p6}
C {lab_pin.sym} 1500 1130 0 1 {name=p183 lab=p7}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RP8 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 1 {name=p184 lab=p7}
C {lab_pin.sym} 1500 1230 0 1 {name=p185 lab=vcm}
T {vcm to m, 12.5 kohm} 1780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RM1 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 1 {name=p190 lab=vcm}
C {lab_pin.sym} 1800 530 0 1 {name=p191 lab=m1}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RM2 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=p192 lab=m1}
C {lab_pin.sym} 1800 630 0 1 {name=p193 lab=m2}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RM3 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 670 0 1 {name=p194 lab=m2}
C {lab_pin.sym} 1800 730 0 1 {name=p195 lab=m3}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RM4 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 1 {name=p196 lab=m3}
C {lab_pin.sym} 1800 830 0 1 {name=p197 lab=m4}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RM5 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 1 {name=p198 lab=m4}
C {lab_pin.sym} 1800 930 0 1 {name=p199 lab=m5}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RM6 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 1 {name=p200 lab=m5}
C {lab_pin.sym} 1800 1030 0 1 {name=p201 lab=m6}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RM7 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1070 0 1 {name=p202 lab=m6}
C {lab_pin.sym} 1800 1130 0 1 {name=p203 lab=m7}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RM8 w=0.5e-6 l=2.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=p204 lab=m7}
C {lab_pin.sym} 1800 1230 0 1 {name=p205 lab=m}
T {m to kk, 488 kohm, kick level 50 mV below vcm} 2080 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=RK1 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 1 {name=p210 lab=m}
C {lab_pin.sym} 2100 530 0 1 {name=p211 lab=k1}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RK2 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 1 {name=p212 lab=k1}
C {lab_pin.sym} 2100 630 0 1 {name=p213 lab=k2}
C {sg13g2_pr/rppd.sym} 2100 700 0 0 {name=RK3 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 670 0 1 {name=p214 lab=k2}
C {lab_pin.sym} 2100 730 0 1 {name=p215 lab=k3}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RK4 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 1 {name=p216 lab=k3}
C {lab_pin.sym} 2100 830 0 1 {name=p217 lab=k4}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RK5 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=p218 lab=k4}
C {lab_pin.sym} 2100 930 0 1 {name=p219 lab=k5}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RK6 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 1 {name=p220 lab=k5}
C {lab_pin.sym} 2100 1030 0 1 {name=p221 lab=k6}
C {sg13g2_pr/rppd.sym} 2100 1100 0 0 {name=RK7 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1070 0 1 {name=p222 lab=k6}
C {lab_pin.sym} 2100 1130 0 1 {name=p223 lab=k7}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=RK8 w=0.5e-6 l=118.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 1 {name=p224 lab=k7}
C {lab_pin.sym} 2100 1230 0 1 {name=p225 lab=kk}
C {capa.sym} 3400 -300 0 0 {name=C1 m=1 value=5f}
T {wire load} 3420 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 -330 0 1 {name=p230 lab=oscb}
C {lab_pin.sym} 3400 -270 0 1 {name=p231 lab=vss}
C {capa.sym} 3400 -150 0 0 {name=C2 m=1 value=2f}
T {wire load} 3420 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 -180 0 1 {name=p232 lab=k}
C {lab_pin.sym} 3400 -120 0 1 {name=p233 lab=vss}
C {capa.sym} 3400 0 0 0 {name=C3 m=1 value=2f}
T {wire load} 3420 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 -30 0 1 {name=p234 lab=r}
C {lab_pin.sym} 3400 30 0 1 {name=p235 lab=vss}
C {capa.sym} 3400 150 0 0 {name=C4 m=1 value=1f}
T {wire load} 3420 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 120 0 1 {name=p236 lab=nl}
C {lab_pin.sym} 3400 180 0 1 {name=p237 lab=vss}
C {capa.sym} 3400 300 0 0 {name=C5 m=1 value=1f}
T {wire load} 3420 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 270 0 1 {name=p238 lab=pd}
C {lab_pin.sym} 3400 330 0 1 {name=p239 lab=vss}
C {capa.sym} 3400 450 0 0 {name=C6 m=1 value=5f}
T {wire load} 3420 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 420 0 1 {name=p248 lab=oscp}
C {lab_pin.sym} 3400 480 0 1 {name=p249 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 150 0 0 {name=CNL model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {about 0.5 pF, holds the ladder mirror gate against relay kick-back} 3720 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 3700 120 0 1 {name=p300 lab=nl}
C {lab_pin.sym} 3700 180 0 1 {name=p301 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 300 0 0 {name=CPD model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {about 0.5 pF, the same for the top source} 3720 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3700 270 0 1 {name=p302 lab=pd}
C {lab_pin.sym} 3700 330 0 1 {name=p303 lab=vdd}
