import pytest

from conftest import CASES, ROOT
from ebbdelay import cells, resolve
from ebbdelay.views import access

ACCESS = CASES / "access"


def test_every_committed_library_lef_offers_two_sites_a_pin(template, kit_rules):
    library, _ = resolve.find(ROOT)
    for m in library:
        found = access.survey(ROOT / m.committed("lef"), template, kit_rules)
        assert access.short(found) == [], m.name
        assert all(len(s) >= 2 for s in found.values())


def test_inverter_sites_by_hand(template, kit_rules):
    # A on x = 0.48 um at tracks 4 and 5 (y 1.68, 2.1); Y on x = 0.96 um at tracks 5 and 6 (y 2.1, 2.52).
    found = access.survey(ROOT / "lef" / "ebd_inv_1.lef", template, kit_rules)
    assert found == {("ebd_inv_1", "A"): [(480, 1680), (480, 2100)], ("ebd_inv_1", "Y"): [(960, 2100), (960, 2520)]}


def test_a_pin_of_one_site_fails(template, kit_rules):
    found = access.survey(ACCESS / "one_site.lef", template, kit_rules)
    assert access.short(found) == [("case_one_site", "A", 1)]
    assert access.tracks(found[("case_one_site", "B")]) == [960, 1440]
    assert access.main([str(ACCESS / "one_site.lef")]) == 1


@pytest.mark.parametrize("shrink", [(5, 0, 0, 0), (0, 5, 0, 0), (0, 0, 5, 0), (0, 0, 0, 5)])
def test_landing_at_and_just_inside_the_enclosure(template, kit_rules, shrink):
    # A landing exactly V1.a + 2 V1.c1 by V1.a + 2 V1.c (0.29 x 0.21 um) round (0.48, 1.68) holds one site;
    # 5 nm less on any side holds none.
    exact = [480 - 145, 1680 - 105, 480 + 145, 1680 + 105]
    assert access.sites([tuple(exact)], template, kit_rules) == [(480, 1680)]
    less = [exact[0] + shrink[0], exact[1] + shrink[1], exact[2] - shrink[2], exact[3] - shrink[3]]
    assert access.sites([tuple(less)], template, kit_rules) == []


def test_either_orientation_counts(template, kit_rules):
    upright = (480 - 105, 1680 - 145, 480 + 105, 1680 + 145)
    assert access.sites([upright], template, kit_rules) == [(480, 1680)]


@pytest.mark.parametrize("case, words", [("garbled_rect", "garbled_rect.lef:9: a RECT line needs four numbers"),
                                          ("cut_short", "the LEF ends inside PIN A"),
                                          ("nocase", "can't be read")])
def test_garbled_or_missing_lef_fails(template, kit_rules, case, words):
    with pytest.raises(access.AccessError, match=words):
        access.survey(ACCESS / f"{case}.lef", template, kit_rules)
