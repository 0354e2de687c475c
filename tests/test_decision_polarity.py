import pytest

from benches import decision_polarity as polarity
from ourazb import bench


def test_all_four_cases_without_conditions(monkeypatch):
    monkeypatch.delenv("SIGNOFF_STEP_MV", raising=False)
    monkeypatch.delenv("SIGNOFF_SWAP", raising=False)
    assert polarity.cases() == polarity.CASES
    assert sorted(polarity.cases()) == sorted([(2e-3, 0), (2e-3, 1), (-2e-3, 0), (-2e-3, 1)])


@pytest.mark.parametrize("step, swap, case", [("2", "0", (2e-3, 0)), ("-2", "1", (-2e-3, 1)),
                                              ("-2", "0", (-2e-3, 0)), ("2.0", "1.0", (2e-3, 1))])
def test_one_case_from_conditions(monkeypatch, step, swap, case):
    monkeypatch.setenv("SIGNOFF_STEP_MV", step)
    monkeypatch.setenv("SIGNOFF_SWAP", swap)
    (offset, level), = polarity.cases()
    assert offset == pytest.approx(case[0]) and level == case[1]


@pytest.mark.parametrize("step, swap", [("4", "0"), ("2", "2"), ("0", "1"), (None, "1"), ("2", None), ("x", "0")])
def test_unknown_or_half_given_case_fails(monkeypatch, step, swap):
    for name, value in (("SIGNOFF_STEP_MV", step), ("SIGNOFF_SWAP", swap)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises((bench.BenchError, ValueError)):
        polarity.cases()


def test_one_case_takes_a_quarter_of_the_decisions():
    one, reads_one = polarity.plan(((2e-3, 1),))
    four, reads_four = polarity.plan()
    per_case = 1 + polarity.RELEASE + 3
    assert one.periods == polarity.SETTLE + per_case + 1
    assert four.periods == polarity.SETTLE + 4 * per_case + 1
    assert len(reads_one) == 1 and len(reads_four) == 4
    # the strobe read comes after IN has moved, in the right direction
    assert reads_one[0] == (2e-3, 1, polarity.SETTLE + 1 + polarity.RELEASE + 2)
    assert [read[:2] for read in reads_four] == list(polarity.CASES)
