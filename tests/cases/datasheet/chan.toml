[[spec]]
name = "read_tt"
figure = "read.gain_err_pct"
min = -2.0
max = 2.0
unit = "%"
corners = ["tt"]
about = "Whole channel at typical, both ranges"

[[spec]]
name = "read"
figure = "read.gain_err_pct"
min = -2.0
max = 2.0
unit = "%"
about = "Whole channel, both ranges"

[[spec]]
name = "noise"
figure = "noise.read_noise_e"
max = 200
unit = "e-"

[[spec]]
name = "model_gain"
figure = "model.gain_agree_pct"
min = -1.0
max = 1.0
unit = "%"
about = "Model against transistors"

[[spec]]
name = "seq_reset"
figure = "seq.unknown_outputs"
max = 0
corners = ["tt"]
about = "Sequencer: unknown outputs after reset"

[[bench]]
name = "read"
deck = "benches/read.spice"

[[bench]]
name = "noise"
deck = "benches/noise.spice"

[[bench]]
name = "seq"
command = "make -s seq-reset"

[[bench]]
name = "model"
command = "python3 -m colamp.model"
