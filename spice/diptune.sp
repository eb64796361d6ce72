* diptune: analog core and calibration logic
* the logic runs through d_cosim; the deck defines the models cal_logic, cal_in and cal_out
* and includes the kit's standard cells as transistors
* the wrapper inverts hold and code5 so that every output starts at the reset word (code 32, hold)

.subckt diptune vdd vss iref inp out vcm clk rst_n cal_en
+ t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 code5 code4 code3 code2 code1 code0 cal_done cal_range cal_fault
xcore vdd vss iref inp out vcm hold osc_en kick comp_en comp_out code5 code4 code3 code2 code1 code0 diptune_core

* comparator output into a cell input before its bridge
xbufcomp comp_cell comp_out vdd vss sg13g2_buf_1

* logic inputs
ain [clk rst_n cal_en comp_cell t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [d_clk d_rst_n d_cal_en d_comp d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal_in

* calibration logic
alogic [d_clk d_rst_n d_cal_en d_comp d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_osc_en d_kick d_comp_en d_done d_range d_fault ~d_hold ~d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] cal_logic

* logic outputs, each driven by a cell as the synthesised logic would
aout [d_osc_en d_kick d_comp_en d_done d_range d_fault d_hold d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [l_osc_en l_kick l_comp_en l_done l_range l_fault l_hold l_c5 l_c4 l_c3 l_c2 l_c1 l_c0] cal_out
xbufosc osc_en l_osc_en vdd vss sg13g2_buf_1
xbufkick kick l_kick vdd vss sg13g2_buf_1
xbufcompen comp_en l_comp_en vdd vss sg13g2_buf_1
xbufdone cal_done l_done vdd vss sg13g2_buf_1
xbufrange cal_range l_range vdd vss sg13g2_buf_1
xbuffault cal_fault l_fault vdd vss sg13g2_buf_1
xbufhold hold l_hold vdd vss sg13g2_buf_1
xbufc5 code5 l_c5 vdd vss sg13g2_buf_1
xbufc4 code4 l_c4 vdd vss sg13g2_buf_1
xbufc3 code3 l_c3 vdd vss sg13g2_buf_1
xbufc2 code2 l_c2 vdd vss sg13g2_buf_1
xbufc1 code1 l_c1 vdd vss sg13g2_buf_1
xbufc0 code0 l_c0 vdd vss sg13g2_buf_1
.ends diptune
