* comparator testbench, threshold from a low-passed copy of inp
.include ../build/xschem/comparator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param vcm=0.55
.param shift=-80m
.param amp=70m
.param fsig=38k
.param ramp=15m
.param tstart=20u
.param tstop={tstart + 10 / fsig}
.param tramp=290u

* one supply per device under test for its current
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd}
vaux aux 0 {vdd}

* ibias from a pmos mirror, so the pin floats when disabled
iref mref 0 0.5u
cmref mref aux 10f
xpref mref mref aux aux sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout ibias mref vdd vdd sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iref2 mref2 0 0.5u
cmref2 mref2 aux 10f
xpref2 mref2 mref2 aux aux sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout2 ibias2 mref2 vdd2 vdd2 sg13_lv_pmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ten periods of sine, then a slow triangle
* the sine starts and ends at a peak, so that the low-passed copy inside the cell gets no step
* of its mean: vcos1 holds amp until tstart, vcos2 holds -amp until tstop and the pwl adds amp
* between the two
vcos1 wave w2 sin(0 {amp} {fsig} {tstart} 0 90)
vcos2 w2 w1 sin(0 {amp} {fsig} {tstop} 0 270)
vsteps w1 0 pwl(0 0 {tstart} 0 {tstart+1n} {amp} {tstop} {amp} {tstop+1n} 0
+ {tramp} 0 {tramp+75u} {-ramp} {tramp+225u} {ramp} {tramp+300u} 0)

* 80 mV off vcm and on vcm, through the filter's output impedance
vdc1 sig1 wave {vcm+shift}
rsig1 sig1 inp1 10k
csig1 inp1 0 1p
vdc2 sig2 wave {vcm}
rsig2 sig2 inp2 10k
csig2 inp2 0 1p

ven enraw 0 pwl(0 0 10u 0 10.001u {vdd})
ren enraw en 1k
cen en 0 2f

* 10 fF for the relay inverter, the transmission gates and a standard-cell input
* hold is low as in every run after the power-up hold, so the reference low-pass works as in use
xoff vdd 0 inp1 en ibias out1 0 comparator
cout1 out1 0 10f
xmid vdd2 0 inp2 en ibias2 out2 0 comparator
cout2 out2 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(inp1) v(inp2) v(out1) v(out2) v(xoff.f) v(xoff.ref) v(xmid.f) v(xmid.ref) i(vvdd)
* a step across a comparator edge that fails to converge fails every smaller one (design failures,
* Simulation); 20 ns stopped at one edge at ff, 1.08 V, 70 C, so the step here is held to 10 ns
tran 10n 600u 0 10n
let half = 0.5 * mean(v(vdd))
let twin = 20u + 4 / 38k

* follower gain from the triangle, and the pair's input difference as inp alone would set it
* the trip levels are read at the pair because the reference follows any ramp at inp, and the
* static gain takes the follower's own lag out of the delay
meas tran top1 find v(inp1) at=515u
meas tran bottom1 find v(inp1) at=365u
meas tran ftop1 find v(xoff.f) at=515u
meas tran fbottom1 find v(xoff.f) at=365u
meas tran start1 find v(inp1) at=1u
meas tran fstart1 find v(xoff.f) at=1u
let gain1 = (ftop1 - fbottom1) / (top1 - bottom1)
let diff1 = fstart1 + gain1 * (v(inp1) - start1) - v(xoff.ref)

meas tran top2 find v(inp2) at=515u
meas tran bottom2 find v(inp2) at=365u
meas tran ftop2 find v(xmid.f) at=515u
meas tran fbottom2 find v(xmid.f) at=365u
meas tran start2 find v(inp2) at=1u
meas tran fstart2 find v(xmid.f) at=1u
let gain2 = (ftop2 - fbottom2) / (top2 - bottom2)
let diff2 = fstart2 + gain2 * (v(inp2) - start2) - v(xmid.ref)

* trip levels on the triangle
meas tran tup1 when v(out1)=half rise=1 td=365u
meas tran up1 find diff1 at=tup1
meas tran tdown1 when v(out1)=half fall=1 td=tup1
meas tran down1 find diff1 at=tdown1
meas tran tup2 when v(out2)=half rise=1 td=365u
meas tran up2 find diff2 at=tup2
meas tran tdown2 when v(out2)=half fall=1 td=tup2
meas tran down2 find diff2 at=tdown2

* delay from the trip level to vdd/2 on the sine
meas tran tcr1 when diff1=up1 rise=1 td=twin
meas tran tor1 when v(out1)=half rise=1 td={tcr1 - 2u}
meas tran tcf1 when diff1=down1 fall=1 td=twin
meas tran tof1 when v(out1)=half fall=1 td={tcf1 - 2u}
meas tran tcr2 when diff2=up2 rise=1 td=twin
meas tran tor2 when v(out2)=half rise=1 td={tcr2 - 2u}
meas tran tcf2 when diff2=down2 fall=1 td=twin
meas tran tof2 when v(out2)=half fall=1 td={tcf2 - 2u}

* duty cycle, reference ripple and current over four whole periods
meas tran ta1 when v(out1)=half rise=1 td=twin
meas tran tb1 when v(out1)=half rise=5 td=twin
meas tran high1 avg v(out1) from=ta1 to=tb1
meas tran fpp1 pp v(xoff.f) from=ta1 to=tb1
meas tran refpp1 pp v(xoff.ref) from=ta1 to=tb1
meas tran ion avg i(vvdd) from=ta1 to=tb1
meas tran ta2 when v(out2)=half rise=1 td=twin
meas tran tb2 when v(out2)=half rise=5 td=twin
meas tran high2 avg v(out2) from=ta2 to=tb2
meas tran ioff avg i(vvdd) from=2u to=9u

let hyst_mv = 1e3 * (up1 - down1) / gain1
let hyst_mid_mv = 1e3 * (up2 - down2) / gain2
let delays = vector(2)
let delays[0] = tor1 - tcr1
let delays[1] = tof1 - tcf1
let delay_ns = 1e9 * vecmax(delays)
let delays[0] = tor2 - tcr2
let delays[1] = tof2 - tcf2
let delay_mid_ns = 1e9 * vecmax(delays)
let duty_pct = 100 * high1 / (2 * half)
let duty_mid_pct = 100 * high2 / (2 * half)
let ripple_pct = 100 * refpp1 / fpp1
let idd_on_ua = -ion * 1e6
let idd_off_ua = -ioff * 1e6
print hyst_mv
print hyst_mid_mv
print delay_ns
print delay_mid_ns
print duty_pct
print duty_mid_pct
print ripple_pct
print idd_on_ua
print idd_off_ua
.endc
.end
