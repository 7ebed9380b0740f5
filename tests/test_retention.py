import re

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
    assert not any(line.split()[-1] == "baril_retention_core" for line in lines)
    # the core is opened one level: FOOT_EN, REG_EN, VDDARRAY, VLADDER and VSS from the macro's own port order
    ladder = next(line.split() for line in lines if line.endswith(" baril_ladder"))
    follower = next(line.split() for line in lines if line.endswith(" baril_vreg"))
    footer = next(line.split() for line in lines if line.endswith(" baril_footer"))
    assert ladder[1] == nets[count - 2] and ladder[6] == nets[count - 10] and ladder[7] == "xcore_vref_tap"
    assert follower[0] == "xcore_XVREG" and follower[4] == nets[count - 9] and follower[1] == "xcore_vref"
    assert footer[1:5] == ["vvss", nets[count - 10], nets[count - 3], nets[count - 1]]
    with pytest.raises(measure.MeasureError):
        retention.macro_body(nets[:count - 1])


def synthetic(program, vvss=0.52, array=-1e-6, ladder=-0.4e-6, wrong_bit=None):
    """Waveforms that read back exactly what was written, with flat currents in the holds."""
    end = program.edges[-1] + stimulus.PERIOD
    time = np.linspace(0, end, 400001)
    vectors = {"time": time}
    holds = program.marks["holds"]
    in_hold = np.zeros_like(time, dtype=bool)
    regulating = np.zeros_like(time, dtype=bool)
    held = np.zeros_like(time, dtype=bool)
    for start, stop in holds:
        wake = stop + stimulus.VDD_RETURN + stimulus.FIRST_EDGE
        in_hold |= (time >= start) & (time <= wake)
        # the rail is still held at the wake edge
        held |= (time >= start) & (time <= wake + 2e-9)
        regulating |= (time >= start - (stimulus.BIAS_CYCLES + 1) * stimulus.PERIOD) & (time <= wake)
    vectors["v(foot_en)"] = np.where(in_hold, 0.0, VDD)
    vectors["v(reg_en)"] = np.where(regulating, VDD, 0.0)
    vectors["v(retained)"] = np.where(in_hold, VDD, 0.0)
    vectors["v(vvss)"] = np.where(held, vvss, 0.0)
    vectors["i(vvddarray)"] = np.where(in_hold, array, -50e-6)
    vectors["i(vvladder)"] = np.full_like(time, ladder)
    vectors["i(vvdd)"] = np.full_like(time, -0.1e-6)
    # ngspice writes a probe as i(INSTANCE:PORT) in a raw file; the other spelling is kept for its own saves
    vectors["i(xarray:vddarray)"] = np.where(in_hold, -array * 0.6, 0)
    vectors["xcore_xvreg:vddarray#branch"] = np.where(in_hold, -array * 0.2, 0)
    vectors["xcore_xladder:vddarray#branch"] = np.where(in_hold, -array * 0.05, 0)
    vectors["xcore_xfooter:vvss#branch"] = np.where(in_hold, -array * 0.3, 0)
    for bit in range(16):
        vectors[f"i(xprecharge{bit}:vddarray)"] = np.where(in_hold, -array * 0.1 / 16, 0)
    for word in range(16):
        vectors[f"v(wl{word})"] = np.zeros_like(time)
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
    found = retention.figures(synthetic(program), program, VDD, 13)
    assert found["errors"] == 0
    assert found["i_retention_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["i_array_ua"] == pytest.approx(0.6, rel=1e-3)
    assert found["i_bitline_ua"] == pytest.approx(0.1, rel=1e-3)
    assert found["i_regulator_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["i_selector_ua"] == pytest.approx(0.05, rel=1e-3)
    assert found["i_footer_ua"] == pytest.approx(0.3, rel=1e-3)
    assert found["i_ladder_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["vvss_mv"] == pytest.approx(520, rel=1e-3)
    assert found["vvss_error_mv"] == pytest.approx(0, abs=1e-6)


def with_standby(program, vddarray=-2e-6, vdd=-3e-6):
    """synthetic() with other supply and branch currents in the standby spans."""
    vectors = synthetic(program)
    time = vectors["time"]
    idle = np.zeros_like(time, dtype=bool)
    for start, stop in program.marks["standby"]:
        idle |= (time >= start) & (time <= stop)
    vectors["i(vvddarray)"] = np.where(idle, vddarray, vectors["i(vvddarray)"])
    vectors["i(vvdd)"] = np.where(idle, vdd, vectors["i(vvdd)"])
    vectors["i(xarray:vddarray)"] = np.where(idle, -vddarray * 0.7, vectors["i(xarray:vddarray)"])
    vectors["xcore_xfooter:vvss#branch"] = np.where(idle, -vddarray * 0.7, vectors["xcore_xfooter:vvss#branch"])
    return vectors


@pytest.fixture(scope="module")
def placed():
    return stimulus.placed_program(retention.HOLD, False, retention.STANDBY)


def test_standby_is_measured_beside_retention(placed):
    found = retention.figures(with_standby(placed), placed, VDD, 13)
    assert found["errors"] == 0
    assert found["i_retention_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["i_every_supply_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["i_standby_ua"] == pytest.approx(5.4, rel=1e-3)
    assert found["i_standby_vdd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found["i_standby_array_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["i_standby_footer_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["i_standby_ladder_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["standby_ratio"] == pytest.approx(1.5 / 5.4, rel=1e-3)
    assert "i_standby_retention_ua" not in found


@pytest.mark.parametrize("vddarray, vdd", [(-2e-6, -3e-6), (-3e-6, -2e-6)])
def test_standby_ratio_takes_every_supply_in_either_order(placed, vddarray, vdd):
    found = retention.figures(with_standby(placed, vddarray, vdd), placed, VDD, 13)
    assert found["standby_ratio"] == pytest.approx(1.5 / 5.4, rel=1e-3)


def test_a_supply_that_takes_current_back_counts_as_zero(placed):
    vectors = with_standby(placed)
    vectors["i(vvdd)"] = np.where(vectors["i(vvdd)"] == -0.1e-6, 0.17e-6, vectors["i(vvdd)"])
    found = retention.figures(vectors, placed, VDD, 13)
    assert found["i_vdd_ua"] == pytest.approx(-0.17, rel=1e-3)
    assert found["i_every_supply_ua"] == pytest.approx(1.4, rel=1e-3)
    assert found["standby_ratio"] == pytest.approx(1.4 / 5.4, rel=1e-3)


def test_a_standby_without_the_footer_fails(placed):
    vectors = with_standby(placed)
    start, stop = placed.marks["standby"][0]
    time = vectors["time"]
    vectors["v(foot_en)"] = np.where((time >= start) & (time <= stop), 0.0, vectors["v(foot_en)"])
    with pytest.raises(measure.MeasureError):
        retention.figures(vectors, placed, VDD, 13)


def test_placed_program_stands_by_before_entry(placed):
    (start, stop), = placed.marks["standby"]
    assert stop - start == pytest.approx(retention.STANDBY)
    assert stop < placed.marks["holds"][0][0]
    assert "standby" not in stimulus.placed_program(retention.HOLD, False).marks


def test_a_wrong_bit_counts_every_read(program):
    found = retention.figures(synthetic(program, wrong_bit=7), program, VDD, 13)
    assert found["errors"] == len(program.reads)


def test_a_hold_without_retention_fails(program):
    vectors = synthetic(program)
    vectors["v(foot_en)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(measure.MeasureError):
        retention.figures(vectors, program, VDD, 13)


@pytest.mark.parametrize("offset", [0.016, -0.016])
def test_vvss_outside_its_band_fails_the_run(program, offset):
    with pytest.raises(measure.MeasureError):
        retention.figures(synthetic(program, vvss=0.52 + offset), program, VDD, 13)
    assert retention.figures(synthetic(program, vvss=0.52 + offset * 0.8), program, VDD, 13)["errors"] == 0


def test_vvss_is_judged_at_its_own_code(program):
    with pytest.raises(measure.MeasureError):
        retention.figures(synthetic(program), program, VDD, 12)


@pytest.mark.parametrize("late", [False, True])
def test_vvss_is_judged_only_after_the_startup_bound(program, late):
    vectors = synthetic(program)
    time = vectors["time"]
    start, stop = program.marks["holds"][1]
    rise = start - (stimulus.BIAS_CYCLES + 1) * stimulus.PERIOD
    when = rise + retention.STARTUP_BOUND + (0.5e-6 if late else -0.5e-6)
    vectors["v(vvss)"] = np.where(np.abs(time - when) < 0.1e-6, 0.60, vectors["v(vvss)"])
    if late:
        with pytest.raises(measure.MeasureError):
            retention.figures(vectors, program, VDD, 13)
    else:
        assert retention.figures(vectors, program, VDD, 13)["vvss_error_mv"] == pytest.approx(0, abs=1e-6)


def test_regulator_that_never_rose_fails(program):
    vectors = synthetic(program)
    vectors["v(reg_en)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError):
        retention.vvss_error(vectors, program, 13, VDD)


def test_probes_find_every_supply_branch():
    nets = [f"n{index}" for index in range(45)] + ["vdd", "vddarray", "vladder", "0"]
    found = {instance: (position, port) for instance, position, port in retention.probes(retention.macro_body(nets))}
    assert found["xarray"] == (49, "vddarray")
    assert found["xprecharge15"] == (4, "vddarray")
    assert found["xcore_xvreg"][1] == "vddarray" and found["xcore_xfooter"] == (1, "vvss")
    assert len(found) == 16 + 4


def test_program_holds_the_checkerboard_and_its_inverse(program):
    datas = [data for _, _, data in program.reads]
    assert datas[:16] == [stimulus.checkerboard(word) for word in range(16)]
    assert datas[16:] == [stimulus.checkerboard(word, inverse=True) for word in range(16)]
    assert all(stop - start == pytest.approx(retention.HOLD) for start, stop in program.marks["holds"])


DIGEST = "cd" * 32
CASES = retention.ROOT / "tests" / "cases" / "trim"


def point(folder, code, pattern, errors, digest=DIGEST, seed="nominal"):
    path = folder / f"{seed}_{code}_{pattern}"
    path.mkdir()
    (path / "trim_point.csv").write_text(f"corner,seed,code,pattern,errors,netlist_sha256\n"
                                         f"typical,{seed},{code},{pattern},{errors},{digest}\n")


def search(folder, failing=(), digest=DIGEST):
    """Points for every code and pattern; failing holds (code, pattern) pairs that lose bits."""
    for code in range(16):
        for pattern in trim_run.PATTERNS:
            point(folder, code, pattern, 5 if (code, pattern) in failing else 0, digest)


def tables(folder, search_folder):
    found = {}
    for (corner, seed), points in trim_run.collect(search_folder).items():
        rows, digest = trim_run.table(points)
        path = folder / f"{corner}_{seed}.csv"
        trim_run.write_table(path, corner, seed, rows)
        found[corner, seed] = (path, digest)
    return found


@pytest.mark.parametrize("failing", [[(9, "inverse"), (12, "checkerboard")], [(12, "inverse"), (9, "checkerboard")]])
def test_trim_run_records_first_failure_minus_three(tmp_path, failing):
    (tmp_path / "runs").mkdir()
    search(tmp_path / "runs", failing)
    found = tables(tmp_path / "tables", tmp_path / "runs")
    results = trim_search.read_results(found["typical", "nominal"][0])
    assert trim_search.trim_code(results) == 6 and trim_search.check_code(results) == 8
    codes = tmp_path / "codes.csv"
    trim_run.record(found, {("typical", "nominal"): (8, 0, DIGEST)}, codes, tmp_path / "checks")
    assert trim_search.code_for(codes, "typical", None) == (6, DIGEST)
    assert "agrees" in (tmp_path / "checks" / "typical_nominal.csv").read_text()


def test_a_missing_pattern_fails(tmp_path):
    search(tmp_path)
    next(tmp_path.glob("nominal_7_inverse")).joinpath("trim_point.csv").unlink()
    with pytest.raises(trim_search.TrimError):
        trim_run.table(trim_run.collect(tmp_path)[("typical", "nominal")])


@pytest.mark.parametrize("order", [("nominal", "4"), ("4", "nominal")])
def test_a_die_with_an_unjudged_code_gets_no_table_and_the_others_do(tmp_path, order):
    runs, folder = tmp_path / "runs", tmp_path / "tables"
    runs.mkdir()
    folder.mkdir()
    complete, partial = order
    for code in range(16):
        for pattern in trim_run.PATTERNS:
            point(runs, code, pattern, 0, seed=complete)
            if (code, pattern) != (1, "checkerboard"):
                point(runs, code, pattern, 0, seed=partial)
    stale = folder / f"typical_{partial}.csv"
    stale.write_text("an old table\n")
    tables, unjudged = trim_run.search_tables(trim_run.collect(runs), folder)
    assert list(tables) == [("typical", complete)]
    assert (folder / f"typical_{complete}.csv").exists() and not stale.exists()
    assert len(unjudged) == 1 and f"seed {partial}:" in unjudged[0] and "1 checkerboard" in unjudged[0]


def test_trim_run_refuses_mixed_netlists(tmp_path):
    search(tmp_path)
    path = next(tmp_path.glob("nominal_3_checkerboard")) / "trim_point.csv"
    path.write_text(path.read_text().replace(DIGEST, "ef" * 32))
    with pytest.raises(trim_search.TrimError):
        trim_run.table(trim_run.collect(tmp_path)[("typical", "nominal")])


def test_trim_run_refuses_a_repeated_code(tmp_path):
    point(tmp_path, 4, "inverse", 0)
    other = tmp_path / "again"
    other.mkdir()
    (other / "trim_point.csv").write_text((tmp_path / "nominal_4_inverse" / "trim_point.csv").read_text())
    with pytest.raises(trim_search.TrimError):
        trim_run.collect(tmp_path)


@pytest.mark.parametrize("check", [
    (15, 3, DIGEST),          # the whole macro loses bits where the search passed
    (13, 0, DIGEST),          # run at another code than the table's highest pass
    (15, 0, "ef" * 32),       # run on another netlist
    None,                     # never finished
])
def test_a_check_that_disagrees_fails_the_recording(tmp_path, check):
    (tmp_path / "runs").mkdir()
    search(tmp_path / "runs")
    found = tables(tmp_path / "tables", tmp_path / "runs")
    codes = tmp_path / "codes.csv"
    checks = {} if check is None else {("typical", "nominal"): check}
    with pytest.raises(trim_search.TrimError):
        trim_run.record(found, checks, codes, tmp_path / "checks")
    assert not codes.exists()
    assert "disagrees" in (tmp_path / "checks" / "typical_nominal.csv").read_text()


@pytest.mark.parametrize("name, agrees", [("agreeing", True), ("disagreeing", False)])
def test_recorded_cases(tmp_path, name, agrees):
    table = CASES / f"{name}_table.csv"
    check = trim_run.read_check(CASES / f"{name}_check.csv")
    found = {("typical", "nominal"): (table, check[2])}
    codes = tmp_path / "codes.csv"
    if agrees:
        trim_run.record(found, {("typical", "nominal"): check}, codes, tmp_path / "checks")
        assert trim_search.code_for(codes, "typical", None)[0] == 6
    else:
        with pytest.raises(trim_search.TrimError):
            trim_run.record(found, {("typical", "nominal"): check}, codes, tmp_path / "checks")


def test_a_die_failing_at_code_0_is_a_reject_without_a_check(tmp_path):
    (tmp_path / "runs").mkdir()
    search(tmp_path / "runs", [(0, "checkerboard")])
    found = tables(tmp_path / "tables", tmp_path / "runs")
    codes = tmp_path / "codes.csv"
    trim_run.record(found, {("typical", "nominal"): (None, None, DIGEST)}, codes, tmp_path / "checks")
    assert trim_search.code_for(codes, "typical", None) == (None, DIGEST)


@pytest.mark.parametrize("body", ["typical,nominal,15,none,{d}", "typical,nominal,none,0,{d}",
                                  "typical,nominal,15,3", "typical,nominal,x,0,{d}"])
def test_garbled_check_points_fail(tmp_path, body):
    path = tmp_path / "check_point.csv"
    path.write_text("corner,seed,code,errors,netlist_sha256\n" + body.format(d=DIGEST) + "\n")
    with pytest.raises(trim_search.TrimError):
        trim_run.read_check(path)


def test_check_code_comes_from_the_table(tmp_path):
    (tmp_path / "tables").mkdir()
    rows = [(code, code < 11, 0 if code < 11 else 2, 0) for code in range(16)]
    trim_run.write_table(tmp_path / "tables" / "typical_nominal.csv", "typical", "nominal", rows)
    assert retention.die_code("typical", "", DIGEST, True, trim=tmp_path) == 10
    with pytest.raises(trim_search.TrimError):
        retention.die_code("typical", "", DIGEST, False, trim=tmp_path)
    trim_search.write_code(tmp_path / "codes.csv", "typical", None, 7, "ef" * 32)
    with pytest.raises(trim_search.TrimError):
        retention.die_code("typical", "", DIGEST, False, trim=tmp_path)
    trim_search.write_code(tmp_path / "codes.csv", "typical", None, 7, DIGEST)
    assert retention.die_code("typical", "", DIGEST, False, trim=tmp_path) == 7


def project_copy(root, vreg="x1 a b c\n"):
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "baril_vreg.spice").write_text(vreg)
    (root / "spice" / "baril_footer.spice").write_text("x2 a b c\n")
    (root / retention.SEQUENCER).parent.mkdir(parents=True)
    (root / retention.SEQUENCER).write_text("x3 a b c\n")
    return root


def test_digest_follows_the_sources_not_the_folder_or_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical trim_code=3\n.lib models.lib mos_tt\n.option seed=1\n.temp 125\n.param trim_code=3\n")
    digests = []
    # the same sources in two project folders and two run folders, then one source changed
    for root, run, vreg in (("a", "trim", "x1 a b c\n"), ("deeper/b", "zz_search", "x1 a b c\n"),
                            ("c", "trim", "x1 a b d\n")):
        project = project_copy(tmp_path / root, vreg)
        folder = tmp_path / "runs" / root / run
        folder.mkdir(parents=True)
        digests.append(trim_search.fingerprint(retention.retention_sources(header, folder, root=project)))
    assert digests[0] == digests[1] != digests[2]


def test_digest_follows_the_seed(tmp_path):
    project = project_copy(tmp_path / "p")
    digests = []
    for seed in (1, 2):
        header = tmp_path / f"header_{seed}.spice"
        header.write_text(f".lib models.lib mos_tt\n.option seed={seed}\n")
        folder = tmp_path / f"run_{seed}"
        folder.mkdir()
        digests.append(trim_search.fingerprint(retention.retention_sources(header, folder, root=project)))
    assert digests[0] != digests[1]


@pytest.mark.parametrize("inverse", [False, True])
def test_placed_program_reads_back_one_pattern(inverse):
    placed = stimulus.placed_program(retention.HOLD, inverse)
    assert [data for _, _, data in placed.reads] == [stimulus.checkerboard(word, inverse) for word in range(16)]
    # the last word starts inverted, so only the write in flight at the request can make it read right
    assert placed.marks["placed"][15] == stimulus.checkerboard(15, inverse) ^ 0xFFFF
    assert all(placed.marks["placed"][word] == stimulus.checkerboard(word, inverse) for word in range(15))
    assert len(placed.marks["holds"]) == 1
    assert len(placed.edges) < len(stimulus.retention_program(retention.HOLD).edges) / 2


def test_placed_deck_sets_every_cell_and_keeps_the_array_supplied(tmp_path):
    placed = stimulus.placed_program(retention.HOLD, False)
    text = retention.deck(placed, 13, tmp_path / "header.spice", tmp_path / "cells.spice", raw="checkerboard.raw")
    highs = re.findall(r"v\(xarray\.xc(\d+)_(\d+)\.(qb?)\)=\{vdd\}", text)
    assert len(highs) == 256
    stored = {(int(word), int(bit)): side == "q" for word, bit, side in highs}
    assert stored[0, 1] and not stored[0, 0] and not stored[15, 0] and stored[15, 1]
    assert re.search(r"(?m)^vvddarray vddarray 0 \{vdd\}$", text) and re.search(r"(?m)^vvdd vdd 0 pwl\(0 \{vdd\} ", text)
    assert "write checkerboard.raw" in text
    written = retention.deck(stimulus.retention_program(retention.HOLD), 13, tmp_path / "h", tmp_path / "c")
    assert ".ic v(xarray" not in written and re.search(r"(?m)^vvddarray vddarray 0 pwl\(", written)


STALL_LOG = "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-20\n"


@pytest.mark.parametrize("placed, stalls, tried_variants", [
    (True, 1, [("2n", "1e-3"), ("2n", "1e-4")]),
    (False, 1, [("2n", "1e-3"), ("3n", "1e-3")]),
    (False, 5, [(ramp, "1e-3") for ramp in retention.access.RAMPS] + [("2n", "1e-4")]),
])
def test_simulate_retries_ramps_then_the_tighter_reltol(tmp_path, monkeypatch, placed, stalls, tried_variants):
    """A written program's stall is run again with the next ramp and a placed one keeps its single start; both
    end with the tighter reltol."""
    tried = []

    def fake_run(command, cwd, **_):
        text = (cwd / "hold.sp").read_text()
        ramp = re.search(r"(?m)^vvdd vdd 0 pwl\(0 0 (\S+) \{vdd\} ", text)
        reltol = re.search(r"(?m)^\.options reltol=(\S+) ", text)[1]
        tried.append((ramp[1] if ramp else "2n", reltol))
        log = STALL_LOG if len(tried) <= stalls else "done\n"
        return type("Done", (), {"stdout": log, "stderr": "", "returncode": 1 if log == STALL_LOG else 0})()

    monkeypatch.setattr(retention.access.subprocess, "run", fake_run)
    monkeypatch.setattr(retention.measure, "read_raw", lambda path: {"raw": str(path)})
    monkeypatch.setattr(retention, "figures", lambda vectors, program, vdd, code: vectors)
    program = (stimulus.placed_program(retention.HOLD, False) if placed
               else stimulus.retention_program(retention.HOLD))
    found = retention.simulate(tmp_path, program, 13, tmp_path / "h", tmp_path / "n", 1.08, "hold")
    assert found == {"raw": str(tmp_path / "hold.raw")}
    assert tried == tried_variants


@pytest.mark.parametrize("placed, runs", [(True, 2), (False, 6)])
def test_simulate_fails_when_every_variant_stalls(tmp_path, monkeypatch, placed, runs):
    tried = []

    def fake_run(command, cwd, **_):
        tried.append(command)
        return type("Done", (), {"stdout": STALL_LOG, "stderr": "", "returncode": 1})()

    monkeypatch.setattr(retention.access.subprocess, "run", fake_run)
    program = (stimulus.placed_program(retention.HOLD, False) if placed
               else stimulus.retention_program(retention.HOLD))
    with pytest.raises(measure.MeasureError):
        retention.simulate(tmp_path, program, 13, tmp_path / "h", tmp_path / "n", 1.08, "hold")
    assert len(tried) == runs


def supply_fraction(level):
    """A VDD PWL level as a fraction of the supply."""
    if level == 0:
        return 0.0
    match = re.fullmatch(r"\{vdd(?:\*([0-9.]+))?\}", level)
    assert match, level
    return float(match[1] or 1)


@pytest.mark.parametrize("placed", [True, False])
def test_vdd_is_off_through_the_quiet_window_and_back_before_the_wake(placed):
    program = stimulus.placed_program(retention.HOLD, False) if placed else stimulus.retention_program(retention.HOLD)
    points = retention.vdd_points(program, None if placed else "2n")
    assert points[0] == ((0, "{vdd}") if placed else (0, 0))
    points = [(time, supply_fraction(level)) for time, level in points[1 if placed else 2:]]
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert max(later - earlier for earlier, later in zip(times, times[1:]) if earlier > 4e-6 and later - earlier < 1e-6) \
        == pytest.approx(retention.VDD_STEP)
    for start, stop in program.marks["holds"]:
        off = [time for time, level in points if level == 0 and start < time <= stop]
        assert min(off) == pytest.approx(start + retention.STARTUP_BOUND + retention.VDD_EDGE)
        assert max(off) == pytest.approx(stop)
        assert min(off) < stop - retention.QUIET_WINDOW
        back = next(time for time, level in points if level == 1 and time > stop)
        assert back == pytest.approx(stop + retention.VDD_EDGE)
        halfway = [level for time, level in points if time == pytest.approx(stop + retention.VDD_EDGE / 2)]
        assert halfway == [pytest.approx(0.5)]
        assert retention.wake_edge(program, stop) - back > 0.5e-6


def test_deck_writes_the_vdd_edges_of_every_hold(tmp_path):
    program = stimulus.retention_program(retention.HOLD)
    text = retention.deck(program, 13, tmp_path / "h", tmp_path / "c")
    line = re.search(r"(?m)^vvdd vdd 0 pwl\((.*)\)$", text)[1].split()
    assert line[:4] == ["0", "0", "2n", "{vdd}"]
    assert line[5::2].count("{vdd*0.0000}") == 2 * len(program.marks["holds"])
    assert line[5::2].count("{vdd*1.0000}") == 2 * len(program.marks["holds"])


def test_vvss_error_runs_to_the_wake_edge(program):
    vectors = synthetic(program)
    time = vectors["time"]
    _, stop = program.marks["holds"][0]
    vectors["v(vvss)"] = np.where(np.abs(time - (stop + 0.5e-6)) < 0.05e-6, 0.60, vectors["v(vvss)"])
    assert retention.vvss_error(vectors, program, 13, VDD) == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("word, offset, bump, peak", [
    (3, ("stop", 0.5e-6), 0.12, 0.12),  # in the VDD return
    (12, ("start", 1e-6), 0.05, 0.05),  # in the hold
    (0, ("start", -0.3e-6), 0.12, 0.0),  # before the clock stopped
])
def test_word_line_peak_spans_the_hold_to_the_wake_edge(program, word, offset, bump, peak):
    vectors = synthetic(program)
    time = vectors["time"]
    start, stop = program.marks["holds"][1]
    moment = {"start": start, "stop": stop}[offset[0]] + offset[1]
    vectors[f"v(wl{word})"] = np.where(np.abs(time - moment) < 0.02e-6, bump, 0.0)
    assert retention.word_line_peak(vectors, program) == pytest.approx(peak, abs=1e-9)


def test_word_line_peak_needs_every_word_line(program):
    vectors = synthetic(program)
    del vectors["v(wl15)"]
    with pytest.raises(retention.measure.MeasureError):
        retention.word_line_peak(vectors, program)


@pytest.mark.parametrize("draws", [(1.5, 1.25), (1.25, 1.5)])
def test_main_runs_both_placed_patterns_and_merges_their_figures(tmp_path, monkeypatch, capsys, draws):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", tmp_path / "cells.spice"),
                        ("VDD", "1.2"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(retention, "die_code", lambda *args: 13)
    monkeypatch.setattr(retention.sys, "argv", ["retention.py"])
    figures = {"checkerboard": {"errors": 1, "i_retention_ua": draws[0]},
               "inverse": {"errors": 2, "i_retention_ua": draws[1]}}
    seen = []

    def fake_simulate(folder, program, code, header, netlist, vdd, name):
        seen.append((name, program.marks["placed"][0] == stimulus.checkerboard(0, name == "inverse")))
        return figures[name]

    monkeypatch.setattr(retention, "simulate", fake_simulate)
    retention.main()
    assert sorted(seen) == [("checkerboard", True), ("inverse", True)]
    printed = capsys.readouterr().out
    assert "errors = 3" in printed and "i_retention_ua = 1.5" in printed
