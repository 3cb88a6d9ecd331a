"""The reader of the kit's Magic extraction rules on a worked extract section, on the kit, and on garbled rules."""

import pytest

from horizon_rx.magic_rules import (
    EXTRACT_FILE, LayerCap, MagicRulesError, Sidewall, expand_includes, kit_rules, magic_folder,
    read_capacitance, read_coupling, read_resistance, reported_as, rule_file, scale_resistances,
)

CASE = "magic_extract.tech"


@pytest.fixture
def case_text(cases):
    return (cases / CASE).read_text()


@pytest.fixture(scope="module")
def kit_extract():
    return (magic_folder() / EXTRACT_FILE).read_text()


def without(text, *words):
    """The text without the lines that hold every one of `words`."""
    return "\n".join(line for line in text.splitlines() if not all(word in line.split() for word in words))


# files

def test_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(MagicRulesError, match="no Magic rules under"):
        magic_folder(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MagicRulesError, match="PDK_ROOT is not set"):
        magic_folder()


def test_missing_file_fails(tmp_path):
    with pytest.raises(MagicRulesError, match="does not exist"):
        expand_includes(tmp_path / "absent.tech")
    with pytest.raises(MagicRulesError, match="does not exist"):
        rule_file(tmp_path / "absent.tech")


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.tech").write_text("tech\nend\ninclude part\n")
    with pytest.raises(MagicRulesError, match="part.tech does not exist"):
        expand_includes(tmp_path / "top.tech")


def test_unreadable_file_fails(tmp_path):
    (tmp_path / "binary.tech").write_bytes(b"extract\n\xff\xfe\x00\n")
    with pytest.raises(MagicRulesError, match="cannot read"):
        expand_includes(tmp_path / "binary.tech")


def test_includes_are_read_in_place(tmp_path, case_text):
    (tmp_path / "top.tech").write_text("tech\n format 35\nend\n\ninclude part\n")
    (tmp_path / "part.tech").write_text(case_text)
    lines, source = rule_file(tmp_path / "top.tech")
    assert source == "top.tech"
    assert read_capacitance(lines, source)["Metal2"] == LayerCap(20.0, 40.0)


def test_error_is_raised_as_the_callers_own():
    class OwnError(Exception):
        pass

    with pytest.raises(OwnError, match="no extract section"):
        with reported_as(OwnError):
            read_resistance(["tech", "end"], "empty.tech")


# resistance

