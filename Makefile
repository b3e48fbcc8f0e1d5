# tunedgatecells: `make` builds the library, `make test` is what CI runs.

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
VENV := .venv
LCLAYOUT_VENV := .venv-lclayout
PY := $(VENV)/bin/python
TOOL := $(PY) -m tunedgatecells
CONFIG := signoff/tunedgatecells.toml
LCLAYOUT_CONFIG := signoff/lclayout.toml
LCLAYOUT_CELLS := $(sort $(basename $(notdir $(wildcard tests/cases/lclayout/*.cdl))))

export PYTHONHASHSEED := 0
export PYTHONPATH := $(CURDIR)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export XDG_CACHE_HOME := $(CURDIR)/build/cache

comma := ,

# Every source gets its network; only the signed-off cells are drawn, characterised and routed.
NETWORK_CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
CELLS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m tunedgatecells.library --cells)
ifeq ($(strip $(CELLS)),)
$(error no cells: $(CONFIG) gives no [library] cells)
endif
KIT_CELLS := $(sort $(shell sed -n 's/^kit_cell = "\(.*\)"/\1/p' $(CELLS:%=cells/%.toml)))
CORNER_LIST := typ,slow
CORNERS := $(subst $(comma), ,$(CORNER_LIST))
NETWORK_SOURCES := $(wildcard tunedgatecells/*.py tunedgatecells/styles/*.py)
LAYOUT_SOURCES := $(wildcard tunedgatecells/layout/*.py)
VIEW_SOURCES := $(wildcard tunedgatecells/views/*.py)

# one step of `make test`, timed
timed = start=$$(date +%s); status=0; $(MAKE) --no-print-directory $(1) || status=$$?; \
	seconds=$$(( $$(date +%s) - start )); \
	printf 'step %-9s %3d s (%s min)\n' $(1) $$seconds $$(awk "BEGIN {printf \"%.1f\", $$seconds / 60}") | tee -a build/steps.txt; \
	exit $$status

.PHONY: all setup tools library cells networks pins lclayout extract views benches allcells peakfind test pytest signoff pending accept clean

all: library cells networks pins extract views benches allcells peakfind

TOOLS := signoff ngspice magic netgen klayout iverilog vvp setarch openroad sta yosys git patch
# tools set-up installs, as tool:Debian package
PACKAGED_TOOLS := patch:patch setarch:util-linux git:git
MISSING_PACKAGES = $(strip $(foreach pair,$(PACKAGED_TOOLS),$(if $(shell command -v $(word 1,$(subst :, ,$(pair))) || true),,$(word 2,$(subst :, ,$(pair))))))
APT_GET = $(if $(filter 0,$(shell id -u)),,sudo )apt-get

setup: tools $(VENV)/.done $(LCLAYOUT_VENV)/.done

tools:
	$(if $(MISSING_PACKAGES),$(APT_GET) update && $(APT_GET) install -y $(MISSING_PACKAGES))
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; \
	done
	@[ -d "$$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@[ -f "$$FLOW_HOME/Makefile" ] && [ -f "$$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl" ] || { echo "setup: FLOW_HOME does not hold the flow and platforms/ihp-sg13g2"; exit 1; }

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# lclayout crashes in notch filling under klayout 0.30, so it keeps an environment of its own.
# pip would find tunedgatecells.egg-info through the exported PYTHONPATH and check our klayout>=0.30 there.
$(LCLAYOUT_VENV)/.done:
	$(PYTHON) -m venv $(LCLAYOUT_VENV)
	env -u PYTHONPATH $(LCLAYOUT_VENV)/bin/pip install --quiet lclayout==0.0.18 klayout==0.28.17.post1
	touch $@

# networks and layouts
cells: $(CELLS:%=build/layout/%.gds)

# A failing network (status 1, FAIL in its fresh report) still goes on to the layout, so that LVS
# sees it. Python's status for an uncaught error is 1 too, hence the report.
build/net/%.cdl: cells/%.toml $(NETWORK_SOURCES) | $(VENV)/.done
	rm -f build/net/$*.cdl build/net/$*.json; status=0; \
	$(TOOL) net --name $* || status=$$?; \
	if [ $$status -eq 1 ] && grep -qs '"verdict": "FAIL"' build/net/$*.json; then status=0; fi; \
	exit $$status

build/layout/%.gds: build/net/%.cdl tech/sg13g2_lclayout.py $(LAYOUT_SOURCES) | $(VENV)/.done $(LCLAYOUT_VENV)/.done
	$(TOOL) layout $*

# lclayout's study networks in the template, signed off by a configuration of their own
lclayout: $(LCLAYOUT_CELLS:%=build/lclayout/%.gds)
	signoff run $(LCLAYOUT_CONFIG) --only drc,lvs,abutment,lef,original

# A cell whose pins fail (status 1) goes on to sign-off only when signoff/pending lists its pins
# and the fresh generator record shows it.
build/lclayout/%.gds: tests/cases/lclayout/%.cdl tech/sg13g2_lclayout.py $(LAYOUT_SOURCES) tunedgatecells/pending.py signoff/pending | $(VENV)/.done $(LCLAYOUT_VENV)/.done
	rm -f build/lclayout/$*.generator.json; status=0; \
	$(TOOL) layout $* --generator lclayout --netlist $< --out build/lclayout || status=$$?; \
	$(PY) -m tunedgatecells.pending $* $$status build/lclayout/$*.generator.json

networks: $(NETWORK_CELLS:%=build/net/%.cdl)
	$(PY) -m tunedgatecells.misses $(NETWORK_CELLS)

library: | $(VENV)/.done
	$(PY) -m tunedgatecells.library

pins: cells
	for cell in $(CELLS); do \
	  $(PY) -m tunedgatecells.layout.pin_access build/layout/$$cell.gds --cell $$cell; \
	done

extract: cells
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)

# characterisation, Liberty parts, Verilog and datasheets of a cell, then one Liberty a corner
views: $(CELLS:%=build/views/lib/typ/%.lib)
	for corner in $(CORNERS); do \
	  $(PY) -m tunedgatecells.views.liberty --join $$corner $(CELLS); \
	done
	$(PY) -m tunedgatecells.views.budget $(CELLS) --kit $(KIT_CELLS)

# `views` runs signoff extract itself, so that a new layout is never characterised from an old netlist.
build/views/lib/typ/%.lib: build/layout/%.gds cells/%.cdl cells/%.toml $(VIEW_SOURCES) | $(VENV)/.done
	$(TOOL) views $* --corners $(CORNER_LIST)

benches: build/benches/noise.sp

build/benches/noise.sp: $(CONFIG) tunedgatecells/views/noise.py tunedgatecells/views/states.py $(CELLS:%=cells/%.toml) $(CELLS:%=cells/%.cdl) | $(VENV)/.done
	$(PY) -m tunedgatecells.views.noise --output $@

# allcells: every cell four times, placed and routed by OpenROAD-flow-scripts in a fresh run folder
ALLCELLS := build/block/allcells
ALLCELLS_BASE := ihp-sg13g2/allcells/base
# A short TMPDIR for Yosys's abc, which has been seen to hang under a long one with TERM unset;
# KLAYOUT_HOME keeps KLayout from writing to / under an empty HOME.
ALLCELLS_FLOW := TMPDIR=/tmp KLAYOUT_HOME=$(CURDIR)/build/cache/klayout $(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile \
	DESIGN_CONFIG=$(CURDIR)/blocks/allcells/config.mk WORK_HOME=$(CURDIR)/$(ALLCELLS) \
	TUNEDGATECELLS_ROOT=$(CURDIR) ALLCELLS_RTL=$(CURDIR)/$(ALLCELLS)/allcells.v ALLCELLS_CELLS="$(CELLS)"
ROUTER_CHECK := $(PY) -m tunedgatecells.block.router_check \
	--pin-log $(ALLCELLS)/logs/$(ALLCELLS_BASE)/5_1_grt.log --route-log $(ALLCELLS)/logs/$(ALLCELLS_BASE)/5_2_route.log \
	--report $(ALLCELLS)/reports/$(ALLCELLS_BASE)/5_route_drc.rpt --netlist $(ALLCELLS)/results/$(ALLCELLS_BASE)/6_final.v \
	--output $(ALLCELLS)/router.json $(CELLS)

# The flow's output goes to flow.txt; when the flow fails, its last lines and the router check are printed.
allcells: views | $(VENV)/.done
	rm -rf $(ALLCELLS) && mkdir -p $(ALLCELLS) build/cache/klayout
	$(PY) -m tunedgatecells.block.allcells --output $(ALLCELLS)/allcells.v
	start=$$(date +%s); \
	if ! $(ALLCELLS_FLOW) > $(ALLCELLS)/flow.txt 2>&1; then \
	  tail -n 40 $(ALLCELLS)/flow.txt; echo "allcells: the flow failed; see $(ALLCELLS)/flow.txt"; \
	  $(ROUTER_CHECK) || true; exit 1; \
	fi; \
	status=0; $(ROUTER_CHECK) || status=$$?; \
	[ $$status -le 1 ] || exit $$status; \
	commit=$$(git rev-parse --short HEAD); changes=$$(git status --porcelain); \
	run="commit $$commit$${changes:+ with uncommitted changes}, $$(date -u +%F), $$(nproc) cores available"; \
	$(PY) -m tunedgatecells.block.report --def $(ALLCELLS)/results/$(ALLCELLS_BASE)/6_final.def \
	  --metrics $(ALLCELLS)/logs/$(ALLCELLS_BASE)/6_report.json --verdict $(ALLCELLS)/router.json \
	  --run "$$run" --minutes $$(awk "BEGIN {print ($$(date +%s) - $$start) / 60}") --output $(ALLCELLS)/allcells.md; \
	exit $$status

# peakfind: the kit, cells and spread runs side by side on the cores; not part of `make test`
PEAKFIND := build/blocks/peakfind

peakfind: views | $(VENV)/.done
	rm -f $(PEAKFIND)/peakfind.md $(PEAKFIND)/peakfind-cuts.md
	status=0; $(TOOL) block peakfind || status=$$?; \
	mkdir -p doc/blocks && cp $(PEAKFIND)/peakfind.md $(PEAKFIND)/peakfind-cuts.md doc/blocks/; \
	exit $$status

pytest: | $(VENV)/.done
	$(PY) -m pytest -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

test:
	@mkdir -p build && rm -f build/steps.txt
	@$(call timed,setup)
	@$(call timed,library)
	@$(call timed,cells)
	@$(call timed,networks)
	@$(call timed,pins)
	@$(call timed,lclayout)
	@$(call timed,extract)
	@$(call timed,views)
	@$(call timed,benches)
	@$(call timed,allcells)
	@$(call timed,pytest)
	@$(call timed,signoff)

# copy built views to their committed places; never run in CI
accept:
	@if [ -n "$$CI" ]; then echo "accept: not in CI"; exit 2; fi
	mkdir -p views/lef views/verilog views/lib doc/datasheets
	for cell in $(NETWORK_CELLS); do cp build/net/$$cell.cdl cells/; done
	for cell in $(CELLS); do \
	  cp build/layout/$$cell.lef views/lef/; \
	  cp build/views/verilog/$$cell.v views/verilog/; \
	  cp build/views/datasheets/$$cell.md doc/datasheets/; \
	done
	cp build/views/lib/tunedgatecells_*.lib views/lib/
	cp build/benches/noise.sp benches/
	mkdir -p doc/blocks && cp $(ALLCELLS)/allcells.md doc/blocks/
	$(PY) -m tunedgatecells.styles.compare

clean:
	rm -rf build
