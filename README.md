# ebbdelay

Thick-oxide (3.3 V) delay, hold-fix and programmable-delay cells for IHP SG13G2
(`ebbdelay_sg13g2_hv`), and the Python 3.11 generator that makes them: `sg13_hv_nmos` and
`sg13_hv_pmos` devices, drawn from stick diagrams by the project's own compiler on a 12-track
(5.04 um) row of 0.48 um sites. How the code is built is in "The design of ebbdelay"; how to add a cell
in "Adding a cell to ebbdelay" (both under `docs/`); the findings of the plan's design reviews, with what shows each
fix, in "Design review: the project's table" (under `doc/`).

## Set-up

```
make cell     # the main job: a delay cell and its datasheet, under build/gen/ebd_mydly_1/ (the default below)
make          # every view of every cell, built under build/ (layouts, schematics, LEF, Liberty, Verilog, datasheets, cell table, row template)
make libs     # characterisation alone: signoff extract, then ngspice at tt and ss, one fragment a cell, into build/lib/
make relib CELL=ebd_inv_1   # one cell characterised again, the library assembled around the other cells' fragments
make datasheets             # the delay cells' one-page datasheets, build/datasheets/CELL.pdf and .md (below)
make block    # the routed block under build/block/ (OpenROAD, then KLayout merges its GDS)
make cell STAGES=N LENGTH=L SCHMITT=on|off NAME=...   # a delay cell of your own, under build/gen/NAME/ (below)
make check    # the unit tests, then sign-off: signoff run signoff/ebbdelay.toml -j $(nproc)
```

`make` creates `.venv` (Python 3.11, third-party packages only, pinned in `requirements.txt`) on first
use; the project itself is never installed: Make runs `python -m ebbdelay...` from this folder with
`PYTHONPATH=.`. Every view is a file target, so a second `make` with nothing changed does nothing.
`make views-commit` refreshes the committed views (`cdl/`, `lef/`, `lib/`, `verilog/`, `docs/cells.md`,
`docs/row-template.md`, `docs/datasheets/`, `signoff/ebbdelay.cells.toml`, and each test fixture's in its own folder)
from `build/`. `.ci/run` installs everything it uses and runs `make check`.

The machine needs the kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout, Magic, Netgen, ngspice, OpenROAD and OpenSTA (`sta`), and the
sign-off command **`signoff`**, a tool this project needs and does not ship. Sign-off is its last line:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints; no release is cut while that list holds a row.

- **PDK.** The Makefile and `.ci/run` set `PDK=ihp-sg13g2`: this machine's default `PDK` names another
  kit, and the kit's ngspice start-up file (`libs.tech/ngspice/.spiceinit`) loads the OSDI models
  (`psp103.osdi`) and the model folder from `$PDK_ROOT/$PDK/`, so ngspice then fails to load the
  `sg13_hv` models.
- **The lock.** Sign-off's check `lock` compares `signoff/ebbdelay.limits.toml` and `signoff/pending`
  with the locked specification in `../shared/lock/` beside the project. In a clone with no such folder
  beside it, `make check` still runs every other check, and `lock` is N/A with the note "there is no
  ../shared/lock, so nothing was compared": nothing was compared, so such a run shows nothing about the
  lock.

## Layout

| path | what |
|---|---|
| `cells/<cell>/` | a library cell: `cell.toml` (the manifest), `sticks.toml` (the stick diagram), `schematic.py` |
| `cells/generated.toml` | the cell table: the library's generated cells (the fixed delays `ebd_dly1_1`, `ebd_dly2_1` and `ebd_dly3_1`) and their parameters |
| `ebbdelay/delay.py`, `ebbdelay/__main__.py` | the delay-cell generator, and its command `python -m ebbdelay cell` |
| `ebbdelay/rules.py`, `ebbdelay/layers.py`, `ebbdelay/techlef.py`, `ebbdelay/kit.py` | the kit's rule table, layer numbers and technology LEF, read at run time |
| `ebbdelay/row.py` | the row template, each number with its binding rule |
| `ebbdelay/cells.py`, `ebbdelay/tomlfile.py` | the manifests, and the strict reader of the project's TOML files |
| `ebbdelay/resolve.py` | a cell's name to its manifest, stick model and schematic, from its folder or the cell table |
| `ebbdelay/sticks.py`, `ebbdelay/compile.py` | stick diagrams and their compiler (klayout.db) |
| `ebbdelay/circuits/` | the devices the schematics share (hdl21 + ihp-hdl21) and the CDL netlister |
| `ebbdelay/views/` | GDS (`gds.py`), CDL (`cdl.py`), LEF and Verilog writers; the pin-access survey (`access.py`); the cell table and sign-off's cell list (`catalog.py`) |
| `ebbdelay/char/`, `char/` | the characteriser (ngspice on the extracted netlists), its settings `char/ebbdelay.char.toml` and Liberty header `char/header.lib` |
| `ebbdelay/block/` | the routed block's netlist, flow settings, GDS merge and report |
| `block/` | `ebd_block.v` (generated), `flow.tcl` (the OpenROAD flow), `settings/*.tcl` (generated flow settings), `hold.tcl` (hold repair on a small block) and `instances.py` (lists a database's instances, run by OpenROAD's Python) |
| `cdl/ lef/ lib/ verilog/` | committed views of the library cells, each generated (its header names the generator); `lib/` holds one Liberty a corner |
| `benches/` | the benches that sign-off runs: `hyst.py` (the Schmitt buffer's window; with `--node trig`, a generated cell's trigger), `delays.py` (the fixed delays), `pdly.py` (the programmable delay's steps and margin), `excursion.py` (every node within the rails) and `supply.py` (each rail's peak current and the charge per edge); `spicebench.py`, what they share (the cell's `.subckt`, the ngspice run, sign-off's environment); `skew.py`, the margins at sf and fs |
| `ebbdelay/datasheet/` | the datasheets (`python -m ebbdelay.datasheet`): the benches' code run on the extracted cells and the kit's gates, the page as Markdown and PDF |
| `signoff/` | `ebbdelay.toml` (configuration), `ebbdelay.benches.toml` (views' paths, benches, the project's own rows), `ebbdelay.cells.toml` (generated cell list), `ebbdelay.limits.toml` (locked specification), `pending`; `gen/ebbdelay.toml` judges a cell that `make cell` made; `kit/sg13g2_delays.toml` names the kit's 1.2 V delay gates for `signoff extract` alone |
| `docs/` | the design, adding a cell, the cell table and the row template (both generated), the routed block's report (generated), CI times; `docs/datasheets/` the delay cells' datasheets (generated, the Markdown twins of the PDF pages); `docs/studies/` the sizing studies of `ebd_stbuf_1`, `ebd_dly2_1`, `ebd_pdly2_1`, `ebd_hold_1` and the fixed delays, the slow-stage study of the delay cells and the second review's cases; `docs/skew-margins.md` (generated) the margins at sf and fs |
| `doc/design_review.rst` | the review table: each finding of the design reviews, its severity, its fix and the test or run that covers it |
| `tests/` | unit tests; `tests/cases/` own inputs, among them the test fixture `ebd_case_break_1` with its views; `tests/faults/` planted bugs for sign-off's faults check |

## Cells

The cell table, generated from the manifests with sizes from the LEF and devices from the schematics,
is "Cells of ebbdelay_sg13g2_hv". Built so far: `ebd_inv_1` (Y = !A), the buffer `ebd_buf_1` and the hold-fix
buffer `ebd_hold_1` (X = A), the tie `ebd_tie_1` (HI = 1, LO = 0), the Schmitt buffer `ebd_stbuf_1` (X = A), the fixed
delays `ebd_dly1_1`, `ebd_dly2_1` and `ebd_dly3_1` (X = A, from the generator), the two-bit programmable delay
`ebd_pdly2_1` (X = A, code D1D0), the tap `ebd_tap_1` and the fills `ebd_fill_1` and `ebd_fill_2`; every other cell of
the brief is a `todo:cell:` row of `signoff/pending`.
Each signal pin offers two on-grid Via1 sites and carries antenna data (`ANTENNAMODEL OXIDE1`) in its LEF.

Area beside the kit: `ebd_inv_1` is 7.26 um2 (sign-off's `lvs` figure `ebd_inv_1.area_um2`), the kit's 1.2 V
`sg13g2_inv_1` 5.44 um2 (1.44 x 3.78 um, its LEF); the kit has no 3.3 V core inverter. Taps: at most 83 sites
(39.84 um) apart ("Row template of ebbdelay_sg13g2_hv").

**The Schmitt buffer `ebd_stbuf_1`** is Wang's tunable trigger ("Subthreshold Modeling of a Tunable CMOS Schmitt
Trigger", Fig. 1(a)) with its tuning gates tied, Vn = VDD and Vp = VSS, its devices named M1..M8 as in the paper;
the sizes and why are under "Sizing" in the cell table. Its window, from sign-off's bench `hyst` (DC sweeps of A
up and down on the extracted cell; `.ci/run` on a clean clone at f35d13b, 2026-12-21), as shares of VDD:

| corner | VT+ (row: at least 0.60) | VT- (row: at most 0.40) | hysteresis (row: at least 0.20) | least margin over 3.0-3.6 V, -40-125 C (row: at least 0.20) |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.666 (2.198 V) | 0.319 (1.053 V) | 0.347 | 0.293 (3.0 V, -40 C) |
| ss, 3.0 V, 125 C | 0.664 (1.992 V) | 0.332 (0.997 V) | 0.332 | 0.284 (3.0 V, -40 C) |

With M7's feedback node cut (sign-off's fault `cut_m7_feedback`), VT- rises to 0.455 VDD at tt and 0.467 at ss,
and `stbuf_lower` fails, as the plan's review foresaw (same run). The bench's DC sweeps agree with a slow triangle
transient written apart from it to 0.2 mV at tt (`tests/test_hyst.py`, on the committed schematic: VT+ 2.1985
against 2.1983 V, VT- 1.0526 against 1.0528 V). Area 29.03 um2 (5.76 x 5.04 um, 12 sites; `ebd_stbuf_1.area_um2`);
the kit's `sg13g2_stdcell` has no Schmitt cell (its LEF lists none), and its 1.2 V `sg13g2_buf_1`, with no
hysteresis, is 7.26 um2 (1.92 x 3.78 um).

