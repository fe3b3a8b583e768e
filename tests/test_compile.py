import re

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ebbdelay import compile, layers, sticks
from ebbdelay.views import gds

STICKS = CASES / "sticks"


def compiled(compiler, path):
    return compiler.compile(sticks.load(path))


def activ_pieces(c, band, template):
    """Activ polygons whose centre lies in the N (band 'n') or P band, left to right (ties included)."""
    mid = template.nwell_bottom
    pieces = [p.bbox() for p in c.shapes["Activ"].merged().each()]
    return sorted((b for b in pieces if (b.center().y < mid) == (band == "n")), key=lambda b: b.left)


def test_equal_nets_share(compiler, template):
    c = compiled(compiler, STICKS / "inv2_shared.toml")
    assert len(activ_pieces(c, "n", template)) == 1 and len(activ_pieces(c, "p", template)) == 1
    assert "column 2: N diffusion shared on VSS" in c.report
    assert "column 2: P diffusion shared on VDD" in c.report
    assert not any("broken" in line for line in c.report)


def test_unequal_nets_break(compiler, kit_rules, template):
    c = compiled(compiler, CASES / "ebd_case_break_1" / "sticks.toml")
    for band in "np":
        left, right, tie = activ_pieces(c, band, template)  # the fixture's own tie column stands at the right
        assert right.left - left.right == kit_rules.nm("Act.b")
    assert any(re.match(r"column 2: N diffusion broken between Y and VSS", line) for line in c.report)
    assert any(re.match(r"column 2: P diffusion broken between Y and VDD", line) for line in c.report)


def test_inverter_width_by_hand(compiler, template):
    # By hand: Act.b/2 0.105 + end node (Cnt.c 0.07 + Cnt.a 0.16 + Cnt.f 0.11 = 0.34) + L 0.45 + 0.34 + 0.105
    # = 1.34 um, so 3 sites of 0.48 um = 1.44 um; the broken node of the fixture adds 0.34 + 0.21 + 0.34.
    c = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    assert (c.width, c.height) == (1440, 5040)
    (n,) = activ_pieces(c, "n", template)
    (p,) = activ_pieces(c, "p", template)
    assert (n.width(), n.height(), p.width(), p.height()) == (1130, 1000, 1130, 2000)


def test_unknown_net(compiler):
    with pytest.raises(sticks.SticksError, match=r"unknown_net.toml:10: cell case_unknown_net, column 1: unknown net 'AX'"):
        sticks.load(STICKS / "unknown_net.toml")


def test_two_nets_on_one_strap_track(compiler):
    with pytest.raises(compile.CompileError, match=r"nets A \(line \d+\) and B on one strap track 4 \(M1\.b"):
        compiled(compiler, STICKS / "two_nets_one_track.toml")


def test_garbled_sticks_names_the_line():
    with pytest.raises(sticks.SticksError, match=r"garbled.toml:6: garbled TOML: .*line 6"):
        sticks.load(STICKS / "garbled.toml")


def test_missing_sticks_file(tmp_path):
    with pytest.raises(sticks.SticksError, match="can't be read"):
        sticks.load(tmp_path / "nocell.toml")


def test_gate_just_short_of_gat_a3(compiler):
    with pytest.raises(compile.CompileError, match=r"short_gate.toml:\d+: cell case_short_gate, column 1: L 0.445 um is below Gat.a3"):
        compiled(compiler, STICKS / "short_gate.toml")


