# aver-rect: every target sets the IHP kit explicitly (the machine default PDK is sky130A).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all test tools venv hand sim-short sim layout gds drc lvs ring pex area clean

# main job: hand analysis, every rectifier bench over all corners and temperatures, layout and sign-off
all: hand sim layout

# tests: spec loader and freeze, short benches with real ngspice, layout DRC/LVS/ring checks
test: tools venv
	$(PY) -m pytest -v

# tools from Debian where the machine lacks them; the PDK itself must be at $(PDK_ROOT)/$(PDK)
tools:
	@test -d $(PDK_ROOT)/$(PDK)/libs.tech/ngspice || { echo "error: IHP PDK not found at $(PDK_ROOT)/$(PDK)"; exit 1; }
	@missing=""; for t in ngspice magic; do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	if [ -n "$$missing" ]; then echo "installing from Debian:$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi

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

layout: tools venv
	$(PY) -m aver_rect.layout all

gds drc lvs ring pex area: tools venv
	$(PY) -m aver_rect.layout $@

clean:
	rm -rf build
