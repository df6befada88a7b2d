# ==========================================================================
# seqflow.py  routed sequencer figures over both corners
# ==========================================================================

import json
import re
import sys

CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clk_wl_ns", "enable_after_rows_ps",
                  "rows_after_enable_ps", "rule_violations")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")


class FlowReportError(Exception):
    pass


# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------

def read_corner(text, corner):
    """Figures of report.tcl at one corner; every line must be 'name = number'."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise FlowReportError(f"{corner}: unread line '{line.strip()}'")
        name, value = match.groups()
        if name == "corner":
            if value != corner:
                raise FlowReportError(f"report of corner {value} where {corner} was expected")
            figures[name] = value
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowReportError(f"{corner}: {name} is not a number ('{value}')") from None
    missing = [name for name in ("corner",) + CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowReportError(f"{corner}: no {', '.join(missing)}")
    return figures


def read_route(text):
    """Routing and antenna violations from the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowReportError(f"route metrics unread: {error}") from None
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FlowReportError(f"route metrics lack {', '.join(missing)}")
    return sum(int(metrics[key]) for key in ROUTE_KEYS)


# --------------------------------------------------------------------------
# Worst of the corners
# --------------------------------------------------------------------------

def combine(corners, route_violations):
    if set(corners) != set(CORNERS):
        raise FlowReportError(f"corners {sorted(corners)} where {list(CORNERS)} were expected")
    values = corners.values()
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in values),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in values),
        "violations": route_violations + int(sum(figures["rule_violations"] for figures in values)),
        "clk_wl_ns": max(figures["clk_wl_ns"] for figures in values),
        "enable_after_rows_ps": min(figures["enable_after_rows_ps"] for figures in values),
        "rows_after_enable_ps": min(figures["rows_after_enable_ps"] for figures in values),
    }


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: python3 -m trasens.seqflow SLOW.txt FAST.txt ROUTE.json\n")
        return 1
    try:
        corners = {}
        for corner, path in zip(CORNERS, argv[1:3]):
            with open(path) as handle:
                corners[corner] = read_corner(handle.read(), corner)
        with open(argv[3]) as handle:
            route = read_route(handle.read())
        figures = combine(corners, route)
    except (OSError, FlowReportError) as error:
        sys.stderr.write(f"seqflow: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
