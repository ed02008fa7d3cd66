# Anquo cell library

PYTHON ?= python3
CELLS := ANQ_GDFF_1 ANQ_TGFF_1 ANQ_GDFF2_1 ANQ_GDFF4_1
# the cells that CHARACTERISED in anquo/library.py names
CHARACTERISED := ANQ_GDFF_1 ANQ_TGFF_1 ANQ_GDFF2_1
VIEWS := build/cells
SIGNOFF ?= signoff

.PHONY: all views template benches liberty verilog block block-sim update test pytest signoff second powerdoc floorplans lock clean $(CELLS)

all: views liberty verilog block

views: template benches $(CELLS)

# row template, read again from the kit
template:
	mkdir -p build/tech
	$(PYTHON) -m anquo.template --output build/tech/row_template.toml

# power and delay benches
benches:
	$(PYTHON) -m anquo.benches --out build/benches

# generated views of one cell
$(CELLS):
	$(PYTHON) -m anquo.netlist --out $(VIEWS) $@
	$(PYTHON) -m anquo.layout --out $(VIEWS) $@

# Liberty at tt and ss, from the netlists that signoff extracts from the layouts
liberty: template benches $(CHARACTERISED)
	$(PYTHON) -m anquo.characterise --out build/lib

# Verilog models, with specify values from the typical Liberty
verilog: liberty
	$(PYTHON) -m anquo.verilog --lib build/lib/anquo_tt_1p20V_25C.lib --out $(VIEWS)

# demo block, placed and routed by OpenROAD-flow-scripts among kit cells
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/work/results/ihp-sg13g2/demo/base
BLOCK_LIBERTY := lib/anquo_tt_1p20V_25C.lib $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# Run the flow's make serially: its stages write several files a recipe, which race under -j.
ORFS = $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/demo/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/work

block: views
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	@echo "block: synthesis"
	$(ORFS) synth > $(BLOCK)/synth.log 2>&1 || { tail -n 30 $(BLOCK)/synth.log; exit 1; }
	@echo "block: checking that every SLEEP is launched while CLK is high"
	$(PYTHON) -m anquo.sleepcheck $(BLOCK_RESULTS)/1_2_yosys.v $(addprefix --liberty ,$(BLOCK_LIBERTY))
	@echo "block: floorplan, placement, clock tree, routing and GDS (log in $(BLOCK)/flow.log)"
	$(ORFS) > $(BLOCK)/flow.log 2>&1 || { tail -n 30 $(BLOCK)/flow.log; exit 1; }
	grep "Number of violations" $(BLOCK)/work/logs/ihp-sg13g2/demo/base/5_2_route.log
	cp $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds v spef sdc) $(BLOCK)/
	@echo "block: timing"
	$(PYTHON) -m anquo.timing --corner ss
	$(PYTHON) -m anquo.timing --corner tt
	$(PYTHON) -m anquo.timing --corner tt --search

# demo block's count testbench in Icarus Verilog
block-sim:
	bash blocks/demo/run_tb.sh build/sim

# copy generated views over the committed ones, and plant the faults again
update: views liberty verilog
	for cell in $(CELLS); do \
	    cp $(VIEWS)/$$cell/$$cell.cdl $(VIEWS)/$$cell/$$cell.tcl $(VIEWS)/$$cell/$$cell.lef cells/$$cell/; \
	done
	for cell in $(CHARACTERISED); do cp $(VIEWS)/$$cell/$$cell.v cells/$$cell/; done
	cp build/benches/*.cir benches/power/
	cp build/lib/*.lib lib/
	cp build/lib/sleep_timing*.csv doc/
	$(PYTHON) tests/faults/make_keeper_gate_cut.py

test: pytest signoff second

pytest:
	$(PYTHON) -m pytest -q tests --ignore=tests/second_method

signoff: views liberty verilog block
	$(SIGNOFF) run signoff/anquo.toml

# second methods, which read the bench figures of the signoff run
second: signoff
	$(PYTHON) -m pytest -q -s tests/second_method

# narrowest floorplans that route, written over the committed ones; never run by CI
FLOORPLAN_TRIES ?= 84
FLOORPLAN_WORKERS ?= 7
floorplans:
	for cell in $(CELLS); do \
	    $(PYTHON) -m anquo.floorplans $$cell --tries $(FLOORPLAN_TRIES) --workers $(FLOORPLAN_WORKERS) || exit 1; \
	done

# the power page, from the last signoff run
powerdoc:
	$(PYTHON) -m anquo.powerdoc --before benches/power/figures_first_drawing.csv

# for developers only: copy the specification from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
