# Planted faults
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def faults():
    with open(ROOT / "signoff" / "cells.toml", "rb") as handle:
        return [fault for fault in tomllib.load(handle).get("fault", []) if "patch" in fault]


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_patch_applies_and_says_it_is_a_test_bug(fault):
    path = ROOT / fault["patch"]
    head = path.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head

    # Apply the patch to nothing, so a patch that drifted from the code fails here before the sign-off
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    result = subprocess.run([tool, "-p1", "--dry-run", "--input", str(path)], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    print(f"{fault['name']}: {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr
