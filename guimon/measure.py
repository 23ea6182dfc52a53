"""Measurements on Guimon bench records."""

import math
from dataclasses import dataclass, field

import numpy as np

EDGE_EPS_LSB = 1e-9   # floating-point guard at code edges, in LSB


class RecordError(Exception):
    """A bench record is missing, garbled, incomplete or undecided."""


# the ideal quantiser
def ideal_code(vin, full_scale, bits=6):
    """floor(2^bits x vin / full_scale), clipped to 0 .. 2^bits - 1.

    LSB = full_scale / 2^bits; an input exactly on an edge k x LSB gives code k
    (a guard of 1e-9 LSB absorbs floating-point error there).
    """
    fs = float(full_scale)
    if not fs > 0 or not math.isfinite(fs):
        raise ValueError("full scale must be positive and finite, got %r" % (full_scale,))
    if int(bits) != bits or bits < 1:
        raise ValueError("bits must be a positive integer, got %r" % (bits,))
    v = float(vin)
    if not math.isfinite(v):
        raise ValueError("input must be finite, got %r" % (vin,))
    n = 2 ** int(bits)
    code = math.floor(n * v / fs + EDGE_EPS_LSB)
    return int(min(max(code, 0), n - 1))


def lsb(full_scale, bits=6):
    return float(full_scale) / 2 ** int(bits)


def figure_line(name, value):
    """One line for the sign-off tool: `name = number`."""
    if isinstance(value, (bool, np.bool_)):
        raise TypeError("figure %s: a boolean is not a number" % name)
    if isinstance(value, (int, np.integer)):
        return "%s = %d" % (name, int(value))
    v = float(value)
    if not math.isfinite(v):
        raise ValueError("figure %s is not finite: %r" % (name, value))
    return "%s = %.6g" % (name, v)


# records
def _norm(name):
    return "".join(str(name).split()).lower()


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def read_wrdata(path, names, end_time=None, header="auto", time_tol=1e-12):
    """Read an ngspice wrdata record into {'time': array, name: array, ...}.

    names: the vectors in the order they were written (without the scale).
    Layout is detected from the column count: 1 + len(names) columns is the
    `wr_singlescale` layout (time, values...); 2 x len(names) columns is the
    default layout (time, value, time, value, ...), whose time columns must agree.
    header: "auto" accepts a `wr_vecnames` header line if present, "require"
    insists on one, "forbid" refuses one; a header must name the same vectors.
    end_time: the record must reach this time (within time_tol), else it is
    taken as truncated.
    Raises RecordError on a missing or empty file, a non-numeric or non-finite
    value, a wrong column count, disagreeing time columns, time running
    backwards, or a record that stops before end_time.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if header not in ("auto", "require", "forbid"):
        raise ValueError("header must be auto, require or forbid")
    n = len(names)
    try:
        with open(path) as f:
            text = f.read()
    except FileNotFoundError:
        raise RecordError("%s: record missing" % path)
    except OSError as e:
        raise RecordError("%s: cannot read record: %s" % (path, e))
    lines = [(i + 1, ln.split()) for i, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise RecordError("%s: record empty" % path)

    first_no, first = lines[0]
    if not all(_is_number(t) for t in first):
        if header == "forbid":
            raise RecordError("%s line %d: not numeric" % (path, first_no))
        got = [_norm(t) for t in first]
        want_single = [_norm(x) for x in names]
        if len(got) == n + 1 and got[1:] == want_single:
            pass
        elif len(got) == 2 * n and got[1::2] == want_single and len(set(got[0::2])) == 1:
            pass
        else:
            raise RecordError("%s line %d: header %s does not name %s"
                              % (path, first_no, " ".join(first), " ".join(names)))
        lines = lines[1:]
        if not lines:
            raise RecordError("%s: record has a header and no data" % path)
    elif header == "require":
        raise RecordError("%s: no header line of vector names" % path)

    ncol = len(lines[0][1])
    if ncol == n + 1:
        single = True
    elif ncol == 2 * n:
        single = False
    else:
        raise RecordError("%s line %d: %d columns; %d vectors need %d (wr_singlescale) or %d"
                          % (path, lines[0][0], ncol, n, n + 1, 2 * n))
    rows = np.empty((len(lines), ncol))
    for r, (no, toks) in enumerate(lines):
        if len(toks) != ncol:
            raise RecordError("%s line %d: %d columns, expected %d" % (path, no, len(toks), ncol))
        try:
            vals = [float(t) for t in toks]
        except ValueError:
            raise RecordError("%s line %d: not numeric" % (path, no))
        if not all(math.isfinite(v) for v in vals):
            raise RecordError("%s line %d: value not finite" % (path, no))
        rows[r] = vals

    out = {}
    if single:
        time = rows[:, 0]
        for k, name in enumerate(names):
            out[name] = rows[:, 1 + k].copy()
    else:
        time = rows[:, 0]
        for k, name in enumerate(names):
            tk = rows[:, 2 * k]
            if np.any(np.abs(tk - time) > time_tol + 1e-9 * np.abs(time)):
                raise RecordError("%s: time column of %s disagrees with the first" % (path, name))
            out[name] = rows[:, 2 * k + 1].copy()
    if len(time) > 1 and np.any(np.diff(time) < 0):
        bad = int(np.argmax(np.diff(time) < 0)) + 1
        raise RecordError("%s line %d: time runs backwards" % (path, lines[bad][0]))
    if end_time is not None and time[-1] < float(end_time) - time_tol:
        raise RecordError("%s: record stops at %.6g s, before the end %.6g s"
                          % (path, time[-1], float(end_time)))
    out["time"] = time.copy()
    return out


# codes
def _crossings(t, v, level, rising):
    """Times where v crosses level upwards (rising) or downwards, by linear interpolation."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def sample_codes(waves, vdd, bits, valid, extra=()):
    """Codes at the middle of each valid pulse.

    waves: dict of arrays with 'time' (as from read_wrdata).
    bits: names of the code bits, MSB first (e.g. code5 .. code0).
    valid: name of the valid wave; a pulse runs from a rising to the next falling
    crossing of vdd/2. A pulse still high when the record ends has no middle and
    is not returned; a record that starts high has no rising edge there.
    extra: names of further waves to sample at the same times (raw values).
    Each bit is thresholded at vdd/2; a bit between 0.25 vdd and 0.75 vdd at the
    sampling time is undecided and raises RecordError.
    Returns a list of (time, code, {extra name: value}).
    """
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    bits = list(bits)
    if not bits:
        raise ValueError("no code bits given")
    for name in ["time", valid] + bits + list(extra):
        if name not in waves:
            raise RecordError("record has no wave %s" % name)
    t = np.asarray(waves["time"], dtype=float)
    v = np.asarray(waves[valid], dtype=float)
    if len(t) < 2:
        raise RecordError("record too short to hold a valid pulse")
    half = vdd / 2
    rises = _crossings(t, v, half, True)
    falls = _crossings(t, v, half, False)
    out = []
    for tr in rises:
        later = falls[falls > tr]
        if len(later) == 0:
            break                     # pulse cut off by the end of the record
        tm = 0.5 * (tr + later[0])
        code = 0
        for name in bits:
            x = float(np.interp(tm, t, waves[name]))
            if 0.25 * vdd < x < 0.75 * vdd:
                raise RecordError("bit %s undecided (%.3f V with vdd %.3g V) at %.6g s"
                                  % (name, x, vdd, tm))
            code = (code << 1) | (1 if x > half else 0)
        ex = {name: float(np.interp(tm, t, waves[name])) for name in extra}
        out.append((float(tm), code, ex))
    return out


