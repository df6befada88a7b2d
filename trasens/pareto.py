# ==========================================================================
# pareto.py  sizing sweep of the sense amplifier
# ==========================================================================

import argparse
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from trasens import netlist

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/trasens.toml"
AMPLIFIER = "cells/sense_amp.sp"
POINTS = ROOT / "benches" / "pareto" / "points.toml"
RUNS = ROOT / "build" / "pareto"
BASE_TREE = "base_tree"

FAMILIES = {
    "first_cut": "benches/pareto/sense_amp_first_cut.sp",
    "pmos":      "benches/pareto/sense_amp_pmos.sp",
    "revised":   AMPLIFIER,
}
MARKERS = {"first_cut": "s", "pmos": "^", "revised": "o"}
DESIGN_FAMILY = "revised"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_hot")
ENERGY_CORNER = "tt"
OFFSET_CORNER = "ff_hot"
OFFSET_SAMPLES = 30
OFFSET_LIMIT_MV = 8.0
# the margin row's bar, applied to global Cpk (the least of the margin's and
# clock to data's) before a point may stand on the front
CPK_LIMIT = 1.5
OFFSET_KEY = f"sigma_os_mv_{OFFSET_CORNER}"

SIZE_PARAMETERS = ("w", "l", "ng")
SENS_FIGURES = ("cpk_global", "sigma_os_mv", "stage1_gain", "stage1_peak", "tcq_nominal_ns")

# built files, copied as the working tree has them
GENERATED = ("build/seq.spice", "build/seq_routed.spice", "benches/*_stimulus.inc", "benches/array_*.inc",
             "benches/pair_contents.inc")

TABLE_COLUMNS = ("point", "family", "e_read_pj", "cpk_global", "worst_corner", f"sigma_os_mv_{OFFSET_CORNER}",
                 f"stage1_gain_{OFFSET_CORNER}", f"stage1_peak_{OFFSET_CORNER}", "tcq_nominal_ns", "sizes", "status")
CONFIRM_COLUMNS = ("point", "family", "corner", "offset_sigma_mv", "sigma_os_mv", "difference_pct", "cpk_global", "status")

NAME = re.compile(r"[a-z][a-z0-9_]*")
FIGURE = re.compile(r"^(\w+) = (.*)$")


class PointsError(ValueError):
    """A points file or a size override that can't be used."""


class RunError(RuntimeError):
    """A run that failed, or a figure that is missing or can't be read."""


@dataclass
class Point:
    name: str
    family: str
    netlist: str
    sizes: dict = field(default_factory=dict)

    @property
    def sizes_text(self):
        if not self.sizes:
            return "as drawn"
        return "; ".join(f"{device} " + " ".join(f"{name}={value}" for name, value in parameters.items())
                         for device, parameters in self.sizes.items())


# --------------------------------------------------------------------------
# Points and size overrides
# --------------------------------------------------------------------------

def size_text(source, device, parameter, value):
    """The override's value as it goes into the netlist, once it reads as a positive size."""
    if isinstance(value, bool) or not isinstance(value, (str, int, float)):
        raise PointsError(f"{source}: {device} {parameter} = {value!r} is not a size")
    text = str(value).strip()
    try:
        number = netlist.number(text)
    except netlist.NetlistError:
        raise PointsError(f"{source}: {device} {parameter} = {value!r} is not a size") from None
    if not number > 0 or not math.isfinite(number) or parameter == "ng" and number != int(number):
        raise PointsError(f"{source}: {device} {parameter} = {value!r} is not a size")
    return text


def device_lines(lines):
    """{upper-case device name: indices of its line and continuation lines} of every kit MOS in a subcircuit."""
    found, inside, last = {}, False, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("+"):
            if last:
                found[last].append(index)
            continue
        last = None
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            last = words[0].upper()
            if last in found:
                raise PointsError(f"device {words[0]} is given twice")
            found[last] = [index]
    return {name: indices for name, indices in found.items()
            if any(word.lower() in netlist.MODELS for index in indices for word in lines[index].split())}


