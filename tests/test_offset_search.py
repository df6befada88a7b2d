# ==========================================================================
# test_offset_search.py  the offset bench's search on ideal comparators
# ==========================================================================

import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "offset.sp"


def search_block():
    text = DECK.read_text()
    match = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    assert match, "the offset bench has no control block"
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
BSO  so  0 v = {swing} * (v(dl) - v(dlb) > {offset} ? 1 : 0)
BSOB sob 0 v = {swing} * (v(dl) - v(dlb) > {offset} ? 0 : 1)
{search_block()}
.end
"""


@pytest.mark.parametrize("offset_mv", [3.21, -7.5, 0.0, 31.0, -31.0])
def test_search_finds_known_offset(ngspice, offset_mv):
    code, output = ngspice(comparator(offset_mv * 1e-3))
    assert code == 0, output[-2000:]
    found = re.findall(r"vos_mv = (\S+)", output)
    assert len(found) == 1, output[-2000:]
    assert float(found[0]) == pytest.approx(offset_mv, abs=0.1)


@pytest.mark.parametrize("offset_mv, says", [(55.0, "above 40 mV"), (-55.0, "below -40 mV")])
def test_offset_out_of_range_gives_no_figure(ngspice, offset_mv, says):
    _, output = ngspice(comparator(offset_mv * 1e-3))
    assert says in output
    assert "vos_mv =" not in output


def test_undecided_amplifier_gives_no_figure(ngspice):
    _, output = ngspice(comparator(0.0, decided=False))
    assert "error: no decision" in output
    assert "vos_mv =" not in output
