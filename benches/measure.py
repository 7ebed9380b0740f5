"""Waveform measures for the macro benches, on ngspice binary raw files."""

import csv
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_raw(path):
    """{vector name in lower case: values} from one real binary plot of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count} x {points}")
    table = body.reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: no increasing time vector")
    return vectors


def need(vectors, name):
    if name.lower() not in vectors:
        raise MeasureError(f"vector {name} was not saved")
    return vectors[name.lower()]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def first_crossing(time, values, level, start, stop, rising):
    """Time of the first crossing of level between start and stop in the given direction, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    if t.size < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    above = v > level
    steps = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if steps.size == 0:
        return None
    index = steps[0]
    return float(t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))


def read_expected(path):
    """[(edge, next edge, word, data)] from a bench's expected-read CSV."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no expected reads")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or rows[0] != ["edge_s", "next_edge_s", "word", "data"]:
        raise MeasureError(f"{path}: bad header {rows[:1]}")
    reads = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            edge, following, word, data = float(row[0]), float(row[1]), int(row[2]), int(row[3], 16)
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}:{number}: garbled row {row}") from error
        if not edge < following or not 0 <= word < 16 or not 0 <= data <= 0xFFFF:
            raise MeasureError(f"{path}:{number}: row out of range {row}")
        reads.append((edge, following, word, data))
    if not reads:
        raise MeasureError(f"{path}: no reads")
    return reads


def read_errors(vectors, reads, vdd, bits=16, prefix="q"):
    """Bits read wrong, sampled just before the clock edge that follows each read."""
    time = need(vectors, "time")
    outputs = [need(vectors, f"v({prefix}{bit})") for bit in range(bits)]
    wrong = 0
    for edge, following, _, data in reads:
        when = following - 0.05 * (following - edge)
        for bit, values in enumerate(outputs):
            wrong += (value_at(time, values, when) > vdd / 2) != bool((data >> bit) & 1)
    return wrong


def access_time(vectors, reads, vdd, clock="v(clk)", bits=16, prefix="q"):
    """Longest time from the clock's rising half-supply crossing to a Q crossing that the read called for."""
    time = need(vectors, "time")
    clk = need(vectors, clock)
    outputs = [need(vectors, f"v({prefix}{bit})") for bit in range(bits)]
    worst, counted = 0.0, 0
    for edge, following, _, data in reads:
        rise = first_crossing(time, clk, vdd / 2, edge - 0.5e-9, following, True)
        if rise is None:
            raise MeasureError(f"no clock edge near {edge:g} s")
        for bit, values in enumerate(outputs):
            before = value_at(time, values, rise) > vdd / 2
            wanted = bool((data >> bit) & 1)
            if before == wanted:
                continue
            crossing = first_crossing(time, values, vdd / 2, rise, following, wanted)
            if crossing is None:
                continue  # a wrong read, counted by read_errors
            worst, counted = max(worst, crossing - rise), counted + 1
    if counted == 0:
        raise MeasureError("no read moved any Q output, so there is no access time")
    return worst


def bitline_differential(vectors, reads, vdd, enable="v(xmacro.sae)", bits=16, bitline="v(xmacro.bl{bit})",
                         complement="v(xmacro.blb{bit})"):
    """Smallest |BL - BLB| over every column at the sense-enable rise of each read."""
    time = need(vectors, "time")
    sae = need(vectors, enable)
    smallest = None
    for edge, following, _, _ in reads:
        fire = first_crossing(time, sae, vdd / 2, edge, following, True)
        if fire is None:
            raise MeasureError(f"sense enable never rose in the read at {edge:g} s")
        for bit in range(bits):
            difference = abs(value_at(time, need(vectors, bitline.format(bit=bit)), fire)
                             - value_at(time, need(vectors, complement.format(bit=bit)), fire))
            smallest = difference if smallest is None else min(smallest, difference)
    return smallest


def average(vectors, name, start, stop):
    """Time average of a vector between start and stop, by the trapezoid rule on the simulator's points."""
    time = need(vectors, "time")
    values = need(vectors, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))
