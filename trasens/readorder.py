# ==========================================================================
# readorder.py  address order and expected data of the column bench
# ==========================================================================

ROWS = 16
COLUMNS = 2
PERIOD_NS = 10.0
RESET_NS = 10.0


def stored(row, column, pattern):
    """Value held in the slice's cell: checkerboard (pattern 0) or its inverse (1)."""
    return (row + column + pattern) % 2


def measured_order():
    """All 32 addresses, snaking across the column pair so that every read flips DOUT.

    Read k is row k // 2, and the column changes every other read, so the
    same column is read twice running from rows of opposite data.
    """
    return [(k // 2, ((k + 1) // 2) % 2) for k in range(ROWS * COLUMNS)]


def warm_up(first, pattern):
    """An address holding the opposite of the first measured read's data."""
    row, column = first
    for other in range(ROWS):
        if other != row and stored(other, column, pattern) != stored(row, column, pattern):
            return other, column
    raise ValueError("no row holds the opposite value")


def reads(pattern, measured=None):
    """(row, column, expected DOUT, measured) for each read, in clock order."""
    order = measured_order() if measured is None else measured
    first = warm_up(order[0], pattern)
    sequence = [(*first, stored(*first, pattern), False)]
    sequence += [(row, column, stored(row, column, pattern), True) for row, column in order]
    return sequence


def address(row, column):
    """A[4:1] is the row and A[0] the column."""
    return row << 1 | column


def edge_ns(index):
    """Rising clock edge of read index (0 is the warm-up read)."""
    return RESET_NS + PERIOD_NS * index
