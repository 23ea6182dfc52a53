import copy
import json
import math
import os

import numpy as np
import pytest

from guimon import model
from guimon.measure import sndr_db

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_dict():
    with open(os.path.join(CASES, "model_ideal.json")) as f:
        return json.load(f)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return json.load(f)


def params_of(p):
    return model.Parameters.from_json(json.dumps(p))


def with_offset(q, sigma):
    q["comparator"]["devices"][0]["vth_sigma"] = sigma
    return q


def test_ideal_network_gives_ideal_taps():
    p = params_of(ideal_dict())
    assert model.check_network(p) < 1e-5
    vlo, fine = model.window_taps(p, model.nominal(p))
    assert np.allclose(vlo[0], 0.1 * np.arange(8), atol=1e-5)
    assert np.allclose(fine[0, 3], 0.3 + 0.0125 * np.arange(1, 8), atol=1e-5)


def test_ideal_transfer():
    p = params_of(ideal_dict())
    vin = model.ramp(p, points_per_lsb=8)
    codes = model.convert(p, model.nominal(p), vin, previous=vin)[0]
    assert np.array_equal(codes, np.floor(vin / 0.0125).astype(int))
    missing, inl, dnl = model.linearity(p, model.nominal(p), points_per_lsb=32)[0]
    assert missing == 0 and inl < 0.05 and dnl < 0.05


def test_ideal_sndr_is_the_quantiser_limit():
    p = params_of(ideal_dict())
    rng = np.random.default_rng(3)
    value = model.sndr(p, model.nominal(p), rng)[0]
    limit = 6.02 * 6 + 1.76 + 20 * math.log10(model.SINE_BACKOFF)
    assert abs(value - limit) < 0.6


def test_offset_moves_one_edge_by_its_value():
    p = params_of(ideal_dict())
    d = model.nominal(p)
    d.flash_vth[0, 3, 0] = 0.005                      # comparator 4, every window
    vin = np.array([0.3 + 0.0125 * 4 + 0.004, 0.3 + 0.0125 * 4 + 0.006])
    codes = model.convert(p, d, vin, previous=vin)[0]
    assert list(codes) == [27, 28]


def test_coarse_error_lands_in_the_window_below():
    p = params_of(ideal_dict())
    d = model.nominal(p)
    d.coarse_vth[0, 0] = 0.004                       # coarse trips 4 mV late
    vin = np.array([0.402, 0.405])
    codes = model.convert(p, d, vin, previous=vin)[0]
    assert list(codes) == [31, 32]


def test_hold_error_of_each_decision_reaches_only_that_decision():
    flash_only = ideal_dict()
    flash_only["hold"]["errors"] = [[0, 0, 0, -0.01]] * 2
    coarse_only = ideal_dict()
    coarse_only["hold"]["errors"] = [[-0.01, -0.01, -0.01, 0]] * 2
    vin = np.array([0.205, 0.2425])
    flash = model.convert(params_of(flash_only), model.nominal(params_of(flash_only)), vin, previous=vin)[0]
    coarse = model.convert(params_of(coarse_only), model.nominal(params_of(coarse_only)), vin, previous=vin)[0]
    assert list(flash) == [16, 18]                  # window 2 kept, the flash reads 10 mV low
    assert list(coarse) == [15, 19]                 # 0.205 V falls to window 1, read high there


def test_pedestal_shifts_the_codes():
    q = ideal_dict()
    q["hold"]["errors"] = [[-0.01] * 4, [-0.01] * 4]
    p = params_of(q)
    vin = np.array([0.2 + 0.005, 0.2 + 0.015])
    codes = model.convert(p, model.nominal(p), vin, previous=vin)[0]
    assert list(codes) == [15, 16]


def test_tracking_residual_follows_the_step():
    q = ideal_dict()
    q["hold"]["track_ratio"] = 0.01
    p = params_of(q)
    codes = model.convert(p, model.nominal(p), np.array([0.503]), previous=np.array([0.0]))[0]
    assert list(codes) == [39]                      # 0.503 - 5.03 mV = 0.49797 V


def test_doubled_offset_lowers_the_yields():
    q = with_offset(ideal_dict(), 0.004)
    q["comparator"]["noise_sigma"] = 0.002
    p = params_of(q)
    one = model.yields(p, count=100, seed=5)
    two = model.yields(p, count=100, seed=5, offset_scale=2.0)
    assert 0.0 < one.lin <= 1.0
    assert two.lin < one.lin
    assert two.sndr < one.sndr
    assert two.nmc <= one.nmc


def test_yields_repeat_with_the_seed():
    p = params_of(with_offset(ideal_dict(), 0.004))
    a = model.yields(p, count=50, seed=9)
    b = model.yields(p, count=50, seed=9)
    assert a.lin == b.lin and np.array_equal(a.sndr_db, b.sndr_db)


