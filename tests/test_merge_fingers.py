# ==========================================================================
# test_merge_fingers.py  extracted fingers merged into devices
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """.subckt amp A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2.5u w=1u l=0.5u pre_layout=0
X2 A B B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
Cw0 A B 1e-15
.ends amp"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}


def test_fingers_of_one_device_become_one():
    merged = devices(merge_fingers.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X3"]
    first = dict(word.split("=") for word in merged["X0"][6:])
    assert merged["X0"][1:4] == ["A", "G", "B"]
    assert (first["w"], first["ng"], first["l"]) == ("2u", "2", "0.5u")
    # X1 runs the other way, so its source is X0's drain
    assert (first["ad"], first["as"], first["pd"], first["ps"]) == ("0.7p", "0.3p", "4.5u", "2.5u")
    assert first["pre_layout"] == "0"


def test_other_sizes_and_nets_stay_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert dict(word.split("=") for word in merged["X3"][6:])["ng"] == "1"
    assert merged["X2"][2] == "B"


def test_capacitors_are_kept():
    assert "Cw0 A B 1e-15" in merge_fingers.merge(NETLIST).split("\n")


def test_device_without_junctions_fails():
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge("X0 A G B VSS sg13_lv_nmos w=1u l=0.5u")
