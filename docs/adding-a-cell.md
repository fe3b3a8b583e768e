# Adding a cell to ebbdelay

A fixed cell is a folder `cells/<cell>/` of three files: a manifest, a stick diagram and a schematic.
Nothing else is edited by hand: the Makefile, the views, the cell table and sign-off's cell list follow the
manifests. The example is `ebd_inv_1`, as committed.

## 1. The manifest: `cells/ebd_inv_1/cell.toml`

```toml
cell = "ebd_inv_1"      # the folder's name
use = "library"         # or "fixture" (a test input, in tests/cases/<cell>/, never shipped)
lef_class = "CORE"      # library: CORE, CORE WELLTAP (the tap) or CORE SPACER (fills); a fixture: BLOCK
about = "inverter"      # one line for the cell table
sizing = "..."          # optional: why the devices are sized so; the cell table prints it under "Sizing"
dont_use = false        # optional: true keeps a flow's resizer and hold repair from inserting it (a delay cell)
inputs = ["A"]
outputs = ["Y"]

[function]              # each output, in Liberty's form: ! & | ^ ( ) over the inputs
Y = "!A"
```

Ports are the inputs, the outputs, then VDD and VSS, in that order, everywhere. Unknown keys, wrong types,
a function of a pin that is no input, or an output with no function are refused with `FILE:LINE: ... key`.

## 2. The stick diagram: `cells/ebd_inv_1/sticks.toml`

Columns run left to right: diffusion nodes (`diff`) alternate with gates (`gate`); a `tie` column (ptap1
and ntap1, as in the tap) may stand at either end. A fill is one `fill` column of `sites = N` and nothing
else: rails and the template's bands, no device and no pin. Lengths are in um on the 5 nm grid; tracks are the
0.42 um horizontal tracks from the bottom edge (the rails are tracks 0 and 12), sites the 0.48 um vertical
tracks from the left edge.

```toml
cell = "ebd_inv_1"
ports = ["A", "Y", "VDD", "VSS"]   # as the manifest's; inner nets go in nets = [...]

[[column]]
kind = "diff"        # a diffusion node: its N net and its P net
n = "VSS"            # a source on a rail is strapped to it
p = "VDD"

[[column]]
kind = "gate"
net = "A"
l = 0.45             # sg13_hv_nmos needs 0.45 um at least (Gat.a3)
wn = 1.0             # leave out for no NMOS; at most 1.0 (the template's NMOS band)
wp = 2.0             # leave out for no PMOS; at most 2.13
name_n = "MN"        # the schematic's device names
name_p = "MP"
contact = 4          # the track of the gate's poly contact (tracks 4 and 5 lie between the bands)
                     # contact2 = 8: a second contact on the same poly. A gate column with neither wn nor wp
                     # and two contacts is a poly jumper: it carries its net from one track to the other under
                     # the straps between them (ebd_pdly2_1's d0b and d1b, whose N and P drains stand apart;
                     # at least 0.5 um wide where a drain beside it reaches the low contact's track)

[[column]]
kind = "diff"
n = "Y"              # a node between two unequal nets takes a pair, n = ["Y", "VSS"]: the diffusion
p = "Y"              # is then broken there (Act.b), and the cell report says so

[[pin]]              # a Metal1 pin on a track crossing, reached by one Via1 from Metal2
net = "A"
track = 4
site = 1

[[pin]]              # a second [[pin]] of a net joins the nearest metal of that net, its first pin too:
net = "A"            # every signal pin offers two on-grid Via1 sites, on two Metal2 tracks where
track = 5            # the cell has room (a three-site cell has one inner track a pin)
site = 1

[[pin]]
net = "Y"
track = 5
site = 2

[[pin]]
net = "Y"
track = 6
site = 2
```

`python -m ebbdelay.views.access lef/<cell>.lef` lists each signal pin's Via1 sites, and
`tests/test_access.py` fails a committed library LEF with a pin of fewer than two; the cell table
(`docs/cells.md`) names every pin whose sites share one Metal2 track. The LEF writer adds each signal
pin's antenna data from the drawn polygons (gate area under `ANTENNAMODEL OXIDE1`, drain area) and
refuses a pin that reaches no gate and no diffusion.

A gate contact may stand on a track other than 4 and 5 where the devices are narrower than the bands: the
compiler draws it and refuses it if its Cont comes within Cnt.e, or its poly within Gat.d, of any Activ it has
drawn. A gate on VDD or VSS (a tuning gate tied to a rail, as M8 and M5 of `ebd_stbuf_1`) holds only the
device it turns on (an NMOS on VDD, a PMOS on VSS); the compiler ties its contact to the rail by a least-width
Metal1 riser through the band that its column leaves empty, so no strap may cross that column between the
contact and the rail.

Other keys: `contact_n = false` / `contact_p = false` on a node with no contact (a series node); a
`[[strap]]` with `net`, `track`, `columns = [...]` and `sites = [...]` joins nodes and gates of one net on
a Metal1 track; a top-level `sites = N` fixes the cell's least width. Each table is written as
`[[column]]`, `[[strap]]` or `[[pin]]`, one key a line, so that every refusal can name its line.

