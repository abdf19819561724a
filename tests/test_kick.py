import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCH = Path(__file__).parent / "cases" / "no_kick.patch"


def copy_project(target):
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)


def div_sens(folder):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", "signoff/fleqo.toml", "div_sens", "--corner", "tt", "--samples", "0"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


# Design review R8 expected a balanced divider to stay put without the kick. In
# ngspice 45 the first master leaves balance on solver round-off (about 2e-14 V at
# the first step) and divides anyway, so this case is a listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="round-off starts the divider without the kick")
def test_divider_without_kick_gives_no_ratio(tmp_path):
    copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    # The post script refuses a bench with no kick at all, so the patch only takes its current away
    if "trrandom" in (tmp_path / "benches" / "div_sens.sp").read_text():
        pytest.fail("the patch left the kick's current in place")

    # The copy holds no built files, and div_sens runs on the drawn divider
    subprocess.run(["make", "gds"], cwd=tmp_path, check=True, capture_output=True, timeout=300)

    # A run that prints no line of its own has failed, which is no answer either way
    printed = div_sens(tmp_path)
    if "div_sens tt" not in printed:
        pytest.fail(f"div_sens did not run:\n{printed}")
    assert not re.search(r"\bratio=", printed), printed
