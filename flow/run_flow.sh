#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/giar_ctrl/base
reports=$work/reports/ihp-sg13g2/giar_ctrl/base
# signoff starts the flow late in a CI run, when most cores are free again
threads=${FLOW_THREADS:-4}

fail() {
  echo "flow: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work/timing"

# synthesis to the final GDS
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "ORFS stopped, see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.gds; do
  [ -s "$results/$file" ] || fail "ORFS left no $file"
done

# routing markers left by the detailed router
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router wrote no report"
route_markers=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

# DRC of the GDS
# The global density rules are met by the chip's fill, and the block carries no Activ or
# GatPoly fill of its own, so the deck runs with them switched off.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" \
  > "$work/drc.log" 2>&1 || fail "KLayout DRC stopped, see build/flow/drc.log"
grep -q '^Number of DRC errors: [0-9]' "$work/drc.log" || fail "the DRC deck did not finish"
drc_markers=$(python3 -c '
import sys, xml.etree.ElementTree as tree
items = tree.parse(sys.argv[1]).getroot().find("items")
if items is None:
    sys.exit("no items in the DRC report")
print(len(items))' "$work/drc.lyrdb") || fail "the DRC report could not be read"

# timing, one corner per session
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
  esac
  CORNER=$corner LIB_FILE=$platform/lib/$lib RC_FACTOR=$rc RESULTS=$results \
  REPORT_DIR=$work/timing SDC_FILE=$root/flow/giar_ctrl.sdc RCX_RULES=$platform/rcx_patterns.rules \
    openroad -no_init -threads "$threads" -exit "$root/flow/report.tcl" \
    > "$work/timing/$corner.log" 2>&1 || fail "timing at $corner stopped, see build/flow/timing/$corner.log"
done

# figures
python3 - "$work/timing" "$route_markers" "$drc_markers" <<'PYTHON' || fail "a timing figure is missing"
import math, sys
from pathlib import Path

folder, route_markers, drc_markers = Path(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3])
names = ("setup_slack_ns", "hold_slack_ns", "electrical_violations", "antenna_violations")
corners = {}
for corner in ("slow", "fast"):
    figures = {}
    for line in (folder / f"{corner}.txt").read_text().splitlines():
        name, value = line.split()
        figures[name] = float(value)
    for name in names:
        value = figures[name]
        if not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"{corner}: {name} is {value}, so nothing was timed")
    corners[corner] = figures
    print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack "
          f"{figures['hold_slack_ns']:.3f} ns, {figures['electrical_violations']:.0f} slew, "
          f"capacitance or fanout violators, {figures['antenna_violations']:.0f} antenna violations")
print(f"router markers {route_markers}, DRC markers {drc_markers}")

electrical = max(c["electrical_violations"] for c in corners.values())
antenna = max(c["antenna_violations"] for c in corners.values())
print(f"setup_slack_ns = {min(c['setup_slack_ns'] for c in corners.values()):.3f}")
print(f"hold_slack_ns = {min(c['hold_slack_ns'] for c in corners.values()):.3f}")
print(f"violations = {route_markers + drc_markers + int(electrical + antenna)}")
PYTHON
