# ----------------------------------------------------------------------
# Makefile: Chelta characterisation, libraries and checks
# ----------------------------------------------------------------------
SHELL       := /bin/bash
PYTHON      ?= .venv/bin/python
CHELTA      := $(PYTHON) -m chelta
SIGNOFF     ?= signoff
CORNER      ?= tt
DESCRIPTION := cells/sky130_fd_sc_hd.toml

# The CI sample and the whole cell set, extracted, and the plain cells
SAMPLE      := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_1
ALL_CELLS   := $(SAMPLE) sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__edfxtp_1 \
               sky130_fd_sc_hd__dlxtp_1
PLAIN_CELLS ?= sky130_fd_sc_hd__dfxtp_1

# A job is run again when the code that renders, runs or reduces it moves,
# or its own cell's description (build/desc/CELL.json). The constraint
# searches add their own code, so a change to it leaves the energy jobs be,
# and the refinement jobs add the midpoint rule and its bound. The gates,
# reports, the kit comparison and the fits read results and rerun nothing.
SOURCES     := $(addprefix chelta/,cli.py jobs.py measure.py spice.py devices.py cells.py \
                 kit.py stage.py refinement.py) \
               $(filter-out decks/constraint.sp,$(wildcard decks/*.sp))
GRID_SOURCES   := $(SOURCES) $(addprefix chelta/,constraints.py search.py) decks/constraint.sp
REFINE_SOURCES := $(GRID_SOURCES) checks/limits.toml
LIBRARY     := chelta_sky130_fd_sc_hd__tt_025C_1v80.lib

# Every core that nproc counts (taskset narrows it) unless -j is given
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif

.PHONY: venv lib stages stages-full constraints grids check characterise test map gates timing \
        gate-energy gate-energy-full gate-constraints gate-constraints-full gate-points rewrite \
        signoff signoff-full report clean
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

# A fresh extraction replaces the netlist of record only when it differs, so
# an edit elsewhere in signoff/chelta.toml (a fault entry) reruns no job
build/extracted/%.spice: signoff/chelta.toml
	$(SIGNOFF) extract signoff/chelta.toml $* --to build/extract/$*
	@mkdir -p $(@D)
	cmp -s build/extract/$*/$*.spice $@ || cp build/extract/$*/$*.spice $@

build/plain/%.spice: $(DESCRIPTION) chelta/kit.py | .venv/installed
	$(CHELTA) plain $*

# Rewritten only when the cell's own entry or recorded grid changes
build/desc/%.json: $(DESCRIPTION) cells/constraint_grids.toml $(SOURCES) | .venv/installed
	$(CHELTA) describe $* > /dev/null

# ----------------------------------------------------------------------
# Jobs: one target and one ngspice process each
# ----------------------------------------------------------------------
build/jobs.mk: build/kit/$(CORNER).json $(REFINE_SOURCES) $(DESCRIPTION) cells/excluded.toml Makefile
	@mkdir -p build
	@{ for variant in extracted plain; do \
	    if [ $$variant = extracted ]; then list="$(ALL_CELLS)"; else list="$(PLAIN_CELLS)"; fi; \
	    for cell in $$list; do \
	      short=$${cell#*__}; \
	      jobs=$$($(CHELTA) jobs --corner $(CORNER) --variant $$variant $$cell) || exit 1; \
	      results=""; \
	      for job in $$jobs; do \
	        result=build/run/$(CORNER)/$$variant/$$short/$$job/result.json; \
	        results="$$results $$result"; \
	        echo "$$result: build/$$variant/$$cell.spice build/kit/$(CORNER).json build/desc/$$cell.json \$$(SOURCES)"; \
	        echo "	\$$(CHELTA) run --corner $(CORNER) --variant $$variant $$cell $$job > /dev/null"; \
	      done; \
	      if [ $$variant = extracted ]; then out=build/cells/$(CORNER)/$$cell.lib; \
	      else out=build/plain/cells/$(CORNER)/$$cell.lib; fi; \
	      echo "$$out:$$results build/desc/$$cell.json chelta/liberty.py cells/excluded.toml"; \
	      echo "	\$$(CHELTA) write --corner $(CORNER) --variant $$variant $$cell > /dev/null"; \
	      if [ $$variant = extracted ]; then \
	        echo "build/sample/$(CORNER)/$$cell.lib:$$results build/desc/$$cell.json chelta/liberty.py cells/excluded.toml"; \
	        echo "	\$$(CHELTA) write --corner $(CORNER) --variant $$variant --no-constraints --out \$$@ $$cell > /dev/null"; \
	      fi; \
	    done; \
	  done; \
	  for cell in $(ALL_CELLS); do \
	    short=$${cell#*__}; \
	    for job in $$($(CHELTA) jobs --corner $(CORNER) --constraints $$cell); do \
	      result=build/run/$(CORNER)/extracted/$$short/$$job/result.json; \
	      echo "$$result: build/extracted/$$cell.spice build/kit/$(CORNER).json build/desc/$$cell.json \$$(GRID_SOURCES)"; \
	      echo "	\$$(CHELTA) run --corner $(CORNER) --variant extracted $$cell $$job > /dev/null"; \
	      echo "constraint_grid_$$cell += $$result"; \
	    done; \
	    for job in $$($(CHELTA) jobs --corner $(CORNER) --refine $$cell); do \
	      result=build/run/$(CORNER)/extracted/$$short/$$job/result.json; \
	      grid=build/run/$(CORNER)/extracted/$$short/constraint_$${job#refine_}/result.json; \
	      echo "$$result: $$grid build/extracted/$$cell.spice build/kit/$(CORNER).json build/desc/$$cell.json \$$(REFINE_SOURCES)"; \
	      echo "	\$$(CHELTA) run --corner $(CORNER) --variant extracted $$cell $$job > /dev/null"; \
	      echo "constraint_refine_$$cell += $$result"; \
	    done; \
	    for job in $$($(CHELTA) jobs --corner $(CORNER) --written $$cell); do \
	      echo "build/cells/$(CORNER)/$$cell.lib: build/run/$(CORNER)/extracted/$$short/$$job/result.json"; \
	    done; \
	  done; \
	  stages=$$($(CHELTA) stages $(ALL_CELLS)) || exit 1; \
	  for entry in $$stages; do \
	    cell=$${entry%%:*}; rest=$${entry#*:}; output=$${rest%%:*}; variant=$${rest#*:}; \
	    for job in levels rise fall; do \
	      result=build/run/$(CORNER)/stage/$${cell#*__}_$$output/$$job/result.json; \
	      echo "$$result: build/$$variant/$$cell.spice build/kit/$(CORNER).json build/desc/$$cell.json \$$(SOURCES)"; \
	      echo "	\$$(CHELTA) stage --corner $(CORNER) --variant $$variant $$cell $$output $$job > /dev/null"; \
	      echo "stages_$$cell += $$result"; \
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
# The sample's library is the one that CI builds and signs off, the full
# one holds every cell of the set
# The sample's library carries the constraint groups of CONSTRAINT_SAMPLE
# only, because a refined grid costs several CPU-minutes a table
CONSTRAINED       := $(ALL_CELLS)
CONSTRAINT_SAMPLE := sky130_fd_sc_hd__dlclkp_1
SAMPLE_FILES      := $(foreach cell,$(SAMPLE),$(if $(filter $(cell),$(CONSTRAINT_SAMPLE)),\
                       build/cells/$(CORNER)/$(cell).lib,build/sample/$(CORNER)/$(cell).lib))
SAMPLE_LIB  := build/lib/$(CORNER)/$(LIBRARY)
FULL_LIB    := build/full/lib/$(CORNER)/$(LIBRARY)
PLAIN_LIB   := build/plain/lib/$(CORNER)/$(LIBRARY)
COMMITTED   := $(wildcard lib/$(CORNER)/*.lib)
COMMIT_LIB  := build/committed/lib/$(CORNER)/$(LIBRARY)

$(SAMPLE_LIB): $(SAMPLE_FILES)
	$(CHELTA) merge $@ $^ > /dev/null

$(FULL_LIB): $(patsubst %,build/cells/$(CORNER)/%.lib,$(ALL_CELLS))
	$(CHELTA) merge $@ $^ > /dev/null

$(PLAIN_LIB): $(patsubst %,build/plain/cells/$(CORNER)/%.lib,$(PLAIN_CELLS))
	$(CHELTA) merge $@ $^ > /dev/null

lib: $(FULL_LIB) $(SAMPLE_LIB) $(PLAIN_LIB)

# The committed files, merged so that CI signs off every one of them
$(COMMIT_LIB): $(COMMITTED)
	$(CHELTA) merge $@ $^ > /dev/null

# Constraints by bisection. A cell's library needs the grid jobs of the
# edges that it carries, and CI searches every grid of its constraint sample.
# The refinement jobs apply the midpoint rule to each grid of the cells that
# cells/constraint_grids.toml names (REFINED), and make grids records the
# slews they added there, which the grid jobs start from. The other cells'
# tables are searched on the kit's index and left out of the library as
# listed items (cells/excluded.toml), and make signoff-full gates them all.
REFINED := $(shell sed -n 's/^cells *= *\[\(.*\)\]$$/\1/p' cells/constraint_grids.toml | tr -d '",')
ifeq ($(strip $(REFINED)),)
$(error cells/constraint_grids.toml names no refined cell)
endif

$(foreach cell,$(CONSTRAINT_SAMPLE),$(eval \
  build/cells/$(CORNER)/$(cell).lib: $(constraint_grid_$(cell))))

constraints: $(foreach cell,$(CONSTRAINED),$(constraint_grid_$(cell))) \
             $(foreach cell,$(REFINED),$(constraint_refine_$(cell)))
	$(CHELTA) grids --check --corner $(CORNER) $(REFINED)
	$(PYTHON) -m chelta.constraintreport --corner $(CORNER) --cells $(CONSTRAINED) \
	  --refined $(REFINED) --out build/reports/constraints_$(CORNER).md

grids: $(foreach cell,$(REFINED),$(constraint_refine_$(cell)))
	$(CHELTA) grids --corner $(CORNER) $(REFINED)

# The constraint tables of one pin pair alone, written from their grid jobs
# and no other job of the cell (build/tables/CORNER/CELL/PIN-RELATED.lib).
# They hold nothing but constraint groups, for chelta check constraints.
table_cell = $(patsubst %/,%,$(dir $(1)))
table_jobs = $(foreach job,$(constraint_grid_$(call table_cell,$(1))),\
               $(if $(findstring /constraint_$(subst -,_,$(notdir $(1)))_,$(job)),$(job)))

.SECONDEXPANSION:
build/tables/$(CORNER)/%.lib: $$(call table_jobs,$$*) build/desc/$$(call table_cell,$$*).json \
  chelta/liberty.py cells/excluded.toml
	$(CHELTA) write --corner $(CORNER) --table $(notdir $*) --out $@ $(call table_cell,$*) > /dev/null

# dlclkp_1's GATE tables, which the clock-nMOS fault builds again alone.
# The unpatched build must hold them too, because the fault's command
# must pass there.
FAULT_TABLES := build/tables/$(CORNER)/sky130_fd_sc_hd__dlclkp_1/GATE-CLK.lib

# Output stages of the energy method: inv_1 and each output of the cells
INVERTER    := sky130_fd_sc_hd__inv_1
stages: $(foreach cell,$(INVERTER) $(SAMPLE),$(stages_$(cell)))
stages-full: $(foreach cell,$(INVERTER) $(ALL_CELLS),$(stages_$(cell)))

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test: | .venv/installed
	$(PYTHON) -m pytest -q

map: $(SAMPLE_LIB)
	$(PYTHON) -m chelta.checks.mapping $< designs/shift_register.v

# One gate process per cell, so that make spreads the cells over the cores
gate-energy: $(patsubst %,gate-energy-%,$(SAMPLE))

gate-energy-full: $(patsubst %,gate-energy-full-%,$(ALL_CELLS))

gate-energy-full-%: $(FULL_LIB)
	$(CHELTA) check energy --corner $(CORNER) --library $(FULL_LIB) $*

gate-energy-%: $(SAMPLE_LIB)
	$(CHELTA) check energy --corner $(CORNER) $*

gate-constraints: $(patsubst %,gate-constraints-%,$(CONSTRAINT_SAMPLE))

gate-constraints-full: $(patsubst %,gate-constraints-full-%,$(CONSTRAINED))

gate-constraints-full-%: $(FULL_LIB) constraints
	$(CHELTA) check constraints --corner $(CORNER) --library $(FULL_LIB) $*

gate-constraints-%: $(SAMPLE_LIB)
	$(CHELTA) check constraints --corner $(CORNER) $*

# The fixed points of checks/limits.toml on the committed per-cell files
gate-points: $(COMMIT_LIB)
	$(CHELTA) check constraints --corner $(CORNER) --points --library $(COMMIT_LIB) $(ALL_CELLS)


# Liberty again from the stored measurements, without running any job
rewrite:
	for cell in $(CONSTRAINT_SAMPLE); do \
	  $(CHELTA) write --corner $(CORNER) --variant extracted $$cell > /dev/null || exit 1; \
	done
	for cell in $(filter-out $(CONSTRAINT_SAMPLE),$(SAMPLE)); do \
	  $(CHELTA) write --corner $(CORNER) --variant extracted --no-constraints \
	    --out build/sample/$(CORNER)/$$cell.lib $$cell > /dev/null || exit 1; \
	done
	$(CHELTA) merge $(SAMPLE_LIB) $(SAMPLE_FILES) > /dev/null

signoff: $(SAMPLE_LIB) $(PLAIN_LIB) $(COMMIT_LIB) $(FAULT_TABLES)
	$(SIGNOFF) run signoff/chelta.toml
	$(SIGNOFF) run signoff/chelta-plain.toml
	$(SIGNOFF) run signoff/chelta-committed.toml

# Every cell of the set, before a release and at every review
signoff-full: $(FULL_LIB) stages-full constraints
	$(MAKE) gate-energy-full gate-constraints-full
	$(SIGNOFF) run signoff/chelta-full.toml

build/run/$(CORNER)/inverter/result.json: build/kit/$(CORNER).json \
  build/desc/$(INVERTER).json $(SOURCES)
	$(CHELTA) inverter --corner $(CORNER) > /dev/null

# The committed report is a copy of build/reports/ from a clean run
# CI reports on the sample. The committed copy comes from `make signoff-full
# report REPORT_CELLS="$(ALL_CELLS)" REPORT_BASE=REV` on a clean build.
REPORT_CELLS ?= $(SAMPLE)

# Section 11 of the report compares the build's per-cell Liberty with the
# committed lib/$(CORNER)/*.lib of revision REPORT_BASE, which must be in the
# clone. CI gives none, because a shallow clone would not hold it.
REPORT_BASE  ?=

report: build/run/$(CORNER)/inverter/result.json $(foreach cell,$(INVERTER) $(REPORT_CELLS),$(stages_$(cell)))
	$(PYTHON) -m chelta.kitpower --corner $(CORNER) --cells $(REPORT_CELLS) \
	  --out build/reports/kit_power_$(CORNER).md
	$(PYTHON) -m chelta.energyreport --corner $(CORNER) --cell sky130_fd_sc_hd__dfxtp_1 \
	  --cells $(REPORT_CELLS) --out build/reports/energy_$(CORNER).md
	$(PYTHON) -m chelta.report --corner $(CORNER) $(if $(REPORT_BASE),--base $(REPORT_BASE)) \
	  --out build/reports/$(CORNER).md

# CPU time of every job under build/run, by target class and cell
timing:
	$(PYTHON) -m chelta.timing --corner $(CORNER) --out build/reports/timing_$(CORNER).md

# CI: the sample's library and every gate on it. Each step is a make of its
# own, so that its wall time can be printed and kept for .ci/run.
CHECK_STEPS := characterise test map gates timing signoff report
CHECK_TIMES := build/reports/check_steps.txt

characterise: $(SAMPLE_LIB) $(PLAIN_LIB) stages

gates:
	$(MAKE) -j$(words $(SAMPLE)) gate-energy gate-constraints gate-points

check:
	@mkdir -p $(dir $(CHECK_TIMES)) && : > $(CHECK_TIMES) && \
	for step in $(CHECK_STEPS); do \
	  begin=$$(date +%s); \
	  $(MAKE) $$step || exit 1; \
	  seconds=$$(( $$(date +%s) - begin )); \
	  echo "check: $$step took $$seconds s"; \
	  echo "$$step $$seconds" >> $(CHECK_TIMES); \
	done

clean:
	rm -rf build
