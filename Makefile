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

.PHONY: all test tools venv hand sim-short sim datasheet yield benchmark views faults model stim layout gds $(LAYOUT_STEPS) clean

# main job: hand analysis, every rectifier bench over all corners and temperatures, 300-run Monte Carlo,
# layout and sign-off, extracted re-run and the datasheet that shows them all, the planted faults,
# and the Verilog-A model
all: hand views datasheet faults model

# tests: spec loader and freeze, short benches with real ngspice, layout DRC/LVS/ring checks
test: tools venv
	$(PY) -m pytest -v

# tools from Debian where the machine lacks them; the PDK itself must be at $(PDK_ROOT)/$(PDK)
tools:
	@test -d $(PDK_ROOT)/$(PDK)/libs.tech/ngspice || { echo "error: IHP PDK not found at $(PDK_ROOT)/$(PDK)"; exit 1; }
	@missing=""; for t in ngspice magic xschem; do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	if [ -n "$$missing" ]; then echo "installing from Debian:$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	@# OpenVAF is served by neither Debian nor PyPI: it must come with the machine (the chip image has it)
	@command -v openvaf >/dev/null || { echo "error: openvaf not on PATH (needed to compile models/rectifier.va)"; exit 1; }

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	@# KLayout Python for the PDK's DRC/LVS scripts, only where the EDA image does not ship one
	@test -x /opt/eda/bin/python || $(VENV)/bin/pip install -q klayout docopt pandas pyyaml
	touch $@

hand: tools venv
	$(PY) analysis/hand_analysis.py

sim-short: tools venv
	$(PY) -m aver_rect rectifier --temps 27 -j $(JOBS)

sim: tools venv
	$(PY) -m aver_rect rectifier --corners all -j $(JOBS)

# rectifier: every bench over all corners × temperatures, device I-V, 300-run MC, layout + sign-off,
# extracted re-run -> docs/datasheet_rectifier.md; stimulator: corners, 300-run MC ->
# docs/datasheet_stimulator.md; plots in docs/img/ (exit 1 on any FAIL)
datasheet: tools venv
	$(PY) -m aver_rect.datasheet --runs 300 -j $(JOBS)
	$(PY) -m aver_rect.stimulator datasheet --runs 300 -j $(JOBS)

# fixed-seed Monte Carlo, 300 runs: same seeds, same numbers on every run
yield: tools venv
	$(PY) -m aver_rect mc --runs 300 -j $(JOBS)
	$(PY) -m aver_rect.stimulator mc --runs 300 -j $(JOBS)

# every stimulator spec row over all corners and temperatures, beside its limit and the brief's figure
stim: tools venv
	$(PY) -m aver_rect.stimulator --corners all -j $(JOBS)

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
