from benches import trim_sweep
from ourazb import sweep


def test_every_clocked_window_ends_before_the_clock_stops():
    schedule, windows, stopped = trim_sweep.plan()
    assert sorted(windows) == list(range(sweep.CODES))
    last = max(windows.values())
    # a window runs from a quarter period in to a quarter period into the next, past its clock edge
    assert last + 2 <= schedule.stopped_from == stopped
    assert stopped + trim_sweep.STOPPED + 0.25 <= schedule.periods

