import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from ebbdelay import __main__ as command, cells, circuits, delay, layers, resolve
from ebbdelay.char import CharError
from ebbdelay.views import gds

@pytest.mark.parametrize("stages, length, schmitt, name, says", [
    (0, 1.0, "on", "ebd_x_1", "stages: 0 is not a whole number from 1 to 8"),
    (9, 1.0, "on", "ebd_x_1", "stages: 9 is not a whole number from 1 to 8"),
    (True, 1.0, "on", "ebd_x_1", "stages: True is not a whole number"),
    (1, 0.495, "on", "ebd_x_1", "length: 0.495 um is below the limiters' least length, 0.5 um"),
    (1, 0.452, "on", "ebd_x_1", "length: 0.452 um is off the 5 nm drawing grid"),
    (1, 1.0, "On", "ebd_x_1", "schmitt: 'On' is neither on nor off"),
    (1, 1.0, "on", "Ebd_x_1", "name: 'Ebd_x_1' is no legal cell name"),
    (1, 1.0, "on", "e" * 41, "is no legal cell name"),
    (1, 1.0, "on", "ebd-x", "is no legal cell name"),
    (1, 1.0, "on", "sg13g2_inv_1", "name: sg13g2_inv_1 is a kit cell's name"),
    (1, 1.0, "on", "ebd_inv_1", "name: ebd_inv_1 is already a library cell"),
    (1, 1.0, "on", "ebd_dly2_1", "name: ebd_dly2_1 is already a cell of the cell table"),
    (1, 1.0, "on", "ebd_case_break_1", "name: ebd_case_break_1 is already a test fixture"),
])
def test_a_parameter_past_its_limit_is_refused_naming_it(stages, length, schmitt, name, says):
    with pytest.raises(delay.GeneratorError, match=re.escape(says)):
        delay.check(name, stages, length, schmitt, root=ROOT)


@pytest.mark.parametrize("stages, length, name", [(1, 0.5, "ebd_x_1"), (8, 1.0, "ebd_x_1"), (1, 1.0, "e" * 40)])
def test_a_parameter_at_its_limit_is_taken(stages, length, name):
    assert delay.check(name, stages, length, "off", root=ROOT).stages == stages


def test_a_cell_one_site_past_the_width_limit_is_refused():
    # found by placement: N = 1, Schmitt off, L 18.27 um is 64 sites wide (the limit) and 18.275 um is 65
    delay.sticks(delay.Params("ebd_w_1", 1, 18270, "off"))
    with pytest.raises(delay.GeneratorError, match="would be 65 sites wide, above the generator's 64"):
        delay.sticks(delay.Params("ebd_w_1", 1, 18275, "off"))


