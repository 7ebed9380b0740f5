import re

import numpy as np
import pytest

import measure
import retention_search as search
import stimulus

VDD = 1.08


def waves(code=13, inverse=False, flipped_in_hold=(), flipped_at_wake=(), weak_at_wake=(), rail=None):
    """Every cell holding its bit through the hold and the wake, with VVSS at its code, unless told otherwise."""
    time = np.linspace(0, search.STOP, 20001)
    vectors = {"time": time}
    level = search.CODE_STEP * code
    vvss = np.where((time > search.FOOT_FALL) & (time < search.WAKE + 1e-9), level, 0.0)
    vectors["v(vvss)"] = vvss if rail is None else rail(time, vvss)
    holding = time < search.WAKE
    for (row, column), bit in search.stored(inverse).items():
        high = np.full_like(time, VDD)
        low = np.where(holding, vvss, 0.0)
        if (row, column) in flipped_in_hold:
            high, low = low, high
        if (row, column) in flipped_at_wake:
            high, low = np.where(holding, high, 0.0), np.where(holding, low, VDD)
        if (row, column) in weak_at_wake:
            low = np.where(holding, low, 0.6)
        vectors[search.node(row, column, "q").lower()] = high if bit else low
        vectors[search.node(row, column, "qb").lower()] = low if bit else high
    return vectors


def test_stored_pattern_is_the_checkerboard_and_its_inverse():
    plain, inverse = search.stored(False), search.stored(True)
    assert (plain[0, 0], plain[0, 1], plain[1, 0], plain[5, 9]) == (0, 1, 1, 0)
    assert all(inverse[cell] == 1 - bit for cell, bit in plain.items())
    assert len(plain) == 256


@pytest.mark.parametrize("inverse", [False, True])
def test_cells_that_hold_pass(inverse):
    found = search.judge(waves(inverse=inverse), 13, inverse, VDD)
    assert found == {"errors": 0, "vvss_error_mv": pytest.approx(0, abs=1e-9)}


def test_the_other_pattern_fails_every_cell():
    assert search.judge(waves(inverse=True), 13, False, VDD)["errors"] == 256


@pytest.mark.parametrize("inverse", [False, True])
def test_each_kind_of_loss_counts_once(inverse):
    vectors = waves(inverse=inverse, flipped_in_hold=[(0, 0), (15, 15)], flipped_at_wake=[(3, 4)],
                    weak_at_wake=[(7, 2)])
    assert search.judge(vectors, 13, inverse, VDD)["errors"] == 4


@pytest.mark.parametrize("offset", [0.016, -0.016])
def test_a_rail_outside_its_band_is_a_bench_error(offset):
    late = search.VVSS_FROM + 0.5e-6

    def rail(time, vvss):
        return np.where(np.abs(time - late) < 0.1e-6, vvss + offset, vvss)

    with pytest.raises(search.BenchError):
        search.judge(waves(rail=rail), 13, False, VDD)
    assert search.judge(waves(rail=lambda time, vvss: vvss + offset * 0.8), 13, False, VDD)["errors"] == 0


def test_the_rail_is_judged_at_its_own_code():
    with pytest.raises(search.BenchError):
        search.judge(waves(code=13), 12, False, VDD)


