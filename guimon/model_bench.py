import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from guimon import kit, levels as lv, model
from guimon.measure import RecordError, figure_line, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# comparator share and noise
SHARE_STEP = 0.02          # V of delvto a device, or its kit sigma where that is larger
SHARE_BISECTIONS = 12      # of the 80 mV window: 0.02 mV
SHARE_NEAR = 0.002         # V each side of the neighbouring common mode's result
SHARE_NEAR_BISECTIONS = 7  # of that 4 mV window: 0.03 mV
SHARE_MODES = (1 / 64, 1 / 8, 1 / 4, 1 / 2, 63 / 64)   # of full scale: f1 of window 0 to f7 of window 7
REFERENCE_MODE = 3
# each trial's transient: the clock falls at SHARE_EDGE and q is read just before SHARE_STOP. a
# decision at the trip point must take at most a third of that span, or the bench fails
SHARE_EDGE = 0.5e-9
SHARE_STOP = 7e-9
NOISE_VINT = 0.25          # V on dp and dn while the pair integrates
NOISE_FLOOR_HZ = 1e6       # below the frame rate the noise reads as a slowly moving offset

# hold frames, in the 0.8 V range: a level and its ideal coarse code
HOLD_LEVELS_08 = (0.40625, 0.79375, 0.00625, 0.20625, 0.60625)
FIRST_SAMPLE = 100e-9      # every node starts from the operating point while tracking the first level
FRAME = 500e-9
CYCLE = 62.5e-9
EDGE = 0.3e-9
PEEK = 0.5e-9              # hold read this long before each edge


class BenchError(Exception):
    """A block simulation failed or printed something unreadable."""


class Corner:
    def __init__(self):
        def need(name):
            value = os.environ.get(name)
            if not value:
                raise BenchError("%s is not set (run through signoff)" % name)
            return value
        self.dir = need("SIGNOFF_DIR")
        self.header = need("SIGNOFF_HEADER")
        self.netlist = need("SIGNOFF_NETLIST")
        self.name = need("SIGNOFF_CORNER")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.temp = float(need("SIGNOFF_TEMP"))
        self.vref = float(os.environ.get("SIGNOFF_VREF", "0.8"))
        self.cells = os.path.join(need("PDK_ROOT"), STD_CELLS)
        for path in (self.header, self.netlist, self.cells):
            if not os.path.isfile(path):
                raise BenchError("no %s" % path)


def range_pin(full_scale):
    """range_hi of the converter for a full scale: 1 selects the 0.8 V range."""
    return 1 if full_scale > 0.65 else 0


def fill(template, **values):
    with open(os.path.join(DECKS, template)) as f:
        text = f.read()
    for key, value in values.items():
        text = text.replace("@@%s@@" % key, str(value))
    left = re.findall(r"@@\w+@@", text)
    if left:
        raise BenchError("%s: %s not filled" % (template, ", ".join(sorted(set(left)))))
    return text


def spice(corner, name, text):
    """Runs one deck in the run folder; returns its log. Any ngspice error fails."""
    deck = os.path.join(corner.dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=corner.dir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(corner.dir, name + ".log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|error:|.*\bfailed\b)", ln)]
    if proc.returncode != 0 or bad:
        raise BenchError("%s: ngspice %s" % (name, bad[0].strip() if bad else "exit %d" % proc.returncode))
    return log


def printed(log, name, where):
    values = re.findall(r"^\s*%s\s*=\s*(%s)\s*$" % (re.escape(name), NUMBER), log, re.M)
    if not values:
        raise BenchError("%s: %s not printed" % (where, name))
    return [float(v) for v in values]


# netlist

def subckt_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        low = line.lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    raise BenchError("subcircuit %s not in the netlist" % name)


def instances(lines, model_name):
    out = []
    for line in lines:
        words = line.split()
        plain = [x for x in words if "=" not in x]
        if len(plain) < 3 or plain[-1] != model_name:
            continue
        params = dict(x.split("=", 1) for x in words if "=" in x)
        try:
            values = {k.lower(): float(v) for k, v in params.items()}
        except ValueError:
            raise BenchError("unreadable parameters: %s" % line)
        out.append((plain[0], plain[1:-1], values))
    return out


