servo testbench, one integrating transconductor with its output held at mid-rail
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/servo.spice
.option method=gear reltol=1e-4

.param vcm=0.55 vnull=0 vsig=0 fsig=38k

vvdd vdd 0 {vdd}
vcell vdd vddc 0

* 1 uA reference and the bias block's mirror device for ibias
iref pg 0 1u
rref pg 0 50meg
xmpr pg pg vdd vdd sg13_lv_pmos w=8u l=16u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmib ibm pg vdd vdd sg13_lv_pmos w=0.5u l=64u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vib ibm ib 0
xmib2 ib2 pg vdd vdd sg13_lv_pmos w=0.5u l=64u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inp rides on inn, both through the VCM source resistance
vinn inm 0 dc {vcm} ac 0.5 180
vinp inpm inm dc {vnull} ac 1 sin({vnull} {vsig} {fsig})
rinp inpm inp 40k
rinn inm inn 40k
vout out 0 dc {vdd/2} ac 0

xdut vddc 0 inp inn ib out out servo

* loop copy with its next stage, the filter taken as unity gain from the 18 pF node to inn
xloop vdd 0 lref lfb ib2 lout lout servo
vlref lrefm 0 {vcm}
rlref lrefm lref 40k
xr1 lout r1 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2 r1 r2 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr3 r2 r3 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr4 r3 r4 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr5 r4 r5 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr6 r5 r6 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr7 r6 r7 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr8 r7 r8 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr9 r8 r9 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr10 r9 r10 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr11 r10 r11 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr12 r11 r12 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr13 r12 r13 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr14 r13 r14 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr15 r14 r15 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr16 r15 lg 0 rppd w=0.5e-6 l=1305e-6 m=1 b=0
xcl1 lg 0 cap_cmim w=54.7u l=54.7u
xcl2 lg 0 cap_cmim w=54.7u l=54.7u
xcl3 lg 0 cap_cmim w=54.7u l=54.7u
xcl4 lg 0 cap_cmim w=54.7u l=54.7u
efilt lf 0 lg 0 1
vinj lfi lf dc 0 ac 0
rlfb lfi lfb 40k

.control
set num_threads=1
save i(vout) i(vcell) i(vib) v(out) v(inp) v(inn) v(lf) v(lfi)

* supply current with ibias
op
let idd_na = 1e9*(i(vcell)+i(vib))
let ibias_na = 1e9*i(vib)
print idd_na
print ibias_na
let vmid = @vvdd[dc]/2
let vtop = @vvdd[dc]
set vmid = "$&vmid"
set vtop = "$&vtop"

* transconductance at 10 Hz
ac lin 1 10 10
let gm_ns = 1e9*real(i(vout))
print gm_ns
set gm = "$&gm_ns"

* output resistance
alter vinp acmag=0
alter vinn acmag=0
alter vout acmag=1
ac lin 1 10 10
let rout_gohm = -1e-9/real(i(vout))
print rout_gohm

* input offset
dc vinp -0.03 0.03 0.0002
let vdiff = v(inp)-v(inn)
meas dc voff find vdiff when i(vout)=0
let offset_mv = 1000*voff
print offset_mv
set vnull = "$&voff"

* output range within 10% of the current at mid-rail, for 20 mV of either sign
set low = 0
set high = $vtop
foreach vfix 0.02 -0.02
  alter vinp dc = $vfix
  op
  let imid = i(vout)
  let itol = 0.1*abs(imid)
  set imid = "$&imid"
  set itol = "$&itol"
  dc vout $vmid 0 -0.002
  let deviation = abs(i(vout)-$imid)
  meas dc vlow find v(out) when deviation=$itol cross=1
  if vlow > $low
    set low = "$&vlow"
  end
  dc vout $vmid $vtop 0.002
  let deviation = abs(i(vout)-$imid)
  meas dc vhigh find v(out) when deviation=$itol cross=1
  if vhigh < $high
    set high = "$&vhigh"
  end
end
let out_low_v = $low
let out_high_v = $high
print out_low_v
print out_high_v

* 0.2 V peak at 38 kHz on the input null, six periods averaged after settling
* the sine is centred on the measured null and not on inn, because the 0.2 V swing compresses
* the gain and a sine centred on inn would carry most of the offset into the figure
alterparam vnull=$vnull
alterparam vsig=0.2
reset
op
let inull = i(vout)
set inull = "$&inull"
tran 0.1u 400u 0 0.1u
meas tran iavg avg i(vout) from=242.105u to=400u
let dc_error_mv = 1000*(iavg-$inull)/($gm*1e-9)
print dc_error_mv

* loop gain through the next stage
alter vinj acmag=1
ac dec 40 1 100k
let loopgain = -v(lf)/v(lfi)
let loopdb = db(loopgain)
let loopdeg = 180*cph(loopgain)/pi
meas ac ugf when loopdb=0
meas ac phase find loopdeg when loopdb=0
meas ac gain38k find loopdb at=38k
let loop_ugf_hz = ugf
let loop_pm_deg = 180+phase
let loop_38k_db = gain38k
print loop_ugf_hz
print loop_pm_deg
print loop_38k_db
.endc
.end
