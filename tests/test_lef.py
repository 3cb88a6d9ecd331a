"""The LEF reader and its comparison with the GDS, and Magic's script for the front-end's LEF, on small cases."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.measure.lef import LefError, compare, main, read_lef

ROOT = Path(__file__).parent.parent


def write_gds(path, tech, boxes, labels=(), name="top"):
    """Boxes (layer, purpose, x0, y0, x1, y1) and labels (text, layer, x, y) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, purpose, *corners in boxes:
        cell.shapes(layout.layer(*tech.layer(layer, purpose))).insert(db.Box(*corners))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*tech.layer(layer, "text"))).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


# A Metal3 wire from a pin at its left end and a Metal1 bar, in a boundary
# that starts below and left of the origin, which ORIGIN must undo.
CELL = [
    ("prBoundary", "drawing", -1000, -500, 10000, 4000),
    ("Metal3", "drawing", 0, 0, 10000, 1000),
    ("Metal3", "pin", 0, 0, 1000, 1000),
    ("Metal1", "drawing", 2000, 2000, 8000, 3000),
]
LABELS = [("a", "Metal3", 500, 500)]


def lef_text(size="11.000 BY 4.500", origin="1.000 0.500", pin="LAYER Metal3 ;\n RECT 0.000 0.000 1.000 1.000 ;",
             obstruction="10.000", extra=""):
    return f"""VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO top
  CLASS BLOCK ;
  ORIGIN {origin} ;
  SIZE {size} ;
  PIN a
    DIRECTION INPUT ;
    PORT
      {pin}
    END
  END a
{extra}
  OBS
      LAYER Metal3 ;
        RECT 1.000 0.000 {obstruction} 1.000 ;
      LAYER Metal1 ;
        RECT 2.000 2.000 8.000 3.000 ;
  END
END top
END LIBRARY
"""


@pytest.fixture
def gds(tmp_path, tech):
    return write_gds(tmp_path / "top.gds", tech, CELL, LABELS)


def check(tmp_path, gds, tech, **parts):
    lef = tmp_path / "top.lef"
    lef.write_text(lef_text(**parts))
    return compare(lef, gds, tech)


# comparison

def test_a_true_abstract_passes(tmp_path, gds, tech):
    problems, pins = check(tmp_path, gds, tech)
    assert problems == []
    assert pins == ["a on Metal3 at (0.000 0.000 1.000 1.000)"]


@pytest.mark.parametrize("parts, says", [
    ({"size": "11.001 BY 4.500"}, "SIZE 11.001 BY 4.500 is not the cell's 11.000 BY 4.500"),
    ({"size": "11.000 BY 4.499"}, "SIZE 11.000 BY 4.499"),
    ({"origin": "1.000 0.501"}, "ORIGIN 1.000 0.501 is not 1.000 0.500"),
    ({"obstruction": "9.999"}, "0.001000 um2 of Metal3 is under no PIN or OBS"),
    ({"pin": "LAYER Metal3 ;\n RECT 0.000 -0.001 1.000 1.000 ;"}, "PIN a reaches off the Metal3"),
    ({"pin": "LAYER Metal3 ;\n RECT 0.501 0.000 1.000 1.000 ;"}, "PIN a has no Metal3 port over its label"),
    ({"pin": "LAYER Metal4 ;\n RECT 0.000 0.000 1.000 1.000 ;"}, "PIN a has no Metal3 port"),
    ({"extra": "  PIN b\n PORT\n LAYER Metal3 ;\n RECT 4.000 0.000 4.500 1.000 ;\n END\n END b"},
     "PIN b has no label"),
])
def test_one_nanometre_or_one_pin_off_fails(tmp_path, gds, tech, parts, says):
    problems, _ = check(tmp_path, gds, tech, **parts)
    assert any(says in problem for problem in problems), problems


def test_the_pin_reaches_its_label_exactly_on_the_edge(tmp_path, gds, tech):
    problems, _ = check(tmp_path, gds, tech, pin="LAYER Metal3 ;\n RECT 0.500 0.000 1.000 1.000 ;")
    assert not any("over its label" in problem for problem in problems)


def test_a_label_without_metal_under_it_has_no_pin(tmp_path, tech):
    gds = write_gds(tmp_path / "top.gds", tech, CELL, LABELS + [("c", "Metal1", 5000, 2500)])
    problems, _ = check(tmp_path, gds, tech)
    assert "label c on Metal1 has no PIN" in problems


def test_a_macro_of_another_name_fails(tmp_path, tech):
    gds = write_gds(tmp_path / "other.gds", tech, CELL, LABELS, name="other")
    with pytest.raises(LefError, match="no MACRO other, only top"):
        check(tmp_path, gds, tech)


