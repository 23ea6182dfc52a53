#!/usr/bin/env bash
# run from the repository root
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
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done

design=guimon_ctrl
sub="sky130hd/$design/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long

# the flow's make would otherwise keep stale results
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
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s "$f" ]] || { echo "run_flow: no $f" >&2; exit 1; }
done

# detailed-route violations, as the route step recorded them
route_violations="$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in m:
    sys.exit(f"run_flow: no {key} in {sys.argv[1]}")
v = m[key]
if not isinstance(v, int):
    sys.exit(f"run_flow: {key} = {v!r} is not a count")
print(v)
PY
)"

FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/constraint.sdc" \
  FLOW_SPEF="$results/6_final.spef" FLOW_CHECK_SETUP="$work/check_setup.txt" \
  FLOW_ANNOTATION="$work/annotation.txt" \
  SLOW_LIB="$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
  FAST_LIB="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  SLOW_100C_LIB="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" \
  FAST_100C_LIB="$libs/sky130_fd_sc_hd__ff_100C_1v95.lib" \
  openroad -no_init -exit "$root/flow/report_slack.tcl" >"$work/slack.log" 2>&1 || {
  tail -n 30 "$work/slack.log" >&2
  echo "run_flow: flow/report_slack.tcl failed (log: $work/slack.log)" >&2
  exit 1
}

# OpenSTA takes a constraint it cannot apply with a warning only, so any timing or
# constraint warning, in the flow or in the slack run, fails the run
warnings="$(grep -HnE '\[WARNING STA-[0-9]+\]|[Ww]arning.*\.sdc' "$logs"/*.log "$work/slack.log" || true)"
if [[ -n "$warnings" ]]; then
  echo "$warnings" >&2
  echo "run_flow: timing or constraint warnings" >&2
  exit 1
fi

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
out=("route_violations = $route_violations")
for name in setup_slack_ns hold_slack_ns setup_slack_100c_ns hold_slack_100c_ns; do
  line="$(grep -E "^$name = $number$" "$work/slack.log" || true)"
  if [[ -z "$line" || "$(wc -l <<<"$line")" -ne 1 ]]; then
    echo "run_flow: no single line '$name = X' in $work/slack.log" >&2
    exit 1
  fi
  out+=("$line")
done
printf '%s\n' "${out[@]}"
