"""The datasheet's plots, from the records of a sign-off run (schematic netlists).

    python3 docs/plots.py [RUN]     RUN: build/signoff/guimon (a whole `signoff run`, default)

Writes docs/img/transfer.png (conv08 and conv05 codes against the ideal transfer, per corner),
docs/img/offset.png (cmp_offset's 30 trip points at tt) and docs/img/droop.png (the hold node in
the four frames of the hold bench, per corner). Needs matplotlib. The PNGs are generated files:
committed with this script, remade by running it on a new sign-off run.
"""

import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from guimon import droop, levels as lv                           # noqa: E402
from guimon.measure import ideal_code, read_wrdata, sample_codes   # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
BITS = ["v(code%d)" % k for k in range(5, -1, -1)]
VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}


def codes(path, vdd):
    w = read_wrdata(path, BITS + ["v(valid)", "v(range_q)"], header="require")
    return [c for _, c, _ in sample_codes(w, vdd, BITS, "v(valid)")][:len(lv.BENCH_ORDER_08)]


def transfer(run, out):
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, bench, fs in ((axes[0], "conv08", 0.8), (axes[1], "conv05", 0.5)):
        x = np.linspace(0, fs, 2001)
        ax.step(x * 1e3, [ideal_code(v, fs) for v in x], where="post", color="0.7", lw=1, label="ideal")
        vin = lv.scale(lv.BENCH_ORDER_08, fs)
        for corner, mark in (("tt", "o"), ("ss_cold", "v"), ("ff_hot", "^")):
            path = os.path.join(run, "spec", bench, corner, "conv.txt")
            if os.path.exists(path):
                ax.plot([v * 1e3 for v in vin], codes(path, VDD[corner]), mark, ms=5, mfc="none", label=corner)
        ax.set_title("%s: 0 to %g V range (schematic)" % (bench, fs), fontsize=9)
        ax.set_xlabel("input, mV")
        ax.set_ylabel("code")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def offset(run, out):
    vals = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "cmp_offset", "tt_sample_*", "run.log"))):
        found = re.findall(r"^offset_mv\s*=\s*(\S+)", open(log).read(), re.M)
        if found:
            vals.append(float(found[-1]))
    if not vals:
        return
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    ax.hist(vals, bins=12, color="C0")
    ax.set_title("flash comparator offset, tt, %d samples: sigma %.2f mV (schematic)" % (len(vals), np.std(vals)), fontsize=8)
    ax.set_xlabel("trip point hold - f4, mV")
    ax.set_ylabel("samples")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def droop_plot(run, out):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for k, corner in enumerate(("tt", "ss_cold", "ff_hot")):
        path = os.path.join(run, "spec", "hold", corner, "hold.txt")
        if not os.path.exists(path):
            continue
        w = read_wrdata(path, droop.NAMES, header="require")
        d = droop.frame_droops(w, VDD[corner], 1, 4)
        ax.bar(np.arange(4) + 0.25 * k, [1e3 * x for x in d], width=0.25, label=corner)
    ax.axhline(1.95, color="r", lw=1, label="limit 1.95 mV")
    ax.set_xticks(np.arange(4) + 0.25)
    ax.set_xticklabels(["0.00625 V\nto 0.8", "0.79375 V\nto 0", "0.38125 V\nto 0", "0.38125 V\nto 0.8"], fontsize=7)
    ax.set_ylabel("droop, mV")
    ax.set_yscale("log")
    ax.set_title("hold droop before the comparator edges (schematic)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/guimon"
    os.makedirs(os.path.join(HERE, "img"), exist_ok=True)
    transfer(run, os.path.join(HERE, "img", "transfer.png"))
    offset(run, os.path.join(HERE, "img", "offset.png"))
    droop_plot(run, os.path.join(HERE, "img", "droop.png"))


if __name__ == "__main__":
    main(sys.argv)
