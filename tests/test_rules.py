"""Checks of the rule table loader against the kit's DRC deck and layer properties."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from sg13seq import rules
from sg13seq.rules import RulesError

CASES = Path(__file__).resolve().parent / "cases" / "rules"


def without_line(name):
    """The real table with the entry keyed by this name taken out."""
    text = rules.RULES_FILE.read_text()
    pattern = re.compile(rf'^"?{re.escape(name)}"? = .*\n', re.MULTILINE)
    trimmed, count = pattern.subn("", text)
    assert count == 1, f"{name} is not a single line of {rules.RULES_FILE}"
    return trimmed


def test_real_table_loads():
    table = rules.load()

    assert table.kit == "ihp-sg13g2"
    assert set(rules.REQUIRED_RULES) <= set(table.values)
    assert set(rules.REQUIRED_LAYERS) <= set(table.layers)
    assert set(rules.REQUIRED_TEMPLATE) <= set(table.template)
    assert table["M1.b"] == 0.18
    assert table["Gat.a"] == 0.13
    assert table.layer("Metal1.pin") == (8, 2)
    assert table.layer("pSD.drawing") == (14, 0)


def off_deck(path):
    """Rules of a table file whose value differs from the deck's or has none there to
    compare with, read without the loader."""
    data = tomllib.loads(Path(path).read_text())
    deck = rules.deck_values(data["kit"])
    stated = rules.deck_rule_names(data["kit"])
    names = []
    for name, value in data["rules"].items():
        reference = deck.get(name, stated.get(name))
        if (reference is None or isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isclose(value, float(reference), abs_tol=1e-9)):
            names.append(name)
    return names


def test_real_values_match_deck():
    data = tomllib.loads(rules.RULES_FILE.read_text())

    assert set(rules.REQUIRED_RULES) <= set(data["rules"])
    assert off_deck(rules.RULES_FILE) == []


def test_changed_value_is_off_deck(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(rules.RULES_FILE.read_text().replace('"Gat.a" = 0.13\n', '"Gat.a" = 0.135\n'))

    assert off_deck(path) == ["Gat.a"]
    assert off_deck(CASES / "wrong_value.toml") == ["M1.b"]


# case files, each a copy of tech/rules.toml with one line changed
@pytest.mark.parametrize("case, message", [
    ("missing_rule.toml", r"rule 'Cnt\.f' is missing"),
    ("string_value.toml", r"rule 'Gat\.b' has a garbled value '0\.18'"),
    ("boolean_value.toml", r"rule 'Act\.b' has a garbled value True"),
    ("unnamed_rule.toml", r"'metal1_space' = 0\.18 has no rule of that name"),
    ("wrong_value.toml", r"rule 'M1\.b' is 0\.19 here and 0\.18 in the kit's DRC deck"),
    ("wrong_datatype.toml", r"layer 'Metal1\.pin' is \[8, 0\] here and \[8, 2\] in the kit"),
    ("not_toml.toml", r"not_toml\.toml can't be read"),
    ("unknown_kit.toml", r"kit 'nokit' is not installed under PDK_ROOT"),
])
def test_bad_case_fails(case, message):
    with pytest.raises(RulesError, match=message):
        rules.load(CASES / case)


def test_unchecked_deck_value_fails():
    with pytest.raises(RulesError, match=r"M2\.c1"):
        rules.load(CASES / "unchecked_value.toml")


@pytest.mark.parametrize("kind, name", [("rule", name) for name in rules.REQUIRED_RULES]
                         + [("layer", name) for name in rules.REQUIRED_LAYERS])
def test_each_required_entry_is_needed(tmp_path, kind, name):
    path = tmp_path / "rules.toml"
    path.write_text(without_line(name))

    with pytest.raises(RulesError, match=rf"{kind} '{re.escape(name)}' is missing"):
        rules.load(path)


@pytest.mark.parametrize("value", ['"0.18"', "true", "false", "nan", "inf", "[0.18]", "{ value = 0.18 }"])
def test_garbled_value_fails(tmp_path, value):
    path = tmp_path / "rules.toml"
    path.write_text(rules.RULES_FILE.read_text().replace('"M1.b" = 0.18\n', f'"M1.b" = {value}\n'))

    with pytest.raises(RulesError, match=r"rule 'M1\.b' has a garbled value"):
        rules.load(path)


def test_integer_value_is_taken_as_length(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(rules.RULES_FILE.read_text().replace('"M1.e.cr" = 1.0\n', '"M1.e.cr" = 1\n'))

    assert rules.load(path)["M1.e.cr"] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(RulesError, match="the rule table is missing"):
        rules.load(tmp_path / "absent.toml")


def test_directory_is_not_a_table(tmp_path):
    with pytest.raises(RulesError, match="the rule table is missing"):
        rules.load(tmp_path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\xff\xfe")

    with pytest.raises(RulesError):
        rules.load(path)


def test_table_without_kit_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(without_line("kit"))

    with pytest.raises(RulesError, match="names no kit"):
        rules.load(path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(RulesError, match="PDK_ROOT is not set"):
        rules.load()


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")

    with pytest.raises(RulesError, match="PDK_ROOT is not set"):
        rules.load()


def test_pdk_root_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(RulesError, match="'ihp-sg13g2' is not installed"):
        rules.load()


def test_unknown_layer_fails(tmp_path):
    path = tmp_path / "rules.toml"
    text = rules.RULES_FILE.read_text()
    path.write_text(text.replace('"Metal2.drawing" = [10, 0]\n',
                                 '"Metal2.drawing" = [10, 0]\n"Metal9.drawing" = [10, 0]\n'))

    with pytest.raises(RulesError, match=r"layer 'Metal9\.drawing' is not in the kit"):
        rules.load(path)


def test_template_without_cell_fails(tmp_path):
    path = tmp_path / "rules.toml"
    text = rules.RULES_FILE.read_text()
    line = re.search(r"^site_width = .*$", text, flags=re.MULTILINE).group(0)
    path.write_text(text.replace(line, "site_width = { value = 0.48 }"))

    with pytest.raises(RulesError, match="'site_width' names no kit cell"):
        rules.load(path)


def test_snap_rounds_to_grid():
    table = rules.load()

    assert table.snap(0.1234) == 0.125
    assert table.snap_up(0.1201) == 0.125
    assert table.snap_up(0.12) == 0.12
