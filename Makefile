BUILD := build
PYTHON ?= python3
CONFIG := signoff/colamp.toml

.PHONY: build typ test signoff seq-reset flow clean

build: $(BUILD)/seq/colamp_seq.vvp

# Icarus image that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/seq/colamp_seq_reset_tb.vvp: benches/colamp_seq_reset_tb.sv rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

seq-reset: $(BUILD)/seq/colamp_seq_reset_tb.vvp
	vvp -n $<

flow:
	bash flow/run.sh

typ: build
	signoff sim $(CONFIG) read --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