def apply_sizes(text, sizes, source="netlist"):
    """The netlist text with each override's parameter replaced on its device, columns kept where they fit."""
    lines = text.split("\n")
    devices = device_lines(lines)
    for device, parameters in sizes.items():
        indices = devices.get(device.upper())
        if indices is None:
            raise PointsError(f"{source}: no device {device}")
        if not isinstance(parameters, dict) or not parameters:
            raise PointsError(f"{source}: the sizes of {device} are not a table of parameters")
        for parameter, value in parameters.items():
            key = parameter.lower()
            if key not in SIZE_PARAMETERS:
                raise PointsError(f"{source}: {device} {parameter} is not one of {', '.join(SIZE_PARAMETERS)}")
            value = size_text(source, device, key, value)
            pattern = re.compile(rf"(?i)(?<=\s){key}=\S+\s*")
            matches = [(index, match) for index in indices for match in [pattern.search(lines[index])] if match]
            if not matches:
                raise PointsError(f"{source}: {device} has no {parameter}")
            index, match = matches[0]
            line, token = lines[index], f"{match[0].split('=')[0]}={value}"
            rest = line[match.end():]
            padding = max(1, len(match[0]) - len(token)) if rest else 0
            lines[index] = line[:match.start()] + token + " " * padding + rest
    return "\n".join(lines)


def read_points(path=POINTS, root=ROOT):
    """The sweep's points, each checked against its family's netlist."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such points file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointsError(f"{path}: {error}") from None
    if set(data) != {"point"} or not isinstance(data["point"], list) or not data["point"]:
        raise PointsError(f"{path}: expected [[point]] tables and nothing else")

    points = []
    for number, entry in enumerate(data["point"], start=1):
        where = f"{path}, point {number}"
        if not isinstance(entry, dict):
            raise PointsError(f"{where}: not a table")
        unknown = set(entry) - {"name", "family", "netlist", "sizes"}
        missing = {"name", "family", "netlist"} - set(entry)
        if unknown or missing:
            raise PointsError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        name, family, source, sizes = entry["name"], entry["family"], entry["netlist"], entry.get("sizes", {})
        if not isinstance(name, str) or not NAME.fullmatch(name) or name.startswith("base"):
            raise PointsError(f"{where}: name {name!r} must be lower-case letters, digits and _, not starting with base")
        if name in (point.name for point in points):
            raise PointsError(f"{where}: {name} is given twice")
        if family not in FAMILIES:
            raise PointsError(f"{where}: family {family!r} is not one of {', '.join(FAMILIES)}")
        if source != FAMILIES[family]:
            raise PointsError(f"{where}: the {family} family's netlist is {FAMILIES[family]}, not {source}")
        if not isinstance(sizes, dict):
            raise PointsError(f"{where}: sizes must be a table")
        base = Path(root, source)
        if not base.is_file():
            raise PointsError(f"{where}: {source}: no such netlist")
        apply_sizes(base.read_text(), sizes, f"{where} ({name})")
        points.append(Point(name, family, source, sizes))
    return points


# --------------------------------------------------------------------------
# Run trees
# --------------------------------------------------------------------------

def project_files(root=ROOT):
    """Every file that git lists and the built files the benches read, as paths relative to the root."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True, check=True).stdout
    files = [name for name in listed.split("\0") if name and Path(root, name).is_file()]
    for pattern in GENERATED:
        found = sorted(glob.glob(pattern, root_dir=root))
        if not found:
            raise RunError(f"no {pattern} in {root}; build it first (make flow stimulus)")
        files += found
    return sorted(set(files))


def copy_project(tree, point=None, root=ROOT):
    """A copy of the project in tree, with the point's amplifier in place of cells/sense_amp.sp."""
    if tree.exists():
        shutil.rmtree(tree)
    for name in project_files(root):
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)
    if point is not None:
        amplifier = apply_sizes((root / point.netlist).read_text(), point.sizes, point.name)
        (tree / AMPLIFIER).write_text(amplifier)
    return tree


