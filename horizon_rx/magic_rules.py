"""The kit's Magic extraction rules, as the project's checks and measurements read them.

The kit's technology file ihp-sg13g2.tech pulls its extract section in from
ihp-sg13g2-extract.tech. The readers take the statements of the first extract
style that apply to its nominal variant "()" and give the sheet and cut
resistances, the substrate capacitance and the same-layer coupling of each
drawn layer. A missing file, a statement that cannot be read or a missing rule
raises MagicRulesError, and no value is ever taken as a default.
"""

import math
import os
import re
from collections import namedtuple
from contextlib import contextmanager
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_FILE = f"{KIT}.tech"
EXTRACT_FILE = f"{KIT}-extract.tech"
RC_FILE = f"{KIT}.magicrc"

# Magic type groups and the drawn layers they stand for, as the kit's lef
# section maps them (m6 is TopMetal1)
METALS = {"allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3", "allm4": "Metal4", "allm5": "Metal5",
          "allm6": "TopMetal1"}
CUTS = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1"}
CAPACITANCE_LAYERS = {**METALS, "allpoly": "GatPoly"}
REQUIRED = tuple(METALS.values())

RESISTANCE_KEYWORDS = ("resist", "contact")
STATEMENT = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\S+)(\s*)$")


class MagicRulesError(ValueError):
    pass


@contextmanager
def reported_as(error):
    """Raise a MagicRulesError inside the block as the caller's own `error` class."""
    try:
        yield
    except MagicRulesError as problem:
        raise error(str(problem)) from None


# files

