"""The rule reader: missing, garbled and incomplete tables fail, naming the file or the key."""

import json

import pytest

from ebbdelay import rules


def test_kit_table_reads(kit_rules):
    assert kit_rules.nm("NW.d1") == 620
    assert kit_rules.um("Gat.a3") == 0.45


def test_missing_table(tmp_path):
    with pytest.raises(rules.RuleError, match="can't be read"):
        rules.load(tmp_path / "nokit.json")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.load()


def test_garbled_table(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"drc_rules": {"NW_a": 0.62,\n "NW_b" 0.62}}')
    with pytest.raises(rules.RuleError, match=r"garbled rule table, line 2"):
        rules.load(path)


def test_table_without_rules(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text(json.dumps({"other": {}}))
    with pytest.raises(rules.RuleError, match="no \"drc_rules\""):
        rules.load(path)


def test_missing_key_is_named(tmp_path):
    path = tmp_path / "short.json"
    path.write_text(json.dumps({"drc_rules": {"grid": 0.005, "NW_a": 0.62}}))
    table = rules.load(path)
    with pytest.raises(rules.RuleError, match=r"rule NW\.d1 \(key NW_d1\) is not in the table"):
        table.nm("NW.d1")


def test_value_that_is_no_number(tmp_path):
    path = tmp_path / "text.json"
    path.write_text(json.dumps({"drc_rules": {"LBE_h": "No value"}}))
    with pytest.raises(rules.RuleError, match="LBE.h .* is not a number"):
        rules.load(path).nm("LBE.h")


def test_value_off_grid(tmp_path):
    path = tmp_path / "grid.json"
    path.write_text(json.dumps({"drc_rules": {"NW_d1": 0.623}}))
    with pytest.raises(rules.RuleError, match="off the 5 nm grid"):
        rules.load(path).nm("NW.d1")
