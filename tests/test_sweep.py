import numpy as np
import pytest

from ourazb import sweep
from ourazb.charge import MeasurementError


def line(step=0.2, zero=15.5):
    return step * (np.arange(32) - zero)


def test_steps_of_a_line():
    found = sweep.steps(line())
    assert found.min() == pytest.approx(0.2) and found.max() == pytest.approx(0.2)


def test_reversed_sweep_gives_negative_steps():
    assert sweep.steps(line()[::-1]).max() == pytest.approx(-0.2)


def test_one_reversed_step_is_the_minimum():
    currents = line()
    currents[10] += 0.5
    found = sweep.steps(currents)
    assert found.min() == pytest.approx(-0.3) and found.max() == pytest.approx(0.7)


def test_range_margin_inside_and_outside():
    assert sweep.range_margin(line(zero=15.5)) == pytest.approx(3.1)
    assert sweep.range_margin(line(zero=4.0)) == pytest.approx(0.8)     # nearer end is code 0
    assert sweep.range_margin(line(zero=27.0)) == pytest.approx(0.8)    # nearer end is code 31
    assert sweep.range_margin(line(zero=-2.0)) == pytest.approx(-0.4)   # zero below the span
    assert sweep.range_margin(line(zero=34.0)) == pytest.approx(-0.6)   # zero above the span


def test_short_or_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        sweep.steps(line()[:31])
    bad = line()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        sweep.range_margin(bad)
