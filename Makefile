BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl layout layout-plots logic-bench test echo signoff datasheet-plots crossings mismatch model-records clean

all: rtl layout

# calibration logic, compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_sar -o $@ $<

# drawn core, magic scripts placing the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS_DRAWN := tia trsw comp bias idac lsdyn

layout: $(CELLS_DRAWN:%=$(BUILD)/layout/%.gds)

# magic exits 0 after a script error, so the gds itself is the check
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

# the channel macro and its open twin from the leaves' gds, so that a leaf's change reaches both
MACRO_DEPS := layout/cicrx.tcl layout/common.tcl $(CELLS_DRAWN:%=$(BUILD)/layout/%.gds)
MAGIC_MACRO = cd $(@D) && MACRO=$(1) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/cicrx.tcl) > $(1).log 2>&1 < /dev/null

layout: $(BUILD)/layout/cicrx.gds $(BUILD)/layout/cicrx.lef $(BUILD)/layout/cicrx_open.gds

$(BUILD)/layout/cicrx.gds $(BUILD)/layout/cicrx.lef &: $(MACRO_DEPS)
	rm -f $(BUILD)/layout/cicrx.gds $(BUILD)/layout/cicrx.lef
	$(call MAGIC_MACRO,cicrx)
	test -s $(BUILD)/layout/cicrx.gds && test -s $(BUILD)/layout/cicrx.lef || { tail -20 $(@D)/cicrx.log; exit 1; }

$(BUILD)/layout/cicrx_open.gds: $(MACRO_DEPS)
	rm -f $@
	$(call MAGIC_MACRO,cicrx_open)
	test -s $@ || { tail -20 $(@D)/cicrx_open.log; exit 1; }

