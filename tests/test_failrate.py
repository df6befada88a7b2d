# ==========================================================================
# test_failrate.py  error model equations and the amplifier's noise
# ==========================================================================

import math
import os
import re
from pathlib import Path

import numpy
import pytest

from trasens import failrate, model
from trasens.waveform import read_wrdata, vector

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# slope 2 V/ns over 0.3 ns gives 600 mV
NOMINAL = {"slope_v_s": 2e9, "edge_slope_v_s": 3e9, "t_window_s": 0.3e-9, "sigma_os_v": 0.005, "sigma_t_s": 5e-12,
           "sigma_cell_v": 0.04, "sigma_n_v": 0.001}


# --------------------------------------------------------------------------
# Equations
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(4.5, 3.398e-6), (3.0, 1.350e-3), (1.0, 0.15866), (0.0, 0.5)])
def test_failures_on_known_ratios(ratio, expected):
    assert failrate.failures_per_read(ratio * 0.02, 0.02) == pytest.approx(expected, rel=1e-3)


def test_prediction_on_known_values():
    result = failrate.predict(NOMINAL)
    assert result["mu_split_v"] == pytest.approx(0.6, rel=1e-12)
    # 5, 3e9 * 5e-12 = 15, 40 and 1 mV
    assert result["sigma_total_v"] == pytest.approx(math.sqrt(25 + 225 + 1600 + 1) * 1e-3, rel=1e-12)
    assert result["fail_per_read"] == pytest.approx(0.5 * math.erfc(0.6 / result["sigma_total_v"] / math.sqrt(2)), rel=1e-9)


def test_timing_term_takes_the_edge_slope():
    steeper = dict(NOMINAL, edge_slope_v_s=6e9)
    assert failrate.predict(steeper)["mu_split_v"] == pytest.approx(0.6)
    assert failrate.predict(steeper)["sigma_total_v"] == pytest.approx(math.sqrt(25 + 900 + 1600 + 1) * 1e-3)


def test_margin_error_in_both_orders():
    assert failrate.margin_error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert failrate.margin_error_pct(0.5, 0.55) == pytest.approx(100 * 0.05 / 0.55)
    with pytest.raises(failrate.ModelError):
        failrate.margin_error_pct(0.5, 0.0)


def test_noise_moves_the_result_as_the_equation_says():
    # sigma_n alone at 40 mV against 400 mV is 10 sigma, and with 30 mV more
    # of other terms the total is the root sum of squares
    quiet = dict(NOMINAL, sigma_os_v=0.0, sigma_t_s=0.0, sigma_cell_v=0.0, sigma_n_v=0.0, t_window_s=0.2e-9)
    assert failrate.predict(dict(quiet, sigma_n_v=0.04))["fail_per_read"] == pytest.approx(0.5 * math.erfc(10 / math.sqrt(2)),
                                                                                        rel=1e-6)
    assert failrate.predict(dict(quiet, sigma_n_v=0.04, sigma_cell_v=0.03))["sigma_total_v"] == pytest.approx(0.05)
    louder = failrate.predict(dict(NOMINAL, sigma_n_v=0.1))
    assert louder["fail_per_read"] > failrate.predict(NOMINAL)["fail_per_read"] * 1e3


@pytest.mark.parametrize("name", sorted(failrate.BLOCK_FIGURES))
def test_missing_block_figure_fails(name):
    figures = dict(NOMINAL)
    del figures[name]
    with pytest.raises(failrate.ModelError, match=name):
        failrate.predict(figures)


@pytest.mark.parametrize("value", ["0.6 V", None, float("nan"), float("inf"), -1e-3])
def test_garbled_block_figure_fails(value):
    with pytest.raises(failrate.ModelError):
        failrate.predict(dict(NOMINAL, sigma_cell_v=value))


def test_edge_slope_of_a_shrinking_split_is_taken():
    shrinking = failrate.predict(dict(NOMINAL, edge_slope_v_s=-3e9))
    assert shrinking == pytest.approx(failrate.predict(NOMINAL))
    with pytest.raises(failrate.ModelError):
        failrate.predict(dict(NOMINAL, slope_v_s=-2e9))


def test_zero_slope_or_window_fails():
    for name in ("slope_v_s", "t_window_s", "edge_slope_v_s"):
        with pytest.raises(failrate.ModelError):
            failrate.predict(dict(NOMINAL, **{name: 0.0}))


# --------------------------------------------------------------------------
# Noise integration
# --------------------------------------------------------------------------

def test_white_noise_over_a_window():
    # 10 nV/sqrt(Hz) over 100 ps: noise bandwidth 5 GHz, 0.707 mV
    frequency = numpy.linspace(0, 2e12, 2_000_001)
    sigma = failrate.integrated_noise(frequency, numpy.full(frequency.shape, 10e-9), 100e-12)
    assert sigma == pytest.approx(10e-9 * math.sqrt(5e9), rel=0.01)
    # four times the window, half the noise
    assert failrate.integrated_noise(frequency, numpy.full(frequency.shape, 10e-9), 400e-12) == pytest.approx(sigma / 2, rel=0.01)


def test_garbled_spectrum_fails():
    frequency = numpy.array([1e6, 1e7, 1e8])
    with pytest.raises(failrate.ModelError):
        failrate.integrated_noise(frequency, numpy.array([1e-8, numpy.nan, 1e-8]), 1e-10)
    with pytest.raises(failrate.ModelError):
        failrate.integrated_noise(frequency[::-1], numpy.full(3, 1e-8), 1e-10)
    with pytest.raises(failrate.ModelError):
        failrate.integrated_noise(frequency, numpy.full(2, 1e-8), 1e-10)
    with pytest.raises(failrate.ModelError):
        failrate.integrated_noise(frequency, numpy.full(3, 1e-8), 0.0)


# --------------------------------------------------------------------------
# Amplifier noise in ngspice
# --------------------------------------------------------------------------

def amplifier_noise(ngspice, tmp_path, width):
    """sigma_n at tt over 200 ps, with the input pair at the given width."""
    cells = (ROOT / "cells" / "sense_amp.sp").read_text()
    cells, count = re.subn(r"^(XMN[12] .* sg13_lv_nmos) w=\S+", rf"\1 w={width}", cells, flags=re.M)
    assert count == 2
    kit = Path(os.environ["PDK_ROOT"], MODELS)
    deck = "\n".join([
        "* amplifier noise at one input-pair width",
        f".lib {kit / 'cornerMOSlv.lib'} mos_tt",
        f".lib {kit / 'cornerRES.lib'} res_typ",
        ".option klu",
        *model.noise_circuit(1.2),
        cells,
        ".control",
        "op",
        "noise v(xnsa.dib,xnsa.di) vnbl dec 20 1e5 1e11",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata noise.dat inoise_spectrum",
        "quit", ".endc", ".end", ""])
    code, log = ngspice(deck)
    assert code == 0, log
    data = read_wrdata(tmp_path / "noise.dat")
    return failrate.integrated_noise(vector(data, "frequency"), vector(data, "inoise_spectrum"), 200e-12)


def test_noise_falls_as_the_input_pair_grows(ngspice, tmp_path):
    design = amplifier_noise(ngspice, tmp_path, "5u")
    wider = amplifier_noise(ngspice, tmp_path, "20u")
    assert 0.1e-3 < design < 5e-3
    assert wider < 0.95 * design
