# ==========================================================================
# column.py  read errors, clock to data, glitches and data lines
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy

from trasens import readorder
from trasens.waveform import WaveformError, clock_to_data, crossings, first_crossing, read_wrdata, value_at, vector

SAMPLE_BEFORE_EDGE_NS = 0.5
RWL_WATCH_NS = 4.0
GLITCH_LIMIT = 0.1
WORDLINE_OFF = 0.1
WORDLINE_ON = 0.1
PRECHARGE_OFF = 0.9
SAE_N_READY = 0.9
SAE_N_FALL = (0.9, 0.1)
CURRENT_AFTER_NS = 1.0
CURRENT_SPAN_NS = 0.2
SLICE = "v(xtop.xcore.xslice"
SLICE_SUPPLIES = ("i(vslice)", "i(vamp)", "i(vlatch)")


def _peak(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not numpy.any(chosen):
        raise WaveformError(f"no points between {start:g} and {stop:g}")
    return float(values[chosen].max())


def mean_between(time, values, start, stop):
    """Time average of values from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"{start:g} to {stop:g} is not a span inside the run")
    inside = (time > start) & (time < stop)
    span = numpy.concatenate(([start], time[inside], [stop]))
    level = numpy.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(numpy.trapezoid(level, span) / (stop - start))


def decision(time, data, vdd, edge, period):
    """First crossing of VDD/2 by SO or SOB after SAE rises in one read."""
    fire = first_crossing(time, vector(data, "v(xtop.xcore.sae)"), vdd / 2, "rise", edge, edge + period / 2)
    moments = [found[0] for name in ("so", "sob")
               if (found := crossings(time, vector(data, f"{SLICE}.{name})"), vdd / 2, "either", fire, edge + period))]
    if not moments:
        raise WaveformError(f"neither SO nor SOB crosses VDD/2 in the read at {edge * 1e9:.2f} ns")
    return min(moments)


def slice_current(time, data, moment):
    """Current drawn from the slice's three supplies, averaged over CURRENT_SPAN_NS around moment."""
    drawn = -sum(vector(data, name) for name in SLICE_SUPPLIES)
    half = CURRENT_SPAN_NS * 1e-9 / 2
    return mean_between(time, drawn, moment - half, moment + half)


def data_line_levels(time, data, start, stop):
    """(highest, lowest) level of DL or DLB from start to stop."""
    chosen = (time >= start) & (time <= stop)
    if not numpy.any(chosen):
        raise WaveformError(f"no points between {start:g} and {stop:g}")
    lines = [vector(data, f"{SLICE}.{name})")[chosen] for name in ("dl", "dlb")]
    return max(float(line.max()) for line in lines), min(float(line.min()) for line in lines)


def window(time, data, vdd, edge, period, row, column):
    """Wordline fall against SAE, droop of the high bitline and SAE_N's reset margin of one read.

    The high bitline is the one of the selected pair that is higher when SAE
    fires. Its droop is read from SAE to the end of the high half, when
    precharge takes over.
    """
    sae = vector(data, "v(xtop.xcore.sae)")
    sae_n = vector(data, "v(xtop.xcore.sae_n)")
    wordline = vector(data, f"v(xtop.wl{row})")
    fire = first_crossing(time, sae, vdd / 2, "rise", edge, edge + period / 2)
    off = first_crossing(time, wordline, WORDLINE_OFF * vdd, "fall", edge, edge + period)
    reset = first_crossing(time, sae_n, SAE_N_READY * vdd, "rise", fire, edge + period)

    true, complement = (vector(data, f"{SLICE}.{name}{column})") for name in ("bl", "blb"))
    high = true if value_at(time, true, fire) >= value_at(time, complement, fire) else complement
    chosen = (time >= fire) & (time <= edge + period / 2)
    droop = value_at(time, high, fire) - float(high[chosen].min())
    return off - fire, droop, edge + period - reset


def sae_n_fall(time, data, vdd, edge, period):
    """SAE_N's fall from 90% to 10% of VDD in one read."""
    sae_n = vector(data, "v(xtop.xcore.sae_n)")
    high, low = SAE_N_FALL
    start = first_crossing(time, sae_n, high * vdd, "fall", edge, edge + period)
    return first_crossing(time, sae_n, low * vdd, "fall", start, edge + period) - start


def integrators_restored(time, data, vdd, edge, period, row):
    """How far the lower of the amplifier's DI and DIB stands below VDD when the read's wordline rises through 10% of VDD.

    The restore must have brought both back from the read before by then,
    or the read starts with an offset of its own. Later in the read the
    data lines' split couples onto DI and DIB through the input pair, so
    SAE's own rise is too late a moment to judge the restore.
    """
    opened = first_crossing(time, vector(data, f"v(xtop.wl{row})"), WORDLINE_ON * vdd, "rise", edge, edge + period / 2)
    return vdd - min(value_at(time, vector(data, f"{SLICE}.xsa.{name})"), opened) for name in ("di", "dib"))


def precharge_lead(time, data, vdd, edge, period):
    """Time from PRE_N reaching 90% of VDD to the first wordline passing 10% of VDD in one read.

    Every wordline counts, selected or not, so a glitch on an unselected row
    that comes before the precharge is off reads as a negative lead.
    """
    released = first_crossing(time, vector(data, "v(xtop.pre_n)"), PRECHARGE_OFF * vdd, "rise",
                              edge - period / 2, edge + period / 2)
    rises = []
    for row in range(readorder.ROWS):
        try:
            rises.append(first_crossing(time, vector(data, f"v(xtop.wl{row})"), WORDLINE_ON * vdd, "rise",
                                        edge - period / 2, edge + period / 2))
        except WaveformError:
            continue
    if not rises:
        raise WaveformError(f"no wordline rises in the read at {edge * 1e9:.2f} ns")
    return min(rises) - released


def read_edges(data, vdd, reads, skip=0):
    """(time, period, pattern, reads, rising clock edges) of a run, its reads taken from its pattern.

    The first skip edges start no read. The run must reach the sampling
    point of its last read.
    """
    time = vector(data, "time")
    period = readorder.PERIOD_NS * 1e-9
    pattern = int(round(float(vector(data, "v(pat)")[0])))
    if pattern not in (0, 1):
        raise WaveformError(f"pattern {pattern} is neither 0 nor 1")
    sequence = reads(pattern)
    edges = crossings(time, vector(data, "v(clk_in)"), vdd / 2, "rise")
    if len(edges) < skip + len(sequence):
        raise WaveformError(f"{len(edges)} clock edges for {len(sequence)} reads after {skip} idle cycles")
    edges = edges[skip:skip + len(sequence)]
    if edges[-1] + period - SAMPLE_BEFORE_EDGE_NS * 1e-9 > time[-1]:
        raise WaveformError("the run ends before the last read is sampled")
    return time, period, pattern, sequence, edges


def judge(data, vdd):
    """Figures of one column run, from its waveforms."""
    time, period, pattern, sequence, edges = read_edges(data, vdd, readorder.reads)
    dout = vector(data, "v(dout)")

    # data, clock to data and the slice's current, which counts in the warm-up read too
    wrong, delays, skews, droops, margins, leads, currents, falls, restores = 0, [], [], [], [], [], [], [], []
    for edge, (row, column, expected, measured) in zip(edges, sequence):
        read = int(numpy.interp(edge + period - SAMPLE_BEFORE_EDGE_NS * 1e-9, time, dout) > vdd / 2)
        currents.append(slice_current(time, data, decision(time, data, vdd, edge, period) + CURRENT_AFTER_NS * 1e-9))
        falls.append(sae_n_fall(time, data, vdd, edge, period))
        restores.append(integrators_restored(time, data, vdd, edge, period, row))
        if not measured:
            continue
        skew, droop, margin = window(time, data, vdd, edge, period, row, column)
        skews.append(skew)
        droops.append(droop)
        margins.append(margin)
        leads.append(precharge_lead(time, data, vdd, edge, period))
        wrong += read != expected
        try:
            delays.append(clock_to_data(time, dout, vdd / 2, [edge], period)[0])
        except WaveformError:
            delays.append(period)

    # storage nodes at the end
    flips = 0
    for column in range(readorder.COLUMNS):
        for row in range(readorder.ROWS):
            node = vector(data, f"v(xtop.xcore.xslice.xcol{column}.xcell{row}.q)")
            flips += int(node[-1] > vdd / 2) != readorder.stored(row, column, pattern)

    # wordline and replica wordline glitches
    wordlines = [vector(data, f"v(xtop.wl{row})") for row in range(readorder.ROWS)]
    peaks = [_peak(time, line, 0.0, edges[0]) for line in wordlines]
    for edge, (row, _, _, _) in zip(edges, sequence):
        peaks += [_peak(time, line, edge, edge + period) for other, line in enumerate(wordlines) if other != row]
        peaks.append(_peak(time, vector(data, "v(xtop.xcore.rwl)"), edge - RWL_WATCH_NS * 1e-9, edge))

    # data lines against the rails
    highest, lowest = data_line_levels(time, data, edges[0], min(edges[-1] + period, time[-1]))

    return {
        "read_errors": wrong + flips,
        "dout_errors": wrong,
        "cell_flips": flips,
        "tcq_ns": max(delays) * 1e9,
        "wl_glitch_pct": 100.0 * max(peaks) / vdd,
        "wl_fall_after_sae_ps": max(skews, key=abs) * 1e12,
        "wl_sae_skew_ps": max(abs(skew) for skew in skews) * 1e12,
        "bl_droop_mv": max(droops) * 1e3,
        "sae_n_margin_ns": min(margins) * 1e9,
        "pre_n_lead_ps": min(leads) * 1e12,
        "slice_ua_after_decision": max(currents) * 1e6,
        "sae_n_fall_ps": max(falls) * 1e12,
        "di_below_vdd_at_wl_mv": max(restores) * 1e3,
        "dl_above_vdd_mv": (highest - vdd) * 1e3,
        "dl_below_vss_mv": -lowest * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    data = read_wrdata(folder / "column.dat")
    if vdd is None:
        vdd = float(vector(data, "v(vdd_slice)").max())
    for name, value in judge(data, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        sys.exit(f"column: {error}")
