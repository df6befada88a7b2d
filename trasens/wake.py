# ==========================================================================
# wake.py  first reads after sleep and the array source level
# ==========================================================================

import os

from trasens import readorder
from trasens.column import SAMPLE_BEFORE_EDGE_NS, read_edges
from trasens.waveform import WaveformError, clock_to_data, post_script, value_at, vector

FIRST_READ = 1
VSSA = "v(xtop.xcore.vssa)"


def reads(pattern):
    """(row, column, expected DOUT) of each read after wake-up, every one flipping DOUT."""
    return [(row, column, readorder.stored(row, column, pattern)) for row, column in [(5, 1), (5, 0), (14, 0)]]


def judge(data, vdd):
    """Figures of one wake-up run, from its waveforms."""
    time, period, pattern, sequence, edges = read_edges(data, vdd, reads, FIRST_READ)
    dout = vector(data, "v(dout)")
    source = vector(data, VSSA)

    # data, and clock to data of the first read
    wrong = 0
    for edge, (_, _, expected) in zip(edges, sequence):
        wrong += int(value_at(time, dout, edge + period - SAMPLE_BEFORE_EDGE_NS * 1e-9) > vdd / 2) != expected
    try:
        delay = clock_to_data(time, dout, vdd / 2, edges[:1], period)[0]
    except WaveformError:
        delay = period

    # slice cells at the end
    flips = 0
    for column in range(readorder.COLUMNS):
        for row in range(readorder.ROWS):
            node = vector(data, f"v(xtop.xcore.xslice.xcol{column}.xcell{row}.q)")
            flips += int(node[-1] > vdd / 2) != readorder.stored(row, column, pattern)

    # array source asleep, at the read edge and through the reads
    awake = (time >= edges[0]) & (time <= edges[-1] + period)
    return {
        "read_errors": wrong + flips,
        "tcq_ns": delay * 1e9,
        "vssa_sleep_mv": 1e3 * float(source[0]),
        "vssa_mv": 1e3 * abs(value_at(time, source, edges[0])),
        "vssa_read_mv": 1e3 * float(source[awake].max()),
    }


def judge_at_supply(data):
    """Figures of a wake-up run at signoff's VDD, or at the slice supply's level in a run by hand."""
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(vector(data, "v(vdd_slice)").max())
    return judge(data, vdd)


def main():
    post_script("wake", judge_at_supply, (WaveformError, KeyError, ValueError))


if __name__ == "__main__":
    main()
