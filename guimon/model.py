import json
import math
from dataclasses import dataclass

import numpy as np

from guimon.measure import dnl_inl, sndr_db, transfer_from_histogram

BITS = 6
SEGMENTS = 8
FINE = 8
BOLTZMANN = 1.380649e-23
LADDER_NODES = ["vlo"] + ["f%d" % j for j in range(1, FINE)] + ["vhi"]


class ParameterError(Exception):
    """A model parameter is missing, garbled or out of its physical range."""


def _number(table, key, where, low=-math.inf, high=math.inf):
    if key not in table:
        raise ParameterError("%s: no %s" % (where, key))
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise ParameterError("%s: %s = %r is not a number" % (where, key, table[key]))
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError("%s: %s = %g outside %g .. %g" % (where, key, value, low, high))
    return value


def _vector(table, key, where, length, low=-math.inf, high=math.inf):
    if key not in table or not isinstance(table[key], list) or len(table[key]) != length:
        raise ParameterError("%s: %s must be a list of %d numbers" % (where, key, length))
    return np.array([_number({key: v}, key, where, low, high) for v in table[key]])


def comparator_table(table):
    """The comparator's trip point and each device's share at every simulated common mode."""
    where = "comparator"
    if not isinstance(table, dict):
        raise ParameterError("%s: not a table" % where)
    modes = table.get("common_modes")
    if not isinstance(modes, list) or len(modes) < 2:
        raise ParameterError("%s: common_modes must list at least two" % where)
    modes = _vector(table, "common_modes", where, len(modes), -0.1, 2.0)
    if np.any(np.diff(modes) <= 0):
        raise ParameterError("%s: common_modes must rise" % where)
    trips = _vector(table, "trips", where, len(modes), -0.02, 0.02)
    devices = table.get("devices")
    if not isinstance(devices, list) or not devices:
        raise ParameterError("%s: no devices with shares" % where)
    names, sigmas, shares = [], [], []
    for d in devices:
        if not isinstance(d, dict) or not isinstance(d.get("name"), str):
            raise ParameterError("%s: bad device %r" % (where, d))
        at = "comparator device %s" % d["name"]
        sigmas.append(_number(d, "vth_sigma", at, 0.0, 0.1))
        shares.append(_vector(d, "shares", at, len(modes), -3.0, 3.0))
        names.append(d["name"])
    reference = table.get("reference")
    if not isinstance(reference, int) or isinstance(reference, bool) or not 0 <= reference < len(modes):
        raise ParameterError("%s: reference must index common_modes" % where)
    out = {"common_modes": modes, "trips": trips, "shares": np.array(shares).T,
           "vth_sigma": np.array(sigmas), "device_names": names, "reference": reference}
    if "offset_sigma" in table:
        stated = _number(table, "offset_sigma", where, 0.0, 0.05)
        sigma = root_sum_square(out["shares"][reference] * out["vth_sigma"])
        if abs(stated - sigma) > 1e-9 + 1e-6 * sigma:
            raise ParameterError("%s: offset_sigma %g V is not the shares' %g V" % (where, stated, sigma))
    return out


def root_sum_square(values):
    # summed in order, as the bench sums its offset sigma, so the two agree to the last bit
    total = 0.0
    for v in values:
        total += float(v) ** 2
    return math.sqrt(total)


@dataclass
class Resistor:
    a: str
    b: str
    ohms: float
    sigma: float          # relative, one draw per instance