## 3. The schematic: `cells/ebd_inv_1/schematic.py`

```python
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos


@h.module
class ebd_inv_1:                          # named as the cell
    A = h.Input()                         # ports in the manifest's order and directions
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    MN = hv_nmos(1.0)(d=Y, g=A, s=VSS, b=VSS)      # W in um; L 0.45 um unless given
    MP = hv_pmos(2.0)(d=Y, g=A, s=VDD, b=VDD)
```

Write it from the circuit, not from the stick file: sign-off's LVS compares the two. `ntap1` and `ptap1`
are there too for ties.

## 4. Build, commit the views, sign off

```
make                 # compiles every cell, writes build/gds, build/cdl, build/lef, build/lib, build/verilog, build/docs,
                     # build/datasheets
make views-commit    # copies the views that are committed: cdl/, lef/, lib/, verilog/, docs/, docs/datasheets/,
                     # signoff/ebbdelay.cells.toml
make check           # unit tests, then signoff run signoff/ebbdelay.toml
```

A cell with outputs is characterised with no further edit: `make` extracts it (`signoff extract`, against
its committed CDL, so commit the CDL first) and `ebbdelay.char` finds its arcs from the manifest's
functions, each with its sense and the side states that let it through; where an arc has several, each gets
its own timing group (`when`, `sdf_cond`) and a default group takes the greatest of them point by point, and
the Verilog's specify gets a conditional path for each and an `ifnone` path. An input in no output's function
(a code pin) is an input with its own capacitance run and no arc. A non-unate arc (an XOR's) is refused, as is a cell of
more than 7 inputs. Each cell gets its own Liberty fragment at each corner (`build/lib/cells/`), and `make libs`
assembles the library from them, so a new cell adds its own characterisation and nothing else. The characteriser's
first line gives the planned transients; `tests/test_char.py` holds a hand count of them for the landed library,
which a new cell changes (update the count and the reasoning beside it), and "CI times of ebbdelay" projects the
whole library from each cell's measured cost. A cell with no output (a tap, a fill) goes into the Liberty as area
only.

Sign-off reads the committed views (CDL, LEF, Verilog, its cell list) and the built layout. Its check
`rebuilt` compares each committed view with the one just built from source: a new cell whose views were
not committed, or a changed cell whose old views stand, fails `rebuilt` (and a new cell missing from the
committed `signoff/ebbdelay.cells.toml` is not judged at all until it is). So run `make views-commit`
after every change to a cell and commit what it wrote.

The compiler's report for each cell (width, devices, shared and broken diffusion, pins) is
`build/reports/<cell>.txt`. Sign-off writes `build/signoff/ebbdelay/report.json` (verdict, figures, every
item) and, under the same folder, each tool's script, command line and log (`drc/`, `spice/`, `netlists/`,
`faults/`, ...); the last line of its output is the verdict, and only SIGNOFF PASS is signed off. While
working, `signoff run signoff/ebbdelay.toml --only drc,lvs -v` runs some checks and prints the passing items.

When a cell of the brief is built and signed off, its `todo:cell:` row leaves `signoff/pending`; the cell
list itself needs no edit.

## 5. A delay cell from the generator

A delay cell of the library needs no folder: it is one row of the cell table, `cells/generated.toml`, and the
generator makes its manifest, stick model and schematic from it ("The design of ebbdelay", section 2):

```
[[cell]]
name = "ebd_dly2_1"
stages = 1            # slow stages, 1 to 8
length = 1.07         # the N limiters' L, um: at least 0.5, on the 5 nm grid
schmitt = "on"        # "on": Wang's trigger at the output; "off": an inverter pair
why = "..."           # why these parameters: the cell table prints it under "Sizing"
```

`make` then builds, extracts and characterises it as any library cell, and the block takes it into its chain.
Commit its views with `make views-commit` (its CDL first: extraction matches the layout against it). A Schmitt-on
cell gets its trigger's own margin row, as `ebd_dly3_1` has `dly3_trigger` and `dly3_trigger_margin` in
`signoff/ebbdelay.benches.toml` (the skew run reads its limit from the row of that name); a fixed delay of the specification gets its figure in `benches/delays.py`
(`FIGURES`) and its name in the bench's `cell` list. A delay cell also gets a case in `benches/excursion.py`
(`CASES`, which bench `supply` shares) and its name in the `cell` lists of the benches `excursion` and `supply`;
the case gives it a datasheet (`make datasheets`). The datasheet reads the cell's skew margins from
`docs/skew-margins.md` and refuses a report of another netlist, so run `make skew` after any change to a delay
cell's layout, before `make`. Try parameters first with `make cell ... NAME=...`, which
writes under `build/gen/NAME/` only, and judge the trial with `signoff/gen/ebbdelay.toml` (README, "Generating a
delay cell").
