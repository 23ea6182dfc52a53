"""conv_post --comparators: stuck and undecided comparators, bubbles in the flash."""

import pytest

from guimon import levels as lv
from test_measure import case, conv_post, figures, write_conv_record, write_rows

NAMES = ["v(xdut.cmp_c)"] + ["v(xdut.q%d)" % j for j in range(1, 8)]
CONV3_ORDER = "0.00625,0.79375,0.403"


def thermometer(count):
    return [1 if j < count else 0 for j in range(7)]


def write_logic_record(path, patterns, vdd=1.8, frame=500e-9, cmp_c=None, fixed=None, swap=None,
                       stop_frac=None, names=NAMES):
    """Comparator outputs timed as write_conv_record: the flash changes 300 ns into a frame and
    cmp_c is high 100..200 ns into it. fixed: {column: volts} holds a column; swap: two columns."""
    rows = []
    prev = [0] * 7

    def row(t, coarse, flash):
        values = [coarse * vdd] + [b * vdd for b in flash]
        if cmp_c is not None:
            values[0] = cmp_c
        for column, volts in (fixed or {}).items():
            values[column] = volts
        if swap:
            a, b = swap
            values[a], values[b] = values[b], values[a]
        rows.append([t] + values)

    for f, pattern in enumerate(patterns):
        t0 = f * frame
        row(t0, 0, prev)
        row(t0 + 100e-9, 0, prev)
        row(t0 + 101e-9, 1, prev)
        row(t0 + 200e-9, 1, prev)
        row(t0 + 201e-9, 0, prev)
        row(t0 + 300e-9, 0, prev)
        row(t0 + 301e-9, 0, pattern)
        prev = pattern
    row(len(patterns) * frame, 0, prev)
    return write_rows(path, names, rows, None if stop_frac is None else stop_frac * len(patterns) * frame)


CODES = list(lv.ideal_codes(0.8, lv.BENCH_ORDER_08))
HEALTHY = [thermometer(c % 8) for c in CODES]


def run(tmp_path, patterns=HEALTHY, **kwargs):
    conv = write_conv_record(tmp_path / "conv.txt", CODES)
    logic = write_logic_record(tmp_path / "logic_in.txt", patterns, **kwargs)
    return conv_post("--range", "0.8", "--file", str(conv), "--comparators", str(logic))


def test_healthy_record(tmp_path):
    rc, out, err = run(tmp_path)
    assert rc == 0, err
    fig = figures(out)
    assert fig["bubbles"] == 0
    assert fig["max_err_lsb"] == 0
    assert out.splitlines()[-1] == "bubbles = 0"


def test_no_bubbles_line_without_the_option(tmp_path):
    conv = write_conv_record(tmp_path / "conv.txt", CODES)
    rc, out, err = conv_post("--range", "0.8", "--file", str(conv))
    assert rc == 0, err
    assert "bubbles" not in out


def test_q3_stuck_low(tmp_path):
    rc, out, err = run(tmp_path, fixed={3: 0.0})
    assert rc == 1 and out == ""
    assert "q3 never toggles" in err and "stays low" in err
    assert "q2" not in err and "q4" not in err


def test_cmp_c_stuck_high(tmp_path):
    rc, out, err = run(tmp_path, cmp_c=1.8)
    assert rc == 1 and out == ""
    assert "cmp_c never toggles" in err and "stays high" in err


def test_one_way_toggle(tmp_path):
    # q7 rises in frame 1 and never falls again
    patterns = [p[:6] + [1 if f >= 1 else 0] for f, p in enumerate(HEALTHY)]
    rc, out, err = run(tmp_path, patterns=patterns)
    assert rc == 1 and "q7 never toggles" in err and "one way only" in err


def test_one_bubbled_frame(tmp_path):
    patterns = list(HEALTHY)
    assert CODES[3] % 8 == 5
    patterns[3] = [1, 1, 1, 1, 0, 1, 0]
    rc, out, err = run(tmp_path, patterns=patterns)
    assert rc == 0, err
    assert figures(out)["bubbles"] == 1


def test_swapped_outputs_show_as_bubbles(tmp_path):
    # q3 and q4 exchanged: only frame 4 (code 59, three flash outputs high) tells them apart
    assert [c % 8 for c in CODES].count(3) == 1
    rc, out, err = run(tmp_path, swap=(3, 4))
    assert rc == 0, err
    assert figures(out)["bubbles"] == 1
    rc, out, err = run(tmp_path, swap=(6, 7))
    assert rc == 0, err
    assert figures(out)["bubbles"] == [c % 8 for c in CODES].count(6)


def test_swapped_header_fails(tmp_path):
    names = list(NAMES)
    names[3], names[4] = names[4], names[3]
    rc, out, err = run(tmp_path, names=names)
    assert rc == 1 and "header" in err


def test_undecided_flash_output(tmp_path):
    patterns = list(HEALTHY)
    patterns[3] = [1, 0.5, 1, 1, 1, 0, 0]
    rc, out, err = run(tmp_path, patterns=patterns)
    assert rc == 1 and "q2 undecided" in err


def test_truncated_generated_record(tmp_path):
    rc, out, err = run(tmp_path, stop_frac=0.7)
    assert rc == 1 and "stops" in err


def test_hand_made_record():
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_ok.txt"), "--order", CONV3_ORDER,
                             "--comparators", case("logic3_ok.txt"))
    assert rc == 0, err
    assert figures(out)["bubbles"] == 0


@pytest.mark.parametrize("name, message", [
    ("nothere.txt", "missing"),
    ("empty.txt", "empty"),
    ("logic3_garbled.txt", "not numeric"),
    ("logic3_truncated.txt", "stops"),
    ("conv3_ok.txt", "header"),
])
def test_bad_comparator_records(name, message):
    rc, out, err = conv_post("--range", "0.8", "--file", case("conv3_ok.txt"), "--order", CONV3_ORDER,
                             "--comparators", case(name))
    assert rc == 1 and out == ""
    assert message in err
