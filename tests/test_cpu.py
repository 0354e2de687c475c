import os

import pytest

from ourazb import cpu
from ourazb.mc import TableError


def run(folder, bench, point, text=None, deck_seconds=None):
    path = folder / "spec" / bench / point
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)
        (path / "command.log.cmd").write_text("cd . && python3 -m benches.x\n")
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


def test_a_command_without_cpu_counts_its_wall_time(tmp_path):
    path = run(tmp_path, "sar_bench", "tt", "failures = 0\n")
    (path / "command.log.cmd").write_text("cd . && make -s sar-bench\n")
    start = (path / "command.log.cmd").stat().st_mtime
    os.utime(path / "command.log", (start + 7, start + 7))
    assert cpu.table(tmp_path).splitlines()[2] == "| sar_bench | 1 | 7 | 7 | wall |"


def test_a_run_without_a_log_fails(tmp_path):
    run(tmp_path, "startup", "tt")
    with pytest.raises(TableError, match="no log"):
        cpu.table(tmp_path)
    with pytest.raises(TableError, match="no run folders"):
        cpu.table(tmp_path / "absent")