# --------------------------------------------------------------------------
# signoff runs
# --------------------------------------------------------------------------

def run_signoff(words, tree, out, base=None):
    """signoff sim from a tree into out, with its output in out.log; (printed text, wall s, CPU s)."""
    if out.exists():
        shutil.rmtree(out)
    log = out.with_name(out.name + ".log")
    environment = dict(os.environ)
    environment.pop("TRASENS_SENS_BASE", None)
    if base is not None:
        environment["TRASENS_SENS_BASE"] = str(base)
    began = time.monotonic()
    with log.open("w") as handle:
        # Each point's amplifier is a schematic with no layout, and its tree
        # holds no drawn cells, so every block is simulated as a schematic.
        process = subprocess.Popen(["signoff", "sim", CONFIG, *words, "--schematic", "--out", str(out)], cwd=tree,
                                   env=environment,
                                   stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of signoff and every ngspice below it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall, cpu = time.monotonic() - began, usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    # signoff exits with 1 for a missed row as well as for a failed run
    if process.returncode not in (0, 1):
        raise RunError(f"signoff exited with {process.returncode}; see {log}")
    return text, wall, cpu


def check_summary(text, bench, corner, figure, log):
    """signoff's line for the bench at the corner must give the figure, or the run failed.

    signoff shortens a long line to its first figures and 'and N more'; such
    a line passes here when it starts with figures and names no failure, and
    the caller reads the figure itself from the command's log.
    """
    lines = [line for line in text.split("\n") if re.match(rf"{bench} {corner}( mismatch)?: ", line)]
    if len(lines) != 1:
        raise RunError(f"{log}: no line of bench {bench} at {corner}")
    body = lines[0].split(": ", 1)[1]
    shortened = re.fullmatch(r"(\w+=[-+]?[0-9.][^,]*, )+\w+=[-+]?[0-9.]\S* and \d+ more", body) is not None
    named = re.search(rf"(?:^|, ){figure}=[-+]?[0-9.]", body) is not None
    if " runs failed: " in lines[0] or not (named or shortened):
        raise RunError(f"{log}: {bench} at {corner} failed: {body[:300]}")


def read_figures(log, names):
    """The named figures from a command's log of name = value lines."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such log")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").split("\n"), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{log}, line {number}: {line.strip()!r} holds no number") from None
        if not math.isfinite(value):
            raise RunError(f"{log}, line {number}: {line.strip()!r} is not finite")
        if match[1] in figures:
            raise RunError(f"{log}, line {number}: {match[1]} is printed twice")
        figures[match[1]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{log}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_measure(log, name):
    """One .meas result from an ngspice log."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such log")
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if len(values) != 1:
        raise RunError(f"{log}: {name} is printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"{log}: {name} = {values[0]!r} holds no number") from None
    if not math.isfinite(value):
        raise RunError(f"{log}: {name} = {values[0]!r} is not finite")
    return value


def sens_run(tree, out, corner, label, base=None):
    """One corner of the sens bench; its figures."""
    text, wall, cpu = run_signoff(["sens", "--corner", corner], tree, out, base)
    log = out.with_name(out.name + ".log")
    check_summary(text, "sens", corner, "cpk_global", log)
    figures = read_figures(out / "spec" / "sens" / corner / "command.log", SENS_FIGURES)
    print(f"pareto: sens of {label} at {corner} in {wall:.0f} s, {cpu:.0f} s of CPU, cpk_global {figures['cpk_global']:.3f}",
          flush=True)
    return figures


def energy_run(tree, out, label):
    text, wall, cpu = run_signoff(["energy", "--corner", ENERGY_CORNER], tree, out)
    check_summary(text, "energy", ENERGY_CORNER, "e_read_pj", out.with_name(out.name + ".log"))
    energy = read_measure(out / "spec" / "energy" / ENERGY_CORNER / "run.log", "e_read_pj")
    print(f"pareto: energy of {label} in {wall:.0f} s, {cpu:.0f} s of CPU, e_read_pj {energy:.3f}", flush=True)
    return energy


def offset_run(tree, out, corner, jobs, label):
    """The offset row's sigma of its fixed-seed samples at one corner."""
    text, wall, cpu = run_signoff(["offset", "--corner", corner, "-j", str(jobs)], tree, out)
    sigma = offset_sigma(text, corner, out.with_name(out.name + ".log"))
    print(f"pareto: offset of {label} at {corner} in {wall:.0f} s, {cpu:.0f} s of CPU, sigma {sigma:.3f} mV", flush=True)
    return sigma


def offset_sigma(text, corner, log):
    """The offset row's sigma from signoff's printed text of an offset run."""
    check_summary(text, "offset", corner, "vos_mv", log)
    rows = re.findall(rf"(?m)^row offset_sigma, [^:]*: (\S+) mV .* at {corner}, sigma of (\d+) samples$", text)
    if len(rows) != 1 or int(rows[0][1]) != OFFSET_SAMPLES:
        raise RunError(f"{log}: no offset_sigma of {OFFSET_SAMPLES} samples at {corner}")
    try:
        sigma = float(rows[0][0])
    except ValueError:
        raise RunError(f"{log}: offset_sigma {rows[0][0]!r} holds no number") from None
    if not sigma > 0 or not math.isfinite(sigma):
        raise RunError(f"{log}: offset_sigma {rows[0][0]} mV is not a spread")
    return sigma


def base_folder(corner):
    return RUNS / f"base_{corner}"


def base_tables(corner):
    return base_folder(corner) / "spec" / "sens" / corner


def run_all(jobs, function, items, what):
    """function on every item, jobs at a time; {item: result} and {item: error} once all have ended."""
    results, errors = {}, {}

    def guarded(item):
        try:
            results[item] = function(item)
        except (RunError, PointsError, netlist.NetlistError, OSError, subprocess.SubprocessError) as error:
            errors[item] = error
            label = " ".join(item) if isinstance(item, tuple) else item
            print(f"pareto: {what} {label} failed: {error}", file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(guarded, items))
    return results, errors


# --------------------------------------------------------------------------
# Front and outputs
# --------------------------------------------------------------------------

def front(rows):
    """Rows whose global Cpk meets CPK_LIMIT that no other such row beats in both read energy and offset sigma, by rising energy.

    Global Cpk is set by the sensing margin, where the read cell's spread
    dominates, so it hardly moves with the amplifier (3.18 to 3.20 at
    ss_cold for seven of the eleven points of run AF that ran): it is a bar
    here, and the trade is read energy against the propagated offset sigma
    at OFFSET_CORNER, both lower being better.
    """
    able = [row for row in rows if row["cpk_global"] >= CPK_LIMIT]

    def beaten(row):
        return any(other["e_read_pj"] <= row["e_read_pj"] and other[OFFSET_KEY] <= row[OFFSET_KEY] and
                   (other["e_read_pj"] < row["e_read_pj"] or other[OFFSET_KEY] < row[OFFSET_KEY]) for other in able)

    return sorted((row for row in able if not beaten(row)), key=lambda row: (row["e_read_pj"], row[OFFSET_KEY]))


def screen_row(point, figures, energy):
    """One table row from a point's figures at each screening corner and its read energy."""
    worst = min(figures, key=lambda corner: figures[corner]["cpk_global"])
    return {"point": point.name, "family": point.family, "e_read_pj": energy,
            "cpk_global": figures[worst]["cpk_global"], "worst_corner": worst,
            OFFSET_KEY: figures[OFFSET_CORNER]["sigma_os_mv"],
            f"stage1_gain_{OFFSET_CORNER}": figures[OFFSET_CORNER]["stage1_gain"],
            f"stage1_peak_{OFFSET_CORNER}": figures[OFFSET_CORNER]["stage1_peak"],
            "tcq_nominal_ns": figures[worst]["tcq_nominal_ns"], "sizes": point.sizes_text, "status": "ran"}


def failed_row(point, error):
    """A table row for a point whose runs failed: no figures, and the failure in its status."""
    reason = " ".join(str(error).replace(f"{ROOT}/", "").split())
    return {**{column: "" for column in TABLE_COLUMNS}, "point": point.name, "family": point.family,
            "sizes": point.sizes_text, "status": f"failed: {reason[:240]}"}


def write_table(rows, corners, path):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# written by trasens/pareto.py from make pareto, screening corners {' and '.join(corners)}; "
                     "a point whose runs failed has no figures and says why in its status\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[column]:.4g}" if isinstance(row[column], float) else row[column]
                             for column in TABLE_COLUMNS])


