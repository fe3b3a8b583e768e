import ast
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT
from ebbdelay import cells, circuits, compile, resolve
from ebbdelay.views import catalog

MANIFESTS = CASES / "manifests"

# (case folder, line the refusal must name, key it must name or None, words of the reason)
GARBLED = [
    ("case_bad_use", 3, "use", "must be library or fixture"),
    ("case_fixture_core", 4, "lef_class", "must be BLOCK for a fixture cell"),
    ("case_unknown_input", 10, "Y", "must be a function of the inputs (A)"),
    ("case_no_function", 7, "outputs", "names Y, which has no entry in [function]"),
    ("case_unknown_key", 6, "drive", "is unknown here"),
    ("case_folder_mismatch", 2, "cell", "but the folder is case_folder_mismatch"),
    ("case_supply_as_output", 7, "outputs", "names VDD twice"),
    ("case_inputs_string", 6, "inputs", "must be a list of names"),
    ("case_multiline_about", 15, "Y", "must be a function of the inputs (A)"),
    ("case_sizing_number", 6, "sizing", "must be a string"),
    ("case_dont_use_string", 5, "dont_use", "must be true or false"),
    ("case_incomplete_function", 10, "Y", "can't be parsed: expected more at token 4"),
    ("case_open_parenthesis", 10, "Y", "can't be parsed: expected ) at token 4"),
    ("case_two_names", 10, "Y", "can't be parsed: unexpected 'A' at token 2"),
]


