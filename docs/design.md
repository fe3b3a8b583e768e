# The design of ebbdelay

ebbdelay is a library of thick-oxide (3.3 V) delay, hold-fix and programmable-delay cells for IHP
SG13G2 (`ebbdelay_sg13g2_hv`), and the Python 3.11 code that draws and describes them. This page says
how the code is built and where each part lives, in the project's own words; code comments cite it by
its section names. The cells themselves are in the cell table ("Cells of ebbdelay_sg13g2_hv").

## 1. Stages

```
kit rule table ─┐
kit tech LEF ───┴─> row template ─┐
                                  ├─> stick compiler ─> layout (GDS) ─> LEF, cell table
cell folder: cell.toml ───────────┤
             sticks.toml ─────────┘
             schematic.py ──────────> schematic (CDL) ─> cell table
             cell.toml ─────────────> Verilog, sign-off's cell list
kit layer properties ─────────────> GDS layer numbers for the compiler and the LEF writer
layout + committed CDL ─> signoff extract ─> extracted netlist ─> characteriser (ngspice) ─> Liberty ─> Verilog specify
```

| stage | what it does | code |
|---|---|---|
| rules | the kit's rule table, read at run time from `$PDK_ROOT` (keys such as `NW_d1`), in nm on the 5 nm grid | `ebbdelay/rules.py` |
| layers | GDS numbers by the kit's layer names (`Activ.drawing` 1/0, `Metal1.pin` 8/2), from the kit's KLayout layer properties | `ebbdelay/layers.py` |
| row template | site 0.48 x 5.04 um (12 tracks of 0.42 um), rails, NWell, pSD and ThickGateOx bands, tap pitch; the NMOS band holds W up to 1.0 um, the PMOS band up to 2.0 um (2.13 um as drawn); each number from its binding rule, refused if short of it | `ebbdelay/row.py`, report "Row template of ebbdelay_sg13g2_hv" |
| manifest | what a cell is: library cell or test fixture, LEF class, inputs, outputs, functions (parsed when the manifest is read, so a garbled one is refused there, naming file, line and key), why its devices are sized so (`sizing`, printed in the cell table), and whether a flow's resizer may insert it (`dont_use`, true for the delay, programmable-delay and Schmitt cells and every generated cell) | `ebbdelay/cells.py`; `ebbdelay/resolve.py` finds a cell by name |
| generator | a delay cell's manifest, stick model and schematic from (stages, length, Schmitt on or off, name), made in memory for the cell table's cells and for `python -m ebbdelay cell` (section 2) | `ebbdelay/delay.py`, `cells/generated.toml`, `ebbdelay/__main__.py` |
| sticks | the stick diagram of a cell, read strictly: each refusal names file, line and key | `ebbdelay/sticks.py`, `ebbdelay/tomlfile.py` |
| compiler | sticks to polygons with klayout.db: diffusion shared on equal nets and broken (Act.b) on unequal ones, contacts, gate pads, straps, pins on track crossings (two Via1 sites a pin), ties at a cell's ends, fills; a gate on VDD or VSS (a tied tuning gate) tied to its rail by a Metal1 riser through the band its column leaves empty; a second poly contact (`contact2`), and a gate column with no device as a poly jumper that carries a net from a low track to a high one under the straps between (a node whose N and P diffusion are one net is one Metal1 bar that no strap crosses, so `ebd_pdly2_1`'s code inverters put their two drains on either side of the gate and join them through a jumper); refuses Metal1 closer than M1.b (a notch within one net too) or smaller than M1.d, and a gate contact whose Cont comes within Cnt.e, or whose poly comes within Gat.d, of the Activ it has drawn | `ebbdelay/compile.py`; `ebbdelay/views/gds.py` writes the GDS and the compiler's report |
| schematic | each cell's hdl21 module on ihp-hdl21's `sg13_hv_nmos`/`sg13_hv_pmos`, written apart from the layout, netlisted to CDL | `cells/<cell>/schematic.py`, `ebbdelay/circuits/`; `ebbdelay/views/cdl.py` writes the CDL |
| views | LEF from the drawn polygons, with each signal pin's antenna data and its on-grid Via1 sites counted; behavioural Verilog from the manifest, with specify delays from the tt Liberty; the cell table and sign-off's cell list from the manifests | `ebbdelay/views/` |
| characterisation | NLDM Liberty at each corner of the specification from the extracted netlists (section 4) | `ebbdelay/char/`, `char/` |

## 2. Cells

A fixed cell is one folder holding three files: the manifest `cell.toml`, the stick diagram `sticks.toml`
and the schematic `schematic.py`. Library cells stand in `cells/<cell>/`; test fixtures (cells that exist
for a test or a planted fault, never shipped) in `tests/cases/<cell>/`. The Makefile, the schematic
netlister, the LEF and Verilog writers, the cell table and sign-off's cell list all find cells from the
manifests; none holds a list of its own. "Adding a cell to ebbdelay" walks through one.

Every cell's supplies are VDD and VSS. Its ports are, in order, the manifest's inputs, its outputs, VDD
and VSS: the order of the schematic's `.subckt`, of the LEF's pins and of the Verilog module. The
netlister refuses a schematic whose ports differ from the manifest's, and the compiler a stick file whose
cell name or ports differ.

**Generated cells.** A delay cell is made by the generator from four parameters: the number N of slow stages (1 to
8), the length L of each stage's N limiter (at least 0.5 um, on the 5 nm grid), Schmitt output on or off, and the
cell's name. In signal order it holds an input inverter (MIP/MIN, where N is odd), the N stages, then Wang's trigger
with its tuning gates tied (M1..M8 in the paper's numbers; on) or an inverter pair (MO1, MO2; off). A stage k is
current-starved: switches MSkN and MSkP (0.35/0.45 um, gate the stage's input) at the rails, and limiters with their
gates tied to the rails between the switches and the stage's output. The N limiter MLkN1, MLkN2, ... is L in equal
series pieces of at most 1.1 um, and the P limiter MLkP1 is one device of L / 4, from 0.5 to 3 um. No long gate sees a
fast edge, so no node of the stage is kicked past the rails ("Slow-stage study of the delay cells"). The trigger and
the pair do not invert, so the input inverter makes the inversions even and X = A for every N. The last stage's
output, the trigger's input, is the net `trig`, labelled on Metal1 in the top cell (the stick key `labels`), so that
its name survives extraction and a bench can drive it. In the row, the input inverter and the first stage share
their rails' diffusion. Each stage then places the switch column, the N limiter's columns (gate VDD, no P device,
uncontacted diffusion between the pieces) and the P limiter's column (gate VSS, no N device). The stage's output joins
the N limiter's far end and the P limiter's on track 4, and the P switch's drain reaches the P limiter over the N
limiters on track 8. The tied gates' contacts sit on track 9 (VDD) and track 3 (VSS), so their risers to the rails
pass no strap. Pins: A on track 3 and X on track 6, at the two neighbouring site crossings nearest the gate or node
with which the cell compiles. A cell wider than 64 sites is refused.

The library's generated cells are the rows of the cell table, `cells/generated.toml` (name, parameters and why).
They have no folder: `cells/<cell>` names one to every command. One module, `ebbdelay/resolve.py`, turns a cell's
name into its manifest, stick model and schematic, from the cell's folder or, for a row of the table, from the
generator, and lists every cell (`resolve.find`). The manifest reader, the compiler and the netlister know nothing of
the generator, so every view, the cell table, sign-off's cell list, the characteriser and the block treat a table
cell as any library cell. A row is checked as the
command checks its parameters, and may not take a fixed cell's, a fixture's or a kit cell's name.

`python -m ebbdelay cell --stages N --length L --schmitt on|off --name NAME` (or `make cell STAGES=N LENGTH=L
SCHMITT=on|off NAME=...`) makes a cell outside the table: its layout (and compiler report), CDL, LEF, the netlist
of `signoff extract` on `signoff/gen/ebbdelay.toml`, its own Liberty at tt and ss (the characteriser, library
name `NAME_tt_3p3V_25C`) and its Verilog, all under `build/gen/NAME/` and never in the library's build paths
(design review T4: a stray view there fails the library's `rebuilt`). The views are built in a folder of their own
beside it (`build/gen/.NAME.*`, passed to the extraction as the configuration's `views`), which replaces
`build/gen/NAME/` only when every view is written, so a failed run leaves nothing and an earlier whole build stands.
The name may not be a library, table, fixture or kit cell's (the kit's from the MACROs of its LEF files under
`libs.ref`). Parameters past a limit, and lengths that are not finite (`nan`, `inf`), are refused, naming the
parameter and the limit, before anything is written; the command then exits 2. `make cell` first builds the
library's layouts (`make layouts`), which judging the cell needs for abutment; it builds nothing else of the
library. The judgement, `signoff/gen/ebbdelay.toml`, reads the library's committed Liberty, LEF and CDL (`lib/`,
`lef/`, `cdl/`), which the library's own sign-off holds equal to the built ones (`rebuilt`), so the library is not
characterised a second time (design review V3).

Library cells are row cells: LEF CLASS CORE (the tap CORE WELLTAP, fills CORE SPACER), SITE
`ebd_hv_site`, tapless but for the tap. A test fixture is no row cell: LEF CLASS BLOCK with no site, its
wells tied by its own tie column, listed in sign-off as a cell of its own (`row = false`) so that it is
judged (DRC, LVS, LEF, logic) but never abutted, placed in a block, or characterised into the library.

## 3. Views

Every view is built under `build/`; a committed view is a copy that `make views-commit` refreshes, and
sign-off's `[[rebuilt]]` compares each committed copy with the one just built, so a stale commit fails.

| view | built | committed |
|---|---|---|
| layout | `build/gds/<cell>.gds` | never |
| schematic (CDL) | `build/cdl/<cell>.cdl` | `cdl/` |
| LEF, site LEF | `build/lef/` | `lef/` |
| extracted netlist (`signoff extract`) | `build/extracted/<cell>.spice` | never |
| Liberty, one per corner | `build/lib/ebbdelay_tt_3p3V_25C.lib`, `build/lib/ebbdelay_ss_3p0V_125C.lib` | `lib/` |
| Verilog | `build/verilog/<cell>.v` | `verilog/` |
| row template report | `build/docs/row-template.md` | `docs/` |
| cell table | `build/docs/cells.md` | `docs/` |
| sign-off's cell list | `build/config/ebbdelay.cells.toml` | `signoff/` |
| a fixture's views | `build/cases/<cell>/` | `tests/cases/<cell>/` |
| datasheet of a delay cell (PDF, Markdown) | `build/datasheets/<cell>.pdf`, `.md` | `docs/datasheets/<cell>.md` |

Each generated file's first line names its generator (the Liberty's header comment does; a datasheet's Markdown
names it below its title). A cell of the generator outside the cell table has all of these under
`build/gen/<cell>/` (section 2), its datasheet too.

**Datasheets.** `python -m ebbdelay.datasheet` (`make datasheets`) writes one page for each cell of bench `supply`'s
cases. It reads the cell's manifest, its extracted netlist, its Liberty at both corners (pin capacitance, leakage, and
delay and transition read at 0.2 ns and 10 fF on straight lines between grid points, `liberty.bilinear`), its LEF
(area) and the skew run's report (section 5), and runs the benches' own code (`supply`, `excursion`, `hyst`) at tt and
ss in a pool of workers, one ngspice thread each, under `build/datasheets/work/`. The kit's `sg13g2_dlygate4sd1_1`,
`sd2_1` and `sd3_1` are extracted from the kit's layout by `signoff extract signoff/kit/sg13g2_delays.toml` into
`build/kit/` and run through bench `supply`'s code with `cornerMOSlv.lib` at tt (1.2 V, 25 C) and ss (1.08 V, 125
C); the page sets the one nearest in delay at tt beside the cell. Each table names the run that made its figures by
command and the sha256 of the netlist and the characterisation settings (`char/ebbdelay.char.toml`, whose step rule
the bench follows); the Markdown names no commit, so that the committed twin equals its rebuild on any later commit
and in a copy without `.git` (design review W4), and the PDF adds the commit where there is one. The page refuses a
cell whose extracted netlist, Liberty or LEF is missing, a Liberty without the cell, and a skew report that read
another netlist than the one at hand (`make skew` then writes it again). The PDF is one page: its body text shrinks
until it fits above the plot, and the writer counts the pages it wrote. `python -m ebbdelay cell` writes the
generated cell's page into its views' folder before that folder is renamed, so a page that fails leaves no cell.