def draw_front(rows, design, path):
    """Read energy against global Cpk, with its bar, and against the offset sigma at OFFSET_CORNER, with the front.

    The points under the Cpk bar are drawn but stand on no front; the
    offset panel carries the offset row's 8 mV.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 4), sharey=True)
    panels = ((left, "cpk_global", "global Cpk, worst screening corner"),
              (right, OFFSET_KEY, f"propagated offset sigma at {OFFSET_CORNER} (mV)"))
    for axes, key, label in panels:
        for family, marker in MARKERS.items():
            chosen = [row for row in rows if row["family"] == family]
            if chosen:
                axes.scatter([row[key] for row in chosen], [row["e_read_pj"] for row in chosen], marker=marker,
                             label=family.replace("_", " "))
        for row in rows:
            colour = "red" if row["point"] == design else "grey"
            axes.annotate(row["point"], (row[key], row["e_read_pj"]), xytext=(4, 4), textcoords="offset points",
                          fontsize="x-small", color=colour)
            if row["point"] == design:
                axes.scatter([row[key]], [row["e_read_pj"]], s=220, facecolors="none", edgecolors="red",
                             label="design point")
        axes.set_xlabel(label)
        axes.grid(alpha=0.3)
    edge = front(rows)
    right.plot([row[OFFSET_KEY] for row in edge], [row["e_read_pj"] for row in edge], color="black", linewidth=0.8,
               label=f"front, global Cpk {CPK_LIMIT:g} or more")
    left.axvline(CPK_LIMIT, color="black", linewidth=0.8, linestyle=":", label="Cpk bar")
    right.axvline(OFFSET_LIMIT_MV, color="black", linewidth=0.8, linestyle="--", label="offset row")
    left.set_ylabel("read energy at tt (pJ)")
    left.legend(fontsize="small")
    right.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def write_confirm(rows, path):
    with Path(path).open("w", newline="") as handle:
        handle.write("# generated by trasens/pareto.py from make pareto_confirm; offset_sigma_mv is the offset row's sigma "
                     f"of {OFFSET_SAMPLES} fixed-seed samples, sigma_os_mv the sens bench's propagated sigma; a run that "
                     "failed leaves its figures empty and says why in the status\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CONFIRM_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[column]:.4g}" if isinstance(row[column], float) else row[column]
                             for column in CONFIRM_COLUMNS])


# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

def choose(points, names):
    known = {point.name: point for point in points}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise PointsError(f"no point {', '.join(unknown)} in the points file")
    return [known[name] for name in dict.fromkeys(names)]


def sweep(arguments):
    points = read_points(arguments.points)
    design = arguments.design or next((point.name for point in points if point.family == DESIGN_FAMILY), None)
    if arguments.design:
        choose(points, [arguments.design])
    if arguments.only:
        points = choose(points, arguments.only)
    corners = list(dict.fromkeys(arguments.corners))
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        raise PointsError(f"no corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
    if OFFSET_CORNER not in corners:
        raise PointsError(f"the table gives the offset and the first stage's gain at {OFFSET_CORNER}, so screen there")

    # One copy of the project for every run, taken before any starts. With
    # --reuse, the copies and every run that finished stay from the sweep
    # before, and only the rest run.
    if RUNS.exists() and not arguments.reuse:
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True, exist_ok=True)
    if not (RUNS / BASE_TREE).is_dir():
        copy_project(RUNS / BASE_TREE)
    for point in points:
        if not (RUNS / point.name / "tree").is_dir():
            copy_project(RUNS / point.name / "tree", point)

    def base(corner):
        return (arguments.reuse and finished_sens(base_folder(corner), corner)) or \
            sens_run(RUNS / BASE_TREE, base_folder(corner), corner, "the design")

    _, failed = run_all(arguments.jobs, base, corners, "base run at")
    if failed:
        raise RunError(f"the design's base run failed at {', '.join(failed)}, so no point was run")

    def screen(name):
        point = choose(points, [name])[0]
        folder = RUNS / name
        energy = (arguments.reuse and finished_energy(folder / "energy", failed=True)) or \
            energy_run(folder / "tree", folder / "energy", name)
        figures = {corner: (arguments.reuse and finished_sens(folder / f"sens_{corner}", corner, failed=True)) or
                   sens_run(folder / "tree", folder / f"sens_{corner}", corner, name, base_tables(corner).resolve())
                   for corner in corners}
        return screen_row(point, figures, energy)

    results, failed = run_all(arguments.jobs, screen, [point.name for point in points], "point")
    rows = [results[point.name] if point.name in results else failed_row(point, failed[point.name]) for point in points]
    write_table(rows, corners, arguments.table)
    ran = [row for row in rows if row["status"] == "ran"]
    if design not in results:
        print(f"pareto: no design point among the points run ({design or f'no {DESIGN_FAMILY} point'}), "
              "so none is marked", flush=True)
    if ran:
        draw_front(ran, design, arguments.picture)
        print(f"pareto: wrote {arguments.table} and {arguments.picture}; front: "
              f"{', '.join(row['point'] for row in front(ran))}", flush=True)
    if failed:
        raise RunError(f"{len(failed)} of {len(points)} points failed ({', '.join(failed)}); they stand in "
                       f"{arguments.table} without figures, and the front is drawn from the other {len(ran)}")


# --------------------------------------------------------------------------
# Confirmation at every corner
# --------------------------------------------------------------------------

def finished(out, bench, corner, read, failed=False):
    """read(text, log) of a run's signoff log when the run finished, else None.

    failed=True raises the failure of a run that ended failing, so that it
    is kept as it ended instead of being run again.
    """
    log = out.with_name(out.name + ".log")
    try:
        return read(log.read_text(errors="replace"), log)
    except RunError:
        if failed and ended(log, bench, corner):
            raise
        return None
    except OSError:
        return None


def finished_energy(out, failed=False):
    """A finished energy run's read energy, else None."""
    def read(text, log):
        check_summary(text, "energy", ENERGY_CORNER, "e_read_pj", log)
        return read_measure(out / "spec" / "energy" / ENERGY_CORNER / "run.log", "e_read_pj")
    return finished(out, "energy", ENERGY_CORNER, read, failed)


