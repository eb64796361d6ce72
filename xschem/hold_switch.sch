v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {control inverter} -20 -420 0 0 0.3 0.3 {}
T {switches to vcm, through hold or an overload} 380 -420 0 0 0.3 0.3 {}
T {each gate pair holds its node within tens of mV of vcm against the few uA that an OTA drives
while its bias comes up; off, it adds a few fF and, with only the servos' few mV across it, almost no leakage} 380 -500 0 0 0.2 0.2 {}
T {wire loads} 1180 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -320 0 0 {name=p90 lab=seta}
C {iopin.sym} -400 -290 0 0 {name=p91 lab=sout}
C {iopin.sym} -400 -260 0 0 {name=p92 lab=mid}
C {ipin.sym} -400 -230 0 0 {name=p93 lab=join}
C {ipin.sym} -400 -200 0 0 {name=p94 lab=joinb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives two small gates} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -270 0 1 {name=p7 lab=holdb}
C {lab_pin.sym} -20 -300 0 0 {name=p8 lab=hold}
C {lab_pin.sym} 20 -330 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives two small gates} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=hold}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node a} 440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -330 0 1 {name=p15 lab=a}
C {lab_pin.sym} 380 -300 0 0 {name=p16 lab=join}
C {lab_pin.sym} 420 -270 0 1 {name=p17 lab=vcm}
C {lab_pin.sym} 420 -300 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node a} 440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 30 0 1 {name=p19 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=p20 lab=joinb}
C {lab_pin.sym} 420 -30 0 1 {name=p21 lab=vcm}
C {lab_pin.sym} 420 0 0 1 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {out} 840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -330 0 1 {name=p23 lab=out}
C {lab_pin.sym} 780 -300 0 0 {name=p24 lab=join}
C {lab_pin.sym} 820 -270 0 1 {name=p25 lab=vcm}
C {lab_pin.sym} 820 -300 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {out} 840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 30 0 1 {name=p27 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=p28 lab=joinb}
C {lab_pin.sym} 820 -30 0 1 {name=p29 lab=vcm}
C {lab_pin.sym} 820 0 0 1 {name=p30 lab=vdd}
C {capa.sym} 1200 -300 0 0 {name=C1 m=1 value=2f}
T {wire load} 1220 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -330 0 1 {name=p31 lab=holdb}
C {lab_pin.sym} 1200 -270 0 1 {name=p32 lab=vss}
C {capa.sym} 1200 -150 0 0 {name=C2 m=1 value=1f}
T {wire load} 1220 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -180 0 1 {name=p33 lab=hold}
C {lab_pin.sym} 1200 -120 0 1 {name=p34 lab=vss}
T {servo outputs to mid} 380 220 0 0 0.3 0.3 {}
T {the servos start from mid, since at power-up they would otherwise leave vcm and the reference
of ota1 up to 0.1 V off for the best part of a millisecond; the servos drive only nA, so small gates serve} 380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {servo 2} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 1 {name=p101 lab=seta}
C {lab_pin.sym} 380 300 0 0 {name=p102 lab=hold}
C {lab_pin.sym} 420 330 0 1 {name=p103 lab=mid}
C {lab_pin.sym} 420 300 0 1 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {servo 2} 440 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 1 {name=p105 lab=seta}
C {lab_pin.sym} 380 600 0 0 {name=p106 lab=holdb}
C {lab_pin.sym} 420 570 0 1 {name=p107 lab=mid}
C {lab_pin.sym} 420 600 0 1 {name=p108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {servo 1} 840 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 1 {name=p109 lab=sout}
C {lab_pin.sym} 780 300 0 0 {name=p110 lab=hold}
C {lab_pin.sym} 820 330 0 1 {name=p111 lab=mid}
C {lab_pin.sym} 820 300 0 1 {name=p112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {servo 1} 840 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 630 0 1 {name=p113 lab=sout}
C {lab_pin.sym} 780 600 0 0 {name=p114 lab=holdb}
C {lab_pin.sym} 820 570 0 1 {name=p115 lab=mid}
C {lab_pin.sym} 820 600 0 1 {name=p116 lab=vdd}
T {a and out follow join, which is hold or the overload detector's own action; the servo switches follow hold alone} -20 -980 0 0 0.2 0.2 {}