**The fixed delays** are the generator's cells, one row each of the cell table (parameters, sizes and why under
"Sizing" in "Cells of ebbdelay_sg13g2_hv"). Each has an input inverter and one current-starved stage: switches
(0.35/0.45 um) at the rails, then an N limiter in series pieces and a P limiter, their gates tied to the rails, between
the switches and `trig` ("Slow-stage study of the delay cells"). `ebd_dly2_1` and `ebd_dly3_1` end in Wang's trigger
scaled down for current ("Sizing study of ebd_dly2_1"). `ebd_dly1_1` ends in an inverter pair, because the fastest
Schmitt-on cell the generator makes is 1.247 ns at ss, past `dly1_delay`'s 1.0 ns ("Sizing study of the fixed
delays"). The trigger acts at `trig`, not at A: on a slow input that carries noise, a fixed delay or a generated cell
switches more than once per input edge; put `ebd_stbuf_1` ahead of it on such a line. The delays are sign-off's
bench `delays` on the extracted cells (50 % to 50 %, slower edge, 0.2 ns input, 10 fF), and `ratio_min`, the least of dly2/dly1 and dly3/dly2, is 1.968 at tt and 1.963 at ss (`dly_ordering`: at
least 1.5). The kit's 1.2 V delay gates are read the same way from their typical Liberty. The charge from VDD per A
edge is bench `excursion`'s (the kit's gates: bench `supply`'s code in the datasheets), and the margin is the
trigger's least at `trig` over 3.0-3.6 V and -40-125 C at tt and ss (`dly2_trigger_margin`, `dly3_trigger_margin`:
at least 0.20).