def magic_folder(pdk_root=None):
    """The kit's folder of Magic files under pdk_root, or under PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MagicRulesError("PDK_ROOT is not set, so the kit's Magic rules cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "magic"
    missing = [name for name in (TECH_FILE, EXTRACT_FILE, RC_FILE) if not (folder / name).is_file()]
    if missing:
        raise MagicRulesError(f"{KIT} has no Magic rules under {root}: {', '.join(missing)} not found")
    return folder


def expand_includes(path, depth=0):
    """A Magic technology file's lines with its top-level include statements replaced by the files they name."""
    path = Path(path)
    if depth > 4:
        raise MagicRulesError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise MagicRulesError(f"the Magic technology file {path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MagicRulesError(f"cannot read the Magic technology file {path}: {error}") from None
    expanded = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "include" and not line[0].isspace():
            name = words[1] if words[1].endswith(".tech") else words[1] + ".tech"
            expanded += expand_includes(path.parent / name, depth + 1)
        else:
            expanded.append(line)
    return expanded


def kit_rules(pdk_root=None):
    """Lines of the kit's Magic technology file, its extract section included, and its name."""
    return rule_file(magic_folder(pdk_root) / TECH_FILE)


def rule_file(path):
    """Lines of a Magic technology file, or of an extract section on its own, and its name."""
    return expand_includes(path), Path(path).name


# statements

def extract_statements(lines, source):
    """Statements of the first extract style that apply to its nominal variant, as word lists."""
    joined = []
    carry = ""
    for line in lines:
        if line.rstrip().endswith("\\"):
            carry += line.rstrip()[:-1] + " "
            continue
        joined.append(carry + line)
        carry = ""

    starts = [i for i, line in enumerate(joined) if line.strip() == "extract"]
    if not starts:
        raise MagicRulesError(f"{source} has no extract section")
    statements = []
    nominal = True
    styles = 0
    for line in joined[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words == ["end"]:
            return statements
        if words[0] == "style":
            styles += 1
            # the first style is the one Magic extracts with by default
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            # "()" is the nominal variant and "*" names them all
            names = "".join(words[1:]).split(",")
            nominal = "*" in names or "()" in names
            continue
        if nominal:
            statements.append(words)
    else:
        raise MagicRulesError(f"the extract section of {source} has no end")
    return statements


def nominal_statements(lines, source):
    """Statements of the nominal variant of a Magic extract section, with its units checked."""
    statements = extract_statements(lines, source)
    settings = {words[0]: words[1:] for words in statements if words[0] in ("units", "cscale")}

    # The kit states "units microns" and "cscale 1", and its own notes give the
    # values in aF/um^2 (area) and aF/um (perimeter). Other settings would
    # scale them by lambda or by cscale, so they are refused.
    if settings.get("units") != ["microns"]:
        raise MagicRulesError(f"the extract section of {source} does not state 'units microns', "
                              "so its capacitance values are not per micron")
    if settings.get("cscale") != ["1"]:
        raise MagicRulesError(f"the extract section of {source} does not state 'cscale 1', "
                              "so its capacitance values are not in attofarads")
    return statements


def magic_number(word, words, source):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MagicRulesError(f"{source}: '{word}' in '{' '.join(words)}' is not a number")
    return value


# resistance

def milliohms(words, source):
    """The value of a resist or contact statement in milliohms, or None for types that are no
    electrical node. Magic takes whole milliohms only."""
    if len(words) != 3:
        raise MagicRulesError(f"{source}: '{' '.join(words)}' is not '{words[0]} types value'")
    if words[2] == "None":
        return None
    if not words[2].isdigit():
        raise MagicRulesError(f"{source}: '{words[2]}' in '{' '.join(words)}' is not a whole number of milliohms")
    return int(words[2])


def type_names(types):
    """The Magic types of a statement's types field: (pwell,digisub)/well names pwell and digisub."""
    return types.split("/")[0].strip("()").split(",")


def read_resistance(lines, source):
    """(ohm per square by metal, ohm per cut by via) of the nominal variant's resist and contact statements."""
    found = {keyword: {} for keyword in RESISTANCE_KEYWORDS}
    for words in extract_statements(lines, source):
        if words[0] not in found:
            continue
        value = milliohms(words, source)
        if value is None:
            continue
        table = found[words[0]]
        for name in type_names(words[1]):
            if name in table and table[name] != value:
                raise MagicRulesError(f"{source} gives {name} two values in its nominal variant")
            table[name] = value

    sheet, cuts = {}, {}
    for keyword, names, out in (("resist", METALS, sheet), ("contact", CUTS, cuts)):
        for name, layer in names.items():
            if not found[keyword].get(name, 0) > 0:
                raise MagicRulesError(f"{source} gives no {keyword} statement for {name} ({layer}) "
                                      "in its nominal variant")
            out[layer] = found[keyword][name] / 1000
    return sheet, cuts


def scale_resistances(text, source, factor):
    """The text with the value of every resist and contact statement of its extract section, in every
    variant, times factor(types) and rounded to whole milliohms, and the set of types so scaled."""
    lines = text.splitlines()
    inside, ended, scaled = False, False, set()
    for index, line in enumerate(lines):
        words = line.split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            ended = True
            break
        if not words or words[0] not in RESISTANCE_KEYWORDS:
            continue
        value = milliohms(words, source)
        if value is None:
            continue
        indent, keyword, space, types, gap, _, rest = STATEMENT.match(line).groups()
        lines[index] = f"{indent}{keyword}{space}{types}{gap}{round(value * factor(types))}{rest}"
        scaled.add(types)
    if not inside:
        raise MagicRulesError(f"{source} has no extract section")
    if not ended:
        raise MagicRulesError(f"the extract section of {source} has no end")
    return "\n".join(lines) + "\n", scaled


# capacitance

LayerCap = namedtuple("LayerCap", "area perimeter")
LayerCap.__doc__ = "Capacitance to substrate in aF/um2 of area and aF/um of perimeter."
Sidewall = namedtuple("Sidewall", "coefficient offset")
Sidewall.__doc__ = ("Coupling between facing edges of one layer, coefficient times facing length "
                    "over distance plus offset: aF/um and um.")
Coupling = namedtuple("Coupling", "halo sidewall")
Coupling.__doc__ = "How far in um an edge couples to its neighbours, and the Sidewall per drawn layer."


def read_capacitance(lines, source):
    """Substrate area and perimeter capacitance per drawn layer from a Magic extract section.

    The values are the defaultareacap and defaultperimeter statements of the
    nominal variant, keyed by Magic type group and mapped to drawn layers."""
    statements = nominal_statements(lines, source)
    found = {"defaultareacap": {}, "defaultperimeter": {}}
    for words in statements:
        if words[0] not in found or len(words) < 2 or words[1] not in CAPACITANCE_LAYERS:
            continue
        if len(words) != 4:
            raise MagicRulesError(f"{source}: '{' '.join(words)}' is not 'keyword types plane value'")
        layer = CAPACITANCE_LAYERS[words[1]]
        if layer in found[words[0]]:
            raise MagicRulesError(f"{source} sets {words[0]} for {words[1]} twice in its nominal variant")
        found[words[0]][layer] = magic_number(words[3], words, source)

    area, perimeter = found["defaultareacap"], found["defaultperimeter"]
    for layer in REQUIRED:
        if layer not in area or layer not in perimeter:
            raise MagicRulesError(f"{source} has no defaultareacap and defaultperimeter "
                                  f"for {layer} in its nominal variant")
    return {layer: LayerCap(area[layer], perimeter[layer]) for layer in area if layer in perimeter}


def read_coupling(lines, source):
    """Same-layer coupling per drawn layer from a Magic extract section.

    The values are the sidehalo statement and the defaultsidewall statements
    of the nominal variant. Magic couples each edge to the nearest shape of
    its layer within the halo, with coefficient times the facing length over
    the distance plus the offset, and an offset left out is zero."""
    statements = nominal_statements(lines, source)
    halos = [words for words in statements if words[0] == "sidehalo"]
    if len(halos) != 1:
        raise MagicRulesError(f"{source} has {len(halos)} sidehalo statements in its nominal variant, not one")
    if len(halos[0]) != 2:
        raise MagicRulesError(f"{source}: '{' '.join(halos[0])}' is not 'sidehalo distance'")
    halo = magic_number(halos[0][1], halos[0], source)
    if halo <= 0:
        raise MagicRulesError(f"{source}: the side halo {halo} is not a positive distance")

    sidewall = {}
    for words in statements:
        if words[0] != "defaultsidewall" or len(words) < 2 or words[1] not in CAPACITANCE_LAYERS:
            continue
        if len(words) not in (4, 5):
            raise MagicRulesError(f"{source}: '{' '.join(words)}' is not 'defaultsidewall types plane value [offset]'")
        layer = CAPACITANCE_LAYERS[words[1]]
        if layer in sidewall:
            raise MagicRulesError(f"{source} sets defaultsidewall for {words[1]} twice in its nominal variant")
        coefficient = magic_number(words[3], words, source)
        offset = magic_number(words[4], words, source) if len(words) == 5 else 0.0
        sidewall[layer] = Sidewall(coefficient, offset)

    for layer in REQUIRED:
        if layer not in sidewall:
            raise MagicRulesError(f"{source} has no defaultsidewall for {layer} in its nominal variant")
    return Coupling(halo, sidewall)
