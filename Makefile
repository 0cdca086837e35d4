# ----------------------------------------------------------------------
# Makefile: Chelta characterisation, libraries and checks
# ----------------------------------------------------------------------
SHELL       := /bin/bash
PYTHON      ?= .venv/bin/python
CHELTA      := $(PYTHON) -m chelta
SIGNOFF     ?= signoff
CORNER      ?= tt
DESCRIPTION := cells/sky130_fd_sc_hd.toml

# Cells built so far, extracted and plain
CELLS       ?= sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_1
PLAIN_CELLS ?= sky130_fd_sc_hd__dfxtp_1

SOURCES     := $(wildcard chelta/*.py decks/*.sp) $(DESCRIPTION)
LIBRARY     := chelta_sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: venv lib stages check test map gate-energy rewrite signoff report clean
.DELETE_ON_ERROR:

all: lib

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------
# Kit header cache and netlists of record
# ----------------------------------------------------------------------
build/kit/$(CORNER).json: $(DESCRIPTION) chelta/kit.py | .venv/installed
	$(CHELTA) kit --corner $(CORNER)

build/extracted/%.spice: signoff/chelta.toml
	$(SIGNOFF) extract signoff/chelta.toml $*

build/plain/%.spice: $(DESCRIPTION) chelta/kit.py | .venv/installed
	$(CHELTA) plain $*

# ----------------------------------------------------------------------
# Jobs: one target and one ngspice process each
# ----------------------------------------------------------------------
build/jobs.mk: build/kit/$(CORNER).json $(SOURCES) Makefile
	@mkdir -p build
	@{ for variant in extracted plain; do \
	    if [ $$variant = extracted ]; then list="$(CELLS)"; else list="$(PLAIN_CELLS)"; fi; \
	    for cell in $$list; do \
	      short=$${cell#*__}; \
	      jobs=$$($(CHELTA) jobs --corner $(CORNER) $$cell) || exit 1; \
	      results=""; \
	      for job in $$jobs; do \
	        result=build/run/$(CORNER)/$$variant/$$short/$$job/result.json; \
	        results="$$results $$result"; \
	        echo "$$result: build/$$variant/$$cell.spice build/kit/$(CORNER).json \$$(SOURCES)"; \
	        echo "	\$$(CHELTA) run --corner $(CORNER) --variant $$variant $$cell $$job > /dev/null"; \
	      done; \
	      if [ $$variant = extracted ]; then out=build/cells/$(CORNER)/$$cell.lib; \
	      else out=build/plain/cells/$(CORNER)/$$cell.lib; fi; \
	      echo "$$out:$$results"; \
	      echo "	\$$(CHELTA) write --corner $(CORNER) --variant $$variant $$cell > /dev/null"; \
	      echo "$${variant}_cells += $$out"; \
	    done; \
	  done; \
	  stages=$$($(CHELTA) stages $(CELLS)) || exit 1; \
	  for entry in $$stages; do \
	    cell=$${entry%%:*}; rest=$${entry#*:}; output=$${rest%%:*}; variant=$${rest#*:}; \
	    for job in levels rise fall; do \
	      result=build/run/$(CORNER)/stage/$${cell#*__}_$$output/$$job/result.json; \
	      echo "$$result: build/$$variant/$$cell.spice build/kit/$(CORNER).json \$$(SOURCES)"; \
	      echo "	\$$(CHELTA) stage --corner $(CORNER) --variant $$variant $$cell $$output $$job > /dev/null"; \
	      echo "stage_results += $$result"; \
	    done; \
	  done; } > $@.tmp && mv $@.tmp $@

ifneq ($(MAKECMDGOALS),venv)
ifneq ($(MAKECMDGOALS),clean)
-include build/jobs.mk
endif
endif

# ----------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------
build/lib/$(CORNER)/$(LIBRARY): $(extracted_cells)
	$(CHELTA) merge $@ $^ > /dev/null

build/plain/lib/$(CORNER)/$(LIBRARY): $(plain_cells)
	$(CHELTA) merge $@ $^ > /dev/null

lib: build/lib/$(CORNER)/$(LIBRARY) build/plain/lib/$(CORNER)/$(LIBRARY)

# Output stages of the energy method: inv_1 and each output of the cells
stages: $(stage_results)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test: | .venv/installed
	$(PYTHON) -m pytest -q

map: build/lib/$(CORNER)/$(LIBRARY)
	$(PYTHON) -m chelta.checks.mapping $< designs/shift_register.v

# One gate process per cell, so that make spreads the cells over the cores
gate-energy: $(patsubst %,gate-energy-%,$(CELLS))

gate-energy-%: build/lib/$(CORNER)/$(LIBRARY)
	$(CHELTA) check energy --corner $(CORNER) $*

# Liberty again from the stored measurements, without running any job
rewrite:
	for cell in $(CELLS); do \
	  $(CHELTA) write --corner $(CORNER) --variant extracted $$cell > /dev/null || exit 1; \
	done
	$(CHELTA) merge build/lib/$(CORNER)/$(LIBRARY) \
	  $(patsubst %,build/cells/$(CORNER)/%.lib,$(CELLS)) > /dev/null

signoff: lib
	$(SIGNOFF) run signoff/chelta.toml
	$(SIGNOFF) run signoff/chelta-plain.toml

build/run/$(CORNER)/inverter/result.json: build/kit/$(CORNER).json $(SOURCES)
	$(CHELTA) inverter --corner $(CORNER) > /dev/null

# The committed report is a copy of build/reports/ from a clean run
report: build/run/$(CORNER)/inverter/result.json stages
	$(PYTHON) -m chelta.kitpower --corner $(CORNER) --cell sky130_fd_sc_hd__dfxtp_1 \
	  --out build/reports/kit_power_$(CORNER).md
	$(PYTHON) -m chelta.energyreport --corner $(CORNER) --cell sky130_fd_sc_hd__dfxtp_1 \
	  --cells $(CELLS) --out build/reports/energy_$(CORNER).md
	$(PYTHON) -m chelta.report --corner $(CORNER) --out build/reports/$(CORNER).md

check: lib stages
	$(MAKE) test
	$(MAKE) map
	$(MAKE) -j$(words $(CELLS)) gate-energy
	$(MAKE) signoff
	$(MAKE) report

clean:
	rm -rf build
