# CI times

Each landing that adds cells, corners or index points records `.ci/run` on 8 cores against 20 minutes and
`taskset -c 0,1 make check` (the 2-core machine that CI may get) against 45 minutes, and projects both to the whole
library (design review R8). Each run started from an empty `build/` in a fresh clone beside the shared folder.

| date | commit | what ran | cores | wall time | verdict |
|---|---|---|---|---|---|
| 2026-12-20 | 4e437aa | `make check` (60 unit tests; views; `signoff run -j 8`) | 8 | 31 s | SIGNOFF OPEN |
| 2026-12-20 | 4e437aa | `taskset -c 0,1 make check` (`signoff run -j 2`) | 2 | 53 s | SIGNOFF OPEN |
| 2026-12-20 | 4e437aa | `.ci/run` with an empty HOME (venv from PyPI included) | 8 | 64 s | SIGNOFF OPEN, exit 0 |
| 2026-12-20 | 15a6cab | `make check` (122 unit tests, one of them a `make views` in a copy; views; `signoff run -j 8`) | 8 | 24 s | SIGNOFF OPEN |
| 2026-12-20 | 15a6cab | `taskset -c 0,1 make check` (`signoff run -j 2`) | 2 | 39 s | SIGNOFF OPEN |
| 2026-12-20 | 15a6cab | `.ci/run` with HOME unset, `CI=true` (venv from PyPI included) | 8 | 59 s | SIGNOFF OPEN, exit 0 |
| 2026-12-20 | 3141276 | `make check` (166 unit tests; views; `make block`; `signoff run -j 8`, two faults) | 8 | 52 s | SIGNOFF OPEN |
| 2026-12-20 | 3141276 | `taskset -c 0,1 make check JOBS=2` (`make block` with 2 router threads; `signoff run -j 2`) | 2 | 88 s | SIGNOFF OPEN |
| 2026-12-20 | e0c852f | `make check` (238 unit tests; views with characterisation; `make block`; `signoff run -j 8`, three faults) | 8 | 94 s | SIGNOFF OPEN |
| 2026-12-20 | e0c852f | `taskset -c 0,1 make check JOBS=2` (`ebbdelay.char -j 2`; `signoff run -j 2`) | 2 | 139 s | SIGNOFF OPEN |
| 2026-12-20 | e0c852f | `make libs` alone (`ebbdelay.char`, 130 ngspice runs; the extracted netlists already built) | 8 | 6.3 s | Liberty written |
| 2026-12-20 | e0c852f | `taskset -c 0,1 make libs JOBS=2` | 2 | 18.6 s | Liberty written |
| 2026-12-21 | f35d13b | `.ci/run` with HOME unset, `CI=true` (venv from PyPI; 276 unit tests; views with characterisation; `make block`; `signoff run -j 8`, four faults) | 8 | 438 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | f35d13b | `taskset -c 0,1 make check JOBS=2` (`ebbdelay.char -j 2`; `signoff run -j 2`) | 2 | 566 s | SIGNOFF OPEN |
| 2026-12-21 | f35d13b | `make libs` alone (`ebbdelay.char`, 260 ngspice runs; the extracted netlists already built) | 8 | 32.4 s | Liberty written |
| 2026-12-21 | f35d13b | `taskset -c 0,1 make libs JOBS=2` | 2 | 115.5 s | Liberty written |
| 2026-12-21 | 8e61333 | `.ci/run` with HOME unset, `CI=true` (venv from PyPI; 383 unit tests and 1 listed miss, among them `make views` and a `make cell` outside the table; `make block`; `signoff run -j 8`, four faults) | 8 | 899 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 37d90a6 | `taskset -c 0,1 make check JOBS=2` (`ebbdelay.char -j 2`; `signoff run -j 2`) | 2 | 1020 s | SIGNOFF OPEN |
| 2026-12-21 | 97e4eb5 | `make libs` alone (`ebbdelay.char`, 390 ngspice runs; the extracted netlists already built) | 8 | 90.4 s | Liberty written |
| 2026-12-21 | 97e4eb5 | `taskset -c 0,1 make libs JOBS=2` | 2 | 314.5 s | Liberty written |
| 2026-12-21 | bf12b10 | `.ci/run` with HOME unset, `CI=true` (the characteriser's conditional arcs, the skew run, bench `pdly` on a stand-in; `ebd_pdly2_1` not drawn) | 8 | 906 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 5a96738 | `make views JOBS=8` after a change of `ebd_pdly2_1` (its layout, extraction and the whole characterisation, `ebbdelay.char -j 8`, 908 ngspice runs) | 8 | 465 s | views written |
| 2026-12-21 | 4bf36d0 | `.ci/run` with HOME unset, `CI=true` (488 unit tests and 2 listed misses; `signoff run -j 8`, six faults), a second clone's `.ci/run` running beside it for its last 35 minutes | 8 | 4342 s | SIGNOFF FAIL, exit 2: `faults` 5 of 6 (below) |
| 2026-12-21 | 3c7fca0 | `.ci/run` with HOME unset, `CI=true` (565 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 572 s | SIGNOFF FAIL, exit 1: `spec`, three pending rows under which nothing failed (removed at 63ea06c); every other check passed |
| 2026-12-21 | 3c7fca0 | `taskset -c 2-7 make libs JOBS=6` after the tree's `.ci/run` (the fragments and the Liberty removed; 756 transients and 8 leakage runs), a 2-core `make check` running beside it | 6 | 112.7 s | Liberty written |
| 2026-12-21 | 63ea06c | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; 565 unit tests and 8 listed misses; `signoff run -j 2`) | 2 | 1176 s | SIGNOFF OPEN |
| 2026-12-21 | 2a9c1fd | `.ci/run` with HOME unset, `CI=true` (565 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 530 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 16962f1 | `.ci/run` with HOME unset, `CI=true` (566 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 514 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 84ffcd1 | `.ci/run` with HOME unset, `CI=true`, under `taskset -c 2-7` beside a 2-core `make check` (600 unit tests and 7 listed misses, among them the fresh-clone test of a user's cell; `signoff run -j 6`, six faults) | 6 | 736 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 84ffcd1 | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; 600 unit tests and 7 listed misses; `signoff run -j 2`) | 2 | 1421 s | SIGNOFF OPEN |
| 2026-12-21 | 47fbc03 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (600 unit tests and 7 listed misses; `signoff run -j 8`, six faults) | 8 | 667 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 05e2219 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (the same tests, one make helper; `signoff run -j 8`, six faults) | 8 | 683 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 9882283 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (644 unit tests and 8 listed misses; `signoff run -j 8`, six faults; bench `excursion` new, and `gen_excursion` in the fresh-clone test) | 8 | 738 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 9882283 | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; the same tests; `signoff run -j 2`), alone on the machine | 2 | 1600 s | SIGNOFF OPEN |
| 2026-12-21 | 4ecc6b5 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (the benches' shared wave reader; the same tests and checks) | 8 | 689 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 8dc2990 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (one transient deck for three benches; the same tests and checks; unit tests 501 s against 408 s at 4ecc6b5, with nothing else running) | 8 | 813 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | ce684c1 | `.ci/run` with HOME unset, `CI=true`, under `taskset -c 2-7` beside a 2-core `make check` (721 unit tests and 8 listed misses; bench `supply` new, with the 30 samples of `supply_peak_spread`, each case a probe run and a measured run; the datasheets in `make views`; `signoff run -j 6`, six faults) | 6 | 688 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | ce684c1 | `taskset -c 0,1 make check JOBS=2` beside it | 2 | 1442 s | SIGNOFF OPEN |
| 2026-12-21 | ab694a5 | `.ci/run` with HOME unset, `CI=true`, under `taskset -c 2-7` beside a 2-core `make check` (732 unit tests; bench `supply`'s step from the Liberty, one run a case; each datasheet run parsed the kit's whole 1.7 MB Liberty) | 6 | 1110 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | ab694a5 | `taskset -c 0,1 make check JOBS=2` beside it | 2 | 1657 s | SIGNOFF OPEN |
| 2026-12-21 | 3cb1545 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (735 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 354 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 3cb1545 | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; the same tests), alone on the machine | 2 | 845 s | SIGNOFF OPEN |
| 2026-12-21 | 33e47b8 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (736 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 377 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | e05e081 | `.ci/run` with HOME unset, `CI=true`, alone on the machine (737 unit tests and 8 listed misses; `signoff run -j 8`, six faults) | 8 | 358 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 539be8e | `.ci/run` with HOME unset, `CI=true`, alone on the machine (753 unit tests and 10 listed misses; `signoff run -j 8`, six faults; the fixed delays `ebd_dly1_1` and `ebd_dly3_1` new) | 8 | 412 s | SIGNOFF OPEN, exit 0 |
| 2026-12-21 | 539be8e | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; the same tests), alone on the machine | 2 | 983 s | SIGNOFF OPEN |
| 2026-12-21 | 2a486af | `.ci/run` with HOME unset, `CI=true`, alone on the machine (784 unit tests and 10 listed misses, the hold test among them; `signoff run -j 8`, six faults; `ebd_buf_1`, `ebd_hold_1` and `ebd_tie_1` new) | 8 | 411 s | SIGNOFF PASS, exit 0 |
| 2026-12-21 | 2a486af | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; the same tests), alone on the machine | 2 | 955 s | SIGNOFF PASS |
| 2026-12-22 | f9251cb | `.ci/run` with HOME unset, `CI=true`, alone on the machine (807 unit tests and 10 listed misses, the light-load test among them; `signoff run -j 8`, six faults; every index from 0.5 fF, the step's floor 1 ps) | 8 | 466 s | SIGNOFF PASS, exit 0 |
| 2026-12-22 | f9251cb | `taskset -c 0,1 make check JOBS=2` (venv from PyPI; the same tests), alone on the machine but for three probes of under a minute each on cores 4-7 | 2 | 1117 s | SIGNOFF PASS |
| 2026-12-22 | f9251cb | `make libs JOBS=8` after that `.ci/run` (fragments, Liberty and `build/char/` removed), then again with `step_floor_ps = 5` | 8 | 85.1 s, 73.1 s | Liberty written |

Contents at 4e437aa: cells `ebd_inv_1`, `ebd_tap_1` and the fixture `ebd_case_break_1`; no characterisation
yet (no transients). The longest checks were drc and abutment (10 to 15 s each on 8 cores) and the one fault.

Contents at 15a6cab: the same cells; the fixture `ebd_case_break_1` is now a cell of its own (`row = false`, with
its own tie column) and no longer a row cell, so the abutment array holds the library cells only. No
characterisation yet (no transients).

Contents at 3141276: cells `ebd_inv_1`, `ebd_tap_1`, `ebd_fill_1`, `ebd_fill_2` and the fixture; the routed block
`ebd_block` (480 `ebd_inv_1`, 66 taps, 376 fills; its flow times on 8 and 2 cores are in
"The routed block ebd_block"); sign-off's `routed` check (13 s on 8 cores, 29 s on 2) and a
second fault, `drop_tie_psd_strip`, which re-runs the block in a copy (21 s for both faults on 8 cores, 37 s
on 2). Each run from a fresh clone beside the shared folder, with a copy of the project's venv. `.ci/run` at
this commit is not timed here; its clean-clone run is in the landing's closing note.

Contents at e0c852f: the cells of 3141276, now characterised: `ebd_inv_1` at tt and ss, 128 transients (30
probes, 98 grid points) and 2 DC leakage runs, printed as planned by the characteriser; sign-off's `liberty`,
`arcs` (sign-off prints 7 s on 8 cores, 31 s on 2; checks run side by side) and a third fault,
`ramp_full_swing`, which re-characterises in a copy (sign-off prints 48 s for `faults` on 8 cores, 46 s on 2). Against the 45-minute budget on 2
cores: 139 s.

Contents at f35d13b: the cells of e0c852f and the Schmitt buffer `ebd_stbuf_1`. Characterisation: 256 transients (60
probes, 196 grid points) and 4 DC leakage runs, as the characteriser prints; `ebd_stbuf_1`'s windows are longer than
the inverter's (its settling at the slowest slew), so `make libs` went from 6.3 to 32.4 s on 8 cores. The block holds
240 `ebd_inv_1` and 240 `ebd_stbuf_1` (sign-off's `routed` 26 s on 8 cores, 85 s on 2). Sign-off's bench `hyst` runs
10 times (2 corners, each at its own supply and temperature and at the 4 points of `stbuf_margin`'s `at`; `spec` 17 s
on 8 cores, 89 s on 2), and a fourth fault, `cut_m7_feedback`, re-runs `spec:stbuf_lower` in a copy in 5 s. The
longest part is the fault `ramp_full_swing`, which re-characterises both logic cells in a copy with one worker (its
build took 238 s of the 250 s that sign-off prints for `faults` on 8 cores; 172 s for `faults` on 2 cores). Unit
tests: 53 s on 8 cores, 166 s on 2. Against the 45-minute budget on 2 cores: 566 s.

Contents at 8e61333 (and at 97e4eb5, 69a2937 and 37d90a6, where documents and one test changed): the cells of f35d13b and the fixed delay `ebd_dly2_1`
from the generator. Characterisation: 384 transients at most (90 probes, 294 grid points) and 6 DC leakage runs, as
the characteriser prints and the Liberty header states. `ebd_dly2_1`'s delays of 1.2-1.9 ns and its settling at the
slowest slew lengthen its windows, so `make libs` went from 32.4 to 90.4 s on 8 cores and from 115.5 to 314.5 s on 2.
The least-load probe serves the cell as it stands: its small output pair gives transitions of 40 ps or more at the
ladder's first load, 0.5 fF, where its index_2 starts, and sign-off's `arcs` passes 54 of 54 items (`.ci/run` at 8e61333). The block holds 160 each of
`ebd_inv_1`, `ebd_stbuf_1` and `ebd_dly2_1`. Sign-off's benches `delays` (2 runs) and `dly2_trigger` (8) join
`hyst`. The fault `ramp_full_swing` now re-characterises three logic cells in a copy with the one core that sign-off
gives a fault's build: `faults` took 567 s of the 899 s on 8 cores. The unit tests took 250 s on 8 cores, among them
`tests/test_cell_command.py`: a `make views` (the library's views and characterisation, which `make check` then need
not build again) and a `make cell` with its own characterisation, 128 transients (about 50 s of its own on 8 cores,
a run of the test alone with the views built). On 2 cores at 37d90a6: unit tests 617 s (the test's `make views` holds
the library's characterisation, 314 s on 2 cores, which `make check` then need not repeat), `faults` 317 s as sign-off
prints it, 1020 s in all against the 45-minute budget.

Contents at 4bf36d0: the cells of 8e61333 and the programmable delay `ebd_pdly2_1`. Characterisation: 900 transients
(214 probes, 686 grid points) and 8 DC leakage runs: `ebd_pdly2_1` puts each of its four side states on the grid, and
its delays of 3-8 ns lengthen its windows: `make views` took 465 s on 8 cores at 5a96738, nearly all of it characterisation, and `make libs JOBS=4` 830 s the run before (M8 units at L 2.5). The
unit tests took 596 s on 8 cores (`tests/test_make.py` now starts its copy from the tree's built views, so the
library is characterised once in the tests, by `tests/test_cell_command.py`'s `make views`). Sign-off's checks but
`faults` took under 90 s each. `faults` took 3597 s: the fault `ramp_full_swing` re-characterises the whole library
in a copy with the one core that sign-off gives a fault's build, 908 runs, about 55 minutes alone. The run failed on
`share_unequal_diffusion`: its patched compiler shares every node, `ebd_pdly2_1` comes out 60 sites wide, and its X
pin at site 61 was past the cell's side, so the fault's build failed, which is no catch. The X pins moved to sites 58
and 59 (on X's strap in both widths); the fault's patched compiler then compiles every cell (tried on the tree after
the move). Not run: `taskset -c 0,1 make check`. From the runs above it would exceed the 45-minute budget on 2 cores:
the tests' characterisation alone is about 60 core-minutes, and `ramp_full_swing`'s one-core re-characterisation
about 55 minutes whatever the cores.

Contents at 63ea06c (and 3c7fca0): the cells of 4bf36d0, characterised under the rules of "The design of ebbdelay",
section 4: each edge from its operating point, ngspice's largest step 0.1 of the shorter of the input's slew and the
output's transition (5 to 50 ps), a window of 2.5 times the output's settling at each point, and the load ladder past
its first point only where the first gives an edge under 40 ps. The characteriser plans at most 900 transients (214
probes, 686 grid points) and ran 756, since only `ebd_inv_1` needs the whole ladder. `make libs` took 112.7 s on 6
workers, 0.89 core-seconds a transient run (wall time x workers / 756), against 4.1 at 5a96738. The unit tests took 283 s
on 8 cores and 576 s on 2, against 596 s on 8 cores at 4bf36d0. Sign-off's fault `ramp_full_swing` now characterises `ebd_inv_1`
alone and assembles the library around the other fragments (`make relib CELL=ebd_inv_1`: 21 s on one core, 128
transients, run by hand in a copy with the patch); `faults` took 102 s on 8 cores and 199 s on 2, against 3,597 s at
4bf36d0. Several grid points in one ngspice process were not tried: a process that loads the models and solves one
operating point takes about 0.1 s (`ebd_inv_1`'s leakage run), which is most of an inverter transient (0.15 s) but
under a tenth of `ebd_pdly2_1`'s (1.24 s), the cell that sets the cost.

At 16962f1 on 8 cores the unit tests took 250 s, of them 148 s in `tests/test_cell_command.py`; `faults` took 105 s.
Unit tests that took over 30 s (`make test` prints the ten longest) at 63ea06c on 2 cores:
`tests/test_cell_command.py` (452 s) runs `make views`, the library's one characterisation in CI, which `make
check` then reuses, and `make cell` of `ebd_citest_1` with its own characterisation (128 transients at most);
`tests/test_pdly.py`'s set-up of `test_the_stand_in_meets_the_sizing_study` (38 s) runs the sizing study's sweeps on
the schematic stand-in. `tests/test_make.py::test_an_edit_of_one_cell_characterises_that_cell_alone` took 22 s: it
characterises `ebd_inv_1` alone in a copy.

Each cell's measured cost (core-seconds of ngspice runs on 8 workers, from a run of the characteriser at 3c7fca0's code
and settings under a wrapper that timed each ngspice run, apart from make and not committed; its Liberty was
byte-equal to `make libs`'s) and the projection to the
whole library of 16 cells, a cell not built yet taken as its nearest built cell:

| cell | taken as | transients | core-seconds |
|---|---|---|---|
| `ebd_inv_1` | measured | 128 | 18.6 |
| `ebd_stbuf_1` | measured | 104 | 30.8 |
| `ebd_dly2_1` | measured | 104 | 81.4 |
| `ebd_pdly2_1` | measured | 420 | 518.7 |
| `ebd_tap_1`, `ebd_fill_1`, `ebd_fill_2` | measured: area only | 0 | 0 |
| `ebd_buf_1` | `ebd_stbuf_1` | 104 | 30.8 |
| `ebd_tie_1` | no input: leakage only | 0 | 0 |
| `ebd_dly1_1`, `ebd_hold_1` | `ebd_dly2_1` each | 208 | 162.8 |
| `ebd_dly3_1` | `ebd_dly2_1`, twice its windows (2-4 ns) | 104 | 162.8 |
| `ebd_sttune_1` | `ebd_stbuf_1` with four side states | 416 | 123.2 |
| `ebd_stnand2_1`, `ebd_stnor2_1` | `ebd_stbuf_1`, two arcs each | 416 | 123.2 |
| `ebd_pdly3_1` | twice `ebd_pdly2_1` | 840 | 1037.4 |
| whole library | | 2944 | 2289.7 |

With the 4 % that `make libs` spent past the runs (676 core-seconds of wall time x workers, against the 650 of the
timed run), the whole
library's characterisation is about 2,380 core-seconds: 0.81 a transient, about 300 s on 8 cores and 1,190 s on 2.
Against the runs above, that adds about 215 s to `.ci/run` on 8 cores and 850 s to `make check` on 2. Sign-off's
simulating checks (`logic`, `arcs`, `spec`) grow with the cells too: taken as twice today's (about 200 s of sign-off on
8 cores and 480 s on 2), `.ci/run` comes to about 1,000 s (17 minutes) of its 20, and `taskset -c 0,1 make check` to
about 2,500 s (42 minutes) of its 45. The 2-core figure is close to its budget: `ebd_pdly3_1` alone is 45 % of the
projected characterisation, so its index or its side states are the first place to cut by count.

Contents at 84ffcd1: the cells of 63ea06c, and the same characterisation (its tables byte-equal; each output's
`max_capacitance` is now read from them). The new cost is `tests/test_cell_command.py`, which copies the tree with
nothing built and runs the README's two commands for a user's cell: `make cell` (the library's layouts and the
cell's own characterisation, 128 transients at most) and the generated cell's sign-off, which judges the library's
cells again beside the user's (its `arcs`, `logic` and `spec` simulate every library cell). It took 120 s on 8 cores
(47fbc03), 139 s on 6 and 348 s on 2, against the 148 s and 452 s of the test it replaced, which held the library's
`make views` (now a session fixture of `tests/test_make.py`: 111 s on 8 cores, 387 s on 2). The unit tests took
372 s on 8 cores, against 250 s at 16962f1, and 882 s on 2, against 576 s at 63ea06c; `.ci/run` took 667 s, against
514 s, and the 2-core `make check` 1421 s, against 1176 s.

Projection to 16 cells, from the figures above: the generated cell's sign-off grows as the library's simulating
checks do, taken as twice today's, about 290 s more on 2 cores and 100 s more on 8. On 2 cores `make check` comes to
about 2,500 + 245 + 290 s, that is about 3,000 s (50 minutes), over its 45. On 8 cores `.ci/run` comes to about
1,000 + 153 + 100 s, about 1,250 s (21 minutes), over its 20. Neither projection is within its budget, so the
issue that adds cells must first cut by count: `ebd_pdly3_1`'s index or side states (45 % of the projected
characterisation), or the fresh-clone test's judgement of the library's own cells. The generated cell's
configuration can't leave those out: the specification's rows need the library's benches on its cells, and
abutment needs every row cell.

Contents at 9882283: the same cells, with `ebd_dly2_1` redrawn (its slow stage current-starved, 25 sites), and the
bench `excursion`, which runs 6 transients of 40 ns at each corner (`ebd_dly2_1`, `ebd_stbuf_1` and the four codes
of `ebd_pdly2_1`), in the library's sign-off and again in the generated cell's, which also runs `gen_excursion` on
the user's cell. At tt the bench took 21 s of wall time on 2 cores. The unit tests took 415 s on 8 cores, against
372 s at 47fbc03, and 1005 s on 2, against 882 s at 84ffcd1. Their longest parts on 2 cores were the library's
`make views` (427 s, against 387 s) and the fresh-clone test (406 s, against 348 s). `.ci/run` took 738 s, against
683 s at 05e2219, and the 2-core `make check` 1600 s, against 1421 s.

Projection to 16 cells, again: the runs above add 55 s on 8 cores and 179 s on 2 to the last projection's bases, and
the bench `excursion` grows with the delay cells and their codes, which the doubling of sign-off's simulating checks
already counts. On 2 cores `make check` comes to about 3,000 + 179 s, about 3,180 s (53 minutes), over its 45. On 8
cores `.ci/run` comes to about 1,250 + 55 s, about 1,300 s (22 minutes), over its 20. Both measured runs are within
budget and both projections are over it, as at 84ffcd1, so the issue that adds the fixed delays must first cut by
count, as that record says.

Contents at 3cb1545: the same cells, and three new costs. Bench `supply` runs one 40 ns transient a case (the four
cases of `ebd_pdly2_1`, `ebd_dly2_1` and `ebd_stbuf_1`) at a step read from the cell's Liberty, at ss, at tt and in
the 30 mismatch samples of `supply_peak_spread` at tt: 32 runs of 6 cases, 173 core-seconds (`signoff sim
signoff/ebbdelay.toml supply` at c19936a, 36 s on 6 cores), against about 270 core-seconds when each case also ran a
probe at the characteriser's ceiling step (ce684c1). The generated cell's configuration runs it on the user's cell
alone, 32 runs of one case. The datasheets (`make datasheets`, in `make views`) run `supply`, `excursion` and `hyst` at
tt and ss on each case and `supply` on the kit's three gates at two corners: 66 core-seconds, 15 s on 6 workers, once
the kit's Liberty was read one cell at a time (each run had parsed all 1.7 MB of it, about 90 s of one core, which
made the ab694a5 runs slow: the tests made the library's pages three times, in the tree's `make views` and in the two
copies of `tests/test_make.py`, which did not copy the pages, and `make cell`'s page once). Sign-off's `spec` took 64 s on 8 cores and 234 s on 2; the unit tests 203 s and
496 s; the two longest, the library's `make views` and the fresh-clone test, 69 and 57 s on 8 cores and 211 and 211 s
on 2. These runs were much faster than the records above at 9882283 (738 and 1600 s), with no change that accounts
for it in this landing: the machine ran nothing else, and the runs of ce684c1 and ab694a5 ran two clones side by
side.

Projection to 16 cells: bench `supply` and the datasheets grow with the delay cases, from 6 today to 17 (`ebd_dly1_1`,
`ebd_dly3_1`, `ebd_hold_1` and the eight codes of `ebd_pdly3_1`): 173 x 17 / 6 = 490 and 66 x 17 / 6 = 187
core-seconds, 438 more, about 220 s on 2 cores and 55 s on 8. With the growth that the record at 9882283 projected
for the other parts (1,580 s on 2 cores, 562 s on 8, from costs measured on the slower runs, so an upper bound here),
`taskset -c 0,1 make check` comes to about 845 + 1,580 + 220 = 2,645 s (44 minutes) of its 45, and `.ci/run` on 8
cores to about 354 + 562 + 55 = 971 s (16 minutes) of its 20. Both are within budget; the 2-core one by one minute,
so the issue that adds `ebd_pdly3_1` must still cut its index or side states first, as that record says. The cut
made here was by count: one ngspice run a case in bench `supply`, not two.

Contents at 539be8e: the cells of 3cb1545 and the fixed delays `ebd_dly1_1` (14 sites) and `ebd_dly3_1` (37 sites),
each a row of the cell table. The characteriser plans at most 1,156 transients (274 probes, 882 grid points) and 12
leakage runs for the six logic cells. Run alone with 8 workers after the clean clone's `.ci/run`, `ebd_dly1_1` ran 116
transients in 5.6 s and `ebd_dly3_1` 104 in 11.3 s, at most 45 and 90 core-seconds (wall time x workers), against the
162.8 core-seconds that the projection at 63ea06c took for each. `ebd_dly2_1` took 7.9 s the same way. Bench
`delays` runs 3 cells and the benches `excursion` and `supply` 8 cases each, against 1 and 6, and the block holds
80 of each of the six logic cells. Against 3cb1545, the unit tests took 252 s on 8 cores (203 s before) and
595 s on 2 (496 s), and their two longest parts were the library's `make views` in the set-up of
`tests/test_datasheet.py::test_the_committed_skew_report_reads_every_code` (102 s on 8 cores, 289 s on 2) and the
fresh-clone test (67 s and 214 s). Sign-off's `spec` took 72 s on 8 cores and 267 s on 2 (64 and 234 s before).
`.ci/run` took 412 s, 58 s more than at 3cb1545, and the 2-core `make check` took 983 s, 138 s more.

Projection to 16 cells: the projection at 3cb1545 gave the two cells about 380 s on 2 cores. That figure is their
characterisation (2 x 162.8 core-seconds, 169 s), two ninths of the doubled simulating checks (107 s) and of the
generated cell's sign-off (64 s), and two elevenths of the growth of bench `supply` and the datasheets (40 s). On 8
cores it gave them about 118 s. They took 138 s and 58 s. With the rest of that projection as it stood,
`taskset -c 0,1 make check` comes to about 983 + (2,645 - 845 - 380) = 2,403 s (40 minutes) of its 45, and
`.ci/run` on 8 cores to about 412 + (971 - 354 - 118) = 911 s (15 minutes) of its 20. Both are within budget. The
issue that adds `ebd_pdly3_1` must still cut its index or side states by count, as the records above say, because
that cell is most of what remains.

Contents at 2a486af: the cells of 539be8e and `ebd_buf_1` (5 sites), `ebd_hold_1` (6 sites) and `ebd_tie_1` (5
sites). The characteriser plans at most 1,412 transients (334 probes, 1,078 grid points) and 18 leakage runs for the
nine logic cells; on the clean clone 1,196 ran (the decks under `build/char/`): 116 for `ebd_buf_1`, 104 for
`ebd_hold_1` and none for `ebd_tie_1`, which has its two leakage runs alone. Bench `delays` runs 4 cells and the
benches `excursion` and `supply` 9 cases each, against 3 and 8. The block holds 60 of each of the eight chain cells
and one tie, against 80 of each of six, so it has fewer of the largest cells than before. The hold test runs the OpenROAD
flow once and OpenROAD's Python three times, about 3 s in all (in the working tree). Against 539be8e, the unit tests took 246 s on 8 cores (252 s before) and 580 s
on 2 (595 s), and sign-off's `spec` 75 s and 251 s (72 and 267 s). `.ci/run` took 411 s and the 2-core `make check`
955 s, 1 s and 28 s less than at 539be8e: within the runs' spread, the three cells cost no time that shows.

Projection to 16 cells: the projection at 539be8e allowed for these three cells and found 2,403 s on 2 cores and
911 s on 8. Keeping the whole of its allowance for what is not built (`ebd_sttune_1`, `ebd_stnand2_1`, `ebd_stnor2_1`
and `ebd_pdly3_1`), and so counting the three cells twice, `taskset -c 0,1 make check` comes to at most 955 +
(2,403 - 983) = 2,375 s (40 minutes) of its 45, and `.ci/run` on 8 cores to at most 411 + (911 - 412) = 910 s (15
minutes) of its 20. Both are within budget. The issue that adds `ebd_pdly3_1` must still cut its index or side states
by count, as the records above say.

Contents at f9251cb: the cells of 2a486af. Every output's index runs from 0.5 fF to 100 fF, and ngspice's largest step
has a floor of 1 ps instead of 5 ps; the count of transients is the same (1,196 ran on the clean clone). The floor
lengthens the 0.04 ns row of every cell (4 ps steps, not 5) and the small loads of the fast outputs, and `make libs`
took 85.1 s on 8 cores against 73.1 s with the old floor, 16 % more. The library is characterised in a test's `make
views` twice in CI (the tests' own tree and the datasheet test's copy), and in the fault `ramp_full_swing` and the
fresh-clone test in part. Against 2a486af the unit tests took 294 s on 8 cores (246 s before) and 664 s on 2 (580 s),
and sign-off's `spec` 75 s and 315 s (75 and 251 s). `.ci/run` took 466 s and the 2-core `make check` 1,117 s, 55 s
and 162 s more.

Projection to 16 cells: keeping the allowance of the projection at 539be8e for what is not built, as at 2a486af,
`taskset -c 0,1 make check` comes to at most 1,117 + (2,403 - 983) = 2,537 s (42 minutes) of its 45, and `.ci/run`
on 8 cores to at most 466 + (911 - 412) = 965 s (16 minutes) of its 20. Both are within budget, with 3 minutes to
spare on 2 cores. That allowance was made at the 5 ps floor, and the cells not built will characterise about 16 %
longer than it counts, which these figures leave out. The issue that adds `ebd_pdly3_1` must still cut its index or
side states by count.
