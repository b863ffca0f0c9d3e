# ============================================================================
# Makefile    Builds the calibration logic for ngspice and runs tests
# ============================================================================

BUILD   := build
COSIM   := $(BUILD)/cosim/piestack_cal_cosim.so
RTL     := rtl/piestack_cal.sv rtl/piestack_cal_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT  := $(BUILD)/layout/piestack_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim layout layout-png test pytest signoff clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names its library after the first .v argument and works in the
# current folder, so it runs inside the build folder
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module piestack_cal_cosim \
	    $(abspath rtl/piestack_cal_cosim.v) $(abspath rtl/piestack_cal.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f $@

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

# The project's test command: measurement tests, then every sign-off
# configuration, whole
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
