"""Retention failure probability against trim code, from the hold-margin spread over mismatch seeds."""

import csv
import math
from pathlib import Path

from scipy.stats import norm

from leakage import CELLS, ModelError

HEADER = ["seed", "temp_c", "code", "vvss_v", "hold_margin_mv"]
CODES = range(16)


def read_margins(path):
    """{(temp_c, code): {seed: margin_mv}} from tools/hold_margin.csv; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no hold-margin table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise ModelError(f"{path}: the first row must be {','.join(HEADER)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ModelError(f"{path}:{number}: expected {len(HEADER)} fields, got {row}")
        seed = row[0].strip()
        try:
            temp, code, margin = float(row[1]), int(row[2]), float(row[4])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: garbled row {row}") from error
        if seed != "nominal" and not seed.isdigit():
            raise ModelError(f"{path}:{number}: seed {seed!r} is neither a number nor nominal")
        if code not in CODES or not math.isfinite(margin):
            raise ModelError(f"{path}:{number}: code {code} or margin {margin} out of range")
        entry = table.setdefault((temp, code), {})
        if seed in entry:
            raise ModelError(f"{path}:{number}: seed {seed} at {temp:g} C, code {code} is listed twice")
        entry[seed] = margin
    if not table:
        raise ModelError(f"{path}: no margins")
    return table


def margin_spread(table, code, temp):
    """(mean, sigma) in mV of one cell's hold margin at a code, over the mismatch seeds (nominal left out)."""
    seeds = table.get((float(temp), code))
    if seeds is None:
        raise ModelError(f"no hold margins at code {code} and {temp:g} C")
    samples = [value for seed, value in seeds.items() if seed != "nominal"]
    if len(samples) < 2:
        raise ModelError(f"code {code} at {temp:g} C has {len(samples)} mismatch seeds, two or more are needed")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    if sigma <= 0:
        raise ModelError(f"code {code} at {temp:g} C: the seeds give no spread")
    return mean, sigma


def cell_failure(mean_mv, sigma_mv):
    """Probability that one cell's hold margin is at or below zero, for a Gaussian margin."""
    if sigma_mv <= 0:
        raise ModelError(f"margin sigma {sigma_mv} mV must be positive")
    return float(norm.sf(mean_mv / sigma_mv))


def array_failure_log10(mean_mv, sigma_mv, cells=CELLS):
    """log10 of the probability that at least one of the array's cells loses its bit.

    Taken through logsf, because margins of 40 sigma and more underflow a plain probability to zero."""
    if sigma_mv <= 0:
        raise ModelError(f"margin sigma {sigma_mv} mV must be positive")
    log_cell = float(norm.logsf(mean_mv / sigma_mv))
    # 1 - (1 - p)^n, kept in logs while p is small
    if log_cell < -30:
        return (math.log(cells) + log_cell) / math.log(10)
    return math.log10(-math.expm1(cells * math.log1p(-math.exp(log_cell))))


def failure_by_code(table, temp):
    """{code: log10 of array failure probability} for every code in the table at temp."""
    return {code: array_failure_log10(*margin_spread(table, code, temp)) for code in CODES}
