# ==========================================================================
# test_estimator.py  propagation of variance and capability indices
# ==========================================================================

import math
from pathlib import Path

import numpy
import pytest

from trasens import estimator

CASES = Path(__file__).parent / "cases"


# --------------------------------------------------------------------------
# Propagation of variance
# --------------------------------------------------------------------------

def test_linear_function_of_known_variance():
    terms = estimator.read_sensitivities(CASES / "linear.csv")
    expected = math.sqrt((2.0 * 0.003) ** 2 + (1.5 * 0.004) ** 2 + (0.2 * 0.01) ** 2)
    assert estimator.sigma(terms, "f") == pytest.approx(expected, rel=1e-9)
    assert estimator.sigma(terms, "g") == pytest.approx(0.03, rel=1e-9)


def test_linear_function_against_sampling():
    terms = [term for term in estimator.read_sensitivities(CASES / "linear.csv") if term.figure == "f"]
    draws = numpy.random.default_rng(11).standard_normal((200_000, len(terms)))
    values = draws @ numpy.array([term.contribution for term in terms])
    assert estimator.sigma(terms, "f") == pytest.approx(values.std(), rel=0.01)


def test_components_largest_first():
    terms = estimator.read_sensitivities(CASES / "linear.csv")
    shares = estimator.components(terms, "f")
    assert [device for device, _ in shares] == ["m2", "m1"]
    assert shares[0][1] == pytest.approx(math.hypot(0.006, 0.002))


def test_unknown_figure_fails():
    terms = estimator.read_sensitivities(CASES / "linear.csv")
    with pytest.raises(estimator.TableError):
        estimator.sigma(terms, "absent")


# --------------------------------------------------------------------------
# Capability and failure rate
# --------------------------------------------------------------------------

@pytest.mark.parametrize("index, failures", [(1.00, 1.35e-3), (1.50, 3.40e-6), (0.0, 0.5), (1.25, 8.84e-5)])
def test_failure_rate_of_cpk(index, failures):
    assert estimator.failure_rate(index) == pytest.approx(failures, rel=0.01)


def test_cpk_uses_nearer_limit():
    assert estimator.cpk(2.0, 0.5, lower=0.0, upper=3.5) == pytest.approx(1.0)
    assert estimator.cpk(1.5, 0.5, lower=0.0, upper=3.5) == pytest.approx(1.0)
    assert estimator.cpk(3.0, 0.1, upper=3.5) == pytest.approx(0.5 / 0.3)
    assert estimator.cpk(0.3, 0.1, lower=0.0) == pytest.approx(1.0)


def test_cp_two_limits():
    assert estimator.cp(0.5, -1.5, 1.5) == pytest.approx(1.0)


def test_margin_capability_is_split_over_three_sigma():
    std = estimator.margin_sigma(0.0047, 1.0e8, 1.2e-10, 0.012)
    assert std == pytest.approx(math.sqrt(0.0047 ** 2 + 0.012 ** 2 + 0.012 ** 2))
    cp, cpk = estimator.margin_capability(0.100, 0.0, std)
    assert cpk == pytest.approx(0.100 / (3 * std))
    assert cp == pytest.approx(cpk)
    _, shifted = estimator.margin_capability(0.100, 0.002, std)
    assert shifted == pytest.approx(0.098 / (3 * std))
    _, shifted_other_way = estimator.margin_capability(0.100, -0.002, std)
    assert shifted_other_way == pytest.approx(shifted)


@pytest.mark.parametrize("indices", [{"margin": 1.2, "tcq": 2.4}, {"tcq": 2.4, "margin": 1.2}])
def test_global_is_minimum_in_both_orders(indices):
    assert estimator.global_cpk(indices) == (1.2, "margin")


@pytest.mark.parametrize("indices", [{"margin": 3.1, "tcq": 1.7}, {"tcq": 1.7, "margin": 3.1}])
def test_global_minimum_other_figure(indices):
    assert estimator.global_cpk(indices) == (1.7, "tcq")


def test_bad_sigma_and_limits():
    with pytest.raises(ValueError):
        estimator.cpk(1.0, 0.0, upper=2.0)
    with pytest.raises(ValueError):
        estimator.cpk(1.0, 0.1)
    with pytest.raises(ValueError):
        estimator.global_cpk({})


# --------------------------------------------------------------------------
# Tables that can't be read
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["absent.csv", "garbled.csv", "short_row.csv", "wrong_header.csv"])
def test_bad_sensitivity_table_fails(name):
    with pytest.raises(estimator.TableError, match=name):
        estimator.read_sensitivities(CASES / name)


def test_nominal_table():
    assert estimator.read_nominal(CASES / "nominal.csv") == {"split": 0.12, "slope": 0.2e9}
    with pytest.raises(estimator.TableError, match="twice"):
        estimator.read_nominal(CASES / "nominal_twice.csv")
    with pytest.raises(estimator.TableError):
        estimator.read_nominal(CASES / "absent.csv")


def test_round_trip(tmp_path):
    terms = estimator.read_sensitivities(CASES / "linear.csv")
    estimator.write_sensitivities(tmp_path / "table.csv", terms)
    again = estimator.read_sensitivities(tmp_path / "table.csv")
    assert estimator.sigma(again, "f") == pytest.approx(estimator.sigma(terms, "f"), rel=1e-6)