def code_errors(codes, levels, full_scale, bits=6, signed=False):
    """Per level, code - ideal code in LSB (absolute unless signed)."""
    codes, levels = list(codes), list(levels)
    if len(codes) != len(levels):
        raise ValueError("%d codes for %d levels" % (len(codes), len(levels)))
    err = [int(c) - ideal_code(v, full_scale, bits) for c, v in zip(codes, levels)]
    return err if signed else [abs(e) for e in err]


def worst(values):
    """(index, value) of the value of largest magnitude; the first such on a tie."""
    vals = list(values)
    if not vals:
        raise ValueError("worst of nothing")
    best = None
    for i, x in enumerate(vals):
        if isinstance(x, float) and math.isnan(x):
            raise ValueError("worst: value %d is NaN" % i)
        if best is None or abs(x) > abs(vals[best]):
            best = i
    return best, vals[best]


# static linearity
@dataclass
class Transfer:
    """Code transition voltages T_1 .. T_{2^bits - 1}: T_k is where code k begins."""
    edges: np.ndarray
    full_scale: float
    bits: int = 6

    def widths(self):
        """Width of every code 0 .. 2^bits - 1 in volts over the range 0 .. full scale
        (negative where edges are out of order)."""
        e = self.edges
        return np.concatenate(([e[0] - 0.0], np.diff(e), [self.full_scale - e[-1]]))


def transfer_from_edges(edges, full_scale, bits=6):
    """A transfer from its 2^bits - 1 transition voltages, in volts, T_1 first."""
    e = np.asarray(edges, dtype=float).ravel()
    n = 2 ** int(bits)
    if len(e) != n - 1:
        raise ValueError("%d-bit transfer needs %d edges, got %d" % (bits, n - 1, len(e)))
    if not np.all(np.isfinite(e)):
        raise ValueError("edges must be finite")
    if not float(full_scale) > 0:
        raise ValueError("full scale must be positive")
    return Transfer(e.copy(), float(full_scale), int(bits))


