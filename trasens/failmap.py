# ==========================================================================
# failmap.py  failure rate over supply and temperature
# ==========================================================================

import math
import re
import sys
from pathlib import Path

from trasens.datasheet import PLOT_DPI, pyplot
from trasens.failrate import ModelError, failures_per_read

COLUMNS = ("vdd_v", "temp_c", "mu_split_mv", "sigma_total_mv", "fail_per_read")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_point(log):
    """Figures that one model run printed, as name = value lines."""
    figures = {}
    for line in Path(log).read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{log}: {line!r} holds no number") from None
    missing = [name for name in ("supply_v", "temp_c", "mu_split_mv", "sigma_total_mv", "fail_per_read") if name not in figures]
    if missing:
        raise ModelError(f"{log}: no {', '.join(missing)}")
    return figures


def log10_failures(mu, sigma):
    """log10 Phi(-mu / sigma), by the tail's asymptotic series where erfc underflows."""
    ratio = mu / sigma
    value = failures_per_read(mu, sigma)
    if value > 1e-300:
        return math.log10(value)
    return (-ratio ** 2 / 2 - math.log(ratio * math.sqrt(2 * math.pi)) + math.log1p(-1 / ratio ** 2)) / math.log(10)


def write_table(points, path):
    lines = ["# written by trasens/failmap.py from the model bench (make failrate), tt process", ",".join(COLUMNS)]
    for point in points:
        lines.append(f"{point['supply_v']:.2f},{point['temp_c']:.0f},{point['mu_split_mv']:.1f},{point['sigma_total_mv']:.2f},"
                     f"{point['fail_per_read']:.3e}")
    Path(path).write_text("\n".join(lines) + "\n")


def draw_map(points, path):
    supplies = sorted({point["supply_v"] for point in points})
    temperatures = sorted({point["temp_c"] for point in points})
    grid = [[math.nan] * len(supplies) for _ in temperatures]
    for point in points:
        grid[temperatures.index(point["temp_c"])][supplies.index(point["supply_v"])] = \
            log10_failures(point["mu_split_mv"], point["sigma_total_mv"])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 4))
    image = axes.imshow(grid, origin="lower", cmap="viridis", aspect="auto")
    for row, temperature in enumerate(temperatures):
        for column, supply in enumerate(supplies):
            axes.text(column, row, f"{grid[row][column]:.0f}", ha="center", va="center", color="white")
    axes.set_xticks(range(len(supplies)), [f"{supply:.2f}" for supply in supplies])
    axes.set_yticks(range(len(temperatures)), [f"{temperature:.0f}" for temperature in temperatures])
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("temperature (C)")
    axes.set_title("log10 failures per read, error model, tt")
    figure.colorbar(image, ax=axes)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def main(folder, table, picture):
    logs = sorted(Path(folder).glob("*/spec/model/*/command.log"))
    if not logs:
        raise ModelError(f"{folder}: no model run")
    points = sorted((read_point(log) for log in logs), key=lambda point: (point["supply_v"], point["temp_c"]))
    write_table(points, table)
    draw_map(points, picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m trasens.failmap RUNS TABLE PICTURE")
    try:
        main(*sys.argv[1:])
    except ModelError as error:
        sys.exit(f"failmap: {error}")
