# ==========================================================================
# test_waveform.py  crossings, splits and settling on known signals
# ==========================================================================

from pathlib import Path

import numpy
import pytest

from trasens import waveform

CASES = Path(__file__).parent / "cases"
TIME = numpy.linspace(0, 4e-9, 4001)


# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

def test_rising_and_falling_crossings_of_a_triangle():
    values = numpy.where(TIME < 2e-9, TIME / 2e-9, (4e-9 - TIME) / 2e-9)
    assert waveform.first_crossing(TIME, values, 0.25, "rise") == pytest.approx(0.5e-9)
    assert waveform.first_crossing(TIME, values, 0.25, "fall") == pytest.approx(3.5e-9)
    assert waveform.crossings(TIME, values, 0.25, "either") == pytest.approx([0.5e-9, 3.5e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.first_crossing(TIME, values, 0.25, "rise", start=1e-9)


def test_split_and_slope_at_sense_enable():
    high = numpy.full_like(TIME, 1.2)
    low = 1.2 - 0.2e9 * TIME
    split, slope = waveform.split_at(TIME, high, low, 1e-9, 0.2e-9)
    assert split == pytest.approx(0.2)
    assert slope == pytest.approx(0.2e9)
    split, slope = waveform.split_at(TIME, low, high, 1e-9, 0.2e-9)
    assert split == pytest.approx(-0.2)
    assert slope == pytest.approx(-0.2e9)


def test_split_of_a_bending_bitline_uses_the_local_slope():
    low = 1.2 - 0.1 * (1 - numpy.exp(-TIME / 1e-9))
    split, slope = waveform.split_at(TIME, numpy.full_like(TIME, 1.2), low, 2e-9, 0.1e-9)
    assert split == pytest.approx(0.1 * (1 - numpy.exp(-2)), rel=1e-4)
    assert slope == pytest.approx(0.1 / 1e-9 * numpy.exp(-1.95), rel=1e-3)


def test_slope_ignores_kickback_after_the_moment():
    low = numpy.where(TIME < 1e-9, 1.2 - 0.2e9 * TIME, 1.0 - 2e9 * (TIME - 1e-9))
    _, slope = waveform.split_at(TIME, numpy.full_like(TIME, 1.2), low, 1e-9, 0.1e-9)
    assert slope == pytest.approx(0.2e9, rel=1e-3)


def test_value_outside_run_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(TIME, TIME, 5e-9)


# --------------------------------------------------------------------------
# Clock to data
# --------------------------------------------------------------------------

def _square(edges, width, time):
    return sum(((time >= edge) & (time < edge + width)).astype(float) for edge in edges)


def test_clock_to_data_per_cycle():
    time = numpy.linspace(0, 40e-9, 40001)
    clock = _square([10e-9, 20e-9, 30e-9], 5e-9, time) * 1.2
    data = (_square([12.0e-9], 10.5e-9, time)) * 1.2
    edges = waveform.crossings(time, clock, 0.6, "rise")
    assert edges == pytest.approx([10e-9, 20e-9, 30e-9], abs=2e-12)
    delays = waveform.clock_to_data(time, data, 0.6, edges[:2], 10e-9)
    assert delays == pytest.approx([2.0e-9, 2.5e-9], abs=2e-12)
    with pytest.raises(waveform.WaveformError, match="does not move"):
        waveform.clock_to_data(time, data, 0.6, edges, 10e-9)


@pytest.mark.parametrize("named", [{"a": 2.0, "b": 2.5}, {"b": 2.5, "a": 2.0}])
def test_worst_in_both_orders(named):
    assert waveform.worst(named) == ("b", 2.5)


# --------------------------------------------------------------------------
# Settling
# --------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, tolerance, expected", [
    (10.4, 10.0, 0.05, True), (10.0, 10.4, 0.05, True), (10.6, 10.0, 0.05, False),
    (10.0, 10.6, 0.05, False), (20.0, 10.0, 0.05, False)])
def test_settled(early, late, tolerance, expected):
    assert waveform.settled(early, late, tolerance) is expected


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def test_read_wrdata():
    data = waveform.read_wrdata(CASES / "wave_ok.dat")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert waveform.vector(data, "V(B)")[1] == pytest.approx(1.1)
    with pytest.raises(waveform.WaveformError):
        waveform.vector(data, "v(c)")


@pytest.mark.parametrize("name", ["wave_garbled.dat", "absent.dat", "linear.csv"])
def test_bad_wrdata_fails(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / name)
