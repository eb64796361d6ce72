.subckt ota vdd vss inp inn out ipre idac b5 b4 b3 b2 b1 b0
xcore vdd vss inp inn out ipre tail dump ota_core
xswitch vdd vss b5 b4 b3 b2 b1 b0 tail dump dbase d5 d4 d3 d2 d1 d0 dac_switch
xarray vss idac dbase d5 d4 d3 d2 d1 d0 dac_array
.ends
