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
EXTRACTED  := build/extracted/pisfe_core.spice
MERGED     := build/extracted/pisfe_core_merged.spice

BENCHES := noise noise_pixel pulse recovery baseline loop power startup block_csa block_mirror block_shaper \
           disc disc_margin disc_range disc_drag disc_hits disc_step pixel_startup pixel_power psrr psrr_split

CROSS_CONFIG  := benches/crossings.toml
CROSS_DIR     := build/crossings
CROSS_CORNERS := ss_lowrc_cold ff_highrc_hot sf_cold sf_hot fs_cold fs_hot
CROSS_RUNS    := crossings-block_csa crossings-block_mirror crossings-block_shaper

.PHONY: all signoff test unit lock layout layout-png extracted crossings $(BENCHES) $(CROSS_RUNS)

all: signoff

# ----------------------------------------------------------------------------
# One testbench at one corner, e.g. make pulse CORNER=ss_cold
# ----------------------------------------------------------------------------

$(BENCHES): $(MERGED)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Block testbenches at the crossed corners, outside sign-off
# ----------------------------------------------------------------------------

crossings: $(CROSS_RUNS)

# signoff sim empties one run folder per testbench, so the corners of a
# testbench run one after another. Up to three testbenches may run at once.
# The summary line of signoff sim shortens long lists, so the figures are
# read from the ngspice log.
$(CROSS_RUNS): crossings-%:
	mkdir -p $(CROSS_DIR)/$*
	status=0; \
	for corner in $(CROSS_CORNERS); do \
	  run=$(CROSS_DIR)/$*/$$corner; \
	  rm -rf $$run; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $* --corner $$corner > $(CROSS_DIR)/$*.$$corner.log 2>&1 || status=1; \
	  cp -r build/signoff/crossings.sim.$*/spec/$*/$$corner $$run || status=1; \
	  grep -E '^[A-Za-z0-9_]+ = [^ ]+$$' $$run/run.log > $(CROSS_DIR)/$*.$$corner.txt || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# the drawn core first, then the channel on its extraction
signoff: $(MERGED)
	$(SIGNOFF) run signoff/pisfe_core.toml
	$(SIGNOFF) run signoff/pisfe.toml

lock:
	$(SIGNOFF) lock

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest numpy
	touch $@

unit: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# the layout is rebuilt from its script first, so the runs never read a stale GDS
test: $(VENV)/ready
	$(MAKE) layout
	$(MAKE) extracted
	PYTHON=$(VENV)/bin/python bash tests/run.sh

# ----------------------------------------------------------------------------
# Core layout: kit devices from Magic, then the klayout.db drawing
# ----------------------------------------------------------------------------

$(CORE_GDS): layout/pisfe_core.py layout/pisfe_devices.tcl
	rm -rf $(DEVICES) $(CORE_GDS)
	mkdir -p $(DEVICES)
	$(PYTHON_EXE) layout/pisfe_core.py --cells $(DEVICES)/cells.txt
	cd $(DEVICES) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pisfe_devices.tcl > magic.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/pisfe_core.py $(DEVICES) $(CORE_GDS)

layout:
	rm -f $(CORE_GDS)
	$(MAKE) $(CORE_GDS)

# the channel runs on Magic's extraction with each transistor's fingers merged
$(MERGED): $(CORE_GDS) cells/pisfe_csa.spice cells/pisfe_feedback.spice cells/pisfe_fbmirror.spice cells/pisfe_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/pisfe_core.toml pisfe_core
	python3 layout/merge_fingers.py $(EXTRACTED) $@

extracted: $(MERGED)

layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -r layout/plot_layout.py

# ----------------------------------------------------------------------------
# Channel model testbench
# ----------------------------------------------------------------------------

VERILATOR  ?= verilator
MODEL_SV   := model/pisfe_params.sv model/pisfe_channel.sv model/pisfe_disc.sv model/pisfe_pixel.sv \
              model/pisfe_drive.sv
MODEL_TEST := build/model-test

.PHONY: model-test

model-test:
	rm -rf $(MODEL_TEST)
	mkdir -p $(MODEL_TEST)
	$(VERILATOR) --binary --timing -Wall -j 2 -Mdir $(MODEL_TEST) --top-module tb_pisfe_channel \
	  $(MODEL_SV) model/tb_pisfe_channel.sv \
	  > $(MODEL_TEST)/verilator.log 2>&1 || { tail -n 40 $(MODEL_TEST)/verilator.log; exit 1; }
	$(MODEL_TEST)/Vtb_pisfe_channel +pisfe_params=tests/cases/model_params_known.txt \
	  +pisfe_disc_params=tests/cases/disc_params_known.txt

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

PLOT_OPTIONS ?=

.PHONY: plots

# matplotlib serves the figures only, so it is kept out of $(VENV)/ready
$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/python -m pip install --quiet matplotlib
	touch $@

plots: $(VENV)/plots-ready
	$(VENV)/bin/python doc/plots.py $(PLOT_OPTIONS)

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

RECORDS       := linearity leakage pileup tail
RECORDS_DIR   := build/records
RECORDS_FIT   := build/signoff/pisfe.sim.model/spec/model/tt
RECORDS_MODEL := $(RECORDS_DIR)/model_obj/Vpisfe_drive

.PHONY: records records-inputs $(addprefix records-,$(RECORDS))

# parameters, model includes and cells of the model testbench at tt
records-inputs: $(MERGED)
	$(SIGNOFF) sim signoff/pisfe.toml model --corner tt
	mkdir -p $(RECORDS_DIR)
	cp $(RECORDS_FIT)/model_params.txt $(RECORDS_FIT)/header.spice $(RECORDS_FIT)/cells.spice $(RECORDS_DIR)/

$(RECORDS_MODEL): $(MODEL_SV)
	rm -rf $(RECORDS_DIR)/model_obj
	mkdir -p $(RECORDS_DIR)
	$(VERILATOR) --binary --timing -Wall -j 1 -Mdir $(RECORDS_DIR)/model_obj --top-module pisfe_drive \
	  $^ > $(RECORDS_DIR)/verilator.log 2>&1 \
	  || { tail -n 40 $(RECORDS_DIR)/verilator.log; exit 1; }

# every record rewrites its own section of doc/model_records.md
records: records-inputs $(RECORDS_MODEL)
	python3 model/records.py $(RECORDS)

$(addprefix records-,$(RECORDS)): records-%: records-inputs $(RECORDS_MODEL)
	python3 model/records.py $*

# ----------------------------------------------------------------------------
# Noise records at tt
# ----------------------------------------------------------------------------

.PHONY: enc-cdet noise-hits

# each runs its cases one after another into doc/enc_cdet.md or doc/noise_hits.md
enc-cdet noise-hits: $(MERGED)
	SIGNOFF=$(SIGNOFF) python3 benches/noise_records.py $@