@pytest.mark.parametrize("case, line, key, reason", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_manifest_is_refused(case, line, key, reason):
    with pytest.raises(cells.ManifestError) as refused:
        cells.load(MANIFESTS / case)
    message = str(refused.value)
    assert message.startswith(f"{MANIFESTS / case / 'cell.toml'}:{line}: "), message
    assert key is None or f"key '{key}'" in message, message
    assert reason in message, message


def test_every_manifest_case_is_in_the_table():
    assert {p.name for p in MANIFESTS.iterdir()} == {case for case, *_ in GARBLED}


def test_missing_manifest_is_named(tmp_path):
    with pytest.raises(cells.ManifestError, match=r"nocell/cell.toml: can't be read"):
        cells.load(tmp_path / "nocell")


def test_cells_are_found_from_their_manifests():
    library, fixtures = resolve.find(ROOT)
    table = tomllib.loads((ROOT / "cells" / "generated.toml").read_text())["cell"]
    assert [m.name for m in library] == sorted([p.parent.name for p in (ROOT / "cells").glob("*/cell.toml")]
                                               + [row["name"] for row in table])
    assert [m.name for m in library if m.generated] == [row["name"] for row in table] == [
        "ebd_dly1_1", "ebd_dly2_1", "ebd_dly3_1"]
    assert [m.name for m in fixtures] == ["ebd_case_break_1"]
    assert all(not m.fixture and m.lef_class.startswith("CORE") for m in library)
    assert all(m.fixture and m.lef_class == "BLOCK" for m in fixtures)


def test_port_order_inputs_outputs_supplies():
    m = cells.load(CASES / "ebd_case_break_1")
    assert m.directions == [("A", "INPUT"), ("B", "INPUT"), ("Y", "OUTPUT"), ("Z", "OUTPUT"),
                            ("VDD", "INOUT"), ("VSS", "INOUT")]


def test_fixture_views_stay_in_its_folder():
    m = cells.load(CASES / "ebd_case_break_1")
    assert str(m.built("lef")) == "build/cases/ebd_case_break_1/ebd_case_break_1.lef"
    assert str(m.committed("cdl")) == "tests/cases/ebd_case_break_1/ebd_case_break_1.cdl"
    for view in ("cdl", "lef", "v"):
        assert not (ROOT / {"cdl": "cdl", "lef": "lef", "v": "verilog"}[view] / f"{m.name}.{view}").exists()
        assert (ROOT / m.committed(view)).is_file()


def _copy(tmp_path, folder, name=None):
    target = tmp_path / (name or folder.name)
    shutil.copytree(folder, target)
    return target


def test_schematic_ports_must_equal_the_manifest(tmp_path):
    cell = _copy(tmp_path, ROOT / "cells" / "ebd_inv_1")
    text = (cell / "cell.toml").read_text().replace('inputs = ["A"]', 'inputs = ["A", "B"]').replace('Y = "!A"', 'Y = "!(A & B)"')
    (cell / "cell.toml").write_text(text)
    with pytest.raises(circuits.SchematicError, match=r"schematic.py: ports A:input Y:output VDD:inout VSS:inout differ "
                                                      r"from the manifest's A:input B:input Y:output"):
        circuits.netlist(cells.load(cell))


def test_schematic_without_the_cell_is_refused(tmp_path):
    cell = _copy(tmp_path, ROOT / "cells" / "ebd_inv_1")
    (cell / "schematic.py").write_text("import hdl21 as h\n")
    with pytest.raises(circuits.SchematicError, match="defines no hdl21 module named ebd_inv_1"):
        circuits.netlist(cells.load(cell))


def test_schematic_that_fails_to_load_is_named(tmp_path):
    cell = _copy(tmp_path, ROOT / "cells" / "ebd_inv_1")
    (cell / "schematic.py").write_text("import hdl21 as h\nthis is no python\n")
    with pytest.raises(circuits.SchematicError, match=r"schematic.py: can't be loaded: SyntaxError"):
        circuits.netlist(cells.load(cell))


def test_sticks_ports_must_equal_the_manifest(tmp_path):
    cell = _copy(tmp_path, ROOT / "cells" / "ebd_inv_1")
    (cell / "cell.toml").write_text((cell / "cell.toml").read_text().replace('outputs = ["Y"]', 'outputs = ["Y", "Z"]')
                                    .replace('Y = "!A"', 'Y = "!A"\nZ = "A"'))
    with pytest.raises(compile.CompileError, match=r"sticks.toml: cell ebd_inv_1: ports A Y VDD VSS differ from the manifest's"):
        resolve.sticks(cells.load(cell))


def test_signoff_cell_list_follows_the_manifests():
    library, fixtures = resolve.find(ROOT)
    listed = tomllib.loads(catalog.signoff_cells(library, fixtures))
    assert listed["library"]["cells"] == [m.name for m in library]
    assert listed["library"]["tap"] == "ebd_tap_1"
    assert [(c["name"], c["row"]) for c in listed["cell"]] == [(m.name, False) for m in fixtures]


def test_a_new_manifest_joins_the_lists(tmp_path):
    # A two-input library cell added by its folder alone appears in sign-off's list and in the cell table order.
    library, fixtures = resolve.find(ROOT)
    extra = _copy(tmp_path, ROOT / "cells" / "ebd_inv_1", "ebd_case_nand_1")
    (extra / "cell.toml").write_text('cell = "ebd_case_nand_1"\nuse = "library"\nlef_class = "CORE"\nabout = "a case"\n'
                                     'inputs = ["A", "B"]\noutputs = ["Y"]\n[function]\nY = "!(A & B)"\n')
    listed = tomllib.loads(catalog.signoff_cells([*library, cells.load(extra)], fixtures))
    assert "ebd_case_nand_1" in listed["library"]["cells"]


def test_two_taps_are_refused():
    library, fixtures = resolve.find(ROOT)
    tap = next(m for m in library if m.lef_class == "CORE WELLTAP")
    with pytest.raises(catalog.CatalogError, match="one CORE WELLTAP cell"):
        catalog.signoff_cells([*library, tap], fixtures)
    with pytest.raises(catalog.CatalogError, match="one CORE WELLTAP cell"):
        catalog.signoff_cells([m for m in library if m is not tap], fixtures)


def test_device_list_from_a_netlist(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(".SUBCKT case A Y VDD VSS\nxMN\n+ Y A VSS VSS\n+ sg13_hv_nmos\n+ w='1u' l='0.45u' ng='1' m='2'\n"
                    "xMP\n+ Y A VDD VDD\n+ sg13_hv_pmos\n+ w='2u' l='0.45u' ng='1' m='1'\nxT\n+ VDD VDD\n+ ntap1\n.ENDS\n")
    assert catalog.devices(path) == {"sg13_hv_nmos 1/0.45": 2, "sg13_hv_pmos 2/0.45": 1, "ntap1": 1}


def test_garbled_netlist_and_lef_fail(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(".SUBCKT case A\nxMN\n.ENDS\n")
    with pytest.raises(catalog.CatalogError, match="no device on the card"):
        catalog.devices(path)
    lef = tmp_path / "case.lef"
    lef.write_text("MACRO case\n  CLASS CORE ;\nEND case\n")
    with pytest.raises(catalog.CatalogError, match="no SIZE line"):
        catalog.lef_size(lef)
    with pytest.raises(catalog.CatalogError, match="can't be read"):
        catalog.lef_size(tmp_path / "nocell.lef")


def _commands():
    from ebbdelay.block import netlist, settings
    from ebbdelay.char import __main__ as char_main, assemble
    from ebbdelay.views import cdl, gds, lef, verilog
    folder = "cells/case_incomplete_function"
    return {"gds": lambda: gds.main([folder]), "cdl": lambda: cdl.main([folder]),
            "lef": lambda: lef.main([folder]), "verilog": lambda: verilog.main([folder]),
            "catalog": lambda: catalog.main([]), "char": lambda: char_main.main(["--plan", "--settings", str(ROOT / "char" / "ebbdelay.char.toml"),
                                                          "--limits", str(ROOT / "signoff" / "ebbdelay.limits.toml")]),
            "char assemble": lambda: assemble.main(["--settings", str(ROOT / "char" / "ebbdelay.char.toml"),
                                                    "--limits", str(ROOT / "signoff" / "ebbdelay.limits.toml")]),
            "block netlist": lambda: netlist.main(["--out", "ebd_block.v"]),
            "block settings": lambda: settings.main(["--out", "settings"])}


@pytest.mark.parametrize("command", list(_commands()))
def test_every_command_that_reads_manifests_refuses_a_garbled_function(command, tmp_path, monkeypatch, capsys):
    """A function that can't be parsed is refused when its manifest is read, by each command that reads manifests,
    naming the file, line and key, with exit 1 and no traceback."""
    shutil.copytree(MANIFESTS / "case_incomplete_function", tmp_path / "cells" / "case_incomplete_function")
    monkeypatch.chdir(tmp_path)
    assert _commands()[command]() == 1
    err = capsys.readouterr().err
    assert "cells/case_incomplete_function/cell.toml:10: " in err and "key 'Y' can't be parsed" in err, err


@pytest.mark.parametrize("module", ["cells.py", "compile.py", "circuits/__init__.py"])
def test_the_manifest_reader_compiler_and_netlister_know_nothing_of_the_generator(module):
    tree = ast.parse((ROOT / "ebbdelay" / module).read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            imported |= {node.module or ""} | {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
    assert not {name.rsplit(".", 1)[-1] for name in imported} & {"delay", "resolve"}, imported
