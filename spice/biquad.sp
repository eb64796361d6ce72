.subckt biquad vdd vss inp out vcm hold mid osc_en kick relay ipre1 idac1 ipre2 idac2 ilad iserv1 iserv2 seta
+ sout drive1 drive2 join joinb b5 b4 b3 b2 b1 b0

* integrators
xota1 vdd vss vref out a ipre1 idac1 b5 b4 b3 b2 b1 b0 ota
xota2 vdd vss a inn2 out ipre2 idac2 b5 b4 b3 b2 b1 b0 ota

* dc servos
* out is held on mid through ota1's reference, and node a through vcm, which sets the tap and
* the relay ladder; each loop crosses unity near 100 hz, and the low-pass on ota1's reference
* keeps its 38 khz ripple off ota1
* the servo integrators and this low-pass are split between vdd and vss in the ratio of mid,
* 0.46 to 0.54, so that their nodes rise with mid at power-up and the loops need not slew before
* the first count; returned to mid itself they carried the servos' 38 khz current into mid's
* 1.4 mohm divider, and the ripple reached ota1's reference and vcm
* their output currents reach sout and seta through the overload detector's switches (diptune_core)
xservo1 vdd vss mid out iserv1 sout drive1 servo
xservo2 vdd vss mid a iserv2 seta drive2 servo
xrqa sout rqa vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqb rqa rqb vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqc rqb rqc vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqd rqc rqd vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqe rqd rqe vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqf rqe rqf vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqg rqf rqg vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqh rqg rqh vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqi rqh rqi vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqj rqi rqj vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqk rqj rqk vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrql rqk rql vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqm rql rqm vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqn rqm rqn vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqo rqn rqo vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrqp rqo vref vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
* 18 pF in all, 0.462 of it to vdd
xcqa vref vdd cap_cmim w=52.5u l=52.5u
xcqb vref vdd cap_cmim w=52.5u l=52.5u
xcqc vref vss cap_cmim w=56.6u l=56.6u
xcqd vref vss cap_cmim w=56.6u l=56.6u

* damping and relay switches
xmode vdd vss osc_en kick relay vcm inp tap c1p inn2 ilad mode_switch

* integrators held at vcm and servos at mid through reset and power-up; join is hold, or the
* overload detector's own action on the integrators alone
xhold vdd vss hold a out vcm seta sout mid join joinb hold_switch

* c1, 20 pF in four plates
xc1a c1p a cap_cmim w=57.7u l=57.7u
xc1b c1p a cap_cmim w=57.7u l=57.7u
xc1c c1p a cap_cmim w=57.7u l=57.7u
xc1d c1p a cap_cmim w=57.7u l=57.7u

* c2, 18 pF in four plates
xc2a out vss cap_cmim w=54.7u l=54.7u
xc2b out vss cap_cmim w=54.7u l=54.7u
xc2c out vss cap_cmim w=54.7u l=54.7u
xc2d out vss cap_cmim w=54.7u l=54.7u

* r2 from out to the tap
xr2a out r2a vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2b r2a r2b vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2c r2b r2c vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2d r2c r2d vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2e r2d r2e vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2f r2e r2f vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2g r2f r2g vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2h r2g r2h vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2i r2h r2i vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2j r2i r2j vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2k r2j r2k vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2l r2k r2l vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2m r2l r2m vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2n r2m r2n vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2o r2n r2o vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xr2p r2o tap vss rppd w=0.5e-6 l=1305e-6 m=1 b=0

* r1 from the tap to vcm
xr1a tap r1a vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1b r1a r1b vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1c r1b r1c vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1d r1c r1d vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1e r1d r1e vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1f r1e r1f vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1g r1f r1g vss rppd w=0.5e-6 l=209e-6 m=1 b=0
xr1h r1g vcm vss rppd w=0.5e-6 l=209e-6 m=1 b=0

* compensation of the string
* both capacitors are trimmed at typ for the tap phase
* the first half of r2 is bridged as well, because with one capacitor across r2 the tap
* cannot match r1/(r1+r2) in both phase and magnitude at 38 kHz (w r2 c is about 4.5)
xcc out tap cap_cmim w=8.2u l=8.2u
xcg out r2h cap_cmim w=27u l=27u
.ends
