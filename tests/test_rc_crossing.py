from pathlib import Path

import pytest

import rc_crossing
from rc_crossing import CrossingError

CASES = Path(__file__).parent / "cases" / "rc_crossing"


@pytest.mark.parametrize("corner", ["fast", "slow"])
def test_header_swaps_to_the_opposite_corner(corner):
    deck = (CASES / f"{corner}_header.sp").read_text()
    section = rc_crossing.CORNERS[corner][2]
    swapped = rc_crossing.swap_sections(deck, section)
    assert swapped == (CASES / f"{corner}_header_swapped.sp").read_text()


def test_only_the_res_and_cap_lines_change():
    deck = (CASES / "fast_header.sp").read_text()
    before, after = deck.split("\n"), rc_crossing.swap_sections(deck, "wcs").split("\n")
    changed = [line for line, old in zip(after, before) if line != old]
    assert len(before) == len(after)
    assert [line.split()[-1] for line in changed] == ["res_wcs", "cap_wcs"]


def test_mismatch_sections_keep_their_suffix():
    deck = ".lib /kit/cornerRES.lib res_bcs_mismatch\n.lib /kit/cornerCAP.lib cap_bcs_mismatch\n"
    assert rc_crossing.swap_sections(deck, "wcs") == (
        ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n")


@pytest.mark.parametrize("name", ["no_cap_section", "no_res_cap_section"])
def test_header_without_res_or_cap_fails(name):
    with pytest.raises(CrossingError):
        rc_crossing.swap_sections((CASES / f"{name}.sp").read_text(), "wcs")


def test_a_section_loaded_twice_fails():
    deck = (CASES / "fast_header.sp").read_text()
    line = next(line for line in deck.split("\n") if "cornerRES" in line)
    with pytest.raises(CrossingError):
        rc_crossing.swap_sections(deck + line + "\n", "wcs")


def test_unknown_section_fails():
    with pytest.raises(CrossingError):
        rc_crossing.swap_sections((CASES / "fast_header.sp").read_text(), "nokit")


def test_figures_and_limits():
    log = "code 15: VVSS error -1.3 mV\nvvss_error_mv = 16.5\nladder_ua = 0.675115\ncore_ua = 0.61\n"
    found = rc_crossing.figures(log, "regulator")
    assert found == {"vvss_error_mv": 16.5, "ladder_ua": 0.675115}
    lines = rc_crossing.verdicts(found, "regulator")
    assert lines[0][1] is True and "missed" in lines[0][0]
    assert lines[1][1] is False and "not judged" in lines[1][0]
    lines = rc_crossing.verdicts({"settle_us": 4.9, "overshoot_mv": 40.5}, "startup")
    assert [missed for _, missed in lines] == [False, True]


@pytest.mark.parametrize("log", [
    "settle_us = 3.4\n",
    "settle_us = 3.4\novershoot_mv = 25\nsettle_us = 3.5\n",
    "settle_us = 3.4\novershoot_mv = garbled\n",
    "a start-up measure missed its event\nsettle_us = 1000\novershoot_mv = 1000\n",
    "Error: no such vector v(vvss)\nsettle_us = 3.4\novershoot_mv = 25\n",
    "meas tran t_last when band=0.015 cross=last failed!\nsettle_us = 3.4\novershoot_mv = 25\n",
    "",
])
def test_bad_logs_fail(log):
    with pytest.raises(CrossingError):
        rc_crossing.figures(log, "startup")
