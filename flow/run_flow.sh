#!/usr/bin/env bash
# guimon_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd),
# RTL to routed layout, slow and fast corners, then prints:
#   route_violations = N   detailed-route violations, from the route step's metrics
#   setup_slack_ns = X     worst setup slack over the slow and fast corners
#   hold_slack_ns = X      worst hold slack over the slow and fast corners
# Slacks are read by flow/report_slack.tcl from 6_final.odb with each corner's
# Liberty, flow/constraint.sdc and the flow's final SPEF (or, without one, the
# global-route estimate, said on stderr).
# Run from the repository root. Writes only into $SIGNOFF_DIR if set, else
# build/flow/ (the flow's WORK_HOME). Exits non-zero if the flow fails or a
# figure is missing.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  mkdir -p "$SIGNOFF_DIR"
  work="$(cd "$SIGNOFF_DIR" && pwd)"
else
  work="$root/build/flow"
  mkdir -p "$work"
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done

design=guimon_ctrl
sub="sky130hd/$design/base"
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long

# A fresh run each time: the flow's make would keep stale results otherwise.
rm -rf "$work/results/$sub" "$work/logs/$sub" "$work/reports/$sub" "$work/objects/$sub"

rc=0
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish >"$work/flow.log" 2>&1 || rc=$?
if [[ $rc -ne 0 ]]; then
  tail -n 30 "$work/flow.log" >&2
  echo "run_flow: the flow failed with status $rc (log: $work/flow.log)" >&2
  exit 1
fi

results="$work/results/$sub"
logs="$work/logs/$sub"
[[ -f "$results/6_final.odb" ]] || { echo "run_flow: no 6_final.odb" >&2; exit 1; }

# Detailed-route violations, as the route step recorded them.
route_json="$logs/5_2_route.json"
[[ -f "$route_json" ]] || { echo "run_flow: no $route_json" >&2; exit 1; }
route_violations="$(python3 - "$route_json" <<'EOF'
import json, sys
m = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in m:
    sys.exit(f"run_flow: no {key} in {sys.argv[1]}")
v = m[key]
if not isinstance(v, int):
    sys.exit(f"run_flow: {key} = {v!r} is not a count")
print(v)
EOF
)"

# Worst slacks over both corners, from the final database.
spef="$results/6_final.spef"
[[ -f "$spef" ]] || spef=""
FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/constraint.sdc" FLOW_SPEF="$spef" \
  SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
  FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  openroad -no_init -exit "$root/flow/report_slack.tcl" >"$work/slack.log" 2>&1 || {
  tail -n 30 "$work/slack.log" >&2
  echo "run_flow: flow/report_slack.tcl failed" >&2
  exit 1
}
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
setup="$(grep -E "^setup_slack_ns = $number$" "$work/slack.log" || true)"
hold="$(grep -E "^hold_slack_ns = $number$" "$work/slack.log" || true)"
if [[ -z "$setup" || -z "$hold" || -z "$route_violations" ]]; then
  echo "run_flow: a figure is missing (see $work/slack.log)" >&2
  exit 1
fi
[[ -n "$spef" ]] || echo "run_flow: no 6_final.spef; slacks use global-route parasitics" >&2

echo "route_violations = $route_violations"
echo "$setup"
echo "$hold"