def test_device_wider_than_its_band(compiler):
    s = sticks.load(ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    s.columns[1].wn = 1005
    with pytest.raises(compile.CompileError, match=r"wn 1.005 um does not fit the row template's band"):
        compiler.compile(s)


def test_refused_cell_writes_nothing(tmp_path, capsys):
    # A good cell before a refused one: nothing is written for either.
    cell = tmp_path / "case_two_nets"
    cell.mkdir()
    (cell / "sticks.toml").write_text((STICKS / "two_nets_one_track.toml").read_text())
    (cell / "cell.toml").write_text('cell = "case_two_nets"\nuse = "library"\nlef_class = "CORE"\nabout = "a case"\n'
                                    'inputs = ["A", "B"]\noutputs = ["Y", "Z"]\n[function]\nY = "!A"\nZ = "!B"\n')
    out = tmp_path / "gds"
    assert gds.main([str(ROOT / "cells" / "ebd_inv_1"), str(cell), "--out", str(out), "--reports", str(tmp_path)]) == 1
    assert not out.exists() or not any(out.iterdir())
    assert f"{cell / 'sticks.toml'}:" in capsys.readouterr().err


def test_written_gds_has_labelled_pins(tmp_path, compiler, kit_layers):
    c = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    path = tmp_path / "ebd_inv_1.gds"
    compile.write_gds(c, path, kit_layers)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("ebd_inv_1")
    texts = {t.string for t in db.Texts(top.begin_shapes_rec(layout.layer(*kit_layers.gds("Metal1.text")))).each()}
    assert texts == {"A", "Y", "VDD", "VSS"}
    assert not db.Region(top.begin_shapes_rec(layout.layer(*kit_layers.gds("prBoundary")))).is_empty()


def _series(widths):
    """An NMOS-only series pair VSS | A | n1 | B | Y with the given widths (um), in that order."""
    wa, wb = widths
    return f'''
cell = "case_series"
ports = ["A", "B", "Y", "VDD", "VSS"]
nets = ["n1"]
[[column]]
kind = "diff"
n = "VSS"
[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = {wa}
contact = 4
[[column]]
kind = "diff"
n = "n1"
contact_n = false
[[column]]
kind = "gate"
net = "B"
l = 0.45
wn = {wb}
contact = 5
[[column]]
kind = "diff"
n = "Y"
[[pin]]
net = "A"
track = 4
site = 1
[[pin]]
net = "B"
track = 5
site = 3
[[pin]]
net = "Y"
track = 4
site = 4
'''


@pytest.mark.parametrize("widths", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_widths_share_without_widening_the_narrow_gate(compiler, kit_rules, widths):
    c = compiler.compile(sticks.parse(_series(widths), "case_series"))
    channels = sorted((b for b in (c.shapes["GatPoly"] & c.shapes["Activ"]).merged().each()), key=lambda p: p.bbox().left)
    assert [(p.bbox().width(), p.bbox().height()) for p in channels] == [(450, round(w * 1000)) for w in widths]
    assert all(p.is_box() for p in channels)
    # The wider device's Activ stops Gat.d short of the narrower gate's end cap (Gat.d), and keeps Act.c:
    assert c.shapes["GatPoly"].separation_check(c.shapes["Activ"], kit_rules.nm("Gat.d")).is_empty()
    assert (c.shapes["Activ"] - c.shapes["GatPoly"]).width_check(kit_rules.nm("Act.a")).is_empty()


def _metal_case(compiler, gap_nm, area_nm2):
    """Two nets' Metal1 gap_nm apart, and a lone piece of area_nm2, judged by the compiler's own metal check."""
    s = sticks.Sticks("case_metal", ["A", "B", "VDD", "VSS"], [], [], [], [], source="case_metal")
    compiler.s, compiler.width = s, 10_000
    side = 300
    compiler.metal = {"A": db.Region(db.Box(1000, 1000, 1000 + side, 1600)),
                      "B": db.Region(db.Box(1000 + side + gap_nm, 1000, 1600 + side + gap_nm, 1600)),
                      "VSS": db.Region(db.Box(5000, 1000, 5000 + area_nm2 // 300, 1300))}
    compiler._check_metal(s)


def test_metal_space_at_and_just_past_m1b(compiler):
    _metal_case(compiler, 180, 90_000)
    with pytest.raises(compile.CompileError, match="closer than M1.b 0.18 um"):
        _metal_case(compiler, 175, 90_000)


def test_metal_area_at_and_just_past_m1d(compiler):
    _metal_case(compiler, 180, 90_000)
    with pytest.raises(compile.CompileError, match="below M1.d 0.09 um2"):
        _metal_case(compiler, 180, 88_500)


def test_lone_gate_pad_grows_to_m1d(compiler, kit_rules):
    # Gate B between two stacks that cross the gate tracks: its pad alone is below M1.d and must grow.
    c = compiled(compiler, CASES / "ebd_case_break_1" / "sticks.toml")
    for piece in c.metal["B"].each():
        assert piece.area() >= round(kit_rules.um("M1.d") * 1e6)


def test_tie_one_site_is_refused(compiler):
    s = sticks.parse('cell = "case_tap"\nports = ["VDD", "VSS"]\n[[column]]\nkind = "tie"\nsites = 1\n', "case_tap")
    with pytest.raises(compile.CompileError, match=r"case_tap:3: cell case_tap, column 0: the tie is 0.11 um wide and holds no contact"):
        compiler.compile(s)


def test_no_rule_relaxing_marker_is_drawn(tmp_path, compiler, kit_layers):
    # DigiBnd would turn NW.d1 from 0.62 into 0.31 um; no layer outside the project's list is drawn.
    for path in [*(ROOT / "cells").glob("*/sticks.toml"), *CASES.glob("*/sticks.toml")]:
        c = compiled(compiler, path)
        assert set(c.shapes) <= set(layers.DRAWN) - {"Metal1.pin", "Metal1.text"}
        gds = tmp_path / f"{c.cell}.gds"
        compile.write_gds(c, gds, kit_layers)
        layout = db.Layout()
        layout.read(str(gds))
        drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
                 if not layout.top_cell().bbox_per_layer(i).empty()}
        assert drawn <= set(kit_layers.drawn().values()) and kit_layers.gds("DigiBnd.drawing") not in drawn


def test_tie_column_at_a_cells_end_is_drawn_as_the_tap(compiler, template):
    # The fixture's last two sites hold a tie column: the same Activ and contacts as ebd_tap_1, six sites on.
    c = compiled(compiler, CASES / "ebd_case_break_1" / "sticks.toml")
    tap = compiled(compiler, ROOT / "cells" / "ebd_tap_1" / "sticks.toml")
    assert c.width == 8 * template.site_width
    offset = 6 * template.site_width
    ties = db.Region(db.Box(offset, -template.height, c.width, 2 * template.height))
    for layer in ("Activ", "Cont"):
        assert ((c.shapes[layer] & ties) ^ tap.shapes[layer].moved(offset, 0)).is_empty(), layer
    # The ntap's N+ Activ (the PMOS band of the tie) lies in no pSD; the ptap's P+ Activ lies inside pSD.
    ntap = c.shapes["Activ"] & ties & db.Region(db.Box(offset, template.nwell_bottom, c.width, template.height))
    ptap = c.shapes["Activ"] & ties & db.Region(db.Box(offset, 0, c.width, template.nwell_bottom))
    assert not ntap.is_empty() and (ntap & c.shapes["pSD"]).is_empty()
    assert not ptap.is_empty() and (ptap - c.shapes["pSD"]).is_empty()
    # The devices' pSD band ends psd_side past their six sites; above the ntap, the tie's strip takes it on.
    band = c.shapes["pSD"] & db.Region(db.Box(-1000, template.nwell_bottom, 2 * c.width, template.tie_psd_strip_bottom))
    assert band.bbox().right == offset + template.psd_side
    strip = c.shapes["pSD"] & ties & db.Region(db.Box(offset, template.tie_psd_strip_bottom, c.width, template.height))
    assert strip.merged().bbox() == db.Box(offset, template.tie_psd_strip_bottom, c.width, template.height)


def test_ties_at_both_ends(compiler, template):
    text = (CASES / "ebd_case_break_1" / "sticks.toml").read_text()
    text = text.replace("sites = 8 ", "sites = 10").replace('[[column]]\nkind = "diff"\nn = "VSS"',
                                                           '[[column]]\nkind = "tie"\nsites = 2\n\n[[column]]\nkind = "diff"\nn = "VSS"', 1)
    s = sticks.parse(text, "case_two_ties")
    s.pins = [sticks.Pin(p.line, p.net, p.track, p.site + 2) for p in s.pins]
    c = compiler.compile(s)
    assert c.width == 10 * template.site_width
    assert sum(1 for line in c.report if "ntap1" in line) == 2


def test_tap_wider_than_its_tie_is_refused(compiler):
    s = sticks.parse('cell = "case_tap"\nports = ["VDD", "VSS"]\nsites = 3\n[[column]]\nkind = "tie"\nsites = 2\n', "case_tap")
    with pytest.raises(compile.CompileError, match=r"^case_tap: cell case_tap: sites = 3, but a tap is as wide as its tie"):
        compiler.compile(s)


def test_metal_notch_within_one_net_just_past_m1b(compiler):
    # One net's Metal1 bent round a slot 0.175 um wide (the second pin of ebd_inv_1 once left a 0.03 um one
    # beside its gate pad, which the kit's DRC found as M1.b): refused; at 0.18 um, passed.
    s = sticks.Sticks("case_notch", ["A", "VDD", "VSS"], [], [], [], [], source="case_notch")
    for slot, refused in ((180, False), (175, True)):
        compiler.s, compiler.width = s, 10_000
        compiler.metal = {"A": db.Region([db.Box(1000, 1000, 1300, 2000), db.Box(1300 + slot, 1000, 1600 + slot, 2000),
                                          db.Box(1000, 1700, 1600 + slot, 2000)])}
        if refused:
            with pytest.raises(compile.CompileError, match=r"Metal1 of A has a notch below M1.b 0.18 um"):
                compiler._check_metal(s)
        else:
            compiler._check_metal(s)


def test_fill_carries_bands_and_rails_only(compiler, template):
    for sites in (1, 2):
        c = compiled(compiler, ROOT / "cells" / f"ebd_fill_{sites}" / "sticks.toml")
        w = sites * template.site_width
        assert (c.width, c.height) == (w, template.height)
        assert not any(c.shapes.get(layer) for layer in ("Activ", "GatPoly", "Cont"))
        assert c.shapes["pSD"].merged().bbox() == db.Box(-template.psd_side, template.psd_bottom, w + template.psd_side,
                                                           template.psd_top)
        assert c.shapes["NWell"].merged().bbox() == db.Box(-template.nwell_side, template.nwell_bottom,
                                                             w + template.nwell_side, template.height + template.nwell_top)
        g = template.tgo_past_edge
        assert c.shapes["ThickGateOx"].merged().bbox() == db.Box(-g, -g, w + g, template.height + g)
        assert sorted(c.metal) == ["VDD", "VSS"]


def _rows_sharing_nwell(compiler, template, offset_sites, strip=True):
    """pSD of two rows that share an NWell: below, inv inv | tap | inv inv from x = 0; above (mirrored), the same row
    offset_sites to the right. strip=False takes the tie's strip out (the first template's tap)."""
    inv = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    tap = compiled(compiler, ROOT / "cells" / "ebd_tap_1" / "sticks.toml")
    tap_psd = tap.shapes["pSD"]
    if not strip:
        tap_psd = tap_psd - db.Region(db.Box(-1000, template.tie_psd_strip_bottom, 2000, template.height))
    row = db.Region()
    for x in (0, inv.width, 2 * inv.width + tap.width, 3 * inv.width + tap.width):
        row += inv.shapes["pSD"].moved(x, 0)
    row += tap_psd.moved(2 * inv.width, 0)
    mirror = db.Trans(db.Trans.M0, db.Vector(offset_sites * template.site_width, 2 * template.height))
    return (row + row.transformed(mirror)).merged()


@pytest.mark.parametrize("offset", range(-4, 5))
def test_tap_corner_keeps_psd_width_at_every_diagonal_offset(compiler, template, kit_rules, offset):
    # The project's own stand-in for the block's ladder of diagonal taps, which sign-off's routed DRC judges.
    psd = _rows_sharing_nwell(compiler, template, offset)
    assert psd.width_check(kit_rules.nm("pSD.a")).is_empty()
    assert psd.space_check(kit_rules.nm("pSD.b")).is_empty()


def test_without_the_strip_the_neck_is_at_one_tap_width(compiler, template, kit_rules):
    # By hand: the neighbours' bands overlap by d - (tap width - 2 psd_side) = d - 0.81 um across the edge; at
    # d = 0.96 um (two sites) that is a 0.15 um neck below pSD.a 0.31; at 0.48 a 0.33 um gap, at 1.44 0.63 um.
    necks = [d for d in range(-4, 5)
             if not _rows_sharing_nwell(compiler, template, d, strip=False).width_check(kit_rules.nm("pSD.a")).is_empty()]
    assert necks == [-2, 2]


def test_a_second_pin_joins_the_first_as_wide_as_its_landing(compiler, kit_rules):
    c = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    (a,) = list(c.metal["A"].each())
    reach = kit_rules.nm("V1.a") // 2 + kit_rules.nm("V1.c1")
    assert a.inside(db.Point(480, 1680)) and a.inside(db.Point(480, 2100))
    assert (c.metal["A"] & db.Region(db.Box(480 - reach, 1785, 480 + reach, 1995))).area() == 2 * reach * 210


# ---- Gates on a rail and gate contacts off the template's gate tracks (ebd_stbuf_1's M5 and M8) --------------------

STBUF = ROOT / "cells" / "ebd_stbuf_1" / "sticks.toml"


def test_gate_on_a_rail_reaches_it_through_the_empty_band(compiler, template):
    c = compiled(compiler, STBUF)
    for column, net, rail_y in ((5, "VSS", 0), (7, "VDD", template.height)):
        (gate, cx, cy, _, _), = [p for p in compiler.pads if p[0].index == column]
        assert gate.net == net
        (piece,) = [p for p in c.metal[net].each() if p.inside(db.Point(cx, cy))]
        assert piece.bbox().contains(db.Point(cx, rail_y)) and piece.bbox().width() >= c.width  # one piece with the rail


@pytest.mark.parametrize("column, change, says", [
    (7, {"wp": 500}, "column 7: a gate on VDD holds one device, the one it turns on \\(sg13_hv_nmos\\)"),
    (5, {"net": "VDD"}, "column 5: a gate on VDD holds one device"),
    (5, {"wn": 500}, "column 5: a gate on VSS holds one device, the one it turns on \\(sg13_hv_pmos\\)"),
])
def test_a_gate_on_a_rail_with_a_device_it_turns_off_is_refused(compiler, column, change, says):
    s = sticks.load(STBUF)
    for key, value in change.items():
        setattr(s.columns[column], key, value)
    with pytest.raises(compile.CompileError, match=says):
        compiler.compile(s)


def _inverter(contact, wn=None, wp=None):
    s = sticks.load(ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    gate = s.columns[1]
    gate.contact, gate.wn, gate.wp = contact, wn or gate.wn, wp or gate.wp
    tracks = {"A": [contact, contact + 1], "Y": [contact + 2, contact + 3]} if contact < 5 else \
        {"A": [contact, contact - 1], "Y": [contact - 2, contact - 3]}  # A's pins beside the contact, Y's apart
    for pin in s.pins:
        pin.track = tracks[pin.net].pop(0)
    return s


@pytest.mark.parametrize("contact, at, past", [
    # Track 3 (y 1.26 um): contact bottom 1.18 um, so N Activ (from 0.27 um) may reach 1.18 - Cnt.e 0.14 = 1.04 um.
    (3, {"wn": 770}, {"wn": 775}),
    # Track 6 (y 2.52 um): contact top 2.60 um, so P Activ (down from 4.64 um) may reach 2.60 + 0.14 = 2.74 um.
    (6, {"wp": 1900}, {"wp": 1905}),
])
def test_gate_contact_at_and_just_past_cnt_e(compiler, contact, at, past):
    compiler.compile(_inverter(contact, **at))
    with pytest.raises(compile.CompileError, match=rf"column 1: the gate contact of A on track {contact} comes closer "
                                                   r"than Cnt.e 0.14 um to Activ"):
        compiler.compile(_inverter(contact, **past))


def test_gate_poly_at_and_just_past_gat_d(compiler):
    # M8's poly (N only, column 7) runs up to its contact on track 7: 2.94 + Cnt.a/2 0.08 + Cnt.d 0.07 = 3.09 um. M5's
    # P Activ reaches across node 6 (an end node, 0.34 um wide) to column 7's left edge, and down to 4.64 - Wp:
    # Wp 1.48 um leaves Gat.d 0.07 um, Wp 1.485 um leaves 0.065 um.
    s = sticks.load(STBUF)
    s.columns[5].wp = 1480
    compiler.compile(s)
    s.columns[5].wp = 1485
    with pytest.raises(compile.CompileError, match=r"column 7: the gate poly of VDD on track 7 comes closer than Gat.d 0.07 um"):
        compiler.compile(s)


def test_a_poly_jumper_carries_a_net_between_two_tracks_under_a_strap(compiler, kit_rules, template):
    """The jumper column (no device, contacts on tracks 2 and 8) draws no Activ, one poly line from contact to
    contact as wide as its contacts need, and leaves Y's Metal1 in two pieces that only the poly joins."""
    c = compiled(compiler, STICKS / "jumper.toml")
    x0, x1 = compiler.place(sticks.load(STICKS / "jumper.toml"))[0][3]
    assert (c.shapes["Activ"] & db.Region(db.Box(x0, 0, x1, template.height))).is_empty()
    poly = [p.bbox() for p in (c.shapes["GatPoly"] & db.Region(db.Box(x0, 0, x1, template.height))).merged().each()]
    half = kit_rules.nm("Cnt.a") // 2 + kit_rules.nm("Cnt.d")
    assert len(poly) == 1 and poly[0].width() == 2 * half
    assert (poly[0].bottom, poly[0].top) == (2 * template.track - half, 8 * template.track + half)
    assert len(list(c.metal["Y"].each())) == 2


def test_a_jumper_narrower_than_its_pad_needs_is_refused(compiler):
    s = sticks.load(STICKS / "jumper.toml")
    s.columns[3].l = 440
    with pytest.raises(compile.CompileError, match=r"Metal1 of Y has a notch below M1.b"):
        compiler.compile(s)


def test_a_gate_column_with_no_device_needs_a_second_contact():
    text = (STICKS / "jumper.toml").read_text().replace("contact2 = 8\n", "")
    with pytest.raises(sticks.SticksError, match=r"a gate column needs wn or wp, or two contacts \(a poly jumper\)"):
        sticks.parse(text)


def test_a_second_contact_off_the_rails_is_refused(compiler):
    s = sticks.load(STICKS / "jumper.toml")
    s.columns[3].contact2 = 12
    with pytest.raises(compile.CompileError, match=r"column 3: gate contact on track 2, 12: not between the rails"):
        compiler.compile(s)
