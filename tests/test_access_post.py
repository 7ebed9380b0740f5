import re
import subprocess

import numpy as np
import pytest

import access
import access_post
from measure import MeasureError

VDD = 1.2
MACRO = """* small macro
.subckt baril_macro CLK Q0 VDD VDDARRAY VLADDER VSS
+ EXTRA
xcontrol CLK pcb VDD VSS baril_control
xsense0 bl0 blb0 pcb Q0 VDD VSS baril_sense_amp
xprecharge0 bl0 blb0 pcb VDDARRAY baril_precharge
xcore VLADDER EXTRA VDDARRAY VSS baril_retention_core
cwire_pcb pcb VSS 11f
.ends baril_macro
"""
NETS = ["clk", "q0", "vdd", "vddarray", "vladder", "0", "extra"]


def probe_vectors(draws_ua, supplies_ua, time=np.linspace(0, 10e-9, 101)):
    """Probe currents into each block (positive draws) and supply currents as ngspice writes them."""
    vectors = {"time": time}
    for name, value in draws_ua.items():
        vectors[name] = np.full_like(time, value * 1e-6)
    for name, value in supplies_ua.items():
        vectors[name] = np.full_like(time, -value * 1e-6)
    return vectors


GROUPS = {"i(xsense0:vdd)": 20.0, "i(xsense1:vdd)": 22.0, "i(xwrite0:vdd)": 7.0, "i(xdecoder:vdd)": 10.0,
          "i(xcontrol:vdd)": 40.0, "i(xclamp:vddarray)": 0.2, "i(xprecharge0:vddarray)": 30.0,
          "i(xarray:vddarray)": 1.0, "i(xcore:vddarray)": 3.5, "i(xcore:vladder)": 0.4}


def test_block_currents_add_up_by_group():
    found = access_post.block_currents(probe_vectors(GROUPS, {}), (0, 10e-9), sum(GROUPS.values()))
    assert found["i_sense_ua"] == pytest.approx(42.0)
    assert found["i_control_ua"] == pytest.approx(40.0)
    assert found["i_precharge_ua"] == pytest.approx(30.0)
    assert found["i_core_ua"] == pytest.approx(3.9)
    assert found["i_clamp_ua"] == pytest.approx(0.2)
    assert sum(found.values()) == pytest.approx(134.1)


def test_block_currents_read_branch_names_before_the_run():
    renamed = {name[2:-1] + "#branch": value for name, value in GROUPS.items()}
    found = access_post.block_currents(probe_vectors(renamed, {}), (0, 10e-9), 134.1)
    assert found["i_write_ua"] == pytest.approx(7.0)


@pytest.mark.parametrize("total", [134.1 + 1.0, -134.1, 134.1 / 2])
def test_block_currents_must_match_the_supplies(total):
    with pytest.raises(MeasureError):
        access_post.block_currents(probe_vectors(GROUPS, {}), (0, 10e-9), total)


def test_block_currents_need_every_group():
    partial = {name: value for name, value in GROUPS.items() if "decoder" not in name}
    with pytest.raises(MeasureError):
        access_post.block_currents(probe_vectors(partial, {}), (0, 10e-9), sum(partial.values()))


def test_block_currents_refuse_a_stray_probe():
    stray = dict(GROUPS, **{"i(xmystery:vdd)": 1.0})
    with pytest.raises(MeasureError):
        access_post.block_currents(probe_vectors(stray, {}), (0, 10e-9), sum(stray.values()))


def test_figures_read_the_top_level_sense_enable():
    time = np.linspace(0, 10e-9, 1001)
    sae = np.where(time > 3e-9, VDD, 0.0)
    vectors = {"time": time, "v(clk)": np.zeros_like(time), "v(sae)": sae,
               "i(vvdd)": np.full_like(time, -50e-6), "i(vvddarray)": np.full_like(time, -20e-6),
               "i(vvladder)": np.full_like(time, -0.4e-6)}
    for bit in range(16):
        vectors[f"v(q{bit})"] = np.zeros_like(time)
        vectors[f"v(bl{bit})"] = np.full_like(time, VDD)
        vectors[f"v(blb{bit})"] = np.full_like(time, VDD - (0.12 if bit == 7 else 0.3))
    reads = [(1e-9, 9e-9, 0, 0)]
    found = access_post.figures(vectors, reads, VDD, (0, 10e-9), macro="")
    assert found["bl_diff_mv"] == pytest.approx(120, abs=0.01)
    assert found["i_active_ua"] == pytest.approx(70.4)
    assert np.isnan(access_post.figures(vectors, reads, VDD, (0, 10e-9))["bl_diff_mv"])


