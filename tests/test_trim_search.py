import re
from pathlib import Path

import numpy as np
import pytest

from benches import trim_search
from ourazb import bench, charge, hold, sensor_inputs

T = bench.PERIOD
STEP = 0.01   # trace points a hundredth of a period apart


class FakeSession:
    """Stands in for ngspice in pipe mode: on each `write`, a raw file of the buffer's IN current as the
    schedule stands, with a decay of `ratio` a period after every change of code, level, source or clock."""

    def __init__(self, folder, schedule, ratio=0.5, kick_pa=2.0):
        self.path = Path(folder) / "search.sp"
        self.schedule, self.ratio, self.kick = schedule, ratio, kick_pa
        self.stop = None
        self.commands = []

    def state(self, period):
        """What stands at the quarter point of a period: code, level, source, clock running."""
        def level(changes, default):
            before = [(time, value) for time, value in sorted(changes) if time + 0.25 <= period + 0.25]
            return before[-1][1] if before else default
        return (level(self.schedule.code, 16), level(self.schedule.vin, 0.85), level(self.schedule.source, 0),
                self.schedule.running(period))

    def current_pa(self, periods):
        currents, last, since = [], None, 0
        for period in range(periods):
            code, level, source, running = state = self.state(period)
            since = 0 if state != last else since + 1
            last = state
            steady = 0.2 * (code - 16) + 0.1 * level + 0.03 * source if running else 0.05 * level
            currents.append(steady + (self.kick * self.ratio ** since if running else 0.01 * 0.5 ** since))
        return np.array(currents)

    def command(self, *commands):
        self.commands += commands
        for line in commands:
            if found := re.match(r"stop when time > (\S+)", line):
                self.stop = float(found[1])
            if line.startswith("write "):
                self.write(line.split()[1])
        return ""

    def write(self, name):
        periods = int(self.stop / T) + 2
        time = np.arange(0, self.stop / T + STEP / 2, STEP) * T
        current = self.current_pa(periods)[np.minimum((time / T).astype(int), periods - 1)] * 1e-12
        meter = np.concatenate([[0.0], np.cumsum(current[:-1] * np.diff(time))]) * 1e12
        null = np.exp(-time / (30 * T)) * 1e-3
        columns = [time, meter, np.full_like(time, 0.85), np.full_like(time, 0.85), np.full_like(time, 0.85 + 1e-6),
                   0.9 + null, np.full_like(time, 0.9)]
        header = ["Title: fake", "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:",
                  "\t0\ttime\ttime"] + [f"\t{index}\tv({node})\tvoltage" for index, node in enumerate(trim_search.SAVED, 1)]
        body = np.column_stack(columns).astype("<f8").tobytes()
        (self.path.parent / name).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


@pytest.fixture
def search(tmp_path, monkeypatch, capsys):
    """Run trim_search's main against the fake session; returns (printed figures, session)."""
    made = {}

    class Inputs:
        folder, vlogic, vdd = tmp_path, 1.2, 3.3

        def session(self, name, title, body, seconds):
            made["session"] = FakeSession(tmp_path, made["schedule"], **made.get("settings", {}))
            return made["session"]

    start = trim_search.start_schedule

    def remembered():
        made["schedule"] = start()
        return made["schedule"]

    monkeypatch.setattr(trim_search, "start_schedule", remembered)
    monkeypatch.setattr(bench.Inputs, "from_environment", classmethod(lambda cls: Inputs()))
    monkeypatch.setattr(hold, "comparator_offset", lambda inputs: 0.0)
    monkeypatch.setattr(sensor_inputs, "comparator_noise", lambda inputs: 30e-6)
    monkeypatch.setattr(sensor_inputs, "node_capacitance", lambda inputs: {"a": 0.09e-12, "b": 0.09e-12})
    monkeypatch.setattr(hold, "line_capacitance", lambda time, nodes, tests: 3e-12)
    monkeypatch.setattr(hold, "line_figures", lambda time, nodes, tests: {code: (0.2 * (code - 16) + 0.1, 0.3e-3) for code in tests})
    monkeypatch.setattr(hold, "hold_figures", lambda time, nodes, test: (0.05, 0.3e-3))
    monkeypatch.setattr("sys.argv", ["trim_search"])

    def run(record=False, **settings):
        made["settings"] = settings
        monkeypatch.setattr("sys.argv", ["trim_search"] + ["--high-impedance"] * record)
        trim_search.main()
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures, made["session"]
    return run


