import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ebbdelay import cells, circuits, compile, sticks
from ebbdelay.char import CharError, liberty
from ebbdelay.views import lef, verilog

INV = ROOT / "cells" / "ebd_inv_1"


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory, compiler, kit_layers):
    path = tmp_path_factory.mktemp("gds") / "ebd_inv_1.gds"
    compile.write_gds(compiler.compile(sticks.load(INV / "sticks.toml")), path, kit_layers)
    return path


def test_lef_pins_in_manifest_order(inv_gds, template, kit_layers):
    text = lef.cell_lef(inv_gds, cells.load(INV), template, kit_layers)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.44 BY 5.04 ;" in text and "SITE ebd_hv_site ;" in text and "CLASS CORE ;" in text


def test_fixture_lef_is_a_block_with_no_site(tmp_path, compiler, template, kit_layers):
    path = tmp_path / "ebd_case_break_1.gds"
    compile.write_gds(compiler.compile(sticks.load(CASES / "ebd_case_break_1" / "sticks.toml")), path, kit_layers)
    text = lef.cell_lef(path, cells.load(CASES / "ebd_case_break_1"), template, kit_layers)
    assert "CLASS BLOCK ;" in text and "SITE" not in text


def _without(tmp_path, inv_gds, kit_layers, layer):
    """A copy of the inverter's layout with every shape of one layer taken out."""
    layout = db.Layout()
    layout.read(str(inv_gds))
    layout.cell("ebd_inv_1").shapes(layout.layer(*kit_layers.gds(layer))).clear()
    path = tmp_path / "ebd_inv_1.gds"
    layout.write(str(path))
    return path


def test_lef_refuses_a_missing_label(tmp_path, inv_gds, template, kit_layers):
    path = _without(tmp_path, inv_gds, kit_layers, "Metal1.text")
    with pytest.raises(lef.LefError, match="no label A on Metal1.text"):
        lef.cell_lef(path, cells.load(INV), template, kit_layers)


def test_lef_refuses_a_missing_layout(tmp_path, template, kit_layers):
    with pytest.raises(lef.LefError, match=r"ebd_inv_1.gds: the layout can't be read"):
        lef.cell_lef(tmp_path / "ebd_inv_1.gds", cells.load(INV), template, kit_layers)


