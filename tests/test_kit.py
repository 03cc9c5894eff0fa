import json
import re
import shutil

import pytest

from elect import kit as kitmod
from elect.kit import KIT_NAME, RULES, Kit, KitError

DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Mn.c1 (Metal2 to Metal5 endcap over Via) has no key in the deck, so it is
# held against the layout rules document instead.
DOCUMENT_ONLY = {"Mn.c1": 0.05}

# The deck spells the MIM rules Mim_a and so on.
DECK_PREFIX = {"MIM": "Mim"}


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
    assert kit.layers["Metal5.pin"] == (67, 2)
    assert kit.layers["TopMetal1.text"] == (126, 25)
    assert kit.layers["MIM.drawing"] == (36, 0)
    assert kit.layers["Vmim.drawing"] == (129, 0)
    assert kit.layers["TopVia1.drawing"] == (125, 0)


def test_rules_match_kit_deck(kit):
    deck = json.loads((kit.root / DECK).read_text())["drc_rules"]

    wrong = {}
    for name, value in RULES.items():
        if name in DOCUMENT_ONLY:
            continue
        prefix, rule = name.split(".", 1)
        key = f"{DECK_PREFIX.get(prefix, prefix)}_{rule}"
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


def test_mim_figures_match_kit(kit):
    tech = json.loads((kit.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
    pcell = tech["techParams"]
    models = kit.root / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = corners[corners.index(".LIB cap_typ\n"):corners.index(".ENDL cap_typ\n")]
    core = re.search(r"\.model cmim_core C \((.*)\)", (models / "capacitors_mod.lib").read_text()).group(1)

    assert re.search(r"cap_carea = ([0-9.E+-]+)", typical).group(1) == "1.5E-15"
    assert kitmod.MIM_AREA_F_PER_UM2 == 1.5e-15
    assert "CJ=cap_carea" in core and "CJSW=40E-18" in core
    assert kitmod.MIM_PERIMETER_F_PER_UM == 40e-18
    assert (pcell["cmim_minLW"], pcell["cmim_maxLW"], pcell["cmim_maxC"]) == ("1.14u", "1m", "8p")
    assert kitmod.MIM_SIDE_UM == (1.14, 1000.0)
    assert kitmod.MIM_MAX_F == 8e-12
