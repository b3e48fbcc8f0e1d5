# allcells: every library cell four times among kit cells, on the installed ihp-sg13g2 platform.
# Called from the project's Makefile with TUNEDGATECELLS_ROOT, ALLCELLS_RTL and ALLCELLS_CELLS set.

export DESIGN_NAME = allcells
export DESIGN_NICKNAME = allcells
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALLCELLS_RTL)
export SDC_FILE = $(TUNEDGATECELLS_ROOT)/blocks/allcells/constraint.sdc

# our cells as now built
export ADDITIONAL_LEFS = $(foreach cell,$(ALLCELLS_CELLS),$(TUNEDGATECELLS_ROOT)/build/layout/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ALLCELLS_CELLS),$(TUNEDGATECELLS_ROOT)/build/layout/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(TUNEDGATECELLS_ROOT)/build/views/lib/tunedgatecells_typ.lib
export ADDITIONAL_SLOW_LIBS = $(TUNEDGATECELLS_ROOT)/build/views/lib/tunedgatecells_slow.lib

export MAKE_TRACKS = $(TUNEDGATECELLS_ROOT)/blocks/tracks.tcl

# fixed die, sized for eleven cells
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.65

export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
export NUM_CORES = 2
