v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {follower} 980 -420 0 0 0.3 0.3 {}
T {the follower body stays on vdd, because its gmb then adds to gm and keeps the
source resistance near kT/q over the bias current} 980 -480 0 0 0.2 0.2 {}
T {decoupling} 1380 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -410 0 0 {name=p5 lab=idiv}
C {opin.sym} -400 -380 0 0 {name=p4 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode, wide to keep ibias below vdd - 0.35 V} 1040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -270 0 1 {name=p50 lab=vcm}
C {lab_pin.sym} 980 -300 0 0 {name=p51 lab=idiv}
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
T {divider} -20 -420 0 0 0.3 0.3 {}
T {0.1 uA from the bias block through 16 equal rppd segments puts the cascode gate (idiv) at 16 I R and g at 8 I R.
A defined current keeps g and idiv near a megaohm, where a diode stack at picoamperes
sat at gigaohms and moved with junction leakage} -20 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -250 0 0 {name=RD1 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -280 0 0 {name=q0 lab=idiv}
C {lab_pin.sym} -200 -220 0 0 {name=q1 lab=d1}
C {sg13g2_pr/rppd.sym} -50 -250 0 0 {name=RD2 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 -280 0 0 {name=q2 lab=d1}
C {lab_pin.sym} -50 -220 0 0 {name=q3 lab=d2}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=RD3 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 0 {name=q4 lab=d2}
C {lab_pin.sym} 100 -220 0 0 {name=q5 lab=d3}
C {sg13g2_pr/rppd.sym} 250 -250 0 0 {name=RD4 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -280 0 0 {name=q6 lab=d3}
C {lab_pin.sym} 250 -220 0 0 {name=q7 lab=d4}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=RD5 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 0 {name=q8 lab=d4}
C {lab_pin.sym} 400 -220 0 0 {name=q9 lab=d5}
C {sg13g2_pr/rppd.sym} 550 -250 0 0 {name=RD6 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -280 0 0 {name=q10 lab=d5}
C {lab_pin.sym} 550 -220 0 0 {name=q11 lab=d6}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RD7 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -280 0 0 {name=q12 lab=d6}
C {lab_pin.sym} 700 -220 0 0 {name=q13 lab=d7}
C {sg13g2_pr/rppd.sym} 850 -250 0 0 {name=RD8 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -280 0 0 {name=q14 lab=d7}
C {lab_pin.sym} 850 -220 0 0 {name=q15 lab=g}
C {sg13g2_pr/rppd.sym} -200 50 0 0 {name=RD9 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 20 0 0 {name=q16 lab=g}
C {lab_pin.sym} -200 80 0 0 {name=q17 lab=d9}
C {sg13g2_pr/rppd.sym} -50 50 0 0 {name=RD10 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 20 0 0 {name=q18 lab=d9}
C {lab_pin.sym} -50 80 0 0 {name=q19 lab=d10}
C {sg13g2_pr/rppd.sym} 100 50 0 0 {name=RD11 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 20 0 0 {name=q20 lab=d10}
C {lab_pin.sym} 100 80 0 0 {name=q21 lab=d11}
C {sg13g2_pr/rppd.sym} 250 50 0 0 {name=RD12 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 20 0 0 {name=q22 lab=d11}
C {lab_pin.sym} 250 80 0 0 {name=q23 lab=d12}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=RD13 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 20 0 0 {name=q24 lab=d12}
C {lab_pin.sym} 400 80 0 0 {name=q25 lab=d13}
C {sg13g2_pr/rppd.sym} 550 50 0 0 {name=RD14 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 20 0 0 {name=q26 lab=d13}
C {lab_pin.sym} 550 80 0 0 {name=q27 lab=d14}
C {sg13g2_pr/rppd.sym} 700 50 0 0 {name=RD15 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 20 0 0 {name=q28 lab=d14}
C {lab_pin.sym} 700 80 0 0 {name=q29 lab=d15}
C {sg13g2_pr/rppd.sym} 850 50 0 0 {name=RD16 w=0.5e-6 l=254e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 20 0 0 {name=q30 lab=d15}
C {lab_pin.sym} 850 80 0 0 {name=q31 lab=vss}
T {about 130 kOhm each} -200 330 0 0 0.15 0.15 {}
C {capa.sym} 2200 0 0 0 {name=C2 m=1 value=2f}
T {wire load} 2220 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -30 0 1 {name=p64 lab=idiv}
C {lab_pin.sym} 2200 30 0 1 {name=p65 lab=vss}
