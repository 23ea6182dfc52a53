#!/usr/bin/env bash
# SIGNOFF OPEN exits 0 when everything that failed is on the pending list, but only SIGNOFF
# PASS is signed off
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
start=$(date +%s)
for tool in ngspice iverilog vvp yosys openroad signoff python3; do
  command -v "$tool" >/dev/null || { echo "run_all: $tool not found" >&2; exit 1; }
done
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"

echo "== build: logic netlist"
make rtl
echo "== build: flash bank layout"
make layout
echo "== build: sizing tables, compared with the committed ones"
python3 sizing/sweep.py --out build/sizing/tables
diff -r -q sizing/tables build/sizing/tables

echo "== pytest"
python3 -m pytest -q tests

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  signoff run "$config"
done

echo "== signoff/pending"
cat signoff/pending
echo "== duration: $(( $(date +%s) - start )) s"

# user and system time of every process that this script waited for, the simulations included
# (times runs in this shell, since in a pipeline it would see only its own subshell)
times_file=$(mktemp)
times > "$times_file"
read -r child_user child_system < <(tail -n 1 "$times_file")
rm -f "$times_file"
cpu_seconds() { awk -v t="$1" 'BEGIN { split(t, p, "m"); sub("s", "", p[2]); print p[1] * 60 + p[2] }'; }
echo "== cpu: $(awk -v u="$(cpu_seconds "$child_user")" -v s="$(cpu_seconds "$child_system")" 'BEGIN { printf "%.0f s (%.1f CPU-minutes)", u + s, (u + s) / 60 }')"
