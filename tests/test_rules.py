# ==============================================================
#  test_rules.py  Rule table against the kit's deck values
# ==============================================================

import dataclasses
import os

import pytest

from lugs.rules import DECK_VALUES, TABLE, Rule, RuleError, check_table, deck_mismatches, read_deck

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DECK_VALUES)


def test_every_entry_equals_the_deck():
    assert deck_mismatches(TABLE, read_deck(DECK)) == []


def test_a_differing_value_is_reported():
    changed = [dataclasses.replace(entry, value=0.155) if entry.name == "Act.a" else entry for entry in TABLE]
    assert deck_mismatches(changed, read_deck(DECK)) == ["Act.a: table 0.155, deck 0.15"]


def test_a_named_key_missing_from_the_deck_is_reported():
    deck = dict(read_deck(DECK))
    del deck["Cnt_f"]
    assert deck_mismatches(TABLE, deck) == ["Cnt.f: key Cnt_f is not in the deck"]


def test_a_deck_without_its_section_fails(tmp_path):
    path = tmp_path / "deck.json"
    path.write_text('{"rules": {}}')
    with pytest.raises(RuleError):
        read_deck(path)


def test_a_missing_deck_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_deck(tmp_path / "absent.json")


def test_an_entry_with_a_missing_field_fails():
    with pytest.raises(RuleError, match="section"):
        Rule("Act.a", 0.15, "width", ("Activ",), "", "Act_a")


def test_an_entry_off_the_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        Rule("Act.a", 0.152, "width", ("Activ",), "5.5", "Act_a")


def test_an_unknown_kind_fails():
    with pytest.raises(RuleError, match="kind"):
        Rule("Act.a", 0.15, "length", ("Activ",), "5.5", "Act_a")


def test_a_rule_named_twice_fails():
    with pytest.raises(RuleError, match="twice"):
        check_table(TABLE + (TABLE[0],))
