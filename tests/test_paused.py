import numpy as np
import pytest

from ourazb import bench, spice

LOADS = """
cclk clk 0 1p
ctrim trim0 0 1p
chold hold 0 1p
cin in 0 1p
.end
"""


def session(tmp_path, schedule):
    deck = "paused stimuli\n" + "\n".join(schedule.sources(1.2)) + LOADS
    return spice.Session(deck, tmp_path, "paused", seconds=120)


def nearest(time, at):
    return float(np.min(np.abs(time - at)))


def test_events_added_while_paused_are_resolved(tmp_path):
    schedule = bench.Schedule(periods=12, marks=True)
    schedule.add("code", 0, 16)
    schedule.add("vin", 0, 0.85)
    with session(tmp_path, schedule) as run:
        paused = bench.Paused(run, schedule, 1.2, ["trim0", "clk", "in"])
        time, nodes = paused.run_to(2)
        assert time[-1] == pytest.approx((2 + bench.MARK - 0.02) * bench.PERIOD, rel=1e-3)
        # code 17 from 2.3 periods, the clock held low in periods 4 and 5, IN to 1.5 V in period 6
        schedule.add("code", 2.05, 17)
        schedule.stops.append((4, 6))
        schedule.add("vin", 6.05, 1.5)
        time, nodes = paused.run_to(8)
    edge = 2.3 * bench.PERIOD
    assert nearest(time, edge) < 1e-12 and nearest(time, edge + bench.EDGE) < 1e-12
    assert np.interp(edge + 2 * bench.EDGE, time, nodes["trim0"]) > 1.1
    assert nearest(time, 6.3 * bench.PERIOD) < 1e-12
    clock = nodes["clk"]
    for period, high in [(3, True), (4, False), (5, False), (6, True), (7, True)]:
        assert (np.interp((period + 0.25) * bench.PERIOD, time, clock) > 1.1) == high


def test_a_change_before_the_next_mark_is_refused(tmp_path):
    schedule = bench.Schedule(periods=6, marks=True)
    schedule.add("code", 0, 16)
    with session(tmp_path, schedule) as run:
        paused = bench.Paused(run, schedule, 1.2, ["trim0"])
        paused.run_to(1)
        schedule.add("code", 1.0, 17)  # lands at 1.25 periods, which the run has passed
        with pytest.raises(bench.BenchError, match="before the next mark"):
            paused.run_to(3)


def test_a_schedule_without_marks_is_refused(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.Paused(None, bench.Schedule(periods=4), 1.2, ["trim0"])


def test_marks_leave_the_waveforms_as_they_are():
    plain = bench.Schedule(periods=6)
    plain.add("code", 0, 16)
    plain.add("code", 2.9, 5)
    marked = bench.Schedule(periods=6, code=list(plain.code), marks=True)
    points = [np.array(text.split(), float).reshape(-1, 2) for text in (plain.code_points(0, 1.2), marked.code_points(0, 1.2))]
    probe = np.linspace(0, 6 * bench.PERIOD, 5001)
    assert np.allclose(np.interp(probe, *points[0].T), np.interp(probe, *points[1].T))
    assert len(points[1]) == len(points[0]) + 7
