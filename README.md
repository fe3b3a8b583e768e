# ebbdelay

Thick-oxide (3.3 V) delay, hold-fix and programmable-delay cells for IHP SG13G2
(`ebbdelay_sg13g2_hv`), and the Python 3.11 generator that makes them: `sg13_hv_nmos` and
`sg13_hv_pmos` devices, drawn from stick diagrams by the project's own compiler on a 12-track
(5.04 um) row of 0.48 um sites. How the code is built is in "The design of ebbdelay"; how to add a cell
in "Adding a cell to ebbdelay"; the findings of the plan's design reviews, with what shows each fix, in
"Design review: the project's table" (all under `docs/`).

## Set-up

```
make          # every view of every cell, built under build/ (layouts, schematics, LEF, Liberty, Verilog, cell table, row template)
make libs     # characterisation alone: signoff extract, then ngspice at tt and ss into build/lib/
make block    # the routed block under build/block/ (OpenROAD, then KLayout merges its GDS)
make check    # the unit tests, then sign-off: signoff run signoff/ebbdelay.toml -j $(nproc)
```

`make` creates `.venv` (Python 3.11, third-party packages only, pinned in `requirements.txt`) on first
use; the project itself is never installed: Make runs `python -m ebbdelay...` from this folder with
`PYTHONPATH=.`. Every view is a file target, so a second `make` with nothing changed does nothing.
`make views-commit` refreshes the committed views (`cdl/`, `lef/`, `lib/`, `verilog/`, `docs/cells.md`,
`docs/row-template.md`, `signoff/ebbdelay.cells.toml`, and each test fixture's in its own folder) from
`build/`. `.ci/run` installs everything it uses and runs `make check`.

The machine needs the kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout, Magic, Netgen, ngspice and OpenROAD, and the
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
| `ebbdelay/rules.py`, `ebbdelay/layers.py`, `ebbdelay/techlef.py`, `ebbdelay/kit.py` | the kit's rule table, layer numbers and technology LEF, read at run time |
| `ebbdelay/row.py` | the row template, each number with its binding rule |
| `ebbdelay/cells.py`, `ebbdelay/tomlfile.py` | the manifests, and the strict reader of the project's TOML files |
| `ebbdelay/sticks.py`, `ebbdelay/compile.py` | stick diagrams and their compiler (klayout.db) |
| `ebbdelay/circuits/` | the devices the schematics share (hdl21 + ihp-hdl21) and the CDL netlister |
| `ebbdelay/views/` | LEF and Verilog writers; the pin-access survey (`access.py`); the cell table and sign-off's cell list (`catalog.py`) |
| `ebbdelay/char/`, `char/` | the characteriser (ngspice on the extracted netlists), its settings `char/ebbdelay.char.toml` and Liberty header `char/header.lib` |
| `ebbdelay/block/` | the routed block's netlist, flow settings, GDS merge and report |
| `block/` | `ebd_block.v` (generated), `flow.tcl` (the OpenROAD flow), `settings/*.tcl` (generated flow settings) |
| `cdl/ lef/ lib/ verilog/` | committed views of the library cells, each generated (its header names the generator); `lib/` holds one Liberty a corner |
| `benches/` | `hyst.py`, the bench that sign-off runs for the Schmitt buffer's rows (`[[bench]] hyst`) |
| `signoff/` | `ebbdelay.toml` (configuration), `ebbdelay.cells.toml` (generated cell list), `ebbdelay.limits.toml` (locked specification), `pending` |
| `docs/` | the design, adding a cell, the cell table and the row template (both generated), the routed block's report (generated), the review table, CI times; `docs/studies/` the sizing study of `ebd_stbuf_1` and the second review's cases |
| `tests/` | unit tests; `tests/cases/` own inputs, among them the test fixture `ebd_case_break_1` with its views; `tests/faults/` planted bugs for sign-off's faults check |

## Cells

The cell table, generated from the manifests with sizes from the LEF and devices from the schematics,
is "Cells of ebbdelay_sg13g2_hv". Built so far: `ebd_inv_1` (Y = !A), the Schmitt buffer `ebd_stbuf_1`
(X = A), the tap `ebd_tap_1` and the fills `ebd_fill_1` and `ebd_fill_2`; every other cell of the brief is a
`todo:cell:` row of `signoff/pending`.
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

## Liberty

`lib/ebbdelay_tt_3p3V_25C.lib` and `lib/ebbdelay_ss_3p0V_125C.lib`: NLDM, 7 input slews (0.04 to 3.2 ns, 20-80 %)
x 7 loads (each arc's least load to 100 fF), delay at 50 % of VDD, a straight-ramp driver, ngspice at a 5 ps
maximum step on the netlists that `signoff extract` writes; tap and fills as area only. Sign-off's `liberty`
and `arcs` pass at both corners (`.ci/run` on a clean clone at f35d13b, 2026-12-21: liberty 48 of 48 items, arcs
36 of 36).
Read them with `read_liberty` in OpenROAD or OpenSTA, and the LEF beside them. How they are made: "The
design of ebbdelay", section 4.

`ebd_inv_1` beside the kit's `sg13g2_inv_1` (each Liberty's tables read at input slew 0.2 ns and 10 fF by
bilinear interpolation; ours as committed at 95bb9b6, the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) |
|---|---|---|---|---|
| `ebd_inv_1`, tt 3.3 V 25 C | 122.6 / 86.7 | 95.4 / 83.7 | 5.88 | 0.55 |
| `ebd_inv_1`, ss 3.0 V 125 C | 155.6 / 122.5 | 128.6 / 100.2 | 5.63 | 66.6 |
| `sg13g2_inv_1`, typ 1.2 V 25 C | 99.0 / 96.0 | 80.3 / 69.4 | 2.87 | 63.0 |

`ebd_stbuf_1` beside the kit's `sg13g2_buf_1`, which has no hysteresis (read the same way; ours as committed at
79d7376, unchanged at f35d13b):

| cell, corner | rise / fall delay (ps) | rise / fall transition (ps) | input cap (fF) | leakage (pW) |
|---|---|---|---|---|
| `ebd_stbuf_1`, tt 3.3 V 25 C | 357.0 / 354.2 | 151.3 / 131.1 | 2.88 | 0.92 |
| `ebd_stbuf_1`, ss 3.0 V 125 C | 476.0 / 497.4 | 231.8 / 195.1 | 2.80 | 112.8 |
| `sg13g2_buf_1`, typ 1.2 V 25 C | 135.8 / 133.6 | 55.8 / 45.8 | 2.26 | 110.3 |

The buffer's delay grows with the input's slew far more than an inverter's (1.39 ns rising at 3.2 ns and the
least load, tt): it switches when the input reaches VT+ (0.67 VDD) or VT- (0.32 VDD), which a slow ramp reaches
well after its 50 % point, from which the delay is measured.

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
