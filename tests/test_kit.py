import json
import re
import shutil

import pytest

from elect.kit import KIT_NAME, RULES, Kit, KitError

DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Mn.c1 (Metal2 to Metal5 endcap over Via) has no key in the deck, so it is
# held against the layout rules document instead.
DOCUMENT_ONLY = {"Mn.c1": 0.05}


def copy_tech(kit, tmp_path, map_text=None):
    tech = tmp_path / KIT_NAME / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    shutil.copy(kit.klayout / "tech" / "sg13g2.lyp", tech)
    if map_text is not None:
        (tech / "sg13g2.map").write_text(map_text)
    return Kit(pdk_root=str(tmp_path))


def test_unknown_kit_name_refused():
    with pytest.raises(ValueError, match="nokit"):
        Kit(name="nokit")


def test_unset_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_pdk_root_without_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(f"PDK_ROOT={tmp_path} holds no {KIT_NAME}")):
        Kit()


def test_layer_numbers_read_from_kit(kit):
    assert kit.layers["Activ.drawing"] == (1, 0)
    assert kit.layers["Metal1.drawing"] == (8, 0)
    assert kit.layers["Metal1.pin"] == (8, 2)
    assert kit.layers["Metal2.text"] == (10, 25)
    assert kit.layers["NWell.drawing"] == (31, 0)
    assert kit.layers["pSD.drawing"] == (14, 0)


def test_rules_match_kit_deck(kit):
    deck = json.loads((kit.root / DECK).read_text())["drc_rules"]

    wrong = {}
    for name, value in RULES.items():
        if name in DOCUMENT_ONLY:
            continue
        key = name.replace(".", "_")
        if deck.get(key) != pytest.approx(value):
            wrong[name] = (value, deck.get(key))
    assert wrong == {}


def test_rules_without_deck_key_match_document(kit):
    deck = json.loads((kit.root / DECK).read_text())["drc_rules"]

    for name, value in DOCUMENT_ONLY.items():
        assert name.replace(".", "_") not in deck
        assert RULES[name] == value


def test_garbled_map_line_refused(kit, tmp_path):
    copied = copy_tech(kit, tmp_path, "Metal1 NET,SPNET,PIN,LEFPIN,VIA eight 0\n")
    with pytest.raises(KitError, match="cannot read the line"):
        copied.layers


def test_short_map_line_refused(kit, tmp_path):
    copied = copy_tech(kit, tmp_path, "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8\n")
    with pytest.raises(KitError):
        copied.layers


def test_missing_map_refused(kit, tmp_path):
    copied = copy_tech(kit, tmp_path)
    with pytest.raises(KitError, match="sg13g2.map is missing"):
        copied.layers


def test_unknown_rule_refused(kit):
    with pytest.raises(KeyError, match="NW.z"):
        kit.rule("NW.z")
