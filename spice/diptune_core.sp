* diptune analog core: filter, comparator, bias and mid-rail reference

.subckt diptune_core vdd vss iref inp out vcm osc_en kick comp_en comp_out b5 b4 b3 b2 b1 b0
xbias vdd vss iref ipre1 idac1 ipre2 idac2 icomp ilad ivcm idiv bias
xvcm vdd vss ivcm idiv vcm vcm_gen
xfilter vdd vss inp out vcm osc_en kick comp_out ipre1 idac1 ipre2 idac2 ilad b5 b4 b3 b2 b1 b0 biquad
xcomp vdd vss out comp_en icomp comp_out comparator
.ends diptune_core
