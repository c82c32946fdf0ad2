# OpenROAD-flow-scripts configuration of dml_line16 on the ihp-sg13g2 platform
#
# Run by the project's Makefile (make block), which passes
#   DML_BUILD  the project's build folder, holding lef/, lib/ and gds/ of the cells
#   DML_CELLS  the library's cells
# The flow's own `make lvs` is not used: signoff's routed check runs DRC and LVS.

ifeq ($(strip $(DML_BUILD)),)
$(error DML_BUILD is not set: run this configuration through the project's make block)
endif
ifeq ($(strip $(DML_CELLS)),)
$(error DML_CELLS is not set: run this configuration through the project's make block)
endif

BLOCK_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = dml_line16
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)dml_line16.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# The library's views, as just built
export ADDITIONAL_LEFS = $(foreach cell,$(DML_CELLS),$(DML_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(DML_CELLS),$(DML_BUILD)/gds/$(cell).gds)
# ihp-sg13g2 reads these three; ADDITIONAL_LIBS is ignored there. The library has no fast corner,
# and the flow times the typical one only.
export ADDITIONAL_TYP_LIBS = $(DML_BUILD)/lib/dml_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(DML_BUILD)/lib/dml_slow_1p08V_125C.lib

# About 708 um2 of cells on a core of 60.48 x 60.48 um (126 sites, 16 rows), on the track grid.
# The platform's TopMetal1 straps need a core wider than 53.6 um (PDN-0185), and its
# power ring takes the margin of about 18 um. The core starts on the row grid (5 rows up).
export DIE_AREA = 0 0 96.0 98.28
export CORE_AREA = 17.76 18.90 78.24 79.38
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid (Metal2 pitch 0.48 in x, Metal1 pitch 0.42 in y)
export MAKE_TRACKS = $(BLOCK_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)fastroute.tcl

# Fill cells only: the kit's decap cells break M1.b beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
