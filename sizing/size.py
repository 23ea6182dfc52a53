#!/usr/bin/env python3
"""python3 sizing/size.py

Exits with 1 when a rule cannot be met and with 2 when an input is missing or unreadable.
"""

import csv
import math
import os
import re
import sys

# budgets and choices
VDD_MIN = 1.7              # V, slow corner supply
VREF = 0.8                 # V, 0.8 V range full scale (the reference)
BITS = 6
LSB = VREF / 2 ** BITS     # 12.5 mV

# comparator input pair
N_CMP = 8                  # comparators on the hold node: 7 flash and the coarse (SAR) one
SIGMA_TOTAL_MAX_MV = 2.0   # design target for one comparator's offset sigma, latch term included
VCM_PAIR = 0.8             # V, common mode for the headroom rule (top of the 0.8 V range)
TAIL_DROP_V = 0.1          # V, drop across the clocked tail switch while the pair conducts
VOV_MIN = 0.1              # V, Vsg - |Vth| the pair must keep at ss, 1.7 V, -40 C
PAIR_L_CANDIDATES = (0.5, 1.0, 2.0, 4.0)
VTH_PER_DOUBLING_MAX_MV = 20.0   # pair L: shortest L whose Vth moves less than this when L doubles
FINGER_W_MAX = 5.0         # um, widest finger
FINGER_W_STEP = 0.05       # um, finger width grid
LATCH_N_W = 2.0            # um, latch nfet_01v8 width assumed for the latch term (as built)
LATCH_N_L = 0.15           # um, latch L (0.5 um latches do not regenerate in time at ss, -40 C)
LATCH_CL = 5e-15           # F, extra load per latch node for the decision-time estimate
LATCH_TERM_MV = 1.3        # mV, the comparator's offset sigma from all but its input pair, as
                           # simulated with the earlier 40 / 2 um pair (cmp_offset, 30 samples:
                           # 1.67 mV in all, the pair's alone 1.05 mV in the standalone bench:
                           # sqrt(1.67^2 - 1.05^2); docs/notes/cmp_offset.md). None: the estimate
                           # below (pre-gain x latch nfet), which misses the pfet latch and the
                           # reset switches
OVERDRIVE_V = 1e-3         # V, input for the decision-time estimate
PAIR_W_BUILT = 60.0        # um, the input pair as built, which overrides the formula's size:
PAIR_L_BUILT = 1.0         # um   cmp_offset (tt, 30 samples, extracted bank, signoff sim) gives the
PAIR_NF_BUILT = 12         #      whole comparator 1.55 mV sigma with it; L = 1 um and not 2 um for
CMP_SIGMA_SIM_MV = 1.55    # mV   the decision time (docs/notes/flash_layout.md)
# the latch as built, chosen by simulation over the common-mode range (docs/notes/cmp_offset.md)
LATCH_P_W_BUILT = 30.0     # um, latch pfets in pfet_01v8_lvt, five 6 um fingers
LATCH_P_L_BUILT = 0.35     # um, the shortest lvt pfet
LATCH_NB_W_BUILT = 1.0     # um, latch nfets (nfet_01v8) a finger, two fingers
LATCH_NB_L_BUILT = 0.3     # um
TAIL_W_BUILT = 16.0        # um, tail pfet_01v8_lvt at L = 0.35 um, four 4 um fingers
# a 10 mV threshold step on one device's fingers referred to the input, extracted bank, tt, at
# a common mode (V): the pfets' and the nfets' shares
LATCH_SHARES = {0.03: (0.434, 0.105)}

# transmission gates (nfet_01v8_lvt + pfet_01v8_lvt), judged at 0.8 V passed, ss, 1.7 V, -40 C
TG_VPASS = 0.8
RON_SAMPLER_MAX = 1000.0   # ohm: a tenth of the 10 kOhm source, so the source sets the tracking
SAMPLER_W_BUILT = 12.0     # um, both devices of the sampler as built, and its nfet's L: chosen by
SAMPLER_NL_BUILT = 0.25    # um   simulation (conv08 settle_mv at ss_cold, hold at ff_hot)
RON_TAP_MAX = 2000.0       # ohm: small against the ladder's tap resistance seen by a gate
RANGE_GAIN_ERR_LSB = 0.25  # LSB: range switch assumed in series with the string top;
                           # its Ron makes a gain error Ron/R_string x 2^BITS LSB
RANGE_NW_BUILT = 476.0     # um, the range switch's nfet as built, and its pfet: chosen by simulation
RANGE_PW_BUILT = 140.0     # um   (taps_top at ss_cold and at the crossing ff, 1.7 V, 125 C)

# resistor string and ladder (res_high_po fixed-width units)
P_REF_MAX = 80e-6          # W, string and ladder from the 0.8 V reference, typical
N_SEG = 8                  # string segments (coarse, 3 bits)
N_LAD = 8                  # ladder segments (fine, 3 bits), across one string segment
LADDER_RATIO_MIN = 64      # ladder total >= this many string segments
R_MISMATCH_MAX_LSB = 0.1   # sigma of the worst tap, string and ladder together (RSS)
STRING_SHARE = 0.5         # share of that variance given to the string
RES_L_STEP = 0.01          # um, resistor length grid
RES_KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # um, the drawn res_high_po widths of the kit
LADDER_W = 1.41            # um, ladder unit width: 0.33 % mismatch a unit, where the narrowest
                           # width (0.35 um) gives 1.53 %; None: the narrowest that meets the budget

# hold node and tracking
R_SOURCE = 10e3            # ohm, the bench's source resistance
T_TRACK = 187.5e-9         # s, tracking window (phases 5 to 7)
N_TAU = 6.0                # time constants within the window
C_PAR_HOLD = 0.1e-12       # F, wiring and switch junctions on the hold node
HOLD_GATE_CGG = "op"       # gate load per comparator on the hold node: "op" = Cgg at the ss
                           # evaluation point (in tracking the comparator is in reset and its
                           # common source floats, so the gate sees less than the full oxide);
                           # "max" = the largest Cgg over |Vgs| 0..1.8 V (bound)
