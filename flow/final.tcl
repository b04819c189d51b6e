read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# WORST SLACK
# An unconstrained design reports an infinite slack, which must not pass as a figure.
foreach {check limit} {setup -max hold -min} {
  set slack [worst_slack $limit]
  if {abs($slack) > 1e6} {
    error "no constrained $check path"
  }
  puts [format "%s_slack_ns %.4f" $check $slack]
}

# POWER
# Every input but the clock toggles once in ten clock periods, OpenSTA carries that activity through
# the logic, and the clock nets switch twice a period.
set_power_activity -input -activity 0.1
report_power
array set scene_keys {}
lassign [sta::design_power [sta::parse_scene scene_keys]] internal switching leakage total
puts [format "power_w %.6e" $total]
