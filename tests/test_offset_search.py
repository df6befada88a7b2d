# ==========================================================================
# test_offset_search.py  the offset search on ideal comparators
# ==========================================================================

import re
from pathlib import Path

import pytest

SEARCH = Path(__file__).resolve().parent.parent / "benches" / "offset_search.inc"


def search_block():
    text = SEARCH.read_text()
    match = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    assert match, "the offset search has no control block"
    return match[0]


def comparator(offset, decided=True):
    """A comparator whose call turns to 1 once DL minus DLB passes offset."""
    swing = "{vdd}" if decided else "0"
    return f"""ideal comparator with a known offset
.param vdd=1.2
.csparam vsupply={{vdd}}
VBL  bls  0 {{vdd}}
VBLB blbs 0 {{vdd}}
RBL  bls  dl  1k
RBLB blbs dlb 1k
CDL  dl  0 10f
CDLB dlb 0 10f
.csparam search_v=0.04
.csparam call_s=4n
.csparam max_step_s=30p
.csparam step_v=0.2m
BSO  so  0 v = {swing} * (v(dl) - v(dlb) > {offset} ? 1 : 0)
BSOB sob 0 v = {swing} * (v(dl) - v(dlb) > {offset} ? 0 : 1)
{search_block()}
.end
"""


@pytest.mark.parametrize("offset_mv, runs", [(3.21, 9), (-7.5, 9), (0.0, 9), (31.0, 9), (-31.0, 9),
                                              (39.93, 10), (-39.93, 10)])
def test_search_finds_known_offset(ngspice, offset_mv, runs):
    """Nine halvings to 0.16 mV, and a limit run only where the search ends against it."""
    code, output = ngspice(comparator(offset_mv * 1e-3))
    assert code == 0, output[-2000:]
    found = re.findall(r"vos_mv = (\S+)", output)
    assert len(found) == 1, output[-2000:]
    assert float(found[0]) == pytest.approx(offset_mv, abs=0.1)
    assert f"the search took {runs} transients" in output


@pytest.mark.parametrize("offset_mv, says", [(55.0, "above the search limit, 0.04 V"),
                                             (-55.0, "below the search limit, -0.04 V")])
def test_offset_out_of_range_gives_no_figure(ngspice, offset_mv, says):
    _, output = ngspice(comparator(offset_mv * 1e-3))
    assert says in output
    assert "vos_mv =" not in output


def test_undecided_amplifier_gives_no_figure(ngspice):
    """The first midpoint is undecided too, and the limits show that the amplifier never decides."""
    _, output = ngspice(comparator(0.0, decided=False))
    assert "error: no decision" in output
    assert "vos_mv =" not in output
