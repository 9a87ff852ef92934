VENV = build/venv
PYTHON = $(VENV)/bin/python
# dimpl is never installed: every recipe runs this tree's package with PYTHONPATH=., so a
# fault patched into a copy of the project is what that copy builds.
DIMPL = PYTHONPATH=. $(PYTHON) -m dimpl
CONFIG = signoff/dimpl.toml
# the cells to extract without CELLS: those of [library] and their kit reference
EXTRACT_CELLS = dimpl_latdice_1 dimpl_lattdice_1 sg13g2_dlhq_1
BLOCK = build/block/results/ihp-sg13g2/dimpl_chains/base

.PHONY: all venv gds lef checks spacing extract lib verilog block views test clean
# the steps are ordered, not independent: each reads what the one before wrote
.NOTPARALLEL:

all: gds lef checks spacing extract lib verilog block

# CELLS names the cells of the per-cell steps; by default every cell of [library] in CONFIG.
# The block, the committed views and the sign-off take every cell, so they refuse CELLS here
# and not after the steps before them have run.
WHOLE = all block views test
ifneq ($(strip $(CELLS)),)
ifneq ($(filter $(WHOLE),$(or $(MAKECMDGOALS),all)),)
$(error CELLS=$(CELLS) is for gds lef checks spacing extract lib verilog only. \
$(WHOLE) take every cell of [library] cells in $(CONFIG) and run without CELLS)
endif
endif

# The target is the list of installed dependencies, written last. bin/python would not do:
# it is a link to the system's python3, whose time is what make reads.
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: pyproject.toml
	python3 -c 'import sys; sys.exit("python3 is older than 3.11" if sys.version_info < (3, 11) else 0)'
	[ -x $(PYTHON) ] || python3 -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"], sep="\n")' > $@.new
	PIP_CACHE_DIR=build/cache/pip PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_INPUT=1 \
		$(PYTHON) -m pip install -q -r $@.new
	mv $@.new $@

gds: $(VENV)/requirements.txt
	$(DIMPL) build $(CELLS)

lef: $(VENV)/requirements.txt
	$(DIMPL) lef --out build/views/lef $(CELLS)

checks: $(VENV)/requirements.txt
	$(DIMPL) check template $(CELLS)
	$(DIMPL) check widths $(CELLS)

spacing: $(VENV)/requirements.txt
	$(DIMPL) spacing $(CELLS)

extract:
	signoff extract $(CONFIG) $(or $(CELLS),$(EXTRACT_CELLS))

# With CELLS the Liberty files hold only those cells.
lib: $(VENV)/requirements.txt
	$(DIMPL) char $(CELLS)

verilog: $(VENV)/requirements.txt
	$(DIMPL) verilog --lib build/views/lib/dimpl_typ_1p20V_25C.lib --out build/views/verilog $(CELLS)

# ORFS does not place again when only a cell's LEF or GDS changed, so the old run goes first.
block: $(VENV)/requirements.txt
	PYTHONPATH=. $(PYTHON) -m block.chains
	rm -rf build/block/logs build/block/objects build/block/reports build/block/results
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk \
		WORK_HOME=$(CURDIR)/build/block finish

# the only writer of views/; CI never runs it
views:
	mkdir -p views/lef views/lib views/verilog
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

# signoff's exit code is the recipe's: OPEN and PASS exit 0, FAIL 1 (make then stops non-zero).
# -v lists the items that passed too, so the CI log shows each row.
test: $(VENV)/requirements.txt
	PYTHONPATH=. $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory checks
	PYTHONPATH=. $(PYTHON) -m block.check_clocks $(BLOCK)/6_final.v
	signoff run -v $(CONFIG)

# everything under build/ but the venv
clean:
	rm -rf $(filter-out build/venv,$(wildcard build/*))
