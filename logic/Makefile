# Alnyx control logic

TOP     := alnyx_ctrl
SOURCES := $(addprefix $(CURDIR)/,alnyx_sync.sv alnyx_reset_sync.sv alnyx_presence.sv alnyx_ring_counter.sv alnyx_slip.sv \
	alnyx_lock_detect.sv alnyx_loss.sv alnyx_centring.sv alnyx_pump.sv alnyx_band_search.sv \
	alnyx_regs.sv alnyx_sequencer.sv alnyx_ctrl.sv)
BUILD   := $(CURDIR)/../build/logic
export TMPDIR := /tmp

.PHONY: all lint synth area reset bench clean

all: lint synth

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

# Generic synthesis, which must leave no latch and report the cell count
synth: $(BUILD)/synth.log

$(BUILD)/synth.log: $(SOURCES)
	mkdir -p $(BUILD)
	yosys -q -l $@ -p "read_slang $(SOURCES) --top $(TOP); synth -flatten -top $(TOP); check -assert; stat" \
		-o $(BUILD)/$(TOP).synth.v
	@if grep -q '\$$_DLATCH' $(BUILD)/$(TOP).synth.v; then echo "latch inferred"; exit 1; fi
	@grep -i "cells" $@ | tail -1

# Cell area mapped to the kit's high-density library at tt, without placement or routing
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

area: $(SOURCES)
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/area.log -p "read_slang $(SOURCES) --top $(TOP); synth -flatten -top $(TOP); \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY)"
	@grep "Chip area" $(BUILD)/area.log | tail -1

reset:
	cd .. && python3 benches/reset.py

bench:
	cd .. && python3 benches/logic.py

clean:
	rm -rf $(BUILD)
