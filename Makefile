# ---------------------------------------------------------------------------
# Makefile                     Leycal build, simulation and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/leycal.toml
BUILD    := build
CORNER   ?= tt
PATIENCE ?= 80

# The design targets run through a configuration that multiplies every
# time-out by PATIENCE, so a loaded machine never cuts a run by hand.
SIM_CONFIG := $(BUILD)/sim.toml

# The corner crossings run outside CI through their own configuration.
CROSSINGS_CORNERS := tb/crossings.toml
CROSSINGS_CONFIG  := $(BUILD)/crossings.toml
CROSSINGS_JOBS    ?= 2

RTL       := rtl/leycal_ctrl.sv
COSIM_VVP := $(BUILD)/rtl/leycal_ctrl_cosim.vvp
LOGIC_VVP := $(BUILD)/rtl/leycal_ctrl_tb.vvp

# Drawn leaves of the CSA core, written by their KLayout scripts
PYTHON_EXE ?= /opt/eda/bin/python3
LEAVES     := csa_ota csa_fb decc_sw
GDS        := $(LEAVES:%=$(BUILD)/gds/%.gds)

.PHONY: all setup rtl layout layout-png sim-config sim bench model-fault trim-negative trim-beyond crossings logic-bench test check clean

all: rtl

# ------------------------------------------------------------------ set-up

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------ logic

rtl: $(COSIM_VVP)

$(COSIM_VVP): $(RTL) tb/leycal_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(LOGIC_VVP): $(RTL) tb/logic/leycal_ctrl_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Prints failures and unknown_outputs; a crash or a missing line fails
logic-bench: $(LOGIC_VVP)
	vvp -n $(LOGIC_VVP) > $(BUILD)/rtl/logic.log
	grep -E '^[a-z_]+ = ' $(BUILD)/rtl/logic.log
	grep -q '^failures = ' $(BUILD)/rtl/logic.log
	grep -q '^unknown_outputs = ' $(BUILD)/rtl/logic.log

# ------------------------------------------------------------------ layout

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py $@

# Pictures for doc/, rewritten from the GDS just built
layout-png: layout
	for leaf in $(LEAVES); do \
		$(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'layout'); import kit; kit.png('$(BUILD)/gds/'+sys.argv[1]+'.gds', 'doc/layout_'+sys.argv[1]+'.png')" $$leaf || exit 1; \
	done

# ------------------------------------------------------------------ simulation

sim-config:
	mkdir -p $(BUILD)
	printf 'include  = "$(CONFIG)"\npatience = $(PATIENCE)\n' > $(SIM_CONFIG)

# Whole channel at one corner, printing its figures
sim: setup rtl sim-config
	$(SIGNOFF) sim $(SIM_CONFIG) chain --corner $(CORNER)

# One bench at one corner: make bench BENCH=settle CORNER=ss_hot
bench: setup rtl sim-config
	$(SIGNOFF) sim $(SIM_CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The model bench on a copy of the tracked tree with the planted string
# fault applied, to show the model's figures that the fault moves
FAULT_COPY  := $(BUILD)/model_fault
MODEL_FAULT := tests/faults/decc_dac_unit_half_width.patch

model-fault: setup
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	patch -d $(FAULT_COPY) -p1 < $(MODEL_FAULT)
	$(MAKE) -C $(FAULT_COPY) rtl layout sim-config
	cd $(FAULT_COPY) && $(SIGNOFF) sim $(SIM_CONFIG) model --corner $(CORNER) --samples 0

# The whole channel at -20 fF and at +150 fF, beyond the DECC's range
trim-negative: setup rtl sim-config
	$(SIGNOFF) sim $(SIM_CONFIG) chain --corner $(CORNER) --samples 0 --at cmis=-20f

trim-beyond: setup rtl sim-config
	$(SIGNOFF) sim $(SIM_CONFIG) chain --corner $(CORNER) --samples 0 --at cmis=150f

# Short benches at the corner crossings, CROSSINGS_JOBS ngspice runs at once
crossings: setup
	mkdir -p $(BUILD)
	printf 'include  = ["$(CONFIG)", "$(CROSSINGS_CORNERS)"]\npatience = $(PATIENCE)\n' > $(CROSSINGS_CONFIG)
	$(SIGNOFF) validate $(CROSSINGS_CONFIG)
	$(PYTHON) -m leycal.crossings $(CROSSINGS_CONFIG) --corners $(CROSSINGS_CORNERS) --jobs $(CROSSINGS_JOBS)

# ------------------------------------------------------------------ checks

test: setup
	$(PYTHON) -m pytest -q tests

# Each drawn leaf is judged in its own configuration first, in seconds, and
# the channel last. The verdict is signoff's last line of each run; only
# SIGNOFF PASS is signed off. Every configuration runs even after a failure.
LEAF_CONFIGS := $(LEAVES:%=signoff/%.toml)

check: test rtl layout
	@echo "---- signoff/pending"
	@cat signoff/pending
	@status=0; \
	for config in $(LEAF_CONFIGS) $(CONFIG); do \
		echo "---- signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
