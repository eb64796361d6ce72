v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {follower} -20 -420 0 0 0.3 0.3 {}
T {the follower stays on in normal mode (0.05 to 0.23 uA), so the reference is settled when a
calibration starts. from rest the low-pass needs about 1 ms to settle (ss, 0 C, wcs), longer than
the power-up hold, so hold shorts both sections while the filter is clamped at vcm} -20 -540 0 0 0.2 0.2 {}
T {reference low-pass} 380 -420 0 0 0.3 0.3 {}
T {two sections keep the ripple at ref near 1% of the swing at f at 38 kHz} 380 -460 0 0 0.2 0.2 {}
T {bias and enable} 980 -420 0 0 0.3 0.3 {}
T {input pair and mirror} 1980 -420 0 0 0.3 0.3 {}
T {below the trip o2 is high and x2 is pulled by 21 units against the diode's 20, and above it
by 19, so the pair trips about nUt/20 either side of balance. the switch is driven from o2 itself,
which keeps the logic gates out of the regenerative loop} 1980 -520 0 0 0.2 0.2 {}
T {second stage and output} 2980 -420 0 0 0.3 0.3 {}
T {no gate on o2 is of minimum length. with 0.13u gates there, transients stopped now and then
with 'timestep too small' while o2 moved slowly through their threshold, and with 0.3u none
stopped in 48 runs of the testbench} 2980 -620 0 0 0.2 0.2 {}
T {long channels give edges of about 2 ns into the relay inverter, the transmission gates
and a standard-cell input} 2980 -480 0 0 0.2 0.2 {}
T {wire loads} 4080 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -350 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p177 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, only a gate on out} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p8 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=p9 lab=f}
C {lab_pin.sym} 20 -300 0 1 {name=p10 lab=vss}
T {f to vss, 3 Mohm in eight units, 0.12 uA} 220 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RS1 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=p11 lab=f}
C {lab_pin.sym} 200 -270 0 1 {name=p12 lab=s1}
C {sg13g2_pr/rhigh.sym} 200 -200 0 0 {name=RS2 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=p13 lab=s1}
C {lab_pin.sym} 200 -170 0 1 {name=p14 lab=s2}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=RS3 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=p15 lab=s2}
C {lab_pin.sym} 200 -70 0 1 {name=p16 lab=s3}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RS4 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=p17 lab=s3}
C {lab_pin.sym} 200 30 0 1 {name=p18 lab=s4}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RS5 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=p19 lab=s4}
C {lab_pin.sym} 200 130 0 1 {name=p20 lab=s5}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RS6 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=p21 lab=s5}
C {lab_pin.sym} 200 230 0 1 {name=p22 lab=s6}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=RS7 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=p23 lab=s6}
C {lab_pin.sym} 200 330 0 1 {name=p24 lab=s7}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=RS8 w=0.5e-6 l=126.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=p25 lab=s7}
C {lab_pin.sym} 200 430 0 1 {name=p26 lab=vss}
T {f to mid, 8 Mohm in eight units} 420 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RA1 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=p27 lab=f}
C {lab_pin.sym} 400 -270 0 1 {name=p28 lab=ra1}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=RA2 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=p29 lab=ra1}
C {lab_pin.sym} 400 -170 0 1 {name=p30 lab=ra2}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=RA3 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=p31 lab=ra2}
C {lab_pin.sym} 400 -70 0 1 {name=p32 lab=ra3}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RA4 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p33 lab=ra3}
C {lab_pin.sym} 400 30 0 1 {name=p34 lab=ra4}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=RA5 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=p35 lab=ra4}
C {lab_pin.sym} 400 130 0 1 {name=p36 lab=ra5}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RA6 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=p37 lab=ra5}
C {lab_pin.sym} 400 230 0 1 {name=p38 lab=ra6}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RA7 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=p39 lab=ra6}
C {lab_pin.sym} 400 330 0 1 {name=p40 lab=ra7}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RA8 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=p41 lab=ra7}
C {lab_pin.sym} 400 430 0 1 {name=p42 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CA model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF} 520 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -330 0 1 {name=p43 lab=mid}
C {lab_pin.sym} 500 -270 0 1 {name=p44 lab=vss}
T {mid to ref, 8 Mohm in eight units} 620 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=RB1 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=p45 lab=mid}
C {lab_pin.sym} 600 -270 0 1 {name=p46 lab=rb1}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RB2 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=p47 lab=rb1}
C {lab_pin.sym} 600 -170 0 1 {name=p48 lab=rb2}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=RB3 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=p49 lab=rb2}
C {lab_pin.sym} 600 -70 0 1 {name=p50 lab=rb3}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RB4 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=p51 lab=rb3}
C {lab_pin.sym} 600 30 0 1 {name=p52 lab=rb4}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RB5 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=p53 lab=rb4}
C {lab_pin.sym} 600 130 0 1 {name=p54 lab=rb5}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RB6 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=p55 lab=rb5}
C {lab_pin.sym} 600 230 0 1 {name=p56 lab=rb6}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=RB7 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=p57 lab=rb6}
C {lab_pin.sym} 600 330 0 1 {name=p58 lab=rb7}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=RB8 w=0.5e-6 l=338.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=p59 lab=rb7}
C {lab_pin.sym} 600 430 0 1 {name=p60 lab=ref}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF, holds the threshold} 720 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -330 0 1 {name=p61 lab=ref}
C {lab_pin.sym} 700 -270 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -330 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=p64 lab=en}
C {lab_pin.sym} 1020 -270 0 1 {name=p65 lab=enb}
C {lab_pin.sym} 1020 -300 0 1 {name=p66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.25 uA diode, moderate inversion for headroom} 1240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -330 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=p68 lab=pb}
C {lab_pin.sym} 1220 -270 0 1 {name=p69 lab=pb}
C {lab_pin.sym} 1220 -300 0 1 {name=p70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 1440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -330 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=p72 lab=en}
C {lab_pin.sym} 1420 -270 0 1 {name=p73 lab=pb}
C {lab_pin.sym} 1420 -300 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MT l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {four units of MPB, tail 1 uA} 1640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -330 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=p76 lab=pb}
C {lab_pin.sym} 1620 -270 0 1 {name=p77 lab=tail}
C {lab_pin.sym} 1620 -300 0 1 {name=p78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {logic, small load} 1040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 1 {name=p79 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=p80 lab=en}
C {lab_pin.sym} 1020 30 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=p82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {few mV drop at 0.5 uA} 1240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=p83 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=p84 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=p85 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for mirror matching} 1440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=p87 lab=nb}
C {lab_pin.sym} 1380 0 0 0 {name=p88 lab=nb}
C {lab_pin.sym} 1420 30 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=p90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 1640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p91 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=p92 lab=enb}
C {lab_pin.sym} 1620 30 0 1 {name=p93 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=p94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half of MB, 0.25 uA} 1840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 1 {name=p95 lab=pb}
C {lab_pin.sym} 1780 0 0 0 {name=p96 lab=nb}
C {lab_pin.sym} 1820 30 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=p98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, wide for offset} 2040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -330 0 1 {name=p99 lab=tail}
C {lab_pin.sym} 1980 -300 0 0 {name=p100 lab=f}
C {lab_pin.sym} 2020 -270 0 1 {name=p101 lab=x1}
C {lab_pin.sym} 2020 -300 0 1 {name=p102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak inversion, wide for offset} 2240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -330 0 1 {name=p103 lab=tail}
C {lab_pin.sym} 2180 -300 0 0 {name=p104 lab=ref}
C {lab_pin.sym} 2220 -270 0 1 {name=p105 lab=x2}
C {lab_pin.sym} 2220 -300 0 1 {name=p106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M3 l=4u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=2.05p ad=1.9p ps=19.2u pd=17.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode, 20 units of 0.5u by 4u} 2040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=p107 lab=x1}
C {lab_pin.sym} 1980 0 0 0 {name=p108 lab=x1}
C {lab_pin.sym} 2020 30 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M4 l=4u w=9.5u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X as=1.88p ad=1.88p ps=17.52u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {19 units, always on} 2240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -30 0 1 {name=p111 lab=x2}
C {lab_pin.sym} 2180 0 0 0 {name=p112 lab=x1}
C {lab_pin.sym} 2220 30 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M4S l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2 units, switched onto x2} 2440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 1 {name=p115 lab=hs}
C {lab_pin.sym} 2380 0 0 0 {name=p116 lab=x1}
C {lab_pin.sym} 2420 30 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=p118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MSL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {switch, not minimum length} 2640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -30 0 1 {name=p119 lab=hs}
C {lab_pin.sym} 2580 0 0 0 {name=p120 lab=o2}
C {lab_pin.sym} 2620 30 0 1 {name=p121 lab=x2}
C {lab_pin.sym} 2620 0 0 1 {name=p122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only} 2840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -30 0 1 {name=p123 lab=x2}
C {lab_pin.sym} 2780 0 0 0 {name=p124 lab=enb}
C {lab_pin.sym} 2820 30 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=p126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MPB, 0.25 uA} 3040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -330 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=p128 lab=pb}
C {lab_pin.sym} 3020 -270 0 1 {name=p129 lab=o2}
C {lab_pin.sym} 3020 -300 0 1 {name=p130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp only, out low when disabled} 3240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -330 0 1 {name=p131 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=p132 lab=en}
C {lab_pin.sym} 3220 -270 0 1 {name=p133 lab=o2}
C {lab_pin.sym} 3220 -300 0 1 {name=p134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=MAP l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {squares o2, not minimum length} 3440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 -330 0 1 {name=p135 lab=vdd}
C {lab_pin.sym} 3380 -300 0 0 {name=p136 lab=o2}
C {lab_pin.sym} 3420 -270 0 1 {name=p137 lab=o3}
C {lab_pin.sym} 3420 -300 0 1 {name=p138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MBP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {slow, so MCP sees no razor edge} 3640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -330 0 1 {name=p139 lab=vdd}
C {lab_pin.sym} 3580 -300 0 0 {name=p140 lab=o3}
C {lab_pin.sym} 3620 -270 0 1 {name=p141 lab=o4}
C {lab_pin.sym} 3620 -300 0 1 {name=p142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MCP l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 2 ns into 10 fF} 3840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 -330 0 1 {name=p143 lab=vdd}
C {lab_pin.sym} 3780 -300 0 0 {name=p144 lab=o4}
C {lab_pin.sym} 3820 -270 0 1 {name=p145 lab=out}
C {lab_pin.sym} 3820 -300 0 1 {name=p146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {narrow for little miller load on x2} 3040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -30 0 1 {name=p147 lab=o2}
C {lab_pin.sym} 2980 0 0 0 {name=p148 lab=x2}
C {lab_pin.sym} 3020 30 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=p150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MAN l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {squares o2, not minimum length} 3440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 -30 0 1 {name=p151 lab=o3}
C {lab_pin.sym} 3380 0 0 0 {name=p152 lab=o2}
C {lab_pin.sym} 3420 30 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 3420 0 0 1 {name=p154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MBN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {slow, so MCN sees no razor edge} 3640 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -30 0 1 {name=p155 lab=o4}
C {lab_pin.sym} 3580 0 0 0 {name=p156 lab=o3}
C {lab_pin.sym} 3620 30 0 1 {name=p157 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=p158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MCN l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 2 ns into 10 fF} 3840 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 -30 0 1 {name=p159 lab=out}
C {lab_pin.sym} 3780 0 0 0 {name=p160 lab=o4}
C {lab_pin.sym} 3820 30 0 1 {name=p161 lab=vss}
C {lab_pin.sym} 3820 0 0 1 {name=p162 lab=vss}
C {capa.sym} 4100 -300 0 0 {name=C1 m=1 value=2f}
T {wire load} 4120 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 -330 0 1 {name=p163 lab=f}
C {lab_pin.sym} 4100 -270 0 1 {name=p164 lab=vss}
C {capa.sym} 4100 -150 0 0 {name=C2 m=1 value=2f}
T {wire load} 4120 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 -180 0 1 {name=p165 lab=x1}
C {lab_pin.sym} 4100 -120 0 1 {name=p166 lab=vss}
C {capa.sym} 4100 0 0 0 {name=C3 m=1 value=2f}
T {wire load} 4120 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 -30 0 1 {name=p167 lab=x2}
C {lab_pin.sym} 4100 30 0 1 {name=p168 lab=vss}
C {capa.sym} 4100 150 0 0 {name=C4 m=1 value=2f}
T {wire load} 4120 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 120 0 1 {name=p169 lab=tail}
C {lab_pin.sym} 4100 180 0 1 {name=p170 lab=vss}
C {capa.sym} 4100 300 0 0 {name=C5 m=1 value=1f}
T {wire load} 4120 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 270 0 1 {name=p171 lab=o2}
C {lab_pin.sym} 4100 330 0 1 {name=p172 lab=vss}
C {capa.sym} 4100 450 0 0 {name=C6 m=1 value=1f}
T {wire load} 4120 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 420 0 1 {name=p173 lab=o3}
C {lab_pin.sym} 4100 480 0 1 {name=p174 lab=vss}
C {capa.sym} 4100 600 0 0 {name=C7 m=1 value=1f}
T {wire load} 4120 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 570 0 1 {name=p175 lab=o4}
C {lab_pin.sym} 4100 630 0 1 {name=p176 lab=vss}
T {precharge} 380 520 0 0 0.3 0.3 {}
T {while hold is high f, mid and ref are one node, so the reference starts at the follower's level when
the filter is released; 0.3/0.13 charges 5 pF in a few us with 0.8 V of gate drive, and off it has only the
ripple across it, leaks pA into 8 Mohm and puts under 0.1 mV onto 5 pF at release} 380 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {shorts f to mid} 540 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 610 0 1 {name=p178 lab=f}
C {lab_pin.sym} 480 640 0 0 {name=p179 lab=hold}
C {lab_pin.sym} 520 670 0 1 {name=p180 lab=mid}
C {lab_pin.sym} 520 640 0 1 {name=p181 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {shorts mid to ref} 740 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 610 0 1 {name=p182 lab=mid}
C {lab_pin.sym} 680 640 0 0 {name=p183 lab=hold}
C {lab_pin.sym} 720 670 0 1 {name=p184 lab=ref}
C {lab_pin.sym} 720 640 0 1 {name=p185 lab=vss}
