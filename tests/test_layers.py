"""The kit's layer map: GDS numbers read at run time by the kit's layer names; a missing map or name stops."""

import pytest

from ebbdelay import layers


def test_kit_numbers_by_name(kit_layers):
    # The kit's layer table (SG13G2 layer list): Activ 1/0, GatPoly 5/0, Metal1 8/0, pin 8/2, text 8/25,
    # ThickGateOx 44/0, prBoundary boundary 189/4.
    assert kit_layers.gds("Activ") == (1, 0)
    assert kit_layers.gds("Metal1.pin") == (8, 2)
    assert kit_layers.gds("ThickGateOx") == (44, 0)
    assert kit_layers.gds("prBoundary") == (189, 4)


def test_missing_map_is_named(tmp_path):
    with pytest.raises(layers.LayerError, match=r"nokit.lyp: the kit's layer properties can't be read"):
        layers.load(tmp_path / "nokit.lyp")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layers.LayerError, match="PDK_ROOT is not set"):
        layers.load()


def _lyp(entries):
    body = "".join(f"<properties><name>{n}</name><source>{s}</source></properties>" for n, s in entries)
    return f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>{body}</layer-properties>\n'


def test_missing_layer_name_is_named(tmp_path, kit_layers):
    entries = [(kit, "%d/%d" % kit_layers.gds(name)) for name, kit in layers.DRAWN.items() if kit != "ThickGateOx.drawing"]
    path = tmp_path / "short.lyp"
    path.write_text(_lyp(entries))
    with pytest.raises(layers.LayerError, match=r"short.lyp: no layer ThickGateOx.drawing in the kit's layer properties"):
        layers.load(path)


def test_full_map_reads(tmp_path, kit_layers):
    path = tmp_path / "full.lyp"
    path.write_text(_lyp([(kit, "%d/%d" % kit_layers.gds(name)) for name, kit in layers.DRAWN.items()]))
    assert layers.load(path).drawn() == kit_layers.drawn()


def test_garbled_map_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name>\n<source>1/0</properties>")
    with pytest.raises(layers.LayerError, match=r"garbled layer properties, line 2"):
        layers.load(path)


def test_source_that_is_no_number_fails(tmp_path):
    path = tmp_path / "text.lyp"
    path.write_text(_lyp([("Activ.drawing", "Activ")]))
    with pytest.raises(layers.LayerError, match=r"layer Activ.drawing has the source 'Activ'"):
        layers.load(path)


def test_one_name_with_two_numbers_fails(tmp_path):
    path = tmp_path / "twice.lyp"
    path.write_text(_lyp([("Activ.drawing", "1/0"), ("Activ.drawing", "2/0")]))
    with pytest.raises(layers.LayerError, match=r"layer Activ.drawing stands twice"):
        layers.load(path)
