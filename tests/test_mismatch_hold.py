# ==========================================================================
# test_mismatch_hold.py  a sample keeps its draw through a search
# ==========================================================================

import re
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_draw_survives_alter_and_reset(ngspice):
    code, output = ngspice((CASES / "mismatch_hold.sp").read_text())
    assert code == 0, output[-2000:]
    delvto = re.findall(r"delvto\] = (\S+)", output)
    factuo = re.findall(r"factuo\] = (\S+)", output)
    assert len(delvto) == 3 and len(factuo) == 3
    assert len(set(delvto)) == 1 and len(set(factuo)) == 1
    # a real draw, not the nominal values
    assert abs(float(delvto[0])) > 1e-4 and float(factuo[0]) != 1.0
