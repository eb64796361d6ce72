COSIM_SOURCES := rtl/diptune_cal_cosim.v rtl/diptune_cal.sv

# the kit's Verilog models, for the clock-gating cell
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBRARY := $(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v

.PHONY: cosim logic-test

cosim: build/diptune_cal_cosim.so

# vlnggen builds in the current folder and names the library after the first .v file, so the
# wrapper comes first. The kit's models carry specify blocks, which Verilator ignores, and the
# '--' keeps ngspice from reading Verilator's options as its own
build/diptune_cal_cosim.so: $(COSIM_SOURCES)
	@mkdir -p build
	rm -rf build/diptune_cal_cosim_obj_dir $@
	cd build && ngspice vlnggen -- -Wno-SPECIFYIGN $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) $(addprefix -v ,$(CELL_LIBRARY))
	test -f $@

# Icarus prints a 'sorry' for each ifnone path of the kit's models and ignores their timing checks
build/logic/tb_diptune_cal.vvp: rtl/diptune_cal.sv tests/logic/tb_diptune_cal.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^ $(addprefix -l ,$(CELL_LIBRARY))

# vvp returns non-zero on a failed case, and the closing line is checked as well
# so that a testbench that stops early cannot pass
logic-test: build/logic/tb_diptune_cal.vvp
	vvp -n $< | tee build/logic/tb_diptune_cal.log
	grep -q '^[0-9]* passed, 0 failed$$' build/logic/tb_diptune_cal.log
