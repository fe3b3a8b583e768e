# CI times

Design review R8: each landing that adds cells, corners or index points records `make check` on this
machine and under `taskset -c 0,1` (the 2-core machine that CI may get), against a budget of 45 minutes
on 2 cores. Each run started from an empty `build/` in a fresh clone beside the shared folder.

| date | commit | what ran | cores | wall time | verdict |
|---|---|---|---|---|---|
| 2026-12-20 | 4e437aa | `make check` (60 unit tests; views; `signoff run -j 8`) | 8 | 31 s | SIGNOFF OPEN |
| 2026-12-20 | 4e437aa | `taskset -c 0,1 make check` (`signoff run -j 2`) | 2 | 53 s | SIGNOFF OPEN |
| 2026-12-20 | 4e437aa | `.ci/run` with an empty HOME (venv from PyPI included) | 8 | 64 s | SIGNOFF OPEN, exit 0 |
| 2026-12-20 | 15a6cab | `make check` (122 unit tests, one of them a `make views` in a copy; views; `signoff run -j 8`) | 8 | 24 s | SIGNOFF OPEN |
| 2026-12-20 | 15a6cab | `taskset -c 0,1 make check` (`signoff run -j 2`) | 2 | 39 s | SIGNOFF OPEN |
| 2026-12-20 | 15a6cab | `.ci/run` with HOME unset, `CI=true` (venv from PyPI included) | 8 | 59 s | SIGNOFF OPEN, exit 0 |

Contents at 4e437aa: cells `ebd_inv_1`, `ebd_tap_1` and the fixture `ebd_case_break_1`; no characterisation
yet (no transients). The longest checks were drc and abutment (10 to 15 s each on 8 cores) and the one fault.

Contents at 15a6cab: the same cells; the fixture `ebd_case_break_1` is now a cell of its own (`row = false`, with
its own tie column) and no longer a row cell, so the abutment array holds the library cells only. No
characterisation yet (no transients).
