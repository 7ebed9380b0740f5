import math
from pathlib import Path

import numpy as np
import pytest

import hold_failure
import leakage
import read_error

CASES = Path(__file__).parent / "cases" / "model"


# lognormal fit and Gaussian sum

def test_lognormal_fit_recovers_known_parameters():
    rng = np.random.default_rng(7)
    mu, sigma = math.log(2e-12), 0.6
    fitted_mu, fitted_sigma = leakage.fit_lognormal(rng.lognormal(mu, sigma, 20000))
    assert fitted_mu == pytest.approx(mu, abs=0.02)
    assert fitted_sigma == pytest.approx(sigma, rel=0.03)


def test_lognormal_moments_known_answer():
    mean, spread = leakage.lognormal_moments(math.log(1e-12), 1.0)
    assert mean == pytest.approx(1e-12 * math.exp(0.5), rel=1e-9)
    assert spread == pytest.approx(mean * math.sqrt(math.e - 1), rel=1e-9)


def test_gaussian_sum_of_identical_cells():
    mean, spread = leakage.array_leakage(math.log(3e-12), 0.0)
    assert mean == pytest.approx(256 * 3e-12, rel=1e-12)
    assert spread == 0


def test_gaussian_sum_against_sampled_arrays():
    rng = np.random.default_rng(11)
    mu, sigma = math.log(1e-12), 0.8
    arrays = rng.lognormal(mu, sigma, (4000, 256)).sum(axis=1)
    mean, spread = leakage.array_leakage(mu, sigma)
    assert mean == pytest.approx(arrays.mean(), rel=0.01)
    assert spread == pytest.approx(arrays.std(), rel=0.05)
    # sigma of the sum grows as the square root of the cell count, not the count
    assert spread == pytest.approx(16 * leakage.lognormal_moments(mu, sigma)[1], rel=1e-9)


def test_error_is_a_magnitude_in_both_orders():
    assert leakage.error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert leakage.error_pct(1.0e-9, 1.1e-9) == pytest.approx(100 / 11)
    assert leakage.error_pct(0.5e-9, 1.0e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("currents", [[1e-12], [1e-12, -1e-13, 2e-12], [1e-12, float("nan")], [1e-12, 0.0]])
def test_bad_cell_currents_fail(currents):
    with pytest.raises(leakage.ModelError):
        leakage.fit_lognormal(currents)


@pytest.mark.parametrize("model, transistors", [(1e-9, 0.0), (0.0, 1e-9), (float("nan"), 1e-9)])
def test_error_needs_two_leakages(model, transistors):
    with pytest.raises(leakage.ModelError):
        leakage.error_pct(model, transistors)


# retention current terms

def terms():
    return {"array": 0.6e-6, "bitline_path": 0.04e-6, "follower_bias": 0.64e-6, "ladder": 0.67e-6,
            "selector": 0.02e-6, "footer_driver": 0.01e-6}


def test_retention_current_sums_every_term():
    assert leakage.retention_current(terms()) == pytest.approx(1.98e-6)


@pytest.mark.parametrize("change", [{"ladder": None}, {"ladder": "0.67u"}, {"ladder": float("nan")},
                                    {"ladder": -1e-6}, {"spare": 1e-9}])
def test_missing_or_garbled_term_fails(change):
    broken = terms()
    for name, value in change.items():
        if value is None:
            del broken[name]
        else:
            broken[name] = value
    with pytest.raises(leakage.ModelError):
        leakage.retention_current(broken)


# retention failure against code

def test_failure_probability_at_known_margins():
    assert hold_failure.cell_failure(0.0, 10.0) == pytest.approx(0.5)
    assert hold_failure.cell_failure(30.0, 10.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert hold_failure.cell_failure(-30.0, 10.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)
    # one of 256 cells: 1 - (1 - p)^256
    expected = 1 - (1 - 1.3499e-3) ** 256
    assert 10 ** hold_failure.array_failure_log10(30.0, 10.0) == pytest.approx(expected, rel=1e-3)
    # far margins stay finite instead of underflowing to zero
    assert hold_failure.array_failure_log10(400.0, 10.0) == pytest.approx(
        math.log10(256) + hold_failure.norm.logsf(40.0) / math.log(10), rel=1e-9)


def test_failure_falls_with_margin():
    assert hold_failure.array_failure_log10(40.0, 10.0) < hold_failure.array_failure_log10(30.0, 10.0)


def test_margin_spread_from_table():
    table = hold_failure.read_margins(CASES / "hold_margin_known.csv")
    mean, sigma = hold_failure.margin_spread(table, 2, 125)
    assert mean == pytest.approx(30.0)
    assert sigma == pytest.approx(10.0)
    with pytest.raises(leakage.ModelError):
        hold_failure.margin_spread(table, 3, 125)


@pytest.mark.parametrize("name", ["hold_margin_garbled.csv", "hold_margin_repeated.csv", "absent.csv"])
def test_bad_margin_table_fails(name):
    with pytest.raises(leakage.ModelError):
        hold_failure.read_margins(CASES / name)


def test_project_margin_table_reads():
    table = hold_failure.read_margins(hold_failure.Path(__file__).parent.parent / "tools" / "hold_margin.csv")
    assert set(hold_failure.failure_by_code(table, 125)) == set(range(16))


# read error

def test_read_error_known_answer():
    # 30 mV against 8 mV offset and 6 mV noise is 3 sigma
    assert read_error.read_error_log10(30e-3, 8e-3, 6e-3) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert read_error.read_error_log10(60e-3, 8e-3, 6e-3) < read_error.read_error_log10(30e-3, 8e-3, 6e-3)


def test_offset_table():
    assert read_error.read_offset_sigma(CASES / "offset_known.csv") == pytest.approx(8e-3)


@pytest.mark.parametrize("name", ["offset_garbled.csv", "offset_wrong_unit.csv", "absent.csv"])
def test_bad_offset_table_fails(name):
    with pytest.raises(leakage.ModelError):
        read_error.read_offset_sigma(CASES / name)
