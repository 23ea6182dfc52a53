"""python3 -m guimon.conv_post --range 0.8|0.5 --file PATH [--order ...] [--count N]"""

import argparse
import sys

import numpy as np

from guimon import levels as lv
from guimon.measure import (RecordError, code_errors, figure_line, ideal_code, read_wrdata, sample_codes,
                            worst)

DEFAULT_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")
DEFAULT_VALID = "v(valid)"
DEFAULT_RANGE_Q = "v(range_q)"
COMPARATORS = ("v(xdut.cmp_c)",) + tuple("v(xdut.q%d)" % j for j in range(1, 8))


def parse_order(text):
    if text == "bench":
        return lv.BENCH_ORDER_08
    if text == "levels":
        return lv.LEVELS_08
    try:
        vals = tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError("order must be 'bench', 'levels' or volts separated by commas")
    if not vals:
        raise argparse.ArgumentTypeError("empty order")
    for v in vals:
        if not 0 <= v <= lv.REFERENCE_FULL_SCALE:
            raise argparse.ArgumentTypeError("level %g V outside the 0.8 V range" % v)
    return vals


def short_name(vector):
    return vector[vector.rfind(".") + 1:].rstrip(")")


def check_comparators(path, times, vdd, end_time):
    """Count the bubbled frames of the flash; fail on a stuck or undecided comparator."""
    waves = read_wrdata(path, COMPARATORS, end_time=end_time, header="require")
    t = waves["time"]

    # stuck outputs
    after = t >= times[0]
    for name in COMPARATORS:
        high = waves[name][after] > vdd / 2
        steps = np.diff(high.astype(int))
        if not (np.any(steps > 0) and np.any(steps < 0)):
            if steps.any():
                how = "crosses vdd/2 one way only"
            else:
                how = "stays %s" % ("high" if high[0] else "low")
            raise RecordError("%s: %s never toggles from %.6g s on (%s)"
                              % (path, short_name(name), times[0], how))

    # flash pattern at each valid pulse
    bubbles = 0
    for time in times:
        bits = []
        for name in COMPARATORS[1:]:
            v = float(np.interp(time, t, waves[name]))
            if 0.25 * vdd < v < 0.75 * vdd:
                raise RecordError("%s: %s undecided (%.3f V) at %.6g s" % (path, short_name(name), v, time))
            bits.append(v > vdd / 2)
        if any(upper and not lower for lower, upper in zip(bits, bits[1:])):
            bubbles += 1
    return bubbles


def build_parser():
    ap = argparse.ArgumentParser(prog="python3 -m guimon.conv_post",
                                 description="codes and worst error of a conversion bench record")
    ap.add_argument("--range", dest="full_scale", required=True, type=float, choices=lv.FULL_SCALES,
                    help="full scale converted, V")
    ap.add_argument("--file", required=True, help="the bench's wrdata record")
    ap.add_argument("--order", type=parse_order, default=lv.BENCH_ORDER_08,
                    help="levels in conversion order, in the 0.8 V range: 'bench' (default, "
                         "the fifteen frames), 'levels' (the twelve ascending) or volts, "
                         "comma separated")
    ap.add_argument("--count", type=int, default=None,
                    help="use the first COUNT levels of the order (default: all)")
    ap.add_argument("--vdd", type=float, default=1.8, help="logic supply of the record, V (default 1.8)")
    ap.add_argument("--bits", default=",".join(DEFAULT_BITS),
                    help="code bit vectors, MSB first, comma separated")
    ap.add_argument("--valid", default=DEFAULT_VALID, help="valid vector")
    ap.add_argument("--range-q", default=DEFAULT_RANGE_Q,
                    help="range flag vector, or 'none' where the record has none")
    ap.add_argument("--range-q-high", type=float, default=0.8, choices=lv.FULL_SCALES,
                    help="the range that range_q high stands for (default 0.8)")
    ap.add_argument("--end-time", type=float, default=None,
                    help="the record must reach this time, s (a shorter one is truncated)")
    ap.add_argument("--allow-extra", action="store_true",
                    help="ignore valid codes after the last level instead of failing")
    ap.add_argument("--comparators", default=None,
                    help="the bench's record of the comparator outputs (cmp_c, q1 .. q7): fail on a "
                         "stuck or undecided comparator and print the bubbled frames")
    ap.add_argument("--table", action="store_true",
                    help="print a table of level, ideal code, code and error instead of figures")
    return ap


def run(args):
    order = tuple(args.order)
    if args.count is not None:
        if not 1 <= args.count <= len(order):
            raise RecordError("--count %d: the order has %d levels" % (args.count, len(order)))
        order = order[:args.count]
    fs = args.full_scale
    vin = lv.scale(order, fs)
    bits = [b.strip() for b in args.bits.split(",") if b.strip()]
    names = bits + [args.valid]
    extra = []
    if args.range_q.lower() != "none":
        names.append(args.range_q)
        extra.append(args.range_q)
    waves = read_wrdata(args.file, names, end_time=args.end_time, header="require")
    found = sample_codes(waves, args.vdd, bits, args.valid, extra=extra)
    if len(found) < len(order):
        raise RecordError("%d valid codes in %s, %d levels expected" % (len(found), args.file, len(order)))
    if len(found) > len(order) and not args.allow_extra:
        raise RecordError("%d valid codes in %s, only %d levels (use --allow-extra to ignore the rest)"
                          % (len(found), args.file, len(order)))
    found = found[:len(order)]
    if extra:
        want_high = (fs == args.range_q_high)
        for k, (t, _, ex) in enumerate(found):
            q = ex[args.range_q]
            if 0.25 * args.vdd < q < 0.75 * args.vdd:
                raise RecordError("range_q undecided (%.3f V) at %.6g s" % (q, t))
            if (q > args.vdd / 2) != want_high:
                raise RecordError("range_q is %s at %.6g s but the record is checked for the %g V range"
                                  % ("high" if q > args.vdd / 2 else "low", t, fs))
    bubbles = None
    if args.comparators:
        bubbles = check_comparators(args.comparators, [t for t, _, _ in found], args.vdd,
                                    end_time=waves["time"][-1])
    codes = [c for _, c, _ in found]
    errs = code_errors(codes, vin, fs)
    if args.table:
        rows = ["level_V   ideal  code  error_LSB"]
        ideal = [ideal_code(v, fs) for v in vin]
        rows += ["%-9.6g %5d %5d %+6d" % (v, i, c, c - i) for v, i, c in zip(vin, ideal, codes)]
        return rows
    k_worst, e_worst = worst(errs)
    lines = [figure_line("max_err_lsb", e_worst), figure_line("worst_k", k_worst)]
    midcode = [e for e, v in zip(errs, order) if lv.is_midcode(v)]
    if midcode:
        lines.append(figure_line("midcode_err_lsb", max(midcode)))
    lines += [figure_line("code_%d" % k, c) for k, c in enumerate(codes)]
    if bubbles is not None:
        lines.append(figure_line("bubbles", bubbles))
    return lines


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        lines = run(args)
    except RecordError as e:
        print("conv_post: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