@pytest.mark.parametrize("q", [
    [[1, 1, 1, 1, 1, 1, 1], 7],
    [[0, 0, 0, 0, 0, 0, 0], 0],
    [[1, 1, 1, 0, 0, 0, 0], 3],
    [[1, 1, 0, 1, 0, 0, 0], 3],
    [[1, 1, 1, 0, 1, 0, 0], 4],
    [[1, 0, 1, 1, 1, 0, 0], 4],
    [[0, 1, 1, 0, 0, 0, 0], 2],
])
def test_decode(q):
    bits, code = q
    assert model.decode(np.array(bits, bool)) == code


def test_decode_bounds_single_and_double_bubbles():
    for edge in range(8):
        therm = np.array([j < edge for j in range(7)])
        for a in range(7):
            for b in range(a, 7):
                q = therm.copy()
                q[a] = ~q[a]
                if b != a:
                    q[b] = ~q[b]
                assert abs(int(model.decode(q)) - edge) <= (1 if b == a else 2), (edge, a, b)


@pytest.mark.parametrize("mutate, text", [
    (lambda p: p.pop("comparator"), "no comparator"),
    (lambda p: p["comparator"].pop("noise_sigma"), "noise_sigma"),
    (lambda p: p["comparator"].__setitem__("noise_sigma", "abc"), "not a number"),
    (lambda p: p["comparator"]["devices"][0].__setitem__("vth_sigma", -0.001), "outside"),
    (lambda p: p["windows"]["lo_ohms"].pop(), "lo_ohms"),
    (lambda p: p["ladder"].pop(), "ladder"),
    (lambda p: p["hold"].__setitem__("levels", [0.8, 0.0]), "levels"),
    (lambda p: p["hold"]["errors"][0].append(0.0), "hold errors"),
    (lambda p: p["windows"]["op"][3].pop("f4"), "f4"),
    (lambda p: p["string"].pop(4), "not joined"),
    (lambda p: p["string"].pop(0), "t0..t8"),
])
def test_missing_or_garbled_parameter_fails(mutate, text):
    p = ideal_dict()
    mutate(p)
    with pytest.raises(model.ParameterError, match=text):
        params_of(p)


def test_garbled_json_fails():
    with pytest.raises(model.ParameterError):
        model.Parameters.from_json('{"corner": "tt", "full_scale": 0.8,')


def test_sndr_of_a_known_signal():
    n, k = 1024, 51
    t = np.arange(n)
    sine = np.sin(2 * np.pi * k * t / n)
    assert sndr_db(sine, k) > 200
    noise = np.random.default_rng(1).standard_normal(n) * 0.1
    expected = 10 * math.log10(0.5 / 0.01)
    assert abs(sndr_db(sine + noise, k) - expected) < 1.0
    # a tone in the wrong bin reads as noise, and a factor of 2 in the noise costs 6 dB
    assert sndr_db(sine, k + 1) < -100
    assert abs(sndr_db(sine + 2 * noise, k) - (expected - 6.02)) < 1.0


def test_sndr_rejects_garbled_records():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0, 3.0], 1)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(64), 40)
    with pytest.raises(ValueError):
        sndr_db(np.full(64, np.nan), 3)


# offset against common mode

def interpolation_case():
    q = ideal_dict()
    q["comparator"].update(common_modes=[0.1, 0.3], trips=[0.001, 0.003], reference=0, devices=[
        {"name": "pair", "vth_sigma": 0.002, "shares": [1.0, 0.5]},
        {"name": "latch", "vth_sigma": 0.004, "shares": [0.2, 0.6]}])
    return params_of(q)


def test_offset_is_interpolated_between_two_common_modes():
    p = interpolation_case()
    vth = np.array([0.002, -0.004])
    # 0.1 V: 1 + 2 - 0.8 mV; 0.3 V: 3 + 1 - 2.4 mV
    cm = np.array([0.05, 0.1, 0.15, 0.2, 0.3, 0.4])
    expected = [0.0022, 0.0022, 0.00205, 0.0019, 0.0016, 0.0016]
    assert np.allclose(model.offsets(p, vth, cm), expected, atol=1e-12)
    swapped = model.offsets(p, vth[::-1], cm)
    assert np.allclose(swapped, [-0.0026, -0.0026, -0.0014, -0.0002, 0.0022, 0.0022], atol=1e-12)


def test_offset_at_the_tap_moves_the_flash_edge():
    p = interpolation_case()
    d = model.nominal(p)
    d.flash_vth[0, 0] = [0.002, -0.004]             # f1: 0.1125 V in window 1, 0.3125 V in window 3
    edge_1 = 0.1125 + float(model.offsets(p, d.flash_vth[0, 0], 0.1125))
    edge_3 = 0.3125 + float(model.offsets(p, d.flash_vth[0, 0], 0.3125))
    vin = np.array([edge_1 - 1e-4, edge_1 + 1e-4, edge_3 - 1e-4, edge_3 + 1e-4])
    codes = model.convert(p, d, vin, previous=vin)[0]
    assert list(codes) == [8, 9, 24, 25]
    assert abs(edge_1 - 0.1125 - 0.0021625) < 1e-9 and abs(edge_3 - 0.3125 - 0.0016) < 1e-9


