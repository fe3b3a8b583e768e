# ebbdelay

Thick-oxide (3.3 V) delay, hold-fix and programmable-delay cells for IHP SG13G2
(`ebbdelay_sg13g2_hv`), and the Python 3.11 generator that makes them: `sg13_hv_nmos` and
`sg13_hv_pmos` devices, drawn from stick diagrams by the project's own compiler on a 12-track
(5.04 um) row of 0.48 um sites. The plan and its corrections are in the architecture and its design review;
the project's copy of the review table is `docs/design-review.md`.

## Set-up

```
make          # every view of every cell, built under build/ (layouts, schematics, LEF, Verilog, row template)
make check    # the unit tests, then sign-off: signoff run signoff/ebbdelay.toml -j $(nproc)
```

`make` creates `.venv` (Python 3.11, third-party packages only, pinned in `requirements.txt`) on first
use; the project itself is never installed: Make runs `python -m ebbdelay...` from this folder with
`PYTHONPATH=.`. `make views-commit` refreshes the committed views (`cdl/`, `lef/`, `verilog/`,
`docs/row-template.md`) from `build/`. `.ci/run` installs everything it uses and runs `make check`.

The machine needs the kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout, Magic, Netgen and ngspice, and the
sign-off command **`signoff`**, a tool this project needs and does not ship. Sign-off is its last line:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints; no release is cut while that list holds a row.

## Layout

| path | what |
|---|---|
| `ebbdelay/rules.py` | the kit's rule table, read at run time |
| `ebbdelay/row.py` | the row template, each number with its binding rule (`docs/row-template.md`) |
| `ebbdelay/sticks.py`, `ebbdelay/compile.py` | stick diagrams and their compiler (klayout.db) |
| `ebbdelay/circuits/` | schematics (hdl21 + ihp-hdl21) |
| `ebbdelay/views/` | LEF and Verilog writers |
| `cells/<cell>/sticks.toml` | the stick diagram of each fixed cell |
| `cdl/ lef/ verilog/` | committed views, each generated (its header names the generator) |
| `signoff/` | `ebbdelay.toml` (configuration), `ebbdelay.limits.toml` (locked specification), `pending` |
| `tests/` | unit tests; `tests/cases/` own inputs; `tests/faults/` planted bugs for sign-off's faults check |

## Cells

| cell | function | size (um) | devices |
|---|---|---|---|
| `ebd_inv_1` | Y = !A | 1.44 x 5.04 | sg13_hv_nmos 1.0/0.45, sg13_hv_pmos 2.0/0.45 |
| `ebd_tap_1` | ntap1 to VDD, ptap1 to VSS | 0.96 x 5.04 | ties only; the logic cells are tapless |
| `ebd_case_break_1` | test fixture: Y = !A, Z = !B with a broken diffusion node | 2.88 x 5.04 | 2 + 2 |

Area beside the kit: `ebd_inv_1` is 7.26 um2 (sign-off's `lvs` figure `ebd_inv_1.area_um2`), the kit's 1.2 V
`sg13g2_inv_1` 5.44 um2 (1.44 x 3.78 um, its LEF); the kit has no 3.3 V core inverter. Taps: at most 83 sites
(39.84 um) apart (`docs/row-template.md`).

`ebd_case_break_1` is a fixture of the stick compiler's tests and of sign-off's fault
`share_unequal_diffusion`, listed in sign-off like any cell so that its LVS is run.
