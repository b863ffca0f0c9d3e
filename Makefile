# ============================================================================
# Makefile    Builds the logic and the core layout, runs tests
# ============================================================================

BUILD   := build
PYTHON  ?= python3
SETUP   := $(BUILD)/requirements.stamp
COSIM   := $(BUILD)/cosim/piestack_cal_cosim.so
RTL     := rtl/piestack_cal.sv rtl/piestack_cal_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT  := $(BUILD)/layout/piestack_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MERGED  := $(BUILD)/extracted/piestack_core_merged.spice

.PHONY: all setup cosim layout layout-png extract typical test pytest signoff \
        crossings trim-0g5 two-tone power-extracted datasheet-plots results clean

all: cosim layout extract

# ---------------------------------------------------------------- set-up
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

# vlnggen names its library after the first .v argument and works in the
# current folder, so it runs inside the build folder
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module piestack_cal_cosim \
	    $(abspath rtl/piestack_cal_cosim.v) $(abspath rtl/piestack_cal.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f $@

# ---------------------------------------------------------------- core layout
# Magic writes the generator cells beside the GDS, so it runs inside the
# build folder
layout: $(LAYOUT)

$(LAYOUT): layout/piestack_core.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/piestack_core.tcl) < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -f $@

layout-png: doc/piestack_core.png

doc/piestack_core.png: $(LAYOUT) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT) $@

# Magic extracts one device per finger, which doubles the cost of a
# whole-circuit run, so those runs take the extraction with the fingers of
# each device merged back and every wiring capacitance kept
extract: $(MERGED)

$(MERGED): $(LAYOUT) tools/merge_fingers.py
	signoff extract signoff/piestack_core.toml piestack_core > $(BUILD)/extract.log 2>&1 \
	    || { tail -20 $(BUILD)/extract.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/piestack_core.spice $@

# ---------------------------------------------------------------- runs
# Whole circuit at the typical corner, calibrating and mixing at 1.5 GHz
typical: setup all
	signoff sim signoff/piestack.toml mixer --corner tt --at flo=1.5e9

# The project's test command: measurement tests, then every sign-off
# configuration, whole
test: setup all pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The other configurations are short, so they run beside the whole
# circuit's and print their logs after it
MAIN_CONFIG   := signoff/piestack.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: all
	status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	    signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do \
	    cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# ---------------------------------------------------------------- longer sweeps
# Outside CI. Their results, failures too, are kept in doc/crossings.rst.
CROSSINGS := slow_cold,fast_hot_low,slow_passives_fast,fast_passives_slow

# A row missed at a crossing is a result too, so both runs go ahead and the
# target fails after them
crossings: setup all
	status=0; \
	signoff sim benches/crossings/piestack.toml range divider_start offset \
	    --corner $(CROSSINGS) --samples 2 --at flo=1.5e9 --out $(BUILD)/crossings/piestack \
	    || status=1; \
	signoff sim benches/crossings/piestack_core.toml core_tone \
	    --corner $(CROSSINGS) --at flo=1.5e9 --out $(BUILD)/crossings/piestack_core \
	    || status=1; \
	exit $$status

# Trim set at slow_cold with the LO retuned to 0.5 GHz after the search
trim-0g5: setup all
	signoff sim signoff/piestack.toml trim --corner slow_cold --samples 10 \
	    --at flo=0.5e9 --out $(BUILD)/trim-0g5

# Transistor two-tone record at tt on the codes that the model's search
# finds, printed beside the model's IIP3 for the same tones
two-tone: setup all
	signoff sim signoff/piestack.toml two_tone --corner tt --at flo=1.5e9 \
	    --out $(BUILD)/two-tone

# Mixer bench at tt and 1.5 GHz on the core's extraction as drawn, one
# device per finger. The merged netlist of the sign-off runs under-reads the
# supply power against it (README section 6), so the results tables take the
# power row from this run.
power-extracted: setup all
	signoff sim signoff/piestack.toml mixer --corner tt --at flo=1.5e9 \
	    -D core_netlist=piestack_core --out $(BUILD)/power-extracted

# ---------------------------------------------------------------- datasheet
# Curves and results tables from the last sign-off run. The sweep at tt and
# slow_cold and the trim bench at tt are run here, since sign-off runs the
# sweep at fast_hot alone and keeps no calibration trace.
SIGNOFF_RUN := $(BUILD)/signoff/piestack/spec
CORE_RUN    := $(BUILD)/signoff/piestack_core/spec
PLOT_RUNS   := $(BUILD)/datasheet
POINT       := flo_1500000000.0

datasheet-plots: setup all
	signoff sim signoff/piestack.toml sweep --corner tt,slow_cold --at flo=1.5e9 \
	    --out $(PLOT_RUNS)/sweep
	signoff sim signoff/piestack.toml trim --corner tt --samples 0 --at flo=1.5e9 \
	    --out $(PLOT_RUNS)/trim
	$(PYTHON) tools/datasheet_plots.py --values $(SIGNOFF_RUN)/values.csv \
	    --sweep tt=$(PLOT_RUNS)/sweep/spec/sweep/tt_$(POINT) \
	    --sweep slow_cold=$(PLOT_RUNS)/sweep/spec/sweep/slow_cold_$(POINT) \
	    --sweep fast_hot=$(SIGNOFF_RUN)/sweep/fast_hot_$(POINT) \
	    --trim $(PLOT_RUNS)/trim/spec/trim/tt_$(POINT) --out doc/plots

# RUN_NAME names the sign-off run in the tables and POWER_RUN the run of
# make power-extracted that gives the power row, for example
# make results RUN_NAME="the clean-clone sign-off run of commit abc1234" \
#     POWER_RUN="make power-extracted at commit abc1234"
POWER_FOLDER := $(BUILD)/power-extracted/spec

results:
	test -n "$(RUN_NAME)" || { echo "give RUN_NAME"; exit 1; }
	test -n "$(POWER_RUN)" || { echo "give POWER_RUN"; exit 1; }
	$(PYTHON) tools/results_tables.py "$(RUN_NAME)" \
	    --config signoff/piestack.toml --folder $(SIGNOFF_RUN) \
	    --config signoff/piestack_core.toml --folder $(CORE_RUN) \
	    --power $(POWER_FOLDER) --power-run "$(POWER_RUN)"

clean:
	rm -rf $(BUILD)
