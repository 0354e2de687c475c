import pytest

from benches import trim_search
from ourazb import hold


@pytest.mark.parametrize("high_impedance", [False, True])
def test_pause_falls_between_the_line_and_the_code(high_impedance):
    schedule, tests, steps, pause, windows, stopped = trim_search.plan(high_impedance)
    line_end = max([*(end for _, _, end in tests.values()), *steps]) + 1.25
    code_change = max(period for period, _ in schedule.code) + 0.25
    assert line_end < pause < code_change < min(windows.values()) + 0.25


@pytest.mark.parametrize("high_impedance", [False, True])
def test_every_level_is_measured_clocked_and_stopped(high_impedance):
    schedule, tests, steps, pause, windows, stopped = trim_search.plan(high_impedance)
    if high_impedance:
        expected = [(source, level) for source in (0, 1) for level in trim_search.LEVELS]
    else:
        expected = [(trim_search.SOURCE[level], level) for level in trim_search.LEVELS]
    assert sorted(windows) == sorted(expected)
    assert sorted(stopped) == sorted(trim_search.LEVELS)
    # a window runs from a quarter period in to a quarter period into the period after its last
    assert max(windows.values()) + trim_search.WINDOW + 1 <= schedule.stopped_from <= min(stopped.values())
    assert max(stopped.values()) + trim_search.WINDOW + 0.25 <= schedule.periods
    assert sorted(tests) == sorted(hold.LINE_CODES)


@pytest.mark.parametrize("high_impedance", [False, True])
def test_windows_wait_for_their_level_and_source(high_impedance):
    schedule, tests, steps, pause, windows, stopped = trim_search.plan(high_impedance)
    levels = sorted(period for period, _ in schedule.vin)
    sources = sorted(period for period, _ in schedule.source)
    codes = sorted(period for period, _ in schedule.code)
    for (source, level), first in windows.items():
        last_level = max(period for period in levels + codes if period < first + 0.25)
        wait = trim_search.SETTLE_CODE if level == hold.VIN_TRIM else trim_search.SETTLE_STEP[level]
        assert first - last_level >= wait - 0.1
        last_source = max(period for period in sources if period < first + 0.25)
        assert first - last_source >= (trim_search.SETTLE_HIGH - 0.6 if source else 0)
        # the source in force during the window is the window's own
        value = max((period, value) for period, value in schedule.source if period < first + 0.25)[1]
        assert value == source
    for first in stopped.values():
        last_change = max(period for period in levels + sources if period < first + 0.25)
        assert first - last_change >= trim_search.SETTLE_STOPPED - 0.1
    # no level or source changes inside a window
    for first in [*windows.values(), *stopped.values()]:
        assert not [period for period in levels + sources if first + 0.25 < period + 0.25 < first + trim_search.WINDOW + 0.25]


def test_windows_run_in_time_order_and_stopped_ones_step_down():
    schedule, tests, steps, pause, windows, stopped = trim_search.plan()
    order = list(windows.values())
    assert order == sorted(order)
    assert list(windows)[0] == (0, hold.VIN_TRIM)
    # the first stopped window sits at the last clocked level, and IN only steps down after it
    levels = sorted(stopped, key=stopped.get)
    assert levels[0] == list(windows)[-1][1]
    assert levels == sorted(levels, reverse=True)


def test_the_ci_run_has_fewer_clocked_periods_than_the_record():
    short = trim_search.plan()[0].stopped_from
    record = trim_search.plan(True)[0].stopped_from
    assert short + 3 * (trim_search.SETTLE_HIGH + trim_search.WINDOW) == record


def test_an_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["trim_search", "--high-impedence"])
    with pytest.raises(SystemExit):
        trim_search.bench.run_main(trim_search.main, "trim_search")
