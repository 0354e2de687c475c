import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    if not shutil.which("git") or not (ROOT / ".git").exists():
        pytest.fail("the tests need the project's git repository")
    folder = tmp_path_factory.mktemp("clone") / "ourazb"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("target", ["sim", "step", "mc", "trim-record"])
def test_a_simulating_target_builds_what_it_needs_in_a_fresh_clone(clone, target):
    plan = subprocess.run(["make", "-n", target], cwd=clone, capture_output=True, text=True, check=True).stdout
    steps = plan.splitlines()
    venv = next(index for index, line in enumerate(steps) if "-m venv" in line)
    layout = next(index for index, line in enumerate(steps) if "layout/switch_core.py" in line)
    simulate = next(index for index, line in enumerate(steps) if line.startswith("signoff sim"))
    assert venv < simulate and layout < simulate
