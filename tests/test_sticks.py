"""The stick reader refuses every garbled stick file, naming the file, the line and the key (tests/cases/sticks)."""

import re

import pytest

from conftest import CASES
from ebbdelay import sticks

STICKS = CASES / "sticks"

# (case file, line the refusal must name, key it must name or None, words of the reason)
GARBLED = [
    ("no_column", 1, None, "has no [[column]]"),
    ("column_numbers", 5, "column", "must be written as [[column]] tables"),
    ("single_bracket", 5, "column", "must be written as [[column]] tables"),
    ("inline_column", 5, "column", "must be written as [[column]] tables"),
    ("strap_columns_number", 26, "columns", "must be a list of whole numbers, not 2"),
    ("strap_sites_string", 26, "sites", "must be a list of whole numbers, not ['2']"),
    ("contact_string", 9, "contact_n", "must be true or false, not 'no'"),
    ("negative_width", 14, "wn", "must be a length above 0 um, not -1.0"),
    ("unknown_top_key", 5, "sties", "is unknown here"),
    ("unknown_column_key", 14, "wdith", "is unknown here"),
    ("pin_track_float", 25, "track", "must be a whole number, not 4.0"),
    ("ports_string", 3, "ports", "must be a list of names"),
    ("gate_net_number", 12, "net", "must be a string, not 3"),
    ("sites_bool", 5, "sites", "must be a whole number, not True"),
    ("gate_without_contact", 10, None, "needs the key 'contact'"),
    ("tie_between", 23, None, "a tie column stands at an end of its cell"),
    ("garbled", 6, None, "garbled TOML"),
    ("fill_beside_device", 22, None, "a fill column is a cell of its own"),
    ("fill_with_pin", 9, None, "a fill has no metal but its rails"),
    ("fill_sites_zero", 6, "sites", "must be at least 1, not 0"),
]


@pytest.mark.parametrize("case, line, key, reason", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_stick_file_is_refused_naming_file_line_and_key(case, line, key, reason):
    path = STICKS / f"{case}.toml"
    with pytest.raises(sticks.SticksError) as refused:
        sticks.load(path)
    message = str(refused.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert key is None or f"key '{key}'" in message, message
    assert reason in message, message
    assert "\n" not in message


def test_every_case_file_is_in_the_table():
    listed = {case for case, *_ in GARBLED} | {"inv2_shared", "short_gate", "two_nets_one_track", "unknown_net", "jumper"}
    assert {p.stem for p in STICKS.glob("*.toml")} == listed


def test_two_keys_on_one_line_of_a_column_is_refused():
    text = 'cell = "case_inline"\nports = ["A", "VDD", "VSS"]\n[[column]]\nkind = "diff"\nn = {left = "VSS"}\n'
    with pytest.raises(sticks.SticksError, match=r"^case_inline:5: cell case_inline, column 0: key 'n' must be a net"):
        sticks.parse(text, "case_inline")


def test_length_off_the_grid_names_its_key():
    text = (STICKS / "negative_width.toml").read_text().replace("wn = -1.0", "wn = 1.002")
    with pytest.raises(sticks.SticksError, match=r"^neg:14: .*key 'wn' 1.002 um is off the 5 nm grid"):
        sticks.parse(text, "neg")


def test_a_good_file_reads_with_lines():
    s = sticks.load(CASES.parent.parent / "cells" / "ebd_inv_1" / "sticks.toml")
    assert [type(c).__name__ for c in s.columns] == ["Node", "Gate", "Node"]
    assert all(re.fullmatch(r"\d+", str(c.line)) for c in s.columns)
    assert (s.columns[1].wn, s.columns[1].wp, s.columns[1].l) == (1000, 2000, 450)


def test_a_fill_reads_as_one_fill_column():
    s = sticks.load(CASES.parent.parent / "cells" / "ebd_fill_2" / "sticks.toml")
    assert [(type(c).__name__, c.sites) for c in s.columns] == [("Fill", 2)]
