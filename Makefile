# dimpl: build every cell and view into build/, run the own checks, sign off.
# Run from the project root. dimpl is never installed: every recipe runs this tree's package
# with PYTHONPATH=., so a fault patched into a copy of the project is what that copy builds.
# Targets read what the ones before them in `all` wrote; `make views` is the only writer of
# views/ and never runs in CI.

PYTHON ?= build/venv/bin/python
DIMPL = PYTHONPATH=. $(PYTHON) -m dimpl
CONFIG = signoff/dimpl.toml
# extracted for the characteriser and the strike benches: the DICE latch and its kit reference
EXTRACT_CELLS = dimpl_latdice_1 dimpl_lattdice_1 sg13g2_dlhq_1
BLOCK = build/block/results/ihp-sg13g2/dimpl_chains/base

.PHONY: all gds lef checks spacing extract lib verilog block views test clean
# the steps are ordered, not independent: each reads what the one before wrote
.NOTPARALLEL:

all: gds lef checks spacing extract lib verilog block

# CELLS names the cells to build; by default every cell of the configuration
gds:
	$(DIMPL) build $(CELLS)

lef:
	$(DIMPL) lef --out build/views/lef

checks:
	$(DIMPL) check template
	$(DIMPL) check widths

spacing:
	$(DIMPL) spacing

extract:
	signoff extract $(CONFIG) $(EXTRACT_CELLS)

lib:
	$(DIMPL) char

verilog:
	$(DIMPL) verilog --lib build/views/lib/dimpl_typ_1p20V_25C.lib --out build/views/verilog

# ORFS does not place again when only a cell's LEF or GDS changed, so the old run goes first.
block:
	PYTHONPATH=. $(PYTHON) -m block.chains
	rm -rf build/block/logs build/block/objects build/block/reports build/block/results
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk \
		WORK_HOME=$(CURDIR)/build/block finish

views:
	mkdir -p views/lef views/lib views/verilog
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

# signoff's exit code is the recipe's: OPEN and PASS exit 0, FAIL 1 (make then stops non-zero).
# -v lists the items that passed too, so the CI log shows each row.
test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory checks
	PYTHONPATH=. $(PYTHON) -m block.check_clocks $(BLOCK)/6_final.v
	signoff run -v $(CONFIG)

# everything under build/ but the venv
clean:
	rm -rf $(filter-out build/venv,$(wildcard build/*))
