v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from ipre and lift} 0 -200 0 0 0.4 0.4 {}
T {pre-stage, folded onto log loads} 300 -260 0 0 0.4 0.4 {}
T {second pair, dump replica and boosters} 1500 460 0 0 0.4 0.4 {}
T {output mirrors 2:3} 1800 -200 0 0 0.4 0.4 {}
T {degeneration R5, about 0.65 MOhm} 300 1120 0 0 0.4 0.4 {}
T {lead at the sources, three gate capacitances whose sum tracks the lag over corners} 900 240 0 0 0.3 0.3 {}
T {wire loads and booster compensation} 300 1410 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p4 lab=inn}
C {opin.sym} -400 60 0 0 {name=p5 lab=out}
C {ipin.sym} -400 100 0 0 {name=p6 lab=ipre}
C {iopin.sym} -400 140 0 0 {name=p7 lab=tail}
C {iopin.sym} -400 180 0 0 {name=p8 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBIAS l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode for the fold, level-shift and boost sources} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MFOLDP l=4u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=5.92p ad=5.92p ps=34.96u pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=foldp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {seven MPBIAS units, 1.32 uA: half tail plus log load} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MFOLDN l=4u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=5.92p ad=5.92p ps=34.96u pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=foldn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {matches MFOLDP} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MCASP l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pcas}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {narrow and long, mirror outputs about 0.13 V below vdd} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MBOOSTLOADA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=nboosta}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {matches MBOOSTLOAD} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MBOOSTLOAD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=nboost}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {about 50 nA into MBOOST} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA l=0.75u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=mira}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=mira}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {diode in weak inversion, area traded against its pole} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPA1 l=0.75u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=5.76p ad=5.76p ps=33.44u pd=33.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=mira_out}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=mira}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {three MPA fingers, ratio 1.5} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPB l=0.75u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 30 0 1 {name=l33 lab=mirb}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=mirb}
C {lab_pin.sym} 2420 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=vdd}
T {matches MPA} 2360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPB1 l=0.75u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=5.76p ad=5.76p ps=33.44u pd=33.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 30 0 1 {name=l37 lab=mirb_out}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=mirb}
C {lab_pin.sym} 2720 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=vdd}
T {matches MPA1} 2660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MLSLOAD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 30 0 1 {name=l41 lab=nsh}
C {lab_pin.sym} 2980 0 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 3020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdd}
T {about 50 nA into MLS} 2960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MLSLOADA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 30 0 1 {name=l45 lab=nsha}
C {lab_pin.sym} 3280 0 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 3320 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l48 lab=vdd}
T {matches MLSLOAD} 3260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MFCP l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 330 0 1 {name=l49 lab=logp}
C {lab_pin.sym} 280 300 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 320 270 0 1 {name=l51 lab=foldp}
C {lab_pin.sym} 320 300 0 1 {name=l52 lab=vdd}
T {weak inversion, Vsg close to the output cascodes} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MFCN l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 330 0 1 {name=l53 lab=logn}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 620 270 0 1 {name=l55 lab=foldn}
C {lab_pin.sym} 620 300 0 1 {name=l56 lab=vdd}
T {matches MFCP} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MLEADP l=2.2u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.748p ad=0.748p ps=5.08u pd=5.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l58 lab=srcp}
C {lab_pin.sym} 920 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l60 lab=vdd}
T {inverted pmos gate, a lead that is flat over corners} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MLEADN l=2.2u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.748p ad=0.748p ps=5.08u pd=5.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=srcn}
C {lab_pin.sym} 1220 270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=vdd}
T {matches MLEADP} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPA1C l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 330 0 1 {name=l65 lab=mirn}
C {lab_pin.sym} 2080 300 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 2120 270 0 1 {name=l67 lab=mira_out}
C {lab_pin.sym} 2120 300 0 1 {name=l68 lab=vdd}
T {short cascode, source pole near 200 MHz} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MPB1C l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 330 0 1 {name=l69 lab=out}
C {lab_pin.sym} 2680 300 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 2720 270 0 1 {name=l71 lab=mirb_out}
C {lab_pin.sym} 2720 300 0 1 {name=l72 lab=vdd}
T {matches MPA1C} 2660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MINP l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 570 0 1 {name=l73 lab=foldp}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 320 630 0 1 {name=l75 lab=srcp}
C {lab_pin.sym} 320 600 0 1 {name=l76 lab=vss}
T {same input capacitance as the first build, for the tap trim} 260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MINN l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 1 {name=l77 lab=foldn}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 620 630 0 1 {name=l79 lab=srcn}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=vss}
T {matches MINP} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MLOADP l=0.75u w=7.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.425p ps=12.88u pd=9.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 570 0 1 {name=l81 lab=logp}
C {lab_pin.sym} 880 600 0 0 {name=l82 lab=logp}
C {lab_pin.sym} 920 630 0 1 {name=l83 lab=lift}
C {lab_pin.sym} 920 600 0 1 {name=l84 lab=vss}
T {short narrow fingers keep Vgs up at fast_hot, 3.7 times the pair current density offsets the diode drain effect} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MLOADN l=0.75u w=7.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.425p ps=12.88u pd=9.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=logn}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=logn}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=lift}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {matches MLOADP} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MPAIRP l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 570 0 1 {name=l89 lab=mira}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=logp}
C {lab_pin.sym} 1520 630 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1520 600 0 1 {name=l92 lab=vss}
T {deep weak inversion up to code 63, area for offset} 1460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MPAIRN l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 1 {name=l93 lab=mirb}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=logn}
C {lab_pin.sym} 1820 630 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 1820 600 0 1 {name=l96 lab=vss}
T {matches MPAIRP} 1760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MDUMPP l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 570 0 1 {name=l97 lab=dumpd}
C {lab_pin.sym} 2080 600 0 0 {name=l98 lab=logp}
C {lab_pin.sym} 2120 630 0 1 {name=l99 lab=dump}
C {lab_pin.sym} 2120 600 0 1 {name=l100 lab=vss}
T {holds dump within 60 mV of tail, drain on a diode like the pair} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MDUMPN l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 570 0 1 {name=l101 lab=dumpd}
C {lab_pin.sym} 2380 600 0 0 {name=l102 lab=logn}
C {lab_pin.sym} 2420 630 0 1 {name=l103 lab=dump}
C {lab_pin.sym} 2420 600 0 1 {name=l104 lab=vss}
T {matches MDUMPP} 2360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MNAC l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=4.32p ad=4.32p ps=25.44u pd=25.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 570 0 1 {name=l105 lab=mirn}
C {lab_pin.sym} 2680 600 0 0 {name=l106 lab=nboosta}
C {lab_pin.sym} 2720 630 0 1 {name=l107 lab=mirn_c}
C {lab_pin.sym} 2720 600 0 1 {name=l108 lab=vss}
T {regulated cascode of the diode side} 2660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MNOC l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=4.32p ad=4.32p ps=25.44u pd=25.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 570 0 1 {name=l109 lab=out}
C {lab_pin.sym} 2980 600 0 0 {name=l110 lab=nboost}
C {lab_pin.sym} 3020 630 0 1 {name=l111 lab=mirn_out}
C {lab_pin.sym} 3020 600 0 1 {name=l112 lab=vss}
T {matches MNAC, gate driven by MBOOST} 2960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=MLS l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 570 0 1 {name=l113 lab=nsh}
C {lab_pin.sym} 3280 600 0 0 {name=l114 lab=nsh}
C {lab_pin.sym} 3320 630 0 1 {name=l115 lab=mirn_out}
C {lab_pin.sym} 3320 600 0 1 {name=l116 lab=vss}
T {level shift, MNO drain at 0.13 to 0.14 V at every corner} 3260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MLSA l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 570 0 1 {name=l117 lab=nsha}
C {lab_pin.sym} 3580 600 0 0 {name=l118 lab=nsha}
C {lab_pin.sym} 3620 630 0 1 {name=l119 lab=mirn_c}
C {lab_pin.sym} 3620 600 0 1 {name=l120 lab=vss}
T {matches MLS} 3560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MREF l=12u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l121 lab=ipre}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=ipre}
C {lab_pin.sym} 20 930 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l124 lab=vss}
T {ipre diode, long for matching} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MTAILP l=36u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 870 0 1 {name=l125 lab=srcp}
C {lab_pin.sym} 280 900 0 0 {name=l126 lab=lift}
C {lab_pin.sym} 320 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l128 lab=vss}
T {long, its conductance across R5 offsets the rppd body effect over the input common mode} 260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MTAILN l=36u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 870 0 1 {name=l129 lab=srcn}
C {lab_pin.sym} 580 900 0 0 {name=l130 lab=lift}
C {lab_pin.sym} 620 930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l132 lab=vss}
T {matches MTAILP} 560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MLIFT l=12u w=5.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.717p ad=1.717p ps=10.78u pd=10.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 870 0 1 {name=l133 lab=lift}
C {lab_pin.sym} 880 900 0 0 {name=l134 lab=ipre}
C {lab_pin.sym} 920 930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l136 lab=vss}
T {sinks 0.68 uA of the log loads from ipre} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MSINKP l=12u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 1 {name=l137 lab=pbias}
C {lab_pin.sym} 1180 900 0 0 {name=l138 lab=ipre}
C {lab_pin.sym} 1220 930 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l140 lab=vss}
T {0.19 uA into MPBIAS} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MSINKC l=12u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.374p ad=0.374p ps=2.88u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 870 0 1 {name=l141 lab=pcas}
C {lab_pin.sym} 1480 900 0 0 {name=l142 lab=ipre}
C {lab_pin.sym} 1520 930 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l144 lab=vss}
T {0.13 uA into MCASP} 1460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MBOOSTA l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 870 0 1 {name=l145 lab=nboosta}
C {lab_pin.sym} 1780 900 0 0 {name=l146 lab=nsha}
C {lab_pin.sym} 1820 930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l148 lab=vss}
T {matches MBOOST} 1760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MBOOST l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 870 0 1 {name=l149 lab=nboost}
C {lab_pin.sym} 2080 900 0 0 {name=l150 lab=nsh}
C {lab_pin.sym} 2120 930 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l152 lab=vss}
T {narrow and long, sets the level shift with MLS} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MNA l=4.8u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.456p ps=6.16u pd=3.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 870 0 1 {name=l153 lab=mirn_c}
C {lab_pin.sym} 2680 900 0 0 {name=l154 lab=mirn}
C {lab_pin.sym} 2720 930 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2720 900 0 1 {name=l156 lab=vss}
T {moderate inversion, Vgs clears the level shift at fast_hot} 2660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MNO l=4.8u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.456p ps=6.16u pd=3.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 870 0 1 {name=l157 lab=mirn_out}
C {lab_pin.sym} 2980 900 0 0 {name=l158 lab=mirn}
C {lab_pin.sym} 3020 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l160 lab=vss}
T {matches MNA} 2960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RDEG1 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l161 lab=srcp}
C {lab_pin.sym} 300 1230 0 0 {name=l162 lab=degen1}
C {sg13g2_pr/rppd.sym} 450 1200 0 0 {name=RDEG2 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1170 0 0 {name=l163 lab=degen1}
C {lab_pin.sym} 450 1230 0 0 {name=l164 lab=degen2}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RDEG3 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l165 lab=degen2}
C {lab_pin.sym} 600 1230 0 0 {name=l166 lab=degen3}
C {sg13g2_pr/rppd.sym} 750 1200 0 0 {name=RDEG4 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1170 0 0 {name=l167 lab=degen3}
C {lab_pin.sym} 750 1230 0 0 {name=l168 lab=degen4}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RDEG5 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l169 lab=degen4}
C {lab_pin.sym} 900 1230 0 0 {name=l170 lab=degen5}
C {sg13g2_pr/rppd.sym} 1050 1200 0 0 {name=RDEG6 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 1170 0 0 {name=l171 lab=degen5}
C {lab_pin.sym} 1050 1230 0 0 {name=l172 lab=degen6}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RDEG7 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l173 lab=degen6}
C {lab_pin.sym} 1200 1230 0 0 {name=l174 lab=degen7}
C {sg13g2_pr/rppd.sym} 1350 1200 0 0 {name=RDEG8 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 1170 0 0 {name=l175 lab=degen7}
C {lab_pin.sym} 1350 1230 0 0 {name=l176 lab=srcn}
T {eight segments, because one lumps the substrate capacitance at its ends} 1450 1200 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 300 1470 0 0 {name=l177 lab=srcp}
C {lab_pin.sym} 300 1530 0 0 {name=l178 lab=vss}
C {capa.sym} 450 1500 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 450 1470 0 0 {name=l179 lab=srcn}
C {lab_pin.sym} 450 1530 0 0 {name=l180 lab=vss}
C {capa.sym} 600 1500 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 600 1470 0 0 {name=l181 lab=foldp}
C {lab_pin.sym} 600 1530 0 0 {name=l182 lab=vss}
C {capa.sym} 750 1500 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 750 1470 0 0 {name=l183 lab=foldn}
C {lab_pin.sym} 750 1530 0 0 {name=l184 lab=vss}
C {capa.sym} 900 1500 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 900 1470 0 0 {name=l185 lab=logp}
C {lab_pin.sym} 900 1530 0 0 {name=l186 lab=vss}
C {capa.sym} 1050 1500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1050 1470 0 0 {name=l187 lab=logn}
C {lab_pin.sym} 1050 1530 0 0 {name=l188 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 1470 0 0 {name=l189 lab=mira}
C {lab_pin.sym} 1200 1530 0 0 {name=l190 lab=vss}
C {capa.sym} 1350 1500 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1350 1470 0 0 {name=l191 lab=mirb}
C {lab_pin.sym} 1350 1530 0 0 {name=l192 lab=vss}
C {capa.sym} 1500 1500 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 1500 1470 0 0 {name=l193 lab=mirn}
C {lab_pin.sym} 1500 1530 0 0 {name=l194 lab=vss}
C {capa.sym} 1650 1500 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1650 1470 0 0 {name=l195 lab=tail}
C {lab_pin.sym} 1650 1530 0 0 {name=l196 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 1800 1470 0 0 {name=l197 lab=out}
C {lab_pin.sym} 1800 1530 0 0 {name=l198 lab=vss}
C {capa.sym} 1950 1500 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 1950 1470 0 0 {name=l235 lab=dumpd}
C {lab_pin.sym} 1950 1530 0 0 {name=l236 lab=vss}
T {estimated wire loads, removed once drawn} 2050 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CBOOSTA model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l199 lab=nboosta}
C {lab_pin.sym} 2400 1530 0 1 {name=l200 lab=vss}
T {matches CBOOST} 2420 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1500 0 0 {name=CBOOST model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 1 {name=l201 lab=nboost}
C {lab_pin.sym} 2700 1530 0 1 {name=l202 lab=vss}
T {about 54 fF, dominant pole of the booster loop} 2720 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MLEADVSSP l=1.72u w=1.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 270 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l204 lab=srcp}
C {lab_pin.sym} 1520 330 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l206 lab=vss}
T {nmos gate near threshold, its lead falls at slow_cold} 1460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MLEADVSSN l=1.72u w=1.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 270 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l208 lab=srcn}
C {lab_pin.sym} 1820 330 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l210 lab=vss}
T {matches MLEADVSSP} 1760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MLEADTAILP l=2.72u w=2.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9248p ad=0.9248p ps=6.12u pd=6.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 270 0 1 {name=l211 lab=tail}
C {lab_pin.sym} 2380 300 0 0 {name=l212 lab=srcp}
C {lab_pin.sym} 2420 330 0 1 {name=l213 lab=tail}
C {lab_pin.sym} 2420 300 0 1 {name=l214 lab=vss}
T {depleted nmos gate, its lead rises at fast_hot} 2360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MLEADTAILN l=2.72u w=2.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9248p ad=0.9248p ps=6.12u pd=6.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 270 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 2980 300 0 0 {name=l216 lab=srcn}
C {lab_pin.sym} 3020 330 0 1 {name=l217 lab=tail}
C {lab_pin.sym} 3020 300 0 1 {name=l218 lab=vss}
T {matches MLEADTAILP} 2960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MREPF l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 30 0 1 {name=l219 lab=nrepf}
C {lab_pin.sym} 3880 0 0 0 {name=l220 lab=pbias}
C {lab_pin.sym} 3920 -30 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3920 0 0 1 {name=l222 lab=vdd}
T {one fold unit} 3860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 300 0 0 {name=MREPC l=0.5u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 330 0 1 {name=l223 lab=nrep}
C {lab_pin.sym} 3880 300 0 0 {name=l224 lab=pcas}
C {lab_pin.sym} 3920 270 0 1 {name=l225 lab=nrepf}
C {lab_pin.sym} 3920 300 0 1 {name=l226 lab=vdd}
T {one seventh of MFCP, so the replica sees the fold drain voltage} 3860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=MREPN l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 570 0 1 {name=l227 lab=nrep}
C {lab_pin.sym} 3880 600 0 0 {name=l228 lab=nrep}
C {lab_pin.sym} 3920 630 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 3920 600 0 1 {name=l230 lab=vss}
T {replica diode} 3860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 900 0 0 {name=MLIFTR l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 870 0 1 {name=l231 lab=lift}
C {lab_pin.sym} 3880 900 0 0 {name=l232 lab=nrep}
C {lab_pin.sym} 3920 930 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3920 900 0 1 {name=l234 lab=vss}
T {sinks 0.19 uA that follows the fold current, which holds Gm over corners} 3860 960 0 0 0.2 0.2 {}
T {dump return, as the pair and its output copies} 4160 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPDUMP l=0.75u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 30 0 1 {name=l237 lab=dumpd}
C {lab_pin.sym} 4180 0 0 0 {name=l238 lab=dumpd}
C {lab_pin.sym} 4220 -30 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 4220 0 0 1 {name=l240 lab=vdd}
T {MPA plus MPB, one diode for both dump drains, so no differential signal reaches it} 4160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPDUMP1 l=0.75u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 30 0 1 {name=l241 lab=dumpd_out}
C {lab_pin.sym} 4480 0 0 0 {name=l242 lab=dumpd}
C {lab_pin.sym} 4520 -30 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 4520 0 0 1 {name=l244 lab=vdd}
T {MPA1 plus MPB1, ratio 1.5, takes what the output mirrors would} 4460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 300 0 0 {name=MPDUMP1C l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=5.76p ad=4.56p ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 330 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 4480 300 0 0 {name=l246 lab=pcas}
C {lab_pin.sym} 4520 270 0 1 {name=l247 lab=dumpd_out}
C {lab_pin.sym} 4520 300 0 1 {name=l248 lab=vdd}
T {MPA1C plus MPB1C, holds MPDUMP1's drain where the output copies have theirs} 4460 360 0 0 0.2 0.2 {}
