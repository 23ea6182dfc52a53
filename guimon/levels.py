"""python3 -m guimon.levels [--range 0.8|0.5]"""

import argparse
import sys

REFERENCE_FULL_SCALE = 0.8
FULL_SCALES = (0.8, 0.5)
BITS = 6

# half an LSB into a code, or 3 mV either side of a coarse edge (0.4 V and 0.7 V)
LEVELS_08 = (0.00625, 0.06875, 0.16875, 0.28125, 0.38125, 0.397, 0.403,
             0.58125, 0.697, 0.703, 0.74375, 0.79375)
IDEAL_CODES = (0, 5, 13, 22, 30, 31, 32, 46, 55, 56, 59, 63)
# each level 3 mV from a coarse edge follows a step of at least 0.4 V, so tracking is judged
# where it matters
BENCH_ORDER_08 = (0.00625, 0.79375, 0.00625, 0.06875, 0.74375, 0.16875, 0.703,
                  0.28125, 0.697, 0.38125, 0.58125, 0.8, 0.397, 0.0, 0.403)
# a pedestal or gain error of half an LSB moves these levels to a neighbouring code
MIDCODE_TOL = 1e-6


def is_midcode(level_08):
    """True for a level, given in the 0.8 V range, that sits half an LSB into a code."""
    x = float(level_08) * 2 ** BITS / REFERENCE_FULL_SCALE - 0.5
    return abs(x - round(x)) < MIDCODE_TOL


MIDCODE_08 = tuple(v for v in LEVELS_08 if is_midcode(v))


def _check_full_scale(full_scale):
    fs = float(full_scale)
    if not fs > 0:
        raise ValueError("full scale must be positive, got %r" % (full_scale,))
    return fs


def scale(levels_08, full_scale):
    """Levels given in the 0.8 V range, scaled to full_scale."""
    fs = _check_full_scale(full_scale)
    k = fs / REFERENCE_FULL_SCALE     # exactly 1 for the 0.8 V range
    return tuple(v * k for v in levels_08)


def levels(full_scale=0.8):
    """The twelve levels, in volts, for a full scale."""
    return scale(LEVELS_08, full_scale)


def bench_order(full_scale=0.8):
    """The fifteen levels of the conversion benches in the order they are converted."""
    return scale(BENCH_ORDER_08, full_scale)


def ideal_codes(full_scale=0.8, order=None):
    """Ideal codes of the levels (or of an order given in the 0.8 V range) for a full scale."""
    from guimon.measure import ideal_code
    vals = levels(full_scale) if order is None else scale(order, full_scale)
    return tuple(ideal_code(v, full_scale, BITS) for v in vals)


def main(argv=None):
    ap = argparse.ArgumentParser(description="print the Guimon bench levels")
    ap.add_argument("--range", dest="full_scale", type=float, default=0.8, choices=FULL_SCALES)
    args = ap.parse_args(argv)
    for k, (v, c) in enumerate(zip(levels(args.full_scale), ideal_codes(args.full_scale))):
        print("level_%d = %.6g" % (k, v))
        print("ideal_code_%d = %d" % (k, c))
    return 0


if __name__ == "__main__":
    sys.exit(main())
