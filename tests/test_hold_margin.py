import numpy as np
import pytest

import hold_margin

SWEEP = np.linspace(0, 1, 20001)


def inverter(threshold, low=0.0):
    """A sharp inverter from 1 V down to low, switching at threshold."""
    return low + (1 - low) / (1 + np.exp(np.clip((SWEEP - threshold) / 3e-4, -500, 500)))


@pytest.mark.parametrize("first, second, expected", [
    (0.5, 0.5, 0.5),
    (0.4, 0.6, 0.4),
    (0.6, 0.4, 0.4),
    (0.3, 0.5, 0.3),
    (0.5, 0.3, 0.3),
])
def test_known_butterflies(first, second, expected):
    assert hold_margin.margin(SWEEP, inverter(first), inverter(second)) == pytest.approx(expected, abs=5e-3)


def test_a_lifted_low_rail_shrinks_the_margin():
    assert hold_margin.margin(SWEEP, inverter(0.6, 0.4), inverter(0.6, 0.4)) == pytest.approx(0.2, abs=5e-3)


def test_a_cell_with_one_state_has_no_margin():
    assert hold_margin.margin(SWEEP, inverter(0.5), np.full_like(SWEEP, 0.9) - 1e-4 * SWEEP) <= 0


def test_a_sweep_that_goes_back_fails():
    with pytest.raises(hold_margin.MarginError):
        hold_margin.margin(SWEEP[::-1], inverter(0.5), inverter(0.5))


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(hold_margin.MarginError):
        hold_margin.read_curves(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n0.1 oops 0.1 1\n")
    with pytest.raises(hold_margin.MarginError):
        hold_margin.read_curves(garbled)
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("".join(f"{x} 1 {x + 0.01} 0\n" for x in np.linspace(0, 1, 20)))
    with pytest.raises(hold_margin.MarginError):
        hold_margin.read_curves(skewed)


def test_half_cells_break_the_loop():
    lines = [line.split() for line in hold_margin.half_cells()]
    gates = {words[0]: words[2] for words in lines}
    drains = {words[0]: words[1] for words in lines}
    inverters = [name for name, gate in gates.items() if gate == "vin"]
    assert sorted(drains[name] for name in inverters) == ["q", "q", "qb", "qb"]
    access = [words for words in lines if words[0] not in inverters]
    assert all(words[1] == "vddarray" and words[2] == "0" for words in access)
    assert all(words[3] == "vvss" for words in lines if "nmos" in words[5] and words[0] in inverters)


def test_committed_table_is_complete():
    import csv

    with open(hold_margin.OUT, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    keys = {(row["seed"], int(row["temp_c"]), int(row["code"])) for row in rows}
    seeds = {"nominal" if seed is None else str(seed) for seed in hold_margin.SEEDS}
    assert keys == {(seed, temp, code) for seed in seeds for temp in hold_margin.TEMPS for code in hold_margin.CODES}
    assert len(rows) == len(keys)
