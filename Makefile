PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),$(PYTHON))
PYTHON ?= python3

LEAVES := ota_core dac_switch dac_array comparator mode_switch hold_switch vcm_gen bias servo overload_detector
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := build/gds/dac_array.gds

.PHONY: all netlists layouts test unit-test signoff kit-rules calibrate crossings overload-sweep plots layout-plot clean

all: netlists layouts cosim

netlists: $(NETLISTS)

# xschem writes the top level as a comment unless asked for an LVS netlist, which
# changes the device formats, so the comment marks are taken off here instead
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem/$* --tcl 'set undo_type memory' $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	test -s $@

include logic.mk
include model.mk
include flow.mk

unit-test:
	$(PYTHON) -m pytest -q tests

DAC_GDS := build/gds/dac_array.gds

test: all unit-test logic-test kit-rules signoff

# LU.b and the wide-metal spacing, measured by our own script
kit-rules: layouts
	@test -f $(DAC_GDS) || { echo "kit-rules: $(DAC_GDS) is missing"; exit 1; }
	$(PYTHON) scripts/kit_rules.py $(DAC_GDS)

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the three corners at 38.0 kHz and typ at targets 307 and 180 (26.1 and 44.4 kHz, whose
# ring-down times differ most) run side by side, one ngspice thread each, with a run folder each
CALIBRATION_CORNERS := typ slow_cold fast_hot
CALIBRATION_TARGETS := 26.1 44.4

calibrate: all
	@mkdir -p build/calibrate
	@echo "run of $$(date -u +%F) on commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')" > build/calibrate/run.txt
	@for corner in $(CALIBRATION_CORNERS); do \
		echo "calib at $$corner"; \
		signoff sim signoff/diptune.toml calib --corner $$corner --samples 0 -j 1 --out build/calibrate/$$corner \
			> build/calibrate/$$corner.log 2>&1 & \
	done; for target in $(CALIBRATION_TARGETS); do \
		echo "calib at typ for $$target kHz"; \
		signoff sim signoff/diptune.toml calib --corner typ --samples 0 -j 1 --at target_khz=$$target \
			--out build/calibrate/typ_$$target > build/calibrate/typ_$$target.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/record_calibration.py doc/calibration.md build/calibrate/run.txt \
		$(CALIBRATION_CORNERS:%=build/calibrate/%.log) $(CALIBRATION_TARGETS:%=build/calibrate/typ_%.log)

# each block's shortest bench at the corner crossings, outside CI; the corners run side by side,
# one ngspice thread each, with a run folder each
CROSSING_BENCHES := ota booster comparator servo vcm offset idd ring ac osc osc_powerup overload
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do ( for bench in $(CROSSING_BENCHES); do \
		echo "$$bench at $$corner"; \
		signoff sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	done ) & done; wait
	$(PYTHON) scripts/record_crossings.py build/crossings doc/crossings.md

# input bursts from 20 mV to 0.45 V and 0.45 V steps at three corners, outside CI; the corners run
# side by side, one ngspice thread each, with a run folder each
OVERLOAD_CORNERS := slow_cold typ fast_hot

overload-sweep: all
	@mkdir -p build/overload
	@echo "run of $$(date -u +%F) on commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')" > build/overload/run.txt
	@for corner in $(OVERLOAD_CORNERS); do \
		echo "overload sweep at $$corner"; \
		signoff sim signoff/diptune.toml overload --corner $$corner --samples 0 -j 1 --at sweep=1 --out build/overload/$$corner \
			> build/overload/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/record_overload.py build/overload build/overload/run.txt doc/overload.md

# the datasheet's curves, from an ac run and the raw file of the last make calibrate
AC_RUN := build/signoff/diptune.sim.ac/spec/ac/typ
CALIB_RAW := build/calibrate/typ/spec/calib/typ/calib.raw

plots: all
	test -f $(CALIB_RAW) || { echo "run make calibrate first"; exit 1; }
	@# the rows' verdicts are the sign-off run's business; the plots need only the raw files, which
	@# are tested for, since an open row (tap_phase) makes signoff sim exit non-zero
	-signoff sim signoff/diptune.toml ac --corner typ --samples 0
	test -f $(AC_RUN)/ac_ends.raw && test -f $(AC_RUN)/ac_near.raw
	$(PYTHON) scripts/plot_datasheet.py $(AC_RUN)/ac_ends.raw $(AC_RUN)/ac_near.raw $(CALIB_RAW) doc

# the layout's picture for the documents, outside CI
layout-plot: build/gds/dac_array.gds
	$(PYTHON_KLAYOUT) scripts/plot_layout.py $< doc/dac_array.png

clean:
	rm -rf build
