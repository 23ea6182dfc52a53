"""The logic's own power, from its kit-cell transistors, for a conversion bench run.

    python3 -m guimon.logic_power --dir RUN_DIR [--vdd V] [--range-hi 1|0]
"""

import argparse
import os
import re
import subprocess
import sys

from guimon.measure import RecordError, figure_line, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUTS = ("cmp_c", "q1", "q2", "q3", "q4", "q5", "q6", "q7")
DRIVEN = ("clk", "rst_n", "range_hi") + INPUTS
WINDOW = (885e-9, 1885e-9)
STOP = 1900e-9
EDGE = 0.3e-9


def model_header(run_sp):
    """The corner's model and parameter lines of a sign-off run deck, up to its cells."""
    try:
        lines = open(run_sp).read().splitlines()
    except OSError as e:
        raise RecordError("%s: %s" % (run_sp, e))
    head = []
    for line in lines:
        if line.strip().lower().startswith(".include cells.spice"):
            return head
        if not line.lower().startswith(".option"):
            head.append(line)
    raise RecordError("%s: no '.include cells.spice' line ends the model header" % run_sp)


def digital_pwl(t, v, vdd, stop):
    """A PWL of the wave thresholded at vdd/2, with EDGE-long transitions, up to stop."""
    level = v > vdd / 2
    pts = [(0.0, vdd if level[0] else 0.0)]
    for i in range(1, len(t)):
        if t[i] > stop:
            break
        if level[i] != level[i - 1]:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (vdd / 2 - v[i - 1]) / (v[i] - v[i - 1])
            tc = max(tc, pts[-1][0] + 1e-12)
            pts.append((tc, vdd if level[i - 1] else 0.0))
            pts.append((tc + EDGE, vdd if level[i] else 0.0))
    return " ".join("%.6g %.6g" % p for p in pts)


def analog_power(run_log):
    try:
        text = open(run_log).read()
    except OSError as e:
        raise RecordError("%s: %s" % (run_log, e))
    found = re.findall(r"^analog_power_uw\s*=\s*(\S+)", text, re.M)
    if not found:
        raise RecordError("%s: no analog_power_uw" % run_log)
    return float(found[-1])


def ports(netlist):
    """The port list of .subckt guimon_ctrl in the netlist."""
    for line in open(netlist):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "guimon_ctrl":
            return words[2:]
    raise RecordError("%s: no .subckt guimon_ctrl" % netlist)


def deck(header, vdd, range_hi, waves):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(kit):
        raise RecordError("no kit cell netlist at %s (PDK_ROOT)" % kit)
    netlist = os.path.join(ROOT, "build/rtl/guimon_ctrl.spice")
    if not os.path.isfile(netlist):
        raise RecordError("no %s: run make rtl" % netlist)
    t = waves["time"]
    lines = ["* guimon logic power: guimon_ctrl as kit-cell transistors, inputs replayed"] + header + [
        ".include %s" % kit, ".include %s" % netlist,
        "vdd vdd 0 %g" % vdd,
        "vclk clks 0 pulse(0 %g 10n 0.3n 0.3n 30.95n 62.5n)" % vdd, "rclk clks clk 100",
        "vrst rsts 0 pwl(0 0 80n 0 80.3n %g)" % vdd, "rrst rsts rst_n 100",
        "vrng range_hi 0 %g" % (vdd if range_hi else 0.0)]
    for name in INPUTS:
        lines.append("v%s %s 0 pwl(%s)" % (name, name, digital_pwl(t, waves["v(xdut.%s)" % name], vdd, STOP)))
    pins = ports(netlist)
    if pins[-2:] != ["vdd", "vss"] or any(name not in pins for name in DRIVEN):
        raise RecordError("%s: guimon_ctrl's ports are not the ones expected: %s" % (netlist, " ".join(pins)))
    # outputs are left unloaded. the bench's own drivers already carry the loads, so the port
    # buffers count twice, a small excess on the safe side
    nodes = [("0" if p == "vss" else p if p in DRIVEN or p == "vdd" else "o_" + p) for p in pins]
    lines.append("xctl %s guimon_ctrl" % " ".join(nodes))
    lines += [".control", "set num_threads=1", "save i(vdd) v(vdd)", "tran 1n %g 0 2n" % STOP,
              "let pw = -v(vdd)*i(vdd)",
              "meas tran pavg avg pw from=%g to=%g" % WINDOW,
              "let logic_power_uw = pavg*1e6", "print logic_power_uw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m guimon.logic_power", description=__doc__.split("\n\n")[0])
    ap.add_argument("--dir", required=True, help="the conversion bench's run folder ($SIGNOFF_DIR)")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--range-hi", type=int, choices=(0, 1), default=1)
    args = ap.parse_args(argv)
    try:
        waves = read_wrdata(os.path.join(args.dir, "logic_in.txt"), ["v(xdut.%s)" % n for n in INPUTS],
                            header="require", end_time=STOP)
        text = deck(model_header(os.path.join(args.dir, "run.sp")), args.vdd, args.range_hi, waves)
        path = os.path.join(args.dir, "logic_power.sp")
        open(path, "w").write(text)
        done = subprocess.run(["ngspice", "-b", "logic_power.sp"], cwd=args.dir, capture_output=True, text=True)
        open(os.path.join(args.dir, "logic_power.log"), "w").write(done.stdout + done.stderr)
        found = re.findall(r"^logic_power_uw\s*=\s*(\S+)", done.stdout, re.M)
        if done.returncode != 0 or not found or re.search(r"(?m)^Error", done.stdout):
            raise RecordError("ngspice failed on %s (see logic_power.log)" % path)
        logic = float(found[-1])
        total = analog_power(os.path.join(args.dir, "run.log")) + logic
    except RecordError as e:
        print("logic_power: %s" % e, file=sys.stderr)
        return 1
    print(figure_line("logic_power_uw", logic))
    print(figure_line("power_uw", total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
