# Build targets of the charge-sharing SAR

BUILD := build
LOGIC_SO := $(BUILD)/logic/sar_logic.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all logic tables test signoff clean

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

-include tables/Makefile.inc

clean:
	rm -rf $(BUILD)
