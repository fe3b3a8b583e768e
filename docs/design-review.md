# Design review: the project's table

One row for each finding R1–R10 of the architecture's design review ("ebbdelay — design review of the
architecture", its table), naming the test or run that shows the fix holds, or the issue where it lands.
Then the cases of the plan's second review. "Sign-off" below is `signoff run signoff/ebbdelay.toml -j 8`
as run by `make check` on 2026-12-20 (SIGNOFF OPEN, every failure on `signoff/pending`).

| # | finding | where it stands | shown by |
|---|---|---|---|
| R1 | cutting M7 passes the hysteresis rows | fixed for `ebd_stbuf_1` (issue "Central cell 2") | the window rows `stbuf_upper`, `stbuf_lower`, `stbuf_hysteresis` pass on the intact cell (bench `hyst` on the extracted cell, `.ci/run` on a clean clone at f35d13b: VT+ 0.666 and 0.664 VDD, VT- 0.319 and 0.332 VDD at tt and ss); sign-off's fault `cut_m7_feedback` (`tests/faults/cut_m7_feedback.patch`: M7's source cut from M8 in the cell's sticks, schematic and committed CDL, so LVS still matches) is caught by `spec:stbuf_lower`, VT- 0.455 VDD at tt and 0.467 at ss against the row's 0.40 (same run). The bench's figures: `tests/test_hyst.py` computes them from hand-made sweeps (each of the four rows 2 mV inside and 2 mV past its limit, the margin with VT- and with VDD - VT+ the smaller) and compares its DC sweeps with a slow triangle transient written apart from it, `tests/cases/hyst/triangle.sp`, within 10 mV (0.2 mV apart at tt on the committed schematic) |
| R2 | fault patches never reach an installed generator | fixed | `tests/test_tree.py` (ebbdelay imported from the working tree; no `ebbdelay` distribution in the venv); Make runs `python -m ebbdelay...` with `PYTHONPATH=.`; sign-off's fault `share_unequal_diffusion` is caught (`faults`: "caught by lvs:ebd_case_break_1"), so the patched compiler is the one that ran |
| R3 | a D0/D1 swap hides inside Liberty's 5 % | fixed (issue "Central cell 4") | `ebd_pdly2_1`'s bench `pdly` prints `step_min_frac`, the least step over the three code steps, both edges, at the least (0.5 fF) and greatest (100 fF) load of X's shared index (`benches/pdly.py`; `tests/test_pdly.py`: the least picked with unequal values in both orders, a swapped 01/10 order giving a negative figure); row `pdly_monotonic` met on the extracted cell, 0.091 at tt and 0.086 at ss (`signoff sim ... pdly` at 5a96738). The fault `swap_d0_d1` (`tests/faults/swap_d0_d1.patch`: D0 and D1 swapped in the sticks, schematic and committed CDL; build `make layouts schematics lefs`, so the Liberty is not remade) in a copy of the tree at 5a96738, its checks run as sign-off's faults run them: `arcs` fails on the 01 and 10 arcs, e.g. "A-X@!D0&D1/fall: the table gives 3983 ps ... ngspice 3608 ps (+10.4%, allowed 180 ps)" and "A-X@D0&!D1/fall ... 3553 ps ... 3927 ps (-9.5%)", and the second entry `swap_d0_d1_steps` fails `spec:pdly_monotonic` at -0.129 (tt); both entries are in `signoff/ebbdelay.toml` |
| R4 | the widest code latches at corners no check runs | fixed | `stbuf_margin` holds over 3.0-3.6 V and -40-125 C at tt and ss: least 0.284 at ss, 3.0 V, -40 C (bench `hyst`, `.ci/run` at f35d13b); `pdly_margin` (code 11, read at the trigger's input node `trig`) least 0.174 at ss 3.0 V -40 C (bench `pdly`, 5a96738). A sweep that never switches back fails `hyst` and prints no margin in `pdly`, never a margin: `tests/test_hyst.py::test_latched_high_fails_rather_than_reading_a_margin`, `::test_latched_low_fails`, `tests/test_pdly.py::test_a_latched_window_prints_no_margin_but_the_step`, `::test_a_real_latch_reads_as_a_latch`. The project's own run at sf and fs: `benches/skew.py` (`make skew`), hyst's DC sweeps on the extracted netlists at `mos_sf` and `mos_fs`, 3.0/3.3/3.6 V, -40/25/125 C, each margin against its row's limit, a latch a miss and a non-zero exit (`tests/test_skew.py`: the least with unequal values in both orders, limit - 0.001 a miss and limit + 0.001 met, a latched fixture at `mos_sf`, a missing netlist refused). `docs/skew-margins.md` (5a96738): ebd_stbuf_1 0.265 and ebd_dly2_1 0.246 (fs 3.0 V -40 C), ebd_pdly2_1 code 11 0.151 (sf 3.6 V -40 C, limit 0.15); no miss |
| R5 | generated cells sit where sign-off never looks | fixed | the cell table's cells are library cells: `ebd_dly2_1` is built into the library's paths and judged by every check (`.ci/run` at 8e61333). A cell outside the table goes under `build/gen/NAME/` (design review T4, the plan's third turn) and `signoff/gen/ebbdelay.toml`, with `[vars] cell` set by `-D cell=NAME`, extracts it (`python -m ebbdelay cell` calls `signoff extract` on it) and judges it with the library's locked specification; run as the README gives it for N 1, L 1.0 um, Schmitt off (`ebd_citest_1`) and N 3, L 1.2 um, Schmitt on (`ebd_try3_1`), 2026-12-21 at 69a2937: SIGNOFF PARTIAL each, every check run passed, `spec` open only on the library's pending rows (README, "Generating a delay cell"). CI builds that cell: `tests/test_cell_command.py` |
| R6 | views rebuilt over their committed copies | fixed | every view is built under `build/`; `make views-commit` alone writes the committed copies (`cdl/`, `lef/`, `verilog/`, `docs/row-template.md`, `docs/cells.md`, `signoff/ebbdelay.cells.toml`, and the fixture's views in `tests/cases/ebd_case_break_1/`); nine `[[rebuilt]]` pairs (four at the first landing). Run once on 2026-12-20: `lef/ebd_inv_1.lef` with one pin rectangle moved 10 nm, `signoff run ... --only rebuilt` gave FAIL "lef/ebd_inv_1.lef: differs from build/lef/ebd_inv_1.lef"; the file was then restored |
| R7 | peak supply current has no second check | lands with the supply study | not yet: `todo:study:supply_noise`, `ebbdelay:spec:supply_peak` |
| R8 | CI timed on 8 cores, machine may have 2 | fixed for the landed library | `docs/ci-times.md` (`make check` on 8 cores and under `taskset -c 0,1`, with characterisation: 95 s and 139 s at e0c852f; `.ci/run` on 8 cores 438 s and `taskset -c 0,1 make check` 566 s at f35d13b, with `ebd_stbuf_1`); `signoff run -j $(nproc)` and `ebbdelay.char -j $(nproc)`, one ngspice thread a run; `tests/test_char.py::test_planned_count_of_the_landed_library` counts the planned transients by hand (256 since `ebd_stbuf_1`: 60 probes and 196 grid points) and bounds them at 2,400 (20 minutes on 2 cores at 1 s each) |
| R9 | 0.4 s per transient only at a step too coarse for 2 ps | fixed | at first `max_step_ps = 5`; since the issue "Characterisation within budget" the largest step is 0.1 of the shorter of the input's slew and the output's transition, within 5 and 50 ps (`char/ebbdelay.char.toml`), held by the accuracy table of "The design of ebbdelay", section 4, and `tests/test_char_compare.py`; least load of each table from a ladder so that both transitions reach 40 ps (`test_committed_liberty_index_and_limits`); one transient a grid point for both edges and the energy; sign-off `arcs` 18 of 18 at tt and ss (`make check`, e0c852f); 0.29 core-seconds a run (`taskset -c 0,1 make libs JOBS=2`: 130 ngspice runs in 18.6 s) |
| R10 | the Schmitt-vs-chain row cannot be met on total peak | lands with the supply study | the row `supply_vs_chain` is a stretch row (internal peak), so it gates nothing and has no pending row; `todo:study:supply_noise` |

## Second review of the plan (cases found by reading; issue "Cases from a second review of the plan")

**Case 1: `pdly_margin` swept at pin A cannot see the trigger nearing latch-up. Held.** The schematic study
`docs/studies/review2_case1.sp` (tt, 3.3 V; a 0.3/4 um and 0.6/4 um stage feeding Wang's trigger, its P
feedback pair M5/M6 swept), run with ngspice 45 on 2026-12-20, printed:

| M5/M6 W (um) | trigger VLH, VHL (V) | true margin | switching points at A (V) | margin read at A |
|---|---|---|---|---|
| 1.0 | 2.017, 0.877 | 0.266 | 1.450, 1.442 | 0.437 |
| 2.6 | 3.084, 0.877 | 0.065 | 1.450, 1.208 | 0.366 |
| 2.8 | 3.242, 0.877 | 0.018 | 1.450, 0.933 | 0.283 |
| 2.9 | latched (no switch back) | — | no switch | — |

A cell whose true margin is 0.065 reads 0.366 at A and passes the 0.15 limit. Rule for `ebd_pdly2_1`'s bench `pdly`:
vlh and vhl are read at the trigger's own input node, driven directly in the extracted netlist with code 11 set.
Done (issue "Central cell 4"): `benches/pdly.py` sweeps `xdut.trig` (labelled in the top cell) with D0 and D1 at VDD
and A at 0 V; at tt 3.3 V 25 C on the extracted cell VLH 0.745 and VHL 0.267 VDD, margin 0.255, and `pdly_margin`'s
least over its `at` is 0.174 (ss, 3.0 V, -40 C; `signoff sim ... pdly` at 5a96738). The sweep agrees with a slow
triangle transient at the same node, written apart from the bench (`tests/cases/pdly/triangle.sp`), within 10 mV on
the schematic stand-in (`tests/test_pdly.py::test_window_agrees_with_a_slow_triangle_within_10_mv`). The same sweep
at sf and fs is `benches/skew.py`'s (row R4).

**Case 2: `supply_peak_spread` takes the spread of a maximum over all cells. Held.** With the case's numbers
(cell P 300 uA, sigma 9 uA; cell Q 200 uA, sigma 30 uA; 30 samples, seed 2; `docs/studies/review2_case2.py`), the
spread of the maximum is 0.031 while Q's own is 0.142, and Q is the maximum in 0 of 30 samples. Rule for
the supply bench (not written yet): it prints the peak of each cell, code and input edge as its own figure,
and the project's configuration holds a `samples = 30`, `statistic = "sigma/mean"`, `max = 0.10` row for each,
beside the locked row. The reason of the pending row `ebbdelay:spec:supply_peak_spread` says so.

## Second turn: review of the repairs and first-routed-block issues

Rows S1-S4 landed with the first routed block (issue "The first routed block"). "make check at 3141276"
below is one run on 2026-12-20 from a clean clone (SIGNOFF OPEN: `routed` and `faults` pass; liberty, arcs
and spec open on `signoff/pending`).

| # | finding | where it stands | shown by |
|---|---|---|---|
| S1 | extra inputs can be left open in the block | fixed | `ebbdelay.block.netlist` drives the first input from the chain, other inputs of the output's function from a tie (or the chain), code and bias pins from block ports, and refuses any other pin naming cell and pin: `tests/test_block.py::test_a_new_two_input_cell_joins_the_chain_with_both_inputs_driven` (an extra `Y = !(A & B)` manifest: every instance has A and B on nets), `::test_code_and_bias_pins_come_from_block_ports`, `::test_a_pin_the_generator_cannot_drive_is_refused_by_name`. `block/flow.tcl` stops when any cell input of the linked netlist is on no net. With today's cells the chain is 480 `ebd_inv_1`, which have no second input |
| S2 | antenna data on the wrong pins or under an unread model | fixed | each pin's own gates and drains, from the drawn polygons, under `ANTENNAMODEL OXIDE1`: `tests/test_views.py::test_antenna_areas_by_hand_on_a_cell_whose_inputs_differ` (`ebd_case_break_1`: A 1.35 um2, B 1.80 um2, Y and Z drain 1.02 um2 and no gate area, each by hand). Block run at 36e5726 ("The routed block ebd_block"): `check_antennas` found 0 violating nets; the gate area that check_antennas -verbose used on net `c097` (pin `s098/A`) is 1.351 um2 (its Metal3 area 5.608 um2 over the printed ratio 4.15; OpenROAD 26Q2 prints ratios, not the area), the LEF's 1.35 um2 |
| S3 | two access sites on one Metal2 track | fixed as far as the cells allow | every signal pin of every committed library LEF offers two on-grid Via1 sites (`tests/test_access.py::test_every_committed_library_lef_offers_two_sites_a_pin`; a pin of one site fails, `::test_a_pin_of_one_site_fails`; the landing is exact to 5 nm, `::test_landing_at_and_just_inside_the_enclosure`). The cell table names `ebd_inv_1` A and Y, whose two sites each share one track: a three-site cell has one inner track a pin. Block run at 36e5726: 70 % utilisation after placement; 13 of 960 signal Via1s off the track grid, all on `ebd_inv_1` Y, whose drain bar (x 1.055-1.215 um) no Metal2 track crosses |
| S4 | the tap corner proven at one offset, and a test wrong by 2 | fixed | the tap corner mended by a pSD strip in each tie, from pSD.d1 above its ntap1 to the top edge (`tie_psd_strip_bottom`, `tie_psd_strip_height` in "Row template of ebbdelay_sg13g2_hv"). `tapcell -distance` 19.92 um, half the pitch: `tests/test_block.py::test_tapcell_distance_is_half_the_template_pitch`. The block holds a fixed ladder of taps at diagonal offsets -4 to +4 sites in an NWell-sharing and a substrate-sharing row pair (offsets found in the DEF: "The routed block ebd_block"); `routed` at 3141276: "drc/KLayout: no violation", "lvs: 960 devices match". Sign-off's fault `drop_tie_psd_strip` (the strip left out) is caught by routed:drc/KLayout, 3 pSD.a markers. The project's own stand-in: `tests/test_compile.py::test_tap_corner_keeps_psd_width_at_every_diagonal_offset` (pSD.a and pSD.b at each of -4..+4) and `::test_without_the_strip_the_neck_is_at_one_tap_width` (necks at -2 and +2 sites only, as the hand calculation gives) |
| S5 | a test fixture ships as a library cell | fixed | The manifest of `ebd_case_break_1` says `use = "fixture"` and LEF CLASS BLOCK; its views are built under `build/cases/ebd_case_break_1/` and committed in `tests/cases/ebd_case_break_1/` (`[[rebuilt]]` pairs), none in `cdl/`, `lef/`, `verilog/` (`tests/test_cells.py::test_fixture_views_stay_in_its_folder`); the generated sign-off cell list holds only library cells in `[library] cells` and the fixture as a `[[cell]]` with `row = false` and its own paths (`tests/test_cells.py::test_signoff_cell_list_follows_the_manifests`); the cell table lists library cells only. Its wells are tied by its own tie column (`tests/test_compile.py::test_tie_column_at_a_cells_end_is_drawn_as_the_tap`). `make check` at 15a6cab on 2026-12-20: `drc`, `lvs`, `lef` and `logic` pass on `ebd_case_break_1` as a cell of its own, the abutment array holds `ebd_inv_1` and `ebd_tap_1` only (its `placed.gds` has 14 gates of L 0.45 um and none of the fixture's 0.6 um B gate; the same check at 916b967 placed 12 of them), and `faults` gives "share_unequal_diffusion: caught by lvs:ebd_case_break_1" |


## Third turn: review of the generator and programmable-cell issues

Rows T3-T5 landed with the generator and `ebd_dly2_1`; T1 and T2 with `ebd_pdly2_1` (issue "Central cell 4"). ".ci/run at
8e61333" is one run on a clean clone on 2026-12-21 (HOME unset, `CI=true`).

| # | finding | where it stands | shown by |
|---|---|---|---|
| T1 | the D0/D1 fault caught for the wrong reason | fixed | `trig` is labelled on Metal1 in `ebd_pdly2_1`'s top cell (stick key `labels`, as the generator's cells); `benches/pdly.py` refuses a netlist whose `.subckt` lacks it or has other ports (`tests/test_pdly.py`), prints `margin_frac` only when both crossings were found, and still prints `step_min_frac` after a latch. The fault's build stops short of the Liberty (`make layouts schematics lefs`) and the patch swaps the committed CDL too, so LVS still matches; caught items quoted in row R3 |
| T2 | a load index per code | fixed | `ebbdelay.char` gives all of an output's arcs one index at a corner, the greatest of every side state's least load (`arcs.shared_least`), writes one timing group a side state with `when` and `sdf_cond` and a default group whose every table is the greatest of theirs point by point (`arcs.greatest`, `liberty.arc_groups`); `tests/test_char.py`: the shared index with the greater least load in each order, the default with the greater value in both orders, a side state slowest only at 3.2 ns and 100 fF that the default shows only there, and on the committed Liberty every output's groups share one index_2 whose last point is its max_capacitance. `ebd_pdly2_1`'s X: index 0.5-100 fF at tt and ss; the Verilog's specify has a conditional path a code and an `ifnone` path (`verilog/ebd_pdly2_1.v`). The bench `pdly` reads its two loads from the corner's committed Liberty and refuses an X with two index_2 |
| T3 | the generator's trigger margin is held by nothing | fixed for the cell table | bench `dly2_trigger` (`benches/hyst.py --cell ebd_dly2_1 --node trig`, a DC sweep of the trigger's own input node up and down) and the project's row `dly2_trigger_margin` (`signoff/ebbdelay.benches.toml`, min 0.20 over 3.0-3.6 V and -40-125 C at tt and ss, as `stbuf_margin`): least 0.263 at ss 3.0 V -40 C (`.ci/run` at 8e61333). A sweep that never switches back fails the bench (`tests/test_hyst.py`). A cell outside the table has the same row, `gen_trigger_margin`. sf and fs: 0.246 at fs 3.0 V -40 C ("Sizing study of ebd_dly2_1", the extracted cell; no row reads it; the product-code skew run comes with `ebd_pdly2_1`) |
| T4 | a user's cell breaks the library's sign-off | fixed | `make cell` outside the table writes only under `build/gen/NAME/`; `tests/test_cell_command.py` builds `ebd_citest_1` (N 1, L 1.0 um, Schmitt off) and shows every file of the library's build paths unchanged and the library's `signoff run --only rebuilt,liberty,lef,lvs` verdict and items unchanged; `make check`'s sign-off then runs with the cell still in `build/gen/`. Library, table, fixture and kit names are refused: `tests/test_delay.py::test_a_parameter_past_its_limit_is_refused_naming_it` (`ebd_inv_1`, `ebd_dly2_1`, `ebd_case_break_1`, `sg13g2_inv_1`). The README names the checks that judge a user's cell and why `routed`, `rebuilt` and `faults` do not |
| T5 | half the stage counts invert | fixed by construction | the input inverter stands where N is odd, so the inversions are even and X = A for every N (`tests/test_delay.py::test_the_polarity_is_fixed_by_the_input_inverter`); the written function X = A holds in a DC run of the generated schematic at N = 1 and 2, Schmitt on and off (`::test_the_written_function_holds_in_a_dc_run_of_the_schematic`); the command's `ebd_dly2_1` equals the table's by CDL bytes and by layout geometry, layer by layer (`::test_the_command_draws_the_table_cell_as_the_library_build_does`), as KLayout writes GDS timestamps |


## Fourth turn: review of the budget, repair and core-cell issues

Rows V4 and V5 landed with the issue "Characterisation within budget"; the runs are in "CI times of ebbdelay".

| # | finding | where it stands | shown by |
|---|---|---|---|
| V4 | an edit of one cell re-characterises the library | fixed | layout (`build/gds/<cell>.gds`), extraction (`build/extracted/<cell>.spice`) and each cell's Liberty fragments (`build/lib/cells/<cell>.<corner>.lib`) are targets of their own; the compiler writes GDS without timestamps, and it, the extraction rule and every writer leave a file alone where its content is unchanged. `tests/test_make.py::test_an_edit_of_one_cell_characterises_that_cell_alone`: `ebd_inv_1`'s PMOS width edited in a built copy, `make views` compiles, extracts and characterises `ebd_inv_1` alone (the characteriser's planned count: at most 128 transients, 1 logic cell) and assembles the library. The assembler refuses a missing, an extra and a garbled fragment, and assembles what one whole run writes, byte for byte (`tests/test_char_assemble.py`) |
| V5 | the budget issue's baseline was wrong | fixed | the baseline is the project's record: 465 s of `make views` on 8 cores at 5a96738 for 900 transients (4.1 core-seconds each), 596 s of unit tests and 3,597 s of faults in `.ci/run` at 4bf36d0. The savings are the step, the window, the ladder past its first point only where needed, and the fault's build (`ramp_full_swing` re-characterises `ebd_inv_1` alone, `make relib CELL=ebd_inv_1`, 21 s on one core); the tests' `make views` stays the library's one characterisation in CI |