| cell | stages, length, output | delay tt / ss (ns) | row | sites, area (um2) | tt delay / area (ps/um2) | charge, A rise / fall, tt (fC) | trigger margin |
|---|---|---|---|---|---|---|---|
| `ebd_dly1_1` | 1, 0.5 um, inverter pair | 0.589 / 0.947 | `dly1_delay`: 0.5-1.0 ns | 14, 33.87 | 17.4 | 58.3 / 31.8 | none |
| `ebd_dly2_1` | 1, 3.21 um, trigger | 1.158 / 1.860 | `dly2_delay`: 1.0-2.0 ns | 25, 60.48 | 19.2 | 88.6 / 96.4 | 0.263 |
| `ebd_dly3_1` | 1, 7.0 um, trigger | 2.361 / 3.764 | `dly3_delay`: 2.0-4.0 ns | 37, 89.51 | 26.4 | 122.5 / 149.8 | 0.263 |
| `sg13g2_dlygate4sd1_1` | the kit's, 1.2 V | 0.231 | | 14.52 | 15.9 | 21.3 / 11.7 | |
| `sg13g2_dlygate4sd2_1` | the kit's, 1.2 V | 0.295 | | 14.52 | 20.3 | 23.2 / 13.6 | |
| `sg13g2_dlygate4sd3_1` | the kit's, 1.2 V | 0.480 | | 16.33 | 29.4 | 28.4 / 19.0 | |

The ladder's figures are from `signoff run signoff/ebbdelay.toml` in `.ci/run` on a clean clone of 539be8e
(2026-12-21; `spec`, the benches `delays`, `excursion`, `dly2_trigger` and `dly3_trigger`) and the kit's rows from
"Sizing study of the fixed delays" and the datasheets. Every fixed delay is below the kit's `sg13g2_dlygate4sd3_1` in delay per area, and each is
listed as a miss in `signoff/pending` (`todo:miss:dly1_delay_per_area`, `dly2_delay_per_area`,
`dly3_delay_per_area`). The study gives the limits with numbers. Because ss is about 1.6 times tt, a cell's tt delay
must stay below its row's maximum over 1.6 (0.62 ns for `ebd_dly1_1`, 2.51 ns for `ebd_dly3_1`), so a cell can't grow
to spread its fixed part. The input inverter and the output stage take 36 % of `ebd_dly3_1`'s width and 68 % of
`ebd_dly1_1`'s. Each added um of length costs 3.3 sites for 364 ps, 45.9 ps/um2, which bounds any longer cell of this
form below the 60 ps/um2 aimed at. The P limiter takes a gate column of its own; a split gate column in the stick
compiler would save an estimated 4 sites of `ebd_dly3_1` (29.6 ps/um2), which is not built. Every node of the three
cells stays within 0.113 V of the rails (below). At tt `ebd_dly1_1` draws less charge per edge than `ebd_dly2_1`,
because the inverter pair has no feedback fighting its input pair. `ebd_dly3_1`'s trigger and margin are
`ebd_dly2_1`'s. At ss the bench's 20 ns half period leaves `ebd_dly3_1`'s limiter nodes short of their DC values when
A falls, so its falling delay reads 3.764 ns, against 3.794 ns with 80 ns half periods (bench `delays`' code run by
hand at 539be8e) and 3.810 ns in the Liberty, whose edges start from the operating point. Every one of these meets
`dly3_delay`'s 4.0 ns.

## The buffer, the hold-fix buffer and the tie

**`ebd_buf_1`** is two inverters on one shared rail node, 5 sites: an input pair of 0.7/0.35 um for a small input
capacitance and an output pair of 2.0/1.0 um, `ebd_inv_1`'s, so X drives what `ebd_inv_1`'s Y drives. Beside the
kit's 1.2 V `sg13g2_buf_1` (each Liberty's tables read at input slew 0.2 ns and 10 fF; ours as committed at f9251cb,
the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) | area (um2) |
|---|---|---|---|---|---|
| `ebd_buf_1`, tt 3.3 V 25 C | 202.8 / 228.4 | 80.7 / 69.2 | 3.05 | 0.79 | 12.10 |
| `ebd_buf_1`, ss 3.0 V 125 C | 281.5 / 315.2 | 123.2 / 103.3 | 2.96 | 95.4 | 12.10 |
| `ebd_hold_1`, tt 3.3 V 25 C | 319.3 / 365.2 | 143.2 / 127.7 | 5.83 | 0.40 | 14.52 |
| `ebd_hold_1`, ss 3.0 V 125 C | 475.5 / 533.6 | 227.8 / 192.3 | 5.66 | 50.3 | 14.52 |
| `sg13g2_buf_1`, typ 1.2 V 25 C | 135.8 / 133.6 | 55.8 / 45.8 | 2.26 | 110.3 | 7.26 |

