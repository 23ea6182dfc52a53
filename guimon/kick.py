"""Kickback at the comparators' decisions, from a conversion bench record.

    python3 -m guimon.kick --file PATH --lsb LSB_V [--vdd V]
"""

import argparse
import sys

import numpy as np

from guimon.measure import RecordError, figure_line, read_wrdata

# the input difference is read before the clock edge and again once the pair has turned on
BEFORE = 0.5e-9
AFTER = 1.0e-9
CLOCKS = ("v(xdut.cclk)", "v(xdut.fclk)")
COARSE = ("v(xdut.xcc.ip)", "v(xdut.xcc.in)")
FLASH = tuple(("v(xdut.xfl.xc%d_ip)" % j, "v(xdut.xfl.xc%d_in)" % j) for j in range(1, 8))


def falling_edges(t, v, threshold):
    """Times where v falls through threshold (linear interpolation)."""
    above = v > threshold
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for i in idx:
        v0, v1 = v[i], v[i + 1]
        out.append(t[i] + (threshold - v0) * (t[i + 1] - t[i]) / (v1 - v0))
    return out


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise RecordError("no sample at %.6g s: the record covers %.6g..%.6g s" % (when, t[0], t[-1]))
    return float(np.interp(when, t, v))


def decisions(waves, vdd, clock, pairs, before=BEFORE, after=AFTER):
    """[(edge time, comparator index, d0, d1)] for each falling edge of clock and each pair."""
    t = waves["time"]
    found = []
    for edge in falling_edges(t, waves[clock], vdd / 2):
        for j, (p, n) in enumerate(pairs):
            d0 = value_at(t, waves[p], edge - before) - value_at(t, waves[n], edge - before)
            d1 = value_at(t, waves[p], edge + after) - value_at(t, waves[n], edge + after)
            found.append((edge, j, d0, d1))
    return found


def worst_kick(found, lsb):
    """(largest |d1 - d0| among decisions with |d0| < lsb, their count); fails if none."""
    near = [abs(d1 - d0) for _, _, d0, d1 in found if abs(d0) < lsb]
    if not near:
        raise RecordError("no decision within one LSB of its trip point: nothing to judge")
    return max(near), len(near)


def build_parser():
    ap = argparse.ArgumentParser(prog="python3 -m guimon.kick", description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", required=True, help="the bench's kick record")
    ap.add_argument("--lsb", required=True, type=float, help="one LSB of the range converted, V")
    ap.add_argument("--vdd", type=float, default=1.8, help="supply of the record, V (default 1.8)")
    return ap


def main(argv=None):
    args = build_parser().parse_args(argv)
    names = list(CLOCKS) + list(COARSE) + [n for pair in FLASH for n in pair]
    try:
        waves = read_wrdata(args.file, names, header="require")
        found = decisions(waves, args.vdd, CLOCKS[0], [COARSE]) + decisions(waves, args.vdd, CLOCKS[1], FLASH)
        if not found:
            raise RecordError("%s: no comparator clock edge in the record" % args.file)
        kick, count = worst_kick(found, args.lsb)
    except RecordError as e:
        print("kick: %s" % e, file=sys.stderr)
        return 1
    print(figure_line("kick_mv", 1e3 * kick))
    print(figure_line("kick_count", count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
