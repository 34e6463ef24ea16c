PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL_OUT := build/rtl
COSIM := $(RTL_OUT)/odec_cal_cosim.so
RTL := rtl/odec_cal_cosim.sv rtl/odec_cal.sv
NGSPICE_SRC := $(realpath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
STIMULI := $(addprefix benches/stim_,$(addsuffix .inc,convert glitch settle tone53 tone13 inl))
LAYOUT := build/layout/odec_core.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: $(COSIM) $(STIMULI) $(LAYOUT)
	signoff sim signoff/odec.toml convert --corner typical

# the stock verilator shim shifts an int, which drops output bits 32 and up,
# so a patched copy is put first on the sourcepath that vlnggen searches
$(COSIM): $(RTL)
	rm -rf $(RTL_OUT) && mkdir -p $(RTL_OUT)/shim
	cp -r $(NGSPICE_SRC) $(RTL_OUT)/shim/src
	sed -i 's/(1 << /(1ULL << /g' $(RTL_OUT)/shim/src/verilator_shim.cpp
	printf 'set sourcepath = ( %s $$sourcepath )\n' $(abspath $(RTL_OUT))/shim > $(RTL_OUT)/.spiceinit
	cd $(RTL_OUT) && SPICE_USERINIT_DIR=$(abspath $(RTL_OUT)) ngspice vlnggen $(abspath $(RTL))
	mv $(RTL_OUT)/.so $@

$(STIMULI) &: meas/stimulus.py meas/codes.py
	$(PYTHON) meas/stimulus.py benches

# the kit's PCells come from its KLayout macros, which KLAYOUT_PATH brings in
layout: $(LAYOUT)

$(LAYOUT): layout/odec_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/odec_core.py

# centroids of the matched groups in the drawn core
centroid: $(LAYOUT)
	$(PYTHON) layout/centroid.py

check: $(COSIM) $(STIMULI) $(LAYOUT)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# convert with the data launch moved 30 ps either way from the benches' 173 ps
launch: $(COSIM) $(STIMULI)
	mkdir -p build/launch
	for tlaunch in 1.43e-10 2.03e-10; do for corner in typical slow fast; do \
	signoff sim signoff/odec.toml convert --corner $$corner --at tlaunch=$$tlaunch | tee build/launch/$$corner-$$tlaunch.log; done; done

# clock pins, decoder spread, latencies and sampling window at every corner
decoder:
	for corner in typical slow fast; do signoff sim signoff/odec.toml decoder --corner $$corner; done

clean:
	rm -rf build

.PHONY: all check layout centroid launch decoder clean