# block simulations

def resistors(corner, netlist):
    """The string's and the ladder's units with their resistance at this corner and their
    mismatch sigma: a kit deck runs each geometry at l and 2 l, which splits head and body."""
    units = {}
    for cell in ("guimon_string", "guimon_ladder"):
        found = instances(subckt_lines(netlist, cell), "sky130_fd_pr__res_high_po")
        if not found:
            raise BenchError("%s: no res_high_po" % cell)
        units[cell] = found
    shapes = sorted({(p["w"], p["l"]) for rows in units.values() for _, _, p in rows})
    lines, prints = [], []
    for k, (w, l) in enumerate(shapes):
        for n, length in ((1, l), (2, 2 * l)):
            lines.append("v%d_%d n%d_%d 0 1" % (k, n, k, n))
            lines.append("xr%d_%d n%d_%d 0 0 sky130_fd_pr__res_high_po w=%g l=%g" % (k, n, k, n, w, length))
            prints.append("print i(v%d_%d)" % (k, n))
    log = spice(corner, "model_kit", fill("kit.sp", header=corner.header, devices="\n".join(lines),
                                            prints="\n".join(prints)))
    mm = kit.resistor_mismatch()
    value = {}
    for k, (w, l) in enumerate(shapes):
        r1 = -1.0 / printed(log, "i(v%d_1)" % k, "kit")[-1]
        r2 = -1.0 / printed(log, "i(v%d_2)" % k, "kit")[-1]
        per_um = (r2 - r1) / l
        body = per_um * (l + mm["leff_add"])
        head = r1 - body
        if not (r1 > 0 and per_um > 0 and head >= 0):
            raise BenchError("res_high_po w %g l %g: R %g, %g ohm not a head plus a body" % (w, l, r1, r2))
        sigma = math.hypot(mm["sheet"] / math.sqrt(w * l) * body, mm["head"] / math.sqrt(w) * head) / r1
        value[(w, l)] = (r1, sigma)

    def table(cell, port_map):
        rows = []
        for name, nodes, p in units[cell]:
            ohms, sigma = value[(p["w"], p["l"])]
            rows.append({"name": name, "a": port_map(nodes[0]), "b": port_map(nodes[1]),
                         "ohms": ohms, "sigma": sigma})
        return rows

    string = table("guimon_string", lambda n: "t0" if n == "vss" else n)
    ladder = table("guimon_ladder", lambda n: n)
    order = {n: k for k, n in enumerate(model.LADDER_NODES)}
    if any(r["a"] not in order or r["b"] not in order for r in ladder):
        raise BenchError("ladder: a unit off the chain vlo, f1 .. f7, vhi")
    ladder.sort(key=lambda r: min(order[r["a"]], order[r["b"]]))
    return string, ladder


def taps(corner, full_scale, string, ladder):
    """Operating point of each window; the switches' resistances follow from it."""
    log = spice(corner, "model_taps", fill("taps.sp", header=corner.header, netlist=corner.netlist,
                                             vdd=corner.vdd, vref=corner.vref,
                                             range_hi=range_pin(full_scale)))
    names = ["vref"] + ["t%d" % k for k in range(1, 9)] + model.LADDER_NODES
    volts = {n: printed(log, "v(%s)" % n, "taps") for n in names}
    amps = {n: printed(log, "i(%s)" % n, "taps") for n in ("vr", "vml")}
    if min(len(x) for x in list(volts.values()) + list(amps.values())) < model.SEGMENTS:
        raise BenchError("taps: fewer than %d windows printed" % model.SEGMENTS)
    op, lo, hi, g_switch = [], [], [], []
    g_rs = _series_conductance(string)
    for c in range(model.SEGMENTS):
        v = {n: volts[n][c] for n in names}
        v["t0"] = 0.0
        i_top = -amps["vr"][c]
        i_ladder = -amps["vml"][c]
        if not (i_top > 0 and i_ladder > 0):
            raise BenchError("taps: window %d draws %g A from vref, %g A through the ladder" % (c, i_top, i_ladder))
        lo.append((v["vlo"] - v["t%d" % c]) / i_ladder)
        hi.append((v["t%d" % (c + 1)] - v["vhi"]) / i_ladder)
        g_switch.append(i_top / (v["vref"] - v["t8"]) - g_rs)
        op.append({n: v[n] for n in model.LADDER_NODES})
    if min(lo + hi) <= 0:
        raise BenchError("taps: a tap switch reads %g ohm" % min(lo + hi))
    g = float(np.mean(g_switch))
    return {"op": op, "lo_ohms": lo, "hi_ohms": hi,
            "switch_ohms": 1.0 / g if g > 1e-12 else 1e12,
            "vref_v": corner.vref, "r_source": 10.0}