**`ebd_hold_1`** is the buffer that OpenROAD's `repair_timing -hold` picks. OpenROAD ranks the buffers it may use by
the lesser of the rise and fall delays driving their own input capacitance, over area, and takes a smaller buffer
within 5 % of the best. The hold cell's input pair is 0.7/0.35 um at L 1.0 um and its output pair 1.0/0.5 um, 6 sites:
the long input gate both slows its node and adds input capacitance, and each raises that figure ("Sizing study of
ebd_hold_1" weighs the length and the output pair against the delay at ss, n1's excursion and the supply peak). From
the committed
Liberty (`tests/test_hold.py`), at an input slew of 0.2 ns, tt: `ebd_hold_1` 0.283 ns on 14.52 um2, 19.5 ps/um2;
`ebd_buf_1` 0.170 ns on 12.10 um2, 14.0 ps/um2, so the hold cell leads by 39 %, where OpenROAD's margin is 5 %. It
leads at every input slew of the tables at both corners (by 38 to 70 %). With the delay, programmable-delay and
Schmitt cells `dont_use` (below), these two are the only buffers. Sign-off's bench `delays` reads `hold_delay` (0.2 to
0.6 ns) as 0.367 ns at tt and 0.536 ns at ss (`.ci/run` on a clean clone of 2a486af, which ends SIGNOFF PASS). At the
bench's 0.2 ns input ramp every node stays within 0.287 V of the rails (bench `excursion`, ss; node n1, on A's rise); a
faster input edge, such as the output of `ebd_buf_1` or `ebd_inv_1`, drives n1 more than 0.4 V past the rails. Its
greatest supply peak is 192 uA (bench `supply`, tt, into VSS on A's fall) against `supply_peak`'s 400 uA.

Hold repair is shown on a small block, because the library has no flip-flop: two paths of two `ebd_inv_1` from
input ports to output ports, with `set_output_delay -min` of -1.5 and -0.8 ns, the committed tt Liberty and LEF, the
block's `library.tcl` and a placed core (`block/hold.tcl`, "The design of ebbdelay", section 5). `repair_timing -hold`
finds 1.363 and 0.663 ns of violation and inserts eight `ebd_hold_1` and nothing else: five on the first path and
three on the second, leaving 0.038 and 0.207 ns of hold slack after legalisation, each less than one hold cell's
0.283 ns (the flow on the views committed at 2a486af, run by hand; `tests/test_hold.py` runs the same in `make
check`). `tests/test_hold.py` reads the inserted masters from the database and fails on any other master, a
remaining violation or an over-fix of a whole hold cell; it also plants an `ebd_buf_1` in a copy of the database and
expects the check to fail.

**`ebd_tie_1`** gives HI = 1 and LO = 0 (`function : "1"` and `"0"` in the Liberty, `1'b1` and `1'b0` in the Verilog),
each through a device, so no gate of a user's block ties straight to a rail: MN0, diode-connected, holds its node
near VSS; that node turns on MP1, which drives HI; HI turns on MN1, which drives LO. No device of the tie has a voltage
across it when it is off, so its DC supply current is at ngspice's floor and the Liberty gives no leakage ("The design
of ebbdelay", section 4). In the routed block, `ebd_pdly2_1`'s first instance takes its code, 01, from a tie.

## Node excursion and charge per edge

Every node of each delay cell must stay within 0.4 V of the rails at a 0.2 ns input ramp and 10 fF on X (the project's
row `node_excursion`), because a diffusion driven further forward-biases its junction and injects charge into the
substrate beside the users' LNAs; with a faster input edge, such as the output of `ebd_buf_1` or `ebd_inv_1`,
`ebd_hold_1`'s n1 goes more than 0.4 V past the rails.
The bench `excursion` runs the `delays` transient (0.2 ns input, 10 fF, both edges) on each extracted cell and each
code of `ebd_pdly2_1`, writes every net of the cell's `.subckt`, and prints the greatest excursion past either rail
and the charge drawn from VDD over each edge's 20 ns half period (the load's charge included on X's rise). The
figures below are from `signoff sim signoff/ebbdelay.toml excursion` at 9882283, those of `ebd_dly1_1` and
`ebd_dly3_1` from sign-off's run of the same bench on a clean clone of 539be8e, and those of `ebd_hold_1` from its run
on a clean clone of 2a486af. "Before" is the long-L stage that
`ebd_dly2_1` had up to b650b3b, from the same bench run by hand on that commit's extracted netlist (sha256 a94f5248).
`ebd_stbuf_1` and `ebd_pdly2_1` did not change.

| cell | excursion tt / ss (V) | worst node at tt | charge, A rise / fall, tt (fC) | charge, A rise / fall, ss (fC) |
|---|---|---|---|---|
| `ebd_dly2_1` before (long-L stage) | 0.889 / 0.836 | `trig`, below VSS on A's rise | 98.4 / 88.5 | 86.5 / 79.8 |
| `ebd_hold_1` | 0.235 / 0.286 | `n1`, above VDD on A's rise | 36.1 / 24.4 | 33.0 / 21.7 |
| `ebd_dly1_1` | 0.107 / 0.104 | `s1n0`, below VSS on A's rise | 58.3 / 31.8 | 52.0 / 27.8 |
| `ebd_dly2_1` | 0.113 / 0.101 | `s1p0`, above VDD on A's fall | 88.6 / 96.4 | 77.7 / 86.4 |
| `ebd_dly3_1` | 0.112 / 0.101 | `trig`, below VSS on A's rise | 122.5 / 149.8 | 104.8 / 134.1 |
| `ebd_stbuf_1` | 0.063 / 0.075 | `X`, above VDD on A's fall | 79.2 / 49.2 | 66.8 / 41.2 |
| `ebd_pdly2_1` code 00 | 0.315 / 0.283 | `trig`, below VSS on A's rise | 209.1 / 217.7 | 179.9 / 188.2 |
| `ebd_pdly2_1` code 01 | 0.315 / 0.282 | `trig` | 264.5 / 246.5 | 225.0 / 210.8 |
| `ebd_pdly2_1` code 10 | 0.315 / 0.282 | `trig` | 321.3 / 304.1 | 268.2 / 257.6 |
| `ebd_pdly2_1` code 11 | 0.315 / 0.282 | `trig` | 396.1 / 372.1 | 324.4 / 310.7 |

`ebd_pdly2_1` keeps the row with 0.085 V to spare, so its slow stage was left as it is. The bench's worst node agrees
with a `.meas` deck written apart from it within 20 mV on the extracted `ebd_dly2_1`, and its charge grows by the
load's 20 fF x 3.3 V on X's rise alone, to within 3 % (`tests/test_excursion.py`).

## Supply current and the datasheets

The front ends beside these cells see each edge's current at the cell's own supply pins, so the bench `supply`
(`benches/supply.py`) senses it there. It runs the `delays` stimulus (A a 0.2 ns 20-80 % ramp, 10 fF on X, a 20 ns
half period for each edge) with a 0 V source between each rail and the cell's pin, and the load and A's source
returning to the rails outside both sources. The largest step follows the edge as the characteriser's does: 0.1 of
the shortest of the input slew and X's two transitions at that point in the cell's Liberty of the corner (5 to
50 ps). For each case (cell, code, corner) and each edge of A it prints the peak current from VDD and into
VSS with its time after A's mid-swing, the charge from VDD over the half period, and the internal part of each: I(VDD)
less the load's current on X's rise, I(VSS) less it on X's fall, the load's current read from a sense source of its
own. `ipeak_ua`, the greatest peak over cases, edges and both rails, is held by the specification's `supply_peak` (at
most 400 uA); over 30 mismatch samples at tt its sigma/mean is held by `supply_peak_spread` (at most 0.10). Sign-off
runs it on `ebd_hold_1`, the three fixed delays, `ebd_stbuf_1` and each code of `ebd_pdly2_1`, and the generated cell's configuration on the
user's cell alone. `signoff sim signoff/ebbdelay.toml supply` at c19936a: `ipeak_ua` 277.1 uA (`ebd_pdly2_1` code
10, A's fall, into VSS, tt), its sigma/mean 0.0067 over the 30 samples; both rows met, as in `make check` at ab694a5.

