[[spec]]
name = "core_ratio"
figure = "core.ratio_err_pct"
min = -1.5
max = 1.5
unit = "%"
about = "Integrator core alone: range ratio error"

[[bench]]
name = "core"
deck = "benches/core.spice"
