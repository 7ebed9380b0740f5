"""Tests of tools/gates_to_spice.py on small gate netlists in tests/cases/gates."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gates"
sys.path.insert(0, str(ROOT / "tools"))

import gates_to_spice  # noqa: E402


@pytest.fixture(scope="module")
def kit_library():
    return gates_to_spice.read_library(gates_to_spice.default_library())


def test_small_netlist_matches_expected(kit_library):
    text = gates_to_spice.convert((CASES / "small.v").read_text(), kit_library, "small_gates")
    assert text == (CASES / "small.spice").read_text()


def test_pin_order_follows_library():
    library = gates_to_spice.read_library(CASES / "reordered_library.spice")
    text = gates_to_spice.convert((CASES / "small.v").read_text(), library, "small_gates")
    assert "X_1_ VSS VDD Q A n__0_ sg13g2_nand2_1" in text
    assert "Xu_flop_0 CLK n__0_ RST_N Q VDD VSS sg13g2_dfrbpq_1" in text


def test_constants_become_tie_cells(kit_library):
    text = gates_to_spice.convert((CASES / "small.v").read_text(), kit_library)
    assert "Xtie_lo Z VDD VSS sg13g2_tielo" in text
    assert "Xtie_hi tie_hi VDD VSS sg13g2_tiehi" in text
    assert "1'h" not in text


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "sg13g2_and2_7 is not in the library"),
    ("missing_pin.v", "pin D of u_flop[0] (sg13g2_dfrbpq_1) is not connected"),
    ("open_pin.v", "pin D of u_flop[0] is left open"),
    ("unknown_pin.v", "has no pin Z"),
    ("unparsed.v", "unparsed statement"),
    ("undeclared.v", "net _0_ is not declared"),
    ("truncated.v", "no complete module"),
])
def test_bad_netlist_fails(kit_library, case, message):
    with pytest.raises(gates_to_spice.NetlistError, match=message.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[")):
        gates_to_spice.convert((CASES / case).read_text(), kit_library)


def test_empty_input_fails(kit_library):
    with pytest.raises(gates_to_spice.NetlistError):
        gates_to_spice.convert("", kit_library)


def test_missing_files_fail(tmp_path):
    output = tmp_path / "out.spice"
    assert gates_to_spice.main([str(tmp_path / "absent.v"), "-o", str(output)]) != 0
    assert gates_to_spice.main([str(CASES / "small.v"), "-o", str(output), "--library", str(tmp_path / "absent.spice")]) != 0
    assert not output.exists()


def test_command_line_writes_output(tmp_path):
    output = tmp_path / "small.spice"
    assert gates_to_spice.main([str(CASES / "small.v"), "-o", str(output), "--name", "small_gates"]) == 0
    assert output.read_text() == (CASES / "small.spice").read_text()


def test_output_as_second_argument(tmp_path):
    output = tmp_path / "small.spice"
    assert gates_to_spice.main([str(CASES / "small.v"), str(output), "--name", "small_gates"]) == 0
    assert output.read_text() == (CASES / "small.spice").read_text()
