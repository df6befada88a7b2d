# ==========================================================================
# datasheet.py  results table and plots of a sign-off run
# ==========================================================================

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from trasens.estimator import TableError, table_number, table_rows

COLUMNS = ("row", "where", "value", "unit", "netlist")

# signoff's netlist column, as the datasheet words it. The sequencer's Icarus
# bench, which has no corners, is marked configured.
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}
EXTRACTED_CORE = "extracted core"
MODEL_BENCH = "model"
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<params>(?: [A-Za-z_]\w*=[^ ,]+)*)(?:, (?P<statistic>[^,]+))?$")

TCQ_ROW = "clock_to_data"
OFFSET_ROW = "offset_sigma"
MARGIN_ROW = "margin_cpk"
SENS_BENCH = "sens"
SENS_SIGMA = "sigma_os_mv"
SENS_MEAN = "offset_mean_mv"

# sens bench figures of the yield table: printed name, label, unit
YIELD_FIGURES = [
    ("split_mv", "mean split at the wordline's fall", "mV"),
    ("slope_mv_ns", "bitline slope before the fall", "mV/ns"),
    ("window_ns", "window, wordline rise to fall", "ns"),
    ("sigma_os_mv", "offset sigma", "mV"),
    ("sigma_os_stage1_mv", "first stage's share", "mV"),
    ("sigma_os_stage2_mv", "second stage's share", "mV"),
    ("stage1_gain", "first-stage gain when the second stage trips", ""),
    ("sigma_t_ps", "window sigma", "ps"),
    ("s_sigma_t_mv", "slope times window sigma", "mV"),
    ("sigma_cell_mv", "read cell's sigma", "mV"),
    ("sigma_margin_mv", "root-sum-square of the three", "mV"),
    ("cpk_margin", "sensing-margin Cpk", ""),
    ("clk_wl_ns", "clock to wordline, nominal", "ns"),
    ("wl_sae_ns", "wordline to SAE, nominal", "ns"),
    ("tcq_nominal_ns", "clock to data, nominal", "ns"),
    ("sigma_tcq_ps", "clock to data sigma", "ps"),
    ("cpk_tcq", "clock-to-data Cpk", ""),
    ("cpk_global", "global Cpk", ""),
    ("fail_per_read", "failures per read, Phi(-3 Cpk)", ""),
]

OUTPUTS = ["datasheet_results.rst", "datasheet_yield.rst", "datasheet_pending.rst", "tcq_corners.png",
           "offset_samples.png"]

PLOT_INCHES = (6.0, 3.4)
PLOT_DPI = 100
PLOT_METADATA = {"Software": "trasens/datasheet.py (make datasheet)"}


class DatasheetError(Exception):
    pass


# --------------------------------------------------------------------------
# Configurations
# --------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int | None
    cells: list

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Config:
    name: str
    corners: list
    rows: list


def read_toml(path, root):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        extra = read_toml(root / include, root)
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def spec_cells(spec, corners):
    """Every (corner, parameters) that a row is judged at, in run order."""
    chosen = spec.get("corners", corners)
    at = spec.get("at", {})
    names = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return [(corner, tuple(zip(names, (str(value) for value in combination))))
            for corner in chosen for combination in itertools.product(*choices)]


def load_config(path, root="."):
    path, root = Path(path), Path(root)
    data = read_toml(path, root)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    rows = []
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name, figure or limit")
        unknown = set(spec.get("corners", [])) - set(corners)
        if unknown:
            raise DatasheetError(f"{path}: row {spec['name']} names unknown corners {sorted(unknown)}")
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch", False)), spec.get("samples"), spec_cells(spec, corners)))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return Config(data.get("name", path.stem), corners, rows)


# --------------------------------------------------------------------------
# Figures of a run
# --------------------------------------------------------------------------

@dataclass
class Figure:
    row: str
    corner: str
    params: tuple
    value: float
    unit: str
    netlist: str


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        raise DatasheetError(f"unreadable place '{text}'")
    params = tuple(tuple(item.split("=", 1)) for item in match["params"].split())
    return match["corner"], params


