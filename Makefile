PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL_OUT := build/rtl
COSIM := $(RTL_OUT)/odec_cal_cosim.so
RTL := rtl/odec_cal_cosim.sv rtl/odec_cal.sv
NGSPICE_SRC := $(realpath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
STIMULI := $(addprefix benches/stim_,$(addsuffix .inc,convert glitch settle tone53 tone13 inl))
SPLIT := benches/odec_top_split.inc
LAYOUT := build/layout/odec_core.gds
EXTRACTED := build/extracted/odec_core_merged.spice
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: $(COSIM) $(STIMULI) $(SPLIT) $(EXTRACTED)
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

$(SPLIT): circuits/odec_top.spice meas/split_supply.py
	$(PYTHON) meas/split_supply.py circuits/odec_top.spice $@

# the kit's PCells come from its KLayout macros, which KLAYOUT_PATH brings in
layout: $(LAYOUT)

$(LAYOUT): layout/odec_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/odec_core.py

# magic's netlist of the drawn core with its parallel fingers merged, which the benches simulate
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) layout/merge_fingers.py
	signoff extract signoff/odec_core.toml odec_core
	$(PYTHON) layout/merge_fingers.py build/extracted/odec_core.spice $@

# centroids of the matched groups in the drawn core
centroid: $(LAYOUT)
	$(PYTHON) layout/centroid.py

# the configurations run side by side, because the core's DRC and LVS use one core each
check: $(COSIM) $(STIMULI) $(SPLIT) $(EXTRACTED)
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/check; pids=""; for config in $(CONFIGS); do \
	signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# convert at every corner with the data launch stepped outwards from a passing launch, each side up to its first
# failing launch, two runs at a time; launches in ps
# the range runs a period past the start, since no window is wider than a period and at fast it reaches 248 ps
LAUNCH_START ?= 128
LAUNCH_STEP ?= 10
LAUNCH_EARLIEST ?= 0
LAUNCH_LATEST ?= 370
LAUNCH_CORNERS ?= typical slow fast
LAUNCH_JOBS ?= 2
launch: $(COSIM) $(STIMULI) $(EXTRACTED)
	rm -rf build/launch && mkdir -p build/launch
	for corner in $(LAUNCH_CORNERS); do echo $$corner -$(LAUNCH_STEP) $(LAUNCH_START); \
	echo $$corner $(LAUNCH_STEP) $$(( $(LAUNCH_START) + $(LAUNCH_STEP) )); done | \
	xargs -P $(LAUNCH_JOBS) -n 3 sh -c 'corner=$$0 step=$$1 tlaunch=$$2; \
	while [ $$tlaunch -ge $(LAUNCH_EARLIEST) ] && [ $$tlaunch -le $(LAUNCH_LATEST) ]; do \
	signoff sim signoff/odec.toml convert --corner $$corner --at fclk=4e9 --at tlaunch=$${tlaunch}e-12 -j 1 \
	--out build/launch/$$corner-$$tlaunch > build/launch/$$corner-$$tlaunch.log 2>&1; \
	head -1 build/launch/$$corner-$$tlaunch.log; \
	head -1 build/launch/$$corner-$$tlaunch.log | grep -Eq "(: |, )wrong_codes=0(,|$$)" || break; \
	tlaunch=$$((tlaunch + step)); done'
	$(PYTHON) meas/launch_table.py build/launch

# each block's shortest bench at the crossed corners of cross/odec_cross.toml, four runs at a time
CROSS_CORNERS := slow_hot fast_cold fast_low_supply slow_high_supply slow_fast_passives fast_slow_passives
CROSS_BENCHES := startup trim comparator decoder settle
cross: $(STIMULI) $(EXTRACTED)
	mkdir -p build/cross
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do echo $$corner $$bench; done; done | \
	xargs -P 4 -n 2 sh -c 'signoff sim cross/odec_cross.toml $$1 --corner $$0 --out build/cross/$$0-$$1 -j 1 \
	> build/cross/$$0-$$1.log 2>&1; head -1 build/cross/$$0-$$1.log'
	$(PYTHON) meas/cross_table.py build/cross

# clock pins, decoder spread, latencies and sampling window at every corner
decoder: $(STIMULI) $(EXTRACTED)
	for corner in typical slow fast; do signoff sim signoff/odec.toml decoder --corner $$corner; done

clean:
	rm -rf build

.PHONY: all check layout extracted centroid launch cross decoder clean
