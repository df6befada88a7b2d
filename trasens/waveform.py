# ==========================================================================
# waveform.py  crossings, splits and settling from transient data
# ==========================================================================

import math
import os
import sys
from pathlib import Path

import numpy


class WaveformError(ValueError):
    """Data that can't be read, or a measurement with nothing to find."""


# --------------------------------------------------------------------------
# Reading ngspice wrdata files
# --------------------------------------------------------------------------

def read_wrdata(path):
    """{vector name: array} of a file that wrdata wrote with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise WaveformError(f"{path}: no vector names on the first line")
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns of data under {len(names)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError(f"{path}: data holds a value that is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name} in the data") from None


def post_script(name, judge, errors):
    """Post script of a bench: judge's figures of SIGNOFF_DIR/NAME.dat, printed as name = value.

    An error of one of the given types ends the script with a message and a
    non-zero status, so that signoff fails the run.
    """
    try:
        figures = judge(read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat"))
    except errors as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

def crossings(time, values, level, edge="rise", start=-math.inf, stop=math.inf):
    """Times at which values pass level on a rising or falling edge, by linear interpolation."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge is rise, fall or either, not {edge!r}")
    above = values > level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge != "either" and rising != (edge == "rise"):
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            found.append(float(moment))
    return found


def first_crossing(time, values, level, edge="rise", start=-math.inf, stop=math.inf):
    found = crossings(time, values, level, edge, start, stop)
    if not found:
        raise WaveformError(f"no {edge} through {level:g} between {start:g} and {stop:g}")
    return found[0]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} lies outside the run")
    return float(numpy.interp(moment, time, values))


def slope_at(time, values, moment, window):
    """Least-squares slope of values over moment plus or minus half a window."""
    chosen = (time >= moment - window / 2) & (time <= moment + window / 2)
    if numpy.count_nonzero(chosen) < 3:
        raise WaveformError(f"fewer than three points within {window:g} of {moment:g}")
    return float(numpy.polyfit(time[chosen], values[chosen], 1)[0])


# --------------------------------------------------------------------------
# Read path measurements
# --------------------------------------------------------------------------

def split_at(time, high, low, moment, window):
    """Split (high minus low) at moment, and its slope over the window that ends there.

    The slope is taken before the moment because the amplifier's kickback
    moves both inputs once it fires.
    """
    difference = high - low
    return value_at(time, difference, moment), slope_at(time, difference, moment - window / 2, window)


def clock_to_data(time, data, level, edges, period):
    """Delay from each clock edge to data's first crossing of level within the same cycle."""
    delays = []
    for edge in edges:
        change = crossings(time, data, level, "either", edge, edge + period)
        if not change:
            raise WaveformError(f"data does not move in the cycle after {edge:g}")
        delays.append(change[0] - edge)
    return delays


def worst(named):
    """(name, value) of the largest value; the first of equal ones."""
    if not named:
        raise WaveformError("nothing to pick a worst from")
    name = max(named, key=lambda key: named[key])
    return name, named[name]


def settled(early, late, tolerance):
    """Whether two readings of a settling quantity agree within a relative tolerance."""
    if late == 0:
        raise WaveformError("the later reading is zero")
    return abs(early - late) / abs(late) <= tolerance


# --------------------------------------------------------------------------
# Wordline window
# --------------------------------------------------------------------------

def wordline_window(time, wordline, vdd, start=-math.inf, stop=math.inf):
    """Rise through half of VDD, start of the fall (90% of VDD) and end of the fall (10%) of one wordline pulse."""
    rise = first_crossing(time, wordline, 0.5 * vdd, "rise", start, stop)
    falling = first_crossing(time, wordline, 0.9 * vdd, "fall", rise, stop)
    fall = first_crossing(time, wordline, 0.1 * vdd, "fall", falling, stop)
    return rise, falling, fall


def split_at_window_end(time, wordline, high, low, vdd, span, start=-math.inf, stop=math.inf):
    """Split when the wordline falls through 10% of VDD, and the bitline slope before the fall.

    The slope is fitted over the span that ends where the wordline starts to
    fall, because a shift of the whole falling edge moves the split by the
    full cell current. The split comes back positive whichever bitline
    falls, and the slope takes the same sign, so a split that shrinks before
    the fall gives a negative slope.
    """
    rise, falling, fall = wordline_window(time, wordline, vdd, start, stop)
    difference = high - low
    split = value_at(time, difference, fall)
    if split == 0:
        raise WaveformError(f"no split at {fall:g}")
    sign = 1.0 if split > 0 else -1.0
    slope = slope_at(time, difference, falling - span / 2, span)
    return {"rise": rise, "fall": fall, "window": fall - rise, "split": sign * split, "slope": sign * slope}


# --------------------------------------------------------------------------
# Sense amplifier stages
# --------------------------------------------------------------------------

def reset_exit(time, out, out_b, level, start=-math.inf):
    """First moment after start at which either output of a latch rises through level."""
    moments = [found[0] for found in (crossings(time, out, level, "rise", start), crossings(time, out_b, level, "rise", start))
               if found]
    if not moments:
        raise WaveformError(f"neither output rises through {level:g} after {start:g}")
    return min(moments)


def differential_gain(output_plus, output_minus, input_plus, input_minus):
    """Gain from two readings at inputs of opposite sign, which cancels a stage's own offset."""
    change = input_plus - input_minus
    if change == 0:
        raise WaveformError("the two inputs are equal")
    return (output_plus - output_minus) / change