def test_flat_common_mode_gives_the_single_sigma_yields():
    q = case("model_flat.json")
    expected = q["single_sigma"]
    p = params_of(q)
    assert abs(p.offset_sigma() - expected["offset_sigma"]) < 1e-15
    y = model.yields(p, count=expected["count"], seed=expected["seed"])
    assert (y.lin, y.sndr, y.nmc) == (expected["lin"], expected["sndr"], expected["nmc"])
    assert np.allclose(y.inl_worst, expected["inl_worst"], rtol=0, atol=1e-9)
    assert np.allclose(y.sndr_db, expected["sndr_db"], rtol=0, atol=1e-6)


def test_device_draws_keep_the_kit_sigmas():
    q = case("model_flat.json")
    q["comparator"]["devices"][1]["shares"] = [0.9, -0.3, -0.1]
    p = params_of(q)
    d, _ = model.seeded_draws(p, 4000, 2)
    spread = np.std(d.flash_vth.reshape(-1, 3), axis=0)
    assert np.allclose(spread, p.vth_sigma, rtol=0.03)
    assert abs(np.corrcoef(d.flash_vth.reshape(-1, 3).T)[0, 1]) < 0.03


def doubled_at_low_common_mode(q):
    modes = q["comparator"]["common_modes"]
    for device in q["comparator"]["devices"]:
        device["shares"] = [2 * s if m <= 0.1 else s for s, m in zip(device["shares"], modes)]
    return q


def test_doubled_low_common_mode_offset_lowers_the_yields():
    q = case("model_flat.json")
    q["comparator"].update(common_modes=[0.0125, 0.1, 0.2, 0.4, 0.7875], trips=[0.0005] * 5, reference=3)
    for device in q["comparator"]["devices"]:
        device["shares"] = [device["shares"][0]] * 5
    one = model.yields(params_of(q), count=200, seed=5)
    two = model.yields(params_of(doubled_at_low_common_mode(q)), count=200, seed=5)
    assert two.lin < one.lin - 0.05
    assert two.nmc < one.nmc
    assert np.percentile(two.inl_worst, 95) > np.percentile(one.inl_worst, 95)
    assert params_of(q).offset_sigma(0) * 2 == pytest.approx(params_of(doubled_at_low_common_mode(q)).offset_sigma(0))


@pytest.mark.parametrize("mutate, text", [
    (lambda c: c.pop("devices"), "no devices"),
    (lambda c: c.pop("common_modes"), "common_modes"),
    (lambda c: c.__setitem__("common_modes", [0.4, 0.1, 0.7]), "rise"),
    (lambda c: c.__setitem__("common_modes", [0.4]), "at least two"),
    (lambda c: c["trips"].pop(), "trips"),
    (lambda c: c["devices"][1]["shares"].pop(), "latch"),
    (lambda c: c["devices"][1]["shares"].__setitem__(0, "x"), "not a number"),
    (lambda c: c["devices"][2].pop("vth_sigma"), "vth_sigma"),
    (lambda c: c["devices"].append({"shares": [0, 0, 0], "vth_sigma": 0.001}), "bad device"),
    (lambda c: c.__setitem__("reference", 3), "reference"),
    (lambda c: c.__setitem__("offset_sigma", 0.005), "not the shares"),
])
def test_garbled_share_table_fails(mutate, text):
    q = case("model_flat.json")
    mutate(q["comparator"])
    with pytest.raises(model.ParameterError, match=text):
        params_of(q)


# the datasheet's offset curve

def plots_module():
    import importlib.util
    path = os.path.join(os.path.dirname(CASES), "..", "docs", "plots.py")
    spec = importlib.util.spec_from_file_location("plots", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_run(tmp_path, skip=None):
    q = case("model_flat.json")
    q.pop("single_sigma")
    for bench, corner in (("model08", "tt"), ("model08", "ss_cold"), ("model08", "ff_hot"), ("model05", "ss_cold")):
        if (bench, corner) == skip:
            continue
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "parameters.json").write_text(json.dumps(q))
    return str(tmp_path)


def test_offset_curve_fails_when_a_model_run_is_missing(tmp_path):
    plots = plots_module()
    run = model_run(tmp_path, skip=("model08", "ff_hot"))
    with pytest.raises(SystemExit, match="model08 parameters at ff_hot"):
        plots.common_mode_plot(run, str(tmp_path / "offset_cm.png"))


def test_offset_curve_takes_the_offset_rows(tmp_path):
    plots = plots_module()
    run = model_run(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "cmp_offset,\"tt, sigma of 30 samples\",2.13,mV,extracted\n"
        "cmp_offset_low_cm,\"tt, sigma of 30 samples\",4.2,mV,extracted\n"
        "cmp_offset_high_cm,\"ss_cold, sigma of 30 samples\",1.9,mV,extracted\n"
        "cmp_offset,\"tt cm=0.2 win=1, sigma of 10 samples\",3.1,mV,schematic\n")
    assert plots.offset_rows(run) == {(0.4, "extracted"): 2.13, (0.03, "extracted"): 4.2, (0.2, "schematic"): 3.1}
    plots.common_mode_plot(run, str(tmp_path / "offset_cm.png"))
    assert (tmp_path / "offset_cm.png").stat().st_size > 1000
