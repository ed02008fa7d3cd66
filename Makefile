# Anquo cell library

PYTHON ?= python3
CELLS := ANQ_GDFF_1 ANQ_TGFF_1
VIEWS := build/cells
SIGNOFF ?= signoff

.PHONY: all views template netlists layouts update test pytest signoff lock clean $(CELLS)

all: views

views: template $(CELLS)

# row template, read again from the kit
template:
	mkdir -p build/tech
	$(PYTHON) -m anquo.template --output build/tech/row_template.toml

# generated views of one cell
$(CELLS):
	$(PYTHON) -m anquo.netlist --out $(VIEWS) $@
	$(PYTHON) -m anquo.layout --out $(VIEWS) $@

# copy generated views over the committed ones, and plant the faults again
update: views
	for cell in $(CELLS); do \
	    cp $(VIEWS)/$$cell/$$cell.cdl $(VIEWS)/$$cell/$$cell.tcl $(VIEWS)/$$cell/$$cell.lef cells/$$cell/; \
	done
	$(PYTHON) tests/faults/make_keeper_gate_cut.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/anquo.toml

# for developers only: copy the specification from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
