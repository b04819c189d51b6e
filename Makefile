BUILD := build
PYTHON ?= python3
CONFIG := signoff/colamp.toml
TIMING := $(PYTHON) -m colamp.timing

# Runs that the datasheet and its plots are drawn from
SIGNOFF_RUN := $(BUILD)/signoff/colamp
READ_RUN := $(BUILD)/signoff/colamp.sim.read
NOISE_RUN := $(BUILD)/signoff/colamp.sim.noise

# Recorded phases of every channel bench, one file a schedule
SCHEDULES := $(wildcard benches/*.schedule)
PHASES := $(patsubst benches/%.schedule,$(BUILD)/phases/%.spice,$(SCHEDULES))

.PHONY: build typ test signoff seq-reset flow layout layout-png datasheet plots clean

build: $(BUILD)/seq/colamp_seq.vvp $(BUILD)/seq/timing.spice $(PHASES)

# Icarus images that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# Cycle counts as .param lines for the benches
$(BUILD)/seq/timing.spice: rtl/colamp_seq.sv colamp/timing.py
	mkdir -p $(@D)
	$(TIMING) --prefix seq_ >$@.tmp && mv $@.tmp $@

$(BUILD)/phases/%.spice: benches/%.schedule rtl/colamp_seq.sv benches/colamp_seq_record_tb.sv colamp/phases.py colamp/schedule.py colamp/timing.py
	$(PYTHON) -m colamp.phases $< --out $@

$(BUILD)/seq/colamp_seq_reset_tb.vvp: benches/colamp_seq_reset_tb.sv rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

seq-reset: $(BUILD)/seq/colamp_seq_reset_tb.vvp
	vvp -n $<

$(BUILD)/seq/colamp_seq_tb.vvp: benches/colamp_seq_tb.sv rtl/colamp_seq.sv model/colamp_channel.sv model/colamp_channel_tt.svh
	mkdir -p $(@D)
	iverilog -g2012 -Wall -I model -o $@ benches/colamp_seq_tb.sv rtl/colamp_seq.sv model/colamp_channel.sv

# Reset test and self-checking bench of the sequencer
.PHONY: seq
seq: $(BUILD)/seq/colamp_seq_reset_tb.vvp $(BUILD)/seq/colamp_seq_tb.vvp
	vvp -n $(BUILD)/seq/colamp_seq_reset_tb.vvp
	vvp -n $(BUILD)/seq/colamp_seq_tb.vvp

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

# Model parameters at tt from the model bench, and the model's long records from them
MODEL_RUN := $(BUILD)/signoff/colamp.sim.model/spec/model/tt
.PHONY: model-params records
model-params: build
	signoff sim $(CONFIG) model --corner tt
	{ echo "// Copied by make model-params from $(MODEL_RUN)/model_params.svh"; cat $(MODEL_RUN)/model_params.svh; } >model/colamp_channel_tt.svh

records:
	$(PYTHON) -m colamp.records model/colamp_channel_tt.svh --work $(BUILD)/records --doc doc

# Settle and offset with the forced time grid at two spacings and shifted by half a spacing, at
# the four corners, outside CI (Design failures, Time grid through the row's fall)
CONVERGENCE := $(BUILD)/convergence
.PHONY: convergence convergence-table
convergence: build
	signoff sim $(CONFIG) settle offset --corner tt,slow,fast,slow_cold --samples 0 -j 2 \
		--at grid_step=10n,5n --out $(CONVERGENCE)/step
	signoff sim $(CONFIG) settle offset --corner tt,slow,fast,slow_cold --samples 0 -j 2 \
		--at grid_shift=5n --out $(CONVERGENCE)/shift
	$(MAKE) -s convergence-table

convergence-table:
	$(PYTHON) -m colamp.convergence $(CONVERGENCE)/step $(CONVERGENCE)/shift

# After a sign-off run
datasheet:
	$(PYTHON) -m colamp.datasheet --run $(SIGNOFF_RUN) --template doc/datasheet.in.md --out doc/datasheet.md

# After signoff sim of the read and noise benches at tt
plots:
	$(PYTHON) -m colamp.plots read $(READ_RUN) doc/read_waveform.png
	$(PYTHON) -m colamp.plots noise $(NOISE_RUN) doc/noise_spectrum.png
	$(PYTHON) -m colamp.plots timing rtl/colamp_seq.sv doc/read_timing.png

clean:
	rm -rf $(BUILD)
