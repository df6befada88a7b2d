# ==========================================================================
# conftest.py  ngspice run folders for the tests
# ==========================================================================

import os
import subprocess
from pathlib import Path

import pytest


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck text in a fresh folder with the kit's start-up file, on one thread."""
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (tmp_path / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))

    def run(text, name="deck.sp"):
        (tmp_path / name).write_text(text)
        done = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, env=environment, capture_output=True, text=True,
                              timeout=300)
        return done.returncode, done.stdout + done.stderr

    return run
