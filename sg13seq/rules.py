"""Loader for tech/rules.toml, the one place the generator takes SG13G2 numbers from.

Every rule value is compared with the value table of the kit's KLayout DRC deck and
every layer with the kit's KLayout layer properties, so the table cannot drift from
the kit on this machine. A missing, garbled or unnamed entry stops the load.
"""

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from .paths import ROOT

RULES_FILE = ROOT / "tech" / "rules.toml"

REQUIRED_RULES = (
    "grid",
    "Act.a", "Act.b", "Act.c",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
    "NW.c", "NW.d", "NW.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e.w", "M1.e.cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
)

REQUIRED_LAYERS = (
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing",
    "pSD.drawing", "NWell.drawing", "prBoundary.boundary",
)

REQUIRED_TEMPLATE = (
    "cell_height", "site_width", "rail_width",
    "nwell_bottom", "nwell_above_top", "nwell_past_side",
    "psd_tap_half", "psd_region_bottom", "psd_region_top", "psd_past_side",
    "tap_activ_half", "n_strip_height", "p_strip_height",
)


# a template entry measured on the kit's row cells as a set names no one cell
ROW_CELLS = "every row cell"


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    kit: str
    values: dict
    layers: dict
    template: dict
    template_cells: dict

    def __getitem__(self, name):
        return self.values[name]

    def layer(self, name):
        return self.layers[name]

    def snap(self, value):
        """Round a length to the manufacturing grid."""
        grid = self.values["grid"]
        return round(round(value / grid) * grid, 6)

    def snap_up(self, value):
        grid = self.values["grid"]
        return round(math.ceil(value / grid - 1e-6) * grid, 6)


def kit_root(kit):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RulesError(f"PDK_ROOT is not set, so the kit {kit!r} can't be found")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RulesError(f"kit {kit!r} is not installed under PDK_ROOT ({pdk_root})")
    return root


def deck_values(kit):
    """The deck's value table, keyed by rule name as the rule documents spell it."""
    decks = kit_root(kit) / "libs.tech/klayout/tech/drc/rule_decks"
    table = decks / "sg13g2_tech_default.json"
    if not table.is_file():
        raise RulesError(f"the kit's DRC value table is missing: {table}")
    values = {}
    for key, value in json.loads(table.read_text())["drc_rules"].items():
        values[key.replace("_", ".")] = value
        # the table shares one entry between Metal2 to Metal5 (Mn) and Via2 to Via4 (Vn)
        if key.startswith("Mn_"):
            values["M2." + key[3:].replace("_", ".")] = value
    return values


def deck_rule_names(kit):
    """Every rule name that the deck reports, with the value its message states where
    the deck's value table has no entry for it."""
    decks = kit_root(kit) / "libs.tech/klayout/tech/drc/rule_decks"
    names = {}
    pattern = re.compile(r"output\(\s*['\"]([^'\"]+)['\"]\s*(?:,\s*\"([^\"]*)\")?")
    for deck in sorted(decks.rglob("*.drc")):
        for name, message in pattern.findall(deck.read_text(errors="replace")):
            stated = re.search(r"=\s*([0-9.]+)\s*$", message or "")
            if stated or name not in names:
                names[name] = float(stated.group(1)) if stated else None
    if not names:
        raise RulesError(f"no rule names were found in the kit's DRC deck under {decks}")
    return names


def kit_layers(kit):
    properties = kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise RulesError(f"the kit's layer properties are missing: {properties}")
    text = properties.read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RulesError(f"rule {name!r} has a garbled value {value!r}; a number in um is expected")
    return float(value)


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"the rule table is missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RulesError(f"{path} can't be read: {error}") from error
    if not isinstance(data.get("kit"), str):
        raise RulesError(f"{path} names no kit")
    return data


@cache
def kit_name(path=RULES_FILE):
    """The kit that the rule table is written for, without the checks of load."""
    return read_data(path)["kit"]


def load(path=RULES_FILE):
    path = Path(path)
    data = read_data(path)
    kit = data["kit"]
    deck = deck_values(kit)
    stated = deck_rule_names(kit)
    names = kit_layers(kit)

    values = {}
    for name, value in data.get("rules", {}).items():
        if name not in deck and name not in stated:
            raise RulesError(f"{name!r} = {value!r} has no rule of that name in the kit's DRC deck")
        number = _number(name, value)
        reference = deck.get(name, stated.get(name))
        if reference is None:
            raise RulesError(f"rule {name!r} has no value in the kit's DRC deck to compare with")
        if not math.isclose(number, float(reference), abs_tol=1e-9):
            raise RulesError(f"rule {name!r} is {number} here and {reference} in the kit's DRC deck")
        values[name] = number
    for name in REQUIRED_RULES:
        if name not in values:
            raise RulesError(f"rule {name!r} is missing from {path}")

    layers = {}
    for name, pair in data.get("layers", {}).items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) for item in pair)):
            raise RulesError(f"layer {name!r} has a garbled value {pair!r}; [layer, datatype] is expected")
        if name not in names:
            raise RulesError(f"layer {name!r} is not in the kit's layer properties")
        if names[name] != tuple(pair):
            raise RulesError(f"layer {name!r} is {pair} here and {list(names[name])} in the kit")
        layers[name] = tuple(pair)
    for name in REQUIRED_LAYERS:
        if name not in layers:
            raise RulesError(f"layer {name!r} is missing from {path}")

    template, template_cells = {}, {}
    for name, entry in data.get("template", {}).items():
        if not isinstance(entry, dict) or "value" not in entry:
            raise RulesError(f"template value {name!r} is garbled; {{ value, cell }} is expected")
        cell = entry.get("cell")
        row = entry.get("cells") == ROW_CELLS and isinstance(entry.get("count"), int)
        if not row and (not isinstance(cell, str) or not cell.startswith("sg13g2_")):
            raise RulesError(f"template value {name!r} names no kit cell that it was measured on")
        template[name] = _number(name, entry["value"])
        template_cells[name] = ROW_CELLS if row else cell
    for name in REQUIRED_TEMPLATE:
        if name not in template:
            raise RulesError(f"template value {name!r} is missing from {path}")

    return Rules(kit, values, layers, template, template_cells)