def test_every_clocked_window_has_its_own_stopped_window(search):
    figures, session = search()
    schedule = session.schedule
    for source, level in trim_search.order():
        name = trim_search.window_name(source, level)
        clocked, stopped = figures[f"iin_{name}_first"], figures[f"iin_stopped_{name}_first"]
        assert clocked + charge.WINDOW_PERIODS < stopped
        # same level and source in both, the clock running in the one and held in the other
        for period in range(int(clocked), int(stopped) + charge.WINDOW_PERIODS):
            code, vin, impedance, running = session.state(period)
            assert vin == level and impedance == source
            assert running == (period < stopped - trim_search.STOPPED_AFTER)
        assert figures[f"iin_{name}_pa"] == pytest.approx(0.2 * (figures["code"] - 16) + 0.1 * level + 0.03 * source - 0.05 * level, abs=0.005)
    assert len(schedule.stops) == len(trim_search.order())


def test_windows_wait_for_their_own_decay(search):
    fast, _ = search(ratio=0.3)
    slow, _ = search(ratio=0.7)
    for name in ["iin_1k_0p85v", "iin_10meg_0p2v", "iin_1k_1p5v"]:
        assert slow[f"{name}_waited"] > fast[f"{name}_waited"] >= charge.WINDOW_PERIODS
    # both read within what the window admits of a remaining decay
    assert slow["iin_abs_max_pa"] == pytest.approx(fast["iin_abs_max_pa"], abs=0.01)


def test_a_window_that_never_settles_fails(search):
    with pytest.raises(charge.MeasurementError, match="not in steady state"):
        search(ratio=0.97)


def test_ci_holds_the_line_codes_after_fixed_waits(search):
    figures, session = search()
    assert not [code for code in hold.LINE_CODES if f"normal_code{code}_first" in figures]
    assert min(period for period, level in session.schedule.hold if level) == pytest.approx(trim_search.LINE_START + hold.REQUEST)
    # each later code is held CODE_WAIT periods after it is set
    changes = sorted(period for period, _ in session.schedule.code)[1:3]
    holds = sorted(period for period, level in session.schedule.hold if level)
    for change in changes:
        first_hold = min(period for period in holds if period > change)
        assert first_hold - change == pytest.approx(trim_search.CODE_WAIT, abs=1e-9)


def test_line_codes_then_the_chosen_code_then_the_levels(search):
    figures, session = search(record=True)
    firsts = [figures[f"normal_code{code}_first"] for code in hold.LINE_CODES]
    assert firsts == sorted(firsts)
    assert figures["iin_1k_0p85v_first"] > firsts[-1] + 5
    levels = [figures[f"iin_{trim_search.window_name(*key)}_first"] for key in trim_search.order(True)]
    assert levels == sorted(levels)
    assert "hold_chosen_pa" not in search()[0]


def test_the_record_holds_the_chosen_code_between_its_windows(search):
    figures, session = search(record=True)
    assert figures["hold_to_normal_pa"] == pytest.approx(figures["iin_1k_0p85v_pa"] - 0.05, abs=1e-4)
    assert figures["iin_stopped_1k_0p85v_first"] > figures["iin_1k_0p85v_first"] + charge.WINDOW_PERIODS + 5
    for source, level in trim_search.order(True):
        assert f"iin_{trim_search.window_name(source, level)}_pa" in figures


def test_changes_reach_the_run_only_after_a_mark(search):
    figures, session = search()
    alters = [line for line in session.commands if line.startswith("alter @")]
    assert any(line.startswith("alter @vclockgate") for line in alters)
    assert any(line.startswith("alter @vtrim") for line in alters)
    assert not any(line.startswith("alter @vclock[") for line in alters)


def test_the_record_reads_every_level_from_both_sources():
    assert trim_search.order() == [(0, 0.85), (1, 0.2), (0, 1.5)]
    assert trim_search.order(True) == [(source, level) for level in (0.85, 0.2, 1.5) for source in (0, 1)]


def test_loop_gain_from_the_null_correction():
    null = 2.0 * 0.35 ** np.arange(8)
    assert trim_search.loop_gain(null) == pytest.approx(0.65)
    assert trim_search.loop_gain(-null) == pytest.approx(0.65)
    ringing = 2.0 * (-0.2) ** np.arange(8)
    assert trim_search.loop_gain(ringing) == pytest.approx(1.2)
    assert trim_search.loop_gain([1.0, 1.0]) is None
    # a fast loop: 40.5, 2.83 and 0.2 uV steps, then wobble
    fast = np.cumsum([0.0, 40.5e-3, 2.83e-3, 0.2e-3, 1e-6, -1e-6])
    assert trim_search.loop_gain(fast) == pytest.approx(1 - 2.83 / 40.5, abs=1e-3)


def test_an_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["trim_search", "--high-impedence"])
    with pytest.raises(SystemExit):
        trim_search.bench.run_main(trim_search.main, "trim_search")
