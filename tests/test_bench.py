import re

import pytest

from ourazb import bench


def levels(line):
    """(time, value) pairs of a PWL source line."""
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def source(schedule, name, vlogic=1.2):
    return next(line for line in schedule.sources(vlogic) if line.startswith(name + " "))


def test_a_level_set_later_starts_low():
    schedule = bench.Schedule(periods=20)
    schedule.add("strobe", 11, 1)
    schedule.add("strobe", 12, 0)
    points = levels(source(schedule, "vstrobe"))
    assert points[0] == (0.0, 0.0)
    rise = next(time for time, value in points if value > 0)
    assert rise == pytest.approx(11.25 * bench.PERIOD + bench.EDGE)


def test_code_bits_follow_the_code():
    schedule = bench.Schedule(periods=4)
    schedule.add("code", 0, 16)
    schedule.add("code", 2, 5)
    top = levels(source(schedule, "vtrim4"))
    low = levels(source(schedule, "vtrim0"))
    assert top[0][1] == pytest.approx(1.2) and top[-1][1] == 0
    assert low[0][1] == 0 and low[-1][1] == pytest.approx(1.2)


def test_clock_stops_and_rises_at_each_period():
    schedule = bench.Schedule(periods=5)
    schedule.stopped_from = 3
    points = levels(source(schedule, "vclock"))
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value > before]
    assert len(rises) == 3
    assert rises[1] - rises[0] == pytest.approx(bench.PERIOD)


def test_source_select_closes_for_low_impedance():
    schedule = bench.Schedule(periods=4)
    schedule.add("source", 0, 0)
    schedule.add("source", 2, 1)
    points = levels(source(schedule, "vselect"))
    assert points[0][1] == 1.0 and points[-1][1] == 0.0
