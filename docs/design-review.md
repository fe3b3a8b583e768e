# Design review: the project's table

One row for each finding R1–R10 of the architecture's design review ("ebbdelay — design review of the
architecture", its table), naming the test or run that shows the fix holds, or the issue where it lands.
Then the cases of the plan's second review. "Sign-off" below is `signoff run signoff/ebbdelay.toml -j 8`
as run by `make check` on 2026-12-20 (SIGNOFF OPEN, every failure on `signoff/pending`).

| # | finding | where it stands | shown by |
|---|---|---|---|
| R1 | cutting M7 passes the hysteresis rows | lands with the Schmitt buffer ebd_stbuf_1 (issue "Central cell 2") | not yet: `signoff/pending` rows `ebbdelay:spec:stbuf_*` and `todo:fault:cut_m7_feedback` |
| R2 | fault patches never reach an installed generator | fixed | `tests/test_tree.py` (ebbdelay imported from the working tree; no `ebbdelay` distribution in the venv); Make runs `python -m ebbdelay...` with `PYTHONPATH=.`; sign-off's fault `share_unequal_diffusion` is caught (`faults`: "caught by lvs:ebd_case_break_1"), so the patched compiler is the one that ran |
| R3 | a D0/D1 swap hides inside Liberty's 5 % | lands with ebd_pdly2_1 | not yet: `ebbdelay:spec:pdly_monotonic`, `todo:fault:swap_d0_d1` |
| R4 | the widest code latches at corners no check runs | lands with ebd_stbuf_1 (`stbuf_margin` over `at`) and ebd_pdly2_1 (`pdly_margin`, sf/fs run); see also second review, case 1 | not yet: `ebbdelay:spec:stbuf_margin`, `ebbdelay:spec:pdly_margin` |
| R5 | generated cells sit where sign-off never looks | lands with the generator | not yet: `todo:generator:cell_from_parameters` |
| R6 | views rebuilt over their committed copies | fixed | every view is built under `build/`; `make views-commit` alone writes the committed copies (`cdl/`, `lef/`, `verilog/`, `docs/row-template.md`, `docs/cells.md`, `signoff/ebbdelay.cells.toml`, and the fixture's views in `tests/cases/ebd_case_break_1/`); nine `[[rebuilt]]` pairs (four at the first landing). Run once on 2026-12-20: `lef/ebd_inv_1.lef` with one pin rectangle moved 10 nm, `signoff run ... --only rebuilt` gave FAIL "lef/ebd_inv_1.lef: differs from build/lef/ebd_inv_1.lef"; the file was then restored |
| R7 | peak supply current has no second check | lands with the supply study | not yet: `todo:study:supply_noise`, `ebbdelay:spec:supply_peak` |
| R8 | CI timed on 8 cores, machine may have 2 | partly: timing recorded | `docs/ci-times.md` (`make check` on 8 cores and under `taskset -c 0,1`); `signoff run -j $(nproc)`; the count bound on planned transients lands with characterisation (issue "Characterisation") |
| R9 | 0.4 s per transient only at a step too coarse for 2 ps | lands with characterisation | not yet: `ebbdelay:liberty`, `ebbdelay:arcs` |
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

A cell whose true margin is 0.065 reads 0.366 at A and passes the 0.15 limit. Rule for `ebd_pdly2_1`'s bench `pdly`
(not built yet): vlh and vhl are read at the trigger's own input node, driven directly in the extracted
netlist with code 11 set; the same bench gives `pdly_margin` and the sf and fs margins of the datasheet. The
reason of the pending row `ebbdelay:spec:pdly_margin` says so.

**Case 2: `supply_peak_spread` takes the spread of a maximum over all cells. Held.** With the case's numbers
(cell P 300 uA, sigma 9 uA; cell Q 200 uA, sigma 30 uA; 30 samples, seed 2; `docs/studies/review2_case2.py`), the
spread of the maximum is 0.031 while Q's own is 0.142, and Q is the maximum in 0 of 30 samples. Rule for
the supply bench (not written yet): it prints the peak of each cell, code and input edge as its own figure,
and the project's configuration holds a `samples = 30`, `statistic = "sigma/mean"`, `max = 0.10` row for each,
beside the locked row. The reason of the pending row `ebbdelay:spec:supply_peak_spread` says so.

## Second turn: review of the repairs and first-routed-block issues

Rows S1-S4 land with the first routed block (issue "The first routed block"); they are not built yet.

| # | finding | where it stands | shown by |
|---|---|---|---|
| S5 | a test fixture ships as a library cell | fixed | The manifest of `ebd_case_break_1` says `use = "fixture"` and LEF CLASS BLOCK; its views are built under `build/cases/ebd_case_break_1/` and committed in `tests/cases/ebd_case_break_1/` (`[[rebuilt]]` pairs), none in `cdl/`, `lef/`, `verilog/` (`tests/test_cells.py::test_fixture_views_stay_in_its_folder`); the generated sign-off cell list holds only library cells in `[library] cells` and the fixture as a `[[cell]]` with `row = false` and its own paths (`tests/test_cells.py::test_signoff_cell_list_follows_the_manifests`); the cell table lists library cells only. Its wells are tied by its own tie column (`tests/test_compile.py::test_tie_column_at_a_cells_end_is_drawn_as_the_tap`). `make check` at 15a6cab on 2026-12-20: `drc`, `lvs`, `lef` and `logic` pass on `ebd_case_break_1` as a cell of its own, the abutment array holds `ebd_inv_1` and `ebd_tap_1` only (its `placed.gds` has 14 gates of L 0.45 um and none of the fixture's 0.6 um B gate; the same check at 916b967 placed 12 of them), and `faults` gives "share_unequal_diffusion: caught by lvs:ebd_case_break_1" |

