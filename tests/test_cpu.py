import os

import pytest

from ourazb import cpu
from ourazb.mc import TableError


def run(folder, bench, point, text=None, deck_seconds=None):
    path = folder / "spec" / bench / point
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)
    if deck_seconds is not None:
        (path / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
        (path / "run.log").write_text("figure = 1\n")
        start = (path / "run.log.cmd").stat().st_mtime
        os.utime(path / "run.log", (start + deck_seconds, start + deck_seconds))
    return path


def test_totals_and_longest_in_order(tmp_path):
    run(tmp_path, "trim_search", "tt_sample_1", "code = 16\ncpu_s = 1500\n")
    run(tmp_path, "trim_search", "tt_sample_2", "cpu_s = 1700\n")
    run(tmp_path, "buffer_tran", "tt_vin_0.85", deck_seconds=120)
    lines = cpu.table(tmp_path).splitlines()
    assert lines[2] == "| trim_search | 2 | 3200 | 1700 | cpu |"
    assert lines[3] == "| buffer_tran | 1 | 120 | 120 | wall |"


def test_a_command_log_without_cpu_fails(tmp_path):
    run(tmp_path, "trim_search", "tt_sample_1", "code = 16\n")
    with pytest.raises(TableError, match="cpu_s"):
        cpu.table(tmp_path)


def test_a_run_without_a_log_fails(tmp_path):
    run(tmp_path, "startup", "tt")
    with pytest.raises(TableError, match="no log"):
        cpu.table(tmp_path)
    with pytest.raises(TableError, match="no run folders"):
        cpu.table(tmp_path / "absent")
