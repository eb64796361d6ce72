v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider} -20 -420 0 0 0.3 0.3 {}
T {ten equal pmos diodes, each in its own well, split vdd into equal steps whatever
their current, so g sits at vdd / 10 with no resistor area} -20 -480 0 0 0.2 0.2 {}
T {follower} 980 -420 0 0 0.3 0.3 {}
T {the follower body stays on vdd, because its gmb then adds to gm and keeps the
source resistance near kT/q over the bias current} 980 -480 0 0 0.2 0.2 {}
T {decoupling} 1380 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -410 0 0 {name=p4 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit, only equal size matters} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -270 0 1 {name=p10 lab=n1}
C {lab_pin.sym} -20 -300 0 0 {name=p11 lab=n1}
C {lab_pin.sym} 20 -330 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MD2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -270 0 1 {name=p14 lab=n2}
C {lab_pin.sym} 180 -300 0 0 {name=p15 lab=n2}
C {lab_pin.sym} 220 -330 0 1 {name=p16 lab=n1}
C {lab_pin.sym} 220 -300 0 1 {name=p17 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MD3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -270 0 1 {name=p18 lab=n3}
C {lab_pin.sym} 380 -300 0 0 {name=p19 lab=n3}
C {lab_pin.sym} 420 -330 0 1 {name=p20 lab=n2}
C {lab_pin.sym} 420 -300 0 1 {name=p21 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MD4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -270 0 1 {name=p22 lab=n4}
C {lab_pin.sym} 580 -300 0 0 {name=p23 lab=n4}
C {lab_pin.sym} 620 -330 0 1 {name=p24 lab=n3}
C {lab_pin.sym} 620 -300 0 1 {name=p25 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MD5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 1 {name=p26 lab=n5}
C {lab_pin.sym} 780 -300 0 0 {name=p27 lab=n5}
C {lab_pin.sym} 820 -330 0 1 {name=p28 lab=n4}
C {lab_pin.sym} 820 -300 0 1 {name=p29 lab=n4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 1 {name=p30 lab=n6}
C {lab_pin.sym} -20 0 0 0 {name=p31 lab=n6}
C {lab_pin.sym} 20 -30 0 1 {name=p32 lab=n5}
C {lab_pin.sym} 20 0 0 1 {name=p33 lab=n5}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=p34 lab=n7}
C {lab_pin.sym} 180 0 0 0 {name=p35 lab=n7}
C {lab_pin.sym} 220 -30 0 1 {name=p36 lab=n6}
C {lab_pin.sym} 220 0 0 1 {name=p37 lab=n6}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 30 0 1 {name=p38 lab=n8}
C {lab_pin.sym} 380 0 0 0 {name=p39 lab=n8}
C {lab_pin.sym} 420 -30 0 1 {name=p40 lab=n7}
C {lab_pin.sym} 420 0 0 1 {name=p41 lab=n7}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 0 1 {name=p42 lab=g}
C {lab_pin.sym} 580 0 0 0 {name=p43 lab=g}
C {lab_pin.sym} 620 -30 0 1 {name=p44 lab=n8}
C {lab_pin.sym} 620 0 0 1 {name=p45 lab=n8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MD10 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {divider unit} 840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 30 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=p48 lab=g}
C {lab_pin.sym} 820 0 0 1 {name=p49 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode, wide to keep ibias below vdd - 0.35 V} 1040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -270 0 1 {name=p50 lab=vcm}
C {lab_pin.sym} 980 -300 0 0 {name=p51 lab=n8}
C {lab_pin.sym} 1020 -330 0 1 {name=p52 lab=ibias}
C {lab_pin.sym} 1020 -300 0 1 {name=p53 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MF l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion at 1 uA for low source resistance} 1040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 30 0 1 {name=p54 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=p55 lab=g}
C {lab_pin.sym} 1020 -30 0 1 {name=p56 lab=vcm}
C {lab_pin.sym} 1020 0 0 1 {name=p57 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CG model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {about 1 pF, holds g against the follower's gate coupling} 1420 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 -30 0 1 {name=p58 lab=g}
C {lab_pin.sym} 1400 30 0 1 {name=p59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CV model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {about 2 pF, absorbs switching spikes} 1720 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 1 {name=p60 lab=vcm}
C {lab_pin.sym} 1700 30 0 1 {name=p61 lab=vss}
C {capa.sym} 2000 0 0 0 {name=C1 m=1 value=2f}
T {wire load} 2020 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -30 0 1 {name=p62 lab=ibias}
C {lab_pin.sym} 2000 30 0 1 {name=p63 lab=vss}
