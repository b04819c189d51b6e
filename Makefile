BUILD := build
CONFIG := signoff/colamp.toml
GDS := $(BUILD)/gds/colamp_integrator.gds

# PYTHON
# Every recipe and every bench's post script that signoff starts finds python3 in the venv first,
# because the machine's own python3 may lack scipy and pytest.
VENV := .venv
HOST_PYTHON := $(or $(shell command -v python3),python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
TIMING := $(PYTHON) -m colamp.timing

# Runs that the datasheet and its plots are drawn from
SIGNOFF_RUN := $(BUILD)/signoff/colamp
READ_RUN := $(BUILD)/signoff/colamp.sim.read
NOISE_RUN := $(BUILD)/signoff/colamp.sim.noise

# Recorded phases of every channel bench, one file a schedule
SCHEDULES := $(wildcard benches/*.schedule)
PHASES := $(patsubst benches/%.schedule,$(BUILD)/phases/%.spice,$(SCHEDULES))

.PHONY: venv build typ test signoff seq-reset flow layout layout-png datasheet plots crossings-noise clean

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: $(BUILD)/seq/colamp_seq.vvp $(BUILD)/seq/timing.spice $(PHASES) $(BUILD)/supply/colamp_channel.spice

# Icarus images that d_cosim loads through ivlng
$(BUILD)/seq/colamp_seq.vvp: rtl/colamp_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# Cycle counts as .param lines for the benches
$(BUILD)/seq/timing.spice: rtl/colamp_seq.sv colamp/timing.py | $(VENV)/stamp
	mkdir -p $(@D)
	$(TIMING) --prefix seq_ >$@.tmp && mv $@.tmp $@

$(BUILD)/phases/%.spice: benches/%.schedule rtl/colamp_seq.sv benches/colamp_seq_record_tb.sv colamp/phases.py colamp/schedule.py colamp/timing.py | $(VENV)/stamp
	$(PYTHON) -m colamp.phases $< --out $@

# The supply bench's copy of the channel, each block on supply nets of its own
$(BUILD)/supply/colamp_channel.spice: cells/colamp_channel.spice colamp/supplies.py colamp/netlist.py | $(VENV)/stamp
	$(PYTHON) -m colamp.supplies --out $@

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

layout: $(GDS)

$(GDS): layout/colamp_integrator.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/colamp_integrator.py

layout-png: layout
	klayout -zz -r layout/colamp_integrator_png.py

# The whole channel at typical with the drawn core, from a fresh clone
typ: build $(GDS) $(VENV)/stamp
	signoff sim $(CONFIG) read --corner tt

test: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

signoff: build $(GDS) $(VENV)/stamp
	signoff run $(CONFIG)

# Model parameters at tt from the model bench, and the model's long records from them
MODEL_RUN := $(BUILD)/signoff/colamp.sim.model/spec/model/tt
.PHONY: model-params records
model-params: build $(GDS) $(VENV)/stamp
	signoff sim $(CONFIG) model --corner tt
	{ echo "// Copied by make model-params from $(MODEL_RUN)/model_params.svh"; cat $(MODEL_RUN)/model_params.svh; } >model/colamp_channel_tt.svh

records: $(VENV)/stamp
	$(PYTHON) -m colamp.records model/colamp_channel_tt.svh --work $(BUILD)/records --doc doc

# NOISE AT THE CROSSINGS
# The channel's configuration with the three crossing corners added, outside CI. Each run empties
# build/signoff/colamp_cross.sim.noise first.
CROSS_CONFIG := $(BUILD)/crossings/colamp_cross.toml
CROSSINGS := fast_hot_low,ss_fastpass,ff_slowpass

$(CROSS_CONFIG): $(CONFIG) signoff/crossings.corners
	mkdir -p $(@D)
	cat $(CONFIG) signoff/crossings.corners >$@

crossings-noise: build layout $(CROSS_CONFIG)
	signoff sim $(CROSS_CONFIG) noise --corner $(CROSSINGS) --samples 0 -j 2

# Settle and offset with the forced time grid at two spacings and shifted by half a spacing, at
# the four corners, outside CI (Design failures, Time grid through the row's fall)
CONVERGENCE := $(BUILD)/convergence
.PHONY: convergence convergence-table
convergence: build $(GDS) $(VENV)/stamp
	signoff sim $(CONFIG) settle offset --corner tt,slow,fast,slow_cold --samples 0 -j 2 \
		--at grid_step=10n,5n --out $(CONVERGENCE)/step
	signoff sim $(CONFIG) settle offset --corner tt,slow,fast,slow_cold --samples 0 -j 2 \
		--at grid_shift=5n --out $(CONVERGENCE)/shift
	$(MAKE) -s convergence-table

convergence-table: $(VENV)/stamp
	$(PYTHON) -m colamp.convergence $(CONVERGENCE)/step $(CONVERGENCE)/shift

# After a sign-off run
datasheet: $(VENV)/stamp
	$(PYTHON) -m colamp.datasheet --run $(SIGNOFF_RUN) --template doc/datasheet.in.md --out doc/datasheet.md

# After signoff sim of the read and noise benches at tt
plots: $(VENV)/stamp
	$(PYTHON) -m colamp.plots read $(READ_RUN) doc/read_waveform.png
	$(PYTHON) -m colamp.plots noise $(NOISE_RUN) doc/noise_spectrum.png
	$(PYTHON) -m colamp.plots timing rtl/colamp_seq.sv doc/read_timing.png

clean:
	rm -rf $(BUILD)
