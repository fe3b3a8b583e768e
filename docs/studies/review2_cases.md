# Cases of the plan's second review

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