def test_missing_or_garbled_gds_fails(tmp_path, tech):
    lef = tmp_path / "top.lef"
    lef.write_text(lef_text())
    with pytest.raises(LefError, match="does not exist"):
        compare(lef, tmp_path / "absent.gds", tech)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LefError, match="cannot be read"):
        compare(lef, garbled, tech)


# reading

@pytest.mark.parametrize("text, says", [
    (lef_text().replace("RECT 2.000 2.000 8.000 3.000", "RECT 2.000 2.000 8.000"), "RECT with 3 numbers"),
    (lef_text().replace("8.000 3.000", "8.000 3.0x"), "'3.0x' is not a number"),
    (lef_text().replace("8.000 3.000", "8.000 3.0005"), "off the 1 nm grid"),
    (lef_text().replace("8.000 3.000", "8.000 nan"), "not a finite number"),
    (lef_text().replace("SIZE 11.000 BY", "SIZE 11.000 X"), "is not 'SIZE width BY height'"),
    (lef_text().replace("END a", "END b"), "PIN a closed by END b"),
    (lef_text().split("END top")[0], "ends inside MACRO top"),
    (lef_text().replace("LAYER Metal1 ;", "LAYER Metal1 ;\n VIA 1.0 1.0 via1 ;"), "VIA in MACRO top OBS"),
    ("VERSION 5.7 ;\nEND LIBRARY\n", "holds no MACRO"),
    ("", "holds no MACRO"),
])
def test_garbled_lef_is_refused(tmp_path, text, says):
    lef = tmp_path / "top.lef"
    lef.write_text(text)
    with pytest.raises(LefError, match=says):
        read_lef(lef)


def test_lengths_on_the_grid_are_read(tmp_path):
    lef = tmp_path / "top.lef"
    lef.write_text(lef_text(size="11.001 BY 4.5"))
    macro = read_lef(lef)["top"]
    assert macro.size == (11001, 4500)
    assert macro.origin == (1000, 500)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(LefError, match="cannot read the LEF"):
        read_lef(tmp_path / "absent.lef")


def test_command_line_exit_codes(tmp_path, gds, capsys):
    lef = tmp_path / "top.lef"
    lef.write_text(lef_text())
    assert main([str(lef), str(gds)]) == 0
    assert "pin a on Metal3" in capsys.readouterr().out
    lef.write_text(lef_text(obstruction="9.999"))
    assert main([str(lef), str(gds)]) == 1
    lef.write_text("MACRO top\n")
    assert main([str(lef), str(gds)]) == 1
    assert "LEF check failed" in capsys.readouterr().err


# Magic's script, run from a folder laid out as the project's root

PORTS = [("in", "TopMetal1"), ("out", "Metal3"), ("pd", "Metal3"), ("vdd", "Metal4"), ("vss", "Metal4")]


def run_script(folder):
    (folder / "lef").mkdir(exist_ok=True)
    shutil.copy(ROOT / "lef" / "tia_lef.tcl", folder / "lef")
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "lef/tia_lef.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def write_ports(folder, tech, ports, name="tia"):
    (folder / "build" / "gds").mkdir(parents=True, exist_ok=True)
    boxes, labels = [], []
    # below and left of the origin, where Magic writes an ORIGIN of 3 um and 2 um
    for index, (port, layer) in enumerate(ports):
        x = index * 4000 - 3000
        boxes += [(layer, "drawing", x, -2000, x + 2000, 0), (layer, "pin", x, -2000, x + 2000, 0)]
        labels.append((port, layer, x + 1000, -1000))
    return write_gds(folder / "build" / "gds" / "tia.gds", tech, boxes, labels, name=name)


def test_script_writes_every_port_in_the_schematic_order(tmp_path, tech):
    gds = write_ports(tmp_path, tech, PORTS[::-1])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lef = tmp_path / "build" / "lef" / "tia.lef"
    text = lef.read_text()
    assert [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")] == \
        ["in", "out", "pd", "vdd", "vss"]
    assert "USE POWER" in text and "USE GROUND" in text
    assert "ORIGIN 3.000 2.000 ;" in text
    assert compare(lef, gds, tech)[0] == []


def test_script_fails_on_a_missing_port(tmp_path, tech):
    write_ports(tmp_path, tech, [port for port in PORTS if port[0] != "pd"])
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "has no port pd" in result.stderr
    assert not (tmp_path / "build" / "lef" / "tia.lef").exists()


def test_script_fails_on_another_cell(tmp_path, tech):
    write_ports(tmp_path, tech, PORTS, name="other")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "holds no cell tia" in result.stderr


def test_script_fails_on_a_missing_or_garbled_layout(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "no layout at build/gds/tia.gds" in result.stderr

    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "tia.gds").write_text("not a layout\n")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "holds no cell tia" in result.stderr
