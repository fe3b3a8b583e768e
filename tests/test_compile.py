"""The stick compiler: equal nets share diffusion, unequal ones break it, bad descriptions are refused."""

import re

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ebbdelay import compile, sticks

STICKS = CASES / "sticks"


def compiled(compiler, path):
    return compiler.compile(sticks.load(path))


def activ_pieces(c, band):
    """Activ polygons whose centre lies in the N (band 'n') or P band, left to right."""
    mid = 1890
    pieces = [p.bbox() for p in c.shapes["Activ"].merged().each()]
    return sorted((b for b in pieces if (b.center().y < mid) == (band == "n")), key=lambda b: b.left)


def test_equal_nets_share(compiler):
    c = compiled(compiler, STICKS / "inv2_shared.toml")
    assert len(activ_pieces(c, "n")) == 1 and len(activ_pieces(c, "p")) == 1
    assert "column 2: N diffusion shared on VSS" in c.report
    assert "column 2: P diffusion shared on VDD" in c.report
    assert not any("broken" in line for line in c.report)


def test_unequal_nets_break(compiler, kit_rules):
    c = compiled(compiler, CASES / "ebd_case_break_1" / "sticks.toml")
    for band in "np":
        left, right = activ_pieces(c, band)
        assert right.left - left.right == kit_rules.nm("Act.b")
    assert any(re.match(r"column 2: N diffusion broken between Y and VSS", line) for line in c.report)
    assert any(re.match(r"column 2: P diffusion broken between Y and VDD", line) for line in c.report)


def test_inverter_width_by_hand(compiler):
    # By hand: Act.b/2 0.105 + end node (Cnt.c 0.07 + Cnt.a 0.16 + Cnt.f 0.11 = 0.34) + L 0.45 + 0.34 + 0.105
    # = 1.34 um, so 3 sites of 0.48 um = 1.44 um; the broken node of the fixture adds 0.34 + 0.21 + 0.34.
    c = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    assert (c.width, c.height) == (1440, 5040)
    (n,) = activ_pieces(c, "n")
    (p,) = activ_pieces(c, "p")
    assert (n.width(), n.height(), p.width(), p.height()) == (1130, 1000, 1130, 2000)


def test_unknown_net(compiler):
    with pytest.raises(sticks.SticksError, match=r"case_unknown_net, column 1 \(line \d+\): unknown net 'AX'"):
        sticks.load(STICKS / "unknown_net.toml")


def test_two_nets_on_one_strap_track(compiler):
    with pytest.raises(compile.CompileError, match=r"nets A \(line \d+\) and B on one strap track 4 \(M1\.b"):
        compiled(compiler, STICKS / "two_nets_one_track.toml")


def test_garbled_sticks_names_the_line():
    with pytest.raises(sticks.SticksError, match=r"garbled sticks file: .*line 6"):
        sticks.load(STICKS / "garbled.toml")


def test_missing_sticks_file(tmp_path):
    with pytest.raises(sticks.SticksError, match="can't be read"):
        sticks.load(tmp_path / "nocell.toml")


def test_gate_just_short_of_gat_a3(compiler):
    with pytest.raises(compile.CompileError, match=r"column 1 \(line \d+\): L 0.445 um is below Gat.a3"):
        compiled(compiler, STICKS / "short_gate.toml")


def test_device_wider_than_its_band(compiler):
    s = sticks.load(ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    s.columns[1].wn = 1005
    with pytest.raises(compile.CompileError, match=r"wn 1.005 um does not fit the row template's band"):
        compiler.compile(s)


def test_refused_cell_writes_nothing(tmp_path):
    out = tmp_path / "gds"
    assert compile.main([str(STICKS / "two_nets_one_track.toml"), "--out", str(out), "--reports", str(tmp_path)]) == 1
    assert not out.exists() or not any(out.iterdir())


def test_written_gds_has_labelled_pins(tmp_path, compiler):
    c = compiled(compiler, ROOT / "cells" / "ebd_inv_1" / "sticks.toml")
    path = tmp_path / "ebd_inv_1.gds"
    compile.write_gds(c, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("ebd_inv_1")
    texts = {t.string for t in db.Texts(top.begin_shapes_rec(layout.layer(8, 25))).each()}
    assert texts == {"A", "Y", "VDD", "VSS"}
    assert not db.Region(top.begin_shapes_rec(layout.layer(189, 4))).is_empty()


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
    s = sticks.parse('cell = "case_metal"\nports = ["A", "B", "VDD", "VSS"]\n', "case_metal")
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
    with pytest.raises(compile.CompileError, match=r"column 0 \(line 3\): the tie is 0.11 um wide and holds no contact"):
        compiler.compile(s)


def test_no_rule_relaxing_marker_is_drawn(tmp_path, compiler):
    # DigiBnd (layer 16) would turn NW.d1 from 0.62 into 0.31 um; no layer outside the compiler's list is drawn.
    for path in (ROOT / "cells").glob("*/sticks.toml"):
        c = compiled(compiler, path)
        assert set(c.shapes) <= set(compile.LAYERS) - {"Metal1.pin", "Metal1.text"}
        gds = tmp_path / f"{c.cell}.gds"
        compile.write_gds(c, gds)
        layout = db.Layout()
        layout.read(str(gds))
        drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
                 if not layout.top_cell().bbox_per_layer(i).empty()}
        assert drawn <= set(compile.LAYERS.values()) and (16, 0) not in drawn
