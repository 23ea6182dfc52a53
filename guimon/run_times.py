"""Wall time of each run of a sign-off, read from its run folders.

signoff writes each step's command line to LOG.cmd as it starts the step, and the step writes
LOG as it goes, so a step lasts from LOG.cmd's modification time to LOG's. A run folder
(spec/BENCH/POINT, or a planted fault's rerun) lasts from its first step's start to its last
step's end; a folder inside another run folder is counted in that one. The times are wall
times, with whatever else was running beside them.

    python3 -m guimon.run_times build/signoff/guimon [more folders]

prints a Markdown table of each bench and corner: its runs, the longest and their sum.
"""
import argparse
import collections
import pathlib
import re
import sys


def run_folders(root):
    """Yield (folder, start, end) for every folder under root that holds a step."""
    spans = {}
    for cmd in root.rglob("*.cmd"):
        log = cmd.with_suffix("")
        if not log.exists():
            raise SystemExit(f"run_times: {cmd} has no {log.name}: the step never wrote its log")
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        first, last = spans.get(cmd.parent, (start, end))
        spans[cmd.parent] = (min(first, start), max(last, end))
    for folder, (start, end) in sorted(spans.items()):
        # a planted fault's rerun (faults/NAME/run/...) lies inside its fault's own step
        if any(parent in spans for parent in folder.parents):
            continue
        yield folder, start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("roots", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    rows = []
    for root in args.roots:
        if not root.is_dir():
            raise SystemExit(f"run_times: {root} is not a folder")
        for folder, start, end in run_folders(root):
            parts = folder.relative_to(root).parts
            # spec/BENCH/POINT for the rows' runs; anything else (faults, extraction, DRC) by its path
            if len(parts) == 3 and parts[0] == "spec":
                bench, point = parts[1], parts[2]
            else:
                bench, point = "/".join(parts), "-"
            rows.append((root.name, bench, point, end - start))
    if not rows:
        raise SystemExit("run_times: no step found")
    # one line a bench and corner: a corner's mismatch samples (POINT_sample_N) go with it
    groups = collections.defaultdict(list)
    for config, bench, point, seconds in rows:
        groups[(config, bench, re.sub(r"_sample_\d+$", "", point))].append(seconds)
    print("| configuration | bench | corner | runs | longest run (s) | sum of runs (s) |")
    print("|---|---|---|---|---|---|")
    for (config, bench, corner), times in sorted(groups.items()):
        print(f"| {config} | {bench} | {corner} | {len(times)} | {max(times):.0f} | {sum(times):.0f} |")
    print()
    print(f"all: {len(rows)} runs, {sum(t for *_, t in rows):.0f} s of wall time summed over runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
