# ==============================================================================
# test_faults.py    planted fault patches still apply to the tree
# ==============================================================================

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hurdlerx.toml"


def faults():
    return [fault for fault in tomllib.loads(CONFIG.read_text()).get("fault", []) if "patch" in fault]


def dry_run(patch, folder):
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)


def test_every_planted_fault_has_a_patch():
    assert {Path(fault["patch"]).name for fault in faults()} >= {
        "slicer_pedestal_polarity.patch", "ctle_lf_shelf_gate_tied.patch", "trim_sign.patch",
        "pi_quadrant_swap.patch"}


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: Path(fault["patch"]).stem)
def test_patch_says_it_is_a_test_bug_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().lower().startswith("deliberate test bug")
    assert fault["fails"].count(":") <= 1 and fault["fails"]
    applied = dry_run(patch, ROOT)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "FAILED" not in applied.stdout and "fuzz" not in applied.stdout


def test_patch_that_no_longer_matches_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ctle_lf.sp").write_text("* ctle_lf with its shelf switches redrawn\n")
    applied = dry_run(ROOT / "tests" / "faults" / "ctle_lf_shelf_gate_tied.patch", tmp_path)
    assert applied.returncode != 0
