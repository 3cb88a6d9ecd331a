"""Current mirror geometry, netlist, bad parameters, and its ratio against the drawn ratio."""

import os
import re
import subprocess

import pytest

from horizon_rx.layout import LayoutError
from horizon_rx.primitives.mirror import CurrentMirror


def test_units_interleave_around_one_centroid(tech):
    mirror = CurrentMirror(tech, "nmos", 2000, 500, units=2, ratio=4)
    assert mirror.pattern == mirror.pattern[::-1]
    assert mirror.pattern.count("A") == 2 and mirror.pattern.count("B") == 8
    assert mirror.drawn_ratio() == 4


def test_netlist_widths_follow_the_ratio(tech):
    lines = CurrentMirror(tech, "nmos", 2000, 500, units=2, ratio=4).subckt().splitlines()
    assert lines[0] == ".subckt mirror_n_w2000_l500_u2_r4 ref out vss"
    devices = {line.split()[1]: line for line in lines if line.startswith("X")}
    assert set(devices) == {"ref", "out"}
    assert "ref ref vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1" in devices["ref"]
    assert "out ref vss vss sg13_lv_nmos w=32u l=0.5u ng=16 m=1" in devices["out"]


def test_pmos_mirror_ties_its_substrate(tech):
    mirror = CurrentMirror(tech, "pmos", 2000, 500, units=2, ratio=2)
    assert mirror.ports == ("ref", "out", "vdd", "vss")
    assert not mirror.drawing.region("NWell").is_empty()
    assert set(mirror.drawing.pins) >= {"ref", "out", "vdd", "vss"}


@pytest.mark.parametrize("units, ratio, message", [
    (0, 1, "at least one diode unit"),
    (1, 0, "ratio 0 cannot be interleaved"),
    (1, 1.5, "ratio 1.5 cannot be interleaved"),
])
def test_bad_parameters_are_refused(tech, units, ratio, message):
    with pytest.raises(LayoutError, match=message):
        CurrentMirror(tech, "nmos", 2000, 500, units=units, ratio=ratio)


def test_unknown_type_is_refused(tech):
    with pytest.raises(LayoutError, match="unknown device type 'npn'"):
        CurrentMirror(tech, "npn")


def _simulate(tmp_path, mirror, deck):
    root = os.environ["PDK_ROOT"]
    osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{osdi}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs")))
    (tmp_path / "run.sp").write_text(f"mirror hand check\n.lib {models} mos_tt\n{mirror.subckt()}{deck}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^iout_ua\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
    if done.returncode or not found:
        raise AssertionError(f"ngspice gave no output current:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found.group(1))


def test_simulated_ratio_is_the_drawn_ratio(tech, tmp_path):
    # Schematic netlist at tt; the drawn ratio must hold within 10 %, which
    # catches a factor of two or a swapped diode and output.
    mirror = CurrentMirror(tech, "nmos", 2000, 500, units=2, ratio=4)
    deck = (f"Vdd vdd 0 1.2\nIref vdd ref 100u\nVout out 0 0.5\nX1 ref out 0 {mirror.cell}\n"
            ".control\nop\nlet iout_ua = -1e6 * i(Vout)\nprint iout_ua\n.endc\n")
    iout = _simulate(tmp_path, mirror, deck)
    assert iout / 100 == pytest.approx(mirror.drawn_ratio(), rel=0.10)


def test_missing_output_fails(tech, tmp_path):
    mirror = CurrentMirror(tech, "nmos", 1000, 500, units=1, ratio=1)
    with pytest.raises(AssertionError, match="no output current"):
        _simulate(tmp_path, mirror, "Vdd vdd 0 1.2\n.control\nop\n.endc\n")