class Network:
    """The string, its source and switches, and the ladder on window c, as conductances.

    The reference drives node vref through r_source from an ideal vref_v; t0 is ground. Each
    window adds the tap switches (t_c to vlo, t_c+1 to vhi) and the ladder's units. Node
    voltages solve G v = i for every draw at once.
    """

    def __init__(self, string, ladder, switch_ohms, lo_ohms, hi_ohms, vref_v, r_source):
        self.string = string
        self.ladder = ladder
        self.switch_ohms = switch_ohms
        self.lo_ohms = lo_ohms
        self.hi_ohms = hi_ohms
        self.vref_v = vref_v
        self.r_source = r_source
        names = {"vref"} | {r.a for r in string} | {r.b for r in string}
        if not {"t%d" % k for k in range(SEGMENTS + 1)} <= names:
            raise ParameterError("string: taps t0..t8 are not all on it")
        reached, edges = {"t0"}, [(r.a, r.b) for r in string] + [("vref", "t%d" % SEGMENTS)]
        while True:
            more = {b for a, b in edges if a in reached} | {a for a, b in edges if b in reached}
            if more <= reached:
                break
            reached |= more
        if reached != names:
            raise ParameterError("string: %s not joined to t0" % ", ".join(sorted(names - reached)))
        names -= {"t0"}
        self.nodes = sorted(names) + LADDER_NODES
        self.index = {n: i for i, n in enumerate(self.nodes)}

    def taps(self, window, string_error, ladder_error):
        """Node voltages of window c for each draw: string_error (draws x units) and
        ladder_error (draws x units) are relative deviations of each resistor."""
        draws = string_error.shape[0]
        n = len(self.nodes)
        g = np.zeros((draws, n, n))
        i = np.zeros((draws, n))

        def join(a, b, conductance):
            for x, y in ((a, b), (b, a)):
                if x == "t0":
                    continue
                g[:, self.index[x], self.index[x]] += conductance
                if y != "t0":
                    g[:, self.index[x], self.index[y]] -= conductance

        for k, r in enumerate(self.string):
            join(r.a, r.b, 1.0 / (r.ohms * (1.0 + string_error[:, k])))
        join("vref", "t%d" % SEGMENTS, np.full(draws, 1.0 / self.switch_ohms))
        g[:, self.index["vref"], self.index["vref"]] += 1.0 / self.r_source
        i[:, self.index["vref"]] = self.vref_v / self.r_source
        join("t%d" % window, "vlo", np.full(draws, 1.0 / self.lo_ohms[window]))
        join("t%d" % (window + 1), "vhi", np.full(draws, 1.0 / self.hi_ohms[window]))
        for k, r in enumerate(self.ladder):
            join(LADDER_NODES[k], LADDER_NODES[k + 1], 1.0 / (r.ohms * (1.0 + ladder_error[:, k])))
        v = np.linalg.solve(g, i[..., None])[..., 0]
        return {name: v[:, self.index[name]] for name in self.nodes}


