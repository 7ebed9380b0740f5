"""Retention leakage model: lognormal cells, their Gaussian sum over the array, and the retention current."""

import math

import numpy as np

CELLS = 256


class ModelError(ValueError):
    pass


def fit_lognormal(currents):
    """(mu, sigma) of ln(I) from cell leakage samples in amperes, sigma with one degree of freedom removed."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ModelError(f"a lognormal fit needs at least two cell currents, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("every cell current must be a positive number; a cell sourcing current means a bad run")
    logs = np.log(values)
    return float(logs.mean()), float(logs.std(ddof=1))


def lognormal_moments(mu, sigma):
    """(mean, standard deviation) of one cell's leakage."""
    if not math.isfinite(mu) or not math.isfinite(sigma) or sigma < 0:
        raise ModelError(f"mu {mu} and sigma {sigma} are no lognormal")
    mean = math.exp(mu + sigma ** 2 / 2)
    return mean, mean * math.sqrt(math.expm1(sigma ** 2))


def array_leakage(mu, sigma, cells=CELLS):
    """(mean, sigma) of the array's leakage as the Gaussian sum of independent lognormal cells."""
    mean, spread = lognormal_moments(mu, sigma)
    return cells * mean, math.sqrt(cells) * spread


def error_pct(model, transistors):
    """Model against the transistors, in percent of the transistor figure, as a magnitude."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model <= 0:
        raise ModelError(f"model {model} A and transistors {transistors} A must both be positive leakage")
    return abs(model - transistors) / transistors * 100


# Retention current terms, all drawn from VDDARRAY or VLADDER
TERMS = ("array", "bitline_path", "follower_bias", "ladder", "selector", "footer_driver")


def retention_current(terms):
    """Sum of the retention current terms in amperes; a missing, extra or garbled term raises."""
    missing = [name for name in TERMS if name not in terms]
    extra = [name for name in terms if name not in TERMS]
    if missing or extra:
        raise ModelError(f"retention terms missing {missing}, unknown {extra}")
    total = 0.0
    for name in TERMS:
        value = terms[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"retention term {name} is {value!r}, not a current")
        # A small negative term is a block that returns current, not an error. One far below zero is.
        if value < -1e-9:
            raise ModelError(f"retention term {name} is {value:g} A, a block cannot feed its supply")
        total += value
    return total
