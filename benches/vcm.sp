* vcm_gen with bias: level and source resistance
.include ../build/xschem/bias.spice
.include ../build/xschem/vcm_gen.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

vvdd vdd 0 {vdd}

* reference current with a finite source impedance
iref vdd iref 1u
rref vdd iref 50meg
cref iref 0 100f

xbias vdd 0 iref ipre1 idac1 ipre2 idac2 icomp ilad ivcm idiv bias
xvcm vdd 0 ivcm idiv vcm vcm_gen

* test current for the source resistance
itest 0 vcm dc 0 ac 1

.control
set num_threads=1
op
let vcm_v = v(vcm)
print vcm_v
ac lin 1 38k 38k
let rout_kohm = mag(v(vcm)) / 1e3
print rout_kohm
.endc
.end
