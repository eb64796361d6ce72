diptune supply current in normal mode
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ota_core.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/dac_array.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/mode_switch.spice
.include ../build/xschem/vcm_gen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/servo.spice
.include ../build/xschem/overload_detector.spice
.include ../spice/ota.sp
.include ../spice/biquad.sp
.include ../spice/diptune_core.sp

.option method=gear reltol=1e-4 rshunt=1e12

vvdd vdd 0 {vdd}

* reference current, with the output resistance of a cascoded source
iiref 0 iref dc 1u
rref iref 0 100meg
cref iref 0 0.5p

* quiet input, code 26, normal mode
vsrc src 0 dc 0.6
rsrc src inp 1k
cload out 0 1p
ccomp comp_out 0 5f
vhold hold 0 0
vosc osc_en 0 0
vkick kick 0 0
vcompen comp_en 0 0
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 {vdd}
vb0 b0 0 0

xdut vdd 0 iref inp out vcm hold osc_en kick comp_en comp_out b5 b4 b3 b2 b1 b0 diptune_core

* starting guesses near mid-rail for the integrating nodes and the tap; none on the servo
* nodes, which sit off mid by the offset that their servo nulls
.nodeset v(out)={0.46*vdd} v(vcm)={0.46*vdd} v(xdut.xfilter.a)={0.46*vdd} v(xdut.xfilter.tap)={0.46*vdd}

.tran 0.5u 100u
.meas tran isupply avg i(vvdd) from=50u to=100u
.meas tran idd_ua param='-isupply*1e6'
.end
