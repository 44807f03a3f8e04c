BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl layout logic-bench test echo signoff clean

all: rtl layout

# calibration logic, compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_sar -o $@ $<

# drawn core, magic scripts placing the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS_DRAWN := tia trsw

layout: $(CELLS_DRAWN:%=$(BUILD)/layout/%.gds)

# magic exits 0 after a script error, so the gds itself is the check
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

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
echo: $(VENV)/ready rtl
	signoff sim signoff/cicrx.toml echo --corner tt --out $(BUILD)/echo
	$(PYTHON) scripts/plot_echo.py $(BUILD)/echo/spec/echo/tt $(BUILD)/echo_tt.png

signoff: $(VENV)/ready rtl
	signoff run signoff/cicrx.toml

clean:
	rm -rf $(BUILD)