HOLD_LOAD_PER_CMP = 0.15e-12  # F: the isolated input, 0.13 pF MIM and its gate (as built); None: the pair's gate
                           # input network (e.g. an isolation switch and a matched capacitor)
HOLD_C_STEP = 10e-15       # F, hold capacitor rounded down to this
T_NOISE_K = 300.15         # K, for kT/C

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
SIZES_MD = os.path.join(HERE, "sizes.md")
K_BOLTZ = 1.380649e-23


class InputError(RuntimeError):
    pass


# inputs
def read_table(name):
    path = os.path.join(TABLES, name)
    if not os.path.isfile(path):
        raise InputError("missing table %s: run 'make -C sizing tables'" % path)
    with open(path) as f:
        first = f.readline()
        if not first.startswith("# generated by sizing/sweep.py"):
            raise InputError("%s: first line is not the generator's" % path)
        lines = [ln for ln in f if not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise InputError("%s: no rows" % path)
    return rows


def num(row, key):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise InputError("bad or missing value %s in row %s" % (key, row))


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", *parts)
    if not os.path.isfile(path):
        raise InputError("kit file not found: %s" % path)
    with open(path) as f:
        return path, f.read()


def kit_param(text, name):
    m = re.search(r"\b%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text)
    if not m:
        raise InputError("kit constant %s not found" % name)
    return float(m.group(1))


def kit_constants():
    _, glob = kit_file("models_global.spice")
    _, res = kit_file("models_resistors.spice")
    _, fet = kit_file("models_fet.spice")
    k = {
        "avt_pfet_lvt": kit_param(glob, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),   # V um
        "avt_nfet": kit_param(glob, "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
        "a_res_sheet": kit_param(glob, "sw_mm_sky130_fd_pr__res_high_po"),          # um
        "a_res_head": kit_param(glob, "sw_mm_sky130_fd_pr__res_generic_po_head"),   # sqrt(um)
    }
    m = re.search(r"subckt\s+sky130_fd_pr__res_high_po\s.*?leff\s*=\s*\{l\+([0-9.]+)\}", res, re.S)
    if not m:
        raise InputError("res_high_po leff expression not found in the kit")
    k["res_leff_add"] = float(m.group(1))
    # nfet_01v8 scales its mismatch term by these geometry factors (the model's delvto)
    expr = "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"
    if expr not in fet:
        raise InputError("nfet_01v8 delvto geometry factor not as expected in the kit")
    return k


def nfet_geom_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


# helpers
def interp(x, xs, ys):
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y0
    raise InputError("value %g outside the table (%g..%g)" % (x, pts[0][0], pts[-1][0]))


def interp_log(x, xs, ys):
    """Interpolate log(y) linearly in x (for currents against a voltage)."""
    return math.exp(interp(x, xs, [math.log(y) for y in ys]))


def interp_x_log(y, xs, ys):
    """The x at which y is reached, interpolating log(y) linearly (ys increasing)."""
    return interp(math.log(y), [math.log(v) for v in ys], xs)


def ceil_to(x, step):
    return math.ceil(x / step - 1e-9) * step


def floor_to(x, step):
    return math.floor(x / step + 1e-9) * step


def linfit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def worst_tap_sigma(n, s):
    """Worst tap sigma of an n-segment equal string, in units of the string's span."""
    return max(s * math.sqrt(k * (n - k) / n) / n for k in range(1, n))


class Report:
    def __init__(self):
        self.items = []          # (section, name, value text, reason)
        self.failures = []

    def put(self, section, name, value, reason):
        self.items.append((section, name, value, reason))
        print("%-22s %-34s %s\n%-22s %-34s   (%s)" % (section, name, value, "", "", reason))

    def fail(self, what):
        self.failures.append(what)
        print("RULE NOT MET: %s" % what)


# the sizing
def size_all(rep):
    kit = kit_constants()
    vth = read_table("vth_vs_l.csv")
    mosp = read_table("mos_pfet_01v8_lvt.csv")
    head = read_table("pmos_headroom.csv")
    tg = read_table("tg_ron.csv")
    pas = read_table("passives.csv")
    inv = read_table("inverter_fo4.csv")
    latch = read_table("latch_tau.csv")

    def vth_of(dev, corner, l):
        for r in vth:
            if r["device"] == dev and r["corner"] == corner and abs(num(r, "l") - l) < 1e-9:
                return num(r, "vth_cc")
        raise InputError("no Vth for %s %s L=%g" % (dev, corner, l))

    out = {}
    S = "pair"
    avt = kit["avt_pfet_lvt"] * 1e3   # mV um
    rep.put(S, "A_VT pfet_01v8_lvt", "%.2f mV um" % avt,
            "kit's sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt; per device sigma = A/sqrt(W L), pair x sqrt(2)")

    # headroom rule and L
    vsg_avail = {"ss": VDD_MIN - TAIL_DROP_V - VCM_PAIR, "tt": 1.8 - TAIL_DROP_V - VCM_PAIR}
    chosen_l = None
    for l in PAIR_L_CANDIDATES:
        dv = max(abs(vth_of("pfet_01v8_lvt", c, 2 * l) - vth_of("pfet_01v8_lvt", c, l))
                 for c in ("tt", "ss"))
        vov = vsg_avail["ss"] - vth_of("pfet_01v8_lvt", "ss", l)
        ok = dv * 1e3 <= VTH_PER_DOUBLING_MAX_MV and vov >= VOV_MIN
        print("  pair L candidate %.2f um: Vth change on doubling %.1f mV, Vov at ss %.3f V -> %s"
              % (l, dv * 1e3, vov, "ok" if ok else "no"))
        if ok and chosen_l is None:
            chosen_l = l
    if chosen_l is None:
        rep.fail("no pair L in %s meets both the Vth-flatness and the headroom rule"
                 % (PAIR_L_CANDIDATES,))
        return out
    L = chosen_l
    rep.put(S, "pair L", "%.2f um" % L,
            "shortest of %s whose Vth moves <= %g mV when L doubles (tt and ss) and keeps Vov >= %g V"
            % ("/".join("%g" % x for x in PAIR_L_CANDIDATES), VTH_PER_DOUBLING_MAX_MV, VOV_MIN))
    vth_ss = vth_of("pfet_01v8_lvt", "ss", L)
    vov_ss = vsg_avail["ss"] - vth_ss
    rep.put(S, "headroom Vsg available", "%.3f V" % vsg_avail["ss"],
            "VDD %.2f - tail drop %.2f - Vcm %.2f at ss, -40 C; well on the common source"
            % (VDD_MIN, TAIL_DROP_V, VCM_PAIR))
    rep.put(S, "|Vth| at ss, -40 C", "%.3f V" % vth_ss, "constant-current Vth, vth_vs_l.csv, L = %g" % L)
    rep.put(S, "Vsg - |Vth| at ss", "%.3f V" % vov_ss, "rule: >= %.2f V" % VOV_MIN)
    max_tail = VDD_MIN - VCM_PAIR - vth_ss - VOV_MIN
    rep.put(S, "largest tail drop", "%.3f V" % max_tail,
            "VDD - Vcm - |Vth| - %.2f: the tail switch must drop less while the pair conducts" % VOV_MIN)
    if vov_ss < VOV_MIN:
        rep.fail("pair headroom: Vsg - |Vth| = %.3f V < %.2f V" % (vov_ss, VOV_MIN))
    # for comparison: the well on vdd sits a tail drop above the common source
    hb = {}
    for r in head:
        if r["corner"] == "ss" and abs(num(r, "l") - L) < 1e-9:
            hb[num(r, "vbs")] = num(r, "vth_cc")
    if len(hb) >= 2:
        vbs = sorted(hb)
        vth_w = interp(TAIL_DROP_V, vbs, [hb[v] for v in vbs])
        rep.put(S, "Vsg - |Vth| well on vdd", "%.3f V" % (vsg_avail["ss"] - vth_w),
                "for comparison: the well %.2f V above the common source raises |Vth| to %.3f V "
                "(pmos_headroom.csv, interpolated in the well bias)" % (TAIL_DROP_V, vth_w))

    # operating point of the pair at the start of evaluation: at ss the pair takes all the
    # headroom (Vsg = VDD - tail drop - Vcm); the tail then limits the current to that density
    # at every corner (at tt a plain switch tail would let the pair run at Vsg 0.9 V instead)
    op = {}
    pair_rows = {}
    for c in ("ss", "tt"):
        rows = [r for r in mosp if r["corner"] == c and abs(num(r, "l") - L) < 1e-9]
        if not rows:
            raise InputError("mos_pfet_01v8_lvt.csv has no rows for %s L=%g" % (c, L))
        pair_rows[c] = rows
    j_design = interp_log(vsg_avail["ss"], [num(r, "vgs") for r in pair_rows["ss"]],
                          [num(r, "id_w") for r in pair_rows["ss"]])
    for c in ("ss", "tt"):
        rows = pair_rows[c]
        jw = [num(r, "id_w") for r in rows]
        w0 = num(rows[0], "w")
        vsg = interp_x_log(j_design, [num(r, "vgs") for r in rows], jw)
        vg = [num(r, "vgs") for r in rows]
        op[c] = {
            "vsg": vsg,
            "j": j_design,
            "gm_id": interp(vsg, vg, [num(r, "gm_id") for r in rows]),
            "cgg_w": interp(vsg, vg, [num(r, "cgg") for r in rows]) / w0,
            "cgg_w_max": max(num(r, "cgg") for r in rows) / w0,
            "ft": interp(vsg, vg, [num(r, "ft") for r in rows]),
            "gm_id_switch": interp(vsg_avail[c], vg, [num(r, "gm_id") for r in rows]),
        }
    # headroom table cross-check at the same L if present
    hrows = [r for r in head if r["corner"] == "ss" and abs(num(r, "l") - L) < 1e-9
             and num(r, "vbs") == 0.0]
    if hrows:
        j_h = interp_log(vsg_avail["ss"], [num(r, "vsg") for r in hrows], [num(r, "j_ua_um") for r in hrows])
        rep.put(S, "current density at ss", "%.2f uA/um" % j_h,
                "pmos_headroom.csv at Vsg %.3f V, well on source (the well 0.2 V above the source "
                "would need more Vsg, see the table)" % vsg_avail["ss"])

    # latch term
    terms = {}
    sig_n = kit["avt_nfet"] * 1e3 * nfet_geom_factor(LATCH_N_W, LATCH_N_L) / math.sqrt(LATCH_N_W * LATCH_N_L)
    for c in ("ss", "tt"):
        vthn = vth_of("nfet_01v8", c, LATCH_N_L)
        av = op[c]["gm_id"] * vthn
        terms[c] = (math.sqrt(2) * sig_n / av, av, vthn)
    cw = max(terms, key=lambda c: terms[c][0])
    latch_term = terms[cw][0] if LATCH_TERM_MV is None else LATCH_TERM_MV
    rep.put(S, "latch nfet sigma(Vth)", "%.2f mV per device" % sig_n,
            "kit A_VT nfet_01v8 %.3f mV um x the model's geometry factor %.3f, W/L = %g/%g um"
            % (kit["avt_nfet"] * 1e3, nfet_geom_factor(LATCH_N_W, LATCH_N_L), LATCH_N_W, LATCH_N_L))
    rep.put(S, "pre-gain to the latch", "%.1f (ss) / %.1f (tt)" % (terms["ss"][1], terms["tt"][1]),
            "integration gain (gm/ID of the pair) x Vth of the latch nfet: %.1f/V x %.3f V at ss"
            % (op["ss"]["gm_id"], terms["ss"][2]))
    rep.put(S, "latch term", "%.3f mV" % latch_term,
            ("sqrt(2) x latch sigma / pre-gain, worse of ss and tt (%s)" % cw) if LATCH_TERM_MV is None
            else "simulated, LATCH_TERM_MV (the estimate would give %.3f mV)" % terms[cw][0])
    if latch_term >= SIGMA_TOTAL_MAX_MV:
        rep.fail("latch term %.3f mV leaves nothing for the pair" % latch_term)
        return out
    sig_pair_max = math.sqrt(SIGMA_TOTAL_MAX_MV ** 2 - latch_term ** 2)
    sig_dev_max = sig_pair_max / math.sqrt(2)
    wl_min = (avt / sig_dev_max) ** 2
    w_min = wl_min / L
    nf = max(1, math.ceil(w_min / FINGER_W_MAX - 1e-9))
    wf = ceil_to(w_min / nf, FINGER_W_STEP)
    W = nf * wf
    sig_pair = math.sqrt(2) * avt / math.sqrt(W * L)
    sig_tot = math.sqrt(sig_pair ** 2 + latch_term ** 2)
    rep.put(S, "pair sigma allowed", "%.3f mV" % sig_pair_max,
            "sqrt(%.1f^2 - latch term^2)" % SIGMA_TOTAL_MAX_MV)
    rep.put(S, "W L needed", "%.1f um^2 per device" % wl_min, "(A_VT / (pair sigma / sqrt 2))^2")
    rep.put(S, "pair W / L", "%.2f / %.2f um, nf = %d (%.2f um fingers)" % (W, L, nf, wf),
            "W = W L / L rounded up to fingers of at most %g um" % FINGER_W_MAX)
    rep.put(S, "offset sigma", "%.3f mV pair, %.3f mV with latch" % (sig_pair, sig_tot),
            "target <= %.1f mV" % SIGMA_TOTAL_MAX_MV)
    if sig_tot > SIGMA_TOTAL_MAX_MV + 1e-9:
        rep.fail("offset sigma %.3f mV > %.1f mV" % (sig_tot, SIGMA_TOTAL_MAX_MV))
    cg_op = op["ss"]["cgg_w"] * W
    cg_max = max(op["ss"]["cgg_w_max"], op["tt"]["cgg_w_max"]) * W
    rep.put(S, "pair W / L as built", "%.2f / %.2f um, nf = %d (%.2f um fingers)"
            % (PAIR_W_BUILT, PAIR_L_BUILT, PAIR_NF_BUILT, PAIR_W_BUILT / PAIR_NF_BUILT),
            "PAIR_W_BUILT, PAIR_L_BUILT, PAIR_NF_BUILT: chosen by simulation, overriding the %.2f / %.2f um above"
            % (W, L))
    sig_built = math.sqrt(2) * avt / math.sqrt(PAIR_W_BUILT * PAIR_L_BUILT)
    rep.put(S, "offset sigma as built", "%.2f mV comparator (simulated)" % CMP_SIGMA_SIM_MV,
            "cmp_offset, tt, 0.4 V, 30 samples, extracted bank, signoff sim; the formula gives %.3f mV for this pair alone; "
            "target <= %.1f mV" % (sig_built, SIGMA_TOTAL_MAX_MV))
    if CMP_SIGMA_SIM_MV > SIGMA_TOTAL_MAX_MV:
        rep.fail("simulated offset sigma %.2f mV > %.1f mV" % (CMP_SIGMA_SIM_MV, SIGMA_TOTAL_MAX_MV))
    rep.put(S, "gate capacitance", "%.0f fF at the ss operating point, %.0f fF at most"
            % (cg_op * 1e15, cg_max * 1e15),
            "Cgg per um of W from mos_pfet_01v8_lvt.csv (L = %g, |Vds| 0.6 V) x W of the formula's size; "
            "the largest over |Vgs| 0..1.8 V at tt and ss bounds the hold-node load" % L)
    for c in ("ss", "tt"):
        rep.put(S, "operating point %s" % c,
                "Vsg %.3f V, %.2f uA/um (%.0f uA per side), gm/ID %.1f /V, fT %.2f GHz"
                % (op[c]["vsg"], op[c]["j"] * 1e6, op[c]["j"] * W * 1e6, op[c]["gm_id"], op[c]["ft"] / 1e9),
                "start of evaluation; the density the pair carries at ss with Vsg = VDD - tail drop - Vcm")
    rep.put(S, "tail", "%.0f uA at most at every corner" % (2 * j_design * W * 1e6),
            "the tail must limit the current: with a plain switch tail the pair runs at Vsg %.2f V at tt, "
            "gm/ID %.1f /V, and the tt pre-gain falls to %.1f"
            % (vsg_avail["tt"], op["tt"]["gm_id_switch"], op["tt"]["gm_id_switch"] * terms["tt"][2]))
    out.update(pair_w=PAIR_W_BUILT, pair_l=PAIR_L_BUILT, pair_nf=PAIR_NF_BUILT,
               pair_formula=(W, L, nf), pair_cg_max=cg_max, pair_cg_op=cg_op,
               latch_term=latch_term, av_ss=terms["ss"][1])

    # the latch as built, by common mode
    S = "latch as built"
    avt_plvt = kit["avt_pfet_lvt"] * 1e3
    sig_p = math.sqrt(2) * avt_plvt / math.sqrt(LATCH_P_W_BUILT * LATCH_P_L_BUILT)
    # the kit draws every nfet finger on its own and scales its sigma by the geometry factor
    finger = kit["avt_nfet"] * 1e3 * nfet_geom_factor(LATCH_NB_W_BUILT, LATCH_NB_L_BUILT) / math.sqrt(LATCH_NB_W_BUILT * LATCH_NB_L_BUILT)
    sig_n = finger    # two fingers a device, two devices
    rep.put(S, "latch pfets", "pfet_01v8_lvt %g / %g um, sigma(dVth) %.2f mV" % (LATCH_P_W_BUILT, LATCH_P_L_BUILT, sig_p),
            "lvt pfets start to conduct at a lower dp, while the pair is still saturated near 0 V common mode; "
            "sqrt(2) x %.2f mV um / sqrt(W L)" % avt_plvt)
    rep.put(S, "latch nfets", "nfet_01v8 2 x %g / %g um, sigma(dVth) %.2f mV" % (LATCH_NB_W_BUILT, LATCH_NB_L_BUILT, sig_n),
            "each finger %.2f mV (kit geometry factor %.3f); L = 0.3 um halves a 0.15 um finger's sigma"
            % (finger, nfet_geom_factor(LATCH_NB_W_BUILT, LATCH_NB_L_BUILT)))
    rep.put(S, "tail", "pfet_01v8_lvt %g / 0.35 um" % TAIL_W_BUILT,
            "four 4 um fingers: the floating gates follow cs higher near 0 V, and the decision is quicker than with 8 um")
    for cm, (share_p, share_n) in sorted(LATCH_SHARES.items()):
        term = math.hypot(share_p * sig_p, share_n * sig_n)
        rep.put(S, "latch term at %.2f V" % cm, "%.2f mV (shares %.3f and %.3f)" % (term, share_p, share_n),
                "LATCH_SHARES x sigma(dVth) of each pair, root sum of squares")
    out.update(latch_p=(LATCH_P_W_BUILT, LATCH_P_L_BUILT), tail_w=TAIL_W_BUILT)

    # latch regeneration and decision-time estimate
    S = "latch"
    lrows = [r for r in latch if r["corner"] == "ss" and abs(num(r, "l") - LATCH_N_L) < 1e-9
             and abs(num(r, "wn") - LATCH_N_W) < 1e-9 and abs(num(r, "cl") - LATCH_CL) < 1e-21
             and r["regenerated"] == "yes"]
    if lrows:
        taus = {num(r, "wp") / num(r, "wn"): num(r, "tau") for r in lrows}
        ratio = min(taus, key=taus.get)
        tau = taus[ratio]
        t_reg = tau * math.log((VDD_MIN / 2) / (terms["ss"][1] * OVERDRIVE_V))
        rep.put(S, "tau at ss, -40 C", "%.0f ps (Wp/Wn %.0f, %g fF extra load)" % (tau * 1e12, ratio, LATCH_CL * 1e15),
                "latch_tau.csv, nfet W/L %g/%g" % (LATCH_N_W, LATCH_N_L))
        rep.put(S, "regeneration time", "%.2f ns" % (t_reg * 1e9),
                "tau x ln((VDD/2) / (pre-gain x %g mV)); integration time comes on top" % (OVERDRIVE_V * 1e3))
    else:
        rep.fail("latch_tau.csv has no regenerating row for W/L %g/%g at ss" % (LATCH_N_W, LATCH_N_L))
    slow = sorted(set(num(r, "l") for r in latch if r["corner"] == "ss" and r["regenerated"] == "no"))
    if slow:
        rep.put(S, "slow latches", "L = %s um at ss, -40 C" % ", ".join("%g" % x for x in slow),
                "some of these do not reach 100 mV within the run: nfet_01v8 + pfet_01v8 thresholds "
                "add to about VDD there, so keep the latch at L = 0.15 um")

    # inverter ratio
    S = "logic"
    for c in ("tt", "ss"):
        rows = [r for r in inv if r["corner"] == c]
        best = min(rows, key=lambda r: num(r, "tp"))
        rep.put(S, "inverter Wp/Wn %s" % c, "%.1f (FO4 %.1f ps)" % (num(best, "ratio"), num(best, "tp") * 1e12),
                "least mean FO4 delay in inverter_fo4.csv")

    # resistor string
    S = "string"
    res = [r for r in pas if r["device"].startswith("res_high_po_")]
    widths = sorted(set(num(r, "w") for r in res))
    for w in widths:
        if not any(abs(w - k) < 1e-9 for k in RES_KIT_WIDTHS):
            raise InputError("passives.csv: res_high_po width %g um is not a kit width" % w)

    def res_fit(cond, w):
        rows = [r for r in res if r["condition"] == cond and abs(num(r, "w") - w) < 1e-9]
        a, b = linfit([num(r, "l") for r in rows], [num(r, "r") for r in rows])
        return a, b           # R = a + b l

    def unit(w, r_target):
        a, b = res_fit("tt", w)
        l = ceil_to((r_target - a) / b, RES_L_STEP)
        if l <= 0:
            return None
        r = a + b * l
        r_body = b * (l + kit["res_leff_add"])
        r_head = r - r_body
        s_sheet = kit["a_res_sheet"] / math.sqrt(w * l) * r_body / r
        s_head = kit["a_res_head"] / math.sqrt(w) * r_head / r
        return {"w": w, "l": l, "r": r, "r_head": r_head, "s_sheet": s_sheet,
                "s": math.sqrt(s_sheet ** 2 + s_head ** 2), "a": a, "b": b}

    k_lad = LADDER_RATIO_MIN
    r_seg_min = VREF ** 2 / (P_REF_MAX * ((N_SEG - 1) + k_lad / (k_lad + 1.0)))
    rep.put(S, "segment R at least", "%.0f ohm" % r_seg_min,
            "%.2f V^2 / %.0f uW over %d segments, one shunted by a ladder of %d segments' R"
            % (VREF, P_REF_MAX * 1e6, N_SEG, k_lad))
    sig_string_max = R_MISMATCH_MAX_LSB * math.sqrt(STRING_SHARE)
    sig_ladder_max = R_MISMATCH_MAX_LSB * math.sqrt(1 - STRING_SHARE)
    chosen = None
    for w in widths:
        u = unit(w, r_seg_min)
        if u is None:
            print("  string unit w %.2f: too wide for %.0f ohm (head alone exceeds it)" % (w, r_seg_min))
            continue
        lsb_sig = 2 ** BITS * worst_tap_sigma(N_SEG, u["s"])
        lsb_sheet = 2 ** BITS * worst_tap_sigma(N_SEG, u["s_sheet"])
        print("  string unit w %.2f: l %.2f um, R %.0f ohm (head %.0f), unit sigma %.2f %% "
              "(sheet only %.2f %%), worst tap %.3f LSB (sheet only %.3f)"
              % (w, u["l"], u["r"], u["r_head"], u["s"] * 100, u["s_sheet"] * 100, lsb_sig, lsb_sheet))
        u["tap_lsb"], u["tap_lsb_sheet"] = lsb_sig, lsb_sheet
        if chosen is None and lsb_sig <= sig_string_max:
            chosen = u
    if chosen is None:
        rep.fail("no res_high_po width meets the string mismatch budget %.3f LSB" % sig_string_max)
        return out
    su = chosen
    r_str = N_SEG * su["r"]
    rep.put(S, "unit", "res_high_po_%s, l = %.2f um, %.0f ohm at tt" % (("%.2f" % su["w"]).replace(".", "p"), su["l"], su["r"]),
            "narrowest fixed width whose worst tap sigma <= %.3f LSB (%.0f %% of the %.2f LSB variance)"
            % (sig_string_max, STRING_SHARE * 100, R_MISMATCH_MAX_LSB))
    rep.put(S, "unit mismatch", "%.2f %% (sheet term %.2f %%, head term included)" % (su["s"] * 100, su["s_sheet"] * 100),
            "kit: sheet %.2f %% um / sqrt(W L), head %.1f %% sqrt(um) / sqrt(W) on the head's share"
            % (kit["a_res_sheet"] * 100, kit["a_res_head"] * 100))
    rep.put(S, "worst tap sigma", "%.3f LSB (sheet only %.3f LSB)" % (su["tap_lsb"], su["tap_lsb_sheet"]),
            "2^%d x s x sqrt(k (8 - k) / 8) / 8 at k = 4" % BITS)
    rep.put(S, "string total", "%.2f kOhm at tt" % (r_str / 1e3), "%d units" % N_SEG)

    # ladder
    S = "ladder"
    r_lad_seg_min = k_lad * su["r"] / N_LAD
    if LADDER_W is not None and not any(abs(LADDER_W - w) < 1e-9 for w in widths):
        raise InputError("LADDER_W %g um is not a res_high_po width of passives.csv" % LADDER_W)
    narrowest = None
    candidates = {}
    for w in widths:
        u = unit(w, r_lad_seg_min)
        if u is None:
            continue
        u["tap_lsb"] = 2 ** BITS / N_SEG * worst_tap_sigma(N_LAD, u["s"])   # spans one segment
        candidates[w] = u
        print("  ladder unit w %.2f: l %.2f um, R %.0f ohm, unit sigma %.2f %%, worst tap %.4f LSB"
              % (w, u["l"], u["r"], u["s"] * 100, u["tap_lsb"]))
        if narrowest is None and u["tap_lsb"] <= sig_ladder_max:
            narrowest = u
    if narrowest is None:
        rep.fail("no res_high_po width meets the ladder mismatch budget")
        return out
    lu = narrowest if LADDER_W is None else candidates.get(LADDER_W)
    if lu is None:
        rep.fail("ladder unit w %g um cannot give %.0f ohm" % (LADDER_W, r_lad_seg_min))
        return out
    r_lad = N_LAD * lu["r"]
    rule = "ladder total >= %d string segments, worst tap sigma <= %.3f LSB" % (k_lad, sig_ladder_max)
    if LADDER_W is None:
        why = "narrowest fixed width with %s" % rule
    else:
        why = ("LADDER_W; %s (the narrowest width that meets both is %.2f um, l = %.2f um)"
               % (rule, narrowest["w"], narrowest["l"]))
    rep.put(S, "unit", "res_high_po_%s, l = %.2f um, %.0f ohm at tt" % (("%.2f" % lu["w"]).replace(".", "p"), lu["l"], lu["r"]),
            why)
    rep.put(S, "unit mismatch", "%.2f %% (sheet term %.2f %%, head term included)" % (lu["s"] * 100, lu["s_sheet"] * 100),
            "as for the string unit")
    if lu["tap_lsb"] > sig_ladder_max:
        rep.fail("ladder worst tap sigma %.4f LSB > %.3f LSB" % (lu["tap_lsb"], sig_ladder_max))
    rep.put(S, "ladder total", "%.1f kOhm (%.1f string segments)" % (r_lad / 1e3, r_lad / su["r"]),
            "%d units across the selected string segment" % N_LAD)
    rep.put(S, "worst tap sigma", "%.4f LSB" % lu["tap_lsb"],
            "%g LSB (one segment) x s x sqrt(k (8 - k) / 8) / 8 at k = 4" % (2 ** BITS / N_SEG))
    rep.put(S, "string+ladder sigma", "%.3f LSB" % math.hypot(su["tap_lsb"], lu["tap_lsb"]),
            "RSS; budget %.2f LSB" % R_MISMATCH_MAX_LSB)
    # systematic loading of the shunted segment
    worst_load = 0.0
    for m in range(N_SEG):
        rs = [su["r"]] * N_SEG
        rs[m] = su["r"] * r_lad / (su["r"] + r_lad)
        tot = sum(rs)
        acc = 0.0
        for k in range(1, N_SEG):
            acc += rs[k - 1]
            worst_load = max(worst_load, abs(VREF * acc / tot - VREF * k / N_SEG) / LSB)
        # ladder taps inside segment m
        base = VREF * sum(rs[:m]) / tot
        span = VREF * rs[m] / tot
        for j in range(1, N_LAD):
            worst_load = max(worst_load, abs(base + span * j / N_LAD - VREF * (m * N_LAD + j) / 2 ** BITS) / LSB)
    rep.put(S, "ladder loading error", "%.3f LSB worst tap (systematic)" % worst_load,
            "the shunted segment shrinks by 1/(1 + R_ladder/R_segment)")
    p_tt = VREF ** 2 / ((N_SEG - 1) * su["r"] + su["r"] * r_lad / (su["r"] + r_lad))
    rep.put(S, "reference power", "%.2f uW at tt" % (p_tt * 1e6), "budget %.0f uW" % (P_REF_MAX * 1e6))
    if p_tt > P_REF_MAX * (1 + 1e-9):
        rep.fail("reference power %.1f uW > %.0f uW" % (p_tt * 1e6, P_REF_MAX * 1e6))
    for cond in ("ll_hot", "hh_cold"):
        a, b = res_fit(cond, su["w"])
        a2, b2 = res_fit(cond, lu["w"])
        rs, rl = a + b * su["l"], a2 + b2 * lu["l"]
        rl_tot = N_LAD * rl
        p = VREF ** 2 / ((N_SEG - 1) * rs + rs * rl_tot / (rs + rl_tot))
        rep.put(S, "reference power %s" % cond, "%.1f uW (segment %.0f ohm)" % (p * 1e6, rs),
                "passives.csv, for information: the power row is judged at typical")
    out.update(string_unit=su, ladder_unit=lu, r_string=r_str, r_ladder=r_lad)

    # transmission gates
    S = "switches"
    g_by_w = {}
    for r in tg:
        if r["corner"] == "ss" and abs(num(r, "vpass") - TG_VPASS) < 1e-9:
            g_by_w[num(r, "wn")] = 1.0 / num(r, "ron_tg")
    if len(g_by_w) < 2:
        raise InputError("tg_ron.csv needs two widths at ss and %g V" % TG_VPASS)
    ws = sorted(g_by_w)
    gs = [g_by_w[w] for w in ws]
    if any(g1 <= g0 for g0, g1 in zip(gs, gs[1:])):
        raise InputError("tg_ron.csv: conductance does not grow with W at ss, %g V" % TG_VPASS)
    rep.put(S, "lvt TG at ss, 0.8 V", "Ron %s ohm at W = %s um"
            % ("/".join("%.0f" % (1 / g) for g in gs), "/".join("%g" % w for w in ws)),
            "tg_ron.csv; Ron rises with the passed voltage, so 0.8 V is the worst of the range; "
            "conductance interpolated linearly in W (narrow gates have a higher Vth)")

    def tg_g(w):
        if w <= ws[-1]:
            return interp(w, ws, gs)
        return gs[-1] + (gs[-1] - gs[-2]) / (ws[-1] - ws[-2]) * (w - ws[-1])

    def tg_w(ron):
        target = 1.0 / ron
        if target < gs[0]:
            return ws[0]
        w = ws[0]
        while tg_g(w) < target:
            w += 0.05
        return round(w, 2)

    ron_range = RANGE_GAIN_ERR_LSB / 2 ** BITS * r_str
    sw = {}
    for name, ron, why in (("sampler", RON_SAMPLER_MAX, "a tenth of the %.0f kOhm source" % (R_SOURCE / 1e3)),
                           ("tap mux", RON_TAP_MAX, "small against the ladder taps' resistance"),
                           ("range switch", ron_range, "%.2f LSB gain error in series with the %.1f kOhm string"
                            % (RANGE_GAIN_ERR_LSB, r_str / 1e3))):
        w = tg_w(ron)
        ron_act = 1.0 / tg_g(w)
        sw[name] = (w, ron_act)
        rep.put(S, name, "nfet_01v8_lvt W %.2f / L 0.15 + pfet_01v8_lvt W %.2f / L 0.35 um, Ron %.0f ohm"
                % (w, w, ron_act), "Ron <= %.0f ohm: %s" % (ron, why))
    rep.put(S, "range switch as built", "nfet_01v8_lvt W %.2f / L 0.15 + pfet_01v8_lvt W %.2f / L 0.35 um"
            % (RANGE_NW_BUILT, RANGE_PW_BUILT),
            "RANGE_NW_BUILT, RANGE_PW_BUILT: chosen by simulation, overriding the size above: with its body "
            "0.8 V under the source the nfet has far less drive than the table's transmission gate, and "
            "the top window's taps must stay within 2 mV at every corner and crossing")
    rep.put(S, "sampler as built", "nfet_01v8_lvt W %.2f / L %.2f + pfet_01v8_lvt W %.2f / L 0.35 um"
            % (SAMPLER_W_BUILT, SAMPLER_NL_BUILT, SAMPLER_W_BUILT),
            "SAMPLER_W_BUILT, SAMPLER_NL_BUILT: chosen by simulation, overriding the size above: the "
            "tracking residual with the comparators' capacitors on hold, and the nfet's leakage at 125 C")
    out.update(switches=sw)

    # hold node and settling
    S = "hold"
    ron_s = sw["sampler"][1]
    c_tot_max = T_TRACK / (N_TAU * (R_SOURCE + ron_s))
    if HOLD_GATE_CGG not in ("op", "max"):
        raise InputError("HOLD_GATE_CGG must be 'op' or 'max'")
    cg_load = cg_op if HOLD_GATE_CGG == "op" else cg_max
    c_gates_other = N_CMP * (cg_max if HOLD_GATE_CGG == "op" else cg_op)
    if HOLD_LOAD_PER_CMP is not None:
        cg_load = float(HOLD_LOAD_PER_CMP)
    c_gates = N_CMP * cg_load
    mim = [r for r in pas if r["device"] == "cap_mim_m3_1"]

    def mim_fit(cond):
        rows = [r for r in mim if r["condition"] == cond]
        # C = ca s^2 + cp 4 s, least squares in two unknowns
        s11 = sum(num(r, "w") ** 4 for r in rows)
        s12 = sum(num(r, "w") ** 2 * 4 * num(r, "w") for r in rows)
        s22 = sum((4 * num(r, "w")) ** 2 for r in rows)
        b1 = sum(num(r, "w") ** 2 * num(r, "c") for r in rows)
        b2 = sum(4 * num(r, "w") * num(r, "c") for r in rows)
        det = s11 * s22 - s12 ** 2
        return (b1 * s22 - b2 * s12) / det, (s11 * b2 - s12 * b1) / det

    ca, cp = mim_fit("tt")
    ca_h, cp_h = mim_fit("hh_cold")
    high = ca_h / ca
    c_hold_max_hi = c_tot_max - c_gates - C_PAR_HOLD
    c_hold = floor_to(c_hold_max_hi / high, HOLD_C_STEP)
    rep.put(S, "C total at most", "%.3f pF" % (c_tot_max * 1e12),
            "%g tau of (%.0f kOhm + sampler %.0f ohm) x C within %.0f ns"
            % (N_TAU, R_SOURCE / 1e3, ron_s, T_TRACK * 1e9))
    if HOLD_LOAD_PER_CMP is None:
        rep.put(S, "comparator gates", "%.3f pF" % (c_gates * 1e12),
                "%d x %.0f fF (HOLD_GATE_CGG = %s; with the other choice %.3f pF, which %s)"
                % (N_CMP, cg_load * 1e15, HOLD_GATE_CGG, c_gates_other * 1e12,
                   "fits" if c_gates_other + C_PAR_HOLD < c_tot_max else "does not fit"))
    else:
        rep.put(S, "comparator inputs", "%.3f pF" % (c_gates * 1e12),
                "%d x %.0f fF (HOLD_LOAD_PER_CMP)" % (N_CMP, cg_load * 1e15))
    rep.put(S, "parasitic allowance", "%.3f pF" % (C_PAR_HOLD * 1e12), "wiring and switch junctions")
    if c_hold <= 0:
        rep.fail("hold node: gates and parasitics (%.3f pF) leave no room within %.3f pF"
                 % ((c_gates + C_PAR_HOLD) * 1e12, c_tot_max * 1e12))
        return out
    side = (-4 * cp + math.sqrt((4 * cp) ** 2 + 4 * ca * c_hold)) / (2 * ca)
    rep.put(S, "hold capacitor", "%.2f pF MiM (cap_mim_m3_1 about %.1f x %.1f um)" % (c_hold * 1e12, side, side),
            "what is left, divided by the high-capacitor corner's %.3f, rounded down to %.0f fF"
            % (high, HOLD_C_STEP * 1e15))
    c_tot_tt = c_hold + c_gates + C_PAR_HOLD
    c_tot_hi = c_hold * high + c_gates + C_PAR_HOLD
    tau_hi = (R_SOURCE + ron_s) * c_tot_hi
    resid_lsb = 0.79375 * math.exp(-T_TRACK / tau_hi) / LSB
    rep.put(S, "tracking tau", "%.1f ns (%.2f tau in the window) at ss, high capacitors"
            % (tau_hi * 1e9, T_TRACK / tau_hi), "rule: >= %g tau" % N_TAU)
    rep.put(S, "full-scale step residue", "%.3f LSB" % resid_lsb,
            "0.79375 V step x exp(-window / tau), 0.8 V range")
    knoise = math.sqrt(K_BOLTZ * T_NOISE_K / c_tot_tt)
    rep.put(S, "kT/C noise", "%.0f uV rms (%.3f LSB)" % (knoise * 1e6, knoise / LSB), "C total at typical")
    rep.put(S, "gate share of the hold node", "%.0f %%" % (100 * c_gates / c_tot_tt),
            "kickback onto the hold node scales with this share")
    if T_TRACK / tau_hi < N_TAU - 1e-6:
        rep.fail("tracking: %.2f tau < %g" % (T_TRACK / tau_hi, N_TAU))
    # tap side
    S = "taps"
    r_th = r_lad / 4 + su["r"] / 4
    tau_tap = (r_th + sw["tap mux"][1]) * cg_max
    rep.put(S, "tap settling tau", "%.2f ns" % (tau_tap * 1e9),
            "(ladder middle tap %.1f kOhm + tap mux %.0f ohm) x one gate at its largest %.0f fF"
            % (r_th / 1e3, sw["tap mux"][1], cg_max * 1e15))
    out.update(c_hold=c_hold, c_tot_max=c_tot_max, tau_hi=tau_hi)
    return out


def write_md(rep, path):
    lines = ["<!-- generated by sizing/size.py from sizing/tables/*.csv (written by sizing/sweep.py); "
             "do not edit -->", "", "# Guimon block sizes", "",
             "Computed by `sizing/size.py` from the device tables; every budget is a named constant "
             "at the top of that script. Voltages in the tables are magnitudes.", ""]
    if rep.failures:
        lines += ["**Rules not met:**", ""] + ["- %s" % f for f in rep.failures] + [""]
    section = None
    for sec, name, value, reason in rep.items:
        if sec != section:
            section = sec
            lines += ["", "## %s" % sec, "", "| quantity | value | reason |", "| --- | --- | --- |"]
        lines.append("| %s | %s | %s |" % tuple(x.replace("|", "\\|") for x in (name, value, reason)))
    lines += ["", "## budgets", "", "| constant | value |", "| --- | --- |"]
    for k in BUDGET_NAMES:
        lines.append("| %s | %s |" % (k, repr(globals()[k])))
    lines.append("")
    with open(path, "w") as f:
        f.write("\n".join(lines))


BUDGET_NAMES = ("VDD_MIN", "VREF", "BITS", "N_CMP", "SIGMA_TOTAL_MAX_MV", "VCM_PAIR", "TAIL_DROP_V",
                "VOV_MIN", "PAIR_L_CANDIDATES", "VTH_PER_DOUBLING_MAX_MV", "FINGER_W_MAX", "LATCH_N_W",
                "LATCH_N_L", "LATCH_CL", "LATCH_TERM_MV", "PAIR_W_BUILT", "PAIR_L_BUILT",
                "PAIR_NF_BUILT", "CMP_SIGMA_SIM_MV", "LATCH_P_W_BUILT", "LATCH_P_L_BUILT", "LATCH_NB_W_BUILT",
                "LATCH_NB_L_BUILT", "TAIL_W_BUILT", "LATCH_SHARES", "TG_VPASS", "RON_SAMPLER_MAX", "SAMPLER_W_BUILT", "SAMPLER_NL_BUILT", "RON_TAP_MAX",
                "RANGE_GAIN_ERR_LSB", "P_REF_MAX", "N_SEG", "N_LAD", "LADDER_RATIO_MIN", "LADDER_W",
                "R_MISMATCH_MAX_LSB", "STRING_SHARE", "R_SOURCE", "T_TRACK", "N_TAU", "C_PAR_HOLD",
                "HOLD_GATE_CGG", "HOLD_LOAD_PER_CMP")


def main():
    rep = Report()
    try:
        size_all(rep)
    except InputError as e:
        print("size: %s" % e, file=sys.stderr)
        return 2
    write_md(rep, SIZES_MD)
    print("size: wrote %s" % os.path.relpath(SIZES_MD, os.path.dirname(HERE)))
    if rep.failures:
        print("size: %d rule(s) not met" % len(rep.failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