def transfer_from_histogram(counts, full_scale, bits=6, kind="ramp", start=0.0, stop=None,
                            amplitude=None, offset=None):
    """A transfer from the code histogram of a ramp or a sine.

    ramp: a linear ramp from start to stop (default 0 .. full scale) spread evenly
    over the samples; T_k = start + (stop - start) x (samples below code k) / total.
    sine: offset + amplitude sin(.) sampled uniformly in phase (coherent);
    T_k = offset - amplitude cos(pi x (samples below code k) / total). The sine
    must reach beyond both ends of the range so that codes 0 and top are hit.
    """
    c = np.asarray(counts, dtype=float).ravel()
    n = 2 ** int(bits)
    if len(c) != n:
        raise ValueError("%d-bit histogram needs %d bins, got %d" % (bits, n, len(c)))
    if np.any(c < 0) or not np.all(np.isfinite(c)):
        raise ValueError("counts must be finite and non-negative")
    total = c.sum()
    if total <= 0:
        raise ValueError("empty histogram")
    cum = np.cumsum(c)[:-1] / total          # share of samples below code k, k = 1 .. n-1
    fs = float(full_scale)
    if kind == "ramp":
        stop = fs if stop is None else float(stop)
        edges = float(start) + (stop - float(start)) * cum
    elif kind == "sine":
        if amplitude is None or offset is None:
            raise ValueError("a sine histogram needs its amplitude and offset")
        edges = float(offset) - float(amplitude) * np.cos(np.pi * cum)
    else:
        raise ValueError("kind must be ramp or sine")
    return Transfer(edges, fs, int(bits))


@dataclass
class Linearity:
    method: str
    lsb: float                 # volts per LSB used for DNL and INL
    dnl: np.ndarray            # per code 0 .. 2^bits - 1, NaN for the two end codes
    inl: np.ndarray            # per code, the INL of its lower edge; NaN for code 0
    missing: list = field(default_factory=list)

    @property
    def dnl_max(self):
        return float(np.nanmax(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.nanmax(np.abs(self.inl)))

    def figures(self, prefix=""):
        return {prefix + "dnl_max_lsb": self.dnl_max, prefix + "inl_max_lsb": self.inl_max,
                prefix + "missing_codes": len(self.missing)}


def dnl_inl(transfer, method="endpoint"):
    """DNL and INL in LSB, and the missing codes, of a transfer.

    method "endpoint" (default): the LSB is (T_top - T_1) / (2^bits - 2), the line
    through the first and last transitions; INL is zero at both.
    method "bestfit": the least-squares line through all transitions.
    method "ideal": LSB = full scale / 2^bits and T_k = k LSB; offset and gain
    errors then show in INL.
    DNL of code k (1 .. 2^bits - 2) is its width / LSB - 1, at least -1; the end
    codes have no width of their own (NaN). A code is missing when it has no
    width: an inner code with T_{k+1} <= T_k, code 0 when T_1 <= 0, the top code
    when its edge is at or above full scale.
    """
    e = np.asarray(transfer.edges, dtype=float)
    n = 2 ** transfer.bits
    k = np.arange(1, n)
    if method == "endpoint":
        step = (e[-1] - e[0]) / (n - 2)
        line = e[0] + (k - 1) * step
    elif method == "bestfit":
        step, a = np.polyfit(k, e, 1)
        line = a + step * k
    elif method == "ideal":
        step = transfer.full_scale / n
        line = k * step
    else:
        raise ValueError("method must be endpoint, bestfit or ideal")
    if not step > 0:
        raise ValueError("transfer has no positive LSB (first and last edges %g, %g)" % (e[0], e[-1]))
    w = transfer.widths()
    dnl = np.full(n, np.nan)
    dnl[1:-1] = np.maximum(w[1:-1] / step - 1.0, -1.0)
    inl = np.full(n, np.nan)
    inl[1:] = (e - line) / step
    missing = [int(i) for i in range(1, n - 1) if w[i] <= 0]
    if e[0] <= 0:
        missing.insert(0, 0)
    if e[-1] >= transfer.full_scale:
        missing.append(n - 1)
    return Linearity(method, float(step), dnl, inl, missing)


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled sine's codes, in dB: the power in signal_bin against every
    other bin but DC (rectangular window, one-sided spectrum)."""
    x = np.asarray(codes, dtype=float).ravel()
    n = len(x)
    if n < 16 or not np.all(np.isfinite(x)):
        raise ValueError("a sine record needs at least 16 finite samples")
    if not 0 < int(signal_bin) < n // 2:
        raise ValueError("signal bin %r outside 1 .. %d" % (signal_bin, n // 2 - 1))
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    signal = power[int(signal_bin)]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in bin %d" % signal_bin)
    if rest <= 0:
        return math.inf
    return 10.0 * math.log10(signal / rest)
