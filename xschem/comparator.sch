v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {positive-feedback load} -20 -420 0 0 0.3 0.3 {}
T {the cross pair is only 1.22x the diode because the narrow-width shift of the 1u loads
leaves an effective ratio near 1.05, which gives about 1.8 mV each way} -20 -480 0 0 0.2 0.2 {}
T {input pair} -20 -80 0 0 0.3 0.3 {}
T {tail and enable} -20 220 0 0 0.3 0.3 {}
T {output gating} 1280 -420 0 0 0.3 0.3 {}
T {the o2 sink is a quarter of the tail, below the smallest current the latched side carries
(tail / 2.05 at the trip), so the output follows the latch and not the input pair} 760 140 0 0 0.2 0.2 {}
T {wire loads} 2180 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {short load, small node capacitance} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -270 0 1 {name=p10 lab=x1}
C {lab_pin.sym} -20 -300 0 0 {name=p11 lab=x1}
C {lab_pin.sym} 20 -330 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M5 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.8 of the diode, gain x5 and no latch} 240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -270 0 1 {name=p14 lab=x1}
C {lab_pin.sym} 180 -300 0 0 {name=p15 lab=x2}
C {lab_pin.sym} 220 -330 0 1 {name=p16 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=p17 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.8 of the diode, gain x5 and no latch} 440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -270 0 1 {name=p18 lab=x2}
C {lab_pin.sym} 380 -300 0 0 {name=p19 lab=x1}
C {lab_pin.sym} 420 -330 0 1 {name=p20 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=p21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {short load, small node capacitance} 640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -270 0 1 {name=p22 lab=x2}
C {lab_pin.sym} 580 -300 0 0 {name=p23 lab=x2}
C {lab_pin.sym} 620 -330 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=p25 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of the x1 diode} 840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 1 {name=p26 lab=o2}
C {lab_pin.sym} 780 -300 0 0 {name=p27 lab=x1}
C {lab_pin.sym} 820 -330 0 1 {name=p28 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=p29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, low offset} 40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=p30 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=p31 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=p32 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, low offset} 640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=p34 lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=p35 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=p36 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half of MB, 0.25 uA} 840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=p38 lab=o2}
C {lab_pin.sym} 780 0 0 0 {name=p39 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=p40 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only, minimum size} 1040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 1 {name=p42 lab=o2}
C {lab_pin.sym} 980 0 0 0 {name=p43 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=p44 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for mirror matching} 40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=p46 lab=nb}
C {lab_pin.sym} -20 300 0 0 {name=p47 lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit of MB, tail 1 uA with MT2} 240 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 1 {name=p50 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=p51 lab=nb}
C {lab_pin.sym} 220 330 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit of MB} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 1 {name=p54 lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=p55 lab=nb}
C {lab_pin.sym} 420 330 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=p57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {few mV drop at 0.5 uA} 640 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 1 {name=p58 lab=ibias}
C {lab_pin.sym} 580 300 0 0 {name=p59 lab=en}
C {lab_pin.sym} 620 330 0 1 {name=p60 lab=nb}
C {lab_pin.sym} 620 300 0 1 {name=p61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MDS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 840 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 1 {name=p62 lab=nb}
C {lab_pin.sym} 780 300 0 0 {name=p63 lab=enb}
C {lab_pin.sym} 820 330 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -270 0 1 {name=p66 lab=enb}
C {lab_pin.sym} 1280 -300 0 0 {name=p67 lab=en}
C {lab_pin.sym} 1320 -330 0 1 {name=p68 lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=p69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1340 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 1 {name=p70 lab=enb}
C {lab_pin.sym} 1280 0 0 0 {name=p71 lab=en}
C {lab_pin.sym} 1320 30 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=p73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MA1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1540 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -270 0 1 {name=p74 lab=o3}
C {lab_pin.sym} 1480 -300 0 0 {name=p75 lab=o2}
C {lab_pin.sym} 1520 -330 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=p77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MA2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1740 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -270 0 1 {name=p78 lab=o3}
C {lab_pin.sym} 1680 -300 0 0 {name=p79 lab=en}
C {lab_pin.sym} 1720 -330 0 1 {name=p80 lab=vdd}
C {lab_pin.sym} 1720 -300 0 1 {name=p81 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stacked, twice the inverter width} 1540 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=p82 lab=o3}
C {lab_pin.sym} 1480 0 0 0 {name=p83 lab=o2}
C {lab_pin.sym} 1520 30 0 1 {name=p84 lab=n3}
C {lab_pin.sym} 1520 0 0 1 {name=p85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stacked, twice the inverter width} 1540 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 270 0 1 {name=p86 lab=n3}
C {lab_pin.sym} 1480 300 0 0 {name=p87 lab=en}
C {lab_pin.sym} 1520 330 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MO1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives relay gates and logic} 1940 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -270 0 1 {name=p90 lab=out}
C {lab_pin.sym} 1880 -300 0 0 {name=p91 lab=o3}
C {lab_pin.sym} 1920 -330 0 1 {name=p92 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=p93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MO1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives relay gates and logic} 1940 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -30 0 1 {name=p94 lab=out}
C {lab_pin.sym} 1880 0 0 0 {name=p95 lab=o3}
C {lab_pin.sym} 1920 30 0 1 {name=p96 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=p97 lab=vss}
C {capa.sym} 2200 -300 0 0 {name=C1 m=1 value=2f}
T {wire load} 2220 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -330 0 1 {name=p98 lab=x1}
C {lab_pin.sym} 2200 -270 0 1 {name=p99 lab=vss}
C {capa.sym} 2200 -150 0 0 {name=C2 m=1 value=2f}
T {wire load} 2220 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -180 0 1 {name=p100 lab=x2}
C {lab_pin.sym} 2200 -120 0 1 {name=p101 lab=vss}
C {capa.sym} 2200 0 0 0 {name=C3 m=1 value=2f}
T {wire load} 2220 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -30 0 1 {name=p102 lab=tail}
C {lab_pin.sym} 2200 30 0 1 {name=p103 lab=vss}
C {capa.sym} 2200 150 0 0 {name=C4 m=1 value=1f}
T {wire load} 2220 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 120 0 1 {name=p104 lab=o2}
C {lab_pin.sym} 2200 180 0 1 {name=p105 lab=vss}
C {capa.sym} 2200 300 0 0 {name=C5 m=1 value=1f}
T {wire load} 2220 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 270 0 1 {name=p106 lab=o3}
C {lab_pin.sym} 2200 330 0 1 {name=p107 lab=vss}
