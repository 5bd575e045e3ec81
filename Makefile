CORNER ?= tt
TEMP ?=
VDD ?=
PYTHON ?= python3
SWITCH_RUN ?= build/signoff/lysen_trip
OPAMP_RUN ?= build/signoff/opamp
COMMIT ?=
DATE ?=
SIM ?=

RTL = rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
VVP = build/rtl/cal_fsm.vvp
CONFIGS = $(wildcard signoff/*.toml)
CONFIG_RUNS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim cal table model crossings logic flow test pytest signoff layout layout_views layout_png noise datasheet clean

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

model: $(VVP)
	$(PYTHON) -m lysentrip.model --corner $(CORNER)

crossings:
	$(PYTHON) -m lysentrip.crossings

logic:
	benches/logic.sh

flow:
	flow/run.sh

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT = build/layout
DRAWN = opamp swap

# parallel fingers stay one device each in the simulated netlist, with mult
# beside m as in the schematic so that a group keeps the mismatch of its area
# netgen merges parallel devices by the kit's setup once the shorted dummies
# are dropped, and reads the schematic without its trailing '$ comments',
# which it would take for nodes
layout_views:
	mkdir -p $(LAYOUT)
	rm -f $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell)*)
	set -e; for cell in $(DRAWN); do \
		LAYOUT_BUILD=$(abspath $(LAYOUT)) $(MAGIC) layout/$$cell.tcl > $(LAYOUT)/$${cell}_draw.log 2>&1; \
		LAYOUT_BUILD=$(abspath $(LAYOUT)) LAYOUT_CELL=$$cell $(MAGIC) layout/check.tcl > $(LAYOUT)/$${cell}_check.log 2>&1; \
		sed -E 's/ M=([0-9]+)$$/ m=\1 mult=\1/' $(LAYOUT)/$${cell}_merged.spice > $(LAYOUT)/$${cell}_pex.spice; \
	done

layout: layout_views
	set -e; for cell in $(DRAWN); do \
		grep -H "^total" $(LAYOUT)/$${cell}_drc.txt; \
		printf '.include %s\n' $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $(LAYOUT)/$${cell}_schematic.spice; \
		sed 's/ \$$ .*//' circuits/$$cell.spice >> $(LAYOUT)/$${cell}_schematic.spice; \
		awk '!($$1 ~ /^X/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5)' $(LAYOUT)/$${cell}_lvs.spice > $(LAYOUT)/$${cell}_lvs_active.spice; \
		(cd $(LAYOUT) && netgen -batch lvs "$${cell}_lvs_active.spice $$cell" "$${cell}_schematic.spice $$cell" \
			$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $${cell}_lvs.txt > $${cell}_netgen.log 2>&1); \
		grep -H "^Final result" $(LAYOUT)/$${cell}_lvs.txt; \
	done
	set -e; for cell in $(DRAWN); do \
		grep -q "^total 0$$" $(LAYOUT)/$${cell}_drc.txt; \
		grep -q "^Final result: Circuits match uniquely" $(LAYOUT)/$${cell}_lvs.txt; \
	done

# the picture in doc/ is a copy of this one
layout_png: layout
	$(PYTHON) layout/png.py $(LAYOUT)/opamp.gds $(LAYOUT)/opamp_layout.png

# the sheet names the runs' commit: HEAD unless COMMIT is given, checked against each report's inputs
# no row uses the noise bench, so the sign-off run leaves it out and the sheet runs it itself
noise:
	signoff sim signoff/lysen_trip.toml noise -j 3 --out build/noise

datasheet: noise
	$(PYTHON) doc/datasheet.py --switch-run $(SWITCH_RUN) --opamp-run $(OPAMP_RUN) --noise-run build/noise \
		$(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE)) $(if $(SIM),--sim)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) layout
	set -e; for config in $(CONFIG_RUNS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