def test_the_rail_is_free_before_the_startup_bound():
    early = search.VVSS_FROM - 0.5e-6

    def rail(time, vvss):
        return np.where(np.abs(time - early) < 0.1e-6, vvss + 0.2, vvss)

    assert search.judge(waves(rail=rail), 13, False, VDD)["vvss_error_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_rail_error_is_kept_in_either_order(order):
    first, second = search.VVSS_FROM + 0.3e-6, search.VVSS_FROM + 1.2e-6

    def rail(time, vvss):
        vvss = np.where(np.abs(time - first) < 0.05e-6, vvss + order * 0.004, vvss)
        return np.where(np.abs(time - second) < 0.05e-6, vvss - order * 0.009, vvss)

    assert search.judge(waves(rail=rail), 13, False, VDD)["vvss_error_mv"] == pytest.approx(9, abs=0.05)


def test_a_missing_cell_node_fails():
    vectors = waves()
    del vectors[search.node(4, 4, "qb")]
    with pytest.raises(measure.MeasureError):
        search.judge(vectors, 13, False, VDD)


def test_a_run_that_stopped_early_fails():
    vectors = waves()
    keep = vectors["time"] < search.WAKE - 0.5e-6
    with pytest.raises(measure.MeasureError):
        search.judge({name: values[keep] for name, values in vectors.items()}, 13, False, VDD)


def test_deck_places_the_pattern_and_orders_entry_and_wake(tmp_path):
    text = search.deck(9, True, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert not re.search(r"(?m)^xcontrol ", text)
    placed = dict(re.findall(r"(v\(xarray\.xc\d+_\d+\.qb?\))=(\{vdd\}|0)", text))
    assert len(placed) == 512
    assert placed["v(xarray.xc0_0.q)"] == "{vdd}" and placed["v(xarray.xc0_1.q)"] == "0"
    # TRIM from tie cells, 9 = 1001
    assert [re.search(rf"(?m)^xtrim{bit} .* (\S+)$", text)[1] for bit in range(4)] == \
        ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_tielo", "sg13g2_tiehi"]
    reg = [float(word) for word in re.search(r"vreg_src reg_src 0 pwl\((.*)\)", text)[1].replace("{vdd}", "1").split()]
    foot = [float(word) for word in re.search(r"vfoot_src foot_src 0 pwl\((.*)\)", text)[1].replace("{vdd}", "1").split()]
    reg_times, foot_times = reg[0::2], foot[0::2]
    assert reg[1::2] == [0, 0, 1, 1, 0] and foot[1::2] == [1, 1, 0, 0, 1]
    assert reg_times[1] == pytest.approx(search.REG_RISE)
    assert foot_times[1] - reg_times[1] == pytest.approx(stimulus.BIAS_CYCLES * stimulus.PERIOD)
    # both change together at the wake
    assert reg_times[3] == foot_times[3] == pytest.approx(search.WAKE)
    assert search.WAKE - search.FOOT_FALL == pytest.approx(search.retention.STARTUP_BOUND + 2e-6)


def vdd_wave(text):
    """(times, levels) of the VDD source, levels as shares of the supply."""
    line = re.search(r"(?m)^vvdd vdd 0 (.*)$", text)[1]
    if not line.startswith("pwl("):
        return [0.0], [1.0 if line == "{vdd}" else None]
    words = line[4:-1].replace("{vdd}", "{vdd*1}").split()
    return ([float(word) for word in words[0::2]],
            [float(re.fullmatch(r"\{vdd\*([0-9.]+)\}", word)[1]) for word in words[1::2]])


def test_the_search_holds_with_vdd_on(tmp_path):
    text = search.deck(1, False, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert vdd_wave(text) == ([0.0], [1.0])


def test_vdd_off_falls_at_the_startup_bound_and_returns_before_the_wake(tmp_path):
    timing = search.vdd_off()
    text = search.deck(1, False, tmp_path / "header.spice", tmp_path / "cells.spice", timing=timing)
    times, levels = vdd_wave(text)
    assert times == sorted(times) and levels[0] == 1.0 and levels[-1] == 1.0
    off = [time for time, level in zip(times, levels) if level == 0.0]
    assert min(off) == pytest.approx(search.VVSS_FROM + search.retention.VDD_EDGE)
    assert max(off) == pytest.approx(timing.vdd_return)
    # back and settled a microsecond ahead of the wake, which moves with it
    assert timing.wake - (timing.vdd_return + search.retention.VDD_EDGE) == pytest.approx(0.98e-6)
    reg = [float(word) for word in re.search(r"vreg_src reg_src 0 pwl\((.*)\)", text)[1].replace("{vdd}", "1").split()]
    assert reg[0::2][3] == pytest.approx(timing.wake)
    assert re.search(r"\.tran 1n (\S+) ", text)[1] == f"{timing.stop:.10g}"


def test_a_vdd_off_run_is_judged_up_to_its_own_wake():
    timing = search.vdd_off()
    shift = timing.wake - search.WAKE
    vectors = waves()
    stretched = {name: values for name, values in vectors.items()}
    stretched["time"] = np.where(vectors["time"] > search.WAKE - 1e-6, vectors["time"] + shift, vectors["time"])
    assert search.judge(stretched, 13, False, VDD, timing)["errors"] == 0
    # the same run read on the search's timing ends its hold where the stretched one is still holding
    early = {name: values[stretched["time"] < timing.wake - 0.5e-6] for name, values in stretched.items()}
    with pytest.raises(measure.MeasureError):
        search.judge(early, 13, False, VDD, timing)


class FakeNgspice:
    """ngspice stand-in: the log it returns for each method, in the order the bench asks."""

    def __init__(self, logs):
        self.logs, self.methods = logs, []

    def __call__(self, command, cwd, **_):
        method = re.search(r"method=(\w+)", (cwd / "search.sp").read_text())[1]
        self.methods.append(method)
        log, code = self.logs[method]
        return type("Done", (), {"stdout": log, "stderr": "", "returncode": code})()


STALL = "doAnalyses: TRAN:  Timestep too small; time = 3.16638e-10, timestep = 1e-20: trouble with node \"x\"\n"


def test_deck_takes_the_method(tmp_path):
    for method in search.METHODS:
        text = search.deck(3, False, tmp_path / "header.spice", tmp_path / "cells.spice", method)
        assert re.findall(r"(?m)^\.options .*method=(\w+)", text) == [method]


def test_a_stall_is_run_again_with_gear(tmp_path, monkeypatch):
    fake = FakeNgspice({"trap": (STALL, 1), "gear": ("done\n", 0)})
    monkeypatch.setattr(search.access.subprocess, "run", fake)
    assert search.simulate(tmp_path, 3, False, tmp_path / "h", tmp_path / "n") == "gear"
    assert fake.methods == ["trap", "gear"]
    assert "* method trap" in (tmp_path / "search.log").read_text()


def test_a_run_that_finishes_first_is_not_repeated(tmp_path, monkeypatch):
    fake = FakeNgspice({"trap": ("done\n", 0), "gear": (STALL, 1)})
    monkeypatch.setattr(search.access.subprocess, "run", fake)
    assert search.simulate(tmp_path, 3, False, tmp_path / "h", tmp_path / "n") == "trap"
    assert fake.methods == ["trap"]


@pytest.mark.parametrize("logs", [{"trap": (STALL, 1), "gear": (STALL, 1)},
                                  {"trap": ("Error: no such model\n", 1), "gear": ("done\n", 0)}])
def test_a_stall_with_both_or_another_failure_fails(tmp_path, monkeypatch, logs):
    fake = FakeNgspice(logs)
    monkeypatch.setattr(search.access.subprocess, "run", fake)
    with pytest.raises(measure.MeasureError):
        search.simulate(tmp_path, 3, False, tmp_path / "h", tmp_path / "n")
    # another failure is not retried
    assert fake.methods == (["trap", "gear"] if logs["trap"][0] == STALL else ["trap"])
