import json

import pytest

from nimbleswing import kitrules
from sg13g2_rules import RULES


def test_our_rules_match_the_kit():
    assert kitrules.check(RULES) == []


def test_every_rule_is_checked_somewhere():
    values, extra = (kitrules.load_values(kitrules.kit_files()[0]),
                     kitrules.load_extra(kitrules.kit_files()[1]))
    assert all(name in values or name in extra for name in RULES)


def test_value_one_nm_off_fails():
    values = {"M1.b": 0.18}
    assert kitrules.compare({"M1.b": 180}, values, {}) == []
    assert kitrules.compare({"M1.b": 181}, values, {}) != []
    assert kitrules.compare({"M1.b": 179}, values, {}) != []


def test_area_rule_in_nm2():
    values = {"M1.d": 0.09}
    assert kitrules.compare({"M1.d": 90000}, values, {}) == []
    assert kitrules.compare({"M1.d": 89999}, values, {}) != []


def test_unknown_rule_fails():
    problems = kitrules.compare({"Act.zz": 100}, {"Act.a": 0.15}, {"M2.c1": 0.05})
    assert problems == ["Act.zz: the kit has no such rule"]


def test_extra_deck_value_is_used():
    assert kitrules.compare({"M2.c1": 50}, {}, {"M2.c1": 0.05}) == []
    assert kitrules.compare({"M2.c1": 40}, {}, {"M2.c1": 0.05}) != []


def test_missing_files_fail(tmp_path):
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_values(tmp_path / "none.json")
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_extra(tmp_path / "none.drc")
    with pytest.raises(kitrules.KitRuleError):
        kitrules.check(RULES, pdk_root=tmp_path)


def test_garbled_files_fail(tmp_path):
    garbled = tmp_path / "rules.json"
    garbled.write_text("{drc_rules: ")
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_values(garbled)
    garbled.write_text(json.dumps({"other": {}}))
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_values(garbled)
    garbled.write_text(json.dumps({"drc_rules": {}}))
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_values(garbled)
    garbled.write_text(json.dumps({"drc_rules": {"M1_b": "wide"}}))
    assert kitrules.compare({"M1.b": 180}, kitrules.load_values(garbled), {}) != []
    deck = tmp_path / "deck.drc"
    deck.write_text("nothing here\n")
    with pytest.raises(kitrules.KitRuleError):
        kitrules.load_extra(deck)


def test_technology_file_takes_its_values_from_the_rules():
    from nimbleswing.netlist import load_tech
    from lclayout.layout.layers import l_metal1, l_poly, l_via1, l_poly_contact

    tech = load_tech()
    assert tech.RULES is RULES or tech.RULES == RULES
    assert tech.via_size[l_poly_contact] == RULES["Cnt.a"]
    assert tech.via_size[l_via1] == RULES["V1.a"]
    assert tech.min_spacing[(l_metal1, l_metal1)] == RULES["M1.b"]
    assert tech.min_spacing[(l_poly, l_poly)] == RULES["Gat.b"]
    assert tech.wire_width[l_metal1] == RULES["Cnt.a"] + 2 * RULES["M1.c1"]


def test_gate_pitch_is_the_kits_measured_one():
    from nimbleswing import finish
    from nimbleswing.netlist import load_tech

    assert load_tech().unit_cell_width == finish.load_template()["gate_pitch"]
