# ============================================================================
# Makefile    pisfe testbenches, layout, sign-off and tests
# ============================================================================

SIGNOFF ?= signoff
CONFIG  ?= signoff/pisfe.toml
CORNER  ?= tt
VENV    := build/venv

PYTHON_EXE ?= python3
MAGIC      ?= magic
KLAYOUT    ?= klayout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICES    := build/layout
CORE_GDS   := build/gds/pisfe_core.gds
CORE_PNG   := doc/pisfe_core_layout.png

BENCHES := noise pulse recovery baseline loop power startup block_csa block_mirror block_shaper

.PHONY: all signoff test unit lock layout layout-png $(BENCHES)

all: signoff

# ----------------------------------------------------------------------------
# One testbench at one corner, e.g. make pulse CORNER=ss_cold
# ----------------------------------------------------------------------------

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest numpy
	touch $@

unit: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

test: $(VENV)/ready
	PYTHON=$(VENV)/bin/python bash tests/run.sh

# ----------------------------------------------------------------------------
# Core layout: kit devices from Magic, then the klayout.db drawing
# ----------------------------------------------------------------------------

layout:
	rm -rf $(DEVICES) $(CORE_GDS)
	mkdir -p $(DEVICES)
	cd $(DEVICES) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pisfe_devices.tcl > magic.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/pisfe_core.py $(DEVICES) $(CORE_GDS)

layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -r layout/plot_layout.py
