#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/colamp_seq/base
logs=$work/logs/ihp-sg13g2/colamp_seq/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# KLayout and Qt keep settings under HOME, so an unset one is pointed at the build.
export HOME=${HOME:-$work}

rm -rf "$work"
mkdir -p "$work"

# TRACKS AND ROUTING LAYERS
# Pitches of 0.48 um across and 0.42 um up match the cell grid, where the platform's own tracks do not.
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
  echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
done >"$work/tracks.tcl"
grep TopMetal "$platform/make_tracks.tcl" >>"$work/tracks.tcl"
cat >"$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# FLOW
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$(nproc)" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING AT EACH CORNER
slacks=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  LIBERTY=$platform/lib/sg13g2_stdcell_$corner.lib ODB=$results/6_final.odb \
    SDC=$root/flow/constraint.sdc SPEF=$results/6_final.spef \
    openroad -no_init -exit "$root/flow/final.tcl" >"$work/sta_$corner.log" 2>&1 || {
    echo "timing at $corner failed, see $work/sta_$corner.log" >&2
    exit 1
  }
  for check in setup hold; do
    slack=$(awk -v key="${check}_slack_ns" '$1 == key { print $2 }' "$work/sta_$corner.log")
    [[ $slack =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no $check slack at $corner" >&2; exit 1; }
    slacks+=("$slack")
  done
done

# POWER AT 1.2 V
# The sequencer's phases are replayed in the channel benches, so its own supply current comes from
# the routed design's power at the typical Liberty corner.
LIBERTY=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ODB=$results/6_final.odb \
  SDC=$root/flow/constraint.sdc SPEF=$results/6_final.spef \
  openroad -no_init -exit "$root/flow/final.tcl" >"$work/power_typ_1p20V_25C.log" 2>&1 || {
  echo "power at typ_1p20V_25C failed, see $work/power_typ_1p20V_25C.log" >&2
  exit 1
}
power=$(awk '$1 == "power_w" { print $2 }' "$work/power_typ_1p20V_25C.log")
[[ $power =~ ^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "no power in $work/power_typ_1p20V_25C.log" >&2; exit 1; }

# ROUTING AND ANTENNA VIOLATIONS
drc=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p')
[[ $drc =~ ^[0-9]+$ ]] || { echo "no router violation count in $logs/5_2_route.log" >&2; exit 1; }

printf 'read_db %s\nputs "antenna_nets [check_antennas]"\n' "$results/6_final.odb" |
  openroad -no_init >"$work/antennas.log" 2>&1 || { echo "check_antennas failed, see $work/antennas.log" >&2; exit 1; }
antennas=$(awk '$1 == "antenna_nets" { print $2 }' "$work/antennas.log")
[[ $antennas =~ ^[0-9]+$ ]] || { echo "no antenna count in $work/antennas.log" >&2; exit 1; }

# FIGURES
worst=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)
echo "slack_ns = $worst"
echo "violations = $((drc + antennas))"
awk -v watts="$power" 'BEGIN { printf "seq_idd_ua = %.4f\n", watts / 1.2 * 1e6 }'