@dataclass
class Parameters:
    """Everything the model takes from the block simulations of one corner and range."""
    corner: str
    full_scale: float
    temp_c: float
    network: Network
    op_taps: dict              # window -> {node: volts}, the operating point the network must give
    common_modes: np.ndarray   # V, rising: where the comparator's shares were simulated
    trips: np.ndarray          # V, the trip point without mismatch at each common mode
    shares: np.ndarray         # common modes x devices: trip shift per volt of each device's Vth
    vth_sigma: np.ndarray      # V, each device's threshold mismatch sigma from the kit
    device_names: list
    reference: int             # the common mode at which the rotated draw is aligned
    noise_sigma: float         # V rms, .noise estimate at the decision point
    hold_levels: np.ndarray    # V, inputs at which the hold errors were simulated
    hold_errors: np.ndarray    # V, levels x 4: hold minus its value before sampling, at each decision
    track_ratio: float         # residual of a step left at the sampling instant, per volt of step
    c_hold: float              # F, all that hold carries while it samples
    c_isolation: float         # F, each comparator's input capacitor

    @classmethod
    def from_json(cls, text):
        try:
            p = json.loads(text)
        except json.JSONDecodeError as e:
            raise ParameterError("parameters: %s" % e)
        where = "parameters"
        for key in ("corner", "string", "ladder", "windows", "comparator", "hold"):
            if key not in p:
                raise ParameterError("%s: no %s" % (where, key))
        fs = _number(p, "full_scale", where, 0.1, 2.0)

        def resistors(rows, what):
            if not isinstance(rows, list) or not rows:
                raise ParameterError("%s: no resistors" % what)
            out = []
            for r in rows:
                if not isinstance(r, dict) or not isinstance(r.get("a"), str) or not isinstance(r.get("b"), str):
                    raise ParameterError("%s: bad resistor %r" % (what, r))
                out.append(Resistor(r["a"], r["b"], _number(r, "ohms", what, 1.0, 1e8),
                                    _number(r, "sigma", what, 0.0, 0.5)))
            return out

        string = resistors(p["string"], "string")
        ladder = resistors(p["ladder"], "ladder")
        if len(ladder) != FINE:
            raise ParameterError("ladder: %d units, %d expected" % (len(ladder), FINE))
        w = p["windows"]
        where_w = "windows"
        lo = _vector(w, "lo_ohms", where_w, SEGMENTS, 0.1, 1e6)
        hi = _vector(w, "hi_ohms", where_w, SEGMENTS, 0.1, 1e6)
        network = Network(string, ladder, _number(w, "switch_ohms", where_w, 0.01, 1e12), lo, hi,
                          _number(w, "vref_v", where_w, 0.1, 2.0), _number(w, "r_source", where_w, 0.0, 1e3))
        if "op" not in w or not isinstance(w["op"], list) or len(w["op"]) != SEGMENTS:
            raise ParameterError("windows: op must hold the eight windows' operating points")
        op_taps = {}
        for c, row in enumerate(w["op"]):
            op_taps[c] = {n: _number(row, n, "windows op %d" % c, -0.1, 2.0) for n in LADDER_NODES}
        table = comparator_table(p["comparator"])
        hold = p["hold"]
        levels = np.array(hold.get("levels", []), dtype=float) if isinstance(hold.get("levels"), list) else None
        if levels is None or len(levels) < 2 or np.any(np.diff(levels) <= 0):
            raise ParameterError("hold: levels must rise, at least two")
        errors = hold.get("errors")
        if not isinstance(errors, list) or len(errors) != len(levels):
            raise ParameterError("hold: errors must give four numbers a level")
        errors = np.array([_vector({"e": e}, "e", "hold errors", 4, -0.05, 0.05) for e in errors])
        return cls(
            corner=str(p["corner"]), full_scale=fs, temp_c=_number(p, "temp_c", where, -60, 160),
            network=network, op_taps=op_taps,
            noise_sigma=_number(p["comparator"], "noise_sigma", "comparator", 0.0, 0.01), **table,
            hold_levels=levels, hold_errors=errors,
            track_ratio=_number(hold, "track_ratio", "hold", 0.0, 0.5),
            c_hold=_number(hold, "c_hold", "hold", 1e-15, 1e-10),
            c_isolation=_number(hold, "c_isolation", "hold", 1e-15, 1e-10))

    def offset_sigma(self, mode=None):
        """Offset sigma of one comparator at common mode index mode (the reference if None)."""
        k = self.reference if mode is None else mode
        return root_sum_square(self.shares[k] * self.vth_sigma)


@dataclass
class Draws:
    """One set of random draws: a row for each of the converter copies simulated."""
    string_error: np.ndarray       # relative, draws x string resistors
    ladder_error: np.ndarray       # relative, draws x ladder units
    coarse_vth: np.ndarray         # V, draws x comparator devices
    flash_vth: np.ndarray          # V, draws x 7 x comparator devices

    @property
    def count(self):
        return len(self.coarse_vth)


def device_thresholds(params, z_reference, z_rest):
    """Threshold deviations of each comparator's devices, volts.

    The standard normal z_reference sets the offset at the reference common mode, where a
    comparator's offset is its sigma times z_reference, and z_rest (... x devices) fills the
    directions that leave that offset alone. The thresholds that result are independent, each
    with its kit sigma.
    """
    weight = params.shares[params.reference] * params.vth_sigma
    norm = float(np.sqrt(np.sum(weight ** 2)))
    if norm == 0.0:
        return z_rest * params.vth_sigma
    u = weight / norm
    y = u * z_reference[..., None] + z_rest - u * (z_rest @ u)[..., None]
    return y * params.vth_sigma


