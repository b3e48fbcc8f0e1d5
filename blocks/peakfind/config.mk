# peakfind on the installed ihp-sg13g2 platform, with the kit's cells alone or with ours added.
# Called by `tunedgatecells block peakfind` with TUNEDGATECELLS_ROOT, PEAKFIND_LIBRARY (kit or cells),
# PEAKFIND_CELLS (the sign-off cell list), PEAKFIND_SEED, PEAKFIND_DENSITY and PEAKFIND_ITERATIONS
# (empty for OpenROAD's default) set.

export DESIGN_NAME = peakfind
export DESIGN_NICKNAME = peakfind
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TUNEDGATECELLS_ROOT)/rtl/peakfind.v
export SDC_FILE = $(TUNEDGATECELLS_ROOT)/blocks/peakfind/constraint.sdc

ifeq ($(PEAKFIND_LIBRARY),cells)
ifeq ($(strip $(PEAKFIND_CELLS)),)
$(error PEAKFIND_CELLS is empty; a cells run needs the sign-off cell list)
endif
export ADDITIONAL_LEFS = $(foreach cell,$(PEAKFIND_CELLS),$(TUNEDGATECELLS_ROOT)/build/layout/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(PEAKFIND_CELLS),$(TUNEDGATECELLS_ROOT)/build/layout/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(TUNEDGATECELLS_ROOT)/build/views/lib/tunedgatecells_typ.lib
export ADDITIONAL_SLOW_LIBS = $(TUNEDGATECELLS_ROOT)/build/views/lib/tunedgatecells_slow.lib
else ifneq ($(PEAKFIND_LIBRARY),kit)
$(error PEAKFIND_LIBRARY must be kit or cells, not "$(PEAKFIND_LIBRARY)")
endif

export MAKE_TRACKS = $(TUNEDGATECELLS_ROOT)/blocks/tracks.tcl

export DIE_AREA = 0 0 300 300
export CORE_AREA = 20 20 280 280
export PLACE_DENSITY = $(PEAKFIND_DENSITY)

ifneq ($(strip $(PEAKFIND_ITERATIONS)),)
export GLOBAL_PLACEMENT_ARGS = -initial_place_max_iter $(PEAKFIND_ITERATIONS)
endif

export OR_SEED = $(PEAKFIND_SEED)
export DETAILED_ROUTE_END_ITERATION = 64