# pictures of the drawn cells in doc/, from the built gds
layout-plots: layout
	$(foreach cell,$(CELLS_DRAWN) cicrx,$(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/$(cell).gds doc/$(cell)_layout.png &&) true

# self-checking icarus bench around a model of the channel, with the reset test
logic-bench: $(BUILD)/rtl/cal_sar_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/logic_bench.txt
	grep -qx "failures = 0" $(BUILD)/rtl/logic_bench.txt
	grep -qx "unknown_outputs = 0" $(BUILD)/rtl/logic_bench.txt

$(BUILD)/rtl/cal_sar_tb.vvp: rtl/cal_sar.sv tests/logic/cal_sar_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_sar_tb -o $@ $^

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/ready logic-bench
	$(PYTHON) -m pytest -q tests

# the main job: calibration and an echo at the typical corner, with a plot of the record
echo: $(VENV)/ready rtl layout
	signoff sim signoff/cicrx.toml echo --corner tt --out $(BUILD)/echo
	$(PYTHON) scripts/plot_echo.py $(BUILD)/echo/spec/echo/tt $(BUILD)/echo_tt.png

# every configuration, as ci runs them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: $(VENV)/ready rtl layout
	status=0; $(foreach config,$(CONFIGS),signoff run $(config) || status=1;) exit $$status

# typical curves in doc/ from the last sign-off and mismatch runs, which are not rerun here
datasheet-plots: $(VENV)/ready
	$(PYTHON) scripts/plot_datasheet.py $(BUILD)/signoff/cicrx/spec $(BUILD)/mismatch/spec
	$(PYTHON) scripts/plot_modes.py $(BUILD)/signoff/cicrx/spec/avg_power/tt/run.log \
	  $(BUILD)/signoff/cicrx/spec/flow/tt/command.log doc/modes_power.png

# runs outside ci, recorded with their command in doc/verification.rst, misses too
CROSSINGS := signoff/crossings/cicrx.toml
CROSSING_BENCHES := ac loop noise burst ron shifter dac cal bias_loop sleep wake
CROSSING_NAMES := ss_cold_low ss_hot_low ff_hot_high ff_low_supply ff_low_supply_dac ff_low_supply_switch ff_cold
CROSSING_AT_ss_cold_low := --corner ss_cold_low
CROSSING_AT_ss_hot_low := --corner ss_hot_low
CROSSING_AT_ff_hot_high := --corner ff_hot_high
CROSSING_AT_ff_low_supply := --corner ff_hot --at vdd=1.71 --at vdd5=4.5
CROSSING_AT_ff_low_supply_dac := --corner ff_hot --at vdd=1.71
CROSSING_AT_ff_low_supply_switch := --corner ff_hot --at vdd5=4.5
CROSSING_AT_ff_cold := --corner ff_hot --at temp=-20
CROSSING_TITLE_ss_cold_low := Slow and cold, passives low (ss, 1.71 V, 4.5 V, -20 C)
CROSSING_TITLE_ss_hot_low := Slow and hot, passives low (ss, 1.71 V, 4.5 V, 85 C)
CROSSING_TITLE_ff_hot_high := Fast and hot, passives high (ff, 1.89 V, 5.5 V, 85 C)
CROSSING_TITLE_ff_low_supply := Fast and hot at low supply, passives low (ff, 1.71 V, 4.5 V, 85 C)
CROSSING_TITLE_ff_low_supply_dac := The trim DAC alone, fast and hot at low supply (ff, 1.71 V, 85 C)
CROSSING_TITLE_ff_low_supply_switch := The switch alone, fast and hot at low supply (ff, 4.5 V, 85 C)
CROSSING_TITLE_ff_cold := Fast and cold, passives low (ff, 1.89 V, 5.5 V, -20 C)
# the switch testbench has no 1.8 V supply and the dac testbench no 5 V supply, so each
# takes its own low supply in a run of its own
CROSSING_BENCHES_ff_low_supply := $(filter-out ron dac,$(CROSSING_BENCHES))
CROSSING_BENCHES_ff_low_supply_dac := dac
CROSSING_BENCHES_ff_low_supply_switch := ron
crossing_benches = $(or $(CROSSING_BENCHES_$(1)),$(CROSSING_BENCHES))
crossing_run = signoff sim $(CROSSINGS) $(call crossing_benches,$(1)) $(CROSSING_AT_$(1)) --samples 0 -j 6 --out $(BUILD)/crossings/$(1)
MISMATCH_RUN := signoff sim signoff/cicrx.toml cal comp --corner ss_cold,ff_hot -j 8 --out $(BUILD)/mismatch

# every crossing runs and is recorded, misses too, and the target fails after the record if any missed
crossings: $(VENV)/ready rtl layout
	status=0; $(foreach name,$(CROSSING_NAMES),$(call crossing_run,$(name)) || status=1;) \
	$(PYTHON) scripts/record_runs.py --section crossings $(foreach name,$(CROSSING_NAMES),\
	  --run "$(CROSSING_TITLE_$(name))" "$(call crossing_run,$(name))" $(BUILD)/crossings/$(name)/spec/table.md) \
	  && exit $$status

mismatch: $(VENV)/ready rtl layout
	$(MISMATCH_RUN)
	$(PYTHON) scripts/record_runs.py --section mismatch \
	  --run "Calibration (20 samples) and comparator (30 samples) at ss_cold and ff_hot" "$(MISMATCH_RUN)" $(BUILD)/mismatch/spec/table.md

# records too long for ci, from the model at tt: the calibration residual over 1000 offset
# draws spread as 30 mismatch samples of the blocks, and echo records for three fat depths
MODEL_NOMINAL := signoff sim signoff/cicrx.toml model --corner tt --out $(BUILD)/model/nominal
MODEL_SAMPLES := signoff sim signoff/cicrx.toml model --corner tt --samples 30 -j 3 --out $(BUILD)/model/samples
MODEL_RECORDS := python -m model.records $(BUILD)/model/nominal/spec/model/tt $(BUILD)/model/samples/spec/model \
  doc/model_residuals.png doc/model_records.png

model-records: $(VENV)/ready rtl layout
	$(MODEL_NOMINAL)
	$(MODEL_SAMPLES)
	$(MODEL_RECORDS) > $(BUILD)/model/table.md
	$(PYTHON) scripts/record_runs.py --section model \
	  --run "Calibration over 1000 offset draws and echo records at tt" "$(MODEL_NOMINAL) && $(MODEL_SAMPLES) && $(MODEL_RECORDS)" $(BUILD)/model/table.md

clean:
	rm -rf $(BUILD)