def draw(params, count, rng, rest_rng, offset_scale=1.0):
    """Random draws. rng gives the resistors and each comparator's offset at the reference common
    mode in the order of a single-sigma draw, rest_rng the rest of each comparator's devices."""
    net = params.network
    s_sigma = np.array([r.sigma for r in net.string])
    l_sigma = np.array([r.sigma for r in net.ladder])
    string_error = rng.standard_normal((count, len(s_sigma))) * s_sigma
    ladder_error = rng.standard_normal((count, len(l_sigma))) * l_sigma
    coarse = rng.standard_normal(count)
    flash = rng.standard_normal((count, FINE - 1))
    devices = len(params.vth_sigma)
    coarse_vth = device_thresholds(params, coarse, rest_rng.standard_normal((count, devices)))
    flash_vth = device_thresholds(params, flash, rest_rng.standard_normal((count, FINE - 1, devices)))
    return Draws(string_error, ladder_error, coarse_vth * offset_scale, flash_vth * offset_scale)


def seeded_draws(params, count, seed, offset_scale=1.0):
    """The draws of yields(seed), and the generator that its noise then continues from."""
    rng = np.random.default_rng(seed)
    return draw(params, count, rng, np.random.default_rng([seed, 1]), offset_scale), rng


def nominal(params, count=1):
    net = params.network
    devices = len(params.vth_sigma)
    return Draws(np.zeros((count, len(net.string))), np.zeros((count, len(net.ladder))),
                 np.zeros((count, devices)), np.zeros((count, FINE - 1, devices)))


def offsets(params, vth, common_mode):
    """Trip points of comparators with device deviations vth (... x devices) at common_mode
    (an array that vth's leading axes broadcast against). The trip point and each device's share
    are interpolated linearly between the simulated common modes and held beyond the ends."""
    modes = params.common_modes
    position = np.interp(common_mode, modes, np.arange(len(modes)))
    lower = np.minimum(np.floor(position).astype(int), len(modes) - 2)
    fraction = position - lower
    at_modes = np.broadcast_to(vth @ params.shares.T, np.shape(common_mode) + modes.shape)
    low = np.take_along_axis(at_modes, lower[..., None], -1)[..., 0]
    high = np.take_along_axis(at_modes, lower[..., None] + 1, -1)[..., 0]
    trips = params.trips
    # low + f (high - low) keeps a flat table exactly flat
    return (trips[lower] + fraction * (trips[lower + 1] - trips[lower])) + (low + fraction * (high - low))


def window_taps(params, draws):
    """vlo and f1..f7 of every window, draws x 8 and draws x 8 x 7."""
    vlo = np.zeros((draws.count, SEGMENTS))
    fine = np.zeros((draws.count, SEGMENTS, FINE - 1))
    for c in range(SEGMENTS):
        v = params.network.taps(c, draws.string_error, draws.ladder_error)
        vlo[:, c] = v["vlo"]
        for j in range(1, FINE):
            fine[:, c, j - 1] = v["f%d" % j]
    return vlo, fine


def trip_points(params, draws, vlo, fine):
    """Where each comparator trips in each window, each at its own tap's common mode: the coarse
    comparator draws x 8, the flash draws x 8 x 7."""
    return (vlo + offsets(params, draws.coarse_vth[:, None, :], vlo),
            fine + offsets(params, draws.flash_vth[:, None, :, :], fine))


def decode(q):
    """Fine code from q1..q7 (... x 7, booleans): the count of ones, which reads a thermometer
    with k wrong outputs within k codes of its edge."""
    return np.asarray(q, bool).sum(axis=-1)


def hold_error(params, vin, decision):
    return np.interp(vin, params.hold_levels, params.hold_errors[:, decision])


