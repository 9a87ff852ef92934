DIMPL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = dimpl_chains
export PLATFORM = ihp-sg13g2

# block/chains.py writes the netlist with kit and dimpl cells already, so Yosys is skipped
export SYNTH_NETLIST_FILES = $(DIMPL_ROOT)/build/block/dimpl_chains.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(DIMPL_ROOT)/block/constraint.sdc

# dimpl's views as just built; DIMPL_LIB may name another Liberty of the same cells
export DIMPL_LIB ?= $(DIMPL_ROOT)/build/views/lib/dimpl_typ_1p20V_25C.lib
export ADDITIONAL_LEFS = $(DIMPL_ROOT)/build/views/lef/dimpl_latdice_1.lef \
  $(DIMPL_ROOT)/build/views/lef/dimpl_lattdice_1.lef
export ADDITIONAL_LIBS = $(DIMPL_LIB)
# The platform reads ADDITIONAL_TYP_LIBS into LIB_FILES and ignores ADDITIONAL_LIBS there.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(DIMPL_ROOT)/build/gds/dimpl_latdice_1.gds \
  $(DIMPL_ROOT)/build/gds/dimpl_lattdice_1.gds

# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# The kit's decap cells break rule M1.b in this flow, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export PRE_CTS_TCL = $(DIMPL_ROOT)/block/pre_cts.tcl
export OR_SEED = 1
