#!/usr/bin/env bash
# Logic bench of guimon_ctrl: compiles and runs the two Icarus benches and
# prints their figures on stdout:
#   failures = N             tb_guimon_ctrl: mismatches and analog-side errors
#   codes_checked = N        tb_guimon_ctrl: codes compared in both ranges
#   unknown_after_reset = N  tb_guimon_reset: output bits x or z after reset
# Run from the repository root. Writes only into $SIGNOFF_DIR if set, else
# build/logic/. Exits non-zero if a compile or a run fails, if a bench ends by
# $fatal (its time-out by cycles included), or if a figure line is missing.
#
#   tests/logic/run_logic.sh          the RTL, rtl/guimon_ctrl.sv
#   tests/logic/run_logic.sh --gate   the synthesised netlist of kit cells,
#                                     build/rtl/guimon_ctrl.v (make rtl), with
#                                     the kit's functional Verilog models and a
#                                     0.1 ns delay in each cell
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

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run_logic: $tool not found" >&2; exit 1; }
done

model=tests/logic/guimon_analog_model.sv
if [[ $gate -eq 0 ]]; then
  dut=(rtl/guimon_ctrl.sv)
  defs=()
else
  cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  netlist=build/rtl/guimon_ctrl.v
  for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist"; do
    [[ -f "$f" ]] || { echo "run_logic: no $f (make rtl builds the netlist)" >&2; exit 1; }
  done
  dut=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
  defs=(-DFUNCTIONAL "-DUNIT_DELAY=#0.1")
fi

# run_bench NAME: compile tests/logic/NAME.sv with the RTL and the model, run it.
run_bench() {
  local name="$1" base="$out/$tag$1"
  iverilog -g2012 -Wall -I tests/logic ${defs[@]+"${defs[@]}"} -o "$base.vvp" -s "$name" \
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

# figure NAME LOG: the one line 'NAME = N' of LOG, kept for the end; a missing
# or repeated line is an error, and nothing is printed then.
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
