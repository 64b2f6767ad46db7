# aver-rect: every target sets the IHP kit explicitly (the machine default PDK is sky130A).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all test tools venv hand sim-short sim datasheet yield benchmark views faults model stim layout gds drc lvs ring pex area clean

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

# planted faults: each must be caught by its own check (spec row, LVS net, DRC rule, ring check)
faults: tools venv
	$(PY) -m aver_rect.faults -j $(JOBS)

# Verilog-A model: transistor-level grid, fit, compare -> models/rectifier_params.json, docs/model_rectifier.md
model: tools venv
	$(PY) -m aver_rect.model -j $(JOBS)

views: venv
	$(PY) -m aver_rect.views

layout: tools venv
	$(PY) -m aver_rect.layout all

gds drc lvs ring pex area: tools venv
	$(PY) -m aver_rect.layout $@

clean:
	rm -rf build