def convert(params, draws, vin, previous=None, rng=None):
    """Codes, draws x samples, of inputs vin (samples) or (draws x samples).

    Each decision sees the held input: the source minus the tracking residual of the step
    from the previous sample, plus the hold node's error at that decision, plus kT/C. A
    comparator trips where its input passes its tap plus its offset at that tap's common mode;
    with rng the decision also gets the comparator's noise and the kT/C of its isolation
    capacitors.
    """
    coarse_trip, fine_trip = trip_points(params, draws, *window_taps(params, draws))
    vin = np.broadcast_to(np.asarray(vin, float), (draws.count,) + np.shape(vin)[-1:]).copy()
    samples = vin.shape[1]
    held = vin.copy()
    if previous is not None:
        previous = np.broadcast_to(np.asarray(previous, float), vin.shape)
        held -= params.track_ratio * (vin - previous)
    kelvin = params.temp_c + 273.15
    decision_noise = 0.0
    if rng is not None:
        held += math.sqrt(BOLTZMANN * kelvin / params.c_hold) * rng.standard_normal(held.shape)
        decision_noise = math.sqrt(params.noise_sigma ** 2 + 2 * BOLTZMANN * kelvin / params.c_isolation)
    rows = np.arange(draws.count)[:, None]

    def noise(shape):
        return decision_noise * rng.standard_normal(shape) if rng is not None else 0.0

    trial = np.full((draws.count, samples), 4)
    step = 4
    for decision in range(3):
        seen = held + hold_error(params, vin, decision) + noise(held.shape)
        above = seen > coarse_trip[rows, trial]
        step //= 2
        if decision < 2:
            trial = np.where(above, trial + step, trial - step)
        else:
            trial = np.where(above, trial, trial - 1)
    seen = held + hold_error(params, vin, 3)
    seen = seen[..., None] + noise(held.shape + (FINE - 1,))
    q = seen > fine_trip[rows, trial]
    return SEGMENTS * trial + decode(q)


def ramp(params, points_per_lsb=64):
    lsb = params.full_scale / 2 ** BITS
    count = points_per_lsb * 2 ** BITS
    return (np.arange(count) + 0.5) * lsb / points_per_lsb


def linearity(params, draws, points_per_lsb=64):
    """Static transfer of each draw from a slow ramp: (missing codes, worst |INL|, worst |DNL|)
    per draw, INL against the ideal edges k LSB (untrimmed)."""
    vin = ramp(params, points_per_lsb)
    codes = convert(params, draws, vin, previous=vin)
    out = []
    for row in codes:
        counts = np.bincount(row, minlength=2 ** BITS)
        transfer = transfer_from_histogram(counts, params.full_scale, BITS, kind="ramp")
        lin = dnl_inl(transfer, method="ideal")
        out.append((len(lin.missing), lin.inl_max, lin.dnl_max))
    return out


SINE_SAMPLES = 1024
SINE_CYCLES = 51          # coprime to 1024: 99.6 kHz at 2 MS/s
SINE_BACKOFF = 0.98


def sine(params):
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    half = params.full_scale / 2
    return half + SINE_BACKOFF * half * np.sin(phase)


def sndr(params, draws, rng):
    vin = sine(params)
    codes = convert(params, draws, vin, previous=np.roll(vin, 1), rng=rng)
    return np.array([sndr_db(row, SINE_CYCLES) for row in codes])


def check_network(params):
    """Largest difference between the network's nominal taps and the operating point, volts."""
    zero = nominal(params)
    worst = 0.0
    for c in range(SEGMENTS):
        v = params.network.taps(c, zero.string_error, zero.ladder_error)
        for name, volts in params.op_taps[c].items():
            worst = max(worst, abs(float(v[name][0]) - volts))
    return worst


@dataclass
class Yields:
    draws: int
    lin: float
    sndr: float
    nmc: float
    inl_worst: np.ndarray
    dnl_worst: np.ndarray
    missing: np.ndarray
    sndr_db: np.ndarray


def yields(params, count=500, seed=1, offset_scale=1.0, sndr_min=34.0, inl_max=1.0):
    draws, rng = seeded_draws(params, count, seed, offset_scale)
    lin = linearity(params, draws)
    missing = np.array([m for m, _, _ in lin])
    inl = np.array([i for _, i, _ in lin])
    dnl = np.array([d for _, _, d in lin])
    snr = sndr(params, draws, rng)
    return Yields(count, float(np.mean((missing == 0) & (inl <= inl_max))),
                  float(np.mean(snr >= sndr_min)), float(np.mean(missing == 0)),
                  inl, dnl, missing, snr)


def codes_of_levels(params, levels, previous):
    """The model's codes of a list of levels converted in that order, without random terms."""
    return convert(params, nominal(params), np.asarray(levels), previous=np.asarray(previous))[0]
