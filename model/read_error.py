"""Read error rate from the sense-amplifier offset and the bitline noise (the noise is an estimate from .noise)."""

import csv
import math
from pathlib import Path

from scipy.stats import norm

from leakage import ModelError

OFFSET_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_offset_sigma(path):
    """Sense-amplifier offset sigma in volts from tables/sense_offset_300.csv."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no offset table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or [cell.strip() for cell in rows[0]] != OFFSET_HEADER:
        raise ModelError(f"{path}: the first row must be {','.join(OFFSET_HEADER)}")
    found = [row for row in rows[1:] if row and row[0].strip() == "sense_offset"]
    if len(found) != 1:
        raise ModelError(f"{path}: expected one sense_offset row, found {len(found)}")
    row = found[0]
    if len(row) != len(OFFSET_HEADER) or row[3].strip() != "mV" or "sigma" not in row[1]:
        raise ModelError(f"{path}: the sense_offset row must be a sigma in mV, got {row}")
    try:
        sigma = float(row[2]) * 1e-3
    except ValueError as error:
        raise ModelError(f"{path}: offset {row[2]!r} is no number") from error
    if not math.isfinite(sigma) or sigma <= 0:
        raise ModelError(f"{path}: offset sigma {row[2]} mV must be positive")
    return sigma


def read_error_log10(differential, offset_sigma, noise_rms):
    """log10 of the chance that one bit reads wrong: the offset and the noise, both Gaussian and independent,
    outweigh the bitline differential at sense enable. All three in volts."""
    if differential <= 0 or offset_sigma < 0 or noise_rms < 0 or offset_sigma + noise_rms <= 0:
        raise ModelError(f"differential {differential}, offset {offset_sigma} and noise {noise_rms} V are no read")
    total = math.hypot(offset_sigma, noise_rms)
    return float(norm.logsf(differential / total)) / math.log(10)
