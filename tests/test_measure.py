import math

import numpy as np
import pytest

import access_post
import measure
from measure import MeasureError

VDD = 1.2


def write_raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def ramp(time, start, stop, low=0.0, high=VDD):
    return np.clip((time - start) / (stop - start), 0, 1) * (high - low) + low


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(q0)": time * 1e9})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert vectors["v(q0)"][5] == pytest.approx(0.5)


@pytest.mark.parametrize("damage", ["missing", "complex", "short"])
def test_bad_raw_files_fail(tmp_path, damage):
    path = tmp_path / "a.raw"
    if damage != "missing":
        time = np.linspace(0, 1e-9, 11)
        write_raw(path, {"time": time, "v(q0)": time}, flags="complex" if damage == "complex" else "real")
        if damage == "short":
            path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_crossing_direction():
    time = np.linspace(0, 4e-9, 401)
    pulse = ramp(time, 1e-9, 1.2e-9) - ramp(time, 3e-9, 3.2e-9)
    assert measure.first_crossing(time, pulse, VDD / 2, 0, 4e-9, True) == pytest.approx(1.1e-9, abs=1e-12)
    assert measure.first_crossing(time, pulse, VDD / 2, 0, 4e-9, False) == pytest.approx(3.1e-9, abs=1e-12)


def two_reads(delays, datas=(0x0001, 0x0000)):
    """Clock edges at 5 and 15 ns, Q0 moving to each read's data after its delay."""
    time = np.linspace(0, 25e-9, 25001)
    clk = sum(ramp(time, edge - 25e-12, edge + 25e-12) - ramp(time, edge + 5e-9, edge + 5.05e-9) for edge in (5e-9, 15e-9))
    q0 = np.zeros_like(time)
    for edge, delay, data in zip((5e-9, 15e-9), delays, datas):
        q0 = np.where(time >= edge + delay, VDD * (data & 1), q0)
    # 20 ps ramps, so that each crossing sits mid-edge
    q0 = np.convolve(np.pad(q0, (10, 9), mode="edge"), np.ones(20) / 20, mode="valid")
    vectors = {"time": time, "v(clk)": clk, "v(q0)": q0}
    reads = [(5e-9, 15e-9, 0, datas[0]), (15e-9, 25e-9, 0, datas[1])]
    return vectors, reads


@pytest.mark.parametrize("delays, worst", [((1e-9, 2e-9), 2e-9), ((2e-9, 1e-9), 2e-9)])
def test_access_time_takes_the_worst_in_either_order(delays, worst):
    vectors, reads = two_reads(delays)
    assert measure.access_time(vectors, reads, VDD, bits=1) == pytest.approx(worst, abs=20e-12)


def test_read_errors_count_wrong_bits():
    vectors, reads = two_reads((1e-9, 1e-9))
    assert measure.read_errors(vectors, reads, VDD, bits=1) == 0
    swapped = [(edge, following, word, data ^ 1) for edge, following, word, data in reads]
    assert measure.read_errors(vectors, swapped, VDD, bits=1) == 2


def test_access_time_needs_a_moving_output():
    vectors, reads = two_reads((1e-9, 1e-9), datas=(0, 0))
    with pytest.raises(MeasureError):
        measure.access_time(vectors, reads, VDD, bits=1)


@pytest.mark.parametrize("order", [(0.15, 0.09), (0.09, 0.15)])
def test_bitline_differential_takes_the_smallest(order):
    time = np.linspace(0, 25e-9, 2501)
    sae = ramp(time, 7e-9, 7.05e-9) - ramp(time, 10e-9, 10.05e-9) + ramp(time, 17e-9, 17.05e-9) - ramp(time, 20e-9, 20.05e-9)
    droop = np.where(time < 15e-9, order[0], order[1])
    vectors = {"time": time, "v(s)": sae, "v(b0)": np.full_like(time, VDD), "v(c0)": VDD - droop}
    reads = [(5e-9, 15e-9, 0, 0), (15e-9, 25e-9, 0, 0)]
    smallest = measure.bitline_differential(vectors, reads, VDD, enable="v(s)", bits=1, bitline="v(b{bit})",
                                            complement="v(c{bit})")
    assert smallest == pytest.approx(0.09, abs=1e-6)


def test_bitline_differential_needs_sense_enable():
    time = np.linspace(0, 25e-9, 251)
    flat = np.zeros_like(time)
    vectors = {"time": time, "v(s)": flat, "v(b0)": flat, "v(c0)": flat}
    with pytest.raises(MeasureError):
        measure.bitline_differential(vectors, [(5e-9, 15e-9, 0, 0)], VDD, enable="v(s)", bits=1,
                                     bitline="v(b{bit})", complement="v(c{bit})")


def test_average_of_a_known_square_wave():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 1e-9, -100e-6, 0.0)
    assert measure.average({"time": time, "i(v)": current}, "i(v)", 0, 10e-9) == pytest.approx(-50e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.average({"time": time, "i(v)": current}, "i(v)", 0, 20e-9)


def test_expected_reads_must_parse(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("edge_s,next_edge_s,word,data\n5e-9,15e-9,3,0x00FF\n")
    assert measure.read_expected(good) == [(5e-9, 15e-9, 3, 0xFF)]
    bad = tmp_path / "bad.csv"
    bad.write_text("edge_s,next_edge_s,word,data\n5e-9,15e-9,3,zz\n")
    with pytest.raises(MeasureError):
        measure.read_expected(bad)
    with pytest.raises(MeasureError):
        measure.read_expected(tmp_path / "absent.csv")


def test_supply_draw_has_the_right_sign():
    time = np.linspace(0, 10e-9, 101)
    vectors = {"time": time, "i(vvdd)": np.full_like(time, -60e-6), "i(vvddarray)": np.full_like(time, -30e-6),
               "i(vvladder)": np.full_like(time, -0.4e-6), "v(clk)": np.zeros_like(time)}
    for bit in range(16):
        vectors[f"v(q{bit})"] = np.zeros_like(time)
    found = access_post.figures(vectors, [(1e-9, 9e-9, 0, 0)], VDD, (0, 10e-9))
    assert found["i_active_ua"] == pytest.approx(90.4)
    assert found["errors"] == 0
    assert math.isnan(found["t_access_ns"])