def read_values(path):
    """Figures of a run's spec/values.csv, where a row without a unit leaves that field empty."""
    try:
        entries = table_rows(path, COLUMNS, blank=("unit",))
        numbers = [table_number(path, line, entry["value"]) for line, entry in enumerate(entries, start=2)]
    except TableError as error:
        raise DatasheetError(str(error)) from None

    figures = []
    for line, (entry, number) in enumerate(zip(entries, numbers), start=2):
        netlist = entry["netlist"]
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}, line {line}: netlist '{netlist}' is none of {list(NETLISTS)}")
        try:
            corner, params = parse_where(entry["where"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {line}: {error}") from None
        figures.append(Figure(entry["row"], corner, params, number, entry["unit"], NETLISTS[netlist]))
    return figures


EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)


def drawn_in(spec_folder, bench):
    """The extracted cells in every run of a bench, or None where no run folder holds a netlist.

    A bench whose runs disagree fails, because its figures would then come
    from two netlists.
    """
    found = set()
    for path in sorted(Path(spec_folder, bench).glob("*/cells.spice")):
        found.add(frozenset(EXTRACTED.findall(path.read_text(errors="replace"))))
    if len(found) > 1:
        raise DatasheetError(f"{spec_folder}/{bench}: runs with different extracted cells {sorted(map(sorted, found))}")
    return sorted(found.pop()) if found else None


def label_netlists(config, figures, spec_folder):
    """Figures of the benches that hold extracted cells, marked as the extracted core.

    signoff marks a row schematic while any cell of its bench is one, and the
    array, timer and output latch are not drawn.
    """
    bench_of = {row.name: row.bench for row in config.rows}
    drawn = {bench: drawn_in(spec_folder, bench) for bench in set(bench_of.values())}
    for figure in figures:
        cells = drawn.get(bench_of.get(figure.row))
        if cells and figure.netlist == NETLISTS["schematic"]:
            figure.netlist = EXTRACTED_CORE
    return figures


# --------------------------------------------------------------------------
# Judgement and table
# --------------------------------------------------------------------------

def meets(value, minimum=None, maximum=None):
    if minimum is None and maximum is None:
        raise DatasheetError("a row without a limit can't be judged")
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return ", ".join(parts)


def figure_text(value):
    return "0" if value == 0 else f"{value:.4g}"


@dataclass
class Line:
    row: str
    corner: str
    pattern: str
    figure: str
    unit: str
    limit: str
    source: str
    status: str
    run: str


def table_lines(config, figures, run):
    """One line for every row, corner and pattern of a configuration."""
    found = {}
    known = {row.name: row for row in config.rows}
    for figure in figures:
        if figure.row not in known:
            raise DatasheetError(f"{config.name}: figure of unknown row {figure.row}")
        row = known[figure.row]
        key = (figure.row, figure.corner, figure.params)
        if (figure.corner, figure.params) not in row.cells:
            raise DatasheetError(f"{config.name}: {figure.row} is not judged at {figure.corner} {figure.params}")
        if key in found:
            raise DatasheetError(f"{config.name}: {figure.row} at {figure.corner} {figure.params} given twice")
        if figure.unit != row.unit:
            raise DatasheetError(f"{config.name}: {figure.row} in '{figure.unit}', configured in '{row.unit}'")
        found[key] = figure

    lines = []
    for row in config.rows:
        for corner, params in row.cells:
            figure = found.get((row.name, corner, params))
            pattern = " ".join(value for _, value in params)
            source = MODEL_BENCH if row.bench == MODEL_BENCH else (figure.netlist if figure else "")
            if figure is None:
                value, status = "", "not run"
            else:
                value = figure_text(figure.value)
                status = "met" if meets(figure.value, row.minimum, row.maximum) else "missed"
            if row.stretch:
                status += " (stretch)"
            lines.append(Line(row.name, corner, pattern, value, row.unit, limit_text(row), source,
                              status, run))
    return lines


HEADINGS = ["Row", "Corner", "Pattern", "Figure", "Unit", "Limit", "Netlist", "Status", "Run"]
TITLES = {"trasens": "the read path (configuration trasens)",
          "core": "the drawn precharge, column mux and sense amplifier (configuration core)"}


def rst_cell(text):
    """A list-table cell; a lone mark such as % would read as a section rule."""
    if text and not any(character.isalnum() for character in text):
        text = "\\" + text
    return f"- {text}".rstrip()


def rst_table(lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + [[line.row, line.corner, line.pattern, line.figure, line.unit, line.limit,
                                line.source, line.status, line.run] for line in lines]:
        text.append(f"   * {rst_cell(cells[0])}")
        text.extend(f"     {rst_cell(cell)}" for cell in cells[1:])
    return text


def write_results(path, groups, command):
    text = [f".. Generated by {command} from the sign-off run's spec/values.csv. Do not edit.", ""]
    for config, run, lines in groups:
        title = TITLES.get(config, f"configuration {config}")
        text.append(f"The table gives every row of {title} at each of its corners, from run {run}.")
        text.append("")
        text.extend(rst_table(lines))
        text.append("")
    Path(path).write_text("\n".join(text))


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def printed(path, name):
    """The one value printed as 'name = number' in a log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {values[0]} is not finite")
    return value


def row_samples(spec_folder, row, corner):
    """Every sample's figure of a mismatch row at one corner."""
    folder = Path(spec_folder) / row.bench
    samples = [printed(folder / f"{corner}_sample_{index}" / "run.log", row.printed_name)
               for index in range(1, row.samples + 1)]
    extra = folder / f"{corner}_sample_{row.samples + 1}"
    if extra.exists():
        raise DatasheetError(f"{extra}: more samples than the {row.samples} of row {row.name}")
    return samples


def sens_offset(spec_folder, corner):
    log = Path(spec_folder) / SENS_BENCH / corner / "command.log"
    return printed(log, SENS_MEAN), printed(log, SENS_SIGMA)


def sens_figures(spec_folder, corners):
    """The yield table's figures of the sens bench, by name and corner."""
    return {name: {corner: printed(Path(spec_folder) / SENS_BENCH / corner / "command.log", name)
                   for corner in corners} for name, _, _ in YIELD_FIGURES}


def yield_text(value):
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def write_yield(path, figures, corners, run, command):
    text = [f".. Generated by {command} from the sens bench's logs. Do not edit.", "",
            f"The table gives the sens bench's figures at each corner, from run {run}.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    text.append("   * - Figure")
    text.append("     - Unit")
    text.extend(f"     - {corner}" for corner in corners)
    for name, label, unit in YIELD_FIGURES:
        text.append(f"   * - {label}")
        text.append(f"     {rst_cell(unit)}")
        text.extend(f"     - {yield_text(figures[name][corner])}" for corner in corners)
    text.append("")
    Path(path).write_text("\n".join(text))


# --------------------------------------------------------------------------
# Open items
# --------------------------------------------------------------------------

def read_pending(path):
    """(key, reason) of every row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    items = []
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{line}: not a key and its reason")
        items.append((fields[0], fields[1].strip()))
    if not items:
        raise DatasheetError(f"{path}: no open items")
    return items


def write_pending(path, items, command):
    text = [f".. Generated by {command} from signoff/pending. Do not edit.", "",
            "The table lists every open item, with its key in the pending list.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 25 75", "",
            "   * - Key", "     - Reason"]
    for key, reason in items:
        text.append(f"   * - ``{key}``")
        text.append(f"     - {reason}")
    text.append("")
    Path(path).write_text("\n".join(text))


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

def pyplot():
    """matplotlib's pyplot on the Agg backend, for every plot of the project's documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def find_row(configs, name):
    for config in configs:
        for row in config.rows:
            if row.name == name:
                return config, row
    raise DatasheetError(f"no configuration has a row {name}")


def row_figures(row, figures):
    """Figures of one row by (corner, parameters), every one present, and their netlist."""
    found = {(figure.corner, figure.params): figure for figure in figures if figure.row == row.name}
    missing = [cell for cell in row.cells if cell not in found]
    if missing:
        raise DatasheetError(f"{row.name}: no figure at {missing}")
    netlists = sorted({figure.netlist for figure in found.values()})
    return {cell: figure.value for cell, figure in found.items()}, " and ".join(netlists)


def plot_tcq(path, config, row, figures, run):
    if row.maximum is None:
        raise DatasheetError(f"{row.name}: no maximum")
    found, netlist = row_figures(row, figures)

    plt = pyplot()
    corners = [corner for corner in config.corners if any(cell[0] == corner for cell in row.cells)]
    patterns = sorted({params for _, params in row.cells})
    figure, axes = plt.subplots(figsize=PLOT_INCHES)
    for number, params in enumerate(patterns):
        offset = 0.2 * (number - (len(patterns) - 1) / 2)
        marker = "osD^v"[number % 5]
        label = " ".join(f"{name} {value}" for name, value in params) or "worst read"
        axes.plot([index + offset for index in range(len(corners))], [found[(corner, params)] for corner in corners],
                  marker, label=label)
    axes.axhline(row.maximum, color="tab:red", linestyle="--", label=f"limit {row.maximum:g} {row.unit}")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(0, row.maximum * 1.15)
    axes.set_ylabel(f"clock to data ({row.unit})")
    axes.set_title(f"Clock to data, worst read (run {run}, {netlist})", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata=PLOT_METADATA)
    plt.close(figure)


@dataclass
class Offsets:
    sampled: dict
    netlist: str
    samples: dict
    propagated: dict


def offset_data(row, figures, spec_folder):
    """The offset row's sigma and samples, and the sens bench's mean and sigma, at each corner."""
    if not row.samples or row.samples < 2:
        raise DatasheetError(f"{row.name}: not a mismatch row")
    sampled, netlist = row_figures(row, figures)
    corners = [corner for corner, _ in row.cells]
    return Offsets(sampled, netlist, {corner: row_samples(spec_folder, row, corner) for corner in corners},
                   {corner: sens_offset(spec_folder, corner) for corner in corners})


def plot_offset(path, row, data, run):
    count = row.samples
    sampled, netlist, samples, propagated = data.sampled, data.netlist, data.samples, data.propagated
    corners = [corner for corner, _ in row.cells]

    plt = pyplot()
    figure, axes = plt.subplots(figsize=PLOT_INCHES)
    for index, (corner, params) in enumerate(row.cells):
        first = index == 0
        spread = [index - 0.15 + 0.3 * sample / (count - 1) for sample in range(count)]
        axes.plot(spread, samples[corner], ".", color="tab:blue", markersize=4,
                  label=f"{count} samples and 3 sigma, offset row" if first else None)
        centre = sum(samples[corner]) / count
        axes.errorbar(index - 0.27, centre, yerr=3 * sampled[(corner, params)], fmt="_", color="tab:blue",
                      capsize=3)
        mean, sigma = propagated[corner]
        axes.errorbar(index + 0.27, mean, yerr=3 * sigma, fmt="_", color="tab:orange", capsize=3,
                      label="propagated mean and 3 sigma, sens bench" if first else None)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(corners)), corners)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.35 * (high - low))
    axes.set_ylabel(f"input offset ({row.unit})")
    axes.set_title(f"Amplifier offset (run {run}, {netlist})", fontsize=10)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata=PLOT_METADATA)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def run_names(text, configs):
    """RUN is one name for every configuration, or CONFIG=NAME pairs."""
    default, names = None, {}
    for token in text.replace(",", " ").split():
        if "=" in token:
            config, name = token.split("=", 1)
            if config not in configs or not name:
                raise DatasheetError(f"run name '{token}' names no configuration of {configs}")
            names[config] = name
        elif default is None:
            default = token
        else:
            raise DatasheetError(f"two run names for every configuration: '{default}' and '{token}'")
    missing = [config for config in configs if config not in names and default is None]
    if missing:
        raise DatasheetError(f"no run name for {missing}")
    return {config: names.get(config, default) for config in configs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trasens.datasheet")
    parser.add_argument("--run", required=True)
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args(argv)

    configs = [load_config(path) for path in arguments.config]
    names = run_names(arguments.run, [config.name for config in configs])
    signoff, doc = Path(arguments.signoff), Path(arguments.doc)

    groups, read = [], {}
    for config in configs:
        figures = label_netlists(config, read_values(signoff / config.name / "spec" / "values.csv"),
                                 signoff / config.name / "spec")
        read[config.name] = figures
        groups.append((config.name, names[config.name], table_lines(config, figures, names[config.name])))

    config, row = find_row(configs, MARGIN_ROW)
    corners = [corner for corner, _ in row.cells]
    sens = sens_figures(signoff / config.name / "spec", corners)
    sens_run = names[config.name]
    pending = read_pending(arguments.pending)

    tcq_config, tcq_row = find_row(configs, TCQ_ROW)
    row_figures(tcq_row, read[tcq_config.name])
    offset_config, offset_row = find_row(configs, OFFSET_ROW)
    offsets = offset_data(offset_row, read[offset_config.name], signoff / offset_config.name / "spec")

    plot_tcq(doc / "tcq_corners.png", tcq_config, tcq_row, read[tcq_config.name], names[tcq_config.name])
    plot_offset(doc / "offset_samples.png", offset_row, offsets, names[offset_config.name])

    command = f"trasens/datasheet.py (make datasheet RUN='{arguments.run}')"
    write_results(doc / "datasheet_results.rst", groups, command)
    write_yield(doc / "datasheet_yield.rst", sens, corners, sens_run, command)
    write_pending(doc / "datasheet_pending.rst", pending, command)
    for name in OUTPUTS:
        print(f"datasheet: wrote {doc / name}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
