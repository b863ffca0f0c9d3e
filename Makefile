# ============================================================================
# Makefile    Builds the calibration logic for ngspice and runs tests
# ============================================================================

BUILD   := build
PYTHON  ?= python3
SETUP   := $(BUILD)/requirements.stamp
COSIM   := $(BUILD)/cosim/piestack_cal_cosim.so
RTL     := rtl/piestack_cal.sv rtl/piestack_cal_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cosim typical test pytest signoff crossings trim-0g5 clean

all: cosim

# ---------------------------------------------------------------- set-up
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(BUILD) && touch $@

cosim: $(COSIM)

# vlnggen names its library after the first .v argument and works in the
# current folder, so it runs inside the build folder
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module piestack_cal_cosim \
	    $(abspath rtl/piestack_cal_cosim.v) $(abspath rtl/piestack_cal.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f $@

# ---------------------------------------------------------------- runs
# Whole circuit at the typical corner, calibrating and mixing at 1.5 GHz
typical: setup all
	signoff sim signoff/piestack.toml mixer --corner tt --at flo=1.5e9

# The project's test command: measurement tests, then every sign-off
# configuration, whole
test: setup all pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ---------------------------------------------------------------- longer sweeps
# Outside CI. Their results, failures too, are kept in doc/crossings.rst.
CROSSINGS := slow_cold,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: setup all
	signoff sim benches/crossings/piestack.toml range divider_start offset \
	    --corner $(CROSSINGS) --samples 1 --at flo=1.5e9 --out $(BUILD)/crossings/piestack
	signoff sim benches/crossings/piestack_core.toml core_tone \
	    --corner $(CROSSINGS) --at flo=1.5e9 --out $(BUILD)/crossings/piestack_core

# Trim set at slow_cold with the LO retuned to 0.5 GHz after the search
trim-0g5: setup all
	signoff sim signoff/piestack.toml trim --corner slow_cold --samples 10 \
	    --at flo=0.5e9 --out $(BUILD)/trim-0g5

clean:
	rm -rf $(BUILD)
