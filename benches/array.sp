array testbench, tail current of the unit array at every code with the drains held at the tail's level
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/dac_array.spice
.option method=gear reltol=1e-4

* the tail node of an OTA at code 26 sits at 0.31 to 0.37 V over the corners
.param vtail=0.34

vvdd vdd 0 {vdd}
idac vdd idac 0.075u
vbase dbase 0 {vtail}
vd5 d5 0 {vtail}
vd4 d4 0 {vtail}
vd3 d3 0 {vtail}
vd2 d2 0 {vtail}
vd1 d1 0 {vtail}
vd0 d0 0 {vtail}

xdut 0 idac dbase d5 d4 d3 d2 d1 d0 dac_array

.control
save all
op

* A selected bit's drain is on the tail whatever the code, so one operating point
* gives the tail current at every code.
let code = vector(64)
let tail = -i(vbase) + 0*code
let weight = 1
foreach source vd0 vd1 vd2 vd3 vd4 vd5
  let bit = floor(code/weight) - 2*floor(code/(2*weight))
  let tail = tail - bit*i($source)
  let weight = 2*weight
end

let lsb = (tail[63] - tail[0])/63
let step = tail[1,63] - tail[0,62]
let dnl_lsb = vecmax(abs(step/lsb - 1))
let lsb_na = 1e9*lsb
let base_na = -1e9*i(vbase)
print dnl_lsb
print lsb_na
print base_na
.endc
.end
