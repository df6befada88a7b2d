# ==========================================================================
# leakage.py  idle current after settling
# ==========================================================================

import numpy

from trasens.waveform import WaveformError, post_script, settled, vector

EARLY_S = 1e-6
LATE_S = 2e-6
WINDOW_S = 0.1e-6
TOLERANCE = 0.05
SUPPLIES = {"cells": "vcol", "mux": "vmux", "amp": "vamp", "latch": "vlatch"}


def window_mean(time, values, centre):
    """Time average of values over WINDOW_S around centre."""
    chosen = (time >= centre - WINDOW_S / 2) & (time <= centre + WINDOW_S / 2)
    if numpy.count_nonzero(chosen) < 2:
        raise WaveformError(f"fewer than two points around {centre:g} s")
    return float(numpy.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def mean_current(time, current, centre):
    """Current drawn from a supply (positive out of its source), averaged around centre."""
    return -window_mean(time, current, centre)


def judge(data):
    time = vector(data, "time")
    lines = {name: vector(data, f"i({source})") for name, source in SUPPLIES.items()}
    total = sum(lines.values())
    early, late = mean_current(time, total, EARLY_S), mean_current(time, total, LATE_S)
    if not settled(early, late, TOLERANCE):
        raise WaveformError(f"still settling: {early * 1e9:.3f} nA at 1 us against {late * 1e9:.3f} nA at 2 us")
    source = window_mean(time, vector(data, "v(vssa)"), LATE_S)
    figures = {"i_leak_1us_na": early * 1e9, "i_leak_na": late * 1e9, "vssa_mv": source * 1e3}
    figures |= {f"i_{name}_na": mean_current(time, current, LATE_S) * 1e9 for name, current in lines.items()}
    return figures


def main():
    post_script("leakage", judge, (WaveformError, KeyError))


if __name__ == "__main__":
    main()