def _series_conductance(string):
    """Conductance from vref to t8 of the string's resistors above t8 (the series resistor)."""
    taps = {"t%d" % k for k in range(8)}
    top = [r for r in string if not ({r["a"], r["b"]} & taps)]
    if not top:
        raise BenchError("string: no series resistor above t8")
    inner = sorted(({r["a"] for r in top} | {r["b"] for r in top}) - {"vref", "t8"})
    index = {n: k for k, n in enumerate(inner)}
    fixed = {"vref": 1.0, "t8": 0.0}
    g = np.zeros((len(inner), len(inner)))
    i = np.zeros(len(inner))
    for r in top:
        c = 1.0 / r["ohms"]
        for x, y in ((r["a"], r["b"]), (r["b"], r["a"])):
            if x in index:
                g[index[x], index[x]] += c
                if y in index:
                    g[index[x], index[y]] -= c
                else:
                    i[index[x]] += c * fixed[y]
    v = dict(fixed)
    if inner:
        v.update(zip(inner, np.linalg.solve(g, i)))
    return sum((v["vref"] - v[r["b"] if r["a"] == "vref" else r["a"]]) / r["ohms"]
               for r in top if "vref" in (r["a"], r["b"]))


def comparator(corner, netlist, full_scale):
    """Each device's kit sigma and its simulated share, and the trip point without mismatch, at
    each common mode; the integration time and the .noise estimate at the reference one."""
    devices = []
    for model_name in kit.FET_MODELS:
        for name, _, p in instances(subckt_lines(netlist, "guimon_cmp"), model_name):
            devices.append((name, model_name, p))
    if not devices:
        raise BenchError("guimon_cmp: no transistors")
    modes = [f * full_scale for f in SHARE_MODES]
    vcm = modes[REFERENCE_MODE]

    # a device with a large sigma is stepped by its sigma, so that its small share is resolved
    # to a fraction of the bisection's step in offset terms
    sigma = {name: kit.vth_sigma(model_name, p["w"], p["l"], p.get("m", 1.0)) for name, model_name, p in devices}
    step = {name: max(SHARE_STEP, sigma[name]) for name in sigma}
    half, tenth = corner.vdd / 2, corner.vdd / 10
    # the reference common mode is searched over the whole window; each other one starts from
    # its neighbour toward the reference, in a narrow window that is widened if it misses
    timing = dict(stop="%.3gn" % (SHARE_STOP * 1e9), read="%.3gn" % ((SHARE_STOP - 0.1e-9) * 1e9))
    order = [REFERENCE_MODE] + list(range(REFERENCE_MODE - 1, -1, -1)) + list(range(REFERENCE_MODE + 1, len(modes)))
    blocks = []
    for k in order:
        mode = "%.6g" % modes[k]
        near = k - 1 if k > REFERENCE_MODE else k + 1
        common = dict(vcm=mode, vdd=corner.vdd, full_steps=SHARE_BISECTIONS, **timing)
        if k == REFERENCE_MODE:
            common.update(width="40m", steps=SHARE_BISECTIONS)
        else:
            common.update(width=SHARE_NEAR, steps=SHARE_NEAR_BISECTIONS)

        def search(center):
            return fill("cmp_share_bisect.inc", full_center=center, **common)

        steps = []
        for name, model_name, _ in devices:
            guess = "0" if k == REFERENCE_MODE else "$shift_%s_%d" % (name, near)
            steps.append(fill("cmp_share_device.inc", device="m.xdut.%s.m%s" % (name, model_name), name=name,
                              dvth="%.6g" % step[name], k=k, guess=guess, width=common["width"],
                              bisection=search("$tripv")))
        guess = "0" if k == REFERENCE_MODE else "$trip_%d" % near
        blocks.append(fill("cmp_share_mode.inc", k=k, vcm=mode, half=half, tenth=tenth, guess=guess,
                           width=common["width"], bisection=search("0"), devices="\n".join(steps),
                           stop=timing["stop"]))
    log = spice(corner, "model_cmp_share",
                fill("cmp_share.sp", header=corner.header, netlist=corner.netlist, cells=corner.cells,
                     vdd=corner.vdd, vcm="%.6g" % modes[0], modes="\n".join(blocks),
                     edge="%.3gn" % (SHARE_EDGE * 1e9), edge_end="%.3gn" % ((SHARE_EDGE + 0.3e-9) * 1e9)))
    trips = [printed(log, "trip_%d" % k, "cmp_share")[-1] for k in range(len(modes))]
    retries = int(printed(log, "retries", "cmp_share")[-1])
    t_ints = [printed(log, "tint_%d" % k, "cmp_share")[-1] for k in range(len(modes))]
    for k, t_int in enumerate(t_ints):
        if not 0 < t_int < (SHARE_STOP - SHARE_EDGE) / 3:
            raise BenchError("cmp_share: integration time %g s at %g V, too long for the trial" % (t_int, modes[k]))
    t_int = t_ints[REFERENCE_MODE]
    table = []
    for name, _, _ in devices:
        shares = []
        for k in range(len(modes)):
            shift = printed(log, "shift_%s_%d" % (name, k), "cmp_share")[-1]
            if abs(shift) > 0.039:
                raise BenchError("cmp_share: %s moves the trip point out of the bisection at %g V" % (name, modes[k]))
            shares.append(shift / step[name])
        table.append({"name": name, "vth_sigma": sigma[name], "step": step[name], "shares": shares})
    sigmas = [model.root_sum_square([d["shares"][k] * d["vth_sigma"] for d in table]) for k in range(len(modes))]

    spectrum = os.path.join(corner.dir, "model_noise.txt")
    spice(corner, "model_cmp_noise", fill("cmp_noise.sp", header=corner.header, netlist=corner.netlist,
                                            vdd=corner.vdd, vcm=vcm, vint=NOISE_VINT, out=spectrum))
    try:
        data = np.loadtxt(spectrum)
    except (OSError, ValueError) as e:
        raise BenchError("cmp_noise: %s" % e)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise BenchError("cmp_noise: no spectrum in %s" % spectrum)
    f, density = data[:, 0], data[:, 1]
    band = 1.0 / (2.0 * t_int)
    keep = (f >= NOISE_FLOOR_HZ) & (f <= band)
    if keep.sum() < 3 or not np.all(np.isfinite(density[keep])):
        raise BenchError("cmp_noise: too few points between %g and %g Hz" % (NOISE_FLOOR_HZ, band))
    power = density[keep] ** 2
    noise = math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f[keep]))))
    return {"offset_sigma": sigmas[REFERENCE_MODE], "offset_mean": trips[REFERENCE_MODE], "noise_sigma": noise,
            "integration_s": t_int, "noise_band_hz": band, "common_modes": modes, "trips": trips,
            "reference": REFERENCE_MODE, "offset_sigmas": sigmas, "devices": table,
            "widened_searches": retries}


