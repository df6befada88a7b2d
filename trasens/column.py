# ==========================================================================
# column.py  read errors, clock to data and glitches
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy

from trasens import readorder
from trasens.waveform import WaveformError, clock_to_data, crossings, read_wrdata, vector

SAMPLE_BEFORE_EDGE_NS = 0.5
RWL_WATCH_NS = 4.0
GLITCH_LIMIT = 0.1


def _peak(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not numpy.any(chosen):
        raise WaveformError(f"no points between {start:g} and {stop:g}")
    return float(values[chosen].max())


def judge(data, vdd):
    """Figures of one column run, from its waveforms."""
    time = vector(data, "time")
    period = readorder.PERIOD_NS * 1e-9
    pattern = int(round(float(vector(data, "v(pat)")[0])))
    if pattern not in (0, 1):
        raise WaveformError(f"pattern {pattern} is neither 0 nor 1")
    sequence = readorder.reads(pattern)
    edges = crossings(time, vector(data, "v(clk_in)"), vdd / 2, "rise")
    if len(edges) < len(sequence):
        raise WaveformError(f"{len(edges)} clock edges for {len(sequence)} reads")
    edges = edges[:len(sequence)]
    if edges[-1] + period - SAMPLE_BEFORE_EDGE_NS * 1e-9 > time[-1]:
        raise WaveformError("the run ends before the last read is sampled")
    dout = vector(data, "v(dout)")

    # data and clock to data
    wrong, delays = 0, []
    for edge, (row, column, expected, measured) in zip(edges, sequence):
        read = int(numpy.interp(edge + period - SAMPLE_BEFORE_EDGE_NS * 1e-9, time, dout) > vdd / 2)
        if not measured:
            continue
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

    return {
        "read_errors": wrong + flips,
        "dout_errors": wrong,
        "cell_flips": flips,
        "tcq_ns": max(delays) * 1e9,
        "wl_glitch_pct": 100.0 * max(peaks) / vdd,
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
