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
ramp: logic
	signoff sim signoff/sar.toml ramp --corner tt; status=$$?; \
	cat build/signoff/sar.sim.ramp/spec/ramp/tt/codes.txt; exit $$status

# simulator benchmark: one conversion from reset at tt, its CPU time and the converter's MOS count
benchmark: logic
	/usr/bin/time -o $(BUILD)/benchmark.time -f "%U %S" signoff sim signoff/sar.toml one_conversion --corner tt -j 2
	@awk '{ printf "cpu_s = %.1f (signoff and ngspice, user plus system)\n", $$1 + $$2 }' $(BUILD)/benchmark.time
	@python3 circuits/mos_count.py sar10 | tail -1

# block benches at the crossings the specification's ranges allow, outside CI
CROSSED_CORNERS := ss_hot ff_cold_low ss_cold_bcs ff_hot_wcs
CROSSED_BENCHES := sampler tie injection leakage trim decision drivers
crossed: logic
	mkdir -p $(BUILD)/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
		echo "== $$bench at $$corner"; \
		signoff sim benches/crossed.toml $$bench --corner $$corner --out $(BUILD)/crossed/$$bench-$$corner \
			|| echo "crossed: $$bench at $$corner did not pass"; \
	done; done 2>&1 | tee $(BUILD)/crossed/summary.txt

# pytest exits 5 when it collects nothing: said plainly, and a failure like any other
test: logic
	python3 -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; \
	[ $$status -eq 0 ]
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