**Verilog.** Each path delay of the specify block is the tt Liberty's cell_rise and cell_fall at the input slew
`specify_slew_ns` and the load of index_2 nearest `specify_load_ff` (by ratio), both in `char/ebbdelay.char.toml`; a
comment names the entry. A conditional arc is one state-dependent path for each side state, such as
`if (D0 == 1'b0 && D1 == 1'b0) (A => X) = (...)`, and `ifnone` from the group without `when`. A constant output is
`1'b1` or `1'b0`. A cell with an output, arc or side state that the Liberty lacks is refused.

## 4. Characterisation

`make libs` extracts each cell with `signoff extract` (Magic, matched with the committed CDL: the netlist that
sign-off's `arcs` re-simulates), characterises it with `python -m ebbdelay.char --cells CELL --fragments
build/lib/cells`, which writes one Liberty fragment a cell and corner, and assembles the library's Liberty, one file
a corner, with `python -m ebbdelay.char.assemble`. The corners are the specification's (`signoff/ebbdelay.limits.toml`):
tt, 3.3 V, 25 C, and ss, 3.0 V, 125 C, each on the kit's `cornerMOShv.lib` section `mos_tt` or `mos_ss`. Everything
else is in `char/ebbdelay.char.toml`; the Liberty header is `char/header.lib`, and it states the index, the step
and window rules, the thresholds and the driver.

| part | what | code |
|---|---|---|
| settings | the index (7 input slews, 0.04 to 3.2 ns), the load ladder, the step and window rules, 50 % delay and 20-80 % slew thresholds, the straight-ramp driver; each refused naming its key if garbled or past its limit | `ebbdelay/char/settings.py` |
| arcs | each output's arcs from the manifest's function, their sense and sensitising side states (non-unate arcs are refused); the picks: each output's one load index, the default group's tables, each point's window and step, the planned count | `ebbdelay/char/arcs.py` |
| decks | one deck a grid point: the input's rising edge, then its falling edge in a run of its own from its operating point; each prints the delay, transition, settling, VDD charge and input charge of its edge and the output at its end. One DC deck solves every input state for leakage | `ebbdelay/char/deck.py` |
| runs | a pool of `-j` workers (Make passes `nproc`), each in its own folder `build/char/<cell>/w<k>/`, one ngspice thread a run (`set num_threads=1`, `set rndseed=1`), HOME set to the folder so that no user's `.spiceinit` is read | `ebbdelay/char/run.py` |
| Liberty | the writer, the fragments and their assembly, a reader of Liberty groups (for the Verilog specify and the tests) | `ebbdelay/char/liberty.py`, `ebbdelay/char/assemble.py` |

A cell is characterised in four rounds of runs, each over the pool.

1. Scouts: for each arc and side state, the largest load (100 fF) at the fastest and slowest slew, with a 40 ns
   window at the ceiling step, and the DC leakage of every input state.
2. The ladder's first load (0.5 fF) at the fastest slew, and a run of its own for each input that switches no output
   (a code pin such as `ebd_pdly2_1`'s D0: a 0.04 ns ramp up and down, the other inputs at 0 V, its charge over VDD
   is its capacitance).
3. The rest of the ladder (1 to 20 fF), only for a side state whose output edges at the first load are shorter than
   40 ps: their edges and settling give the grid's small loads their steps and windows.
4. The grid: every side state of every arc, 7 slews x 7 loads.

Each output has one index, shared by all its arcs' side states (design review T2): from the ladder's first load to
100 fF in equal ratios. The first load, 0.5 fF, lies below every input of the library (the least is `ebd_dly1_1`'s
A, 2.58 fF at ss), so a timer reads an output that drives one input inside its table, where the delay is not a
straight line in load (design review I1).

Each edge runs from the DC operating point of the state before it, so no edge depends on how far the one before it
had settled. Its window after the ramp is 2.5 times the output's settling (from the ramp's end until it is within 2 %
of its rail), read at that load from the ladder and the fast scout by straight lines, or the slow scout's if later,
and at least 1 ns. ngspice's largest step is 0.1 of the shorter of the input's slew and the output's transition at
the fastest slew and that load, held within 1 and 50 ps. The floor lets the fastest edge, `ebd_inv_1`'s fall of
about 15 ps at 0.5 fF and a 0.04 ns input, take a tenth of its own length. Both rules are stated in the Liberty
header and refused past their limits: a fraction above 0.25 (fewer than four steps across the edge), a floor below
0.1 ps, and a ceiling below the floor or above 100 ps, the largest step measured against the 5 ps rule. ngspice 45 stops now and
then with "Timestep too small" at a run's stop time itself; such a deck is run again with its largest step 2 % smaller,
three tries at most, and any other failure stops characterisation.

An arc with one side state is one timing group; an arc with more has one group a side state, with `when` and
`sdf_cond`, and a default group whose delays, transitions and energies are each the greatest over the side states,
point by point, so the default is the slowest wherever on the grid a side state is slowest. Energy of an output edge
is the VDD source's energy over its run, less leakage and, on a rising output, VDD times the load's charge at the
run's end; pin capacitance is the input's charge over VDD, the mean over the arc's grid; leakage is each input
state's DC power from every source. A cell with no input (`ebd_tie_1`) has no off device across its supply, and its DC
current sits at ngspice's floor, a few aA either way: within 1 fA it is written as no leakage; the least leakage of a
cell with an input is 0.17 pA (`ebd_inv_1` at tt). A negative power past that, or any power not above zero in a cell
with an input, is refused.

An output's `max_capacitance` is the greatest load at which each of its transitions stays within the last input slew
(3.2 ns), at every input slew and at both corners, so that a timer which reads the output's transition into the
next cell never reads past that cell's index_1. It is read from the tables on straight lines between the index
points, as a timer reads them, rounded down to 0.1 fF, and is one value for both corners (the least of theirs). An
output whose transition is past the bound already at its least load stops characterisation, naming cell, output,
edge and slew.

A run that exits non-zero, prints an ngspice error or a failed measure, or leaves an output more than 2 % of VDD
from its rail at its end stops characterisation, naming the cell, corner and point and the run's log; a missing
extracted netlist, or one whose `.subckt` ports differ from the manifest's, stops it too. Nothing is written until
the cell is whole. The assembler refuses a missing fragment, a fragment of no library cell, and a fragment whose
first line names another cell or corner or whose text is not that one cell's group, naming the fragment.

**Make.** Layout, extraction and each cell's fragments are targets of their own, and the compiler, the extraction
rule and every writer leave a file alone where its content is unchanged. Such a file keeps its old time, so its own
rule runs again at the next make (a second or two a cell) until its content changes, but nothing after it does. An
edit of one cell's sticks therefore
characterises that cell alone (`tests/test_make.py`, which reads the characteriser's planned count: at most 128
transients for `ebd_inv_1`), where it used to characterise the library (design review V4). `make relib CELL=...`
characterises one cell again and assembles the library around the other fragments as built; sign-off's fault
`ramp_full_swing` builds so, on `ebd_inv_1`.

**Cost.** The characteriser prints its planned count, at most 1412 transients for the landed library, and the
Liberty header states it; `tests/test_char.py` counts it by hand. Run times are in "CI times of ebbdelay".

**Accuracy.** The tables of these rules were compared with the tables of the fixed 5 ps step and the longer window
that the library's Liberty held before (the rebuilt netlists are the same), at each table's four grid corners and
at the specify point (0.2 ns and the load nearest 10 fF), at tt and ss, by `python -m ebbdelay.char.compare`, which
wrote the table below. The 5 ps tables are kept in `tests/cases/char/fixed_step/`, and
`tests/test_char_compare.py` holds the committed Liberty to them at the same points.

<!-- begin: table written by python -m ebbdelay.char.compare -->

Each table of each timing and internal_power group, at its four grid corners and the specify point, against the same tables made with a fixed 5 ps step and the earlier windows (tests/cases/char/fixed_step). Bounds: delay and transition within 1 % or 2 ps, energy within 2 %.

| corner | cell | points | worst delay or transition | worst energy | outside the bounds |
|---|---|---|---|---|---|
| tt | ebd_buf_1 | 30 | +1.12 ps (+0.24 %), A-X fall_transition at 3.2 ns, 100 fF | -0.26 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |
| tt | ebd_dly1_1 | 30 | +2.13 ps (+0.16 %), A-X cell_rise at 3.2 ns, 100 fF | +0.67 %, A-X rise_power at 3.2 ns, 100 fF | 0 |
| tt | ebd_dly2_1 | 30 | +0.84 ps (+0.50 %), A-X fall_transition at 0.2 ns, 7.07 fF | +0.26 %, A-X rise_power at 0.2 ns, 7.07 fF | 0 |
| tt | ebd_dly3_1 | 30 | +1.08 ps (+0.57 %), A-X fall_transition at 0.2 ns, 7.07 fF | -0.05 %, A-X rise_power at 0.2 ns, 7.07 fF | 0 |
| tt | ebd_hold_1 | 30 | +0.23 ps (+0.22 %), A-X fall_transition at 0.2 ns, 7.07 fF | -0.73 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |
| tt | ebd_inv_1 | 30 | -0.55 ps (-3.51 %), A-Y fall_transition at 0.04 ns, 0.5 fF | -1.47 %, A-Y fall_power at 0.04 ns, 100 fF | 0 |
| tt | ebd_pdly2_1 | 150 | -2.34 ps (-1.44 %), A-X when !D0&!D1 fall_transition at 0.04 ns, 0.5 fF | -0.54 %, A-X when !D0&!D1 fall_power at 0.04 ns, 0.5 fF | 1 |
| tt | ebd_stbuf_1 | 30 | +1.27 ps (+0.17 %), A-X fall_transition at 3.2 ns, 100 fF | -0.09 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |
| ss | ebd_buf_1 | 30 | +0.94 ps (+0.14 %), A-X fall_transition at 3.2 ns, 100 fF | +0.12 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |
| ss | ebd_dly1_1 | 30 | +0.46 ps (+0.30 %), A-X fall_transition at 0.2 ns, 7.07 fF | +0.25 %, A-X fall_power at 3.2 ns, 100 fF | 0 |
| ss | ebd_dly2_1 | 30 | +0.69 ps (+0.50 %), A-X fall_transition at 3.2 ns, 0.5 fF | +0.08 %, A-X rise_power at 0.2 ns, 7.07 fF | 0 |
| ss | ebd_dly3_1 | 30 | +0.84 ps (+0.30 %), A-X fall_transition at 0.2 ns, 7.07 fF | -0.03 %, A-X fall_power at 0.2 ns, 7.07 fF | 0 |
| ss | ebd_hold_1 | 30 | +0.42 ps (+0.24 %), A-X rise_transition at 0.2 ns, 7.07 fF | +0.20 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |
| ss | ebd_inv_1 | 30 | -0.42 ps (-2.38 %), A-Y fall_transition at 0.04 ns, 0.5 fF | -1.82 %, A-Y fall_power at 0.04 ns, 0.5 fF | 0 |
| ss | ebd_pdly2_1 | 150 | -5.27 ps (-2.11 %), A-X when !D0&!D1 fall_transition at 0.04 ns, 0.5 fF | -0.58 %, A-X when !D0&!D1 fall_power at 0.04 ns, 0.5 fF | 5 |
| ss | ebd_stbuf_1 | 30 | +0.49 ps (+0.25 %), A-X rise_transition at 0.2 ns, 7.07 fF | -0.03 %, A-X rise_power at 0.04 ns, 0.5 fF | 0 |

Outside the bounds: tt ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 0.04 ns, 0.5 fF (-2.34 ps, -1.44 %), ss ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 0.04 ns, 0.5 fF (-5.27 ps, -2.11 %), ss ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 0.04 ns, 100 fF (-12.83 ps, -1.21 %), ss ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 3.2 ns, 0.5 fF (-4.05 ps, -1.63 %), ss ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 3.2 ns, 100 fF (-12.29 ps, -1.16 %), ss ebd_pdly2_1 A-X when !D0&!D1 fall_transition at 0.2 ns, 7.07 fF (-3.32 ps, -1.10 %).

<!-- end: table written by python -m ebbdelay.char.compare -->

The six points outside the bounds are `ebd_pdly2_1` code 00's falling X, and their cause is the edge's start, not
the step. The earlier deck ran the falling edge after the rising one in the same transient; with code 00 some inner
node of the switched-off units is still short of its DC value when the falling edge starts. At tt, 0.04 ns and
0.5 fF, with a 5 ps step throughout, the earlier deck gave a fall transition of 162.67 ps after a 13 ns first half
and 162.67 ps after a 40 ns one, and the new deck 160.39 ps from the operating point (runs of the two decks by hand
on the extracted cell, not committed). They are listed in `signoff/pending` as `todo:miss:char_step_*`.

The Verilog models' specify delays come from the tt Liberty: `cell_rise` and `cell_fall` at input slew
0.2 ns and the index_2 load nearest 10 fF; each path's comment names the entry. Tap and fills are in the
Liberty as area only (`dont_use`, `dont_touch`; fills `is_filler_cell`), as the kit lists its fills.

## 5. Sign-off

`signoff run signoff/ebbdelay.toml` judges the built views: DRC, abutment, LVS, extraction, LEF,
originality, logic, Liberty and its arcs (re-simulated), the routed block, the specification's rows and
the planted faults. The configuration includes the
locked specification (`signoff/ebbdelay.limits.toml`) and the generated cell list; `signoff/pending`
lists every item not met yet. A fault is a patch in `tests/faults/` that sign-off applies to a copy of the
project, rebuilds with `make`, and expects a named check to fail.

The specification's rows that read a bench name it in `[[bench]]`. Bench `hyst` (`benches/hyst.py`, rows
`stbuf_hysteresis`, `stbuf_upper`, `stbuf_lower`, `stbuf_margin`) is a script that sign-off runs on the
extracted `ebd_stbuf_1` at each corner and each point of a row's `at`: it writes its own deck (A swept from 0 to
VDD and back in 1 mV steps, each sweep from its own operating point), reads where X crosses VDD/2 in each
sweep, and refuses a sweep that never switches back (a latch), switches more than once, starts on the wrong
rail or does not span the swing. Sign-off takes its figures as printed, so `tests/test_hyst.py` holds its
figure code to hand-made sweeps and compares its DC sweeps with a slow triangle transient written apart from
it (`tests/cases/hyst/triangle.sp`), within 10 mV. With `--cell CELL --node trig` the same script sweeps a
generated cell's trigger input node instead of pin A (a source on `xdut.trig`, every input held at 0 V), after
refusing a netlist whose `.subckt` has no node of that name (ngspice makes a new node for a source on an
unknown name without an error): benches `dly2_trigger` and `dly3_trigger`, held by the project's own rows
`dly2_trigger_margin` and `dly3_trigger_margin` at `stbuf_margin`'s limit and `at` (design review T3). The skew run
reads each table cell's limit from the row named after it (`dly3_trigger_margin` for `ebd_dly3_1`). `ebd_dly1_1` ends
in an inverter pair and has no trigger row.

Bench `delays` (`benches/delays.py`, rows `hold_delay`, `dly1_delay`, `dly2_delay`, `dly3_delay`, `dly_ordering`)
runs one transient a cell on its extracted netlist: A a straight ramp of 0.2 ns (20-80 %), 10 fF on X, a 20 ns half
period for each edge, a 5 ps maximum step; each edge's delay from A's to X's VDD/2 crossing, the slower edge in
ns. It prints `dly1_ns`, `dly2_ns` and `dly3_ns`, and `ratio_min`, the least of dly2/dly1 and dly3/dly2; a run whose
output never crosses, crosses twice or does not settle within 2 % of its rail is refused, and so is a netlist without
one of the cells. Its second checks (`tests/test_delays.py`): `ebd_dly3_1`'s delays from the committed tt Liberty
within 1 % and `ebd_dly2_1`'s within 5 %, `ratio_min` by hand from the Liberty's three delays, and a hand estimate of
each stage of `ebd_dly2_1` by C dV / I, within a factor of 1.5 (written out in the test; the falling edge's is a listed
miss).

Bench `excursion` (`benches/excursion.py`, the project's row `node_excursion`) runs the same transient on each
extracted delay cell (the three fixed delays, `ebd_stbuf_1`, and `ebd_pdly2_1` at each code, its code pins held at a rail), with
every net of the cell's `.subckt` written out. Its figure `excursion_v` is the greatest of max(v) - VDD and -min(v)
over every node, both edges and every case, held to 0.4 V. It also prints each case's own excursion and the charge
that the VDD source delivers over each edge's half period, which no row holds yet. It refuses a netlist without the
cell or without an inner net, an element line whose nets it cannot tell, a wave short of 40 ns or with a line of the
wrong count. `spicebench.ngspice` fails a run on ngspice's Error lines on stderr too (an unknown vector of `wrdata` is
reported there alone, with exit 0). Its second checks (`tests/test_excursion.py`): the worst node of the extracted
`ebd_dly2_1` against a `.meas` deck, within 20 mV, and the charge of a two-inverter chain at 10 and 30 fF, whose
difference on X's rise must be 20 fF x 3.3 V within 3 % and on its fall nothing.

Bench `pdly` (`benches/pdly.py`, rows `pdly_monotonic` and `pdly_margin`) runs the same transient on the extracted
`ebd_pdly2_1` for each code at two loads, the least and the greatest point of the index_2 that every timing group of
X shares in the corner's committed Liberty. Its figure `step_min_frac` is the least (d[k+1] - d[k]) / d[k+1] over
the three code steps, both edges and both loads. With code 11 it sweeps `xdut.trig` as `hyst` does and prints
`vlh_frac`, `vhl_frac` and `margin_frac`. A sweep that never switches back is a latch: the bench prints no window, so
`pdly_margin` fails for lack of its figure, and still prints the step. It refuses, before any run, a netlist whose
`.subckt` has other ports or no node `trig`, and a corner without exactly one Liberty whose X shares one index_2.

The benches, the paths of the views and the project's own rows are `signoff/ebbdelay.benches.toml`, which the
library's configuration and the generated cell's (`signoff/gen/ebbdelay.toml`) both include. The latter is the
library (its cells, committed Liberty and benches, and its built layouts) plus one cell of the generator, its own
Liberty beside the library's at each corner, and three benches on it: `gen_delay` (its delay, a stretch row:
printed, gating nothing), `gen_trigger` (its trigger's margin at `trig`, at `stbuf_margin`'s limit) and
`gen_excursion` (`excursion --cell`, held to `node_excursion`'s 0.4 V). The bench `supply` is not in the shared file:
the library's configuration runs it on the library's delay cells, and the generated cell's runs `supply --cell` on
that cell alone, so that the specification's `supply_peak` and `supply_peak_spread` hold it as they hold the
library's cells and its 30 mismatch samples never take the library's cells again (design review W2). Its file name
makes it a variant of `ebbdelay`, so the library's open rows hold there too.

Bench `supply` (`benches/supply.py`, rows `supply_peak` and `supply_peak_spread`) runs the `delays` transient on each
extracted delay cell and code (bench `excursion`'s cases) with 0 V sense sources `vsvdd` and `vsvss` between the
rails and the cell's own VDD and VSS pins; the load and A's source return to the rails outside both, and the load has
a sense source of its own, `vsload`, so its current is ngspice's own C dV/dt (design review W1). The largest step
follows the edge by the characteriser's rule (`arcs.step` on `char/ebbdelay.char.toml`): 0.1 of the shortest of the
input slew and X's rise and fall transitions at 0.2 ns and 10 fF in every A -> X table of the cell's Liberty of the
corner (the committed `lib/`, or with `--lib DIR` a generated cell's own), held within 5 and 50 ps, so each case is one
run. A corner with no Liberty, or with more than one file that holds the cell, is refused before any run. For each A
edge, over its half period, it reads each rail's peak and its time after A's mid-swing, the internal current (I(VDD)
less I(load) where X rises, I(VSS) plus I(load) where it falls) and its peak, and the charge from VDD, total and
internal. It prints `ipeak_ua` (the greatest peak over cases, edges and rails), `ipeak_int_ua`, `q_fc`, and each
case's step and figures under names that say the case, A's edge and the rail (`dly2_fall_vss_ua`). The output is the
port X, or Y on an inverter; other inputs are held at 0 V or at VDD as the case says. It refuses, before any run, a
netlist without the cell or with other ports, and fails a case, naming it, on an ngspice error, a wave of the wrong
count or short of 40 ns, an X that does not move from rail to rail, or an A that crosses mid-swing more than once.

The skew run (`benches/skew.py`, `make skew`) takes `hyst`'s DC sweeps to the extracted netlists at the kit's
`mos_sf` and `mos_fs`, 3.0, 3.3 and 3.6 V, -40, 25 and 125 C: `ebd_stbuf_1` at pin A, each Schmitt-on cell of the
cell table at `trig`, and each code of `ebd_pdly2_1` at `trig` (held to `pdly_margin`'s limit, which sign-off reads on
code 11). A point below its row's limit is a miss, printed and written to `docs/skew-margins.md` (exit 0, to be listed
in `signoff/pending`); a sweep that never switches back is latched, a miss with no margin. A latched or failed point
makes the run exit 1 once every point has run; a missing netlist, a netlist without the swept node, an unknown cell in
`--cells` or an unreadable limit row stops it before any run. The points run on `-j` worker processes, each with its
own ngspice start-up file, each point in a folder of its own under `build/skew/`.

**The routed block.** `python -m ebbdelay.block.netlist` writes `ebd_block`, 480 stages through the library's CORE
cells that have an input and an output (the chain cells, in name order, a tap port after every 24 stages), so a new
manifest joins the chain with no edit. A chain cell's first input takes the chain's net and its first output drives
the next stage. Each other input of that output's function is tied, to a constant of a tie cell that lets the first
input through, or driven from the chain's net where that lets it through. Each input of no function (a code pin such
as D0) is driven from a block port of its name, but in the first instance of its cell, which takes its code from ties
(1, 0, 1, ... in pin order: `ebd_pdly2_1` s007 runs at code 01). A tie cell is placed in each group that uses one. A
pin that none of these can drive is refused, naming the cell and the pin, because LVS passes a pin left open in both
netlists. `python -m ebbdelay.block.settings` writes the flow settings; `library.tcl` lists the cells whose manifest
says `dont_use = true` (the delay, programmable-delay and Schmitt cells; every generated cell) as `ebd_dont_use`.

**Hold repair.** `block/hold.tcl` runs OpenROAD on `tests/cases/hold/`: two paths of two `ebd_inv_1` from input ports
to output ports, an SDC whose `set_output_delay -min` of -1.5 and -0.8 ns makes hold violations of about 1.36 and 0.66
ns, the committed tt Liberty and LEF, the block's `library.tcl` (with `set_dont_use $ebd_dont_use`) and `tracks.tcl`,
a placed core (`global_placement`, `detailed_placement`, wire RC of Metal2 from the technology LEF), then
`repair_timing -hold`. It writes each output's hold slack before and after, and the database of the placed core and
of the repaired one. `ebbdelay.block.hold` reads both databases through OpenROAD's Python (`block/instances.py`), walks
back from each output port to an input port, and fails on any inserted master other than `ebd_hold_1`, on an instance removed, on no insertion, on a negative
slack, and on a slack of one `ebd_hold_1` self-delay or more (over-fixed). OpenROAD ranks buffers by the lesser of
the rise and fall delays driving their own input capacitance, over area, and takes a smaller buffer within 5 % of the
best; `tests/test_hold.py` computes that figure from the Liberty tables at every input slew of both corners.

## 6. Errors

A missing `PDK_ROOT`, kit file, manifest, stick file or schematic, a garbled input, or a cell that breaks
a rule stops the step with one line that names the file (and the line and key, for the project's TOML
files); nothing is written for a refused cell. Outputs are written whole: to a temporary name beside the
target, then renamed. Every limit is a count, never a time.

The project's TOML files take top-level keys, `[table]` and `[[array]]` headers and one key a line (a list or a
multi-line string may run on over lines), because tomllib gives values without their lines. An inline table, an
array of tables written inline, a single-bracket table where `[[...]]` belongs, an unknown or missing key, a wrong
type and a number that is not finite (`nan`, `inf`) are refused as "FILE:LINE: CONTEXT: key 'K' ...".
