from pathlib import Path

import numpy as np
import pytest

from ourazb import charge, spice

CASES = Path(__file__).parent / "cases"


def session(tmp_path, seconds=60):
    return spice.Session((CASES / "paused_rc.sp").read_text(), tmp_path, "paused", seconds)


def test_paused_run_takes_the_altered_level(tmp_path):
    with session(tmp_path) as run:
        run.command("stop when time > 6u", "tran 10n 12u uic")
        printed = run.command("let last = v(node)[length(v(node))-1]", "echo last $&last")
        assert float(printed.split("last ")[-1].split()[0]) == pytest.approx(1.0, abs=1e-3)
        run.command("delete all", "alter @vstep[pwl] = [ 0 0 1u 1 6.5u 1 6.51u 2 20u 2 ]", "resume",
                    "wrdata node.txt v(node)")
    time, data = charge.load_trace(tmp_path / "node.txt")
    node = data[:, 0]
    assert np.interp(6.49e-6, time, node) == pytest.approx(1.0, abs=1e-3)
    assert node[-1] == pytest.approx(2.0, abs=1e-3)
    # the altered edge lands on its own breakpoint, 6.5 us, not a step later
    assert time[np.argmax(node > 1.5)] == pytest.approx(6.51e-6, abs=5e-9)


def test_unknown_device_fails(tmp_path):
    with session(tmp_path) as run:
        run.command("stop when time > 6u", "tran 10n 12u uic")
        with pytest.raises(spice.SimulationError):
            run.command("alter @vnothing[pwl] = [ 0 0 ]")


def test_garbled_command_fails(tmp_path):
    with session(tmp_path) as run:
        with pytest.raises(spice.SimulationError):
            run.command("tran 10n")


def test_run_past_its_time_fails(tmp_path):
    with session(tmp_path, seconds=1) as run:
        with pytest.raises(spice.SimulationError, match="ran past"):
            run.command("tran 1p 1m uic")


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "ERROR - singular matrix", "Error on line 12 : bad",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-6", "fatal error in model"])
def test_ngspice_problems_are_found(line):
    assert spice.PROBLEM.search(f"Circuit: x\n{line}\nmore\n")


@pytest.mark.parametrize("line", ["error_uv = -4.37809", "error_mv = 0.0153", "errors = 0"])
def test_figures_named_error_are_not_problems(line):
    assert not spice.PROBLEM.search(f"Circuit: x\n{line}\n")
