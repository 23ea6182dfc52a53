"""Known-answer tests of guimon.kick, guimon.droop, guimon.pedestal and guimon.logic_power's helpers."""

import os
import numpy as np
import pytest

from guimon import droop, kick, logic_power, pedestal
from guimon.measure import RecordError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def write(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(names)) + "\n")
        for row in zip(*cols):
            f.write(" ".join("%.9e" % x for x in row) + "\n")
    return str(path)


def clock(t, falls, low=31e-9):
    """High, with 0.3 ns edges falling at each time in falls, back up low seconds later."""
    v = np.full_like(t, VDD)
    for f in falls:
        v = np.where((t >= f) & (t < f + 0.3e-9), VDD * (1 - (t - f) / 0.3e-9), v)
        v = np.where((t >= f + 0.3e-9) & (t < f + low), 0.0, v)
        v = np.where((t >= f + low) & (t < f + low + 0.3e-9), VDD * (t - f - low) / 0.3e-9, v)
    return v


# kick
def kick_record(tmp_path, steps):
    """Coarse clock falls at 100 ns, flash at 300 ns. steps: {comparator: (d0, jump)} where
    comparator 0 is the coarse one and 1..7 the flash; d = ip - in steps by jump at the edge."""
    t = np.linspace(0, 400e-9, 40001)
    cclk = clock(t, [100e-9])
    fclk = clock(t, [300e-9])
    cols = [t, cclk, fclk]
    for j in range(8):
        edge = 100e-9 if j == 0 else 300e-9
        d0, jump = steps.get(j, (0.05, 0.0))     # far from its trip point unless given
        ip = 0.4 + d0 + np.where(t > edge + 0.2e-9, jump, 0.0)
        cols += [ip, np.full_like(t, 0.4)]
    names = list(kick.CLOCKS) + list(kick.COARSE) + [n for p in kick.FLASH for n in p]
    return write(tmp_path / "kick.txt", names, cols)


def run_kick(path, lsb=0.0125):
    names = list(kick.CLOCKS) + list(kick.COARSE) + [n for p in kick.FLASH for n in p]
    w = read_wrdata(path, names, header="require")
    found = kick.decisions(w, VDD, kick.CLOCKS[0], [kick.COARSE]) + kick.decisions(w, VDD, kick.CLOCKS[1], kick.FLASH)
    return kick.worst_kick(found, lsb)


def test_kick_known_step(tmp_path):
    p = kick_record(tmp_path, {0: (0.002, -0.0005), 4: (0.003, 0.0012)})
    k, n = run_kick(p)
    assert n == 2
    assert k == pytest.approx(0.0012, rel=1e-3)


@pytest.mark.parametrize("a, b", [(0.0004, 0.0009), (0.0009, 0.0004)])
def test_kick_worst_in_both_orders(tmp_path, a, b):
    p = kick_record(tmp_path, {2: (0.001, -a), 6: (-0.002, b)})
    k, _ = run_kick(p)
    assert k == pytest.approx(max(a, b), rel=1e-3)


def test_kick_far_decisions_not_counted(tmp_path):
    # a big jump on a comparator 50 mV from its trip point does not count
    p = kick_record(tmp_path, {1: (0.05, 0.02), 3: (0.001, 0.0002)})
    k, n = run_kick(p)
    assert n == 1 and k == pytest.approx(0.0002, rel=1e-3)


def test_kick_nothing_near_fails(tmp_path):
    p = kick_record(tmp_path, {})
    with pytest.raises(RecordError):
        run_kick(p)


def test_kick_cli_missing_and_garbled(tmp_path):
    assert kick.main(["--file", str(tmp_path / "none.txt"), "--lsb", "0.0125"]) == 1
    assert kick.main(["--file", os.path.join(CASES, "kick_garbled.txt"), "--lsb", "0.0125"]) == 1


