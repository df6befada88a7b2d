# ==========================================================================
# test_routed.py  routed netlist to SPICE and the flow's figures
# ==========================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from trasens import seqflow

CASES = Path(__file__).parent / "cases" / "routed"
CONVERTER = Path(__file__).parent.parent / "rtl" / "to_spice.py"

# wire capacitance of the tiny netlist's three nets, written out by each test
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 A
*2 Y
*3 mid\\[0\\]

*PORTS
A I
Y O

*D_NET *1 0.0012
*CONN
*P *1 I
*END

*D_NET *2 0.0034
*CONN
*P *2 O
*END

*D_NET *3 0.0056
*CONN
*I u1:Y O
*END
"""


def write_spef(tmp_path, text=SPEF):
    path = tmp_path / "tiny.spef"
    path.write_text(text)
    return path


def convert(tmp_path, spef):
    out = tmp_path / "tiny.spice"
    run = subprocess.run([sys.executable, str(CONVERTER), str(CASES / "tiny.json"),
                          str(CASES / "kit.spice"), "tiny", "A Y", str(out), str(spef)],
                         capture_output=True, text=True)
    return run, out


# --------------------------------------------------------------------------
# Converter
# --------------------------------------------------------------------------

def test_each_net_gets_its_capacitance(tmp_path):
    run, out = convert(tmp_path, write_spef(tmp_path))
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    wires = {fields[1]: fields[3] for fields in (line.split() for line in text.splitlines())
             if fields and fields[0].startswith("CW")}
    assert sorted(wires.values()) == ["1.2000e+00f", "3.4000e+00f", "5.6000e+00f"]
    assert wires["A"] == "1.2000e+00f"
    assert wires["Y"] == "3.4000e+00f"
    assert all(fields.split()[2] == "VSS" for fields in text.splitlines() if fields.startswith("CW"))


def test_filler_without_devices_left_out(tmp_path):
    run, out = convert(tmp_path, write_spef(tmp_path))
    assert run.returncode == 0, run.stderr
    instances = [line for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(instances) == 2
    assert not any("fill" in line for line in instances)


def test_missing_spef_fails(tmp_path):
    run, out = convert(tmp_path, tmp_path / "none.spef")
    assert run.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [("*D_NET *2 0.0034", "*D_NET *2 0.00x4", "not a number"),
                                                ("*3 mid\\[0\\]", "*3 elsewhere", "elsewhere")])
def test_garbled_or_foreign_spef_fails(tmp_path, old, new, message):
    assert old in SPEF
    run, out = convert(tmp_path, write_spef(tmp_path, SPEF.replace(old, new)))
    assert run.returncode != 0
    assert message in run.stderr


# --------------------------------------------------------------------------
# Figures over both corners
# --------------------------------------------------------------------------

def corner_text(corner, setup, hold, clk_wl, enable, rules=0, rows=50.0):
    return (f"rule_violations = {rules}\ncorner = {corner}\nsetup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\nclk_wl_ns = {clk_wl}\nenable_after_rows_ps = {enable}\n"
            f"rows_after_enable_ps = {rows}\n")


ROUTE = json.dumps({"detailedroute__route__drc_errors": 2,
                    "detailedroute__antenna__violating__nets": 1,
                    "detailedroute__antenna__violating__pins": 0})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    first, second = order
    corners = {
        first: seqflow.read_corner(corner_text(first, -0.2, 0.4, 1.5, 80.0, rules=1, rows=6.0), first),
        second: seqflow.read_corner(corner_text(second, 0.1, 0.15, 0.7, 25.0, rows=70.0), second),
    }
    figures = seqflow.combine(corners, seqflow.read_route(ROUTE))
    assert figures == {"setup_slack_ns": -0.2, "hold_slack_ns": 0.15, "violations": 4,
                       "clk_wl_ns": 1.5, "enable_after_rows_ps": 25.0, "rows_after_enable_ps": 6.0}


def test_wrong_corner_fails():
    with pytest.raises(seqflow.FlowReportError):
        seqflow.read_corner(corner_text("fast", 0, 0, 1, 1), "slow")


def test_missing_figure_fails():
    text = corner_text("slow", 0, 0, 1, 1).replace("clk_wl_ns = 1\n", "")
    with pytest.raises(seqflow.FlowReportError, match="clk_wl_ns"):
        seqflow.read_corner(text, "slow")


def test_garbled_line_fails():
    with pytest.raises(seqflow.FlowReportError):
        seqflow.read_corner(corner_text("slow", 0, 0, 1, 1) + "Segmentation fault\n", "slow")
    with pytest.raises(seqflow.FlowReportError):
        seqflow.read_corner(corner_text("slow", "nan-ish", 0, 1, 1), "slow")


def test_route_metrics_missing_or_garbled_fail():
    with pytest.raises(seqflow.FlowReportError):
        seqflow.read_route("{")
    with pytest.raises(seqflow.FlowReportError):
        seqflow.read_route(json.dumps({"detailedroute__route__drc_errors": 0}))


def test_one_corner_only_fails():
    corners = {"slow": seqflow.read_corner(corner_text("slow", 0, 0, 1, 1), "slow")}
    with pytest.raises(seqflow.FlowReportError):
        seqflow.combine(corners, 0)