def capacitors(corner, netlist):
    """Hold capacitance while sampling (the hold capacitor and the eight comparators' inp-side
    capacitors) and one isolation capacitor, from the kit's cap_mim_m3_1 at this corner."""
    hold = instances(subckt_lines(netlist, "guimon_sampler"), "sky130_fd_pr__cap_mim_m3_1")
    iso = instances(subckt_lines(netlist, "guimon_cmp"), "sky130_fd_pr__cap_mim_m3_1")
    if len(hold) != 1 or len(iso) != 2:
        raise BenchError("expected one hold capacitor and two isolation capacitors, found %d and %d"
                         % (len(hold), len(iso)))
    shapes = [(p["w"], p["l"]) for _, _, p in hold + iso[:1]]
    lines = ["xc%d n%d 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (k, k, w, l) for k, (w, l) in enumerate(shapes)]
    lines += ["v%d n%d 0 0" % (k, k) for k in range(len(shapes))]
    prints = ["print @c.xc%d.c1[capacitance]" % k for k in range(len(shapes))]
    log = spice(corner, "model_caps", fill("kit.sp", header=corner.header, devices="\n".join(lines),
                                             prints="\n".join(prints)))
    c_hold = printed(log, "@c.xc0.c1[capacitance]", "caps")[-1]
    c_iso = printed(log, "@c.xc1.c1[capacitance]", "caps")[-1]
    return {"c_hold": c_hold + 8 * c_iso, "c_isolation": c_iso}


def frame_edges(levels_v, full_scale, vdd):
    """Sources for every logic output over the frames of levels_v (ideal SAR decisions)."""
    waves = {}

    def wave(name, start):
        waves[name] = [(0.0, start)]

    def move(name, t, value):
        last = waves[name][-1][1]
        if value != last:
            waves[name] += [(t, last), (t + EDGE, value)]

    outputs = (["smp", "smp_b", "cclk", "fclk", "fwin"] + ["sel_lo%d" % k for k in range(8)]
               + ["sel_hi%d" % k for k in range(1, 9)])
    for name in outputs:
        wave(name, 0.0)
    for name, value in (("smp", vdd), ("cclk", vdd), ("fclk", vdd), ("sel_lo4", vdd), ("sel_hi5", vdd)):
        waves[name] = [(0.0, value)]

    def window(t, c):
        for k in range(8):
            move("sel_lo%d" % k, t, vdd if k == c else 0.0)
            move("sel_hi%d" % (k + 1), t, vdd if k == c else 0.0)

    for n, v in enumerate(levels_v):
        t0 = FIRST_SAMPLE + n * FRAME
        code = min(max(int(math.floor(8 * v / full_scale)), 0), 7)
        b2, b1 = code >> 2, (code >> 1) & 1
        move("smp", t0, 0.0)
        move("smp_b", t0, vdd)
        for k, trial in enumerate((4 * b2 + 2, 4 * b2 + 2 * b1 + 1, code)):
            window(t0 + (k + 1) * CYCLE, trial)
        for k in range(3):
            start = t0 + (k + 0.5) * CYCLE
            move("cclk", start, 0.0)
            move("fwin", start, vdd)
            if k < 2:
                move("cclk", start + CYCLE / 2, vdd)
                move("fwin", start + CYCLE / 2, 0.0)
        move("fclk", t0 + 4.5 * CYCLE, 0.0)
        end = t0 + 5 * CYCLE
        for name, value in (("fclk", vdd), ("cclk", vdd), ("fwin", 0.0), ("smp", vdd), ("smp_b", 0.0)):
            move(name, end, value)
        window(end, 4)
    lines = []
    for name in outputs:
        points = " ".join("%.3fn %.6g" % (t * 1e9, v) for t, v in waves[name])
        lines.append("v_%s a_%s vss pwl(%s)" % (name, name, points))
        lines.append("xb_%s a_%s vss vss vdd vdd %s sky130_fd_sc_hd__buf_2" % (name, name, name))
    lines.append("v_range range_sw vss {rng*vdd}")
    for name in ["code%d" % k for k in range(6)] + ["valid", "range_q"]:
        lines.append("v_%s %s vss 0" % (name, name))
    return "\n".join(lines)


def hold(corner, full_scale):
    """Hold minus its value just before the sampling edge, read before each comparator edge,
    at each level; and the tracking residual left by each step."""
    levels_v = [v * full_scale / 0.8 for v in HOLD_LEVELS_08]
    switch = [FIRST_SAMPLE + n * FRAME + 4.5 * CYCLE + 4e-9 for n in range(len(levels_v))]
    points = ["0 %.6g" % levels_v[0]]
    for n in range(1, len(levels_v)):
        t = switch[n - 1]
        points += ["%.3fn %.6g" % (t * 1e9, levels_v[n - 1]), "%.3fn %.6g" % ((t + 1e-9) * 1e9, levels_v[n])]
    # the last frame ends at its flash decision
    stop = FIRST_SAMPLE + (len(levels_v) - 1) * FRAME + 4.5 * CYCLE + 2e-9
    record = os.path.join(corner.dir, "model_hold.txt")
    spice(corner, "model_hold", fill("hold.sp", header=corner.header, netlist=corner.netlist, cells=corner.cells,
                                       adc=os.path.join(ROOT, "spice", "guimon_adc.spice"),
                                       vdd=corner.vdd, vref=corner.vref, range_hi=range_pin(full_scale),
                                       drivers=frame_edges(levels_v, full_scale, corner.vdd),
                                       vin=" ".join(points), stop="%.3fn" % (stop * 1e9), out=record))
    try:
        waves = read_wrdata(record, ["v(vins)", "v(xdut.hold)"], header="require")
    except RecordError as e:
        raise BenchError("hold: %s" % e)
    t = waves["time"]
    source = lambda x: float(np.interp(x, t, waves["v(vins)"]))
    held = lambda x: float(np.interp(x, t, waves["v(xdut.hold)"]))
    errors, ratios = [], []
    for n, v in enumerate(levels_v):
        t0 = FIRST_SAMPLE + n * FRAME
        before = held(t0 - PEEK)
        edges = [t0 + (k + 0.5) * CYCLE for k in range(3)] + [t0 + 4.5 * CYCLE]
        errors.append([held(e - PEEK) - before for e in edges])
        if n:
            step = v - levels_v[n - 1]
            ratios.append(abs((source(t0 - PEEK) - before) / step))
    order = np.argsort(levels_v)
    return {"levels": [levels_v[k] for k in order], "errors": [errors[k] for k in order],
            "track_ratio": max(ratios)}


def parameters(corner, full_scale):
    with open(corner.netlist) as f:
        netlist = f.read()
    string, ladder = resistors(corner, netlist)
    windows = taps(corner, full_scale, string, ladder)
    cmp_ = comparator(corner, netlist, full_scale)
    held = hold(corner, full_scale)
    held.update(capacitors(corner, netlist))
    return {"corner": corner.name, "full_scale": full_scale, "temp_c": corner.temp,
            "string": string, "ladder": ladder, "windows": windows, "comparator": cmp_, "hold": held}


def figures(params, full_scale, draws):
    p = model.Parameters.from_json(json.dumps(params))
    fit = model.check_network(p)
    if fit > 1e-4:
        raise BenchError("the model's network misses the operating point by %.3f mV" % (fit * 1e3))
    y = model.yields(p, count=draws)
    lsb = full_scale / 2 ** model.BITS
    cmp_ = params["comparator"]
    return [figure_line("yield_lin", y.lin), figure_line("yield_sndr", y.sndr),
            figure_line("yield_nmc", y.nmc),
            figure_line("inl_p95_lsb", float(np.percentile(y.inl_worst, 95))),
            figure_line("dnl_p95_lsb", float(np.percentile(y.dnl_worst, 95))),
            figure_line("sndr_p5_db", float(np.percentile(y.sndr_db, 5))),
            figure_line("offset_sigma_mv", cmp_["offset_sigma"] * 1e3),
            figure_line("offset_sigma_low_mv", p.offset_sigma(0) * 1e3),
            figure_line("offset_sigma_top_mv", p.offset_sigma(len(p.common_modes) - 1) * 1e3),
            figure_line("noise_mv", cmp_["noise_sigma"] * 1e3),
            figure_line("track_residual_mv", params["hold"]["track_ratio"] * 0.7875 * full_scale / 0.8 * 1e3),
            figure_line("taps_fit_mv", fit * 1e3),
            figure_line("lsb_mv", lsb * 1e3)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m guimon.model_bench")
    ap.add_argument("--range", dest="full_scale", type=float, required=True, choices=lv.FULL_SCALES)
    ap.add_argument("--draws", type=int, default=500)
    args = ap.parse_args(argv)
    try:
        corner = Corner()
        params = parameters(corner, args.full_scale)
        with open(os.path.join(corner.dir, "parameters.json"), "w") as f:
            json.dump(params, f, indent=1)
        lines = figures(params, args.full_scale, args.draws)
    except (BenchError, kit.KitError, model.ParameterError) as e:
        print("model_bench: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
