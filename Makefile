CORNER ?= tt
TEMP ?=
VDD ?=
PYTHON ?= python3

RTL = rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
VVP = build/rtl/cal_fsm.vvp
CONFIGS = $(wildcard signoff/*.toml)
CONFIG_RUNS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim cal table crossings test pytest signoff layout layout_views layout_png clean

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

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT = build/layout

# parallel fingers stay one device each in the simulated netlist, with mult
# beside m as in the schematic so that a group keeps the mismatch of its area
# netgen merges parallel devices by the kit's setup once the shorted dummies
# are dropped, and reads the schematic without its trailing '$ comments',
# which it would take for nodes
layout_views:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/opamp* $(LAYOUT)/drc.txt $(LAYOUT)/lvs.txt
	LAYOUT_BUILD=$(abspath $(LAYOUT)) $(MAGIC) layout/opamp.tcl > $(LAYOUT)/draw.log 2>&1
	LAYOUT_BUILD=$(abspath $(LAYOUT)) $(MAGIC) layout/check.tcl > $(LAYOUT)/check.log 2>&1
	sed -E 's/ M=([0-9]+)$$/ m=\1 mult=\1/' $(LAYOUT)/opamp_merged.spice > $(LAYOUT)/opamp_pex.spice

layout: layout_views
	grep "^total" $(LAYOUT)/drc.txt
	printf '.include %s\n' $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $(LAYOUT)/schematic.spice
	sed 's/ \$$ .*//' circuits/opamp.spice >> $(LAYOUT)/schematic.spice
	awk '!($$1 ~ /^X/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5)' $(LAYOUT)/opamp_lvs.spice > $(LAYOUT)/opamp_lvs_active.spice
	cd $(LAYOUT) && netgen -batch lvs "opamp_lvs_active.spice opamp" "schematic.spice opamp" \
		$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.txt > netgen.log 2>&1
	grep "^Final result" $(LAYOUT)/lvs.txt
	grep -q "^total 0$$" $(LAYOUT)/drc.txt
	grep -q "^Final result: Circuits match uniquely" $(LAYOUT)/lvs.txt

# the picture in doc/ is a copy of this one
layout_png: layout
	$(PYTHON) layout/png.py $(LAYOUT)/opamp.gds $(LAYOUT)/opamp_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) layout
	set -e; for config in $(CONFIG_RUNS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
