"""Checks of the GDS written by layout/baril_retention_core.py."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "baril_retention_core.py"


def load_script():
    spec = importlib.util.spec_from_file_location("baril_retention_core", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CORE = load_script()
CELLS = ["baril_footer", "baril_ladder", "baril_vreg"]


def schematic_ports(name):
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    CORE.main(["--out", str(folder)])
    return folder


@pytest.mark.parametrize("name", CELLS)
def test_one_top_cell_per_file(written, name):
    library = gdstk.read_gds(written / f"{name}.gds")
    assert [cell.name for cell in library.top_level()] == [name]


@pytest.mark.parametrize("name", CELLS)
def test_port_labels_in_schematic_order(written, name):
    cell = gdstk.read_gds(written / f"{name}.gds").top_level()[0]
    labels = [label for label in cell.labels if (label.layer, label.texttype) == CORE.METAL3_TEXT]
    assert [label.text for label in labels] == schematic_ports(name)

    # each label sits on a pin shape and on drawn Metal3
    pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == CORE.METAL3_PIN]
    metal = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == CORE.METAL3]
    for label in labels:
        assert any(polygon.contain(label.origin) for polygon in pins), label.text
        assert any(polygon.contain(label.origin) for polygon in metal), label.text


def test_ladder_has_fifteen_segments_and_two_dummies(written):
    cell = gdstk.read_gds(written / "baril_ladder.gds").top_level()[0]
    bodies = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == CORE.POLYRES]
    assert len(bodies) == 17
    (_, low), (_, high) = bodies[0].bounding_box()
    assert high - low == pytest.approx(30.6)


def test_one_cell_on_request(tmp_path):
    CORE.main(["baril_footer", "--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["baril_footer.gds"]


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        CORE.main(["baril_nokit", "--out", str(tmp_path)])
    assert not list(tmp_path.iterdir())


def test_net_with_one_terminal_fails():
    sheet = CORE.Sheet("lonely", ["A"])
    sheet.nmos_group([("A", "dangling", "A", 0.3, 0.13)])
    with pytest.raises(ValueError, match="dangling"):
        sheet.finish()


def schematic_mims(name, root=ROOT):
    sizes = []
    for line in (root / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[3] == "cap_cmim":
            size = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words[4:6])}
            sizes.append((size["w"], size["l"]))
    return sorted(sizes)


def test_follower_mims_as_in_netlist(written):
    cell = gdstk.read_gds(written / "baril_vreg.gds").top_level()[0]
    drawn = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == CORE.MIM:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            drawn.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert sorted(drawn) == schematic_mims("baril_vreg")
    assert len(drawn) == 3


def test_mim_reader_sees_each_size(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "lone.spice").write_text(".subckt lone A B\nXC1 A B cap_cmim w=8.8u l=9.2u\n"
                                                    "XC2 A B cap_cmim w=8.2u l=8.2u\n.ends lone\n")
    assert schematic_mims("lone", tmp_path) == [(8.2, 8.2), (8.8, 9.2)]