def test_nominal_resistance_is_read_between_corners(case_text):
    sheet, cuts = read_resistance(case_text.splitlines(), CASE)
    # the corners around it set Metal1 to 135 and 85 mohm/sq and Via1 to 20 and 5 ohm
    assert sheet == {"Metal1": 0.11, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                     "TopMetal1": 0.018}
    assert cuts == {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def test_kit_resistance_of_the_nominal_variant():
    sheet, cuts = read_resistance(*kit_rules())
    assert sheet == {"Metal1": 0.11, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                     "TopMetal1": 0.018}
    assert cuts == {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def test_kit_extract_file_on_its_own_gives_the_same_resistance(kit_extract, tmp_path):
    (tmp_path / EXTRACT_FILE).write_text(kit_extract)
    assert read_resistance(*rule_file(tmp_path / EXTRACT_FILE)) == read_resistance(*kit_rules())


def test_types_of_no_node_are_passed_over(case_text):
    assert "resist blocktypes None" in case_text
    sheet, _ = read_resistance(case_text.splitlines(), CASE)
    assert "blocktypes" not in sheet


# scaled resistance

def test_every_variant_is_scaled_and_the_rest_kept(case_text):
    text, scaled = scale_resistances(case_text, CASE, lambda types: 3 if types == "via1" else 2)
    assert "contact via1  27000" in text and "contact via1  60000" in text and "contact via1  15000" in text
    assert " resist (allm1)/metal1  220" in text and " resist (allm1)/metal1  270" in text
    assert "resist blocktypes None" in text
    assert {"via1", "(allm1)/metal1", "(pwell,digisub)/well"} <= scaled and "blocktypes" not in scaled
    changed = [(old, new) for old, new in zip(case_text.splitlines(), text.splitlines()) if old != new]
    assert all(old.split()[0] in ("resist", "contact") for old, _ in changed)
    assert len(text.splitlines()) == len(case_text.splitlines())


def test_scaled_values_are_rounded_to_whole_milliohms(case_text):
    text, _ = scale_resistances(case_text, CASE, lambda types: 1.00008)
    assert "contact via1  9001" in text and "contact via5  2200" in text


def test_kit_rules_scale_every_statement(kit_extract):
    text, scaled = scale_resistances(kit_extract, EXTRACT_FILE, lambda types: 1)
    assert text.splitlines() == kit_extract.splitlines()
    assert {"(allm1)/metal1", "(allm6)/metal6", "via1", "via5", "alldiffcont"} <= scaled


# capacitance

def test_nominal_variant_is_read_between_corners(case_text):
    # the corners around it set Metal2 higher (30, 50) and lower (10, 30)
    table = read_capacitance(case_text.splitlines(), CASE)
    assert table["Metal2"] == LayerCap(20.0, 40.0)
    assert table["TopMetal1"] == LayerCap(5.5, 37.0)
    assert table["GatPoly"] == LayerCap(80.0, 40.0)


# coupling

def test_nominal_sidewall_is_read_between_corners(case_text):
    # the corners around it set Metal2 to 45 and 36, and Metal4 states no offset
    coupling = read_coupling(case_text.splitlines(), CASE)
    assert coupling.halo == 8.0
    assert coupling.sidewall["Metal2"] == Sidewall(41.0, -0.033)
    assert coupling.sidewall["Metal4"] == Sidewall(50.0, 0.0)
    assert coupling.sidewall["TopMetal1"] == Sidewall(162.0, 0.343)
    assert coupling.sidewall["GatPoly"] == Sidewall(12.0, -0.02)


# missing and garbled rules

MISSING = [
    (read_resistance, ("contact", "via5"), "no contact statement for via5"),
    (read_resistance, ("(allm1)/metal1", "110"), "no resist statement for allm1"),
    (read_capacitance, ("allm5",), "defaultperimeter for Metal5"),
    (read_capacitance, ("units",), "units microns"),
    (read_coupling, ("defaultsidewall", "allm5"), "no defaultsidewall for Metal5"),
    (read_coupling, ("sidehalo",), "0 sidehalo statements"),
]


@pytest.mark.parametrize("reader, words, message", MISSING,
                         ids=[f"{case[0].__name__}-{'-'.join(case[1])}" for case in MISSING])
def test_missing_rule_fails(case_text, reader, words, message):
    with pytest.raises(MagicRulesError, match=message):
        reader(without(case_text, *words).splitlines(), CASE)


def scale_lines(lines, source):
    return scale_resistances("\n".join(lines), source, lambda types: 1)


GARBLED = [
    (read_resistance, "contact via1  9000", "contact via1  9OOO", "'9OOO' .* is not a whole number of milliohms"),
    (read_resistance, "contact via1  9000", "contact via1  9000.5", "'9000.5' .* is not a whole number"),
    (read_resistance, "contact via1  9000", "contact via1", "'contact via1' is not 'contact types value'"),
    (read_resistance, "contact via1  9000", "contact via1  9000 2", "is not 'contact types value'"),
    (read_resistance, "resist (allm2)/metal2  88", "resist (allm2)/metal2  88\n resist allm2 89", "allm2 two values"),
    (read_resistance, "\nend", "\n", "has no end"),
    (scale_lines, "contact via1  20000", "contact via1  2OOOO", "'2OOOO' .* is not a whole number of milliohms"),
    (scale_lines, "contact via1  20000", "contact via1", "is not 'contact types value'"),
    (scale_lines, "\nend", "\n", "has no end"),
    (scale_lines, "\nextract\n", "\n", "has no extract section"),
    (read_capacitance, "allm3 metal3 12.0", "allm3 metal3 l2.0", "'l2.0' .* is not a number"),
    (read_coupling, "allm2 metal2 41.0 -0.033", "allm2 metal2 4l.0 -0.033", "'4l.0' .* is not a number"),
    (read_coupling, "allm2 metal2 41.0 -0.033", "allm2 metal2 41.0 -0.O33", "'-0.O33' .* is not a number"),
    (read_coupling, "allm2 metal2 41.0 -0.033", "allm2 metal2 41.0 -0.033 2",
     "is not 'defaultsidewall types plane value"),
    (read_coupling, "allm2 metal2 41.0 -0.033", "allm2 metal2 41.0 -0.033\n defaultsidewall allm2 metal2 41.0",
     "twice"),
    (read_coupling, "sidehalo 8", "sidehalo eight", "'eight' .* is not a number"),
    (read_coupling, "sidehalo 8", "sidehalo 0", "not a positive distance"),
    (read_coupling, "sidehalo 8", "sidehalo 8 microns", "is not 'sidehalo distance'"),
]


@pytest.mark.parametrize("reader, old, new, message", GARBLED,
                         ids=[f"{case[0].__name__}-{index}" for index, case in enumerate(GARBLED)])
def test_garbled_rule_fails(case_text, reader, old, new, message):
    assert old in case_text
    with pytest.raises(MagicRulesError, match=message):
        reader(case_text.replace(old, new, 1).splitlines(), CASE)
