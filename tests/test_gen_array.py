"""Checks of the array netlist written by tools/gen_array.py."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "gen_array.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_array", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GEN = load_generator()
NETLIST = GEN.array_netlist()
LINES = [line for line in NETLIST.splitlines() if line and not line.startswith("*")]


def instances():
    return [line.split() for line in LINES if line[0] in "Xx"]


def test_committed_netlist_is_current():
    assert GEN.ARRAY_PATH.read_text() == NETLIST
    assert GEN.CHECKERBOARD_PATH.read_text() == GEN.checkerboard()
    assert GEN.CHECKERBOARD_OP_PATH.read_text() == GEN.checkerboard_op()


def test_operating_point_nodesets_follow_the_pattern():
    text = GEN.checkerboard_op()
    assert ".nodeset v(xarray.xc0_0.q)={ns_low} v(xarray.xc0_0.qb)={ns_high}" in text
    assert ".nodeset v(xarray.xc0_1.q)={ns_high} v(xarray.xc0_1.qb)={ns_low}" in text
    assert ".ic v(xarray.xc0_0.qb)={vdd}" in text
    assert ".ic v(xarray.xc15_14.q)={vdd}" in text
    lines = text.splitlines()
    assert sum(line.startswith(".nodeset ") for line in lines) == 256
    assert sum(line.startswith(".ic ") for line in lines) == 256
    rows = [line for line in lines if line.startswith("bsplit_row")]
    assert len(rows) == 16
    assert all(row.count("abs(") == 16 for row in rows)
    assert "xarray.xc3_15.qb" in rows[3] and "xarray.xc4_0.q)" not in rows[3]
    total = next(line for line in lines if line.startswith("bsplit "))
    assert all(f"v(split_row{r})" in total for r in range(16))


def test_smallest_pairs_every_term_once():
    assert GEN.smallest(["a"]) == "a"
    assert GEN.smallest(["a", "b", "c"]) == "min(min(a,b),c)"
    tree = GEN.smallest([f"t{k}" for k in range(16)])
    assert tree.count("min(") == 15
    assert all(f"t{k}," in tree or f"t{k})" in tree for k in range(16))


def test_first_line_names_generator():
    assert "tools/gen_array.py" in NETLIST.splitlines()[0]


def test_cell_count():
    cells = [words for words in instances() if words[-1] == "baril_bitcell"]
    assert len(cells) == 256
    assert len({words[0] for words in cells}) == 256


def test_cell_connections():
    for words in instances():
        row, column = map(int, re.fullmatch(r"XC(\d+)_(\d+)", words[0]).groups())
        assert words[1:7] == [f"BL{column}", f"BLB{column}", f"WL{row}", "VDDARRAY", "VVSS", "VSS"]


def test_every_net_present():
    header = NETLIST[NETLIST.index(".subckt") : NETLIST.index("* cells")]
    ports = header.replace("+", " ").split()[2:]
    expected = [f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)]
    expected += [f"WL{r}" for r in range(16)] + ["VDDARRAY", "VVSS", "VSS"]
    assert ports == expected
    used = {net for words in instances() for net in words[1:-1]}
    assert set(expected) <= used


def test_no_multiplier_on_own_subcircuits():
    for words in instances():
        assert words[-1].startswith("baril_")
        assert not any(w.lower().startswith("m=") for w in words)


def test_wire_loads_present():
    capacitors = {words[0]: words for words in (line.split() for line in LINES) if words[0][0] in "Cc"}
    names = [f"CBL{c}" for c in range(16)] + [f"CBLB{c}" for c in range(16)]
    names += [f"CWL{r}" for r in range(16)] + [f"CVVSS{r}" for r in range(16)] + ["CVVSS_SPINE"]
    for name in names:
        assert name in capacitors
        assert capacitors[name][2] == "VSS"
        assert float(capacitors[name][3].rstrip("f")) > 0
    assert capacitors["CBL3"][1] == "BL3"
    assert capacitors["CWL7"][1] == "WL7"
