import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck with ngspice in its own folder and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, folder=tmp_path):
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return folder

    return run
