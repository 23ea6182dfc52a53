"""Kickback at the comparators' decisions, from a conversion bench record, or the monitored
node's disturbance, from the node_kick bench's record.

    python3 -m guimon.kick --file PATH --lsb LSB_V [--vdd V]
    python3 -m guimon.kick --node --file PATH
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
NODE = ("v(node)", "v(lev)", "v(judge)", "v(vin)")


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


def node_deviations(waves):
    """[(level, largest |node - level|)] for each judged stretch of the record, in order."""
    node, level, judge = (np.asarray(waves[n]) for n in NODE[:3])
    judged = judge > 0.5
    starts = np.nonzero(judged & ~np.concatenate(([False], judged[:-1])))[0]
    ends = np.nonzero(judged & ~np.concatenate((judged[1:], [False])))[0]
    if not len(starts):
        raise RecordError("no judged stretch in the record")
    out = []
    for i, j in zip(starts, ends):
        if j - i < 2:
            raise RecordError("a judged stretch at %.6g s holds %d samples" % (waves["time"][i], j - i + 1))
        levels = level[i:j + 1]
        if np.ptp(levels) > 1e-6:
            raise RecordError("the level moves within the judged stretch at %.6g s" % waves["time"][i])
        out.append((float(levels[0]), float(np.max(np.abs(node[i:j + 1] - levels)))))
    return out


def build_parser():
    ap = argparse.ArgumentParser(prog="python3 -m guimon.kick", description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", required=True, help="the bench's kick record")
    ap.add_argument("--lsb", type=float, help="one LSB of the range converted, V (decisions' kick)")
    ap.add_argument("--node", action="store_true", help="the monitored node's deviation instead")
    ap.add_argument("--vdd", type=float, default=1.8, help="supply of the record, V (default 1.8)")
    return ap


def main(argv=None):
    ap = build_parser()
    args = ap.parse_args(argv)
    if args.node:
        return node_main(args)
    if args.lsb is None:
        ap.error("--lsb is required without --node")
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


def node_main(args):
    try:
        found = node_deviations(read_wrdata(args.file, NODE, header="require"))
    except RecordError as e:
        print("kick: %s" % e, file=sys.stderr)
        return 1
    print(figure_line("node_kick_mv", 1e3 * max(d for _, d in found)))
    for k, (level, d) in enumerate(found):
        print(figure_line("node_kick_%d_mv" % k, 1e3 * d))
    return 0


if __name__ == "__main__":
    sys.exit(main())
