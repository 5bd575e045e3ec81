CORNER ?= tt
TEMP ?=
VDD ?=
PYTHON ?= python3

RTL = rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
VVP = build/rtl/cal_fsm.vvp
CONFIGS = $(wildcard signoff/*.toml)
CONFIG_RUNS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim cal table crossings test pytest signoff clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s cal_fsm_cosim -o $@ $(RTL)

sim: $(VVP)
	$(PYTHON) -m lysentrip.trip --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

cal: $(VVP)
	$(PYTHON) -m lysentrip.cal --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

table: $(VVP)
	$(PYTHON) -m lysentrip.codetable

crossings:
	$(PYTHON) -m lysentrip.crossings

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP)
	set -e; for config in $(CONFIG_RUNS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
