"""Every planted fault of the front-end gives a copy whose layout still draws, so the
fault is judged by its check and not lost in a failed build."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ["rf_halved", "m2_half_width", "enable_switch_minimum", "wake_switch_minimum", "boost_ends_with_window",
          "rf_contact_open", "guard_ring_removed", "input_supply_single_cut"]


@pytest.mark.parametrize("fault", FAULTS)
def test_the_faulty_copy_draws(tmp_path, fault):
    shutil.copytree(ROOT / "horizon_rx", tmp_path / "horizon_rx", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    drawn = subprocess.run([sys.executable, "-c", "from horizon_rx.blocks import tia; from horizon_rx.tech import "
                            "technology; tia.layout(technology())"], cwd=tmp_path, capture_output=True, text=True,
                           env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert drawn.returncode == 0, drawn.stderr[-2000:]
