# ==========================================================================
# test_mismatch_hold.py  a sample keeps its draw through a search
# ==========================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def spiceinit(folder):
    """The kit's start-up file for a run folder, on one thread."""
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))


def test_draw_survives_alter_and_reset(tmp_path):
    shutil.copy(CASES / "mismatch_hold.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "mismatch_hold.sp"], cwd=tmp_path, env=spiceinit(tmp_path),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    delvto = re.findall(r"delvto\] = (\S+)", done.stdout)
    factuo = re.findall(r"factuo\] = (\S+)", done.stdout)
    assert len(delvto) == 3 and len(factuo) == 3
    assert len(set(delvto)) == 1 and len(set(factuo)) == 1
    # a real draw, not the nominal values
    assert abs(float(delvto[0])) > 1e-4 and float(factuo[0]) != 1.0