def test_lef_without_pdk_root_says_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert lef.main([str(INV), "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err == "ebbdelay.views.lef: PDK_ROOT is not set: the kit's rule table can't be found\n"


def test_site_lef(template):
    assert "SIZE 0.48 BY 5.04 ;" in lef.site_lef(template)


def test_verilog_function():
    assert "assign Y = ~A;" in verilog.module(cells.load(INV))


def test_verilog_of_an_unknown_cell_says_one_line(tmp_path, capsys):
    assert verilog.main([str(ROOT / "cells" / "nocell"), "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err == "ebbdelay.views.verilog: cells/nocell/cell.toml: can't be read (No such file or directory)\n".replace(
        "cells/nocell", str(ROOT / "cells" / "nocell"))
    assert not any(tmp_path.iterdir())


def test_verilog_writes_constants_as_one_bit():
    assert verilog.expression("1") == "1'b1" and verilog.expression("0") == "1'b0"
    assert verilog.expression("!(D1 & A) | 0") == "~(D1 & A) | 1'b0"


def test_verilog_refuses_a_garbled_function():
    with pytest.raises(ValueError, match="holds characters"):
        verilog.expression("A + B")


def test_cdl_port_order():
    text = circuits.netlist(cells.load(INV))
    assert ".SUBCKT ebd_inv_1\n+ A Y VDD VSS" in text
    assert "sg13_hv_nmos" in text and "w='1u' l='0.45u'" in text


def _pin_block(text, pin):
    return text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]


def test_antenna_areas_by_hand_on_a_cell_whose_inputs_differ(tmp_path, compiler, template, kit_layers, kit_rules):
    # By hand: A's gates W 1.0 + 2.0 um at L 0.45 um = 1.35 um2; B's at L 0.6 um = 1.80 um2 (a whole-cell sum would
    # give 3.15 on both). Y's and Z's drains are end nodes Cnt.c + Cnt.a + Cnt.f = 0.34 um long on W 1.0 + 2.0 um
    # = 1.02 um2; neither reaches a gate.
    path = tmp_path / "ebd_case_break_1.gds"
    compile.write_gds(compiler.compile(sticks.load(CASES / "ebd_case_break_1" / "sticks.toml")), path, kit_layers)
    text = lef.cell_lef(path, cells.load(CASES / "ebd_case_break_1"), template, kit_layers)
    end = (kit_rules.nm("Cnt.c") + kit_rules.nm("Cnt.a") + kit_rules.nm("Cnt.f")) / 1000
    assert end == 0.34
    for pin, gate in (("A", 1.35), ("B", 1.8)):
        block = _pin_block(text, pin)
        assert f"    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA {gate:g} LAYER Metal1 ;\n" in block
        assert "ANTENNADIFFAREA" not in block
    for pin in ("Y", "Z"):
        block = _pin_block(text, pin)
        assert f"    ANTENNADIFFAREA {end * 3:g} LAYER Metal1 ;\n" in block
        assert "ANTENNAGATEAREA" not in block and "ANTENNAMODEL" not in block
    assert "ANTENNA" not in _pin_block(text, "VDD") + _pin_block(text, "VSS")


def test_lef_refuses_a_pin_that_reaches_nothing(tmp_path, inv_gds, template, kit_layers):
    path = _without(tmp_path, inv_gds, kit_layers, "Cont")
    with pytest.raises(lef.LefError, match="pin A reaches no gate and no diffusion"):
        lef.cell_lef(path, cells.load(INV), template, kit_layers)


# ---- Verilog specify of a conditional arc, from a tiny Liberty written here (2 slews x 2 loads) ------------------

PDLY = CASES / "char" / "case_pdly2"  # X = A, code pins D0 D1: one arc A -> X of four side states


def _tiny_liberty(groups):
    """A library of case_pdly2 whose pin X holds one timing group for each (when, rise, fall): the entry at
    0.2 ns and 12 fF (index_1 and index_2 point 2) is rise, fall; the others are 9."""
    def timing(when, rise, fall):
        condition = f'when : "{when}"; sdf_cond : "unread";' if when else ""
        tables = "".join(f'{kind} (t) {{ index_1 ("0.04, 0.2"); index_2 ("0.005, 0.012"); '
                         f'values ("9, 9", "9, {value}"); }}'
                         for kind, value in (("cell_rise", rise), ("cell_fall", fall)))
        return f'timing () {{ related_pin : "A"; {condition} {tables} }}'
    body = " ".join(timing(*group) for group in groups)
    return liberty.parse(f"library (tiny) {{ cell (case_pdly2) {{ pin (X) {{ direction : output; {body} }} }} }}")


GROUPS = [("!D0&!D1", 1.1, 1.2), ("!D0&D1", 1.3, 1.4), ("D0&!D1", 1.5, 1.6), ("D0&D1", 1.7, 1.8), ("", 1.7, 1.9)]


def test_specify_has_a_path_for_each_side_state_and_ifnone():
    m = cells.load(PDLY)
    text = verilog.module(m, verilog.delays(m, _tiny_liberty(GROUPS), 0.2, 10, "tiny"), "tiny")
    paths = [line.strip() for line in text.splitlines() if "=>" in line]
    assert paths == ["if (D0 == 1'b0 && D1 == 1'b0) (A => X) = (1.1, 1.2);",
                     "if (D0 == 1'b0 && D1 == 1'b1) (A => X) = (1.3, 1.4);",
                     "if (D0 == 1'b1 && D1 == 1'b0) (A => X) = (1.5, 1.6);",
                     "if (D0 == 1'b1 && D1 == 1'b1) (A => X) = (1.7, 1.8);",
                     "ifnone (A => X) = (1.7, 1.9);"]
    assert ("    // A -> X: the when !D0&D1 group's cell_rise, cell_fall at input slew 0.2 ns (index_1 point 2), "
            "load 12 fF (index_2 point 2)\n    if (D0 == 1'b0 && D1 == 1'b1)") in text
    assert "    // A -> X: the default (no when) group's cell_rise, cell_fall at input slew 0.2 ns" in text


@pytest.mark.parametrize("dropped, says", [(3, "0 timing groups A -> X when D0&D1, not 1"),
                                           (4, "0 timing groups A -> X with no when, not 1")])
def test_specify_refuses_a_liberty_that_lacks_a_side_state_or_the_default(dropped, says):
    m = cells.load(PDLY)
    with pytest.raises(CharError, match=says):
        verilog.delays(m, _tiny_liberty(GROUPS[:dropped] + GROUPS[dropped + 1:]), 0.2, 10, "tiny")


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda p: p.name)
def test_the_tie_s_functions_and_pin_directions_in_every_view(path):
    tie = liberty.read_cell(path, "ebd_tie_1")
    pins = {pin.args[0]: pin.attributes for pin in tie.find("pin")}
    assert pins == {"HI": {"direction": "output", "function": "1", "max_capacitance": pins["HI"]["max_capacitance"]},
                    "LO": {"direction": "output", "function": "0", "max_capacitance": pins["LO"]["max_capacitance"]}}
    assert 'function : "1";' in path.read_text() and 'function : "0";' in path.read_text()
    assert not tie.find("timing") and tie.attributes["cell_leakage_power"] == "0"
    text = (ROOT / "lef" / "ebd_tie_1.lef").read_text()
    for pin in ("HI", "LO"):
        assert f"  PIN {pin}\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" in text
    model = (ROOT / "verilog" / "ebd_tie_1.v").read_text()
    assert "module ebd_tie_1 (HI, LO);" in model and "output HI;\n  output LO;" in model
    assert "assign HI = 1'b1;\n  assign LO = 1'b0;" in model and "input" not in model