# droop
def droop_record(tmp_path, frames, skip_frame=True):
    """frames: list of (hold at 1 ns, [hold just before each of the 4 edges]). A frame samples at
    100 ns + k x 500 ns; coarse edges 31, 94, 156 ns later, the flash 250 ns later."""
    t = np.linspace(0, (len(frames) + 1) * 500e-9 + 200e-9, 200001)
    starts = [100e-9 + k * 500e-9 for k in range(len(frames) + (1 if skip_frame else 0))]
    smp = np.full_like(t, VDD)
    for s in starts:
        smp = np.where((t >= s) & (t < s + 281e-9), 0.0, smp)
    cfalls = [s + d for s in starts for d in (31.25e-9, 93.75e-9, 156.25e-9)]
    ffalls = [s + 250e-9 for s in starts]
    hold = np.full_like(t, 0.3)
    judged = starts[1:] if skip_frame else starts
    for s, (ref, before) in zip(judged, frames):
        edges = [s + 31.25e-9, s + 93.75e-9, s + 156.25e-9, s + 250e-9]
        pts_t, pts_v = [s, s + 2e-9], [ref, ref]
        for e, v in zip(edges, before):        # each value held from 10 ns before its edge to 1 ns after
            pts_t += [e - 10e-9, e + 1e-9]
            pts_v += [v, v]
        pts_t.append(s + 281e-9)
        pts_v.append(before[-1])
        seg = (t >= s) & (t <= s + 281e-9)
        hold = np.where(seg, np.interp(t, pts_t, pts_v), hold)
    return write(tmp_path / "hold.txt", droop.NAMES, [t, hold, smp, clock(t, cfalls), clock(t, ffalls)])


def test_droop_known_answer(tmp_path):
    p = droop_record(tmp_path, [(0.4, [0.4001, 0.4003, 0.3998, 0.4012]), (0.1, [0.1, 0.1, 0.1, 0.1005])])
    w = read_wrdata(p, droop.NAMES, header="require")
    d = droop.frame_droops(w, VDD, 1, 2)
    assert d == pytest.approx([0.0012, 0.0005], abs=2e-6)


@pytest.mark.parametrize("first, second", [(0.0007, 0.0019), (0.0019, 0.0007)])
def test_droop_worst_in_both_orders(tmp_path, first, second):
    p = droop_record(tmp_path, [(0.4, [0.4, 0.4 - first, 0.4, 0.4]), (0.6, [0.6, 0.6, 0.6 + second, 0.6])])
    w = read_wrdata(p, droop.NAMES, header="require")
    assert max(droop.frame_droops(w, VDD, 1, 2)) == pytest.approx(max(first, second), abs=2e-6)


def test_droop_skips_frame_after_reset(tmp_path):
    # the skipped frame's own hold is flat at 0.3 V; judging it too would not change frame 0's droop,
    # but asking for more frames than there are must fail
    p = droop_record(tmp_path, [(0.4, [0.4, 0.4, 0.4, 0.401])])
    w = read_wrdata(p, droop.NAMES, header="require")
    assert droop.frame_droops(w, VDD, 1, 1) == pytest.approx([0.001], abs=2e-6)
    with pytest.raises(RecordError):
        droop.frame_droops(w, VDD, 1, 2)


def test_droop_missing_edge_fails(tmp_path):
    p = droop_record(tmp_path, [(0.4, [0.4, 0.4, 0.4, 0.4])])
    w = read_wrdata(p, droop.NAMES, header="require")
    w["v(xdut.fclk)"] = np.full_like(w["time"], VDD)      # no flash edge
    with pytest.raises(RecordError):
        droop.frame_droops(w, VDD, 1, 1)


@pytest.mark.parametrize("judged_drop, other_drop", [(0.0004, 0.0017), (0.0017, 0.0004)])
def test_droop_judged_and_rest_in_both_orders(tmp_path, capsys, judged_drop, other_drop):
    p = droop_record(tmp_path, [(0.4, [0.4, 0.4 - judged_drop, 0.4, 0.4]), (0.6, [0.6, 0.6, 0.6, 0.6 + other_drop]),
                                (0.2, [0.2, 0.2, 0.2001, 0.2])])
    assert droop.main(["--file", p, "--frames", "3", "--judged", "0,2"]) == 0
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["droop_mv"]) == pytest.approx(1e3 * judged_drop, abs=0.01)
    assert float(fig["droop_rest_mv"]) == pytest.approx(1e3 * other_drop, abs=0.01)
    assert float(fig["droop_1_mv"]) == pytest.approx(1e3 * other_drop, abs=0.01)


