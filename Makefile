BUILD := build

.PHONY: build clean

build: $(BUILD)/seq/colamp_seq.vvp

# Icarus image that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -rf $(BUILD)/seq
