PYTHON ?= python3
BUILD := build

# The kit is found through PDK_ROOT alone
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2)
endif
endif
# Included parts (limits, generated goals) are no configurations of their own
CONFIGS := $(filter-out %.limits.toml %.area.toml,$(wildcard signoff/*.toml))
# Schematic tops that exist so far; each is netlisted with its whole hierarchy
SCHEMATICS := $(wildcard design/wur_fe/wur_fe.sch bench/*.sch)

.PHONY: all cells area area-build test pytest check-layout signoff netlist schematic-svg doc sizing tables clean

all: cells

cells:
	$(PYTHON) -m bellow.testcells --out $(BUILD)

# Area table and goals into build/area, which signoff holds the committed copies to
area-build: cells
	$(PYTHON) -m bellow.area --out $(BUILD)

# The same, written over doc/area_table.rst and signoff/primitives.area.toml as well
area: cells
	$(PYTHON) -m bellow.area --out $(BUILD) --update

test: all pytest check-layout netlist signoff

pytest:
	$(PYTHON) -m pytest -q

# Guard rings and dummies of every matched group, read from the GDS alone
check-layout: cells
	$(PYTHON) -m bellow.check $(BUILD)/gds/*.gds

# Each configuration whole; OPEN passes here, FAIL and ERROR stop the run
signoff: all area-build netlist
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Netlists of the schematic tops into build/xschem, and their views as doc/img/sch_NAME.svg
netlist:
ifneq ($(SCHEMATICS),)
	$(PYTHON) -m bellow.xschem netlist $(SCHEMATICS) --out $(BUILD)/xschem
else
	@echo "no schematic top yet"
endif

# A view of every sheet; doc/schematics.rst shows the top and the signal chain
schematic-svg:
	$(PYTHON) -m bellow.xschem svg $(wildcard design/wur_fe/*.sch) --out doc/img

# Sizing: the thesis results, the device tables with their plots, the detector study, the slicer, the bias block,
# the controlled resistors, the threshold resistor, the power-up sequence, the schematic, the whole front end
# from power-up on the schematic's netlist and the signal chain. The schematic is drawn again last, so
# that it holds the chain's sizes; at a fixed point the second drawing changes nothing.
sizing: tables
	$(PYTHON) -m sizing.thesis
	$(PYTHON) -m sizing.detector
	$(PYTHON) -m sizing.slicer
	$(PYTHON) -m sizing.bias
	$(PYTHON) -m sizing.resistors
	$(PYTHON) -m sizing.rth
	$(PYTHON) -m sizing.powerup
	$(PYTHON) -m sizing.schematic
	$(PYTHON) -m bellow.xschem netlist design/wur_fe/wur_fe.sch --out $(BUILD)/xschem
	$(PYTHON) -m sizing.frontend
	$(PYTHON) -m sizing.chain
	$(PYTHON) -m sizing.schematic

# Device tables alone: ngspice at every corner into sizing/data, then their plots and figures
tables:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.plots

# Views and figure tables for doc/, after a whole signoff run
doc: area
	$(PYTHON) -m bellow.views tc_nmos tc_pmos tc_cmim tc_guard_ring tc_mos_array tc_diff_pair tc_mirror tc_res_array tc_mim_array tc_mos_string
	$(PYTHON) -m bellow.views --size 900x1000 tc_rppd
	$(PYTHON) -m bellow.report

clean:
	rm -rf $(BUILD)
