MODEL_CORNERS := typ slow_cold fast_hot
MODEL_SOURCES := model/diptune_model.sv rtl/diptune_cal.sv model/tb_model_sweep.sv

.PHONY: model-sweep logic-bench model-corners

model-sweep: $(MODEL_CORNERS:%=build/model/%/sweep.log)

# the corner's parameters come in through the include path, so every corner has its own build
build/model/%/sweep.log: $(MODEL_SOURCES) model/%/diptune_corner.svh
	@mkdir -p build/model/$*
	verilator --binary --timing -j 2 -Wno-SPECIFYIGN --top-module tb_model_sweep -Mdir build/model/$*/obj_dir \
		-Imodel/$* $(MODEL_SOURCES) $(addprefix -v ,$(CELL_LIBRARY)) > build/model/$*/build.log 2>&1
	build/model/$*/obj_dir/Vtb_model_sweep +verilator+quiet > $@.part
	grep -q '^sweep done$$' $@.part
	mv $@.part $@
	@echo "$*:"; grep ' = ' $@

logic-bench:
	SIGNOFF_DIR=$(CURDIR)/build/logic_bench $(PYTHON) benches/logic.py

# the committed corner files are written by the model bench, from block simulations at each corner
model-corners: all
	@mkdir -p build/model_corners
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/diptune.toml model --corner $$corner --samples 0 -j 1 --out build/model_corners/$$corner \
			> build/model_corners/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(MODEL_CORNERS); do \
		cp build/model_corners/$$corner/spec/model/$$corner/corner/diptune_corner.svh model/$$corner/ || exit 1; \
	done
