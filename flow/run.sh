#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=ihp-sg13g2/bitrim_modulator/base

rm -rf "$work"
mkdir -p "$work/home"

# The extraction writes and deletes bitrim_modulator.totCap in the folder the flow starts
# in, so it starts in the work folder, never in the kit's. HOME is an empty folder there,
# so that no user's KLayout or OpenROAD settings reach the run.
cd "$work"
export HOME=$work/home

# RTL TO ROUTED LAYOUT
# The flow's make lvs compares nothing on this platform: it writes "LVS not supported
# on this platform" as its result and exits 0, so it is not run.
make -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  finish

# KLAYOUT DRC
# The deck's global density rules judge a whole chip after the foundry's fill, and the
# bare block fails them on every layer, so they are switched off by the deck's own
# densityRules flag. Every other rule of the deck is checked.
klayout -zz \
  -rd in_gds="$work/results/$design/6_final.gds" \
  -rd report_file="$work/reports/$design/6_drc.lyrdb" \
  -rd densityRules=false \
  -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$work/logs/$design/6_drc.log" 2>&1
