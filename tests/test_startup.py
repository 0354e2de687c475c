import numpy as np
import pytest

from benches import startup
from ourazb import bench


def levels(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("run", startup.RUNS)
def test_code_sources_follow_the_plan(run):
    for bit in range(5):
        time, level = levels(startup.code_source(bit, run, 1.2))
        assert np.all(np.diff(time) > 0)
        assert time[1] == run.ramp
        for period, code in run.codes:
            at = startup.change_time(period) + bench.EDGE if period else run.ramp
            assert np.interp(at, time, level) == pytest.approx(1.2 * ((code >> bit) & 1))


def test_both_ends_of_the_trim_range_in_both_runs():
    for run in startup.RUNS:
        assert sorted(code for _, code in run.codes) == [0, 31]
    assert [run.codes[0][1] for run in startup.RUNS] == [0, 31]


def test_code_changes_after_the_ramp_and_before_the_end():
    for run in startup.RUNS:
        for period, _ in run.codes[1:]:
            assert run.ramp < startup.change_time(period) < (run.periods - 3) * bench.PERIOD
