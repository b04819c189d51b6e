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
