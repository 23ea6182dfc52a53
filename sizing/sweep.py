#!/usr/bin/env python3
"""Guimon sizing sweeps: device tables from the sky130A models through ngspice.

    python3 sizing/sweep.py [--jobs 1|2] [--work DIR] [--keep]
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")

# sweep settings
CONDITIONS = (            # (name, model library section, vdd, temperature)
    ("tt", "tt", 1.8, 27.0),
    ("ss", "ss", 1.7, -40.0),
)
PASSIVE_CONDITIONS = CONDITIONS + (
    ("hh_cold", "hh", 1.7, -40.0),   # resistors and capacitors high, cold
    ("ll_hot", "ll", 1.9, 125.0),    # resistors and capacitors low, hot
)
DEVICES = {               # name: (polarity, shortest L in the kit's bins)
    "nfet_01v8": ("n", 0.15),
    "pfet_01v8": ("p", 0.15),
    "nfet_01v8_lvt": ("n", 0.15),
    "pfet_01v8_lvt": ("p", 0.35),   # no model bin below 0.35 um in this kit
}
GMID_L = (0.15, 0.5, 1.0, 2.0, 4.0)   # the shortest is replaced by the device's minimum
GMID_W = 5.0
GMID_VDS = 0.6
VGS_MAX = 1.8
VGS_STEP = 0.01           # simulated step; the table keeps every TABLE_EVERY-th point
TABLE_EVERY = 2
VTH_L = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
VTH_VDS = 0.85
VTH_STEP = 0.002
VTH_VGS_MAX = 1.2
VTH_I_SQ = 100e-9          # constant-current criterion: 100 nA x W/L
HEADROOM_L = (1.0, 2.0)
HEADROOM_VBS = (0.0, 0.2)  # well above source, V
HEADROOM_J = (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)   # uA/um
DIFF_EXT = 0.29            # source/drain diffusion length for ad/as/pd/ps, um

INV_RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
INV_WN = 2.0               # the measured stage's nfet width, um (chain W/4, W, 4W, 16W; W/4 >= 0.42)
INV_L = 0.15
LATCH_WN = (0.42, 1.0, 2.0, 4.0, 8.0)
LATCH_RATIOS = (1.0, 2.0)
LATCH_CL = (0.0, 5e-15)    # extra load per node, F
LATCH_L = (0.15, 0.5)
LATCH_STOP = 20e-9        # a latch not past 100 mV by then is listed without tau
LATCH_IMB = 1e-9           # imbalance current into one node after release, A
TG_W = (1.0, 2.0, 4.0, 8.0, 16.0, 64.0)   # Ron departs from 1/W: narrow gates have a higher Vth
TG_LN = 0.15
TG_LP = 0.35               # pfet_01v8_lvt minimum
TG_VDS = 0.01
TG_VMAX = 0.8
TG_STEP = 0.01
RES_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
RES_L = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
MIM_SIDES = (10.0, 20.0, 30.0)

NGSPICE_TIMEOUT_S = 600    # a run past this is an error, never a result


class SweepError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    lib = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise SweepError("kit model library not found: %s" % lib)
    return root


def kit_lib():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                             timeout=60).stdout
    except FileNotFoundError:
        raise SweepError("ngspice not found on PATH")
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise SweepError("cannot read the ngspice version")
    return "ngspice-" + m.group(1)


def kit_version():
    """The kit build named in the tables' first line (from the kit's nodeinfo.json)."""
    path = os.path.join(pdk_root(), "sky130A", ".config", "nodeinfo.json")
    try:
        import json
        with open(path) as f:
            info = json.load(f)
        return "open_pdks %s, sky130_fd_pr %s" % (info["build"]["open_pdks"],
                                                  info["reference"]["sky130_fd_pr"][:8])
    except (OSError, KeyError, TypeError, ValueError):
        return "build not recorded"


def geom(w):
    """Single-finger diffusion geometry in um (the kit's models take um)."""
    a = w * DIFF_EXT
    p = 2.0 * (w + DIFF_EXT)
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (a, a, p, p)


def mos(name, d, g, s, b, dev, w, l):
    return "X%s %s %s %s %s sky130_fd_pr__%s w=%.4g l=%.4g %s" % (
        name, d, g, s, b, dev, w, l, geom(w))


def probe(inst, dev, par):
    return "@m.x%s.msky130_fd_pr__%s[%s]" % (inst.lower(), dev, par)


def header(lib, temp, title):
    return "\n".join([
        "* %s" % title,
        ".lib %s %s" % (kit_lib(), lib),
        ".option temp=%g" % temp,
        ".option tnom=27",
    ])


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", "set noaskquit"] + lines + ["quit", ".endc", ".end", ""])


def save_lines(vecs, per_line=6):
    return ["save " + " ".join(vecs[i:i + per_line]) for i in range(0, len(vecs), per_line)]


# deck runner
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR_PATTERNS = (r"^\s*Error", r"could not find a valid modelname", r"singular matrix",
                  r"Timestep too small", r"simulation\(s\) aborted", r"no simulations run")


def run_deck(workdir, name, text, outputs):
    """Run one deck in its own folder; return {output: path}. Any failure raises."""
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    for o in outputs:
        p = os.path.join(d, o)
        if os.path.exists(p):
            os.remove(p)
    try:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, capture_output=True,
                           text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SweepError("%s: ngspice ran past %d s" % (name, NGSPICE_TIMEOUT_S))
    log = r.stdout + r.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise SweepError("%s: ngspice exit %d, see %s" % (name, r.returncode, d))
    for pat in ERROR_PATTERNS:
        m = re.search(pat, log, re.MULTILINE | re.IGNORECASE)
        if m:
            line = log[m.start():log.find("\n", m.start())]
            raise SweepError("%s: ngspice reported '%s', see %s" % (name, line.strip(), d))
    paths = {}
    for o in outputs:
        p = os.path.join(d, o)
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            raise SweepError("%s: ngspice wrote no %s, see %s" % (name, o, d))
        paths[o] = p
    return paths


def read_wr(path, expect=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SweepError("%s: no data rows" % path)
    names = lines[0].split()
    cols = [[] for _ in names]
    for i, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(names):
            raise SweepError("%s line %d: %d columns, header has %d" % (path, i, len(parts), len(names)))
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            raise SweepError("%s line %d: not numeric" % (path, i))
        for c, v in zip(cols, vals):
            c.append(v)
    data = dict(zip(names, cols))
    for n in expect or ():
        if n not in data:
            raise SweepError("%s: column %s missing" % (path, n))
    return names[0], data


def crossing(x, y, level, rising=None, start=0):
    """First x where y crosses level (linear interpolation), from index start."""
    for i in range(max(start, 1), len(y)):
        a, b = y[i - 1] - level, y[i] - level
        if a == 0.0:
            return x[i - 1]
        if a * b < 0 or b == 0.0:
            if rising is True and b < a:
                continue
            if rising is False and b > a:
                continue
            return x[i - 1] + (x[i] - x[i - 1]) * (-a) / (b - a)
    return None


def log_interp_v(vgs, ids, target):
    """|Vgs| at which |Id| reaches target, interpolating log|Id| linearly."""
    for i in range(1, len(ids)):
        if ids[i - 1] > 0 and ids[i] > 0 and ids[i - 1] < target <= ids[i]:
            la, lb, lt = math.log(ids[i - 1]), math.log(ids[i]), math.log(target)
            return vgs[i - 1] + (vgs[i] - vgs[i - 1]) * (lt - la) / (lb - la)
    return None


# MOS characterisation
def mos_instances(dev):
    pol, lmin = DEVICES[dev]
    insts = []            # (name, l, vbs, role)
    gl = [max(lmin, l) for l in GMID_L]
    vl = sorted(set([l for l in VTH_L if l >= lmin - 1e-9] + gl))
    for l in vl:
        insts.append(("l%d" % int(round(l * 1000)), l, 0.0))
    if dev == "pfet_01v8_lvt":
        for l in HEADROOM_L:
            for vbs in HEADROOM_VBS:
                if vbs != 0.0:
                    insts.append(("h%dv%d" % (int(round(l * 1000)), int(round(vbs * 1000))), l, vbs))
    return gl, insts


def mos_deck(dev, cond):
    cname, lib, vdd, temp = cond
    pol, lmin = DEVICES[dev]
    sgn = 1.0 if pol == "n" else -1.0
    gl, insts = mos_instances(dev)
    lines = [header(lib, temp, "guimon sizing: %s at %s, %g V, %g C" % (dev, cname, vdd, temp))]
    lines.append("VD d 0 %g" % (sgn * GMID_VDS))
    lines.append("VG g 0 0")
    biases = sorted(set(v for _, _, v in insts if v != 0.0))
    for v in biases:
        # well (p) above the source for a pfet: the body node sits at -sgn*v
        lines.append("VB%d b%d 0 %g" % (int(round(v * 1000)), int(round(v * 1000)), -sgn * v))
    for name, l, vbs in insts:
        b = "0" if vbs == 0.0 else "b%d" % int(round(vbs * 1000))
        lines.append(mos(name, "d", "g", "0", b, dev, GMID_W, l))
    vecs1, vecs2 = [], []
    for name, l, vbs in insts:
        for par in ("id", "gm", "gds", "cgg", "vth"):
            vecs1.append(probe(name, dev, par))
        for par in ("id", "vth"):
            vecs2.append(probe(name, dev, par))
    ctl = save_lines(vecs1)
    ctl.append("dc VG 0 %g %g" % (sgn * VGS_MAX, sgn * VGS_STEP))
    ctl.append("wrdata gmid.txt " + " ".join(vecs1))
    ctl.append("alter VD dc=%g" % (sgn * VTH_VDS))
    ctl.append("dc VG 0 %g %g" % (sgn * VTH_VGS_MAX, sgn * VTH_STEP))
    ctl.append("wrdata vth.txt " + " ".join(vecs2))
    return "\n".join(lines) + "\n" + control(ctl), ("gmid.txt", "vth.txt")


def reduce_mos(dev, cond, paths):
    cname, lib, vdd, temp = cond
    gl, insts = mos_instances(dev)
    _, g = read_wr(paths["gmid.txt"])
    _, v = read_wr(paths["vth.txt"])
    scale1 = [abs(x) for x in g["v-sweep"]]
    scale2 = [abs(x) for x in v["v-sweep"]]
    gm_rows, vth_rows, head_rows = [], [], []
    for name, l, vbs in insts:
        idv = [abs(x) for x in g[probe(name, dev, "id")]]
        gm = [abs(x) for x in g[probe(name, dev, "gm")]]
        gds = [abs(x) for x in g[probe(name, dev, "gds")]]
        cgg = [abs(x) for x in g[probe(name, dev, "cgg")]]
        vthm = [abs(x) for x in g[probe(name, dev, "vth")]]
        if vbs == 0.0 and any(abs(l - x) < 1e-9 for x in gl):
            for k, vg in enumerate(scale1):
                if k % TABLE_EVERY:
                    continue
                if idv[k] <= 0 or cgg[k] <= 0 or gds[k] <= 0:
                    raise SweepError("%s %s L=%g: non-positive id/cgg/gds at Vgs %g" % (dev, cname, l, vg))
                gm_rows.append([cname, vdd, temp, l, GMID_W, vg, GMID_VDS, idv[k], idv[k] / GMID_W,
                                gm[k], gds[k], cgg[k], gm[k] / idv[k], gm[k] / gds[k],
                                gm[k] / (2 * math.pi * cgg[k]), vthm[k]])
        # constant-current threshold at |Vds| 0.85 V
        id2 = [abs(x) for x in v[probe(name, dev, "id")]]
        vth2 = [abs(x) for x in v[probe(name, dev, "vth")]]
        target = VTH_I_SQ * GMID_W / l
        vcc = log_interp_v(scale2, id2, target)
        if vcc is None:
            raise SweepError("%s %s L=%g: current never reaches %.3g A below |Vgs| %g"
                             % (dev, cname, l, target, VTH_VGS_MAX))
        k = min(range(len(scale2)), key=lambda i: abs(scale2[i] - vcc))
        if vbs == 0.0:
            vth_rows.append([dev, cname, vdd, temp, l, GMID_W, VTH_VDS, target, vcc, vth2[k]])
        if dev == "pfet_01v8_lvt" and any(abs(l - x) < 1e-9 for x in HEADROOM_L):
            for j in HEADROOM_J:
                vsg = log_interp_v(scale1, idv, j * 1e-6 * GMID_W)
                if vsg is None:
                    raise SweepError("%s %s L=%g: %g uA/um not reached" % (dev, cname, l, j))
                head_rows.append([dev, cname, vdd, temp, l, GMID_W, GMID_VDS, vbs, j, vsg, vcc,
                                  vsg - vcc])
    return gm_rows, vth_rows, head_rows


# inverter FO4 and latch
def inv(name, a, y, vdd, wn, wp, l):
    return "\n".join([mos(name + "n", y, a, "0", "0", "nfet_01v8", wn, l),
                      mos(name + "p", y, a, vdd, vdd, "pfet_01v8", wp, l)])


def inverter_deck(cond):
    cname, lib, vdd, temp = cond
    lines = [header(lib, temp, "guimon sizing: FO4 inverter delay at %s" % cname)]
    lines.append("VDD vdd 0 %g" % vdd)
    lines.append("VIN in 0 pulse(0 %g 0.2n 30p 30p 0.97n 2n)" % vdd)
    vecs = []
    for k, r in enumerate(INV_RATIOS):
        # chain W/4 -> W (measured) -> 4W -> 16W: the measured stage sees a FO4 input slope
        # and drives a FO4 load whose own load is FO4
        sizes = [INV_WN / 4, INV_WN, 4 * INV_WN, 16 * INV_WN]
        nodes = ["in", "a%d" % k, "b%d" % k, "c%d" % k, "e%d" % k]
        for s, wn in enumerate(sizes):
            lines.append(inv("i%ds%d" % (k, s), nodes[s], nodes[s + 1], "vdd", wn, r * wn, INV_L))
        vecs += ["v(a%d)" % k, "v(b%d)" % k]
    ctl = ["tran 1p 2.2n 0 1p", "wrdata inv.txt " + " ".join(vecs)]
    return "\n".join(lines) + "\n" + control(ctl), ("inv.txt",)


def reduce_inverter(cond, paths):
    cname, lib, vdd, temp = cond
    _, d = read_wr(paths["inv.txt"])
    t = d["time"]
    rows = []
    half = vdd / 2
    for k, r in enumerate(INV_RATIOS):
        a, b = d["v(a%d)" % k], d["v(b%d)" % k]
        # input pulse rises at 0.2 ns: a falls, b rises; input falls at 1.2 ns: a rises, b falls
        i1 = next(i for i, x in enumerate(t) if x >= 0.1e-9)
        i2 = next(i for i, x in enumerate(t) if x >= 1.1e-9)
        ta_f = crossing(t, a, half, rising=False, start=i1)
        tb_r = crossing(t, b, half, rising=True, start=i1)
        ta_r = crossing(t, a, half, rising=True, start=i2)
        tb_f = crossing(t, b, half, rising=False, start=i2)
        if None in (ta_f, tb_r, ta_r, tb_f):
            raise SweepError("inverter %s ratio %g: missing edge" % (cname, r))
        tplh, tphl = tb_r - ta_f, tb_f - ta_r
        if tplh <= 0 or tphl <= 0:
            raise SweepError("inverter %s ratio %g: non-causal delay" % (cname, r))
        rows.append([cname, vdd, temp, INV_L, INV_WN, r * INV_WN, r, tphl, tplh, 0.5 * (tphl + tplh)])
    return rows


def latch_list():
    out = []
    for l in LATCH_L:
        for r in LATCH_RATIOS:
            for w in LATCH_WN:
                for cl in LATCH_CL:
                    out.append((len(out), l, w, r * w, cl))
    return out


def latch_deck(cond):
    cname, lib, vdd, temp = cond
    lines = [header(lib, temp, "guimon sizing: latch regeneration at %s" % cname)]
    lines.append("VDD vdd 0 %g" % vdd)
    lines.append("VEQ eq 0 pulse(%g 0 0.3n 1p 1p 10n 20n)" % vdd)
    lines.append(".model eqsw sw vt=%g vh=0.01 ron=10 roff=1e14" % (vdd / 2))
    vecs = []
    for k, l, wn, wp, cl in latch_list():
        a, b = "a%d" % k, "b%d" % k
        lines.append(inv("la%d" % k, a, b, "vdd", wn, wp, l))
        lines.append(inv("lb%d" % k, b, a, "vdd", wn, wp, l))
        lines.append("S%d %s %s eq 0 eqsw" % (k, a, b))
        lines.append("I%d 0 %s dc %g" % (k, a, LATCH_IMB))
        if cl > 0:
            lines.append("CA%d %s 0 %g" % (k, a, cl))
            lines.append("CB%d %s 0 %g" % (k, b, cl))
        vecs.append("v(%s,%s)" % (a, b))
    ctl = ["tran 1p %gn 0 1p" % (LATCH_STOP * 1e9)]
    names = []
    for k, _, _, _, _ in latch_list():
        ctl.append("let dab%d = v(a%d) - v(b%d)" % (k, k, k))
        names.append("dab%d" % k)
    ctl.append("wrdata latch.txt " + " ".join(names))
    return "\n".join(lines) + "\n" + control(ctl), ("latch.txt",)


def reduce_latch(cond, paths):
    cname, lib, vdd, temp = cond
    _, d = read_wr(paths["latch.txt"])
    t = d["time"]
    i0 = next(i for i, x in enumerate(t) if x >= 0.31e-9)
    rows = []
    for k, l, wn, wp, cl in latch_list():
        v = d["dab%d" % k]
        t1 = crossing(t, v, 0.01, rising=True, start=i0)
        t2 = crossing(t, v, 0.1, rising=True, start=i0)
        if t1 is None or t2 is None:
            rows.append([cname, vdd, temp, l, wn, wp, cl, "", "no"])   # slower than the run
            continue
        if t2 <= t1:
            raise SweepError("latch %s L=%g Wn=%g: crossings out of order" % (cname, l, wn))
        tau = (t2 - t1) / math.log(10.0)
        rows.append([cname, vdd, temp, l, wn, wp, cl, tau, "yes"])
    return rows


# transmission gate
def tg_deck(cond):
    cname, lib, vdd, temp = cond
    lines = [header(lib, temp, "guimon sizing: lvt transmission gate at %s" % cname)]
    lines.append("VDD vdd 0 %g" % vdd)
    lines.append("VP p 0 0")
    vecs = []
    for k, w in enumerate(TG_W):
        for kind in ("tg", "n", "p"):
            node = "%s%d" % (kind, k)
            lines.append("V%s %s p %g" % (node, node, TG_VDS))
            if kind in ("tg", "n"):
                lines.append(mos(node + "n", node, "vdd", "p", "0", "nfet_01v8_lvt", w, TG_LN))
            if kind in ("tg", "p"):
                lines.append(mos(node + "p", node, "0", "p", "vdd", "pfet_01v8_lvt", w, TG_LP))
            vecs.append("i(V%s)" % node)
    ctl = ["dc VP 0 %g %g" % (TG_VMAX, TG_STEP), "wrdata tg.txt " + " ".join(vecs)]
    return "\n".join(lines) + "\n" + control(ctl), ("tg.txt",)


def reduce_tg(cond, paths):
    cname, lib, vdd, temp = cond
    _, d = read_wr(paths["tg.txt"])
    vp = d["v-sweep"]
    rows = []
    for k, w in enumerate(TG_W):
        cur = {}
        for kind in ("tg", "n", "p"):
            key = next((n for n in d if n.lower() == ("i(v%s%d)" % (kind, k)) or
                        n.lower() == ("v%s%d#branch" % (kind, k))), None)
            if key is None:
                raise SweepError("tg %s: no current column for %s%d" % (cname, kind, k))
            cur[kind] = [abs(x) for x in d[key]]
        for i, v in enumerate(vp):
            ron = [TG_VDS / cur[kind][i] if cur[kind][i] > 0 else float("inf")
                   for kind in ("tg", "n", "p")]
            rows.append([cname, vdd, temp, w, TG_LN, w, TG_LP, v, TG_VDS] + ron)
    return rows


# passives
def passives_deck(cond):
    cname, lib, vdd, temp = cond
    lines = [header(lib, temp, "guimon sizing: res_high_po units and MiM capacitor at %s" % cname)]
    vecs = []
    k = 0
    for wname in RES_WIDTHS:
        for l in RES_L:
            lines.append("VR%d r%d 0 1" % (k, k))
            lines.append("XR%d r%d 0 0 sky130_fd_pr__res_high_po_%s l=%g" % (k, k, wname, l))
            vecs.append("i(VR%d)" % k)
            k += 1
    ctl = ["op", "wrdata res.txt " + " ".join(vecs)]
    for j, s in enumerate(MIM_SIDES):
        lines.append("VC%d c%d 0 dc 0 ac 1" % (j, j))
        lines.append("XC%d c%d 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (j, j, s, s))
    ctl += ["ac lin 1 1meg 1meg"]
    ctl += ["let ic%d = mag(i(VC%d))" % (j, j) for j in range(len(MIM_SIDES))]
    ctl += ["wrdata cap.txt " + " ".join("ic%d" % j for j in range(len(MIM_SIDES)))]
    return "\n".join(lines) + "\n" + control(ctl), ("res.txt", "cap.txt")


def reduce_passives(cond, paths):
    cname, lib, vdd, temp = cond
    _, r = read_wr(paths["res.txt"])
    _, c = read_wr(paths["cap.txt"])
    rows = []
    k = 0
    for wname in RES_WIDTHS:
        w = float(wname.replace("p", "."))
        for l in RES_L:
            key = next(n for n in r if n.lower() in ("i(vr%d)" % k, "vr%d#branch" % k))
            i = abs(r[key][0])
            rows.append([cname, lib, temp, "res_high_po_%s" % wname, w, l, 1.0 / i, ""])
            k += 1
    for j, s in enumerate(MIM_SIDES):
        key = "ic%d" % j
        if key not in c:
            raise SweepError("passives %s: no %s" % (cname, key))
        # with wr_singlescale an ac file holds frequency then real, imaginary of each vector
        vals = c[key]
        cap = abs(vals[0]) / (2 * math.pi * 1e6)
        rows.append([cname, lib, temp, "cap_mim_m3_1", s, s, "", cap])
    return rows


# output
def fmt(x):
    if isinstance(x, str):
        return x
    if isinstance(x, float):
        if math.isinf(x):
            return "inf"
        return "%.6g" % x
    return str(x)


def write_csv(name, what, columns, rows, provenance):
    os.makedirs(TABLES, exist_ok=True)
    path = os.path.join(TABLES, name)
    with open(path, "w") as f:
        f.write("# generated by sizing/sweep.py with %s; do not edit\n" % provenance)
        f.write("# %s\n" % what)
        f.write(",".join(columns) + "\n")
        for row in rows:
            f.write(",".join(fmt(x) for x in row) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                    help="ngspice runs at a time (one thread each)")
    ap.add_argument("--work", help="scratch folder for decks and logs (default: a new one under /tmp)")
    ap.add_argument("--keep", action="store_true", help="keep the scratch folder")
    ap.add_argument("--out", help="folder for the tables (default: sizing/tables)")
    args = ap.parse_args(argv)
    global TABLES
    if args.out:
        TABLES = args.out

    try:
        root = pdk_root()
        ver = ngspice_version()
    except SweepError as e:
        print("sweep: %s" % e, file=sys.stderr)
        return 2
    provenance = "%s and the sky130A models under $PDK_ROOT (%s); one thread per run" % (ver, kit_version())
    work = args.work or tempfile.mkdtemp(prefix="guimon_sizing_", dir="/tmp")
    os.makedirs(work, exist_ok=True)

    jobs = []   # (deck name, text, outputs, reducer)
    for cond in CONDITIONS:
        for dev in DEVICES:
            text, outs = mos_deck(dev, cond)
            jobs.append(("mos_%s_%s" % (dev, cond[0]), text, outs,
                         (lambda p, dev=dev, cond=cond: ("mos", dev, reduce_mos(dev, cond, p)))))
        text, outs = inverter_deck(cond)
        jobs.append(("inv_%s" % cond[0], text, outs,
                     (lambda p, cond=cond: ("inv", None, reduce_inverter(cond, p)))))
        text, outs = latch_deck(cond)
        jobs.append(("latch_%s" % cond[0], text, outs,
                     (lambda p, cond=cond: ("latch", None, reduce_latch(cond, p)))))
        text, outs = tg_deck(cond)
        jobs.append(("tg_%s" % cond[0], text, outs,
                     (lambda p, cond=cond: ("tg", None, reduce_tg(cond, p)))))
    for cond in PASSIVE_CONDITIONS:
        text, outs = passives_deck(cond)
        jobs.append(("passives_%s" % cond[0], text, outs,
                     (lambda p, cond=cond: ("pas", None, reduce_passives(cond, p)))))

    results = {}
    failed = []

    def one(job):
        name, text, outs, red = job
        paths = run_deck(work, name, text, outs)
        return name, red(paths)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as ex:
        futs = {ex.submit(one, j): j[0] for j in jobs}
        for fu in concurrent.futures.as_completed(futs):
            name = futs[fu]
            try:
                _, res = fu.result()
                results[name] = res
                print("sweep: %s done" % name)
            except Exception as e:   # every failure is reported and fails the run
                failed.append(name)
                print("sweep: %s FAILED: %s" % (name, e), file=sys.stderr)
    if failed:
        print("sweep: %d of %d runs failed; no tables written; decks kept in %s"
              % (len(failed), len(jobs), work), file=sys.stderr)
        return 1

    order = [j[0] for j in jobs]
    mos_rows = {d: [] for d in DEVICES}
    vth_rows, head_rows, inv_rows, latch_rows, tg_rows, pas_rows = [], [], [], [], [], []
    for name in order:
        kind, dev, res = results[name]
        if kind == "mos":
            g, v, h = res
            mos_rows[dev] += g
            vth_rows += v
            head_rows += h
        elif kind == "inv":
            inv_rows += res
        elif kind == "latch":
            latch_rows += res
        elif kind == "tg":
            tg_rows += res
        elif kind == "pas":
            pas_rows += res

    written = []
    for dev, rows in mos_rows.items():
        written.append(write_csv(
            "mos_%s.csv" % dev,
            "sky130_fd_pr__%s, W = %g um, body on source, |Vds| = %g V: magnitudes; "
            "id in A, id_w in A/um, gm and gds in S, cgg in F, gm_id in 1/V, ft in Hz "
            "(gm/(2 pi cgg)), vth_model is the model's vth in V" % (dev, GMID_W, GMID_VDS),
            ["corner", "vdd", "temp", "l", "w", "vgs", "vds", "id", "id_w", "gm", "gds", "cgg",
             "gm_id", "gm_gds", "ft", "vth_model"], rows, provenance))
    written.append(write_csv(
        "vth_vs_l.csv",
        "threshold against L, W = %g um, |Vds| = %g V, body on source: vth_cc is |Vgs| at "
        "|Id| = 100 nA x W/L (id_crit, A); vth_model is the model's vth there" % (GMID_W, VTH_VDS),
        ["device", "corner", "vdd", "temp", "l", "w", "vds", "id_crit", "vth_cc", "vth_model"],
        vth_rows, provenance))
    written.append(write_csv(
        "pmos_headroom.csv",
        "pfet_01v8_lvt Vsg for a current density j (uA/um) at |Vds| = %g V; vbs is the well "
        "above the source (0 = well on the source); vth_cc at |Vds| %g V; vov = vsg - vth_cc"
        % (GMID_VDS, VTH_VDS),
        ["device", "corner", "vdd", "temp", "l", "w", "vds", "vbs", "j_ua_um", "vsg", "vth_cc", "vov"],
        head_rows, provenance))
    written.append(write_csv(
        "inverter_fo4.csv",
        "nfet_01v8 + pfet_01v8 inverter, L = %g um, FO4 chain (W/4, W, 4W, 16W), delays of "
        "the W stage in s at 50%% of vdd" % INV_L,
        ["corner", "vdd", "temp", "l", "wn", "wp", "ratio", "tphl", "tplh", "tp"],
        inv_rows, provenance))
    written.append(write_csv(
        "latch_tau.csv",
        "cross-coupled nfet_01v8/pfet_01v8 inverters (both at L), released from equalised by "
        "an ideal switch with %g A imbalance; tau in s from the 10 mV to 100 mV growth; "
        "cl is the extra load per node in F; regenerated = no: not 100 mV apart within %g ns "
        "(tau left empty)" % (LATCH_IMB, LATCH_STOP * 1e9),
        ["corner", "vdd", "temp", "l", "wn", "wp", "cl", "tau", "regenerated"], latch_rows,
        provenance))
    written.append(write_csv(
        "tg_ron.csv",
        "lvt transmission gate (nfet_01v8_lvt gate at vdd, body 0; pfet_01v8_lvt gate at 0, "
        "well at vdd) at |Vds| = %g V: ron in ohm of the gate and of each device alone "
        "against the passed voltage vpass" % TG_VDS,
        ["corner", "vdd", "temp", "wn", "ln", "wp", "lp", "vpass", "vds", "ron_tg", "ron_n",
         "ron_p"], tg_rows, provenance))
    written.append(write_csv(
        "passives.csv",
        "res_high_po fixed-width units (r in ohm at 1 V, w and l in um) and cap_mim_m3_1 "
        "(c in F, w = l side in um) for each library and temperature",
        ["condition", "lib", "temp", "device", "w", "l", "r", "c"], pas_rows, provenance))
    for p in written:
        print("sweep: wrote %s" % os.path.relpath(p, os.path.dirname(HERE)))
    if not args.keep and not args.work:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
