# ---------------------------------------------------------------------------
# Makefile                     Leycal build, simulation and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/leycal.toml
BUILD   := build
CORNER  ?= tt

RTL       := rtl/leycal_ctrl.sv
COSIM_VVP := $(BUILD)/rtl/leycal_ctrl_cosim.vvp
LOGIC_VVP := $(BUILD)/rtl/leycal_ctrl_tb.vvp

.PHONY: all setup rtl sim bench trim-negative logic-bench test check clean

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

# ------------------------------------------------------------------ simulation

# Whole channel at one corner, printing its figures
sim: setup rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

# One bench at one corner: make bench BENCH=settle CORNER=ss_hot
bench: setup rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The trim search at -20 fF, kept out of CI for its run time
trim-negative: setup rtl
	LEYCAL_TRIM_MISMATCH_FF=-20 $(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

# ------------------------------------------------------------------ checks

test: setup
	$(PYTHON) -m pytest -q tests

# The verdict is signoff's last line; only SIGNOFF PASS is signed off
check: test rtl
	@echo "---- signoff/pending"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
