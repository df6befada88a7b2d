# ==========================================================================
# test_pareto.py  points, size overrides, front and run figures
# ==========================================================================

from pathlib import Path

import pytest

from trasens import netlist, pareto
from trasens.pareto import PointsError, RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pareto"
FIRST_CUT = ROOT / "benches" / "pareto" / "sense_amp_first_cut.sp"

POINT = """
[[point]]
name    = "f1"
family  = "first_cut"
netlist = "benches/pareto/sense_amp_first_cut.sp"
"""


def points_from(text, tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return pareto.read_points(path)


def devices_of(text, tmp_path):
    path = tmp_path / "amp.sp"
    path.write_text(text)
    return {device.name: device for device in netlist.read(path)["sense_amp"].devices}


# --------------------------------------------------------------------------
# Points file
# --------------------------------------------------------------------------

def test_points_file():
    points = pareto.read_points(CASES / "points.toml")
    assert [(point.name, point.family, point.netlist) for point in points] == [
        ("f1", "first_cut", "benches/pareto/sense_amp_first_cut.sp"),
        ("p1", "pmos", "benches/pareto/sense_amp_pmos.sp")]
    assert points[0].sizes == {"XMN5": {"w": "2u", "l": "0.4u"}}
    assert points[0].sizes_text == "XMN5 w=2u l=0.4u"
    assert points[1].sizes == {}
    assert points[1].sizes_text == "as drawn"


def test_sweep_points_read():
    points = pareto.read_points()
    assert len({point.name for point in points}) == len(points)
    assert {point.family for point in points} <= set(pareto.FAMILIES)


@pytest.mark.parametrize("path", [CASES / "garbled.toml", CASES / "missing.toml", CASES / "unknown_device.toml"])
def test_bad_points_file_fails(path):
    with pytest.raises(PointsError):
        pareto.read_points(path)


@pytest.mark.parametrize("text", [
    "",
    "[point]\nname = 'f1'\n",
    POINT + "colour = 'red'\n",
    POINT.replace("f1", "F 1"),
    POINT.replace("f1", "base_f1"),
    POINT + POINT,
    POINT.replace('"first_cut"', '"nmos"'),
    POINT.replace("sense_amp_first_cut", "sense_amp_pmos"),
    POINT.replace('netlist = "benches/pareto/sense_amp_first_cut.sp"', ""),
    POINT + "sizes = 'XMN5 w=2u'\n",
    POINT + "[point.sizes]\nXMN5 = { w = 'wide' }\n",
    POINT + "[point.sizes]\nXMN5 = { w = '-2u' }\n",
    POINT + "[point.sizes]\nXMN5 = { ng = '1.5' }\n",
    POINT + "[point.sizes]\nXMN5 = { m = '2' }\n",
    POINT + "[point.sizes]\nXMNT = { ng = '2' }\n",
    POINT + "[point.sizes]\nXMN5 = {}\n",
])
def test_garbled_point_fails(text, tmp_path):
    with pytest.raises(PointsError):
        points_from(text, tmp_path)


def test_device_names_ignore_case(tmp_path):
    points = points_from(POINT + "[point.sizes]\nxmn5 = { W = '2u' }\n", tmp_path)
    assert points[0].sizes == {"xmn5": {"W": "2u"}}


# --------------------------------------------------------------------------
# Size overrides
# --------------------------------------------------------------------------

def test_override_changes_the_device_alone(tmp_path):
    text = FIRST_CUT.read_text()
    changed = pareto.apply_sizes(text, {"XMN5": {"w": "2u", "l": "0.4u"}})
    before, after = text.split("\n"), changed.split("\n")
    assert len(before) == len(after)
    differing = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(differing) == 1
    assert after[differing[0]] == "XMN5  SO   DI    VSS  VSS sg13_lv_nmos w=2u   l=0.4u  ng=2"

    old, new = devices_of(text, tmp_path), devices_of(changed, tmp_path)
    assert new["XMN5"].width == pytest.approx(2e-6)
    assert new["XMN5"].length == pytest.approx(0.4e-6)
    assert new["XMN5"].fingers == 2
    assert (new["XMN5"].drain, new["XMN5"].gate, new["XMN5"].source) == ("SO", "DI", "VSS")
    assert {name: device for name, device in new.items() if name != "XMN5"} == \
        {name: device for name, device in old.items() if name != "XMN5"}


def test_override_longer_than_its_column():
    changed = pareto.apply_sizes(FIRST_CUT.read_text(), {"XMNT": {"w": "12.25u"}})
    assert "XMNT  TAIL SAE   VSS  VSS sg13_lv_nmos w=12.25u l=0.5u\n" in changed


def test_override_on_a_continuation_line():
    text = ".subckt amp A B VSS\nXM1 A B VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\n.ends amp\n"
    assert pareto.apply_sizes(text, {"XM1": {"l": "0.2u"}}) == \
        ".subckt amp A B VSS\nXM1 A B VSS VSS sg13_lv_nmos\n+ w=1u l=0.2u\n.ends amp\n"


@pytest.mark.parametrize("sizes", [{"XMQ9": {"w": "1u"}}, {"XMNT": {"ng": "2"}}, {"XMNT": {"nf": "2"}}])
def test_override_of_what_is_not_there_fails(sizes):
    with pytest.raises(PointsError):
        pareto.apply_sizes(FIRST_CUT.read_text(), sizes)


# --------------------------------------------------------------------------
# Front
# --------------------------------------------------------------------------

def row(name, energy, offset, cpk=3.0):
    return {"point": name, "e_read_pj": energy, pareto.OFFSET_KEY: offset, "cpk_global": cpk}


def test_front_in_both_orders():
    rows = [row("a", 4.0, 7.0), row("b", 3.0, 9.0), row("c", 4.5, 7.5), row("d", 5.0, 5.0), row("e", 3.5, 10.0),
            row("f", 3.0, 9.5), row("g", 5.0, 6.0)]
    for order in (rows, rows[::-1]):
        assert [chosen["point"] for chosen in pareto.front(order)] == ["b", "a", "d"]


def test_front_of_equal_figures():
    # equal in one figure and worse in the other is beaten; equal in both is kept
    rows = [row("a", 4.0, 7.0), row("b", 4.0, 8.0), row("c", 5.0, 7.0), row("d", 4.0, 7.0)]
    assert [chosen["point"] for chosen in pareto.front(rows)] == ["a", "d"]


def test_front_leaves_out_points_under_the_cpk_bar():
    # a point under the bar neither stands on the front nor beats one
    rows = [row("a", 4.0, 7.0), row("b", 2.0, 5.0, cpk=pareto.CPK_LIMIT - 0.01), row("c", 3.0, 9.0),
            row("d", 2.5, 9.0, cpk=-0.1)]
    assert [chosen["point"] for chosen in pareto.front(rows)] == ["c", "a"]


# --------------------------------------------------------------------------
# Figures of a run
# --------------------------------------------------------------------------

def test_figures_from_a_command_log():
    # the log is from a sens run before the bench printed stage1_peak
    figures = pareto.read_figures(CASES / "command.log", ("cpk_global", "sigma_os_mv", "stage1_gain", "tcq_nominal_ns"))
    assert figures == {"cpk_global": 6.56736, "sigma_os_mv": 8.54442, "stage1_gain": 0.519324, "tcq_nominal_ns": 1.60677}


@pytest.mark.parametrize("name", ["command_garbled.log", "command_short.log", "no_such.log"])
def test_bad_command_log_fails(name):
    with pytest.raises(RunError):
        pareto.read_figures(CASES / name, pareto.SENS_FIGURES)


@pytest.mark.parametrize("text", ["cpk_global = 1.2\ncpk_global = 1.3\n", "cpk_global = nan\n", "cpk_global = \n"])
def test_repeated_or_empty_figure_fails(text, tmp_path):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(RunError):
        pareto.read_figures(tmp_path / "command.log", ["cpk_global"])


def test_summary_of_a_failed_run():
    good = "sens ff_hot: sigma_os_mv=8.5444, cpk_global=6.5674\nrow margin_cpk, met on the schematic: 6.56736\n"
    pareto.check_summary(good, "sens", "ff_hot", "cpk_global", "log")
    # signoff shortens a long line; the figure is then read from the command's log
    shortened = "sens ff_hot: sigma_os_mv=9.3123, stage1_gain=2.7087, sigma_wl_sae_ps=4.9817 and 4 more\n"
    pareto.check_summary(shortened, "sens", "ff_hot", "cpk_global", "log")
    for text in ("sens ff_hot: sigma_os_mv=9.3123, and 4 more\n",
                 "sens ff_hot: python3 -m trasens.sens exited with 1: sens: no result and 2 more\n",
                 "sens ff_hot: python3 -m trasens.sens exited with 1: sens: no result; see command.log\n",
                 "offset ff_hot mismatch: 2 of 30 runs failed: ngspice stopped; see run.log\n", ""):
        with pytest.raises(RunError):
            pareto.check_summary(text, text.split(" ")[0] or "sens", "ff_hot", "cpk_global", "log")


def test_energy_from_an_ngspice_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\ne_timer_pj          =  7.00782e-01\n"
                   "e_read_pj           =  4.50310e+00\n")
    assert pareto.read_measure(log, "e_read_pj") == pytest.approx(4.5031)
    log.write_text("e_read_pj           =  failed\n")
    with pytest.raises(RunError):
        pareto.read_measure(log, "e_read_pj")
    log.write_text("e_timer_pj          =  7.00782e-01\n")
    with pytest.raises(RunError):
        pareto.read_measure(log, "e_read_pj")


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def test_failed_point_stands_in_the_table_without_figures(tmp_path):
    first, second = points_from(POINT + POINT.replace('"f1"', '"f2"'), tmp_path)
    figures = {"ff_hot": {"cpk_global": 6.5, "sigma_os_mv": 9.3, "stage1_gain": 2.7, "stage1_peak": 2.6,
                          "tcq_nominal_ns": 1.6},
               "ss_cold": {"cpk_global": 3.2, "sigma_os_mv": 3.6, "stage1_gain": 4.6, "stage1_peak": 9.9,
                           "tcq_nominal_ns": 3.0}}
    rows = [pareto.screen_row(first, figures, 3.4),
            pareto.failed_row(second, RunError("sens at ss_cold failed:\n the inputs are not apart"))]
    path = tmp_path / "sweep.csv"
    pareto.write_table(rows, ["ff_hot", "ss_cold"], path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by trasens/pareto.py") and "has no figures" in lines[0]
    assert lines[1].split(",")[-1] == "status"
    assert lines[2].startswith("f1,first_cut,3.4,3.2,ss_cold,9.3,") and lines[2].endswith(",ran")
    assert lines[3].startswith("f2,first_cut,,,,,,,,")
    assert lines[3].endswith("failed: sens at ss_cold failed: the inputs are not apart")


def test_finished_runs_are_found_only_when_whole(tmp_path):
    out = tmp_path / "energy"
    assert pareto.finished_energy(out) is None
    (tmp_path / "energy.log").write_text("energy tt: e_read_pj=3.4, e_timer_pj=0.7\n")
    assert pareto.finished_energy(out) is None
    (out / "spec" / "energy" / "tt").mkdir(parents=True)
    (out / "spec" / "energy" / "tt" / "run.log").write_text("e_read_pj           =  3.41000e+00\n")
    assert pareto.finished_energy(out) == pytest.approx(3.41)
    (tmp_path / "energy.log").write_text("energy tt: 1 of 1 runs failed: ngspice stopped; see run.log\n")
    assert pareto.finished_energy(out) is None
    # a run that ended failing is kept as a failure when asked
    with pytest.raises(RunError, match="runs failed"):
        pareto.finished_energy(out, failed=True)
    (tmp_path / "energy.log").write_text("signoff: stopped\n")
    assert pareto.finished_energy(out, failed=True) is None
