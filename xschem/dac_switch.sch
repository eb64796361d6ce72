v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drivers, switches to tail or dump} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=b5}
C {ipin.sym} -400 20 0 0 {name=p4 lab=b4}
C {ipin.sym} -400 60 0 0 {name=p5 lab=b3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 140 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 180 0 0 {name=p8 lab=b0}
C {iopin.sym} -400 220 0 0 {name=p9 lab=tail}
C {iopin.sym} -400 260 0 0 {name=p10 lab=dump}
C {iopin.sym} -400 300 0 0 {name=p11 lab=dbase}
C {iopin.sym} -400 340 0 0 {name=p12 lab=d5}
C {iopin.sym} -400 380 0 0 {name=p13 lab=d4}
C {iopin.sym} -400 420 0 0 {name=p14 lab=d3}
C {iopin.sym} -400 460 0 0 {name=p15 lab=d2}
C {iopin.sym} -400 500 0 0 {name=p16 lab=d1}
C {iopin.sym} -400 540 0 0 {name=p17 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MBASE l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 870 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -220 900 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -180 930 0 1 {name=l3 lab=dbase}
C {lab_pin.sym} -180 900 0 1 {name=l4 lab=vss}
T {always on, same drop as a bit switch} -240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINVP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=off0}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {minimum inverter, static load only} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MINVN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=off0}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {minimum inverter} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MBUFP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=on0}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=off0}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
T {minimum inverter} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MBUFN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=on0}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=off0}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vss}
T {minimum inverter} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MON0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=on0}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=d0}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vss}
T {same switch for every bit, drop of a few mV} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MOFF0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 1 {name=l25 lab=dump}
C {lab_pin.sym} 380 900 0 0 {name=l26 lab=off0}
C {lab_pin.sym} 420 930 0 1 {name=l27 lab=d0}
C {lab_pin.sym} 420 900 0 1 {name=l28 lab=vss}
T {matches MON0} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MINVP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=off1}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 720 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=vdd}
T {minimum inverter} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MINVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 270 0 1 {name=l33 lab=off1}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 720 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l36 lab=vss}
T {minimum inverter} 660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MBUFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=on1}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=off1}
C {lab_pin.sym} 920 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=vdd}
T {minimum inverter} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MBUFN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=on1}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=off1}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
T {minimum inverter} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MON1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 570 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1080 600 0 0 {name=l46 lab=on1}
C {lab_pin.sym} 1120 630 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 1120 600 0 1 {name=l48 lab=vss}
T {matches MON0} 1060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MOFF1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 870 0 1 {name=l49 lab=dump}
C {lab_pin.sym} 1080 900 0 0 {name=l50 lab=off1}
C {lab_pin.sym} 1120 930 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 1120 900 0 1 {name=l52 lab=vss}
T {matches MON0} 1060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MINVP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l53 lab=off2}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1420 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=vdd}
T {minimum inverter} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MINVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 270 0 1 {name=l57 lab=off2}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 1420 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l60 lab=vss}
T {minimum inverter} 1360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MBUFP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 1 {name=l61 lab=on2}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=off2}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=vdd}
T {minimum inverter} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MBUFN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 1 {name=l65 lab=on2}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=off2}
C {lab_pin.sym} 1620 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l68 lab=vss}
T {minimum inverter} 1560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MON2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=on2}
C {lab_pin.sym} 1820 630 0 1 {name=l71 lab=d2}
C {lab_pin.sym} 1820 600 0 1 {name=l72 lab=vss}
T {matches MON0} 1760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MOFF2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 870 0 1 {name=l73 lab=dump}
C {lab_pin.sym} 1780 900 0 0 {name=l74 lab=off2}
C {lab_pin.sym} 1820 930 0 1 {name=l75 lab=d2}
C {lab_pin.sym} 1820 900 0 1 {name=l76 lab=vss}
T {matches MON0} 1760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MINVP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l77 lab=off3}
C {lab_pin.sym} 2080 0 0 0 {name=l78 lab=b3}
C {lab_pin.sym} 2120 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l80 lab=vdd}
T {minimum inverter} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MINVN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 270 0 1 {name=l81 lab=off3}
C {lab_pin.sym} 2080 300 0 0 {name=l82 lab=b3}
C {lab_pin.sym} 2120 330 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l84 lab=vss}
T {minimum inverter} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MBUFP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 30 0 1 {name=l85 lab=on3}
C {lab_pin.sym} 2280 0 0 0 {name=l86 lab=off3}
C {lab_pin.sym} 2320 -30 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l88 lab=vdd}
T {minimum inverter} 2260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MBUFN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 270 0 1 {name=l89 lab=on3}
C {lab_pin.sym} 2280 300 0 0 {name=l90 lab=off3}
C {lab_pin.sym} 2320 330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 300 0 1 {name=l92 lab=vss}
T {minimum inverter} 2260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MON3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 570 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 2480 600 0 0 {name=l94 lab=on3}
C {lab_pin.sym} 2520 630 0 1 {name=l95 lab=d3}
C {lab_pin.sym} 2520 600 0 1 {name=l96 lab=vss}
T {matches MON0} 2460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MOFF3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 870 0 1 {name=l97 lab=dump}
C {lab_pin.sym} 2480 900 0 0 {name=l98 lab=off3}
C {lab_pin.sym} 2520 930 0 1 {name=l99 lab=d3}
C {lab_pin.sym} 2520 900 0 1 {name=l100 lab=vss}
T {matches MON0} 2460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MINVP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 30 0 1 {name=l101 lab=off4}
C {lab_pin.sym} 2780 0 0 0 {name=l102 lab=b4}
C {lab_pin.sym} 2820 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l104 lab=vdd}
T {minimum inverter} 2760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MINVN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 270 0 1 {name=l105 lab=off4}
C {lab_pin.sym} 2780 300 0 0 {name=l106 lab=b4}
C {lab_pin.sym} 2820 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l108 lab=vss}
T {minimum inverter} 2760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MBUFP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 30 0 1 {name=l109 lab=on4}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=off4}
C {lab_pin.sym} 3020 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l112 lab=vdd}
T {minimum inverter} 2960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MBUFN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 270 0 1 {name=l113 lab=on4}
C {lab_pin.sym} 2980 300 0 0 {name=l114 lab=off4}
C {lab_pin.sym} 3020 330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l116 lab=vss}
T {minimum inverter} 2960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MON4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 570 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 3180 600 0 0 {name=l118 lab=on4}
C {lab_pin.sym} 3220 630 0 1 {name=l119 lab=d4}
C {lab_pin.sym} 3220 600 0 1 {name=l120 lab=vss}
T {matches MON0} 3160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MOFF4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 870 0 1 {name=l121 lab=dump}
C {lab_pin.sym} 3180 900 0 0 {name=l122 lab=off4}
C {lab_pin.sym} 3220 930 0 1 {name=l123 lab=d4}
C {lab_pin.sym} 3220 900 0 1 {name=l124 lab=vss}
T {matches MON0} 3160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MINVP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 30 0 1 {name=l125 lab=off5}
C {lab_pin.sym} 3480 0 0 0 {name=l126 lab=b5}
C {lab_pin.sym} 3520 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=l128 lab=vdd}
T {minimum inverter} 3460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MINVN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 270 0 1 {name=l129 lab=off5}
C {lab_pin.sym} 3480 300 0 0 {name=l130 lab=b5}
C {lab_pin.sym} 3520 330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3520 300 0 1 {name=l132 lab=vss}
T {minimum inverter} 3460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MBUFP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 30 0 1 {name=l133 lab=on5}
C {lab_pin.sym} 3680 0 0 0 {name=l134 lab=off5}
C {lab_pin.sym} 3720 -30 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3720 0 0 1 {name=l136 lab=vdd}
T {minimum inverter} 3660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=MBUFN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 270 0 1 {name=l137 lab=on5}
C {lab_pin.sym} 3680 300 0 0 {name=l138 lab=off5}
C {lab_pin.sym} 3720 330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3720 300 0 1 {name=l140 lab=vss}
T {minimum inverter} 3660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=MON5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 570 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 3880 600 0 0 {name=l142 lab=on5}
C {lab_pin.sym} 3920 630 0 1 {name=l143 lab=d5}
C {lab_pin.sym} 3920 600 0 1 {name=l144 lab=vss}
T {matches MON0} 3860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 900 0 0 {name=MOFF5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 870 0 1 {name=l145 lab=dump}
C {lab_pin.sym} 3880 900 0 0 {name=l146 lab=off5}
C {lab_pin.sym} 3920 930 0 1 {name=l147 lab=d5}
C {lab_pin.sym} 3920 900 0 1 {name=l148 lab=vss}
T {matches MON0} 3860 960 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 1270 0 0 {name=l149 lab=dump}
C {lab_pin.sym} 0 1330 0 0 {name=l150 lab=vss}
C {capa.sym} 150 1300 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 150 1270 0 0 {name=l151 lab=dbase}
C {lab_pin.sym} 150 1330 0 0 {name=l152 lab=vss}
C {capa.sym} 300 1300 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 300 1270 0 0 {name=l153 lab=d5}
C {lab_pin.sym} 300 1330 0 0 {name=l154 lab=vss}
C {capa.sym} 450 1300 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 450 1270 0 0 {name=l155 lab=d4}
C {lab_pin.sym} 450 1330 0 0 {name=l156 lab=vss}
T {estimated wire loads of the array lines, removed once drawn} 560 1300 0 0 0.2 0.2 {}