@pytest.mark.parametrize("stages, length, says", [
    ("1", "0.44", "refused: length: 0.44 um is below"),
    ("1", "nan", "refused: length: nan is not a finite number of um"),
    ("1", "inf", "refused: length: inf is not a finite number of um"),
    ("1", "-inf", "refused: length: -inf is not a finite number of um"),
    ("nan", "1.0", "argument --stages: invalid int value: 'nan'"),
    ("inf", "1.0", "argument --stages: invalid int value: 'inf'"),
])
def test_a_refused_command_writes_nothing(stages, length, says, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    try:
        code = command.main(["cell", f"--stages={stages}", f"--length={length}", "--schmitt", "on", "--name", "ebd_x_1"])
    except SystemExit as stop:  # argparse's own refusal
        code = stop.code
    assert code == 2 and says in capsys.readouterr().err and not any(tmp_path.iterdir())


def test_a_table_row_of_length_nan_is_refused_naming_its_line(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "generated.toml").write_text(
        '[[cell]]\nname = "ebd_y_1"\nstages = 1\nlength = nan\nschmitt = "on"\n')
    with pytest.raises(cells.ManifestError, match=r"generated.toml:4: the cell table, cell 0: key 'length' must be a "
                                                  r"finite number, not nan"):
        resolve.find(tmp_path)


def test_a_run_that_fails_after_drawing_leaves_nothing(tmp_path, monkeypatch, capsys):
    # no sign-off configuration here, so the extraction fails after the layout, CDL and LEF are drawn
    monkeypatch.chdir(tmp_path)
    assert command.main(["cell", "--stages", "1", "--length", "1.0", "--schmitt", "off", "--name", "ebd_x_1"]) == 1
    assert "signoff extract of ebd_x_1 failed" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_a_run_that_fails_in_characterisation_keeps_the_last_whole_build(tmp_path, monkeypatch, capsys):
    for folder in ("signoff", "char", "lef"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    last = tmp_path / "build" / "gen" / "ebd_x_1"
    last.mkdir(parents=True)
    (last / "ebd_x_1.gds").write_text("the last whole build")

    def stop(*args, **kwargs):
        raise CharError("ngspice failed (a stand-in for the test)")
    monkeypatch.setattr(command.char_main, "characterise", stop)
    assert command.main(["cell", "--stages", "1", "--length", "1.0", "--schmitt", "off", "--name", "ebd_x_1"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert [path.name for path in (tmp_path / "build" / "gen").iterdir()] == ["ebd_x_1"]
    assert [path.name for path in last.iterdir()] == ["ebd_x_1.gds"]


def test_the_table_refuses_a_row_past_a_limit_naming_its_line(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "generated.toml").write_text(
        '[[cell]]\nname = "ebd_y_1"\nstages = 1\nlength = 0.4\nschmitt = "on"\n')
    with pytest.raises(cells.ManifestError, match=r"generated.toml:4: the cell table, cell 0: key 'length' 0.4 um is below"):
        resolve.find(tmp_path)


@pytest.mark.parametrize("name, says", [("ebd_fx_1", "is already a test fixture"), ("ebd_lib_1", "is already a library cell"),
                                        ("ebd_twice_1", "is already in the table")])
def test_the_table_refuses_a_name_in_use(name, says, tmp_path):
    (tmp_path / "tests" / "cases" / "ebd_fx_1").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "ebd_fx_1" / "cell.toml").write_text("")
    (tmp_path / "cells" / "ebd_lib_1").mkdir(parents=True)
    (tmp_path / "cells" / "ebd_lib_1" / "cell.toml").write_text("")
    row = '[[cell]]\nname = "{}"\nstages = 1\nlength = 1.0\nschmitt = "on"\n\n'
    rows = row.format("ebd_twice_1") if name == "ebd_twice_1" else ""
    (tmp_path / "cells" / "generated.toml").write_text(rows + row.format(name))
    with pytest.raises(cells.ManifestError, match=f"key 'name' {name} {says}"):
        delay.read_table(tmp_path / "cells" / "generated.toml")


def test_the_polarity_is_fixed_by_the_input_inverter():
    for stages in range(1, 5):
        names = [d[0] for d in delay.devices(delay.Params("ebd_x_1", stages, 1000, "on"))]
        inverter = "MIN" in names
        assert inverter == (stages % 2 == 1) and (stages + inverter) % 2 == 0  # the trigger does not invert


@pytest.mark.parametrize("stages", [1, 2])
@pytest.mark.parametrize("schmitt", ["on", "off"])
def test_the_written_function_holds_in_a_dc_run_of_the_schematic(stages, schmitt, tmp_path):
    p = delay.Params("ebd_x_1", stages, 1000, schmitt)
    m = delay.manifest(p, tmp_path, "test")
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
    lines = ["* function of a generated cell", f'.lib "{kit}/models/cornerMOShv.lib" mos_tt',
             circuits.netlist(m, resolve.schematic(m)),
             "xdut A X VDD VSS ebd_x_1", "vvdd VDD 0 3.3", "vvss VSS 0 0", "va A 0 0", ".control",
             f"pre_osdi {kit}/osdi/psp103.osdi", "set num_threads=1"]
    for a in (0, 1):
        lines += [f"alter va dc = {3.3 * a}", "op", f'echo "level {a} $&v(X)"']
    (tmp_path / "f.sp").write_text("\n".join(lines + ["quit", ".endc", ".end", ""]))
    out = subprocess.run(["ngspice", "-b", "f.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^level (\d) (\S+)$", out, re.M))
    assert set(found) == {"0", "1"}, out[-2000:]
    function = cells.evaluator(m.functions["X"])
    for a, x in found.items():
        assert abs(float(x) - 3.3 * function({"A": int(a)})) < 0.033, (a, x)  # within 1 % of the rail


def _geometry(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index))
            for index, info in ((i, layout.get_info(i)) for i in layout.layer_indexes())}


def test_the_command_draws_the_table_cell_as_the_library_build_does(tmp_path):
    table = resolve.manifest(ROOT / "cells" / "ebd_dly2_1")
    assert table.generated is not None
    m = command.draw(table.generated, tmp_path / "command")
    assert (tmp_path / "command" / "ebd_dly2_1.cdl").read_bytes() == (ROOT / "cdl" / "ebd_dly2_1.cdl").read_bytes()
    assert gds.main([str(ROOT / "cells" / "ebd_dly2_1"), "--out", str(tmp_path / "library"),
                             "--reports", str(tmp_path / "library")]) == 0
    ours, theirs = _geometry(tmp_path / "command" / "ebd_dly2_1.gds"), _geometry(tmp_path / "library" / "ebd_dly2_1.gds")
    assert ours.keys() == theirs.keys()
    assert all((ours[k] ^ theirs[k]).is_empty() for k in ours)
    assert m.functions == {"X": "A"} and m.ports == ["A", "X", "VDD", "VSS"]


def test_the_trigger_input_is_labelled_in_the_top_cell(tmp_path):
    p = resolve.manifest(ROOT / "cells" / "ebd_dly2_1").generated
    command.draw(p, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "ebd_dly2_1.gds"))
    texts = [shape.text.string for shape in layout.top_cell().shapes(layout.find_layer(*layers.load().gds("Metal1.text"))).each() if shape.is_text()]
    assert "trig" in texts
