COSIM_SOURCES := rtl/diptune_cal_cosim.v rtl/diptune_cal.sv

.PHONY: cosim logic-test

cosim: build/diptune_cal_cosim.so

# vlnggen builds in the current folder and names the library after the first .v file
build/diptune_cal_cosim.so: $(COSIM_SOURCES)
	@mkdir -p build
	rm -rf build/diptune_cal_cosim_obj_dir $@
	cd build && ngspice vlnggen $(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	test -f $@

build/logic/tb_diptune_cal.vvp: rtl/diptune_cal.sv tests/logic/tb_diptune_cal.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# vvp returns non-zero on a failed case, and the closing line is checked as well
# so that a testbench that stops early cannot pass
logic-test: build/logic/tb_diptune_cal.vvp
	vvp -n $< | tee build/logic/tb_diptune_cal.log
	grep -q '^[0-9]* passed, 0 failed$$' build/logic/tb_diptune_cal.log
