diptune output and node a against the mid-rail level in normal mode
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

* quiet input, reset code 32, normal mode
vsrc src 0 dc 0.6
rsrc src inp 1k
cload out 0 1p
ccomp comp_out 0 5f
vhold hold 0 0
vosc osc_en 0 0
vkick kick 0 0
vcompen comp_en 0 0
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdut vdd 0 iref inp out vcm hold osc_en kick comp_en comp_out b5 b4 b3 b2 b1 b0 diptune_core

* starting guesses near mid-rail for the integrating nodes and the tap; none on the servo
* nodes, which sit off mid by the offset that their servo nulls
.nodeset v(out)={0.46*vdd} v(vcm)={0.46*vdd} v(xdut.xfilter.a)={0.46*vdd} v(xdut.xfilter.tap)={0.46*vdd}

* a short transient from the operating point, so that a failed operating point cannot pass unseen
.tran 1u 40u
.meas tran vout avg v(out) from=20u to=40u
.meas tran va avg v(xdut.xfilter.a) from=20u to=40u
.meas tran vmid avg v(xdut.mid) from=20u to=40u
.meas tran vvcm avg v(vcm) from=20u to=40u
.meas tran out_offset_mv param='(vout-vmid)*1e3'
.meas tran a_offset_mv param='(va-vmid)*1e3'
.meas tran vcm_shift_mv param='(vvcm-vmid)*1e3'
.meas tran mid_v param='vmid'
.end
