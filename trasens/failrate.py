# ==========================================================================
# failrate.py  error model of the read and its failure rate
# ==========================================================================
"""Split at the wordline's fall and its spread, from block figures.

    mu_split      = S * t_window
    sigma_total^2 = sigma_os^2 + (S_edge * sigma_t)^2 + sigma_cell^2 + sigma_n^2
    failures      = Phi(-mu_split / sigma_total)

S is the mean rate at which the bitline split grows over the wordline's
window in the column block run, and t_window is that window in the timer's
block run, both from the wordline's rise through half of VDD to its fall
through half of VDD. A shift of the wordline's fall moves the split by the
slope just before the fall (S_edge), which is steeper than the mean because
the cell conducts little while the wordline rises, so the timing term takes
S_edge.
"""

import math

import numpy

from trasens import estimator


class ModelError(ValueError):
    """A block figure that is missing, not a number, or out of its range."""


# figures of the block runs, and whether each must be above zero; None
# takes either sign but not zero
BLOCK_FIGURES = {
    "slope_v_s": True,
    # A bitline that the read before left low makes the split shrink before
    # the wordline's fall. The timing term takes the square, and the model
    # then stands against the whole read as it is.
    "edge_slope_v_s": None,
    "t_window_s": True,
    "sigma_os_v": False,
    "sigma_t_s": False,
    "sigma_cell_v": False,
    "sigma_n_v": False,
}


# --------------------------------------------------------------------------
# Equations
# --------------------------------------------------------------------------

def mean_split(slope, window):
    return slope * window


def total_sigma(sigma_os, edge_slope, sigma_t, sigma_cell, sigma_n):
    return math.sqrt(sigma_os ** 2 + (edge_slope * sigma_t) ** 2 + sigma_cell ** 2 + sigma_n ** 2)


def failures_per_read(mu, sigma):
    """Phi(-mu / sigma), the chance that the spread outweighs the mean split: the rate at Cpk = mu / (3 sigma)."""
    if sigma <= 0:
        raise ModelError("sigma_total must be positive")
    return estimator.failure_rate(mu / (3.0 * sigma))


def margin_error_pct(model_split, circuit_split):
    if circuit_split == 0:
        raise ModelError("the whole circuit's split is zero")
    return 100.0 * abs(model_split - circuit_split) / abs(circuit_split)


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def integrated_noise(frequency, density, window):
    """Input-referred noise (V rms) of an integration over a window, from a .noise spectrum (V/sqrt(Hz)).

    Integrating for a time T weights the spectrum by sinc^2(pi f T), whose
    noise bandwidth is 1/(2T).
    """
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("the noise spectrum needs at least two points of frequency and density")
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(numpy.diff(frequency) > 0)):
        raise ModelError("the noise spectrum is not finite or not in rising frequency")
    if window <= 0:
        raise ModelError("the integration window must be positive")
    weighted = density ** 2 * numpy.sinc(frequency * window) ** 2
    return math.sqrt(float(numpy.sum((weighted[1:] + weighted[:-1]) / 2 * numpy.diff(frequency))))


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def checked(figures):
    """The block figures, each present, finite and in range."""
    values = {}
    for name, positive in BLOCK_FIGURES.items():
        if name not in figures:
            raise ModelError(f"no block figure {name}")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name} is {figures[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        if value == 0 and positive is not False or value < 0 and positive is not None:
            raise ModelError(f"{name} is {value:g}, out of range")
        values[name] = value
    return values


def predict(figures):
    """mu_split, sigma_total and failures per read from the block figures."""
    values = checked(figures)
    mu = mean_split(values["slope_v_s"], values["t_window_s"])
    sigma = total_sigma(values["sigma_os_v"], values["edge_slope_v_s"], values["sigma_t_s"], values["sigma_cell_v"],
                        values["sigma_n_v"])
    return {"mu_split_v": mu, "sigma_total_v": sigma, "fail_per_read": failures_per_read(mu, sigma)}
