from benches import trim_search
from ourazb import hold


def test_pause_falls_between_the_line_and_the_code():
    schedule, tests, steps, pause, windows, stopped = trim_search.plan()
    line_end = max([*(end for _, _, end in tests.values()), *steps]) + 1.25
    code_change = max(period for period, _ in schedule.code) + 0.25
    assert line_end < pause < code_change < min(windows.values()) + 0.25


def test_every_level_is_measured_from_both_sources_and_stopped():
    schedule, tests, steps, pause, windows, stopped = trim_search.plan()
    assert sorted(windows) == sorted((source, level) for source in (0, 1) for level in trim_search.LEVELS)
    assert sorted(stopped) == sorted(trim_search.LEVELS)
    # a window runs from a quarter period in to a quarter period into the period after its last
    assert max(windows.values()) + trim_search.WINDOW + 1 <= schedule.stopped_from <= min(stopped.values())
    assert max(stopped.values()) + trim_search.WINDOW + 0.25 <= schedule.periods
    assert sorted(tests) == sorted(hold.LINE_CODES)


def test_windows_wait_for_their_level_and_source():
    schedule, tests, steps, pause, windows, stopped = trim_search.plan()
    changes = sorted([period for period, _ in schedule.vin] + [period for period, _ in schedule.source])
    for key, first in windows.items():
        last_change = max(period for period in changes if period < first + 0.25)
        if key[0]:
            wait = trim_search.SETTLE_HIGH
        elif key[1] == hold.VIN_TRIM:
            wait = trim_search.SETTLE_LINE
        else:
            wait = trim_search.SETTLE_STEP[key[1]]
        assert first - last_change >= wait - 0.1
    # no level or source changes inside a window
    for first in [*windows.values(), *stopped.values()]:
        assert not [period for period in changes if first + 0.25 < period + 0.25 < first + trim_search.WINDOW + 0.25]


def test_windows_run_in_time_order():
    schedule, tests, steps, pause, windows, stopped = trim_search.plan()
    order = list(windows.values())
    assert order == sorted(order)
    assert list(windows)[0] == (0, hold.VIN_TRIM)
