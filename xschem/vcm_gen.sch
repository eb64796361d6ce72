v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider} -200 -420 0 0 0.3 0.3 {}
T {mid is taken 15 segments above vss on 32 equal rhigh segments with the trim RX at the top, 0.46 vdd,
where the ota's output window and input common-mode range overlap at every corner. lengthening RX
lowers mid by about 10 mV per 39 um at 1.2 V} -200 -540 0 0 0.2 0.2 {}
T {amplifier} 1380 -420 0 0 0.3 0.3 {}
T {a two-stage amplifier in unity gain copies set to vcm. in the filter set comes from the node a servo, so that a sits at mid
the pair's well is tied to its common source, which leaves MPDIV in the bias block 0.16 V at slow_cold} 1380 -520 0 0 0.2 0.2 {}
T {decoupling} 2580 -120 0 0 0.3 0.3 {}
T {wire loads} 3180 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=set}
C {opin.sym} -400 -350 0 0 {name=p6 lab=mid}
C {iopin.sym} -400 -410 0 0 {name=p5 lab=idiv}
C {opin.sym} -400 -380 0 0 {name=p4 lab=vcm}
C {sg13g2_pr/rhigh.sym} -200 -250 0 0 {name=RD1 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -280 0 0 {name=p10 lab=top}
C {lab_pin.sym} -200 -220 0 0 {name=p11 lab=u1}
C {sg13g2_pr/rhigh.sym} -50 -250 0 0 {name=RD2 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 -280 0 0 {name=p12 lab=u1}
C {lab_pin.sym} -50 -220 0 0 {name=p13 lab=u2}
C {sg13g2_pr/rhigh.sym} 100 -250 0 0 {name=RD3 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 0 {name=p14 lab=u2}
C {lab_pin.sym} 100 -220 0 0 {name=p15 lab=u3}
C {sg13g2_pr/rhigh.sym} 250 -250 0 0 {name=RD4 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -280 0 0 {name=p16 lab=u3}
C {lab_pin.sym} 250 -220 0 0 {name=p17 lab=u4}
C {sg13g2_pr/rhigh.sym} 400 -250 0 0 {name=RD5 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 0 {name=p18 lab=u4}
C {lab_pin.sym} 400 -220 0 0 {name=p19 lab=u5}
C {sg13g2_pr/rhigh.sym} 550 -250 0 0 {name=RD6 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -280 0 0 {name=p20 lab=u5}
C {lab_pin.sym} 550 -220 0 0 {name=p21 lab=u6}
C {sg13g2_pr/rhigh.sym} 700 -250 0 0 {name=RD7 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -280 0 0 {name=p22 lab=u6}
C {lab_pin.sym} 700 -220 0 0 {name=p23 lab=u7}
C {sg13g2_pr/rhigh.sym} 850 -250 0 0 {name=RD8 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -280 0 0 {name=p24 lab=u7}
C {lab_pin.sym} 850 -220 0 0 {name=p25 lab=u8}
C {sg13g2_pr/rhigh.sym} -200 50 0 0 {name=RD9 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 20 0 0 {name=p26 lab=u8}
C {lab_pin.sym} -200 80 0 0 {name=p27 lab=u9}
C {sg13g2_pr/rhigh.sym} -50 50 0 0 {name=RD10 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 20 0 0 {name=p28 lab=u9}
C {lab_pin.sym} -50 80 0 0 {name=p29 lab=u10}
C {sg13g2_pr/rhigh.sym} 100 50 0 0 {name=RD11 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 20 0 0 {name=p30 lab=u10}
C {lab_pin.sym} 100 80 0 0 {name=p31 lab=u11}
C {sg13g2_pr/rhigh.sym} 250 50 0 0 {name=RD12 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 20 0 0 {name=p32 lab=u11}
C {lab_pin.sym} 250 80 0 0 {name=p33 lab=u12}
C {sg13g2_pr/rhigh.sym} 400 50 0 0 {name=RD13 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 20 0 0 {name=p34 lab=u12}
C {lab_pin.sym} 400 80 0 0 {name=p35 lab=u13}
C {sg13g2_pr/rhigh.sym} 550 50 0 0 {name=RD14 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 20 0 0 {name=p36 lab=u13}
C {lab_pin.sym} 550 80 0 0 {name=p37 lab=u14}
C {sg13g2_pr/rhigh.sym} 700 50 0 0 {name=RD15 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 20 0 0 {name=p38 lab=u14}
C {lab_pin.sym} 700 80 0 0 {name=p39 lab=u15}
C {sg13g2_pr/rhigh.sym} 850 50 0 0 {name=RD16 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 20 0 0 {name=p40 lab=u15}
C {lab_pin.sym} 850 80 0 0 {name=p41 lab=u16}
C {sg13g2_pr/rhigh.sym} -200 350 0 0 {name=RD17 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 320 0 0 {name=p42 lab=u16}
C {lab_pin.sym} -200 380 0 0 {name=p43 lab=mid}
C {sg13g2_pr/rhigh.sym} -50 350 0 0 {name=RD18 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 320 0 0 {name=p44 lab=mid}
C {lab_pin.sym} -50 380 0 0 {name=p45 lab=d2}
C {sg13g2_pr/rhigh.sym} 100 350 0 0 {name=RD19 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 0 {name=p46 lab=d2}
C {lab_pin.sym} 100 380 0 0 {name=p47 lab=d3}
C {sg13g2_pr/rhigh.sym} 250 350 0 0 {name=RD20 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 320 0 0 {name=p48 lab=d3}
C {lab_pin.sym} 250 380 0 0 {name=p49 lab=d4}
C {sg13g2_pr/rhigh.sym} 400 350 0 0 {name=RD21 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 320 0 0 {name=p50 lab=d4}
C {lab_pin.sym} 400 380 0 0 {name=p51 lab=d5}
C {sg13g2_pr/rhigh.sym} 550 350 0 0 {name=RD22 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 320 0 0 {name=p52 lab=d5}
C {lab_pin.sym} 550 380 0 0 {name=p53 lab=d6}
C {sg13g2_pr/rhigh.sym} 700 350 0 0 {name=RD23 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 320 0 0 {name=p54 lab=d6}
C {lab_pin.sym} 700 380 0 0 {name=p55 lab=d7}
C {sg13g2_pr/rhigh.sym} 850 350 0 0 {name=RD24 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 320 0 0 {name=p56 lab=d7}
C {lab_pin.sym} 850 380 0 0 {name=p57 lab=d8}
C {sg13g2_pr/rhigh.sym} -200 650 0 0 {name=RD25 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 620 0 0 {name=p58 lab=d8}
C {lab_pin.sym} -200 680 0 0 {name=p59 lab=d9}
C {sg13g2_pr/rhigh.sym} -50 650 0 0 {name=RD26 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 620 0 0 {name=p60 lab=d9}
C {lab_pin.sym} -50 680 0 0 {name=p61 lab=d10}
C {sg13g2_pr/rhigh.sym} 100 650 0 0 {name=RD27 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 620 0 0 {name=p62 lab=d10}
C {lab_pin.sym} 100 680 0 0 {name=p63 lab=d11}
C {sg13g2_pr/rhigh.sym} 250 650 0 0 {name=RD28 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 620 0 0 {name=p64 lab=d11}
C {lab_pin.sym} 250 680 0 0 {name=p65 lab=d12}
C {sg13g2_pr/rhigh.sym} 400 650 0 0 {name=RD29 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 620 0 0 {name=p66 lab=d12}
C {lab_pin.sym} 400 680 0 0 {name=p67 lab=d13}
C {sg13g2_pr/rhigh.sym} 550 650 0 0 {name=RD30 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 620 0 0 {name=p68 lab=d13}
C {lab_pin.sym} 550 680 0 0 {name=p69 lab=d14}
C {sg13g2_pr/rhigh.sym} 700 650 0 0 {name=RD31 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 620 0 0 {name=p70 lab=d14}
C {lab_pin.sym} 700 680 0 0 {name=p71 lab=d15}
C {sg13g2_pr/rhigh.sym} 850 650 0 0 {name=RD32 w=0.5e-6 l=64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 620 0 0 {name=p72 lab=d15}
C {lab_pin.sym} 850 680 0 0 {name=p73 lab=vss}
T {about 190 kOhm each, 6 MOhm in all for 0.2 uA at 1.2 V} -200 730 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -200 950 0 0 {name=RX w=0.5e-6 l=39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 920 0 0 {name=p74 lab=vdd}
C {lab_pin.sym} -200 980 0 0 {name=p75 lab=top}
T {centre trim at the top, mid at 0.46 vdd} -160 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, 64 um2 for offset} 1440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -330 0 1 {name=p80 lab=idiv}
C {lab_pin.sym} 1380 -300 0 0 {name=p81 lab=vcm}
C {lab_pin.sym} 1420 -270 0 1 {name=p82 lab=dn}
C {lab_pin.sym} 1420 -300 0 1 {name=p83 lab=idiv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP1} 1740 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -330 0 1 {name=p84 lab=idiv}
C {lab_pin.sym} 1680 -300 0 0 {name=p85 lab=set}
C {lab_pin.sym} 1720 -270 0 1 {name=p86 lab=o1}
C {lab_pin.sym} 1720 -300 0 1 {name=p87 lab=idiv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {moderate inversion, so its mismatch counts less at the input} 1440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=p88 lab=dn}
C {lab_pin.sym} 1380 0 0 0 {name=p89 lab=dn}
C {lab_pin.sym} 1420 30 0 1 {name=p90 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=p91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MN1} 1740 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -30 0 1 {name=p92 lab=o1}
C {lab_pin.sym} 1680 0 0 0 {name=p93 lab=dn}
C {lab_pin.sym} 1720 30 0 1 {name=p94 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=p95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MO l=8u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sinks ivcm, near the mirror's current density} 2040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=p96 lab=vcm}
C {lab_pin.sym} 1980 0 0 0 {name=p97 lab=o1}
C {lab_pin.sym} 2020 30 0 1 {name=p98 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p99 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {about 2 pF, 70 degrees of phase margin with the filter's load} 2320 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 -30 0 1 {name=p104 lab=o1}
C {lab_pin.sym} 2300 30 0 1 {name=p105 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CV model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {about 2 pF, absorbs switching spikes} 2620 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 -30 0 1 {name=p106 lab=vcm}
C {lab_pin.sym} 2600 30 0 1 {name=p107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=CT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {about 1 pF, holds the tap against coupling} 2920 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 -30 0 1 {name=p108 lab=mid}
C {lab_pin.sym} 2900 30 0 1 {name=p109 lab=vss}
C {capa.sym} 3400 0 0 0 {name=C2 m=1 value=2f}
T {wire load} 3420 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3400 -30 0 1 {name=p112 lab=idiv}
C {lab_pin.sym} 3400 30 0 1 {name=p113 lab=vss}
C {capa.sym} 3600 0 0 0 {name=C3 m=1 value=2f}
T {wire load} 3620 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3600 -30 0 1 {name=p114 lab=dn}
C {lab_pin.sym} 3600 30 0 1 {name=p115 lab=vss}
C {capa.sym} 3800 0 0 0 {name=C4 m=1 value=2f}
T {wire load} 3820 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3800 -30 0 1 {name=p116 lab=o1}
C {lab_pin.sym} 3800 30 0 1 {name=p117 lab=vss}