def test_droop_judged_frame_out_of_range_fails(tmp_path, capsys):
    p = droop_record(tmp_path, [(0.4, [0.4, 0.4, 0.4, 0.401]), (0.6, [0.6, 0.6, 0.6, 0.6])])
    assert droop.main(["--file", p, "--frames", "2", "--judged", "0,2"]) == 1
    assert "droop_mv" not in capsys.readouterr().out
    with pytest.raises(SystemExit):
        droop.main(["--file", p, "--frames", "2", "--judged", "0,x"])
    assert droop.main(["--file", p, "--frames", "2"]) == 0
    assert "droop_rest_mv" not in capsys.readouterr().out


def test_droop_cli_missing_and_garbled(tmp_path):
    assert droop.main(["--file", str(tmp_path / "none.txt")]) == 1
    assert droop.main(["--file", os.path.join(CASES, "hold_garbled.txt")]) == 1


# pedestal
def pedestal_record(tmp_path, frames):
    """frames: list of (tracked level, hold before the first coarse edge, hold before the flash
    edge), laid out as in droop_record after a skipped frame at 0.3 V."""
    rows = [(lv, [c, c, f, f]) for lv, c, f in frames]
    p = droop_record(tmp_path, rows)
    w = read_wrdata(p, droop.NAMES, header="require")
    t = w["time"]
    for k, (lv, _, _) in enumerate(frames):       # tracking up to the sampling edge
        s = 100e-9 + (k + 1) * 500e-9
        w["v(xdut.hold)"] = np.where((t > s - 200e-9) & (t < s), lv, w["v(xdut.hold)"])
    cols = [t] + [w[n] for n in droop.NAMES]
    return write(tmp_path / "hold.txt", droop.NAMES, cols)


def test_pedestal_known_answer(tmp_path):
    p = pedestal_record(tmp_path, [(0.006, 0.006 - 0.0031, 0.006 - 0.0035), (0.4, 0.4 + 0.0002, 0.4 - 0.0004),
                                   (0.79, 0.79 + 0.0012, 0.79 + 0.0010)])
    w = read_wrdata(p, droop.NAMES, header="require")
    errs = pedestal.frame_errors(w, VDD, (0.006, 0.4, 0.79), 1)
    assert [e[1:] for e in errs] == [pytest.approx(x, abs=2e-6) for x in
                                     [(-0.0031, -0.0035), (0.0002, -0.0004), (0.0012, 0.0010)]]
    fig = dict(line.split(" = ") for line in pedestal.figures(errs))
    assert float(fig["pedestal_span_mv"]) == pytest.approx(4.7, abs=0.01)
    assert float(fig["pedestal_mean_mv"]) == pytest.approx((-3.1 - 3.5 + 0.2 - 0.4 + 1.2 + 1.0) / 6, abs=0.01)
    assert float(fig["flash_0_mv"]) == pytest.approx(-3.5, abs=0.01)


def test_pedestal_wrong_level_fails(tmp_path):
    p = pedestal_record(tmp_path, [(0.2, 0.2, 0.2), (0.6, 0.6, 0.6)])
    w = read_wrdata(p, droop.NAMES, header="require")
    with pytest.raises(RecordError):
        pedestal.frame_errors(w, VDD, (0.6, 0.2), 1)
    with pytest.raises(RecordError):
        pedestal.frame_errors(w, VDD, (0.2, 0.6, 0.4), 1)


