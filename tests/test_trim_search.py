from benches import trim_search
from ourazb import hold


def test_pause_falls_between_the_line_and_the_code():
    schedule, tests, pause, windows, stopped = trim_search.plan()
    line_end = max(end for _, _, end in tests.values()) + 1.25
    code_change = max(period for period, _ in schedule.code) + 0.25
    assert line_end < pause < code_change < min(windows.values()) + 0.25


def test_every_level_is_measured_from_both_sources_and_stopped():
    schedule, tests, pause, windows, stopped = trim_search.plan()
    assert sorted(windows) == sorted((source, level) for source in (0, 1) for level in trim_search.LEVELS)
    assert sorted(stopped) == sorted(trim_search.LEVELS)
    # a window runs from a quarter period in to a quarter period into the next, past its clock edge
    assert max(windows.values()) + 2 <= schedule.stopped_from <= min(stopped.values())
    assert max(stopped.values()) + 1.25 <= schedule.periods
    assert sorted(tests) == sorted(hold.LINE_CODES)