def test_macro_body_renames_ports_and_finds_supply_pins():
    lines, pins = access.macro_body(MACRO, NETS)
    assert lines[0] == "xcontrol clk pcb vdd 0 baril_control"
    assert "xcore vladder extra vddarray 0 baril_retention_core" in lines
    assert "cwire_pcb pcb 0 11f" in lines
    assert pins == [("xcontrol", 3, "vdd"), ("xsense0", 5, "vdd"), ("xprecharge0", 4, "vddarray"),
                    ("xcore", 1, "vladder"), ("xcore", 3, "vddarray")]


@pytest.mark.parametrize("damage", ["no macro", "short port list"])
def test_macro_body_fails_on_a_bad_macro(damage):
    text = MACRO.replace("baril_macro", "other_macro") if damage == "no macro" else MACRO.replace("\n+ EXTRA", "")
    with pytest.raises(MeasureError):
        access.macro_body(text, NETS)


def test_deck_probes_every_supply_pin_of_the_macro():
    text = access.deck("header.spice", "cells.spice", (access.ROOT / "spice" / "baril_macro.spice").read_text())
    probes = [line for line in text.splitlines() if line.startswith(".probe")]
    # control, decoder, word-line clamps, array, 16 columns of three blocks, and the core on VLADDER and VDDARRAY
    assert len(probes) == 4 + 16 * 3 + 2
    assert ".probe i(xsense15,5)" in probes
    assert "xcontrol:vdd#branch" in text


def test_deck_loads_each_q_with_a_cell_input_and_its_wire():
    lines = access.deck("header.spice", "cells.spice",
                        (access.ROOT / "spice" / "baril_macro.spice").read_text()).splitlines()
    for bit in range(16):
        assert f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1" in lines
        assert f"cwire{bit} q{bit} 0 10f" in lines
    assert len([line for line in lines if re.match(r"c\S* q\d+ ", line)]) == 16


def test_stall_time_reads_the_first_stall():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.392e-09, timestep = 2.5e-22: trouble with node \"clk\"\n"
           "doAnalyses: TRAN:  Timestep too small; time = 6.2e-09, timestep = 2.5e-22\n")
    assert access.stall_time(log) == pytest.approx(1.392e-9)
    assert access.stall_time("No. of Data Rows : 1561\n") is None


class FakeNgspice:
    """Stands in for subprocess.run: each call returns the next log, with exit code 1 for a stall."""

    def __init__(self, logs):
        self.logs, self.ramps = list(logs), []

    def __call__(self, command, cwd, **options):
        self.ramps.append(re.search(r"pwl\(0 0 (\S+) \{vdd\}\)", (cwd / "access.sp").read_text())[1])
        log = self.logs.pop(0)
        return subprocess.CompletedProcess(command, 1 if "too small" in log or "Error" in log else 0, log, "")


STALL = "doAnalyses: TRAN:  Timestep too small; time = {:g}, timestep = 2.5e-22\n"


def make_deck(ramp):
    return f"vvdd vdd 0 pwl(0 0 {ramp} {{vdd}})\n"


def test_simulate_retries_a_start_up_stall(tmp_path, monkeypatch):
    fake = FakeNgspice([STALL.format(1.4e-9), "No. of Data Rows : 100\n"])
    monkeypatch.setattr(access.subprocess, "run", fake)
    assert access.simulate(tmp_path, make_deck) == "3n"
    assert fake.ramps == ["2n", "3n"]
    assert "supply ramp 2n" in (tmp_path / "access.log").read_text()


def test_simulate_retries_a_late_stall(tmp_path, monkeypatch):
    fake = FakeNgspice([STALL.format(356e-9), "No. of Data Rows : 100\n"])
    monkeypatch.setattr(access.subprocess, "run", fake)
    assert access.simulate(tmp_path, make_deck) == "3n"
    assert fake.ramps == ["2n", "3n"]


@pytest.mark.parametrize("logs, tries", [([STALL.format(1.4e-9), STALL.format(120e-9), STALL.format(6e-9),
                                            STALL.format(2e-9), STALL.format(0.5e-9)], 5),
                                          (["Error: no such vector\n"], 1)])
def test_simulate_fails_on_stalls_with_every_ramp_or_any_other_error(tmp_path, monkeypatch, logs, tries):
    fake = FakeNgspice(logs)
    monkeypatch.setattr(access.subprocess, "run", fake)
    with pytest.raises(MeasureError):
        access.simulate(tmp_path, make_deck)
    assert len(fake.ramps) == tries
