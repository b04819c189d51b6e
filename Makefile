BUILD := build
PYTHON ?= python3
CONFIG := signoff/colamp.toml

.PHONY: build typ test signoff clean

build: $(BUILD)/seq/colamp_seq.vvp

# Icarus image that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

typ: build
	signoff sim $(CONFIG) read --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
