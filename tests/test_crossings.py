"""The crossing configuration's phase-margin row and the make target that runs it."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def crossing_rows():
    config = tomllib.loads((ROOT / "crossings" / "baril_crossings.toml").read_text())
    return {row["name"]: row for row in config.get("spec", [])}


def test_phase_margin_row_covers_every_end():
    row = crossing_rows()["phase_margin_extremes"]
    assert row["figure"] == "stability.pm_deg"
    assert row["min"] == 50
    assert "max" not in row
    assert sorted(row["corners"]) == ["fast", "slow", "typical"]
    assert sorted(row["at"]["vdd"]) == [1.08, 1.32]
    assert sorted(row["at"]["temp"]) == [-40, 125]


def test_make_target_runs_the_same_points_and_fails_on_a_miss():
    makefile = (ROOT / "Makefile").read_text()
    recipe = makefile.split("\nphase_margin_extremes:", 1)[1].split("\n\n", 1)[0]
    assert "crossings/baril_crossings.toml stability" in recipe
    assert "--corner typical,slow,fast" in recipe
    assert "--at vdd=1.08,1.32" in recipe and "--at temp=-40,125" in recipe
    assert 'grep -q "^row phase_margin_extremes, met"' in recipe
    assert "exit $$status" in recipe
