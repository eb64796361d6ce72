ota testbench, one transconductor at code 26 with its output held at vcm
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ota_core.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/dac_array.spice
.include ../spice/ota.sp
.option method=gear reltol=1e-4 noinit

.param vdd=1.2
.param vcm=0.55 fsig=38k vpeak=0.02

vvdd vdd 0 {vdd}
ipre vdd ipre 0.5u
idac vdd idac 0.136u
vinp inp 0 dc {vcm} ac 0.5 sin({vcm} {vpeak/2} {fsig})
vinn inn 0 dc {vcm} ac 0.5 180 sin({vcm} {-vpeak/2} {fsig})
vout out 0 dc {vcm} ac 0

* code 26
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 {vdd}
vb0 b0 0 0

xdut vdd 0 inp inn out ipre idac b5 b4 b3 b2 b1 b0 ota

.control
save i(vout)

* transconductance and its excess phase
ac lin 1 38k 38k
let gm_us = abs(i(vout))*1e6
let gm_phase_mrad = 1000*ph(i(vout))
print gm_us
print gm_phase_mrad

* input offset from the output current at zero input
let gsign = real(i(vout))
op
let offset_mv = -1000*i(vout)/ac1.gsign
print offset_mv

* output resistance
alter vinp acmag=0
alter vinn acmag=0
alter vout acmag=1
ac lin 1 38k 38k
let ro_mohm = -1e-6/real(i(vout))
print ro_mohm

* fundamental over two periods after the first, small and large input
tran 52.63n 78.95u 26.316u
linearize
let w = 2*pi*38e3
let sine = 2*mean(i(vout)*sin(w*time))
let cosine = 2*mean(i(vout)*cos(w*time))
let gsmall = sqrt(sine^2+cosine^2)/0.02
set gsmall = "$&gsmall"

alterparam vpeak=0.12
reset
tran 52.63n 78.95u 26.316u
linearize
let w = 2*pi*38e3
let sine = 2*mean(i(vout)*sin(w*time))
let cosine = 2*mean(i(vout)*cos(w*time))
let glarge = sqrt(sine^2+cosine^2)/0.12
let compression_pct = 100*(1-glarge/$gsmall)
print compression_pct
.endc
.end
