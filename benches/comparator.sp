* comparator: hysteresis, delay and supply current
.include ../build/xschem/comparator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param vcm=0.55
.param amp=80m
.param fsig=38k

vvdd vdd 0 {vdd}
vaux aux 0 {vdd}

* icomp from a pmos mirror so the pin floats when disabled
iref mref 0 0.5u
cmref mref aux 10f
xpref mref mref aux aux sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout ibias mref vdd vdd sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iref2 mref2 0 0.5u
cmref2 mref2 aux 10f
xpref2 mref2 mref2 aux aux sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout2 ibias2 mref2 aux aux sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference side as seen from vcm_gen
vref vcmsrc 0 {vcm}
rref vcmsrc inn 30k
cref inn 0 2p

* sine as seen from the filter output
vsig sig inn sin(0 {amp} {fsig})
rsig sig inp 10k
csig inp 0 1p

ven enraw 0 pwl(0 0 20u 0 20.0001u {vdd})
ren enraw en 1k
cen en 0 2f

xdut vdd 0 inp inn en ibias out comparator
cout out 0 10f

* second copy on its own supply sees a slow ramp for the hysteresis
vramp ramp inn pwl(0 -20m 0.5m 20m 1m -20m)
rramp ramp inpr 10k
xhys aux 0 inpr inn aux ibias2 outr comparator
coutr outr 0 10f

.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(inpr) v(out) v(outr) i(vvdd)
tran 10n 1m 0 20n

let diff = v(inp) - v(inn)
let diffr = v(inpr) - v(inn)
let half = 0.5 * mean(v(vdd))

meas tran tzr when diff=0 rise=3 td=50u
meas tran tor when v(out)=half rise=1 td=tzr
meas tran tzf when diff=0 fall=3 td=50u
meas tran tof when v(out)=half fall=1 td=tzf
meas tran hup find diffr when v(outr)=half rise=1
meas tran hdown find diffr when v(outr)=half fall=1
meas tran ioff avg i(vvdd) from=5u to=19u
meas tran ion avg i(vvdd) from=50u to=102.63u

let hyst_mv = (hup - hdown) * 1e3
let delay_rise = tor - tzr
let delay_fall = tof - tzf
let delays = vector(2)
let delays[0] = delay_rise
let delays[1] = delay_fall
let delay_ns = 1e9 * vecmax(delays)
let idd_on_ua = -ion * 1e6
let idd_off_ua = -ioff * 1e6
print hyst_mv
print delay_ns
print idd_on_ua
print idd_off_ua
.endc
.end
