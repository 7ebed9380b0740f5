import numpy as np
import pytest

import measure
import retention
import stimulus
import trim_run
import trim_search

VDD = 1.2


def test_macro_body_wires_the_bench_nets():
    nets = [f"n{index}" for index in range(len(retention.stimulus.INPUTS) + 100)]
    ports = retention.ROOT.joinpath("spice/baril_macro.spice").read_text().split(".subckt baril_macro", 1)[1]
    count = len(ports.split("\n", 1)[0].split())
    lines = retention.macro_body(nets[:count])
    core = next(line for line in lines if line.startswith("xcore "))
    # VLADDER, TRIM0-3, REG_EN, FOOT_EN, vvss, VDDARRAY, VSS in the macro's own order
    assert core.split()[1] == nets[count - 2] and core.split()[-2] == nets[count - 1]
    with pytest.raises(measure.MeasureError):
        retention.macro_body(nets[:count - 1])


def synthetic(program, vvss=0.52, array=-1e-6, ladder=-0.4e-6, wrong_bit=None):
    """Waveforms that read back exactly what was written, with flat currents in the holds."""
    end = program.edges[-1] + stimulus.PERIOD
    time = np.linspace(0, end, 400001)
    vectors = {"time": time}
    holds = program.marks["holds"]
    in_hold = np.zeros_like(time, dtype=bool)
    for start, stop in holds:
        in_hold |= (time >= start) & (time <= stop)
    vectors["v(foot_en)"] = np.where(in_hold, 0.0, VDD)
    vectors["v(reg_en)"] = np.where(in_hold, VDD, 0.0)
    vectors["v(retained)"] = np.where(in_hold, VDD, 0.0)
    vectors["v(vvss)"] = np.where(in_hold, vvss, 0.0)
    vectors["i(vvddarray)"] = np.where(in_hold, array, -50e-6)
    vectors["i(vvladder)"] = np.full_like(time, ladder)
    vectors["i(vvdd)"] = np.full_like(time, -0.1e-6)
    vectors["xarray:vddarray#branch"] = np.where(in_hold, -array * 0.7, 0)
    vectors["xcore:vddarray#branch"] = np.where(in_hold, -array * 0.2, 0)
    for bit in range(16):
        vectors[f"xprecharge{bit}:vddarray#branch"] = np.where(in_hold, -array * 0.1 / 16, 0)
    for bit in range(16):
        level = np.zeros_like(time)
        for index, _, data in program.reads:
            after = (time >= program.edges[index] + 2e-9)
            value = (data >> bit) & 1
            if bit == wrong_bit:
                value ^= 1
            level = np.where(after, VDD * value, level)
        vectors[f"v(q{bit})"] = level
    return vectors


@pytest.fixture(scope="module")
def program():
    return stimulus.retention_program(retention.HOLD)


def test_figures_of_a_clean_hold(program):
    found = retention.figures(synthetic(program), program, VDD)
    assert found["errors"] == 0
    assert found["i_retention_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["i_array_ua"] == pytest.approx(0.7, rel=1e-3)
    assert found["i_bitline_ua"] == pytest.approx(0.1, rel=1e-3)
    assert found["i_ladder_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["vvss_mv"] == pytest.approx(520, rel=1e-3)


def test_a_wrong_bit_counts_every_read(program):
    found = retention.figures(synthetic(program, wrong_bit=7), program, VDD)
    assert found["errors"] == len(program.reads)


def test_a_hold_without_retention_fails(program):
    vectors = synthetic(program)
    vectors["v(foot_en)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(measure.MeasureError):
        retention.figures(vectors, program, VDD)


def test_program_holds_the_checkerboard_and_its_inverse(program):
    datas = [data for _, _, data in program.reads]
    assert datas[:16] == [stimulus.checkerboard(word) for word in range(16)]
    assert datas[16:] == [stimulus.checkerboard(word, inverse=True) for word in range(16)]
    assert all(stop - start == pytest.approx(retention.HOLD) for start, stop in program.marks["holds"])


DIGEST = "cd" * 32


def point(folder, name, code, errors, digest=DIGEST, seed="nominal"):
    path = folder / name
    path.mkdir()
    (path / "trim_point.csv").write_text(f"corner,seed,code,errors,netlist_sha256\ntypical,{seed},{code},{errors},{digest}\n")


def test_trim_run_records_first_failure_minus_three(tmp_path):
    for code in range(16):
        point(tmp_path, f"p{code}", code, 5 if code in (9, 12) else 0)
    codes = tmp_path / "codes.csv"
    trim_run.record(trim_run.collect(tmp_path), codes, tmp_path / "tables")
    assert trim_search.code_for(codes, "typical", None) == (6, DIGEST)


def test_trim_run_refuses_mixed_netlists(tmp_path):
    point(tmp_path, "a", 0, 0)
    point(tmp_path, "b", 1, 3, digest="ef" * 32)
    with pytest.raises(trim_search.TrimError):
        trim_run.record(trim_run.collect(tmp_path), tmp_path / "codes.csv", tmp_path / "tables")


def test_trim_run_refuses_a_repeated_code(tmp_path):
    point(tmp_path, "a", 4, 0)
    point(tmp_path, "b", 4, 0)
    with pytest.raises(trim_search.TrimError):
        trim_run.collect(tmp_path)
