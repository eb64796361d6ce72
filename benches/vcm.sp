* vcm_gen with bias: level, source resistance, disturbance, start-up and supply current
.include ../build/xschem/bias.spice
.include ../build/xschem/vcm_gen.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* supply and reference current rise together from zero in 10 us
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* reference current with a finite source impedance
iref vdd iref dc 1u pwl(0 0 10u 1u)
rref vdd iref 50meg
cref iref 0 100f

xbias vdd 0 iref ipre1 idac1 ipre2 idac2 icomp ilad vcm idiv iserv1 iserv2 pg bias
* set tied to mid, as a buffer of the divider alone
xvcm vdd ret mid mid idiv vcm vcm_gen
vret ret 0 0

* filter load on vcm
* the filter's rppd strings and mode switch load vcm with 0.5 to 2.5 pF and 0.2 to 1.8 uS
* from 10 kHz to 1 MHz in either mode at typ, and this network has at least that capacitance
cload vcm 0 1p
rload vcm load 500k
cloadb load 0 3p

* test current: ac for the source resistance, then 0.4 uA peak at 38 kHz after start-up
itest 0 vcm dc 0 ac 1 sin(0 0.4u 38k 300u)

* 0.2 uA step into vcm before the sine, for the amplifier's loop
istep 0 vcm dc 0 pwl(0 0 200u 0 200.01u 0.2u)

.control
set num_threads=1

op
let vcm_v = v(vcm)
print vcm_v

* against 0.46 vdd, where the ota's output window and input range overlap
let vcm_error_mv = (v(vcm) - 0.46 * v(vdd)) * 1e3
print vcm_error_mv

ac lin 1 38k 38k
let rout_kohm = mag(v(vcm)) / 1e3
print rout_kohm

tran 0.1u 400u

meas tran vcm_final find v(vcm) at=195u
let settle_band = 0.01 * vcm_final
let vcm_deviation = abs(v(vcm) - vcm_final)
meas tran settle_time when vcm_deviation=settle_band cross=last from=0 to=195u
let vcm_settle_us = settle_time * 1e6
print vcm_settle_us

meas tran reference_current avg i(vret) from=150u to=195u
let idd_ua = reference_current * 1e6
print idd_ua

meas tran vcm_high max v(vcm) from=330u to=400u
meas tran vcm_low min v(vcm) from=330u to=400u
let vcm_ripple_mv = (vcm_high - vcm_low) / 2 * 1e3
print vcm_ripple_mv

* step response of the amplifier: the step first charges the output capacitors, and a stable loop
* then pulls vcm back without swinging through the final level
meas tran step_after avg v(vcm) from=280u to=295u
meas tran step_highest max v(vcm) from=200u to=295u
meas tran step_lowest min v(vcm) from=201u to=295u
let vcm_kick_mv = (step_highest - step_after) * 1e3
let vcm_ring_pct = 100 * (step_after - step_lowest) / (step_highest - step_after)
print vcm_kick_mv
print vcm_ring_pct
.endc
.end
