booster testbench, overshoot of the regulated cascodes of the nmos output mirror and of the lift loop after small current steps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ota_core.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/dac_array.spice
.include ../spice/ota.sp
.option method=gear reltol=1e-4 noinit

* mid-rail level of the filter, as in the ota bench
.param vcm='0.46*vdd'

vvdd vdd 0 {vdd}
ipre vdd ipre 0.5u
idac vdd idac 0.075u
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}
vout out 0 dc {vcm}

* code 26
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 {vdd}
vb0 b0 0 0

xdut vdd 0 inp inn out ipre idac b5 b4 b3 b2 b1 b0 ota

* 25 nA steps, about 3 % of the mirror current: into the drain of mno, which mboost holds, and into
* the mirror input, which moves the diode side that mboosta holds
istepout 0 xdut.xcore.mirn_out pulse(0 25n 1u 2n 2n 40u 80u)
istepin 0 xdut.xcore.mirn pulse(0 25n 6u 2n 2n 40u 80u)

* 20 nA out of lift, about 2 % of its sink: the loop through the half tails must restore the
* log-load current
isteplift xdut.xcore.lift 0 pulse(0 20n 11u 2n 2n 40u 80u)

.control
save v(xdut.xcore.nboost) v(xdut.xcore.nboosta) v(xdut.xcore.lift)
tran 1n 21u

* output booster
meas tran before find v(xdut.xcore.nboost) at=0.99u
meas tran after find v(xdut.xcore.nboost) at=5.5u
meas tran highest max v(xdut.xcore.nboost) from=1u to=5.5u
meas tran lowest min v(xdut.xcore.nboost) from=1u to=5.5u
let swing = after - before
let beyond = highest - after
if swing < 0
  let beyond = after - lowest
end
let booster_overshoot_pct = 100*beyond/abs(swing)
let booster_step_mv = 1000*abs(swing)
print booster_step_mv
print booster_overshoot_pct

* diode-side booster
meas tran before_a find v(xdut.xcore.nboosta) at=5.99u
meas tran after_a find v(xdut.xcore.nboosta) at=10.5u
meas tran highest_a max v(xdut.xcore.nboosta) from=6u to=10.5u
meas tran lowest_a min v(xdut.xcore.nboosta) from=6u to=10.5u
let swing_a = after_a - before_a
let beyond_a = highest_a - after_a
if swing_a < 0
  let beyond_a = after_a - lowest_a
end
let booster_a_overshoot_pct = 100*beyond_a/abs(swing_a)
let booster_a_step_mv = 1000*abs(swing_a)
print booster_a_step_mv
print booster_a_overshoot_pct

* lift loop
meas tran before_l find v(xdut.xcore.lift) at=10.99u
meas tran after_l find v(xdut.xcore.lift) at=20.5u
meas tran highest_l max v(xdut.xcore.lift) from=11u to=20.5u
meas tran lowest_l min v(xdut.xcore.lift) from=11u to=20.5u
let swing_l = after_l - before_l
let beyond_l = highest_l - after_l
if swing_l < 0
  let beyond_l = after_l - lowest_l
end
let lift_overshoot_pct = 100*beyond_l/abs(swing_l)
let lift_step_mv = 1000*abs(swing_l)
print lift_step_mv
print lift_overshoot_pct
.endc
.end
