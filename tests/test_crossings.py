from pathlib import Path

import pytest

from ourazb import crossings, spice

CASES = Path(__file__).parent / "cases"
SLOW, FAST = crossings.CROSSINGS[0], crossings.CROSSINGS[1]


def test_header_names_the_crossing():
    text = crossings.header(SLOW)
    assert "cornerMOShv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text
    assert ".temp 0\n" in text and ".param vdd=3.6\n" in text and ".param vlogic=1.32\n" in text
    text = crossings.header(FAST)
    assert "mos_ff" in text and "res_bcs" in text and ".temp 85\n" in text and ".param vdd=3\n" in text


def test_includes_become_absolute():
    text = crossings.deck_text(CASES / "blocks" / "supply.sp", SLOW)
    assert text.startswith("supply level of the crossing\n.lib ")
    assert f".include {(CASES / 'supply_load.spice').resolve()}" in text


def test_shifter_crossing_runs_only_its_deck():
    jobs = crossings.runs([Path("a/clock_phases.sp"), Path("a/az_loop.sp")])
    names = [(Path(deck).stem, crossing.name) for deck, crossing in jobs]
    assert ("clock_phases", "shifter_low_logic") in names and ("az_loop", "shifter_low_logic") not in names
    assert ("az_loop", "fast_hot_low") in names


@pytest.mark.parametrize("log", ["nothing here\n", "supply = 3.3V?\n", "supply = nan\n"])
def test_bad_figures_fail(log):
    with pytest.raises(spice.SimulationError):
        crossings.figures(log)


def test_deck_at_two_crossings(tmp_path):
    deck = CASES / "blocks" / "supply.sp"
    slow = crossings.run_one(deck, SLOW, tmp_path, 60)
    fast = crossings.run_one(deck, FAST, tmp_path, 60)
    assert slow["supply"] == pytest.approx(3.6) and fast["supply"] == pytest.approx(3.0)
    # rppd's sheet resistance follows the passive corner: more current at bcs and 3.0 V than the ratio of supplies
    assert fast["current_ua"] / slow["current_ua"] > 3.0 / 3.6 * 1.02


def test_broken_deck_is_listed_as_failed(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("broken deck\nxr a 0 nosuchmodel\n.control\nop\n.endc\n.end\n")
    result = crossings.run_one(broken, SLOW, tmp_path, 60)
    assert isinstance(result, str) and result.startswith("failed")


def test_results_are_kept_for_the_table(tmp_path):
    deck = CASES / "blocks" / "supply.sp"
    crossings.run_one(deck, SLOW, tmp_path, 60)
    kept = crossings.kept_results(tmp_path, [deck])
    assert kept[(deck, SLOW)]["supply"] == pytest.approx(3.6)
    assert (deck, FAST) not in kept
