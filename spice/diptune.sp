* diptune: analog core and calibration logic
* the logic runs through d_cosim; the deck defines the models cal_logic, cal_in and cal_out
* the wrapper inverts code5 so that every output starts at the reset word (code 32)

.subckt diptune vdd vss iref inp out vcm clk rst_n cal_en
+ t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 code5 code4 code3 code2 code1 code0 cal_done cal_range cal_fault
xcore vdd vss iref inp out vcm osc_en kick comp_en comp_out code5 code4 code3 code2 code1 code0 diptune_core

* logic inputs
ain [clk rst_n cal_en comp_out t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [d_clk d_rst_n d_cal_en d_comp d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal_in

* calibration logic
alogic [d_clk d_rst_n d_cal_en d_comp d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_osc_en d_kick d_comp_en d_done d_range d_fault ~d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] cal_logic

* logic outputs
aout [d_osc_en d_kick d_comp_en d_done d_range d_fault d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [osc_en kick comp_en cal_done cal_range cal_fault code5 code4 code3 code2 code1 code0] cal_out
.ends diptune
