ota testbench, one transconductor at code 26 with its inputs and output held at the mid-rail level
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ota_core.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/dac_array.spice
.include ../spice/ota.sp
.option method=gear reltol=1e-4 noinit

* vdd comes from the corner, so the deck must not set it again
.param vcm='0.46*vdd' fsig=38k vpeak=0.02

vvdd vdd 0 {vdd}
vmid mid 0 {vcm}
ipre vdd ipre 0.5u
idac vdd idac 0.075u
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
save i(vout) i(vvdd) v(vdd) v(mid)

* transconductance and its excess phase
ac lin 1 38k 38k
let gm_us = abs(i(vout))*1e6
let gm_phase_mrad = 1000*ph(i(vout))
print gm_us
print gm_phase_mrad

* input offset and supply at zero input, ipre and idac included
let gsign = real(i(vout))
op
let offset_mv = -1000*i(vout)/ac1.gsign
let idd_ua = -1e6*i(vvdd)
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let vmid = v(mid)
set vmid = "$&vmid"
print offset_mv
print idd_ua

* output resistance
alter vinp acmag=0
alter vinn acmag=0
alter vout acmag=1
ac lin 1 38k 38k
let ro_mohm = -1e-6/real(i(vout))
print ro_mohm

* tuning ends, codes 0 and 63
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vout acmag=0
alter vb4 dc=0
alter vb3 dc=0
alter vb1 dc=0
ac lin 1 38k 38k
let gm_code0_us = abs(i(vout))*1e6
print gm_code0_us
alter vb5 dc=$vsupply
alter vb4 dc=$vsupply
alter vb3 dc=$vsupply
alter vb2 dc=$vsupply
alter vb1 dc=$vsupply
alter vb0 dc=$vsupply
ac lin 1 38k 38k
let gm_code63_us = abs(i(vout))*1e6
print gm_code63_us
alter vb5 dc=0
alter vb2 dc=0
alter vb0 dc=0
alter vb4 dc=$vsupply
alter vb3 dc=$vsupply
alter vb1 dc=$vsupply

* output window and input common-mode range: the span around the mid-rail level, on a 25 mV grid
* centred there, where ro stays above half and gm within 1 % of their values at mid-rail
destroy all
let sweep = 0
while sweep < 2
  set sweep = "$&sweep"
  destroy all
  let started = 0
  let ended = 0
  let low = 0
  let high = 0
  let k = -1
  while k < 37
    let level = $vmid + 0.025*(k - 16)
    if k < 0
      let level = $vmid
    end
    if $sweep = 0
      alter vout dc = level
    else
      alter vinp dc = level
      alter vinn dc = level
    end
    alter vinp acmag=0.5
    alter vinn acmag=0.5
    alter vout acmag=0
    ac lin 1 38k 38k
    let g = abs(i(vout))
    set gnow = "$&g"
    alter vinp acmag=0
    alter vinn acmag=0
    alter vout acmag=1
    ac lin 1 38k 38k
    let r = -1/real(i(vout))
    set rnow = "$&r"
    destroy all
    if k < 0
      let g0 = $gnow
      let r0 = $rnow
    else
      let good = 0
      if abs($gnow/g0 - 1) < 0.01
        if $rnow > r0/2
          let good = 1
        end
      end
      if good > 0
        if started = 0
          let low = level
          let started = 1
        end
        if ended = 0
          let high = level
        end
      else
        if k < 16
          let started = 0
        else
          let ended = 1
        end
      end
    end
    let k = k + 1
  end
  if $sweep = 0
    let out_low_v = low
    let out_high_v = high
    print out_low_v
    print out_high_v
    * room left beside a 0.2 V signal peak centred on mid-rail
    let out_margin_low_mv = 1000*($vmid - 0.2 - low)
    let out_margin_high_mv = 1000*(high - $vmid - 0.2)
    print out_margin_low_mv
    print out_margin_high_mv
    alter vout dc = $vmid
  else
    let cm_low_v = low
    let cm_high_v = high
    print cm_low_v
    print cm_high_v
    alter vinp dc = $vmid
    alter vinn dc = $vmid
  end
  let sweep = $sweep + 1
end
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vout acmag=0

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
