"""guimon.run_times: wall time of each run folder from its steps' files."""
import os

import pytest

from guimon import run_times


def step(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / (name + ".cmd")).write_text("cmd\n")
    (folder / name).write_text("log\n")
    os.utime(folder / (name + ".cmd"), (start, start))
    os.utime(folder / name, (end, end))


def test_samples_group_with_their_corner(tmp_path, capsys):
    root = tmp_path / "guimon"
    step(root / "spec" / "conv08" / "tt", "run.log", 100, 400)
    step(root / "spec" / "conv08" / "tt", "post.log", 400, 460)
    step(root / "spec" / "conv08" / "tt_sample_1", "run.log", 100, 300)
    step(root / "spec" / "hold" / "ss_cold", "run.log", 0, 50)
    run_times.main([str(root)])
    out = capsys.readouterr().out
    assert "| guimon | conv08 | tt | 2 | 360 | 560 |" in out
    assert "| guimon | hold | ss_cold | 1 | 50 | 50 |" in out
    assert "all: 3 runs, 610 s" in out


def test_a_step_without_its_log_fails(tmp_path):
    folder = tmp_path / "guimon" / "spec" / "taps" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cmd\n")
    with pytest.raises(SystemExit):
        run_times.main([str(tmp_path / "guimon")])


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "guimon").mkdir()
    with pytest.raises(SystemExit):
        run_times.main([str(tmp_path / "guimon")])


def test_a_fault_counts_once(tmp_path, capsys):
    root = tmp_path / "guimon"
    step(root / "faults" / "coarse_iso_tied", "run.log", 0, 47)
    step(root / "faults" / "coarse_iso_tied" / "run" / "spec" / "rejoin" / "ss_cold", "run.log", 2, 45)
    run_times.main([str(root)])
    out = capsys.readouterr().out
    assert "| guimon | faults/coarse_iso_tied | - | 1 | 47 | 47 |" in out
    assert "all: 1 runs, 47 s" in out
