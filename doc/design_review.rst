Design review: the project's table
==================================

The findings of "ebbdelay — design review of the architecture" (R1–R10 of its first round, S1–S5, T1–T5 and V1–V5
of its second to fourth turns, and W1, W2 and W4 of its fifth), cases 1 and 2 of the plan's second review (C1, C2), the fixed-delay ladder (L1), hold repair (H1), the light-load index (I1) and the documents' scope (E1) have a row each below, with the
failing case in short, the fix, and the test, check or run that shows the fix holds. Severity is high where a faulty
cell, view or Liberty could pass sign-off or ship, medium where a check, build or user command fails or cannot run or
the CI budget is broken, and low where only cost or documentation is at stake.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - \#
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R1
     - With M7 cut, VHL rises to the input inverter's trip point (1.51 V), and hysteresis and margin rows of 0.10
       and 0.20 still pass (vh_frac 0.155, margin 0.39).
     - high
     - The window is held as a datasheet gives it: VT+ at least 0.6 VDD (``stbuf_upper``), VT- at most 0.4 VDD
       (``stbuf_lower``) and hysteresis at least 0.2 VDD (``stbuf_hysteresis``).
     - Fault ``cut_m7_feedback``, caught by ``spec:stbuf_lower``, and
       ``tests/test_hyst.py::test_dc_sweeps_agree_with_a_slow_triangle_within_10_mv``, run f35d13b. Figures in
       README, Cells.
   * - R2
     - With ``ebbdelay`` installed in the venv, a fault's build runs the installed compiler instead of the patched
       copy, so LVS passes and the fault can be neither caught nor pended.
     - medium
     - The venv holds third-party packages only, and Make runs ``python -m ebbdelay...`` from the root with
       ``PYTHONPATH=.``.
     - ``tests/test_tree.py::test_imported_from_the_working_tree``,
       ``tests/test_tree.py::test_not_installed_in_the_venv`` and fault ``share_unequal_diffusion``, caught by
       ``lvs:ebd_case_break_1``.
   * - R3
     - Delays of 1.00, 2.20, 2.30 and 2.40 ns meet a step of 0.10 of d00, yet the swapped 01 arc is off by 4.5 %,
       inside Liberty's 5 %. At a heavy load the code-independent output delay dilutes a 0.1 ns step below 5 % too.
     - high
     - Row ``pdly_monotonic`` holds each code step at 8 % or more of the larger code's delay, on both edges, at the
       least and greatest load of X's index. The output stage is sized for it.
     - Faults ``swap_d0_d1`` (caught by ``arcs``) and ``swap_d0_d1_steps`` (caught by ``spec:pdly_monotonic``) and
       ``tests/test_pdly.py::test_a_swapped_01_10_order_gives_a_negative_figure``, run 5a96738. Figures in README,
       The programmable delay ebd_pdly2_1.
   * - R4
     - A code-11 trigger with 2.2 um P feedback meets its margin at tt and ss but reads 0.014 at sf 3.6 V -40 C,
       and 2.3 um latches there into a stuck output.
     - high
     - ``pdly_margin`` and ``stbuf_margin`` hold over 3.0-3.6 V and -40-125 C at tt and ss. ``make skew`` reads
       every margin at sf and fs, lists each miss and fails on a latch.
     - ``tests/test_hyst.py::test_latched_high_fails_rather_than_reading_a_margin``,
       ``tests/test_pdly.py::test_a_latched_window_prints_no_margin_but_the_step`` and
       ``tests/test_skew.py::test_a_point_just_past_the_limit_is_a_miss``, runs f35d13b and 5a96738. Figures in
       Margins at the skew corners.
   * - R5
     - ``ebbdelay cell`` writes to ``build/cells/NAME/``, which sign-off never reads, so the user's cell is refused
       or, worse, the library's ``ebd_dly2_1`` layout is extracted in its place.
     - high
     - The cell table's cells are built and judged as library cells. A cell outside the table goes under
       ``build/gen/NAME/`` and is judged by ``signoff/gen/ebbdelay.toml`` from the library's committed views
       (``lib/``, ``lef/``, ``cdl/``), with only the library's layouts built.
     - ``tests/test_cell_command.py::test_a_users_cell_is_judged_from_a_fresh_clone``, runs 8e61333 and 69a2937.
       Verdicts in README, Generating a delay cell.
   * - R6
     - ``make check`` regenerates ``lef/`` and ``lib/`` in place, so a stale committed Liberty is never seen.
     - high
     - Every view is built under ``build/``, and only ``make views-commit`` writes the committed copies. Nine
       ``[[rebuilt]]`` pairs compare the two.
     - Check ``rebuilt``, shown failing once on ``lef/ebd_inv_1.lef`` with one pin rectangle moved 10 nm
       (2026-12-20). The design of ebbdelay, section 3.
   * - R7
     - A bench whose window misses the output edge reads half the peak and still passes a lone 400 uA bound, and
       a peak put on the wrong edge goes unseen.
     - high
     - Not fixed yet. The supply study will compare the peak with a plain deck, a hand bound and the charge per
       edge, and check which input edge gives the larger VDD peak.
     - Pending rows ``todo:study:supply_noise`` and ``ebbdelay:spec:supply_peak``.
   * - R8
     - Growth to an ff corner and more drives takes characterisation to about 10,000 transients, and a 45-minute
       ``make check`` on 8 cores becomes 110-140 minutes on 2, past the 120-minute cap.
     - medium
     - Each landing that adds cells, corners or points records ``taskset -c 0,1 make check`` against 45 minutes.
       Pools are sized by ``nproc``, with one ngspice thread a run.
     - ``tests/test_char.py::test_planned_count_of_the_landed_library`` (the planned count bounded at 2,400
       transients) and runs e0c852f and f35d13b in CI times.
   * - R9
     - The budget of 0.4 s a transient held only at ngspice's default step, where a 24.9 ps fall at 0.5 fF reads
       26.9 ps and takes all of sign-off's 2 ps.
     - medium
     - The largest step is 0.1 of the shorter of the input's slew and the output's transition, within 1 to 50 ps.
       Each table's least load is the ladder's first, 0.5 fF (row I1).
     - ``tests/test_char_compare.py::test_committed_liberty_lies_within_the_bounds_of_the_fixed_step``,
       ``tests/test_char.py::test_committed_liberty_index_and_limits`` and check ``arcs``, run e0c852f. The design
       of ebbdelay, section 4, and README, Liberty.
   * - R10
     - A Schmitt-on delay peaks at 227 uA and its Schmitt-off chain at 222 uA, because the output pair charging
       10 fF sets both, so the ratio stays near 1.0 whatever the sizing.
     - medium
     - Not fixed yet, and ``supply_vs_chain`` is now a stretch row on the internal peak (supply current less the
       load capacitor's), which gates nothing.
     - Pending row ``todo:study:supply_noise``. The stretch row has no pending row of its own.
   * - C1
     - ``pdly_margin`` swept at pin A cannot see the trigger nearing latch-up: a trigger whose own margin is 0.065
       reads 0.366 at A.
     - high
     - Bench ``pdly`` sweeps the trigger's own input node ``trig``, labelled in the top cell, with code 11 set.
     - ``tests/test_pdly.py::test_window_agrees_with_a_slow_triangle_within_10_mv``; run 5a96738. Figures in
       "Cases of the plan's second review", case 1.
   * - C2
     - ``supply_peak_spread`` taken over the maximum of all cells hides one cell's spread (0.031 against 0.142).
     - medium
     - Not built yet. The supply bench must print each cell, code and edge's peak as its own figure, each held to
       0.10.
     - Pending row ``ebbdelay:spec:supply_peak_spread``. Figures in "Cases of the plan's second review", case 2.
   * - S1
     - A chain generator that wires only each cell's first input leaves ``B``, code and bias pins open, and LVS
       compares open with open, so ``routed`` passes with pins never routed.
     - high
     - Every input and bias pin is driven from the chain, a tie or a block port, and a pin the generator cannot
       drive is refused by cell and pin. The flow stops on a cell input left on no net.
     - ``tests/test_block.py::test_a_new_two_input_cell_joins_the_chain_with_both_inputs_driven``,
       ``tests/test_block.py::test_code_and_bias_pins_come_from_block_ports`` and
       ``tests/test_block.py::test_a_pin_the_generator_cannot_drive_is_refused_by_name``.
   * - S2
     - A whole-cell gate sum matches ``ebd_inv_1``'s A but gives both pins of a two-input cell 3.15 um2 (true 1.35
       and 1.80). Pins under ``ANTENNAMODEL OXIDE2`` read as zero in OpenROAD.
     - high
     - Each pin carries its own gate and drain areas from the drawn polygons, under ``ANTENNAMODEL OXIDE1``.
     - ``tests/test_views.py::test_antenna_areas_by_hand_on_a_cell_whose_inputs_differ`` and the block's
       ``check_antennas``, run 36e5726. One net's gate area against the LEF in The routed block ebd_block.
   * - S3
     - In ``ebd_inv_1`` the second on-grid site of A can only be on x = 0.48 um, the first's track, so one foreign
       Metal2 wire there blocks both.
     - medium
     - Every signal pin offers two on-grid Via1 sites, on two tracks where the cell has room. The cell table names
       the pins that cannot (``ebd_inv_1`` A and Y), as a three-site cell has one inner track a pin.
     - ``tests/test_access.py::test_every_committed_library_lef_offers_two_sites_a_pin`` and
       ``tests/test_access.py::test_a_pin_of_one_site_fails``, block run 36e5726 at 70 % utilisation. Off-grid
       Via1s in The routed block ebd_block.
   * - S4
     - ``tapcell`` puts taps 2 x ``-distance`` apart, so a mend proven at one offset can move the neck to one the
       block never places. A test of distance equal to the pitch would put taps 79.68 um apart.
     - high
     - Each tie carries a pSD strip to the top edge and ``-distance`` is half the pitch. The block holds a ladder
       of taps at diagonal offsets -4 to +4 sites in an NWell-sharing and a substrate-sharing row pair.
     - Fault ``drop_tie_psd_strip``, caught by ``routed:drc/KLayout``,
       ``tests/test_block.py::test_tapcell_distance_is_half_the_template_pitch`` and
       ``tests/test_compile.py::test_tap_corner_keeps_psd_width_at_every_diagonal_offset``, run 3141276. Row
       template of ebbdelay_sg13g2_hv.
   * - S5
     - ``ebd_case_break_1``, with its broken diffusion, is in ``lef/``, ``cdl/``, ``verilog/`` and the README's
       cell table, and ``routed`` requires it in the block.
     - high
     - The fixture's manifest says ``use = "fixture"`` (LEF CLASS BLOCK), its views stay in
       ``tests/cases/ebd_case_break_1/``, and sign-off lists it as a cell of its own (``row = false``) with its own
       tie column.
     - ``tests/test_cells.py::test_fixture_views_stay_in_its_folder``,
       ``tests/test_cells.py::test_signoff_cell_list_follows_the_manifests`` and fault
       ``share_unequal_diffusion``, caught by ``lvs:ebd_case_break_1``, run 15a6cab. README, Liberty.
   * - T1
     - The margin sweep drove ``trig`` by a name the layout did not label, so ngspice made a new node, the run was
       void and ``pdly_monotonic`` caught the swap whatever the steps did. A fault build through ``make views`` also
       re-characterised the swapped cell, leaving ``arcs`` nothing to catch.
     - high
     - ``trig`` is labelled on Metal1 in the top cell, and the bench refuses a netlist without it and prints the
       margin only when both crossings are found. The fault's build stops short of the Liberty and patches the
       committed CDL too.
     - ``tests/test_pdly.py::test_a_netlist_without_trig_or_with_wrong_ports_is_refused`` and faults
       ``swap_d0_d1`` and ``swap_d0_d1_steps`` (row R3), run 5a96738.
   * - T2
     - With the least load chosen per arc, the four ``when`` arcs of ``ebd_pdly2_1`` start their index at different
       loads, so the default mixes loads and sign-off accepts it anywhere between the fastest and slowest code.
     - high
     - All of an output's arcs share one index at a corner, from the ladder's first load. Each table of the default
       group is the greatest over the side states, point by point.
     - ``tests/test_char.py::test_an_outputs_arcs_share_one_index_from_the_ladders_first_load``,
       ``tests/test_char.py::test_default_is_the_greatest_point_by_point`` and
       ``tests/test_pdly.py::test_a_liberty_with_two_index_2_for_x_is_refused``. The design of ebbdelay, section 4.
   * - T3
     - ``ebd_dly2_1``'s trigger, resized for current, falls from a margin near 0.16 at tt to 0.014 at sf 3.6 V
       -40 C, and only ``stbuf_margin`` and ``pdly_margin`` read a margin.
     - high
     - Bench ``dly2_trigger`` sweeps ``trig``, and the project's row ``dly2_trigger_margin`` holds it at 0.20 over
       3.0-3.6 V and -40-125 C at tt and ss. A cell outside the table has the same row, ``gen_trigger_margin``.
     - Row ``dly2_trigger_margin`` and
       ``tests/test_hyst.py::test_a_cell_without_the_node_is_refused_before_ngspice_runs``, run 8e61333. README,
       Cells, and Sizing study of ebd_dly2_1 for sf and fs.
   * - T4
     - ``make cell ... NAME=ebd_dlyx_1`` writes into ``build/cdl``, ``build/lef`` and ``build/lib``, so the
       library's ``rebuilt`` finds an extra file or a one-cell Liberty, and ``NAME=ebd_inv_1`` overwrites a library
       layout.
     - medium
     - A cell outside the table goes under ``build/gen/NAME/`` and is judged from the library's committed views
       (``lib/``, ``lef/``, ``cdl/``), with only the library's layouts built. Library, table, fixture and kit names
       are refused.
     - ``tests/test_cell_command.py::test_make_cell_builds_the_cell_and_the_library_layouts_alone`` (what
       ``make cell`` builds in a fresh copy, and ``make -q layouts`` up to date after it), the cell left in
       ``build/gen/`` for ``make check``'s sign-off of the library, and
       ``tests/test_delay.py::test_a_parameter_past_its_limit_is_refused_naming_it``. README, Generating a delay
       cell.
   * - T5
     - N long-L inverters and a non-inverting output give X = !A at odd N under a manifest that says X = A, so
       characterisation stops or ``logic`` fails.
     - medium
     - An input inverter stands where N is odd, so X = A for every N. GDS is compared by geometry, since KLayout
       writes timestamps.
     - ``tests/test_delay.py::test_the_polarity_is_fixed_by_the_input_inverter``,
       ``tests/test_delay.py::test_the_written_function_holds_in_a_dc_run_of_the_schematic`` and
       ``tests/test_delay.py::test_the_command_draws_the_table_cell_as_the_library_build_does``.
   * - V1
     - The long-L stage of ``ebd_dly2_1`` kicked ``trig`` to -0.89 and 3.91 V on the extracted cell at tt, and a
       short device on its drain side left the kick in place and drove the stack's inner node to -2.91 V.
     - high
     - The generator's slow stage is current-starved, with short switches at the rails and limiters whose gates are
       tied to the rails, the N limiter in pieces of at most 1.1 um and the P limiter one device of at most 3 um.
       The form was chosen by a study of excursion, delay per area and charge per edge, and the project's row
       ``node_excursion`` holds every node of each delay cell within 0.4 V of the rails.
     - "Slow-stage study of the delay cells" (form ``drain``: 5.8 V past the rails on the schematic).
       ``signoff sim signoff/ebbdelay.toml excursion`` at 9882283: 0.315 V at tt, ``ebd_dly2_1`` 0.113 V.
       ``tests/test_excursion.py``.
   * - V2
     - A ``todo:miss:`` row covers no sign-off item, so a new row that fails would end SIGNOFF FAIL, and the row
       that would cover it was not on the locked list.
     - medium
     - The locked pending list holds ``ebbdelay:spec:node_excursion`` and the trigger-margin rows of
       ``ebd_dly1_1`` and ``ebd_dly3_1``. The project's copy drops a row once nothing fails under it.
     - ``node_excursion`` passes, so its row is not in the project's copy, and ``signoff lock`` passes at
       9882283. A miss that sign-off does not judge (the delay per area of ``ebd_dly2_1``) is a strict xfail
       with its ``todo:miss:`` row, matched by ``tests/test_pending.py``.
   * - V3
     - Judging a user's cell read the library's built views (``build/gds``, ``build/lib``), so from a fresh clone
       the README's second command ended SIGNOFF FAIL. Building them would characterise the library a second time,
       about 25 minutes more on 2 cores at 16 cells.
     - medium
     - The generated cell's sign-off configuration reads the committed Liberty, LEF and CDL, which the library's
       ``rebuilt`` holds equal to the built ones. ``make cell`` builds the library's layouts and nothing else of
       the library.
     - ``tests/test_cell_command.py::test_a_users_cell_is_judged_from_a_fresh_clone`` and
       ``::test_make_cell_builds_the_cell_and_the_library_layouts_alone`` (a fresh copy runs the README's two
       commands, checks the verdict and lists what they built), in ``.ci/run`` at 47fbc03. Its cost in CI times.
   * - V4
     - Editing ``cells/ebd_inv_1/sticks.toml`` rewrites all seven GDS and re-extracts every cell, which stales
       every Liberty fragment and runs 900 transients instead of 128.
     - medium
     - Layout, extraction and each cell's Liberty fragments are targets of their own, and each output is rewritten
       only when its content changes. The compiler writes GDS without timestamps.
     - ``tests/test_make.py::test_an_edit_of_one_cell_characterises_that_cell_alone`` and
       ``tests/test_char_assemble.py::test_the_assembled_library_is_what_one_whole_run_writes``. The design of
       ebbdelay, section 4.
   * - V5
     - The budget issue's draft quoted 827 s of unit tests from a loaded machine against the record's 596 s, put
       the 465 s characterisation at 4bf36d0 instead of 5a96738, and counted a saving the tests cannot give.
     - low
     - The baseline is the record's (465 s of ``make views`` at 5a96738, 596 s of unit tests and 3,597 s of faults
       at 4bf36d0). The savings are credited to the step, the window, the ladder and the fault's build.
     - Runs 5a96738, 4bf36d0 and 63ea06c. CI times.
   * - W1
     - A ``supply`` bench built on the ``delays`` deck, whose load sits on the cell side of ``vvss``, reads a copy of
       the VDD current at VSS: ``ebd_dly2_1`` 137/154 uA into VSS against 95/209 uA at its pin, and ``ebd_inv_1``'s
       VSS peak on the wrong edge. A cell whose pin peaks near 540 uA would pass the 400 uA row.
     - high
     - Bench ``supply`` senses each rail with a 0 V source between the rail and the cell's own pin; the load and A's
       source return outside both, and the load's current comes from a sense source of its own, so the internal
       current subtracts exactly C dV/dt.
     - ``tests/test_supply.py::test_the_inverter_peaks_from_vdd_on_a_s_fall_and_into_vss_on_its_rise``,
       ``::test_a_swapped_edge_or_rail_fails_the_inverter_s_check``,
       ``::test_the_inverter_s_check_catches_the_load_inside_the_vss_sense`` (a deliberate test bug puts the load
       back inside the VSS sense; the check fails) and
       ``::test_each_peak_and_charge_agrees_with_a_meas_deck_within_2_percent``. ``make check`` at ce684c1:
       ``supply_peak`` met, 277.1 uA.
   * - W2
     - Thirty mismatch samples of every case and chain, in both the library's and the generated cell's
       configuration, add about 1,185 s to the 2-core ``make check``.
     - medium
     - Bench ``supply`` is not in the configuration both include: the library's runs it on the library's delay
       cells and the generated cell's on the user's cell alone, each at the step that follows the edge. The chains
       of the supply-noise study are not built yet (``todo:study:supply_noise``).
     - ``signoff/ebbdelay.toml`` and ``signoff/gen/ebbdelay.toml``; ``make check`` at ce684c1 (``spec`` 136 s on
       8 cores with the 30 samples). CI times.
   * - W4
     - A datasheet's Markdown twin that names the commit it was built at never equals its rebuild at the next
       commit, and a copy without ``.git`` can name no commit.
     - medium
     - Each figure names its run by command and the sha256 of the netlist and settings it read; only the PDF,
       which is not committed, adds the commit.
     - ``rebuilt`` of ``docs/datasheets/*.md`` in ``make check`` at ce684c1, and
       ``tests/test_datasheet.py::test_each_library_page_is_one_page_with_the_kit_s_gate`` (no commit in the
       Markdown).
   * - L1
     - The ladder held one fixed delay, ``ebd_dly2_1``, so ``dly1_delay``, ``dly3_delay`` and ``dly_ordering``
       could not be measured. The generator's fastest Schmitt-on cell is 1.247 ns at ss, past ``dly1_delay``'s
       1.0 ns.
     - medium
     - ``ebd_dly1_1`` (one stage, 0.5 um, inverter-pair output) and ``ebd_dly3_1`` (one stage, 7.0 um, trigger) are
       rows of the cell table, chosen by "Sizing study of the fixed delays". Bench ``delays`` prints ``dly1_ns``,
       ``dly3_ns`` and ``ratio_min``, and ``ebd_dly3_1``'s trigger has its own margin row. Each cell's delay per
       area below the kit's ``sg13g2_dlygate4sd3_1`` is a listed miss.
     - ``.ci/run`` on a clean clone of 539be8e: ``dly1_delay`` 0.589 / 0.947 ns, ``dly3_delay`` 2.361 /
       3.764 ns (tt / ss), ``dly_ordering`` 1.963, ``dly3_trigger_margin`` 0.263, ``node_excursion`` 0.315 V.
       ``tests/test_delays.py::test_bench_agrees_with_the_tt_liberty_within_1_percent``,
       ``::test_ratio_min_by_hand_from_the_tt_liberty``, ``::test_a_delay_just_past_each_limit`` and
       ``::test_ordering_just_past_1_5``.
   * - H1
     - Hold repair with every buffer of the library inserts the delay cells: with the delay, programmable-delay
       and Schmitt cells not ``dont_use``, ``repair_timing -hold`` on the hold test's block inserts one
       ``ebd_dly3_1`` a path and over-fixes by 0.94 and 1.63 ns.
     - medium
     - ``ebd_hold_1`` (input pair at L 1.0 um) leads ``ebd_buf_1`` on self-delay per area by 39 % at 0.2 ns, tt;
       ``library.tcl`` lists ``ebd_dont_use`` from the manifests' ``dont_use``, and the README says that a user's
       flow must set it. The hold test reads the inserted masters from the database.
     - ``.ci/run`` on a clean clone of 2a486af: SIGNOFF PASS, ``hold_delay`` 0.367 / 0.536 ns (tt / ss).
       ``tests/test_hold.py``: eight ``ebd_hold_1`` and nothing else, five and three on the two paths, slack
       0.038 and 0.207 ns; a planted ``ebd_buf_1`` fails the check; the figure OpenROAD ranks by, from the
       Liberty at every input slew of both corners. The run with the list emptied is ``block/hold.tcl`` by hand on
       the views committed at 2a486af.
   * - I1
     - ``ebd_inv_1``'s tt index started at 8 fF, above every library input, so OpenSTA read it driving one input
       6 ps (14 %) slow.
     - high
     - Every index starts at 0.5 fF; the largest step's floor is 1 ps.
     - ``tests/test_light_load.py``, run f9251cb.
   * - E1
     - The README's 0.287 V for ``ebd_hold_1`` held at a 0.2 ns input alone, and it didn't say that the delay cells'
       trigger acts at ``trig``, not at A.
     - low
     - Both stated.
     - README: the hold, excursion, fixed-delay and generator sections.
