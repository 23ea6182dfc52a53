"""Sampling pedestal over the input range, from the hold bench's record (printed by guimon.droop
with --levels)."""

import argparse

from guimon.kick import falling_edges, value_at
from guimon.measure import RecordError, figure_line

# hold is tracked up to TRACK_EARLY before smp falls and read READ_EARLY before each decision edge.
# the flash clock's own edge starts to pull hold about 0.3 ns ahead of its midpoint, so the
# reading keeps clear of it
TRACK_EARLY = 0.5e-9
READ_EARLY = 0.5e-9
FRAME = 300e-9
# a frame whose tracked value is this far from its level was not the level's frame
LEVEL_TOL = 5e-3
NAMES = ("v(xdut.hold)", "v(xdut.smp)", "v(xdut.cclk)", "v(xdut.fclk)")


def parse_levels(text):
    try:
        levels = tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError("levels must be volts separated by commas")
    if not levels:
        raise argparse.ArgumentTypeError("no levels given")
    return levels


def frame_errors(waves, vdd, levels, skip):
    """[(tracked, error at the first coarse decision, error at the flash decision)] a level each."""
    t = waves["time"]
    hold, smp, cclk, fclk = (waves[n] for n in NAMES)
    starts = falling_edges(t, smp, vdd / 2)[skip:]
    if len(starts) < len(levels):
        raise RecordError("%d sampling edges after the %d skipped, %d levels" % (len(starts), skip, len(levels)))
    coarse_all = falling_edges(t, cclk, vdd / 2)
    flash_all = falling_edges(t, fclk, vdd / 2)
    out = []
    for k, (ts, level) in enumerate(zip(starts, levels)):
        coarse = [e for e in coarse_all if ts < e < ts + FRAME]
        flash = [e for e in flash_all if ts < e < ts + FRAME]
        if len(coarse) != 3 or len(flash) != 1:
            raise RecordError("frame %d (sampled at %.6g s): %d coarse and %d flash edges, 3 and 1 expected"
                              % (k, ts, len(coarse), len(flash)))
        tracked = value_at(t, hold, ts - TRACK_EARLY)
        if abs(tracked - level) > LEVEL_TOL:
            raise RecordError("frame %d (sampled at %.6g s): hold tracked %.4f V, level %.4f V"
                              % (k, ts, tracked, level))
        at_coarse = value_at(t, hold, coarse[0] - READ_EARLY) - tracked
        at_flash = value_at(t, hold, flash[0] - READ_EARLY) - tracked
        out.append((tracked, at_coarse, at_flash))
    return out


def figures(errors):
    every = [e for _, c, f in errors for e in (c, f)]
    lines = [figure_line("pedestal_span_mv", 1e3 * (max(every) - min(every))),
             figure_line("pedestal_mean_mv", 1e3 * sum(every) / len(every))]
    for k, (_, c, f) in enumerate(errors):
        lines.append(figure_line("coarse_%d_mv" % k, 1e3 * c))
        lines.append(figure_line("flash_%d_mv" % k, 1e3 * f))
    return lines

