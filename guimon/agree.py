import json
import os
import re
import sys

from guimon import conv_post, kit, levels as lv, model
from guimon.measure import RecordError, figure_line
from guimon.model_bench import ROOT, BenchError, Corner, parameters, spice

FULL_SCALE = 0.8
FIRST_LEVEL = 0.4          # the level of the frame after reset (benches/levels.inc)


def transistor_deck(corner):
    """conv08's deck at this corner: the converter on the bench order of levels."""
    def read(*parts):
        with open(os.path.join(ROOT, *parts)) as f:
            return f.read()

    frame = read("benches", "conv_frame.inc")
    adc = os.path.join(ROOT, "spice", "guimon_adc.spice")
    frame, n = re.subn(r"^\.include \.\./spice/guimon_adc\.spice$", ".include %s" % adc, frame, flags=re.M)
    frame, m = re.subn(r"^\.param vdd=1\.8 vref=0\.8$", ".param vdd=%g vref=%g" % (corner.vdd, corner.vref),
                       frame, flags=re.M)
    if n != 1 or m != 1:
        raise BenchError("benches/conv_frame.inc: its include of guimon_adc or its supply line has changed")
    cosim = read("spice", "guimon_ctrl_cosim.spice").replace("$ROOT", ROOT)
    return "\n".join(["agree: guimon_adc in the 0.8 V range on the bench order of levels",
                      ".include %s" % corner.header, ".include %s" % corner.netlist,
                      ".include %s" % corner.cells, ".param fsv=0.8 rngv=1", cosim,
                      read("benches", "levels.inc"), frame, ".end", ""])


def transistor_codes(corner):
    spice(corner, "agree_conv", transistor_deck(corner))
    args = conv_post.build_parser().parse_args(
        ["--range", "0.8", "--vdd", str(corner.vdd), "--file", os.path.join(corner.dir, "conv.txt"),
         "--comparators", os.path.join(corner.dir, "logic_in.txt")])
    try:
        lines = conv_post.run(args)
    except RecordError as e:
        raise BenchError("agree: %s" % e)
    codes = {}
    for line in lines:
        key, _, value = line.partition(" = ")
        if key.startswith("code_"):
            codes[int(key[5:])] = int(float(value))
    order = lv.bench_order(FULL_SCALE)
    if sorted(codes) != list(range(len(order))):
        raise BenchError("agree: conv_post gave codes %s" % sorted(codes))
    return [codes[k] for k in range(len(order))]


def compare(model_codes, transistor_codes, order):
    """(levels off, largest difference) over the twelve levels, each at its first frame."""
    seen, off, worst = set(), 0, 0
    twelve = set(lv.levels(FULL_SCALE))
    for level, a, b in zip(order, model_codes, transistor_codes):
        if level not in twelve or level in seen:
            continue
        seen.add(level)
        off += a != b
        worst = max(worst, abs(a - b))
    if seen != twelve:
        raise BenchError("agree: the bench order misses %d of the twelve levels" % len(twelve - seen))
    return off, worst


def main():
    try:
        corner = Corner()
        params = parameters(corner, FULL_SCALE)
        with open(os.path.join(corner.dir, "parameters.json"), "w") as f:
            json.dump(params, f, indent=1)
        p = model.Parameters.from_json(json.dumps(params))
        order = lv.bench_order(FULL_SCALE)
        previous = (FIRST_LEVEL,) + tuple(order[:-1])
        predicted = [int(c) for c in model.codes_of_levels(p, order, previous)]
        measured = transistor_codes(corner)
        off, worst = compare(predicted, measured, order)
    except (BenchError, kit.KitError, model.ParameterError) as e:
        print("agree: %s" % e, file=sys.stderr)
        return 1
    lines = [figure_line("levels_off", off), figure_line("max_diff_lsb", worst),
             figure_line("offset_sigma_mv", params["comparator"]["offset_sigma"] * 1e3)]
    lines += [figure_line("model_%d" % k, c) for k, c in enumerate(predicted)]
    lines += [figure_line("transistor_%d" % k, c) for k, c in enumerate(measured)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