def finished_sens(out, corner, failed=False):
    """A finished sens run's figures, else None."""
    def read(text, log):
        check_summary(text, "sens", corner, "cpk_global", log)
        return read_figures(out / "spec" / "sens" / corner / "command.log", SENS_FIGURES)
    return finished(out, "sens", corner, read, failed)


def finished_offset(out, corner, failed=False):
    """A finished offset run's sigma, else None."""
    return finished(out, "offset", corner, lambda text, log: offset_sigma(text, corner, log), failed)


def ended(log, bench, corner):
    """Whether signoff's log holds its line for the bench at the corner, as it does once a run has ended."""
    try:
        return any(re.match(rf"{bench} {corner}( mismatch)?: ", line) for line in log.read_text(errors="replace").split("\n"))
    except OSError:
        return False


def confirm(arguments):
    points = choose(read_points(arguments.points), arguments.names)
    RUNS.mkdir(parents=True, exist_ok=True)
    if not (RUNS / BASE_TREE).is_dir():
        copy_project(RUNS / BASE_TREE)
    for point in points:
        if not (RUNS / point.name / "tree").is_dir():
            copy_project(RUNS / point.name / "tree", point)

    missing = [corner for corner in CORNERS if finished_sens(base_folder(corner), corner) is None]
    _, failed = run_all(arguments.jobs, lambda corner: sens_run(RUNS / BASE_TREE, base_folder(corner), corner, "the design"),
                        missing, "base run at")
    if failed:
        raise RunError(f"the design's base run failed at {', '.join(failed)}, so no point was run")

    # Runs that ended before, failed or not, are kept: a rerun of the same
    # copy gives the same figures.
    def run(task):
        name, bench, corner = task
        folder = RUNS / name
        if bench == "offset":
            return finished_offset(folder / f"offset_{corner}", corner, failed=True) or \
                offset_run(folder / "tree", folder / f"offset_{corner}", corner, arguments.offset_jobs, name)
        return finished_sens(folder / f"sens_{corner}", corner, failed=True) or \
            sens_run(folder / "tree", folder / f"sens_{corner}", corner, name, base_tables(corner).resolve())

    tasks = [(point.name, bench, corner) for point in points for bench in ("sens", "offset") for corner in CORNERS]
    results, failed = run_all(arguments.jobs, run, tasks, "run of")

    rows = []
    for point in points:
        for corner in CORNERS:
            offset, sens = (point.name, "offset", corner), (point.name, "sens", corner)
            row = {column: "" for column in CONFIRM_COLUMNS} | {"point": point.name, "family": point.family, "corner": corner}
            if sens in results:
                row |= {"sigma_os_mv": results[sens]["sigma_os_mv"], "cpk_global": results[sens]["cpk_global"]}
            if offset in results:
                row["offset_sigma_mv"] = results[offset]
            if sens in results and offset in results:
                row["difference_pct"] = 100 * (results[sens]["sigma_os_mv"] - results[offset]) / results[offset]
            reasons = [f"{bench} failed: {' '.join(str(failed[task]).replace(f'{ROOT}/', '').split())[:200]}"
                       for bench, task in (("sens", sens), ("offset", offset)) if task in failed]
            row["status"] = "; ".join(reasons) or "ran"
            rows.append(row)
    write_confirm(rows, arguments.table)
    print(f"pareto: wrote {arguments.table}", flush=True)
    if failed:
        raise RunError(f"{len(failed)} of {len(tasks)} runs failed; they stand in {arguments.table} without their figures")


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trasens.pareto")
    commands = parser.add_subparsers(dest="command", required=True)

    screening = commands.add_parser("sweep", help="every point at the screening corners, and read energy at tt")
    screening.add_argument("--corners", nargs="+", default=["ff_hot", "ss_cold"])
    screening.add_argument("--design", help="the point marked as the design point (default: the first revised point)")
    screening.add_argument("--only", nargs="+", help="run these points alone")
    screening.add_argument("--table", default="doc/pareto.csv")
    screening.add_argument("--picture", default="doc/pareto.png")
    screening.add_argument("--reuse", action="store_true",
                           help="keep the copies and the runs of the sweep before that ended, failed or not, and run only the rest")

    confirming = commands.add_parser("confirm", help="named points at every corner, with the offset row's samples")
    confirming.add_argument("names", nargs="+", metavar="NAME")
    confirming.add_argument("--offset-jobs", type=int, default=2, help="samples of the offset bench at a time")
    confirming.add_argument("--table", default="doc/pareto_confirm.csv")

    for command in (screening, confirming):
        command.add_argument("--points", default=str(POINTS))
        command.add_argument("--jobs", type=int, default=2, help="runs (sweep: points) at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1 or getattr(arguments, "offset_jobs", 1) < 1:
        parser.error("--jobs and --offset-jobs take 1 or more")
    (sweep if arguments.command == "sweep" else confirm)(arguments)


if __name__ == "__main__":
    try:
        main()
    except (PointsError, RunError, netlist.NetlistError, subprocess.CalledProcessError) as error:
        sys.exit(f"pareto: {error}")
