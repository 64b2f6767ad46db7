# aver-rect: every target sets the IHP kit explicitly (the machine default PDK is sky130A).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BLOCK ?= rectifier
BLOCK_GDS := build/layout/$(BLOCK)/$(BLOCK).gds
LAYOUT_STEPS := drc lvs ring checks area extract pex lef png
GDS_ARG = $(if $(GDS),--gds $(GDS))

.PHONY: all test tools venv hand sim-short sim datasheet yield convergence benchmark views faults model layout gds $(LAYOUT_STEPS) clean

# main job: hand analysis, every block's benches over all corners and temperatures, 300-run Monte Carlo,
# layout and sign-off, extracted re-run and the datasheet that shows them all, the planted faults,
# and the Verilog-A model
all: hand views datasheet faults model

# tests: spec loader and freeze, short benches with real ngspice, layout DRC/LVS/ring checks
test: tools venv
	$(PY) -m pytest -v --durations=30

# tools, each checked on its own: installed from Debian where Debian 13 serves it, otherwise named as missing
# (Magic and OpenVAF come with the chip machine image: Debian 13 has no magic package, neither Debian nor PyPI
# an OpenVAF compiler)
DEBIAN_TOOLS := ngspice:ngspice xschem:xschem netgen:netgen-lvs klayout:klayout
IMAGE_TOOLS := magic openvaf
tools:
	@test -d $(PDK_ROOT)/$(PDK)/libs.tech/ngspice || { echo "error: IHP PDK not found at $(PDK_ROOT)/$(PDK)"; exit 1; }
	@updated=""; for pair in $(DEBIAN_TOOLS); do t=$${pair%%:*}; pkg=$${pair##*:}; \
	  command -v $$t >/dev/null && continue; \
	  echo "tools: $$t missing, installing Debian package $$pkg"; \
	  [ -n "$$updated" ] || { apt-get update -qq && updated=1; }; \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$pkg >/dev/null || { echo "error: cannot install $$pkg (for $$t) from Debian"; exit 1; }; \
	  command -v $$t >/dev/null || { echo "error: $$pkg installed but $$t is not on PATH"; exit 1; }; done
	@for t in $(IMAGE_TOOLS); do command -v $$t >/dev/null || { echo "error: $$t not on PATH: Debian 13 and PyPI serve no $$t; it comes with the chip machine image"; exit 1; }; done

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	@# KLayout Python for the PDK's DRC/LVS scripts, only where the EDA image does not ship one
	@test -x /opt/eda/bin/python || $(VENV)/bin/pip install -q klayout docopt pandas pyyaml
	touch $@

hand: tools venv
	$(PY) analysis/hand_analysis.py

# every block is one spec table in spec/ (the one place that lists them): each target below covers them all
sim-short: tools venv
	@for b in $$($(PY) -c "from aver_rect.spec import blocks; print(*blocks())"); do \
	  $(PY) -m aver_rect run --block $$b --corners short -j $(JOBS) || exit 1; done

# every spec row of every block over all its corners and temperatures, beside its limit and the brief's figure
sim: tools venv
	@for b in $$($(PY) -c "from aver_rect.spec import blocks; print(*blocks())"); do \
	  $(PY) -m aver_rect run --block $$b --corners all -j $(JOBS) || exit 1; done

# every block: all corners x temperatures with sweeps, 300-run Monte Carlo, the block's extras, layout sign-off
# and extracted re-run -> docs/datasheet_<block>.md, plots in docs/img/ (exit 1 on any FAIL)
datasheet: tools venv
	$(PY) -m aver_rect datasheet --block all --runs 300 -j $(JOBS)

# fixed-seed Monte Carlo of every block, 300 runs: same seeds, same numbers on every run
yield: tools venv
	$(PY) -m aver_rect mc --block all --runs 300 -j $(JOBS)

# each transient bench's chosen settings against a 5x finer, 3x longer reference: error of every figure, CPU/point
convergence: tools venv
	$(PY) -m aver_rect.convergence --block all -j $(JOBS)

# runner speed: simulations/s, overhead over bare ngspice, -j speed-up (figures quoted in the README)
benchmark: tools venv
	$(PY) scripts/benchmark.py -j $(JOBS)

# planted faults: each must be caught by its own check (spec row, LVS pin/net/device size, DRC rule, ring
# check, R+C-extracted row, stale-GDS rebuild)
faults: tools venv
	$(PY) -m aver_rect.faults -j $(JOBS)

# Verilog-A model: transistor-level grid, fit, compare -> models/rectifier_params.json, docs/model_rectifier.md
model: tools venv
	$(PY) -m aver_rect.model -j $(JOBS)

views: venv
	$(PY) -m aver_rect.views

# layout sign-off of one block (BLOCK=rectifier by default; its generator is layout/$(BLOCK).py):
# every step signs off the block's GDS, which is rebuilt when the generator, aver_rect/magic.py, the cell
# netlist or the PDK's Magic files are newer (the Python step checks this too). GDS=FILE signs off a GDS
# drawn elsewhere: make lvs GDS=other.gds

$(BLOCK_GDS): layout/$(BLOCK).py aver_rect/magic.py $(wildcard cells/$(BLOCK)*.spice) | venv
	$(PY) -m aver_rect.layout build --block $(BLOCK)

gds: tools venv $(BLOCK_GDS)

# all steps: build, DRC, LVS, ring and block checks, area, C-only and R+C extraction, schematic / C / R+C
# re-simulation against every spec row, LEF, PNG (exit 1 on any failure)
layout: tools venv $(if $(GDS),,$(BLOCK_GDS))
	$(PY) -m aver_rect.layout all --block $(BLOCK) $(GDS_ARG) -j $(JOBS)

$(LAYOUT_STEPS): tools venv $(if $(GDS),,$(BLOCK_GDS))
	$(PY) -m aver_rect.layout $@ --block $(BLOCK) $(GDS_ARG)

clean:
	rm -rf build
