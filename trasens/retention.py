# ==========================================================================
# retention.py  cells that lost their data asleep
# ==========================================================================

from trasens import readorder
from trasens.waveform import WaveformError, post_script, vector

BANK_COLUMNS = 16
LOAD_COLUMNS = 14
SETTLE_S = 100e-9


def cell_prefix(column):
    return f"xload.xcol{column}" if column < LOAD_COLUMNS else f"xcol{column}"


def judge(data):
    """Figures of one retention run: flips at the end, and the weakest cell.

    The vectors carry bare node names, as wrdata writes them for all.
    """
    time = vector(data, "time")
    if time[-1] < SETTLE_S:
        raise WaveformError(f"the run ends at {time[-1]:g} s, before {SETTLE_S:g} s")
    pattern = int(round(float(vector(data, "pat")[0])))
    if pattern not in (0, 1):
        raise WaveformError(f"pattern {pattern} is neither 0 nor 1")
    flips, splits = 0, []
    for column in range(BANK_COLUMNS):
        for row in range(readorder.ROWS):
            prefix = f"{cell_prefix(column)}.xcell{row}"
            split = float(vector(data, f"{prefix}.q")[-1] - vector(data, f"{prefix}.qb")[-1])
            expected = readorder.stored(row, column, pattern)
            flips += int(split > 0) != expected
            splits.append(split if expected else -split)
    source = vector(data, "vssa")
    return {
        "flips": flips,
        "min_split_mv": 1e3 * min(splits),
        "vssa_mv": 1e3 * float(source.max()),
    }


def main():
    post_script("retention", judge, (WaveformError, KeyError, ValueError))


if __name__ == "__main__":
    main()
