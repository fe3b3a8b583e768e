"""The row template: derived from the rules, held to them, and the height checked by hand."""

import dataclasses
import json

import pytest

from ebbdelay import row, rules


def test_height_by_hand(kit_rules):
    # By hand from the kit's Layout Rules: NMOS Activ from Gat.c + Gat.b/2 = 0.18 + 0.09 = 0.27 um; the NMOS
    # band 1.0 um; NW.d1 0.62 to the NWell edge; NW.c1 0.62 to the PMOS band; 2.0 um of PMOS; pSD.i1 0.40
    # to the top edge: 4.91 um, so 12 tracks of 0.42 um = 5.04 um.
    t = row.template(kit_rules)
    assert t.nactiv_bottom == 270
    assert t.nwell_bottom == 270 + 1000 + 620
    assert t.pactiv_bottom == 1890 + 620
    assert (t.height, t.tracks) == (5040, 12)
    assert t.height <= 7140  # the locked bound, 17 tracks


@pytest.mark.parametrize("name", [n for n in row.derive(rules.load()) if n not in ("site_width", "track")])
def test_entry_just_past_its_rule_is_refused(kit_rules, name):
    entries = row.derive(kit_rules)
    entry = entries[name]
    step = 1 if entry.count else 5
    moved = entry.bound + step if entry.upper else entry.bound - step
    entries[name] = dataclasses.replace(entry, value=moved)
    with pytest.raises(row.TemplateError, match=name):
        row.check(entries, kit_rules)


def test_entry_at_its_rule_passes(kit_rules):
    entries = row.derive(kit_rules)
    for name, entry in entries.items():
        entries[name] = dataclasses.replace(entry, value=entry.bound) if name not in ("height", "tracks") else entry
    row.check(entries, kit_rules)


def test_wider_well_rule_grows_the_row(tmp_path, kit_rules):
    # NW.d1 0.25 um larger pushes the PMOS band past 12 tracks: the template must grow to 13.
    values = dict(kit_rules.values)
    values["NW_d1"] = 0.87
    path = tmp_path / "wider.json"
    path.write_text(json.dumps({"drc_rules": values}))
    t = row.template(rules.load(path))
    assert t.tracks == 13


def test_template_without_a_rule_fails(tmp_path, kit_rules):
    values = {k: v for k, v in kit_rules.values.items() if k != "pSD_i1"}
    path = tmp_path / "short.json"
    path.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(rules.RuleError, match="pSD_i1"):
        row.derive(rules.load(path))


def test_tech_lef_without_pitch(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\nLAYER Metal2\n  PITCH 0.48 ;\nEND Metal2\n")
    with pytest.raises(row.TemplateError, match="Metal1 has no PITCH"):
        row.tech_pitches(path)


def test_tech_lef_missing(tmp_path):
    with pytest.raises(row.TemplateError, match="can't be read"):
        row.tech_pitches(tmp_path / "nokit.lef")


def test_tech_lef_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(row.TemplateError, match="PDK_ROOT is not set: the kit's technology LEF can't be found"):
        row.tech_pitches()
