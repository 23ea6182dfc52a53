"""python3 docs/plots.py [RUN]     RUN: build/signoff/guimon (a whole `signoff run`, default)"""

import csv
import glob
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from guimon import droop, levels as lv, model                    # noqa: E402
from guimon.measure import (dnl_inl, ideal_code, read_wrdata, sample_codes,  # noqa: E402
                            transfer_from_histogram)

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BITS = ["v(code%d)" % k for k in range(5, -1, -1)]
VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}


def need(path):
    if not os.path.exists(path):
        raise SystemExit("plots: %s is missing" % path)
    return path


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
            path = need(os.path.join(run, "spec", bench, corner, "conv.txt"))
            ax.plot([v * 1e3 for v in vin], codes(path, VDD[corner]), mark, ms=5, mfc="none", label=corner)
        ax.set_title("%s: 0 to %g V range (flash extracted)" % (bench, fs), fontsize=9)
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
        raise SystemExit("plots: %s has no cmp_offset samples at tt" % run)
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    ax.hist(vals, bins=12, color="C0")
    ax.set_title("flash comparator offset, tt, %d samples: sigma %.2f mV (extracted)" % (len(vals), np.std(vals)), fontsize=8)
    ax.set_xlabel("trip point hold - f4, mV")
    ax.set_ylabel("samples")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def droop_plot(run, out):
    names = ["0.00625\nto 0.8", "0.79375\nto 0", "0.38125\nto 0", "0.38125\nto 0.8", "0.20625\nto 0.8",
             "0.60625\nto 0", "0.74375", "0.74375", "0.06875", "0.00625", "0.79375"]
    fig, ax = plt.subplots(figsize=(7, 3.4))
    for k, corner in enumerate(("tt", "ss_cold", "ff_hot")):
        path = need(os.path.join(run, "spec", "hold", corner, "hold.txt"))
        w = read_wrdata(path, droop.NAMES, header="require")
        d = droop.frame_droops(w, VDD[corner], 1, len(names))
        ax.bar(np.arange(len(names)) + 0.25 * k, [1e3 * x for x in d], width=0.25, label=corner)
    ax.axhline(1.95, color="r", lw=1, label="limit 1.95 mV")
    ax.set_xticks(np.arange(len(names)) + 0.25)
    ax.set_xticklabels(names, fontsize=6)
    ax.set_xlabel("level in each frame, V (the first six stepped after sampling, the last five still)", fontsize=7)
    ax.set_ylabel("droop, mV")
    ax.set_title("hold droop before the comparator edges, frames in the bench's order (flash extracted)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def hold_levels():
    with open(os.path.join(ROOT, "signoff", "guimon.toml"), "rb") as f:
        benches = {b["name"]: b for b in tomllib.load(f)["bench"]}
    return [float(x) for x in re.search(r"--levels (\S+)", benches["hold"]["post"]).group(1).split(",")]


def pedestal_plot(run, out):
    """Hold at the first coarse and at the flash decision against hold before the sampling edge,
    from the hold bench's post at each corner."""
    levels = hold_levels()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        text = open(need(os.path.join(run, "spec", "hold", corner, "post.log"))).read()
        figure = {k: float(v) for k, v in re.findall(r"^(\w+) = (%s)$" % NUMBER, text, re.M)}
        order = np.argsort(levels)
        for kind, style in (("coarse", "-o"), ("flash", "--^")):
            try:
                y = [figure["%s_%d_mv" % (kind, k)] for k in order]
            except KeyError as e:
                raise SystemExit("plots: %s hold %s has no %s" % (run, corner, e))
            ax.plot([levels[k] * 1e3 for k in order], y, style, color=CORNER_COLOURS[corner], ms=4,
                    mfc="none", label="%s, %s decision" % (corner, kind))
    ax.set_xlabel("input, mV")
    ax.set_ylabel("hold error, mV")
    ax.set_title("pedestal against input (flash extracted)", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def model_params(run, bench, corner="ss_cold"):
    path = os.path.join(run, "spec", bench, corner, "parameters.json")
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return model.Parameters.from_json(f.read())


def one_draw(draws, k):
    return model.Draws(*(getattr(draws, name)[k:k + 1] for name in
                         ("string_error", "ladder_error", "coarse_vth", "flash_vth")))


def linearity_plot(run, out):
    """The 500 draws of model.yields (same seed): worst |INL| and |DNL| of each range, and the
    INL and DNL of the draw with the median worst INL in the 0.8 V range."""
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.2))
    median = None
    for bench, fs, colour in (("model08", 0.8, "C0"), ("model05", 0.5, "C1")):
        p = model_params(run, bench)
        if p is None:
            raise SystemExit("plots: %s has no %s parameters at ss_cold" % (run, bench))
        draws, _ = model.seeded_draws(p, 500, 1)
        lin = model.linearity(p, draws)
        inl = np.array([i for _, i, _ in lin])
        dnl = np.array([d for _, _, d in lin])
        bins = np.linspace(0, 1.5, 31)
        axes[0].hist(inl, bins=bins, histtype="step", color=colour, label="0 to %g V" % fs)
        axes[1].hist(dnl, bins=bins, histtype="step", color=colour, label="0 to %g V" % fs)
        if bench == "model08":
            k = int(np.argsort(inl)[len(inl) // 2])
            median = (p, one_draw(draws, k))
    for ax, what in ((axes[0], "worst |INL|"), (axes[1], "worst |DNL|")):
        ax.axvline(1.0, color="r", lw=1)
        ax.set_xlabel("%s, LSB" % what)
        ax.set_ylabel("draws of 500")
        ax.set_title("%s, model, ss_cold parameters" % what, fontsize=8)
        ax.legend(fontsize=7)
    if median is not None:
        p, d = median
        codes = model.convert(p, d, model.ramp(p), previous=model.ramp(p))[0]
        t = transfer_from_histogram(np.bincount(codes, minlength=64), p.full_scale, model.BITS)
        lin = dnl_inl(t, method="ideal")
        axes[2].plot(np.arange(64), lin.inl, ".-", ms=3, lw=0.8, label="INL")
        axes[2].plot(np.arange(64), lin.dnl, ".-", ms=3, lw=0.8, label="DNL")
        axes[2].set_xlabel("code")
        axes[2].set_ylabel("LSB")
        axes[2].set_title("median draw, 0 to 0.8 V, model, ss_cold", fontsize=8)
        axes[2].legend(fontsize=7)
        axes[2].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


OFFSET_ROWS = ("cmp_offset", "cmp_offset_low_cm", "cmp_offset_high_cm")


def offset_rows(run):
    """The cmp_offset rows' sigmas at tt in the run, mV, by common mode in volts and netlist."""
    config = {}
    for name in ("guimon.limits.toml", "guimon.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as f:
            config.update({row["name"]: row for row in tomllib.load(f).get("spec", [])})
    with open(os.path.join(ROOT, "benches", "cmp_offset.sp")) as f:
        default_cm = float(re.search(r"^\.param cm=(\S+)", f.read(), re.M).group(1))
    path = os.path.join(run, "spec", "values.csv")
    found = {}
    if os.path.exists(path):
        with open(path) as f:
            for row in csv.DictReader(f):
                if row["row"] not in OFFSET_ROWS or not row["where"].startswith("tt"):
                    continue
                # a run with --at names its common mode in the where column
                swept = re.search(r"\bcm=(%s)" % NUMBER, row["where"])
                cm = float(swept.group(1)) if swept else config[row["row"]].get("at", {}).get("cm", default_cm)
                found[(float(cm), row["netlist"])] = float(row["value"])
    return found


def common_mode_plot(run, out):
    """Offset sigma of one comparator against its common mode: the model benches' shares (schematic
    comparator) at every corner that they run, and the cmp_offset rows where the run holds them."""
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    for bench, corners, style in (("model08", ("tt", "ss_cold", "ff_hot"), "-o"), ("model05", ("ss_cold",), "--^")):
        for corner in corners:
            p = model_params(run, bench, corner)
            if p is None:
                raise SystemExit("plots: %s has no %s parameters at %s" % (run, bench, corner))
            sigma = [p.offset_sigma(k) * 1e3 for k in range(len(p.common_modes))]
            ax.plot(p.common_modes * 1e3, sigma, style, color=CORNER_COLOURS[corner], ms=3,
                    label="%s, %s" % (bench, corner))
    # the rows run on the extracted bank (their cell is guimon_flash), whatever the table's netlist column says
    measured = offset_rows(run)
    cm = sorted({x for x, _ in measured})
    if cm:
        value = {x: v for (x, _), v in measured.items()}
        ax.plot([x * 1e3 for x in cm], [value[x] for x in cm], "kD", mfc="none", ms=5,
                label="cmp_offset rows, tt, 30 samples, bank extracted")
    ax.axhline(2.5, color="r", lw=1, label="2.5 mV")
    ax.set_xlabel("common mode, mV")
    ax.set_ylabel("offset sigma, mV")
    ax.set_ylim(bottom=0)
    ax.set_title("offset against common mode", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def sndr_plot(run, out):
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    for bench, fs, colour in (("model08", 0.8, "C0"), ("model05", 0.5, "C1")):
        p = model_params(run, bench)
        if p is None:
            raise SystemExit("plots: %s has no %s parameters at ss_cold" % (run, bench))
        y = model.yields(p, count=500, seed=1)
        ax.hist(y.sndr_db, bins=np.linspace(30, 38, 33), histtype="step", color=colour,
                label="0 to %g V" % fs)
    ax.axvline(34.0, color="r", lw=1, label="34 dB")
    ax.set_xlabel("SNDR, dB (99.6 kHz, 2 MS/s, 1024 samples)")
    ax.set_ylabel("draws of 500")
    ax.set_title("SNDR, model, ss_cold parameters", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/guimon"
    os.makedirs(os.path.join(HERE, "img"), exist_ok=True)
    transfer(run, os.path.join(HERE, "img", "transfer.png"))
    offset(run, os.path.join(HERE, "img", "offset.png"))
    droop_plot(run, os.path.join(HERE, "img", "droop.png"))
    pedestal_plot(run, os.path.join(HERE, "img", "pedestal.png"))
    linearity_plot(run, os.path.join(HERE, "img", "linearity.png"))
    sndr_plot(run, os.path.join(HERE, "img", "sndr.png"))
    common_mode_plot(run, os.path.join(HERE, "img", "offset_cm.png"))


if __name__ == "__main__":
    main(sys.argv)
