* diptune analog core: filter, comparator, bias and mid-rail reference

.subckt diptune_core vdd vss iref inp out vcm hold osc_en kick comp_en comp_out b5 b4 b3 b2 b1 b0
xbias vdd vss iref ipre1 idac1 ipre2 idac2 icomp ilad vcm idiv iserv1 iserv2 pg bias
xvcm vdd vss set mid idiv vcm vcm_gen

* node a servo into the vcm amplifier, through a low-pass that keeps 38 khz out of vcm
xrsa seta rsa vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsb rsa rsb vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsc rsb rsc vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsd rsc rsd vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrse rsd rse vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsf rse rsf vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsg rsf rsg vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsh rsg rsh vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsi rsh rsi vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsj rsi rsj vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsk rsj rsk vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsl rsk rsl vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsm rsl rsm vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsn rsm rsn vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrso rsn rso vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
xrsp rso set vss rppd w=0.5e-6 l=1305e-6 m=1 b=0
* 4.5 pF, 0.46 of it to vdd, so that set starts at mid's ratio at power-up (see the servos in biquad)
xcsh set vdd cap_cmim w=37.1u l=37.1u
xcsl set vss cap_cmim w=40.2u l=40.2u
xfilter vdd vss inp out vcm hold mid osc_en kick comp_out ipre1 idac1 ipre2 idac2 ilad iserv1 iserv2 seta
+ sout drive1 drive2 join joinb b5 b4 b3 b2 b1 b0 biquad
xcomp vdd vss out comp_en icomp comp_out hold comparator

* overload detector, netlisted last so that the mismatch draws of every block before it stay as they were
xovl vdd vss out pg osc_en hold mid sout seta drive1 drive2 join joinb overload_detector
.ends diptune_core
