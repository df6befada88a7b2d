# ==========================================================================
# estimator.py  propagation of variance, Cp and Cpk
# ==========================================================================
"""Yield estimate from per-device mismatch sensitivities.

Each figure's variance is the sum of its sensitivities squared, each
weighted by its parameter's sigma (Remarks on Statistical Design Centering,
section IV-A4, equation 19, with uncorrelated parameters). Capability indices
and the global index follow the WATSON yield-aware synthesis paper, section
5.1, equations 9 to 12.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

SENSITIVITY_COLUMNS = ("figure", "device", "parameter", "sigma", "sensitivity")
NOMINAL_COLUMNS = ("name", "value")


class TableError(ValueError):
    """A sensitivity or nominal table that is missing or can't be read."""


@dataclass(frozen=True)
class Term:
    figure: str
    device: str
    parameter: str
    sigma: float
    sensitivity: float

    @property
    def contribution(self):
        return self.sensitivity * self.sigma


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def table_rows(path, columns, blank=()):
    """Rows of a CSV table with exactly these columns. Only the columns named in blank may be empty."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise TableError(f"{path}: header is {reader.fieldnames}, expected {list(columns)}")
        rows = list(reader)
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None or (value.strip() == "" and name not in blank) for name, value in row.items()):
            raise TableError(f"{path}, line {number}: wrong number of fields")
    return rows


def table_number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}, line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}, line {number}: {text!r} is not finite")
    return value


def read_sensitivities(path):
    terms = []
    for number, row in enumerate(table_rows(path, SENSITIVITY_COLUMNS), start=2):
        sigma = table_number(path, number, row["sigma"])
        if sigma <= 0:
            raise TableError(f"{path}, line {number}: sigma must be positive")
        terms.append(Term(row["figure"], row["device"], row["parameter"], sigma,
                          table_number(path, number, row["sensitivity"])))
    return terms


def read_nominal(path):
    values = {}
    for number, row in enumerate(table_rows(path, NOMINAL_COLUMNS), start=2):
        if row["name"] in values:
            raise TableError(f"{path}, line {number}: {row['name']} is given twice")
        values[row["name"]] = table_number(path, number, row["value"])
    return values


def write_sensitivities(path, terms):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SENSITIVITY_COLUMNS)
        for term in terms:
            writer.writerow([term.figure, term.device, term.parameter, f"{term.sigma:.6e}", f"{term.sensitivity:.6e}"])


def write_nominal(path, values):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(NOMINAL_COLUMNS)
        for name, value in values.items():
            writer.writerow([name, f"{value:.6e}"])


# --------------------------------------------------------------------------
# Propagation of variance
# --------------------------------------------------------------------------

def sigma(terms, figure):
    """Standard deviation of one figure from its first-order terms."""
    chosen = [term for term in terms if term.figure == figure]
    if not chosen:
        raise TableError(f"no sensitivity of {figure} in the table")
    return math.sqrt(sum(term.contribution ** 2 for term in chosen))


def components(terms, figure, by="device"):
    """Each device's (or parameter's) share of the figure's sigma, largest first."""
    shares = {}
    for term in terms:
        if term.figure == figure:
            key = getattr(term, by)
            shares[key] = shares.get(key, 0.0) + term.contribution ** 2
    return sorted(((key, math.sqrt(value)) for key, value in shares.items()), key=lambda item: -item[1])


def root_sum_square(*values):
    return math.sqrt(sum(value * value for value in values))


# --------------------------------------------------------------------------
# Capability
# --------------------------------------------------------------------------

def cp(std, lower, upper):
    """Process capability of a figure with two limits."""
    if std <= 0:
        raise ValueError("sigma must be positive")
    return (upper - lower) / (6.0 * std)


def cpk(mean, std, lower=None, upper=None):
    """Capability index about the nearer limit. One limit may be None."""
    if std <= 0:
        raise ValueError("sigma must be positive")
    if lower is None and upper is None:
        raise ValueError("a capability index needs at least one limit")
    distances = [distance for distance in (None if upper is None else upper - mean,
                                           None if lower is None else mean - lower) if distance is not None]
    return min(distances) / (3.0 * std)


def global_cpk(indices):
    """The lowest index of all figures, and the figure that sets it."""
    if not indices:
        raise ValueError("no capability index to take the minimum of")
    figure = min(indices, key=lambda name: indices[name])
    return indices[figure], figure


def failure_rate(index):
    """One-sided failure probability Phi(-3 Cpk)."""
    return 0.5 * math.erfc(3.0 * index / math.sqrt(2.0))


# --------------------------------------------------------------------------
# Read path
# --------------------------------------------------------------------------

def margin_sigma(sigma_offset, slope, sigma_timer, sigma_cell):
    """Input-referred spread of the sensing margin (V)."""
    return root_sum_square(sigma_offset, slope * sigma_timer, sigma_cell)


def margin_capability(split, offset_mean, std):
    """Cp and Cpk of the sensing margin.

    The amplifier's error (offset, timer spread times slope, cell spread) must
    stay inside plus or minus the mean split, since a 1 and a 0 are read with
    splits of opposite sign. With no systematic offset, Cpk is the mean split
    over three sigma.
    """
    return cp(std, -split, split), cpk(offset_mean, std, -split, split)


def clock_to_data_capability(mean, std, limit):
    return cpk(mean, std, upper=limit)