def test_droop_cli_prints_pedestal(tmp_path, capsys):
    p = pedestal_record(tmp_path, [(0.2, 0.2005, 0.2005), (0.6, 0.6, 0.6)])
    assert droop.main(["--file", p, "--frames", "2", "--levels", "0.2,0.6"]) == 0
    out = capsys.readouterr().out
    fig = dict(line.split(" = ") for line in out.splitlines())
    assert float(fig["pedestal_span_mv"]) == pytest.approx(0.5, abs=0.01)
    assert "droop_mv" in fig and "coarse_1_mv" in fig
    assert droop.main(["--file", p, "--frames", "2"]) == 0
    assert "pedestal_span_mv" not in capsys.readouterr().out


# node kick
def node_record(tmp_path, stretches):
    """stretches: list of (level, bump): the node sits at level with one bump at mid-stretch, judged
    for 1 us; unjudged time between stretches carries a larger disturbance that must not count."""
    t = np.linspace(0, len(stretches) * 2e-6, 20001)
    node = np.zeros_like(t)
    lev = np.zeros_like(t)
    judge = np.zeros_like(t)
    for k, (level, bump) in enumerate(stretches):
        seg = (t >= k * 2e-6) & (t < (k + 1) * 2e-6)
        lev = np.where(seg, level, lev)
        node = np.where(seg, level + 0.05, node)
        on = (t >= k * 2e-6 + 0.5e-6) & (t < k * 2e-6 + 1.5e-6)
        judge = np.where(on, 1.0, judge)
        node = np.where(on, level + bump * np.exp(-((t - k * 2e-6 - 1e-6) / 20e-9) ** 2), node)
    return write(tmp_path / "node.txt", kick.NODE, [t, node, lev, judge, node])


def test_node_kick_known_answer(tmp_path):
    p = node_record(tmp_path, [(0.05, 0.004), (0.4, -0.009), (0.75, 0.002)])
    found = kick.node_deviations(read_wrdata(p, kick.NODE, header="require"))
    assert [lv for lv, _ in found] == pytest.approx([0.05, 0.4, 0.75])
    assert [d for _, d in found] == pytest.approx([0.004, 0.009, 0.002], rel=1e-3)


def test_node_kick_cli(tmp_path, capsys):
    p = node_record(tmp_path, [(0.05, 0.001), (0.4, 0.003)])
    assert kick.main(["--node", "--file", p]) == 0
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["node_kick_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(fig["node_kick_0_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert kick.main(["--node", "--file", str(tmp_path / "none.txt")]) == 1


def test_node_kick_nothing_judged_fails(tmp_path):
    p = node_record(tmp_path, [(0.05, 0.001)])
    w = read_wrdata(p, kick.NODE, header="require")
    w["v(judge)"] = np.zeros_like(w["time"])
    with pytest.raises(RecordError):
        kick.node_deviations(w)


def test_kick_needs_lsb_without_node():
    with pytest.raises(SystemExit):
        kick.main(["--file", "x.txt"])


# logic_power helpers
def test_digital_pwl_edges():
    t = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([0, 0, 1.8, 1.8, 0])
    pwl = [float(x) for x in logic_power.digital_pwl(t, v, VDD, 10e-9).split()]
    pts = list(zip(pwl[0::2], pwl[1::2]))
    assert pts[0] == (0.0, 0.0)
    assert pts[1] == pytest.approx((1.5e-9, 0.0)) and pts[2] == pytest.approx((1.8e-9, 1.8))
    assert pts[3] == pytest.approx((3.5e-9, 1.8)) and pts[4] == pytest.approx((3.8e-9, 0.0))


def test_model_header_stops_at_cells(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text("* run\n.param a=1\n.include models.spice\n.option seed=3 reltol=1e-4\n.temp 27\n.include cells.spice\nx1 a b c\n")
    assert logic_power.model_header(str(p)) == ["* run", ".param a=1", ".include models.spice", ".temp 27"]
    p.write_text("* run\n.param a=1\n")
    with pytest.raises(RecordError):
        logic_power.model_header(str(p))


def test_analog_power_read_and_missing(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("pavg = 1\nanalog_power_uw = 1.066000e+02\n")
    assert logic_power.analog_power(str(p)) == pytest.approx(106.6)
    p.write_text("nothing here\n")
    with pytest.raises(RecordError):
        logic_power.analog_power(str(p))
