BUILD := build
PYTHON ?= python3
CONFIG := signoff/colamp.toml
TIMING := $(PYTHON) -m colamp.timing

# The settle bench's second build: D longer by 4 us (16 cycles at 4 MHz).
SETTLE_ADD := D=16

.PHONY: build typ test signoff seq-reset flow layout layout-png clean

build: $(BUILD)/seq/colamp_seq.vvp $(BUILD)/seq/colamp_seq_pair.vvp $(BUILD)/seq/timing.spice $(BUILD)/seq/timing_long.spice

# Icarus images that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/seq/colamp_seq_pair.vvp: benches/colamp_seq_pair.sv rtl/colamp_seq.sv colamp/timing.py
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Pcolamp_seq_pair.LONG_D=$$($(TIMING) --add $(SETTLE_ADD) --value D) -o $@ $< rtl/colamp_seq.sv

# Cycle counts of both builds as .param lines for the benches
$(BUILD)/seq/timing.spice: rtl/colamp_seq.sv colamp/timing.py
	mkdir -p $(@D)
	$(TIMING) --prefix seq_ >$@.tmp && mv $@.tmp $@

$(BUILD)/seq/timing_long.spice: rtl/colamp_seq.sv colamp/timing.py
	mkdir -p $(@D)
	$(TIMING) --add $(SETTLE_ADD) --prefix long_ >$@.tmp && mv $@.tmp $@

$(BUILD)/seq/colamp_seq_reset_tb.vvp: benches/colamp_seq_reset_tb.sv rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

seq-reset: $(BUILD)/seq/colamp_seq_reset_tb.vvp
	vvp -n $<

flow:
	bash flow/run.sh

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/colamp_integrator.py

layout-png: layout
	klayout -zz -r layout/colamp_integrator_png.py

typ: build
	signoff sim $(CONFIG) read --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
