#!/usr/bin/env bash
# usage: tests/logic/run_logic.sh [--gate]
# --gate runs the synthesised netlist (make rtl) with the kit's functional cell models.
set -euo pipefail

gate=0
tag=""
case "${1:-}" in
  "") ;;
  --gate) gate=1; tag="gate_" ;;
  *) echo "usage: $0 [--gate]" >&2; exit 2 ;;
esac

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  mkdir -p "$SIGNOFF_DIR"
  out="$(cd "$SIGNOFF_DIR" && pwd)"
else
  out="$root/build/logic"
  mkdir -p "$out"
fi
cd "$root"

for tool in iverilog vvp yosys python3; do
  command -v "$tool" >/dev/null || { echo "run_logic: $tool not found" >&2; exit 1; }
done

model=tests/logic/guimon_analog_model.sv
if [[ $gate -eq 0 ]]; then
  dut=(rtl/guimon_ctrl.sv)
  defs=()
  ports_json="$out/guimon_ctrl_ports.json"
  TMPDIR=/tmp yosys -q -p "read_slang rtl/guimon_ctrl.sv; hierarchy -top guimon_ctrl; write_json $ports_json" \
    >"$out/ports.log" 2>&1 || {
    cat "$out/ports.log" >&2
    echo "run_logic: yosys could not read rtl/guimon_ctrl.sv" >&2
    exit 1
  }
else
  cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  netlist=build/rtl/guimon_ctrl.v
  ports_json=build/rtl/guimon_ctrl.json
  for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" "$ports_json"; do
    [[ -f "$f" ]] || { echo "run_logic: no $f (make rtl builds the netlist)" >&2; exit 1; }
  done
  dut=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
  # 0.1 ns in each cell
  defs=(-DFUNCTIONAL "-DUNIT_DELAY=#0.1")
fi

# output bits of guimon_ctrl, counted from its ports, for the reset bench
output_bits="$(python3 - "$ports_json" <<'PY'
import json, sys
ports = json.load(open(sys.argv[1]))["modules"]["guimon_ctrl"]["ports"]
print(sum(len(p["bits"]) for p in ports.values() if p["direction"] == "output"))
PY
)" || { echo "run_logic: no output ports of guimon_ctrl in $ports_json" >&2; exit 1; }
defs+=("-DGUIMON_OUTPUT_BITS=$output_bits")

run_bench() {
  local name="$1" base="$out/$tag$1"
  iverilog -g2012 -Wall -I tests/logic "${defs[@]}" -o "$base.vvp" -s "$name" \
    "${dut[@]}" "$model" "tests/logic/$name.sv" >"$base.compile.log" 2>&1 || {
    cat "$base.compile.log" >&2
    echo "run_logic: $name did not compile" >&2
    exit 1
  }
  local rc=0
  (cd "$out" && vvp -n "$base.vvp" >"$base.log" 2>&1) || rc=$?
  if [[ $rc -ne 0 ]]; then
    tail -n 20 "$base.log" >&2
    echo "run_logic: $name ended with status $rc" >&2
    exit 1
  fi
}

# a missing or repeated figure line is an error
figures=()
figure() {
  local name="$1" log="$2" lines
  lines="$(grep -E "^${name} = [0-9]+$" "$log" || true)"
  if [[ -z "$lines" || "$(wc -l <<<"$lines")" -ne 1 ]]; then
    echo "run_logic: no single line '${name} = N' in $log" >&2
    exit 1
  fi
  figures+=("$lines")
}

run_bench tb_guimon_ctrl
run_bench tb_guimon_reset

figure failures "$out/${tag}tb_guimon_ctrl.log"
figure codes_checked "$out/${tag}tb_guimon_ctrl.log"
figure unknown_after_reset "$out/${tag}tb_guimon_reset.log"
printf '%s\n' "${figures[@]}"
