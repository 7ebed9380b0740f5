import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import model as bench
import trim_search

CASES = Path(__file__).parent / "cases" / "model"

SAMPLE_HEADER = """* typical sample 2
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=2 method=gear reltol=1e-4
.temp 25
.param vdd=1.2
"""


# known answer through the bench's tolerances

def test_picoamperes_through_a_resistor(tmp_path):
    # 3 mV across 1 GOhm is 3 pA, three times below ngspice's default abstol
    deck = "\n".join(["* known answer, 3 pA", "vsource a 0 3m", "rload a 0 1g", "cload a 0 10f",
                      f".options {bench.TOLERANCES}",
                      f".tran 10n {bench.SETTLE + bench.QUIET:.10g} 0 {bench.QUIET / 4:.10g}",
                      ".control", "set filetype=binary", "save i(vsource)", "run", "write known.raw", ".endc",
                      ".end"]) + "\n"
    (tmp_path / "known.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    vectors = measure.read_raw(tmp_path / "known.raw")
    current = -measure.average(vectors, "i(vsource)", bench.SETTLE, bench.SETTLE + bench.QUIET)
    assert current == pytest.approx(3e-12, rel=0.05)


# decks

def test_leakage_deck_holds_every_cell_at_the_code():
    deck = bench.leakage_deck(13, "header.spice", "cells.spice")
    assert "vvvss vvss 0 0.5200" in deck
    assert len(re.findall(r"(?m)^vcell\d+ vdd_cell\d+ 0 \{vdd\}$", deck)) == bench.SINGLE_CELLS
    assert len(re.findall(r"(?m)^xcell\d+ (vdd_cell\d+) \1 0 \1 vvss 0 baril_bitcell$", deck)) == bench.SINGLE_CELLS
    assert len(re.findall(r"(?m)^\.ic v\(xarray\.xc\d+_\d+\.", deck)) == 256
    # the array is in a checkerboard and half the single cells store each bit
    assert ".ic v(xarray.xc0_1.q)={vdd} v(xarray.xc0_1.qb)=0" in deck
    assert ".ic v(xarray.xc1_1.qb)={vdd} v(xarray.xc1_1.q)=0" in deck
    assert bench.TOLERANCES in deck and "rshunt" not in deck


def test_nominal_header_drops_mismatch_and_seed(tmp_path):
    (tmp_path / "header.spice").write_text(SAMPLE_HEADER)
    nominal, folder = bench.nominal_header(tmp_path / "header.spice", tmp_path)
    text = nominal.read_text()
    assert "mismatch" not in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in text and ".option seed=1 method=gear" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert folder != tmp_path


def codes_file(path, rows):
    path.write_text("corner,seed,code,netlist_sha256\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_die_code_needs_the_corners_row(tmp_path):
    (tmp_path / "header.spice").write_text(SAMPLE_HEADER)
    codes = codes_file(tmp_path / "codes.csv", [f"fast,nominal,13,{'a' * 64}"])
    with pytest.raises(trim_search.TrimError, match="no row for typical"):
        bench.die_code("typical", bench.nominal_header(tmp_path / "header.spice", tmp_path), codes)


def test_die_code_needs_the_same_netlist(tmp_path):
    (tmp_path / "header.spice").write_text(SAMPLE_HEADER)
    codes = codes_file(tmp_path / "codes.csv", [f"typical,nominal,13,{'a' * 64}"])
    with pytest.raises(trim_search.TrimError, match="another netlist"):
        bench.die_code("typical", bench.nominal_header(tmp_path / "header.spice", tmp_path), codes)


def test_die_code_reads_a_matching_row(tmp_path):
    (tmp_path / "header.spice").write_text(SAMPLE_HEADER)
    nominal = bench.nominal_header(tmp_path / "header.spice", tmp_path)
    digest = trim_search.fingerprint(bench.retention.retention_sources(*nominal))
    codes = codes_file(tmp_path / "codes.csv", [f"typical,nominal,11,{digest}", f"slow,nominal,reject,{digest}"])
    assert bench.die_code("typical", nominal, codes) == 11
    with pytest.raises(trim_search.TrimError, match="rejected"):
        bench.die_code("slow", nominal, codes)


# figures from waveforms

def flat(names_values, stop=None):
    stop = stop or bench.SETTLE + bench.QUIET
    time = np.linspace(0, stop, 201)
    return {"time": time, **{name: np.full_like(time, value) for name, value in names_values.items()}}


def test_leakage_figures_known_answer():
    currents = {f"i(vcell{index})": -(1 + index % 2) * 1e-12 for index in range(bench.SINGLE_CELLS)}
    cells, array = bench.leakage_figures(flat({**currents, "i(varray)": -400e-12}))
    assert cells[0] == pytest.approx(1e-12) and cells[1] == pytest.approx(2e-12)
    assert array == pytest.approx(400e-12)


def test_leakage_figures_need_every_cell():
    currents = {f"i(vcell{index})": -1e-12 for index in range(bench.SINGLE_CELLS - 1)}
    with pytest.raises(measure.MeasureError):
        bench.leakage_figures(flat({**currents, "i(varray)": -1e-10}))


def block_vectors(vvss):
    values = {"v(vvss)": vvss, "i(vvladder)": -0.4e-6, "i(xcore_xvreg:vddarray)": 0.3e-6,
              "i(xcore_xladder:vddarray)": 0.02e-6, "i(xcore_xfooter:vddarray)": 0.01e-6}
    values |= {f"i(xprecharge{bit}:vddarray)": 1e-9 for bit in range(16)}
    return flat(values, bench.CORE_SETTLE + bench.CORE_QUIET)


def test_blocks_figures_known_answer():
    found = bench.blocks_figures(block_vectors(0.525), 13)
    assert found["ladder"] == pytest.approx(0.4e-6)
    assert found["follower_bias"] == pytest.approx(0.3e-6)
    assert found["bitline_path"] == pytest.approx(16e-9)
    assert found["selector"] == pytest.approx(0.02e-6) and found["footer_driver"] == pytest.approx(0.01e-6)


@pytest.mark.parametrize("vvss", [0.50, 0.54, 0.74])
def test_blocks_figures_need_vvss_at_the_code(vvss):
    with pytest.raises(measure.MeasureError, match="VVSS"):
        bench.blocks_figures(block_vectors(vvss), 13)


def test_blocks_figures_need_every_probe():
    vectors = block_vectors(0.52)
    del vectors["i(xcore_xvreg:vddarray)"]
    with pytest.raises(measure.MeasureError):
        bench.blocks_figures(vectors, 13)


@pytest.mark.parametrize("log", ["", "onoise_total = nan\n", "onoise_total = 1e-3\nonoise_total = 2e-3\n",
                                 "onoise_total = -1e-3\n", "onoise_total = 1.3e-3V\n"])
def test_noise_figure_must_be_one_positive_value(log):
    with pytest.raises(measure.MeasureError):
        bench.noise_figure(log)


def test_noise_figure_reads_its_value():
    assert bench.noise_figure("Doing analysis\n onoise_total = 1.3521e-03\n") == pytest.approx(1.3521e-3)


def test_bitline_minimum_is_the_rows():
    assert bench.bitline_minimum() == pytest.approx(0.09)


def test_probes_follow_the_included_netlist():
    netlist = CASES / "ports.spice"
    assert bench.port_position(netlist, "baril_vreg", "VDDARRAY") == 5
    assert bench.port_position(netlist, "baril_footer", "vddarray") == 1
    deck = bench.blocks_deck(13, 1e-9, "header.spice", netlist)
    assert ".probe i(xcore_xfooter,1)" in deck and ".probe i(xcore_xladder,7)" in deck
    assert ".probe i(xcore_xvreg,5)" in deck and ".probe i(xprecharge15,4)" in deck
    assert "iarray 0 vvss dc 1.000000e-09" in deck


@pytest.mark.parametrize("cell, port", [("baril_sense_amp", "vdd"), ("baril_vreg", "vdda")])
def test_probe_needs_its_cell_and_port(cell, port):
    with pytest.raises(measure.MeasureError):
        bench.port_position(CASES / "ports.spice", cell, port)
