import numpy as np
import pytest

import measure
import retention_sweep
import retention_table
from retention_table import TableError

START, STOP = retention_sweep.WINDOW


def vectors(**currents):
    """A run whose currents step to the given values inside the window and are zero before it."""
    time = np.linspace(START - 2e-6, STOP, 401)
    inside = time >= START
    found = {"time": time}
    for name, value in currents.items():
        found[name] = np.where(inside, value, 0.0)
    return found


BRANCH_NAMES = {"xarray:vddarray#branch": 1.0e-6, "xprecharge3:vddarray#branch": 0.02e-6,
                "xprecharge7:vddarray#branch": 0.03e-6, "xretention_xvreg:vddarray#branch": 0.6e-6,
                "xretention_xladder:vddarray#branch": 0.01e-6, "xretention_xfooter:vvss#branch": 0.09e-6}


def test_currents_known_answer():
    found = retention_sweep.currents(vectors(**{"i(vvddarray)": -2.0e-6, "i(vvladder)": -0.5e-6,
                                                 "i(vvdd)": -3.0e-6}, **BRANCH_NAMES))
    assert found["i_retention_ua"] == pytest.approx(2.5, rel=1e-3)
    assert found["i_ladder_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["i_vdd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found["i_array_ua"] == pytest.approx(1.0, rel=1e-3)
    assert found["i_bitline_ua"] == pytest.approx(0.05, rel=1e-3)
    assert found["i_regulator_ua"] == pytest.approx(0.6, rel=1e-3)
    assert found["i_footer_ua"] == pytest.approx(0.09, rel=1e-3)


def test_currents_missing_probe_fails():
    names = dict(BRANCH_NAMES)
    del names["xretention_xfooter:vvss#branch"]
    with pytest.raises(measure.MeasureError):
        retention_sweep.currents(vectors(**{"i(vvddarray)": -2e-6, "i(vvladder)": -0.5e-6, "i(vvdd)": 0.0}, **names))


def test_probes_integrate_with_gear():
    deck = "* deck\n.options reltol=1e-3 method=trap\nsave v(vvss)\n.end\n"
    nets = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(16)]
            + [f"q{bit}" for bit in range(16)]
            + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
    text = retention_sweep.with_probes(deck, nets)
    assert "method=gear" in text and "method=trap" not in text
    with pytest.raises(measure.MeasureError):
        retention_sweep.with_probes(deck.replace(" method=trap", ""), nets)


def test_probes_need_one_save_line():
    with pytest.raises(measure.MeasureError):
        retention_sweep.with_probes("* deck\n.options reltol=1e-3\n.end\n", ["0"] * 47)


def log_text(code, current, skip=None):
    values = {name: 0.1 for name in retention_table.COLUMNS}
    values.update(code=code, i_retention_ua=current, errors=0)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name != skip)


def table(currents):
    return {code: {"i_retention_ua": value} for code, value in currents.items()}


def test_figures_parse_and_refuse():
    assert retention_table.figures(log_text(4, 2.5), "log")["i_retention_ua"] == 2.5
    with pytest.raises(TableError):
        retention_table.figures(log_text(4, 2.5, skip="i_footer_ua"), "log")
    with pytest.raises(TableError):
        retention_table.figures(log_text(4, 2.5).replace("i_retention_ua = 2.5", "i_retention_ua = nan%"), "log")
    with pytest.raises(TableError):
        retention_table.figures(log_text(4, 2.5) + "code = 5\n", "log")


def test_collect_sorts_and_needs_every_code(tmp_path):
    for code in reversed(range(16)):
        folder = tmp_path / f"run_{15 - code}"
        folder.mkdir()
        (folder / "command.log").write_text(log_text(code, 5.0 - 0.2 * code))
    rows = retention_table.collect(tmp_path)
    assert [row[0] for row in rows] == list(range(16))
    assert rows[3][1] == pytest.approx(4.4)
    (tmp_path / "run_0" / "command.log").unlink()
    with pytest.raises(TableError):
        retention_table.collect(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_c_min_known_answers(order):
    falling = {code: 4.9 - 0.25 * code for code in range(16)[::order]}  # meets 3 uA from code 8
    assert retention_table.c_min(table(falling)) == 8
    # a code that meets the limit below a higher one that misses does not count
    bumpy = dict(falling)
    bumpy[2] = 2.0
    assert retention_table.c_min(table(bumpy)) == 8
    assert retention_table.c_min(table({code: 3.5 for code in range(16)[::order]})) is None
    assert retention_table.c_min(table({code: 1.0 for code in range(16)[::order]})) == 0


def test_read_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(TableError):
        retention_table.read(tmp_path / "none.csv")
    rows = [[code, 3.0 - 0.1 * code] + [0.1] * 8 + [0] for code in range(16)]
    path = tmp_path / "table.csv"
    retention_table.write(path, "fast", rows, "a test", [])
    assert retention_table.read(path)[15]["i_retention_ua"] == pytest.approx(1.5)
    path.write_text(path.read_text().replace("\n15,1.5,", "\n15,x1.5,"))
    with pytest.raises(TableError):
        retention_table.read(path)
    retention_table.write(path, "fast", rows[:-1], "a test", [])
    with pytest.raises(TableError):
        retention_table.read(path)


def test_header_names_the_extracted_cells(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "baril_vreg"\nlayout = "a.gds"\n\n[[cell]]\nname = "baril_ladder"\n')
    assert retention_table.drawn_cells(config) == ["baril_vreg"]
    rows = [[code, 1.0] + [0.1] * 8 + [0] for code in range(16)]
    path = tmp_path / "table.csv"
    retention_table.write(path, "fast", rows, "a test", ["baril_vreg"])
    assert "baril_vreg extracted, the other cells schematic" in path.read_text().splitlines()[0]
    retention_table.write(path, "fast", rows, "a test", [])
    assert ", schematic, " in path.read_text().splitlines()[0]
    with pytest.raises(FileNotFoundError):
        retention_table.drawn_cells(tmp_path / "none.toml")


def test_window_lies_where_vdd_is_off():
    timing = retention_sweep.TIMING
    assert timing.vdd_fall is not None
    assert START >= timing.vdd_fall + retention_sweep.retention.VDD_EDGE
    assert STOP == pytest.approx(timing.vdd_return)
    assert STOP - START == pytest.approx(1e-6)
