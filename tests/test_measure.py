"""Known-answer tests of guimon.measure, guimon.levels and guimon.conv_post."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from guimon import levels as lv
from guimon.measure import (RecordError, code_errors, dnl_inl, figure_line, ideal_code,
                            read_wrdata, sample_codes, transfer_from_edges,
                            transfer_from_histogram, worst)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
CONV_NAMES = BITS + ["v(valid)", "v(range_q)"]
CONV3_ORDER = "0.00625,0.79375,0.403"
LINE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9][0-9.]*(e[-+]?[0-9]+)?$")


def case(name):
    return os.path.join(CASES, name)


# the ideal quantiser
@pytest.mark.parametrize("fs", [0.8, 0.5])
def test_ideal_code_at_coarse_edges(fs):
    for k in range(8):
        v = k * fs / 8
        assert ideal_code(v, fs) == 8 * k
        if k:
            assert ideal_code(v - 1e-6, fs) == 8 * k - 1


@pytest.mark.parametrize("fs", [0.8, 0.5])
def test_ideal_code_at_zero_and_full_scale(fs):
    assert ideal_code(0.0, fs) == 0
    assert ideal_code(fs, fs) == 63               # clipped
    assert ideal_code(fs - 1e-6, fs) == 63
    assert ideal_code(fs * 63 / 64, fs) == 63     # last edge
    assert ideal_code(fs * 63 / 64 - 1e-6, fs) == 62
    assert ideal_code(-0.1, fs) == 0
    assert ideal_code(2 * fs, fs) == 63


def test_ideal_code_typed_edges():
    # edges typed as decimals land a hair below the integer in floating point
    assert ideal_code(0.3, 0.8) == 24
    assert ideal_code(0.7, 0.8) == 56
    assert ideal_code(0.6, 0.8) == 48
    assert ideal_code(0.7875, 0.8) == 63
    assert ideal_code(0.0375, 0.8) == 3
    assert ideal_code(0.2999, 0.8) == 23


def test_ideal_code_scales_with_full_scale():
    # a factor of 2 in the full scale or the LSB is caught
    assert ideal_code(0.2, 0.8) == 16
    assert ideal_code(0.2, 0.4) == 32
    assert ideal_code(0.2, 0.8, bits=5) == 8
    assert ideal_code(0.4, 0.5) == 51


def test_ideal_code_rejects_bad_arguments():
    with pytest.raises(ValueError):
        ideal_code(0.1, 0.0)
    with pytest.raises(ValueError):
        ideal_code(float("nan"), 0.8)


# levels
@pytest.mark.parametrize("fs", [0.8, 0.5])
def test_levels_give_their_ideal_codes(fs):
    assert lv.ideal_codes(fs) == lv.IDEAL_CODES
    assert len(lv.levels(fs)) == 12


def test_levels_scaled_for_the_half_volt_range():
    for a, b in zip(lv.levels(0.5), lv.LEVELS_08):
        assert a == pytest.approx(b * 0.5 / 0.8, abs=1e-15)
    assert lv.levels(0.5)[5] == pytest.approx(0.248125)


def test_bench_order():
    order = lv.bench_order(0.8)
    assert len(order) == 15
    assert order[:3] == (0.00625, 0.79375, 0.00625)
    assert sorted(set(order)) == sorted(lv.LEVELS_08 + (0.0, 0.8))
    near_edge = [k for k, v in enumerate(order) if min(abs(v - 0.4), abs(v - 0.7)) < 0.004]
    assert len(near_edge) == 4
    assert all(abs(order[k] - order[k - 1]) >= 0.4 - 1e-12 for k in near_edge)
    assert lv.ideal_codes(0.8, lv.BENCH_ORDER_08) == (0, 63, 0, 5, 59, 13, 56, 22, 55, 30, 46, 63, 31, 0, 32)


# records
def test_both_layouts_read_alike():
    a = read_wrdata(case("pairs2.txt"), ["v(a)", "v(b)"])
    b = read_wrdata(case("single2.txt"), ["v(a)", "v(b)"])
    for k in ("time", "v(a)", "v(b)"):
        np.testing.assert_array_equal(a[k], b[k])
    np.testing.assert_array_equal(a["v(b)"], [1.0, 1.5, 2.0])
    np.testing.assert_array_equal(a["time"], [0.0, 1e-9, 2e-9])


def test_conv_record_reads_by_name():
    w = read_wrdata(case("conv3_ok.txt"), CONV_NAMES, end_time=1.5e-6, header="require")
    assert len(w["time"]) == 18
    assert w["v(code5)"][12] == 1.8 and w["v(code4)"][12] == 0.0


@pytest.mark.parametrize("name, kwargs, message", [
    ("nothere.txt", {}, "missing"),
    ("empty.txt", {}, "empty"),
    ("header_only.txt", {}, "no data"),
    ("conv3_garbled.txt", {}, "not numeric"),
    ("conv3_badcols.txt", {}, "columns"),
    ("pairs2_badtime.txt", {}, "disagrees"),
    ("backwards.txt", {}, "backwards"),
    ("pairs2.txt", {"header": "require"}, "no header"),
    ("conv3_truncated.txt", {"end_time": 1.5e-6}, "stops"),
])
def test_bad_records_raise(name, kwargs, message):
    names = CONV_NAMES if name.startswith("conv3") else ["v(a)", "v(b)"]
    with pytest.raises(RecordError, match=message):
        read_wrdata(case(name), names, **kwargs)


def test_header_must_name_the_vectors():
    with pytest.raises(RecordError, match="header"):
        read_wrdata(case("single2.txt"), ["v(b)", "v(a)"])
    with pytest.raises(RecordError, match="header"):
        read_wrdata(case("single2.txt"), ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(RecordError, match="columns"):
        read_wrdata(case("pairs2.txt"), ["v(a)", "v(b)", "v(c)", "v(d)"])
    with pytest.raises(RecordError, match="not numeric"):
        read_wrdata(case("single2.txt"), ["v(a)", "v(b)"], header="forbid")


# sampling
def test_codes_sampled_mid_pulse():
    # bits sit at half supply around both edges of each valid pulse and are right only in
    # the middle: sampling at either edge would find them undecided
    w = read_wrdata(case("mid_sample.txt"), BITS + ["v(valid)"])
    got = sample_codes(w, 1.8, BITS, "v(valid)")
    assert [c for _, c, _ in got] == [42, 21]
    assert got[0][0] == pytest.approx(430.5e-9, abs=1e-12)
    assert got[1][0] == pytest.approx(930.5e-9, abs=1e-12)


def test_bit_order_msb_first():
    w = read_wrdata(case("mid_sample.txt"), BITS + ["v(valid)"])
    got = sample_codes(w, 1.8, list(reversed(BITS)), "v(valid)")
    assert [c for _, c, _ in got] == [21, 42]


def _one_pulse(bit_levels, vdd=1.8):
    """In-memory record: one valid pulse, the bits held at the given voltages."""
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    w = {"time": t, "valid": np.array([0.0, vdd, vdd, vdd, 0.0])}
    for i, v in enumerate(bit_levels):
        w["b%d" % i] = np.full(len(t), float(v))
    return w, ["b%d" % i for i in range(len(bit_levels))]


def test_weak_levels_threshold_at_half_supply():
    w, names = _one_pulse([1.36, 0.44, 1.8, 0.0])
    assert [c for _, c, _ in sample_codes(w, 1.8, names, "valid")] == [0b1010]
    w, names = _one_pulse([1.0, 0.1, 1.7])        # 1.0 V lies inside 0.425 .. 1.275 V at vdd 1.7
    with pytest.raises(RecordError, match="undecided"):
        sample_codes(w, 1.7, names, "valid")
    for v in (0.46, 0.9, 1.34):
        w, names = _one_pulse([v])
        with pytest.raises(RecordError, match="undecided"):
            sample_codes(w, 1.8, names, "valid")


def test_valid_high_at_start_is_not_a_pulse():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9])
    w = {"time": t, "valid": np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]),
         "b": np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8])}
    got = sample_codes(w, 1.8, ["b"], "valid")
    assert [c for _, c, _ in got] == [1]
    assert got[0][0] == pytest.approx(4.5e-9)


def test_undecided_bit_fails():
    w = read_wrdata(case("conv3_undecided.txt"), CONV_NAMES)
    with pytest.raises(RecordError, match="undecided"):
        sample_codes(w, 1.8, BITS, "v(valid)")


def test_pulse_cut_by_record_end_not_counted():
    w = read_wrdata(case("conv3_truncated.txt"), CONV_NAMES)
    assert [c for _, c, _ in sample_codes(w, 1.8, BITS, "v(valid)")] == [0, 63]


def test_extra_values_sampled():
    w = read_wrdata(case("conv3_range05.txt"), CONV_NAMES)
    got = sample_codes(w, 1.8, BITS, "v(valid)", extra=["v(range_q)"])
    assert [c for _, c, _ in got] == [0, 63, 32]
    assert all(ex["v(range_q)"] == 0.0 for _, _, ex in got)


def test_missing_wave_fails():
    w = read_wrdata(case("single2.txt"), ["v(a)", "v(b)"])
    with pytest.raises(RecordError, match="no wave"):
        sample_codes(w, 1.8, ["v(c)"], "v(a)")


# errors and worst
def test_code_errors_known():
    levels = [0.00625, 0.397, 0.403, 0.79375]
    assert code_errors([0, 31, 32, 63], levels, 0.8) == [0, 0, 0, 0]
    assert code_errors([1, 32, 31, 61], levels, 0.8) == [1, 1, 1, 2]
    assert code_errors([1, 32, 31, 61], levels, 0.8, signed=True) == [1, 1, -1, -2]
    # the same codes judged against the 0.5 V range's ideal codes
    assert code_errors([0, 31, 32, 63], levels, 0.5) == [0, 19, 19, 0]
    with pytest.raises(ValueError):
        code_errors([0, 1], levels, 0.8)


@pytest.mark.parametrize("values, expect", [
    ([1, -3, 2], (1, -3)),
    ([2, -3, 1], (1, -3)),
    ([0.25, 0.5], (1, 0.5)),
    ([0.5, 0.25], (0, 0.5)),
    ([-0.1, 0.05, -0.7, 0.69], (2, -0.7)),
    ([0.69, -0.7, 0.05, -0.1], (1, -0.7)),
    ([0, 0, 4], (2, 4)),
    ([4, 0, 0], (0, 4)),
])
def test_worst_picks_largest_magnitude(values, expect):
    assert worst(values) == expect


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


def test_figure_line_format():
    assert figure_line("max_err_lsb", 0) == "max_err_lsb = 0"
    assert figure_line("inl_max_lsb", 0.25) == "inl_max_lsb = 0.25"
    with pytest.raises(ValueError):
        figure_line("x", float("inf"))


# static linearity
FS = 0.8
Q = FS / 64


def ideal_edges():
    return np.arange(1, 64) * Q


@pytest.mark.parametrize("method", ["endpoint", "bestfit", "ideal"])
def test_ideal_transfer_zero_dnl_inl(method):
    lin = dnl_inl(transfer_from_edges(ideal_edges(), FS), method)
    assert lin.lsb == pytest.approx(Q, rel=1e-12)
    assert np.all(np.isnan(lin.dnl[[0, 63]]))
    assert np.nanmax(np.abs(lin.dnl)) < 1e-9
    assert np.nanmax(np.abs(lin.inl)) < 1e-9
    assert lin.missing == []


@pytest.mark.parametrize("method", ["endpoint", "ideal"])
def test_one_widened_code(method):
    e = ideal_edges()
    e[20] += Q            # T_21 one LSB up: code 20 is 2 LSB wide, code 21 vanishes
    lin = dnl_inl(transfer_from_edges(e, FS), method)
    assert lin.dnl[20] == pytest.approx(1.0, abs=1e-9)
    assert lin.dnl[21] == pytest.approx(-1.0, abs=1e-9)
    others = np.delete(lin.dnl[1:63], [19, 20])
    assert np.max(np.abs(others)) < 1e-9
    assert lin.inl[21] == pytest.approx(1.0, abs=1e-9)
    assert lin.inl[22] == pytest.approx(0.0, abs=1e-9)
    assert lin.missing == [21]
    assert lin.dnl_max == pytest.approx(1.0, abs=1e-9)


def test_widened_code_shifting_the_rest():
    e = ideal_edges()
    e[20:] += 0.5 * Q     # code 20 is 1.5 LSB wide and everything above moves up half an LSB
    t = transfer_from_edges(e, FS)
    ideal = dnl_inl(t, "ideal")
    assert ideal.dnl[20] == pytest.approx(0.5, abs=1e-9)
    assert ideal.inl[63] == pytest.approx(0.5, abs=1e-9)
    end = dnl_inl(t, "endpoint")
    step = 62.5 / 62                                  # LSB of the endpoint line, in ideal LSB
    assert end.lsb == pytest.approx(step * Q, rel=1e-12)
    assert end.dnl[20] == pytest.approx(1.5 / step - 1, abs=1e-9)
    assert end.dnl[5] == pytest.approx(1 / step - 1, abs=1e-9)
    assert end.inl[1] == pytest.approx(0.0, abs=1e-12)
    assert end.inl[63] == pytest.approx(0.0, abs=1e-9)
    assert end.missing == []


def test_swapped_edges():
    e = ideal_edges()
    e[29], e[30] = e[30], e[29]        # T_30 and T_31 swapped
    lin = dnl_inl(transfer_from_edges(e, FS), "ideal")
    assert lin.dnl[29] == pytest.approx(1.0, abs=1e-9)
    assert lin.dnl[30] == pytest.approx(-1.0, abs=1e-9)
    assert lin.dnl[31] == pytest.approx(1.0, abs=1e-9)
    assert lin.missing == [30]
    assert lin.inl[30] == pytest.approx(1.0, abs=1e-9)
    assert lin.inl[31] == pytest.approx(-1.0, abs=1e-9)


def test_gain_and_offset_show_only_against_ideal():
    e = ideal_edges() * 1.01 + 0.3 * Q
    t = transfer_from_edges(e, FS)
    ideal = dnl_inl(t, "ideal")
    assert ideal.inl[1] == pytest.approx(0.31, abs=1e-9)
    assert ideal.inl[63] == pytest.approx(0.93, abs=1e-9)
    assert ideal.dnl[10] == pytest.approx(0.01, abs=1e-9)
    for method in ("endpoint", "bestfit"):
        lin = dnl_inl(t, method)
        assert lin.inl_max < 1e-9
        assert lin.dnl_max < 1e-9
        assert lin.lsb == pytest.approx(1.01 * Q, rel=1e-12)


def test_missing_end_codes():
    e = ideal_edges()
    e[0] = 0.0
    assert 0 in dnl_inl(transfer_from_edges(e, FS)).missing
    e = ideal_edges()
    e[-1] = FS
    assert dnl_inl(transfer_from_edges(e, FS)).missing == [63]


def test_transfer_needs_all_edges():
    with pytest.raises(ValueError):
        transfer_from_edges(ideal_edges()[:-1], FS)


def test_ramp_histogram():
    counts = np.full(64, 100)
    lin = dnl_inl(transfer_from_histogram(counts, FS), "ideal")
    assert lin.dnl_max < 1e-9 and lin.inl_max < 1e-9 and lin.missing == []
    counts[10], counts[11] = 200, 0
    lin = dnl_inl(transfer_from_histogram(counts, FS), "ideal")
    assert lin.dnl[10] == pytest.approx(1.0, abs=1e-9)
    assert lin.dnl[11] == pytest.approx(-1.0, abs=1e-9)
    assert lin.missing == [11]
    lin = dnl_inl(transfer_from_histogram(counts, FS), "endpoint")
    assert lin.dnl[10] == pytest.approx(1.0, abs=1e-9)


def test_sine_histogram_of_ideal_quantiser():
    n, cycles = 65536, 4093          # coherent: cycles and samples share no factor
    amp, off = 0.55 * FS, 0.5 * FS   # overdriven a little past both ends
    v = off + amp * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    codes = [ideal_code(x, FS) for x in v]
    counts = np.bincount(codes, minlength=64)
    lin = dnl_inl(transfer_from_histogram(counts, FS, kind="sine", amplitude=amp, offset=off), "ideal")
    assert lin.missing == []
    assert lin.dnl_max < 0.05
    assert lin.inl_max < 0.05
    # a wrong sign in the arccos mapping would give edges mirrored: INL of tens of LSB
    with pytest.raises(ValueError):
        transfer_from_histogram(counts, FS, kind="sine")


# the conversion post-processor
def write_conv_record(path, codes, vdd=1.8, range_q=1.8, frame=500e-9, reverse_bits=False,
                      stop_frac=None):
    """A made-up bench record: bits change 300 ns into a frame, valid is high 400..460 ns."""
    hi = vdd
    rows = []
    prev = 0
    nbits = 6

    def row(t, code, valid):
        bits = [(code >> (nbits - 1 - i)) & 1 for i in range(nbits)]
        if reverse_bits:
            bits = bits[::-1]
        rows.append([t] + [b * hi for b in bits] + [valid * hi, range_q])

    for f, c in enumerate(codes):
        t0 = f * frame
        row(t0, prev, 0)
        row(t0 + 300e-9, prev, 0)
        row(t0 + 301e-9, c, 0)
        row(t0 + 400e-9, c, 0)
        row(t0 + 401e-9, c, 1)
        row(t0 + 460e-9, c, 1)
        row(t0 + 461e-9, c, 0)
        prev = c
    row(len(codes) * frame, prev, 0)
    return write_rows(path, CONV_NAMES, rows, None if stop_frac is None else stop_frac * len(codes) * frame)


def write_rows(path, names, rows, t_stop=None):
    """A wrdata-style record, cut at t_stop where given."""
    if t_stop is not None:
        rows = [r for r in rows if r[0] <= t_stop]
    with open(path, "w") as f:
        f.write(" time " + " ".join(names) + "\n")
        for r in rows:
            f.write(" " + "  ".join("%.8e" % x for x in r) + "\n")
    return path


def conv_post(*args):
    r = subprocess.run([sys.executable, "-m", "guimon.conv_post"] + list(args), cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout, r.stderr


def figures(stdout):
    out = {}
    for ln in stdout.splitlines():
        assert LINE.match(ln), "not a 'name = number' line: %r" % ln
        k, v = ln.split(" = ")
        out[k] = float(v)
    return out


def reverse6(c):
    return int("{:06b}".format(c)[::-1], 2)


@pytest.mark.parametrize("fs, rq", [(0.8, 1.8), (0.5, 0.0)])
def test_conv_post_ideal_record(tmp_path, fs, rq):
    codes = list(lv.ideal_codes(fs, lv.BENCH_ORDER_08))
    p = write_conv_record(tmp_path / "conv.txt", codes, range_q=rq)
    rc, out, err = conv_post("--range", str(fs), "--file", str(p))
    assert rc == 0, err
    fig = figures(out)
    assert fig["max_err_lsb"] == 0
    assert [int(fig["code_%d" % k]) for k in range(15)] == codes
    assert "code_15" not in fig
    assert out.splitlines()[0] == "max_err_lsb = 0"


def test_midcode_levels():
    assert lv.MIDCODE_08 == (0.00625, 0.06875, 0.16875, 0.28125, 0.38125, 0.58125, 0.74375, 0.79375)
    assert not any(lv.is_midcode(v) for v in (0.0, 0.397, 0.403, 0.697, 0.703, 0.8, 0.0125))


@pytest.mark.parametrize("fs", [0.8, 0.5])
@pytest.mark.parametrize("errors, expect", [
    ({3: -1, 5: 2}, 2),
    ({3: 2, 5: -1}, 2),
    ({12: 1}, 0),
    ({12: 3, 1: -1}, 1),
])
def test_conv_post_midcode(tmp_path, fs, errors, expect):
    codes = list(lv.ideal_codes(fs, lv.BENCH_ORDER_08))
    for k, e in errors.items():
        codes[k] += e
    p = write_conv_record(tmp_path / "conv.txt", codes, range_q=1.8 if fs == 0.8 else 0.0)
    rc, out, err = conv_post("--range", str(fs), "--file", str(p))
    assert rc == 0, err
    fig = figures(out)
    assert fig["midcode_err_lsb"] == expect
    assert fig["max_err_lsb"] == max(abs(e) for e in errors.values())


def test_conv_post_no_midcode_level(tmp_path):
    order = (0.397, 0.403, 0.8)
    p = write_conv_record(tmp_path / "conv.txt", list(lv.ideal_codes(0.8, order)))
    rc, out, err = conv_post("--range", "0.8", "--file", str(p), "--order", ",".join(map(str, order)))
    assert rc == 0, err
    assert "midcode_err_lsb" not in figures(out)


def test_conv_post_one_code_off(tmp_path):
    codes = list(lv.ideal_codes(0.8, lv.BENCH_ORDER_08))
    codes[12] += 1                          # 0.397 V read as 32 (a coarse-edge error)
    p = write_conv_record(tmp_path / "conv.txt", codes)
    rc, out, err = conv_post("--range", "0.8", "--file", str(p))
    assert rc == 0, err
    fig = figures(out)
    assert fig["max_err_lsb"] == 1
    assert fig["worst_k"] == 12
    assert fig["code_12"] == 32


def test_conv_post_catches_reversed_bits(tmp_path):
    ideal = list(lv.ideal_codes(0.8, lv.BENCH_ORDER_08))
    p = write_conv_record(tmp_path / "conv.txt", ideal, reverse_bits=True)
    rc, out, err = conv_post("--range", "0.8", "--file", str(p))
    assert rc == 0, err
    fig = figures(out)
    expect = max(abs(reverse6(c) - c) for c in ideal)
    assert expect > 1
    assert fig["max_err_lsb"] == expect
    assert [int(fig["code_%d" % k]) for k in range(15)] == [reverse6(c) for c in ideal]


def test_conv_post_hand_made_cases():
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_ok.txt"), "--order", CONV3_ORDER)
    assert rc == 0, err
    assert figures(out) == {"max_err_lsb": 0, "worst_k": 0, "midcode_err_lsb": 0, "code_0": 0, "code_1": 63,
                            "code_2": 32}
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_swapped.txt"), "--order", CONV3_ORDER)
    assert rc == 0, err
    assert figures(out)["max_err_lsb"] == 31 and figures(out)["code_2"] == 1
    rc, out, err = conv_post("--range", "0.5", "--file", case("conv3_range05.txt"), "--order", CONV3_ORDER)
    assert rc == 0, err
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_ok.txt"), "--order", CONV3_ORDER,
                             "--count", "2", "--allow-extra")
    assert rc == 0, err
    assert figures(out) == {"max_err_lsb": 0, "worst_k": 0, "midcode_err_lsb": 0, "code_0": 0, "code_1": 63}


@pytest.mark.parametrize("name, extra, message", [
    ("nothere.txt", [], "missing"),
    ("empty.txt", [], "empty"),
    ("conv3_truncated.txt", [], "2 valid codes"),
    ("conv3_ok.txt", ["--end-time", "2e-6"], "stops"),
    ("conv3_undecided.txt", [], "undecided"),
    ("conv3_garbled.txt", [], "not numeric"),
    ("conv3_badcols.txt", [], "columns"),
    ("conv3_range05.txt", [], "range_q is low"),
    ("conv3_ok.txt", ["--count", "2"], "only 2 levels"),
    ("pairs2.txt", [], "header"),
])
def test_conv_post_fails(name, extra, message):
    rc, out, err = conv_post("--range", "0.8", "--file", case(name), "--order", CONV3_ORDER, *extra)
    assert rc == 1
    assert out == ""
    assert message in err


def test_conv_post_range_mismatch_other_way():
    rc, out, err = conv_post("--range", "0.5", "--file", case("conv3_ok.txt"), "--order", CONV3_ORDER)
    assert rc == 1 and "range_q is high" in err


def test_conv_post_too_few_frames(tmp_path):
    codes = list(lv.ideal_codes(0.8, lv.BENCH_ORDER_08))[:14]
    p = write_conv_record(tmp_path / "conv.txt", codes)
    rc, out, err = conv_post("--range", "0.8", "--file", str(p))
    assert rc == 1 and "14 valid codes" in err and out == ""


def test_conv_post_truncated_mid_bench(tmp_path):
    codes = list(lv.ideal_codes(0.8, lv.BENCH_ORDER_08))
    p = write_conv_record(tmp_path / "conv.txt", codes, stop_frac=0.7)
    rc, out, err = conv_post("--range", "0.8", "--file", str(p))
    assert rc == 1 and "valid codes" in err
    rc, out, err = conv_post("--range", "0.8", "--file", str(p), "--end-time", "6.5e-6")
    assert rc == 1 and "stops" in err


def test_conv_post_usage_errors():
    rc, out, err = conv_post("--range", "0.7", "--file", case("conv3_ok.txt"))
    assert rc == 2
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_ok.txt"), "--order", "0.9")
    assert rc == 2
