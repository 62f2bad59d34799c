# Build targets of the charge-sharing SAR

BUILD := build
LOGIC_SO := $(BUILD)/logic/sar_logic.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all deps dac logic logic-bench tables test signoff ramp benchmark crossed plots layout layout-plot clean

all: logic tables

logic: $(LOGIC_SO)

# vlnggen names its library after a .v file; with .sv sources it writes ".so", renamed here
$(LOGIC_SO): $(RTL)
	rm -rf $(BUILD)/logic
	mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen -- --top-module sar_logic_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| (tail -20 vlnggen.log; exit 1)
	test -f $(BUILD)/logic/.so || (tail -20 $(BUILD)/logic/vlnggen.log; exit 1)
	mv $(BUILD)/logic/.so $@

# the two DAC netlists are generated; the committed ones say so in their first line
dac:
	python3 circuits/gen/dac.py

# README plot from the last sign-off run (needs matplotlib)
plots:
	python3 doc/plots.py build/signoff/sar

# drawn blocks: kit PCells in KLayout's Python, then the gdstk assembly
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout:
	mkdir -p $(BUILD)/layout
	$(KLAYOUT_PYTHON) layout/comparator_devices.py
	python3 layout/sar_comparator.py
	$(KLAYOUT_PYTHON) layout/sigdac_devices.py
	python3 layout/sar_sigdac.py

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_comparator.gds doc/plots/sar_comparator_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_sigdac.gds doc/plots/sar_sigdac_layout.png

# Icarus benches of the logic
logic-bench:
	python3 tests/logic/run.py reset
	python3 tests/logic/run.py bench

-include tables/Makefile.inc

# packages the build and the tests use
deps:
	apt-get update -qq
	apt-get install -y -qq make patch > /dev/null
	python3 -m pip install -q numpy pytest gdstk

# main job: the converter on the 8-point ramp at the typical corner, codes against the model
ramp: logic layout
	signoff sim signoff/sar.toml ramp --corner tt; status=$$?; \
	cat build/signoff/sar.sim.ramp/spec/ramp/tt/codes.txt; exit $$status

# simulator benchmark: one conversion from reset at tt, its CPU time and the converter's MOS count
benchmark: logic layout
	/usr/bin/time -o $(BUILD)/benchmark.time -f "%U %S" signoff sim signoff/sar.toml one_conversion --corner tt -j 2
	@awk '{ printf "cpu_s = %.1f (signoff and ngspice, user plus system)\n", $$1 + $$2 }' $(BUILD)/benchmark.time
	@python3 circuits/mos_count.py sar10 | tail -1

# block benches, and the converter's convert bench, at the crossings that the specification's
# ranges allow, outside CI: a run folder and one thread a run, so `make -j6 crossed` runs six at a
# time; a row missed at a crossing is written into its log and the other runs go on
CROSSED_CORNERS := ss_hot ff_cold_low ss_cold_bcs ff_hot_wcs
CROSSED_BENCHES := sampler tie injection leakage trim decision drivers convert
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS), \
	$(foreach bench,$(CROSSED_BENCHES),$(BUILD)/crossed/crossed.$(bench).$(corner).log) \
	$(BUILD)/crossed/crossed_sigdac.sigdac_weight.$(corner).log)
crossed: $(CROSSED_RUNS)
	grep -h -e '^row' -e 'did not pass' $(CROSSED_RUNS) | tee $(BUILD)/crossed/summary.txt

# build/crossed/CONFIG.BENCH.CORNER.log runs BENCH of benches/CONFIG.toml at CORNER
$(BUILD)/crossed/%.log: logic layout
	mkdir -p $(BUILD)/crossed
	signoff sim benches/$(word 1,$(subst ., ,$*)).toml $(word 2,$(subst ., ,$*)) \
		--corner $(word 3,$(subst ., ,$*)) -j 1 --out $(BUILD)/crossed/$* > $@ 2>&1 \
		|| echo "crossed: $* did not pass" >> $@

# pytest exits 5 when it collects nothing: said plainly, and a failure like any other
test: logic layout
	python3 -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; \
	[ $$status -eq 0 ]
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
