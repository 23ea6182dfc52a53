"""Hold-node droop over a conversion, from the hold bench's record.

    python3 -m guimon.droop --file PATH [--skip 1] [--frames 4] [--judged K,K,...] [--levels V,V,...] [--vdd V]
"""

import argparse
import sys

from guimon import pedestal
from guimon.kick import falling_edges, value_at
from guimon.measure import RecordError, figure_line, read_wrdata

# hold is referred to its value REF_DELAY after smp falls and read READ_EARLY before each
# comparator edge of the frame
REF_DELAY = 1e-9
READ_EARLY = 0.2e-9
FRAME = 300e-9
NAMES = ("v(xdut.hold)", "v(xdut.smp)", "v(xdut.cclk)", "v(xdut.fclk)")


def frame_droops(waves, vdd, skip, frames):
    t = waves["time"]
    hold, smp, cclk, fclk = (waves[n] for n in NAMES)
    starts = falling_edges(t, smp, vdd / 2)[skip:]
    if len(starts) < frames:
        raise RecordError("%d sampling edges after the %d skipped, %d frames asked" % (len(starts), skip, frames))
    coarse_all = falling_edges(t, cclk, vdd / 2)
    flash_all = falling_edges(t, fclk, vdd / 2)
    droops = []
    for k, ts in enumerate(starts[:frames]):
        coarse = [e for e in coarse_all if ts < e < ts + FRAME]
        flash = [e for e in flash_all if ts < e < ts + FRAME]
        if len(coarse) != 3 or len(flash) != 1:
            raise RecordError("frame %d (sampled at %.6g s): %d coarse and %d flash edges, 3 and 1 expected"
                              % (k, ts, len(coarse), len(flash)))
        ref = value_at(t, hold, ts + REF_DELAY)
        droops.append(max(abs(value_at(t, hold, e - READ_EARLY) - ref) for e in coarse + flash))
    return droops


def parse_frames(text):
    try:
        frames = tuple(int(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError("frames must be indices separated by commas")
    if not frames or min(frames) < 0 or len(set(frames)) != len(frames):
        raise argparse.ArgumentTypeError("frames must be distinct indices from 0")
    return frames


def split_droops(droops, judged):
    """(worst over the judged frames, worst over the rest or None)."""
    if judged is None:
        return max(droops), None
    if max(judged) >= len(droops):
        raise RecordError("frame %d judged, %d frames read" % (max(judged), len(droops)))
    rest = [d for k, d in enumerate(droops) if k not in judged]
    return max(droops[k] for k in judged), (max(rest) if rest else None)


def build_parser():
    ap = argparse.ArgumentParser(prog="python3 -m guimon.droop", description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", required=True, help="the hold bench's record")
    ap.add_argument("--skip", type=int, default=1, help="frames after reset not judged (default 1)")
    ap.add_argument("--frames", type=int, default=4, help="frames read (default 4)")
    ap.add_argument("--judged", type=parse_frames,
                    help="the frames, counted from 0, whose worst is droop_mv (default all); the worst of the "
                         "others is droop_rest_mv")
    ap.add_argument("--levels", type=pedestal.parse_levels,
                    help="the source's level in each frame after the skipped ones, V, comma separated; "
                         "adds the pedestal figures")
    ap.add_argument("--vdd", type=float, default=1.8, help="supply of the record, V (default 1.8)")
    return ap


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        waves = read_wrdata(args.file, NAMES, header="require")
        droops = frame_droops(waves, args.vdd, args.skip, args.frames)
        worst, rest = split_droops(droops, args.judged)
        steps = []
        if args.levels:
            steps = pedestal.figures(pedestal.frame_errors(waves, args.vdd, args.levels, args.skip))
    except RecordError as e:
        print("droop: %s" % e, file=sys.stderr)
        return 1
    print(figure_line("droop_mv", 1e3 * worst))
    if rest is not None:
        print(figure_line("droop_rest_mv", 1e3 * rest))
    for k, d in enumerate(droops):
        print(figure_line("droop_%d_mv" % k, 1e3 * d))
    for line in steps:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
