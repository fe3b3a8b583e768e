"""LEF and Verilog writers: pins from the drawn polygons, and refusals on missing input."""

import klayout.db as db
import pytest

from conftest import ROOT
from ebbdelay import circuits, compile, row, sticks
from ebbdelay.views import lef, verilog


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory, compiler):
    path = tmp_path_factory.mktemp("gds") / "ebd_inv_1.gds"
    compile.write_gds(compiler.compile(sticks.load(ROOT / "cells" / "ebd_inv_1" / "sticks.toml")), path)
    return path


def test_lef_pins_in_schematic_order(inv_gds, kit_rules):
    text = lef.cell_lef(inv_gds, "ebd_inv_1", circuits.ports(circuits.ebd_inv_1), row.template(kit_rules))
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.44 BY 5.04 ;" in text and "SITE ebd_hv_site ;" in text


def test_lef_refuses_a_missing_label(tmp_path, inv_gds, kit_rules):
    layout = db.Layout()
    layout.read(str(inv_gds))
    layout.cell("ebd_inv_1").shapes(layout.layer(8, 25)).clear()
    path = tmp_path / "ebd_inv_1.gds"
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="no label A on Metal1.text"):
        lef.cell_lef(path, "ebd_inv_1", circuits.ports(circuits.ebd_inv_1), row.template(kit_rules))


def test_site_lef(kit_rules):
    assert "SIZE 0.48 BY 5.04 ;" in lef.site_lef(row.template(kit_rules))


def test_verilog_function():
    assert "assign Y = ~A;" in verilog.module("ebd_inv_1")


def test_verilog_refuses_a_garbled_function():
    with pytest.raises(ValueError, match="holds characters"):
        verilog.expression("A + B")


def test_cdl_port_order():
    text = circuits.netlist("ebd_inv_1")
    assert ".SUBCKT ebd_inv_1\n+ A Y VDD VSS" in text
    assert "sg13_hv_nmos" in text and "w='1u' l='0.45u'" in text