The peaks and charges below are from `python -m ebbdelay.datasheet` (`make datasheets`) at a3d7165 (`ebd_dly1_1` and
`ebd_dly3_1` at 539be8e, `ebd_hold_1` at 2a486af), which runs the
bench's code on the extracted cells and on the kit's 1.2 V delay gates (extracted from the kit's layout by `signoff
extract signoff/kit/sg13g2_delays.toml`, simulated with `cornerMOSlv.lib`), A rise / A fall:

| cell | corner | I(VDD) peak (uA) | I(VSS) peak (uA) | charge from VDD (fC) | delay, slower edge (ps) | area (um2) |
|---|---|---|---|---|---|---|
| `ebd_hold_1` | tt, 3.3 V, 25 C | 177.9 / 61.1 | 80.3 / 192.1 | 36.1 / 24.4 | 365.2 | 14.52 |
| `ebd_dly1_1` | tt, 3.3 V, 25 C | 162.5 / 95.4 | 89.5 / 187.3 | 58.3 / 31.8 | 588.9 | 33.87 |
| `ebd_dly2_1` | tt, 3.3 V, 25 C | 136.7 / 153.3 | 94.7 / 208.2 | 88.6 / 96.5 | 1158.5 | 60.48 |
| `ebd_dly3_1` | tt, 3.3 V, 25 C | 129.0 / 141.4 | 97.2 / 192.7 | 122.6 / 149.8 | 2360.5 | 89.51 |
| `ebd_stbuf_1` | tt | 254.5 / 146.2 | 172.9 / 276.6 | 79.2 / 49.2 | 357.0 | 29.03 |
| `ebd_pdly2_1` code 00 | tt | 200.8 / 137.4 | 172.7 / 231.7 | 209.2 / 217.8 | 3334.9 | 149.99 |
| `ebd_pdly2_1` code 11 | tt | 252.0 / 193.8 | 195.3 / 272.9 | 396.1 / 372.1 | 4520.7 | 149.99 |
| `ebd_hold_1` | ss, 3.0 V, 125 C | 102.5 / 43.5 | 48.0 / 116.4 | 33.0 / 21.7 | 533.6 | 14.52 |
| `ebd_dly1_1` | ss, 3.0 V, 125 C | 92.7 / 54.2 | 57.6 / 114.0 | 52.0 / 27.8 | 947.3 | 33.87 |
| `ebd_dly2_1` | ss, 3.0 V, 125 C | 77.0 / 88.7 | 59.3 / 121.7 | 77.8 / 86.4 | 1859.3 | 60.48 |
| `ebd_dly3_1` | ss | 72.3 / 81.1 | 58.7 / 112.7 | 104.8 / 134.1 | 3809.6 | 89.51 |
| `ebd_stbuf_1` | ss | 150.8 / 80.9 | 100.3 / 164.2 | 66.8 / 41.2 | 497.4 | 29.03 |
| `ebd_pdly2_1` code 11 | ss | 144.4 / 104.4 | 127.6 / 158.5 | 324.4 / 310.7 | 7167.3 | 149.99 |
| `sg13g2_dlygate4sd1_1` | tt, 1.2 V, 25 C | 199.4 / 110.4 | 111.5 / 235.6 | 21.3 / 11.7 | 232.5 | 14.52 |
| `sg13g2_dlygate4sd2_1` | tt | 197.3 / 86.7 | 83.2 / 201.4 | 23.2 / 13.6 | 294.6 | 14.52 |
| `sg13g2_dlygate4sd3_1` | tt | 164.6 / 51.4 | 72.3 / 158.0 | 28.4 / 19.0 | 477.4 | 16.33 |
| `sg13g2_dlygate4sd3_1` | ss, 1.08 V, 125 C | 89.0 / 27.3 | 50.4 / 87.8 | 25.2 / 16.7 | 724.3 | 16.33 |

The cells' delays are their Liberty's at 0.2 ns and 10 fF; the kit gates' are the bench's, and agree with the kit's
typical Liberty within 5 % on `sg13g2_dlygate4sd3_1` (`tests/test_supply.py`). Against the kit's gate nearest in
delay at tt (`sd2_1` for `ebd_stbuf_1` and `ebd_hold_1`, `sd3_1` for the others), each cell draws 1.6 to 19.6 times
its charge per edge for 1.2 to 9.5 times its delay, and its greatest peak is 0.95 to 1.7 times the gate's
(`ebd_hold_1` 192.1 against 201.4 uA, `ebd_dly1_1` 187.3,
`ebd_dly2_1` 208.2 and `ebd_dly3_1` 192.7 against 164.6 uA, `ebd_stbuf_1` 276.6 against 201.4 uA, `ebd_pdly2_1` 277.1
against 164.6 uA). The charge grows with
the supply, 2.75 times the kit's, and with the gate area of the slow stage and of `ebd_pdly2_1`'s code units.

Second checks (`tests/test_supply.py`): on `ebd_inv_1` the VDD peak falls on A's fall and the VSS peak on A's rise,
and the check fails on a swapped edge or rail and on a copy of the bench whose load returns inside the VSS sense
source (the deck of `delays`, design review W1); every peak, both charges and the internal peak of the rail that
carries the load's current on each edge of `ebd_inv_1`, `ebd_dly2_1` and `ebd_stbuf_1` at tt agree with a `.meas`
deck written apart from the bench (a pulse source, a 5 ps step, the load's own sense source) within 2 %;
the internal charge of X's rise is the total less 10 fF x 3.3 V within 0.1 fC.

**The datasheet** of each delay cell and the Schmitt buffer is one page: `build/datasheets/CELL.pdf`, with its
Markdown twin committed as `docs/datasheets/CELL.md` (sign-off's `rebuilt` holds the two equal). It gives the
function and pins with their capacitance, the area (LEF), delay and transition at 0.2 ns and 10 fF at tt and ss and
the leakage (Liberty), the bench `supply`'s peaks for each edge and rail with their times and its charge per edge,
total and internal, the greatest node excursion (bench `excursion`), the trigger's VT+, VT- and margin (bench `hyst`,
at the trigger's input node `trig` where the cell has one; a cell without a trigger, such as `ebd_hold_1`, gets its
switching point), the least margins at sf and fs from "Margins at the skew
corners" (every code of `ebd_pdly2_1`), and beside them the kit's delay gate nearest in delay at tt with its delay,
peaks, charge, area and delay per area. A plot shows A, X, I(VDD) and I(VSS) over both edges at tt, for the case with
the greatest peak. Each table names the run that made it by its command and the sha256 of the netlist and settings it
read; only the PDF names the commit. `make cell` writes the same page for a user's cell,
`build/gen/NAME/NAME.pdf` and `.md`, with that cell's own Liberty and netlist (no skew run).

## Margins at the skew corners

Sign-off holds the Schmitt margins at tt and ss only. `make skew` (`benches/skew.py`) runs the same DC sweeps on
the extracted cells at the kit's `mos_sf` and `mos_fs`, 3.0, 3.3 and 3.6 V, -40, 25 and 125 C, and writes
`docs/skew-margins.md`, each point against its row's limit: a point below it is a miss, a sweep that never switches
back is a latch and fails the run. It takes every code of `ebd_pdly2_1`, each held to `pdly_margin`'s 0.15, which
sign-off reads on code 11 alone; the datasheets print each code's least margin at sf and at fs. Run at ce684c1 on the
extracted cells of 9882283, whose netlists are unchanged (`make skew`, the header of `docs/skew-margins.md` names each
netlist's hash): least margins ebd_stbuf_1 0.265 and ebd_dly2_1 0.246, both at fs 3.0 V -40 C (limit 0.20), and
ebd_pdly2_1 codes 00, 01, 10 and 11 0.457, 0.358, 0.260 and 0.151 (the first two at fs 3.0 V -40 C, the others at sf
3.6 V -40 C; limit 0.15); no miss.

## The programmable delay ebd_pdly2_1

`ebd_pdly2_1`: X = A after a delay that the code D1D0 sets: bit k switches 2^k unit copies of M8 (0.35/2.3 um, gate
Dk) and of M5 (0.5/0.7 um, gate Dk's complement) into Wang's trigger, which a slow stage (MS1P 0.6/1.5, MS1N
0.35/3.5, gate capacitors MCN/MCP 1.0/4.0 on its output) feeds; each code sets a wider window that the slow ramp
crosses later ("Sizing study of ebd_pdly2_1"; sizes and why under "Sizing" in the cell table). 62 sites, 29.76 x 5.04
um, 149.99 um2. Drive D0 and D1 from a static source (a block port or a tie); the routed block drives them from
its ports D0 and D1.

From the committed Liberty (tt, 3.3 V, 25 C; 0.2 ns input, 7.07 fF, the index_2 point nearest 10 fF; the Verilog's
specify takes the same entries), A rising / falling:

| code D1D0 | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| delay (ns) | 2.869 / 3.317 | 3.290 / 3.654 | 3.715 / 4.038 | 4.136 / 4.492 |

Inputs: A 4.07 fF, D0 7.46 fF, D1 12.65 fF (tt). X's `max_capacitance` is 100 fF, the last load of its one index;
there its output transition at the slowest input (3.2 ns) is 1.02 ns at tt and 1.59 ns at ss, inside the inputs'
3.2 ns `max_transition` (`tests/test_char.py`). The Liberty has one A -> X timing group a code (`when`, `sdf_cond`)
and a default group that is the greatest of the four, point by point.

Sign-off's bench `pdly` (`benches/pdly.py`) on the extracted cell: the least code step over both edges, at X's least
(0.5 fF) and greatest (100 fF) load, and code 11's window read at the trigger's own input node `trig`:

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | row |
|---|---|---|---|
| least step (d[k+1] - d[k]) / d[k+1] | 0.091 | 0.086 | `pdly_monotonic`: at least 0.08 |
| code 11's least margin over 3.0-3.6 V, -40-125 C | 0.206 at 3.0 V -40 C | 0.174 at 3.0 V -40 C | `pdly_margin`: at least 0.15 |

(`signoff sim signoff/ebbdelay.toml pdly` at 5a96738.) The skews, which no row reads: `docs/skew-margins.md`.

## Generating a delay cell

The generator makes a delay cell from the stage count N (1 to 8), the length L of each slow stage's N limiter (at
least 0.5 um, on the 5 nm grid), Schmitt output on or off, and a name of your own. X = A for every N. Each slow stage
is current-starved: switches at the rails, then an N limiter of L drawn in equal series pieces of at most 1.1 um and a
P limiter of L / 4 (0.5 to 3 um), their gates tied to the rails ("Slow-stage study of the delay cells"). The trigger
acts at `trig`, not at A: on a slow input that carries noise, a fixed delay or a generated cell switches more than once
per input edge; put `ebd_stbuf_1` ahead of it on such a line.

```
make cell     # the default: STAGES=1 LENGTH=1.0 SCHMITT=on NAME=ebd_mydly_1; or: python -m ebbdelay cell --stages 1 ...
signoff run signoff/gen/ebbdelay.toml -D cell=ebd_mydly_1 --only lock,drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,goals
```

The first writes every view under `build/gen/ebd_mydly_1/`: layout, CDL, LEF, the extracted netlist, a Liberty at
tt and ss from the characteriser's own ngspice runs, Verilog with `specify`, and the cell's datasheet
(`ebd_mydly_1.pdf` and `ebd_mydly_1.md`, as the library's, beside the kit's nearest 1.2 V delay gate). It builds the
views in a folder of their own and renames it when whole, so a run that fails leaves nothing. Of the library it
builds the layouts alone (`build/gds`, `build/reports`, and the test fixture's under `build/cases`), which the second
command needs for abutment, and it extracts the kit's three delay gates into `build/kit/` for the page; nothing goes
into the library's `build/cdl`, `build/lef`, `build/lib`, `build/extracted` or `build/verilog`. Names of library, table, fixture and kit cells are refused, and so is a parameter past its limit or
a length that is no finite number (exit 2, nothing written). The second command judges the cell as one more cell of
the library under the library's locked specification: DRC, abutment with every library cell in every flip, LVS,
extraction, LEF, originality, logic, Liberty and its arcs at tt and ss, and the specification's rows with three
benches on the cell: `gen_delay` (its delay at 0.2 ns and 10 fF, printed, gating nothing: your parameters set it),
`gen_trigger` (its trigger's margin at its input node, held at `stbuf_margin`'s 0.20; with the Schmitt output off it
reads the output pair's switching point), `gen_excursion` (every node within 0.4 V of the rails, as
`node_excursion` holds the library's delay cells) and `supply` (its peak currents, held by the specification's
`supply_peak` and, over 30 mismatch samples of the cell alone, `supply_peak_spread`). It reads the library's committed Liberty, LEF and CDL (`lib/`,
`lef/`, `cdl/`, which the library's own sign-off holds equal to the built ones), so it needs no characterisation of
the library, and it judges the library's cells again beside yours. Left out, so the verdict is at best SIGNOFF
PARTIAL: `routed`, `rebuilt` and `faults`, which judge the library's routed block, committed views and planted
faults, none of which holds the cell. The specification's other rows are the library's and open where its are.
From a fresh clone, both commands as written above gave SIGNOFF PARTIAL, 10 checks passed and `spec` open only on
the library's pending rows (`ebd_mydly_1`, 2026-12-21, a clone of 43912e3 whose generated-cell configuration read
the committed Liberty: `make cell` 68 s with `JOBS=4`, `make layouts` 4 s, the second command 175 s with `-j 4` and
315 s under `taskset -c 6,7` with `-j 2`); `tests/test_cell_command.py` runs both from a fresh copy in CI, the first
with no parameters. Since `ebd_hold_1` met `hold_delay`, `spec` passes there too, and the test now holds the verdict
to SIGNOFF PARTIAL with nothing open: 11 checks passed, or 10 with `lock` N/A where no lock stands beside the copy
(passed in `.ci/run` on a clean clone of 2a486af). The second command in a built tree (`ebd_mydly_1`: at c19936a, `-j 6` on 6 cores; `ebd_try3_1`:
a clean clone of 9882283 after `.ci/run`, before bench `supply`):

| cell | parameters | verdict | `gen_delay` tt / ss | `gen_node_excursion` tt / ss | `gen_trigger_margin`, least | `supply_peak`, spread | area |
|---|---|---|---|---|---|---|---|
| `ebd_mydly_1` (`make cell`'s default, which `tests/test_cell_command.py` builds) | N 1, L 1.0 um, Schmitt on | SIGNOFF PARTIAL: 10 passed, `spec` open only on the library's pending rows, `goals` N/A; not run: routed, rebuilt, faults | 0.816 / 1.304 ns | 0.101 / 0.100 V | 0.263, at ss 3.0 V -40 C | 221.9 uA (tt), sigma/mean 0.0087 | 45.96 um2 |
| `ebd_try3_1` | N 3, L 1.2 um, Schmitt on | the same | 1.304 / 2.106 ns | 0.103 / 0.102 V | 0.263, at ss 3.0 V -40 C | not run | 89.51 um2 |

## Liberty

`lib/ebbdelay_tt_3p3V_25C.lib` and `lib/ebbdelay_ss_3p0V_125C.lib`: NLDM, 7 input slews (0.04 to 3.2 ns, 20-80 %)
x 7 loads (0.5 to 100 fF, one index an output), delay at 50 % of VDD, a straight-ramp driver, on
the netlists that `signoff extract` writes; tap and fills as area only. Sign-off's `liberty` and `arcs` pass at both
corners (`.ci/run` on a clean clone of f9251cb, 2026-12-22: liberty 124 of 124 items, arcs 180 of 180,
`ebd_pdly2_1`'s four `when` groups and its default among them). Each input edge is simulated from the DC
operating point of the state before it, with ngspice's largest step 0.1 of the shorter of the input's slew and the
output's transition (1 to 50 ps), for 2.5 times the output's settling at that load. Each cell is characterised into a
fragment of its own, and the library is assembled from the fragments, so an edit of one cell characterises that cell
alone. The header states the characteriser's planned count: at most 1,412 transients (334 probes, 1,078 grid points)
and 18 leakage runs for the nine logic cells (`ebd_pdly2_1`'s four side states are each on the grid; `ebd_tie_1` has
leakage runs alone); 1,196 ran on a clean clone of f9251cb (the decks under `build/char/`), since the load ladder past
its first point runs only where an output needs it. Every output's index_2 starts at the ladder's first load,
0.5 fF, below the library's least input capacitance (`ebd_dly1_1`'s A, 2.58 fF at ss), so a timer reads a cell that
drives one library input inside its table. `tests/test_light_load.py` holds `ebd_inv_1` at tt, a 0.2 ns input and
2.64 or 3.05 fF, to 5 % or 2 ps of ngspice on the extracted cell as OpenSTA reads the tt Liberty; its two readings,
run by hand on the Liberty committed at f9251cb, differ by 0.11 to 0.19 ps. Against the tables of a fixed 5 ps
step, delays and transitions lie within 1 % or 2 ps and energies within 2 % at every table's grid corners and
specify point, except six points of `ebd_pdly2_1` code 00's fall transition (1.1 to 2.1 %), which are listed in
`signoff/pending` ("The design of ebbdelay", section 4). Each output's `max_capacitance` is the greatest load at
which its transitions, at every input slew and both corners, stay within the last input slew (3.2 ns), so that a
timer never reads past index_1 in the next cell: 100 fF for every output but the X of `ebd_dly2_1` (86.5 fF, where
its rise at ss and a 3.2 ns input reaches 3.68 ns at 100 fF) and of `ebd_dly3_1` (86.3 fF). A run of the extracted
`ebd_dly2_1` at ss with 86.5 fF gives a rise of 3.199 ns (`tests/test_delays.py`, 2026-12-21).
Read them with `read_liberty` in OpenROAD or OpenSTA, and the LEF beside them. How they are made: "The
design of ebbdelay", section 4.

`ebd_inv_1` beside the kit's `sg13g2_inv_1` (each Liberty's tables read at input slew 0.2 ns and 10 fF by
bilinear interpolation; ours as committed at f9251cb, the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) |
|---|---|---|---|---|
| `ebd_inv_1`, tt 3.3 V 25 C | 121.4 / 85.5 | 95.1 / 82.9 | 5.88 | 0.55 |
| `ebd_inv_1`, ss 3.0 V 125 C | 154.4 / 121.1 | 129.6 / 100.3 | 5.63 | 66.6 |
| `sg13g2_inv_1`, typ 1.2 V 25 C | 99.0 / 96.0 | 80.3 / 69.4 | 2.87 | 63.0 |

`ebd_stbuf_1` beside the kit's `sg13g2_buf_1`, which has no hysteresis (read the same way; ours as committed at
f9251cb):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) |
|---|---|---|---|---|
| `ebd_stbuf_1`, tt 3.3 V 25 C | 357.0 / 354.2 | 151.5 / 131.4 | 2.88 | 0.92 |
| `ebd_stbuf_1`, ss 3.0 V 125 C | 476.0 / 497.3 | 232.3 / 195.6 | 2.80 | 112.8 |
| `sg13g2_buf_1`, typ 1.2 V 25 C | 135.8 / 133.6 | 55.8 / 45.8 | 2.26 | 110.3 |

The buffer's delay grows with the input's slew far more than an inverter's (1.39 ns rising at 3.2 ns and the
least load, tt): it switches when the input reaches VT+ (0.67 VDD) or VT- (0.32 VDD), which a slow ramp reaches
well after its 50 % point, from which the delay is measured.

The fixed delays beside the kit's 1.2 V `sg13g2_dlygate4sd3_1` (read the same way; ours as committed at f9251cb, the
kit's `sg13g2_stdcell_typ_1p20V_25C.lib`; areas from each
Liberty, which agree with the LEFs):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) | area (um2) | slower edge / area (ps/um2) |
|---|---|---|---|---|---|---|
| `ebd_dly1_1`, tt 3.3 V 25 C | 588.8 / 473.0 | 181.9 / 136.9 | 2.64 | 0.83 | 33.87 | 17.4 |
| `ebd_dly1_1`, ss 3.0 V 125 C | 947.3 / 695.4 | 292.0 / 203.8 | 2.58 | 103 | 33.87 | 28.0 |
| `ebd_dly2_1`, tt 3.3 V 25 C | 1158.5 / 1116.9 | 308.4 / 204.3 | 2.66 | 1.05 | 60.48 | 19.2 |
| `ebd_dly2_1`, ss 3.0 V 125 C | 1859.3 / 1774.7 | 497.0 / 305.2 | 2.60 | 126.1 | 60.48 | 30.7 |
| `ebd_dly3_1`, tt 3.3 V 25 C | 2360.5 / 2343.1 | 319.3 / 224.4 | 2.66 | 1.06 | 89.51 | 26.4 |
| `ebd_dly3_1`, ss 3.0 V 125 C | 3757.8 / 3809.6 | 514.2 / 333.1 | 2.60 | 126 | 89.51 | 42.6 |
| `sg13g2_dlygate4sd3_1`, typ 1.2 V 25 C | 454.6 / 479.8 | 61.7 / 58.9 | 1.50 | 399.9 | 16.33 | 29.4 |

The kit's gate gives 29.4 ps/um2 on its slower edge at this point (27.8 on its rise). `ebd_dly2_1` gives 19.2 at
tt, down from 26.6 with the long-L stage it had up to b650b3b (19 sites), which drove `trig` 0.89 V past the rails.
The current-starved stage needs a gate column for each limiter, because the N and P limiters' gates are tied to
different rails, so the cell grew to 25 sites for about the same delay. The fall is listed as a miss in
`signoff/pending` (`todo:miss:dly2_delay_per_area`). A longer L buys delay per area, but ss comes close to the row's
2.0 ns: ss is about 1.6 times tt in this stage ("Slow-stage study of the delay cells", table of lengths).

The interpolation was checked once against a transient at that very point (0.2 ns, 10 fF; the
characteriser's deck, run apart from `make` at e0c852f): rise / fall delay 122.9 / 87.0 ps at tt and
156.5 / 123.1 ps at ss, transitions 95.8 / 83.8 and 128.2 / 100.4 ps.

Internal energy is not set beside the kit's here: ours is the VDD energy less the load's C x VDD^2 (57 fJ
for a rise and a fall at tt, at the same point: the output node's own capacitance and the crowbar at 3.3 V),
and the kit's Liberty header does not state what its own 1.7 fJ an edge leaves out.

The test fixture `ebd_case_break_1` (Y = !A beside Z = !B on a diffusion node the compiler must break, with
its own tie column) is no library cell: its manifest says `use = "fixture"`, its views stay in
`tests/cases/ebd_case_break_1/`, and sign-off lists it as a cell of its own (`row = false`) for its LVS,
which the fault `share_unequal_diffusion` must fail.

## The routed block, and the library in your own OpenROAD flow

`make block` writes `ebd_block`, a tapped delay line through every row logic cell (its Verilog generated
from the manifests), placed and routed by OpenROAD on `ebd_hv_site` rows with a fixed ladder of extra taps
at diagonal offsets of -4 to +4 sites; sign-off's check `routed` judges its DRC and LVS. Its figures are in
"The routed block ebd_block" (`docs/block.md`, generated by the run it names).

The site's flow settings are generated into `block/settings/` and can be sourced as they are by any
OpenROAD flow, after `read_lef` of the kit's technology LEF, `lef/ebd_hv_site.lef` and the cells' LEF,
and `initialize_floorplan ... -site ebd_hv_site`:

```
source block/settings/library.tcl   ;# variables: cells, site, tap and fill masters, pin layers
source block/settings/tracks.tcl    ;# make_tracks from the technology LEF (Metal2 vertical 0.48 um, Metal1 and Metal3 horizontal 0.42 um)
source block/settings/tapcell.tcl   ;# tapcell -tapcell_master ebd_tap_1 -distance 19.92 (half the 39.84 um tap pitch)
source block/settings/pdn.tcl       ;# Metal1 follow-pins 0.32 um on the rails, Metal4 straps; runs pdngen
# ... placement ...
source block/settings/fills.tcl     ;# filler_placement {ebd_fill_1 ebd_fill_2}
```

`tracks.tcl` replaces the stock flow's track script, which puts Metal2 on a 0.42 um pitch. `block/flow.tcl`
is the project's own flow and shows the order.

A flow that reads the Liberty must run `set_dont_use $ebd_dont_use` after sourcing `library.tcl`. The list holds the
fixed and programmable delays and the Schmitt buffer (every cell whose manifest says `dont_use = true`): they give the
most delay per area, so without it `repair_timing` takes them for buffers: with the list emptied, hold repair on the
block of the hold test (above) inserts one `ebd_dly3_1` on each path and leaves 0.936 and 1.631 ns of hold slack
(`block/hold.tcl` on the views committed at 2a486af, run by hand). Instantiate those cells by name where you want their delay.
