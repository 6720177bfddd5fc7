Design review
=============

This table keeps the project's design review. Each row gives a failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet points at its row in ``signoff/pending``.

The first twelve rows come from the review of the first plan (three reviewers, each hunting one kind of failure). Rows S1 to S5 are the cases of a second review of the plan, found by reading. Rows A1 to A7 come from one reviewer who read only the requirements and the plan with its amendments (``plan_changes.rst``), and who checked four of the cases with short ngspice runs. Rows B1 to B6 come from a review of the later plan changes, rows R1 to R5 from the review of the revised plan in which signoff became the only judge of the Liberty, rows C1 to C8 from the review of the whole-box fit, rows W1 to W8 from the review of the width search, rows G1 to G4 from the review of the cell-geometry networks in the plan, rows H1 to H8 from the review of how they were built, rows K1 and K2 from a review of the code of the faster solver, rows L1 to L3 from the first characterisations of the stacked and non-unate cells, and row T1 from falling delays at slow input edges.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A W/L prefactor makes the length-monotonic block fight the data
     - nfet_01v8, W = 0.65 um, Vgs = Vds = 1.8 V: Ids times L is 44.4, 57.6, 71.1 and 89.8 uA um at L = 0.15, 0.25, 0.5 and 8 um
     - high
     - Ids = Vds W exp(NN), length inside the network and, after S3, in the free group. L = 0.15 and 0.30 um carry four times the weight of the other lengths
     - ``tests/test_network.py::test_zero_at_zero_vds_and_odd_in_vds``, ``test_current_rises_with_gate_and_body_for_random_weights`` and ``tests/test_fit.py::test_weighted_lengths_carry_the_length_weight_and_zero_vds_is_left_out_of_the_log_term``
   * - 2
     - Extraction style decides the kit median
     - ngspice on the RC extraction lies a median 12.0% from the kit's tt tables over 164 points, the C extraction 4.9%
     - high
     - Characterise on the C extraction, and signoff simulates its own (``parasitics = "c"``). RC netlists serve a study report
     - ``basefetnet study-extraction`` (``reports/extraction.md``). For clkinv_8 the order is reversed: ngspice on the C netlist lies a median 8.72% from the kit and on the RC netlist 3.59%. The six-cell figures are ``plan:study:extraction-six-cells``
   * - 3
     - Our proofs and signoff's arcs could simulate different netlists
     - Extraction style alone moved one xnor2_1 arc by 5% to 15%
     - high
     - CI runs ``signoff extract`` once and compares ``netlists/c/`` with its netlists (devices, sizes, per-net capacitance within 0.1%, first 1%). Our own proofs run ngspice on those netlists
     - ``make extraction`` in CI (``basefetnet extract --compare --reference``), ``tests/test_extract.py::test_net_capacitance_limit`` and ``make proofs`` in CI (``basefetnet proof power --netlists build/extract/signoff/netlists``)
   * - 4
     - The length fault has no charge table
     - a2bb2oi_1's pull-down at L = 0.30 um is a geometry that the clean sweep never saw
     - high
     - ``lib`` owns per-geometry charge tables built in seconds for any new geometry, and names a missing one before it simulates
     - ``tests/test_charge.py::test_missing_and_prepare_in_parallel`` and ``tests/test_solver.py::test_missing_models_are_named_before_running``. The fault entry ``length_doubled_arcs`` runs in ``signoff run``, its build characterising the patched cell with the committed network of L = 0.30 um (``tests/test_length_fault.py::test_the_patched_cell_characterises_without_a_new_sweep``)
   * - 5
     - Dropping the Vds factor leaves no DC solution
     - clkinv_8 with A = 1: eight on-nfets carry about 0.43 mA each at Vds = 0
     - high
     - Logic and start states from ngspice DC with foundry models. The solver returns failed points with a reason
     - ``tests/test_solver.py::test_newton_failure_at_the_operating_point_is_a_failed_point``, ``test_newton_failure_in_a_step_is_a_failed_point``, ``test_transient_leaving_the_box_is_a_failed_point`` and the logic tests of ``tests/test_reference.py``. The fault entries ``vds_factor_gummel`` and ``vds_factor_delay`` of ``signoff/basefetnet.toml`` run in ``signoff run``, and their patched build finishes with every point of clkinv_8 A to Y failed and ``lib`` exiting 0
   * - 6
     - Sweeps and fits take about 115 minutes in CI
     - 139k points a device, 0.35 s a loss pass, about 2,200 evaluations a fit, six search candidates, three devices
     - high
     - The width search runs in ``make models`` and its networks are committed. CI refits once a device on a subsample
     - CI checks the committed networks' deck hashes (``make model-hashes``) and runs ``make refit`` (2,000 evaluations on 30,000 points a device, 4 min 39 s on two threads), which prints each refit's held-out figures beside the committed network's. ``tests/test_fit.py::test_refit_figures_are_printed_beside_the_committed_ones`` and ``test_refit_at_another_seed_or_shape_fails``
   * - 7
     - Each fault build re-characterises every cell
     - three builds of about 11 minutes each
     - high
     - Each fault build characterises only its target arcs (``lib --arcs``)
     - ``tests/test_characterize.py::test_arc_selection_reading`` and ``test_an_arc_limited_to_one_output_edge``. The four entries of the two network faults each build clkinv_8 A to Y alone, 35 to 146 s a build on this machine. The length fault's entry builds only the fall of Y from A1_N and A2_N of a2bb2oi_1 (``lib --arcs CELL:RELATED:OUTPUT:EDGE``, 6 tables)
   * - 8
     - Overshoot leaves the trained box
     - clkinv_8 at 10 ps and 0.5 fF: Y peaks at 2.24 V and dips to -0.35 V
     - medium
     - Box to Vdd + 0.5 V and +0.5 V forward bias, widened further by S5. The solver fails a point that leaves the box
     - ``tests/test_kit.py`` (box edges just inside and just past), ``tests/test_sweep.py`` (box edges reached), ``tests/test_solver.py::test_operating_point_just_past_the_box`` and ``test_transient_leaving_the_box_is_a_failed_point``
   * - 9
     - A held-out figure to reach cannot also catch a fault
     - a clean pfet_01v8_hvt that misses its figure would fail the fault check on a clean copy
     - medium
     - Figures to reach are report lines and pending rows (``models:heldout:DEVICE:FIGURE``). A separate fixed gross-error gate fails the command with "gross error" when a held-out point of a trained geometry above 1 nA per square is off by more than a factor of 2
     - ``tests/test_checks.py::test_gross_error_gate_just_past_and_just_inside``, ``test_command_fails_with_gross_error_and_passes_without``, ``test_gross_error_at_an_untrained_length_is_reported_not_gated``, ``test_missed_figures_need_their_rows_and_met_ones_none``, ``make heldout`` in CI on every committed network, and the fault entry ``swapped_inputs_heldout``, which the gate catches while the clean copy passes
   * - 10
     - A 2% split rule cannot be met where a delay crosses zero
     - kit nor3_4 C to Y fall at 1.5 ns slew runs -51.0, -42.4, -21.9 and +22.6 ps
     - medium
     - Split above 2% or 0.8 ps, whichever is larger, and judge at 13 points an axis against 5% or 2 ps
     - ``tests/test_characterize.py::test_split_just_past_the_absolute_limit``, ``test_split_just_past_the_relative_limit`` and ``test_split_where_a_delay_crosses_zero``
   * - 11
     - The export drops junction geometry
     - ngspice accepts AD, AS, PD and PS on a subcircuit that does not declare them
     - medium
     - The subcircuit declares all six geometry values. ``proof export`` fails on an undeclared parameter
     - ``basefetnet export-spice`` declares W, L, AD, AS, PD and PS (``tests/test_export.py``). The charge functions that use AD to PS are not carried yet (``plan:export:export-spice``), and ``proof export`` is ``plan:proof:export``
   * - 12
     - The export proof neither fits its bound nor its time
     - ``tran 10p`` alone misses a 0.1 ps run by 0.58 ps (1.03%)
     - medium
     - Step errors below 0.2% on both sides, shown by halving. Neurons on internal nodes, one session a cell
     - ``plan:proof:export``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Leakage, internal power and pin capacitance are written but never compared with SPICE
     - The case held. With the first networks, clkinv_8 state A wrote 0.12 pW of leakage where ngspice gives 32.5 pW. Each off pfet_01v8_hvt carries 1.5 pA of GIDL from drain to body (ngspice, tt, 25 C), which the channel current of the network leaves out
     - high
     - Junction diode and GIDL currents are tabulated per geometry from ngspice and added to the solver. signoff's arcs check compares leakage per state, pin capacitance and each pin's rise plus fall energy with ngspice within a factor of 1.35. Our split of that energy between the edges, with half of C_load Vdd^2 on each, is ``proof power``'s (``plan_changes.rst``)
     - ``tests/test_charge.py::test_off_pfet_leakage_matches_ngspice``, ``tests/test_solver.py::test_junction_currents_reach_the_operating_point_and_the_supply``, ``signoff run`` (arcs) in CI and ``basefetnet proof power`` in CI (``tests/test_proof.py``)
   * - S2
     - A failed arc is dropped from the library before the gate that should report it
     - A commit that makes one arc fail removes it, and a proof that walks the library finds nothing to judge
     - high
     - ``lib`` records every requested arc in its status file, with the failed point and reason of an arc left without a table. ``check-pending`` walks the requested arcs and fails with "delay error" for one that has no table and no row, and on a row that names an arc with a table
     - ``tests/test_characterize.py::test_failed_point_is_a_delay_error_without_its_row_and_listed_with_it``, ``tests/test_pending.py`` and ``make pending`` in CI
   * - S3
     - A network forced to fall with L cannot pass the factor-of-2 held-out gate
     - The case held. The kit's nfet carries 3.1 times more current at 0.30 um than at 0.15 um (W = 0.65 um, Vgs = 0.6 V, Vds = 0.05 V), and 2.06 times at W = 1 um
     - high
     - ln L is in the free group of the network
     - ``tests/test_network.py::test_length_is_a_free_input``. The sign check that replaces it is ``basefetnet monotonic`` (row A6), run by ``make network-checks`` in CI
   * - S4
     - Charge tables have no valid data for negative Vds when AD and AS differ
     - Swapping drain and source for Vds < 0 also swaps AD with AS, so both terminal charges jump by the difference in junction charge
     - high
     - Junction charges are separate functions of the drain and source junction voltages, and the intrinsic table covers both signs of Vds in the midpoint frame
     - ``tests/test_charge.py::test_junction_mirror_has_no_jump`` and ``test_cubic_table_is_c1_across_a_grid_line``
   * - S5
     - The voltage box leaves out the normal off state of pass gates
     - The case held for the target cells too. In the kit's mux2i_1 with S = 0 and A0 = 0, the node between the A1 and S nfets sits at 1.41 V while A1 is high, so when A1 falls that nfet sees Vgs = Vbs = -1.41 V (ngspice, tt, 25 C)
     - high
     - Vgs and Vbs reach -(Vdd + 0.5 V) in the sweeps, held-out grid, charge tables and the solver's box check, before the first networks were committed
     - ``tests/test_kit.py::test_box_edges_just_inside_and_just_past``, ``tests/test_sweep.py::test_gate_axis_is_fine_where_the_cells_switch`` and ``test_body_axis_is_even_through_the_stack_band``

Review of the plan changes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Drain and source charges swap when Vds is negative
     - For Vds < 0 ngspice reports qd and qs of the terminal that acts as drain. nfet_01v8, W = 1 um, L = 0.15 um, Vgx = 1.0 V gives the same qd at Vds = +0.02 V and -0.02 V. BSIM4 also has a kink at Vds = 0 (Cgd 0.467 fF against Cgs 0.318 fF)
     - high
     - The table exchanges the drain and source values where Vds is negative. The Vds axis crowds its nodes near zero (35 mV apart) to follow the kink, and the one-point capacitance check stays off Vds = 0
     - ``tests/test_charge.py::test_mode_swap_overlap_and_drops_in_channel_values``, ``test_real_table_passes_the_one_point_check`` and ``test_pfet_table_passes_the_one_point_check_and_mirrors``
   * - A2
     - Internal power has no rule for the end of its window, and the per-pin sum is a small difference of large numbers
     - clkinv_8 at 10 ps and 1.38 pF: each edge carries 2.238 pJ of load share, and the sum of the two edges is 0.037 pJ. Ending the rise window at 99.9% of Vdd makes the sum 12% low
     - medium
     - Windows end when the output has settled within 0.1% of its final rail, never at a threshold crossing
     - ``tests/test_measure.py::test_energy_window_ends_when_the_output_settles``, ``test_internal_energy_of_a_cycle_sums_to_supply_less_cv2``, ``tests/test_characterize.py::test_inverter_library`` (rise plus fall against a whole-cycle run within 1%) and ``basefetnet proof power`` in CI. An energy row in the error budget is ``plan:budget:energy``
   * - A3
     - Nothing in this slice removes a table that misses ngspice
     - A table 6% off ngspice at a point that signoff does not sample stays in the library
     - high
     - First fixed by ``basefetnet accept`` at every grid point. That second judge has left the product (``plan_changes.rst``). signoff's arcs check judges each table on a grid point, between grid points and at bends, and a cell or arc that it fails is left out of the library through its row in ``signoff/pending``, which ``lib`` reads
     - ``signoff run`` (arcs) in CI, ``tests/test_characterize.py::test_failed_point_is_a_delay_error_without_its_row_and_listed_with_it`` and ``tests/test_pending.py``
   * - A4
     - The list that the proofs trust is also written by ``lib``
     - A fault build whose points fail would list its own arc and so excuse it
     - medium
     - ``lib`` writes only to ``build/``. ``signoff/pending`` is changed by hand and never by a command
     - ``tests/test_pending.py``. No command writes ``signoff/pending``
   * - A5
     - The wider box trains on BSIM4's numerical floor
     - nfet W = 0.42 um, L = 0.15 um, Vds = 0.05 V: Id is 2.5e-37 A at Vgs = Vbs = -2.3 V
     - medium
     - Log-term points below a floor of 1% of the cells' smallest off-state channel current per square carry a tenth of the weight (``plan_changes.rst``). ``heldout`` reports errors in decades below 1 nA per square down to that floor, and counts the points under it apart
     - ``tests/test_fit.py::test_loss_floor_takes_the_smallest_off_current_per_square``, ``test_points_either_side_of_the_loss_floor`` and ``test_loss_floor_fails_without_its_bias_point``. The points stay in the fit at a tenth of the weight, so the decades under the floor remain large
   * - A6
     - A per-point sign check of dIds/dL is ill-posed
     - At W = 1 um, Vgs = 0.6 V, Vds = 0.05 V the foundry current changes the sign of its slope in L five times between 0.235 and 0.75 um, with a step at the 0.25 um bin edge
     - low
     - ``monotonic`` compares signs only between neighbouring sweep lengths of one kit bin that lie more than 10% apart, and only where their foundry currents differ by more than 1%, and reports a count. With the kit bins of the three devices that leaves the pair 0.25 and 0.30 um, where the committed device networks differ from the foundry sign at 5,997 to 10,198 of about 92,000 points (``models:monotonic:*:length``)
     - ``tests/test_monotonic.py::test_pairs_are_compared_only_inside_one_bin_and_far_enough_apart``, ``test_pairs_across_a_bin_edge_are_reported_not_compared``, ``test_length_compare_threshold_just_past_and_just_inside`` and ``make network-checks`` in CI
   * - A7
     - Power on input edges that do not switch the output is undefined
     - The kit's mux2i_1 carries input power tables on A0, A1 and S
     - low
     - Not needed for clkinv_8. The rule for the multi-input cells is written into their pending rows
     - ``plan:cells:sky130_fd_sc_hd__mux2i_1``

Review of the later plan changes
--------------------------------

One reviewer read the requirements and the plan with all its amendments, and checked four of the cases with short ngspice runs on the kit netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Leakage depends on ngspice's gmin, which no reference deck pins
     - clkinv_8 with A = 0 draws 26.4 pW at ngspice's default gmin of 1e-12 S and 0.47 pW at 1e-15 S, because BSIM4 adds gmin times the voltage to each junction. With A = 1, 99.7% of the leakage flows from VPB
     - high
     - The junction tables, the reference decks and the solver's leakage solution all use a small gmin (1e-15 S and 1e-18 S), and leakage is summed over every supply pin, VPB and VNB included. signoff reports both gmin values and accepts agreement with the small one
     - ``tests/test_charge.py::test_off_pfet_leakage_matches_ngspice`` and ``signoff run`` (arcs, leakage of both states) in CI
   * - B2
     - ``accept`` judges grid points only and power within a factor of 2, while signoff also samples a point between grid points and judges power within 1.35
     - A table 4.5% off at every grid point passes ``accept``, and bilinear error at a cell centre can add 2%
     - medium
     - ``accept`` has left the product. signoff's arcs check samples a point between grid points and judges power within 1.35, and it runs whole in CI, so such a table fails the build unless its row leaves it out
     - ``signoff run`` (arcs, the ``between`` items) in CI
   * - B3
     - The focus planes leave out the body bias that stacked devices see
     - In the kit's a2bb2oi_1 with B1 rising, the B2 nfet starts with Vbs = -1.41 V and Vgs = 0.39 V
     - high
     - The focus stages have left the fit. Every trained geometry is fitted over the whole box, and the sweep steps Vbs by 0.2 V from -1.4 V to 0 V
     - ``basefetnet heldout`` per Vbs band in CI (``make heldout``) and ``reports/heldout_nfet_01v8.md``. Missed figures stand as ``models:heldout:*`` rows
   * - B4
     - ``accept`` has no line in the time budget
     - About 1 s a point on one core, so six cells of 49 to 169 points an arc could take 8 to 28 minutes on 2 cores
     - medium
     - ``accept`` has left the product. The own proofs that remain print their own stage time (``proof power``, one ngspice session a table)
     - The stage times of ``.ci/run``
   * - B5
     - A spline through a junction current that spans fA to nA can ring between knots
     - At 0.1 V knots an nfet diode table gave -7.1 pA at +0.15 V where ngspice gives +0.081 pA
     - medium
     - The tables use 20 mV knots, where the current keeps its sign at every midpoint and its conductance stays positive
     - ``tests/test_charge.py::test_junction_current_keeps_its_sign_and_a_positive_conductance``
   * - B6
     - The focus stages can weaken the a2bb2oi_1 length fault
     - The doubled pull-down is at L = 0.30 um, where the focus keeps no plane, and the fault moves A1_N to Y fall by as little as 6.6%
     - medium
     - The focus stages have left the fit. L = 0.30 um is swept at the cells' widths and carries the same weight as 0.15 um, and ``heldout`` reports it as a figure to reach
     - ``reports/heldout_nfet_01v8.md`` (L = 0.3 um rows) and ``models:heldout:nfet_01v8:l0.3-*``. The fault entry ``length_doubled_arcs`` was caught by signoff's arcs check at A1_N to Y fall, +10.4% (``plan_changes.rst``, Length fault)

Review of the revised plan
--------------------------

One reviewer who had no part in the revision read the requirements and the revised plan. The rows below restate its five findings. A row whose fix is not built yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI cannot characterise a2bb2oi_1 at the solver's measured speed
     - a2bb2oi_1 has three side states on each of four arcs, 24 edge tables, about 14 minutes on 2 cores at 0.63 s a point before any split and 46 minutes after
     - high
     - CI characterises a fixed sample (clkinv_8 and nor3_4, 8 edge tables), limited by a point count in the Makefile, and the budget assumes the solver at ngspice's speed. The solver now takes 0.72 of ngspice's CPU time on clkinv_8's tables (``reports/speed.md``), and CI's ``lib`` runs with ``--point-limit 2700`` (``CI_POINT_LIMIT``), failing before a round that would pass it
     - ``tests/test_characterize.py::test_point_budget_just_past_its_limit`` and ``test_characterisation_stops_before_the_round_that_passes_the_limit``, and the characterisation stage of a clean-clone ``.ci/run`` (``plan_changes.rst``, CI sample and committed libraries). CI characterises clkinv_8 and nor3_4 (``lib --only``, 2,100 points) and takes the committed libraries of the other cells
   * - R2
     - With the Vds factor dropped, no delay is ever measured
     - Ids even in Vds and non-zero at Vds = 0 drives Y of clkinv_8 out of the box at every operating point, so every point fails and the arc gets no table
     - high
     - ``check-pending`` fails with "delay error" for a requested arc with no table and no row, and names the failed point and its reason. Each catch of the fault is its own ``[[fault]]`` entry. The patched build (2026-12-20) did not fail at the operating point as the review expected. Both leakage states and every operating point solved inside the box, and all 85 points of each edge failed in the transient (the rising output left the box at 14.8 ps, the falling output never crossed 0.9 V). A Newton iterate outside the box used to stop ``lib`` with an error from the charge tables, and is now a step cut and, if it persists, a failed point. The cell's row then names both failed edges with their counts of failed points before the input capacitance that failed with them (``plan_changes.rst``, Fault builds)
     - ``tests/test_pending.py::test_arc_without_table_or_row_is_a_delay_error_naming_the_point``, ``tests/test_characterize.py::test_failed_point_is_a_delay_error_without_its_row_and_listed_with_it`` and ``test_cell_with_every_arc_failed_writes_no_library``, ``tests/test_solver.py::test_transient_leaving_the_box_is_a_failed_point``, and the fault entries ``vds_factor_gummel`` ("odd symmetry") and ``vds_factor_delay`` ("delay error") in ``signoff run``
   * - R3
     - Committed libraries can lag the networks
     - A refit that regenerates only the sampled cells passes ``[[rebuilt]]``, while signoff passes the stale libraries of the others
     - medium
     - Each per-cell library carries the SHA-256 of its networks, netlist and sources in its header, and CI fails on a stamp that differs from the tree
     - ``tests/test_stamp.py`` (a current stamp passes, a stale netlist or network fails, missing and extra files fail, garbled stamps fail) and the ``stamps`` stage of ``.ci/run`` (``basefetnet check-stamps``)
   * - R4
     - Two own checks repeated signoff's
     - ``proof paths`` also required the Liberty to read with no warning, and CI's scan of the pending list repeated signoff's refusal of rows for missed delays, slews and medians
     - medium
     - ``proof paths`` will judge only the netlist, SPEF and SDF reads. The pending scan covers only our own gates, which may stand on the list only as their plan row until built and never after
     - ``tests/test_pending.py::test_built_gate_may_not_stand_on_the_list`` and ``test_check_fails_on_a_row_naming_a_built_gate``, and ``make pending`` in CI. ``proof paths`` is ``plan:proof:paths``
   * - R5
     - A fault whose target is left out breaks its entry
     - If clkinv_8 A to Y misses and is listed, ``lib --arcs`` writes no table, and the fault can no longer turn a passing item into a failing one
     - medium
     - ``lib`` never builds a listed arc, ``--arcs`` included, and a fault whose target is listed stands on the list by name until the target passes. ``check-pending`` reads the target arcs from the ``--arcs`` of each ``[[fault]]`` build in ``signoff/basefetnet.toml`` and fails when a target (or its cell) is listed and the row ``basefetnet:faults:NAME`` is not
     - ``tests/test_characterize.py::test_selected_arc_that_is_listed_is_never_run``, ``tests/test_pending.py::test_listed_target_needs_its_fault_row``, ``test_listed_cell_covers_the_target_arc_and_an_unlisted_target_needs_no_row`` and ``test_missing_or_garbled_configuration_fails``, and ``make pending`` in CI

Review of the whole-box fit
---------------------------

One reviewer read only the requirements and the plan with its changes for the whole-box fit (``plan_changes.rst``, from "Fit over the whole box" to "Held-out grid and its figures", as first written), and checked its cases with short ngspice runs of its own on the kit's tt models. The rows restate its eight findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tail under the loss floor is a BSIM4 clamp, and a tenth of the weight is not small
     - nfet_01v8, W = 0.42 um, L = 0.15 um, Vbs = -2.3 V: 6.5e-38 A at both Vgs = -2.3 and -1.75 V. A network that follows the real slope misses such a point by about five decades, which at a tenth of the weight outweighs some 600,000 points at 0.5%
     - high
     - The log term compares ln(Ids + F) with F the floor current times W/L, so residuals fade smoothly under the floor. Replaced before any network was committed
     - ``tests/test_fit.py::test_log_term_is_the_rmse_of_ln_current_on_training_points``, ``test_log_term_fades_below_the_loss_floor`` and ``test_loss_gradient_matches_central_differences``
   * - C2
     - The moderate-inversion band of -0.1 to +0.2 V does not span IC 0.1 to 10, and what it misses has no figure
     - pfet_01v8_hvt (slope factor 1.31) reaches IC = 0.1 at Vgs - vth = -0.43 V, so its points between 1 nA per square and IC = 2 fell in subthreshold above the floor, held to no figure
     - medium
     - Moderate inversion is -0.45 V to +0.2 V of Vgs - vth for both devices
     - ``tests/test_checks.py::test_region_edges_just_inside_and_just_past`` and ``test_region_split_against_a_hand_calculation``
   * - C3
     - The 0.1 V Vgs steps above 1.0 V hold the moderate inversion of body-biased devices
     - At Vbs = -1.4 V vth is 0.95 V (nfet_01v8, W = 0.42 um) and 1.04 V (pfet_01v8_hvt). In a nor3_4-sized pfet stack the device next to the output switches at Vsg = 1.14 V, Vsb = 0.66 V
     - medium
     - Vgs steps by 0.05 V up to 1.3 V (43 Vgs values)
     - ``tests/test_sweep.py::test_gate_axis_is_fine_where_the_cells_switch``
   * - C4
     - ``make models`` has no convergence rule, and scipy's defaults can stop a stage early. The thread count could move the result
     - The probe's loss still fell at 16,000 evaluations. scipy's default ftol and gtol end L-BFGS-B early, and blocks that depend on the thread count would change the sum
     - medium
     - ftol and gtol are 0 and maxiter equals the remaining count, and a stalled run restarts with fresh memory until a restart gains nothing. ``fit`` prints how far the loss fell over the last tenth of the evaluations. Blocks are 4096 rows whatever the thread count
     - ``tests/test_fit.py::test_a_stalled_run_is_restarted_and_a_fruitless_restart_ends_the_fit``, ``test_last_tenth_takes_the_recorded_losses_past_nine_tenths``, ``test_a_thread_pool_gives_exactly_the_same_loss_and_gradient`` and ``test_thread_count_leaves_the_fit_unchanged``. The fall over the last tenth of the last stage is in ``reports/models.md``. The committed final fits had not converged (2.28%, 2.01% and 1.14% over the last tenth), listed as ``models:convergence``
   * - C5
     - pfet_01v8 and the CI refit are left out of the new chain
     - The plan transfers pfet_01v8_hvt from pfet_01v8 and refits three devices in CI
     - medium
     - The transfer chain and pfet_01v8 were built with the width search: ``make models`` searches pfet_01v8 with transfer from nfet_01v8 and pfet_01v8_hvt with transfer from pfet_01v8, and commits all three networks. The CI refit is a part of its own and is not built
     - ``reports/search_pfet_01v8.md``, ``reports/search_pfet_01v8_hvt.md``, ``reports/transfer.md`` and ``make heldout`` in CI on the three networks, and ``make refit`` in CI, which refits the three devices along the same chain
   * - C6
     - The floor's stated reason does not match ngspice, and the floor sat too low
     - An off drain junction at 1.8 V carries 1.2e-14 A at gmin 1e-15 S, more than the off channel current. A two-high off nfet stack settles at 21 mV and a three-high pfet_01v8_hvt stack within 2 mV of Vdd, so stacks leak about as much as one device
     - low
     - The floor is the smallest off-state channel current per square of the cells' geometries, and ``plan_changes.rst`` gives these reasons
     - ``tests/test_fit.py::test_loss_floor_takes_the_smallest_off_current_per_square`` and ``test_loss_floor_fails_without_its_bias_point``
   * - C7
     - Figures are gated at widths no cell uses
     - The pfet_01v8_hvt off current per square is 8.4e-16, 1.37e-15 and 6.9e-16 A at W = 0.42, 0.65 and 1 um, and only 1 um is in a cell
     - low
     - Figures to reach are measured at the widths each device has in the C netlists, and the other widths are reported
     - ``tests/test_checks.py::test_targets_are_measured_at_the_cell_widths_only`` and ``tests/test_sweep.py::test_widths_of_one_device_in_a_folder``
   * - C8
     - Pending rows carry no measured value, and the RC check will flake
     - ``models:heldout:DEVICE:FIGURE`` rows could keep a stale figure. o21ai_2's RC netlist reads 3.787e-17 or 3.788e-17 F from run to run
     - low
     - ``heldout --pending`` fails on a row that does not carry the measured value. The RC netlists of the five cells beyond clkinv_8 are not committed
     - ``tests/test_checks.py::test_missed_figures_need_their_rows_and_met_ones_none``. The RC case stands as ``extract:rc-reproducible`` in ``signoff/pending``

Review of the width search and transfer
---------------------------------------

One reviewer read only the requirements of the width search and transfer, the plan, the lead paper's Sections 2.4 and 3, and the two sections "Width search" and "Knowledge transfer" of ``plan_changes.rst`` as first written, without the code. It checked the multiply-add counts and the range arithmetic with short runs of its own. The rows restate its eight findings and what was done with each before ``make models`` made the committed networks.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Candidates past the range depart from the plan and the paper, on one unconverged run, and a held-out figure shaped the search
     - 204 held-out points past a factor of 2 for one 23 by 11 run at 6,000 evaluations cannot tell a network that is too small from a count that is too short. The paper raises the count within its range, not past it
     - high
     - The candidates past the range stay, because the committed network must pass the held-out gate in CI, which no pending row can excuse. ``plan_changes.rst`` no longer says the paper goes past the range, gives the validation bar of the candidates inside the range as the evidence, and says that the reports cannot separate a short count from too few neurons. The choice uses validation points only
     - ``reports/search_nfet_01v8.md``, ``search_pfet_01v8.md`` and ``search_pfet_01v8_hvt.md`` (validation points past 2x and held-out gross errors of every candidate); ``tests/test_search.py::test_ladder_takes_multiples_of_the_range_top_within_the_cost_limit``
   * - W2
     - Transfer can quietly become a seeded start
     - A missing or stale source folder, or a device whose own range rounds to other shapes (N = 14.9 gives 7 to 22 and 4 to 11), would leave every candidate seeded with only a report line to show it
     - high
     - A device with a transfer source trains the source's candidates, worked out from the source's own sweep, and the search fails when one is missing, unreadable, or of another corner or shape
     - ``tests/test_search.py::test_search_fails_when_the_source_lacks_a_candidate``, ``test_search_with_a_source_candidate_of_the_wrong_shape_fails``, ``test_search_with_a_garbled_source_candidate_fails``, ``test_search_without_the_source_folder_fails`` and ``test_search_with_transfer_starts_from_the_source_candidates``
   * - W3
     - The CI refit with transfer has no named source
     - ``build/search/`` is not committed, and the committed pfet_01v8 network need not share the shape of nfet_01v8's
     - high
     - The CI refit transfers each pfet from CI's own refit of its source device, made in the same run at the committed shape, so it needs nothing from ``build/search/``. The three committed networks share one shape (69 and 33 hidden neurons). Were a pfet's committed shape to differ from its source's, ``fit`` would stop the refit with "transfer source has hidden widths", and ``refit-figures`` refuses a refit of another shape or seed than the committed network's
     - ``make refit`` in CI, ``tests/test_fit.py::test_command_transfer_with_other_widths_fails`` and ``test_refit_at_another_seed_or_shape_fails``
   * - W4
     - The choice rule preferred cost to accuracy
     - With 8 by 4 at a worst of 1.9 times and 23 by 11 at 1.1 times and a lower loss, the cheapest-first rule picks 8 by 4, while the drain-current share is already missed and the network is a small part of the solver's time
     - medium
     - The choice is the lowest validation loss among the candidates that meet the bar, or among all when none does, then the cheaper, then the narrower
     - ``tests/test_search.py::test_choice_takes_the_lowest_validation_loss_at_the_bar_in_either_order``, ``test_without_a_candidate_at_the_bar_the_lowest_validation_loss_is_chosen``, ``test_equal_losses_at_the_bar_take_the_cheaper`` and ``test_the_bar_just_past_and_on_it``
   * - W5
     - Candidates are ranked at a fixed count that has not converged
     - At 6,000 evaluations a 69 by 33 network is further from convergence than an 8 by 11 one, so the ranking can follow the count more than the capacity
     - medium
     - Not fixed. The plan fixes the count, and a count to convergence for every candidate would not fit the run. The choice's fall over the last tenth is in its report, and ``plan_changes.rst`` names the weakness
     - ``models:convergence`` in ``signoff/pending``
   * - W6
     - The inputs of Equation 8 were underdefined
     - Counting distinct Vgx values without a tolerance gives 128 against 47 at 1e-9 on a 0.05 V by 0.1 V grid, which moves N by about 0.8. The rounding of the range ends was not stated
     - low
     - n and corr are taken over the same points, values that agree to 1e-9 count once, and the range ends are rounded inward; ``plan_changes.rst`` says so
     - ``tests/test_search.py::test_counts_and_correlations_of_inputs`` and ``test_centre_and_range_against_equation_8_worked_by_hand``
   * - W7
     - The transfer report's measure was undefined
     - If the transferred start never reached the target loss, the report had no number, and it did not say that the source had spent evaluations of its own
     - low
     - The levels are the seeded start's validation loss after a quarter, a half and all of its count. A level not reached reads "not reached within N", and the source's own evaluations are given
     - ``tests/test_search.py::test_levels_count_the_evaluations_to_the_seeded_losses`` and ``test_a_level_never_reached_is_none_and_an_empty_history_fails``
   * - W8
     - The final fit and the threads were underspecified
     - A final fit on "the whole sweep" might take in the validation points, and threads in proportion to cost gave 14 threads on 8 cores
     - low
     - The final fit keeps the fixed validation points out, as every fit does. Each candidate takes a share of the cores in proportion to its cost, at least one thread (10 threads on 8 cores for the six candidates)
     - ``tests/test_fit.py::test_validation_split_is_fixed`` and ``tests/test_search.py::test_threads_are_a_share_of_the_cores_in_proportion_to_cost``

Review of the cell-geometry networks
------------------------------------

The plan's own review of the cell-geometry networks found four faults. The rows restate them with what the build did.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The refined networks still miss near threshold at low Vds, where stacks switch
     - Held-out points below Vds = 0.12 V in moderate inversion missed by a median 2.5 to 2.9% and a worst 16.6% (pfet_01v8_hvt, W = 1 um, Vds = 15 mV), between the device sweep's Vds values of 0, 30, 112 and 230 mV
     - high
     - Each cell geometry has its own sweep with 10 mV Vds steps below 0.3 V, 25 mV Vgs steps and 0.1 V Vbs steps through the cell box, and its held-out grid at the midpoints. ``heldout`` gives every cell-box figure again for Vds below 0.12 V alone. The drain-current share is measured at the biases that every cell of ``cells.txt`` visits, with the networks of their geometries
     - ``tests/test_sweep.py::test_cell_geometry_axes_step_finely_inside_the_cell_box``, ``test_a_step_just_past_the_cell_box_limit_is_refused``, the ``low-vds-*`` figures of ``reports/heldout_*_L*_W*.md`` and ``tests/test_current_share.py``
   * - G2
     - The planned refinement was not the one measured
     - The probe fitted the log term alone on the cell box in float64 at the floor F. The whole-box run cost 2.5 times as much an evaluation and the floor of F/100 was unmeasured
     - high
     - The probe's configuration was the start. The whole box at a tenth and the five-term loss were measured against it on every geometry at 2,000 evaluations, and the floor F/100 against F at 3,000, with both sets of figures in ``plan_changes.rst`` ("Cell-geometry networks" and "Floor")
     - The comparison runs of 2026-12-20 named in ``plan_changes.rst``; ``tests/test_refine.py::test_each_edge_of_the_cell_box_gives_its_weight`` and ``test_cell_box_configuration_keeps_only_the_points_inside``
   * - G3
     - One file per device turns every new geometry into a full rebuild
     - A new width changes the device deck, so every cell-geometry network sharing that file would be refined again and every library stamp would change
     - medium
     - Each cell-geometry network has its own file, its own sweep and deck hash, and its start parameters with the hash of the device network they came from. A new width still needs the device sweep and fit first (H6). A library's stamp names only the networks of its own geometries, so a new geometry changes no other cell's stamp
     - ``tests/test_refine.py::test_refinement_file_holds_its_start_geometry_and_history``, ``tests/test_sweep.py::test_geometry_decks_differ_by_geometry_and_keep_the_device_deck``, ``tests/test_stamp.py::test_a_stamp_of_other_files_fails_both_ways``
   * - G4
     - The CI refinement either overruns its line or proves nothing
     - 15,000 whole-box evaluations take about 12 minutes, and 3,000 print a median that neither confirms nor refutes the committed network
     - medium
     - CI reruns the first 1,000 evaluations of one cell-geometry network from the start parameters in its file, on two threads, and fails unless every recorded loss equals the stored one exactly. The stage misses its 1-minute line (H1)
     - ``tests/test_refine.py::test_rerun_command_fails_on_a_stored_history_changed_in_one_entry``, ``test_rerun_on_threads_gives_exactly_the_same_history`` and the ``rerun`` stage of ``.ci/run``

Review of the cell-geometry build
---------------------------------

One reviewer who had no part in the build read only the requirements, the plan with its earlier reviews, and the section "Cell-geometry networks" of ``plan_changes.rst`` as first written, before the floor was chosen, without the code. It found its cases by reading and by arithmetic. The rows restate its eight findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The CI rerun cannot fit its 1-minute line
     - 1,000 evaluations at about 0.38 s each take 380 s on one thread, and the geometry's sweep comes first. An exact match could also break if CI's BLAS picked another kernel than the run that stored the history
     - high
     - Not fixed within the line. The rerun keeps the required 1,000 evaluations and runs on two threads, which never changes a loss. It took 167 s in a clean-clone ``.ci/run`` on 2 cores, which stands in ``budget:ci:rerun``, and the whole run took 727 s. numpy runs with one BLAS thread in both runs, on the same machine
     - ``budget:ci:rerun`` in ``signoff/pending`` and the ``rerun`` stage of ``.ci/run``
   * - H2
     - "A refinement of minutes on one core" is no longer true, and 16,000 evaluations do not converge
     - The probe's median still fell from 1.05% to 0.54% between 15,000 and 50,000 evaluations, so the 0.5% rule on the loss's last tenth needs far more than 16,000
     - high
     - Not fixed. The count (16,000 then, 20,000 now) is set by the time each build had, and ``plan_changes.rst`` gives the measured wall time. Each refinement that still falls by 0.5% or more over its last tenth stands in ``signoff/pending`` with its fall. A refinement starts from the device network, not from the previous cell-geometry network
     - ``models:convergence:*`` rows in ``signoff/pending``, checked by ``basefetnet check-models --pending`` in CI
   * - H3
     - The configuration choice does not follow the rule, and 2,000 evaluations cannot carry it
     - No configuration meets the cell-box figures at 2,000 evaluations, the chosen one is worse below Vds = 0.12 V on all four geometries, and the comparison was at equal count, not equal cost
     - high
     - Written as a plan change: the choice fell back to the gross-error gate, which only the whole box at a tenth met on every geometry, and the low-Vds cost is stated. A cheaper sample of the outside was not measured
     - ``plan_changes.rst``, "Cell-geometry networks"
   * - H4
     - The floor, the off-state class and the deepest stacks miss each other
     - nand2_1 with both inputs low leaks about 0.25 F per square, below the class at or above F. At F/100 the L = 0.30 um floor is 2.3e-16 A, close to the 1e-16 A tolerance of the check points
     - medium
     - The floor went to F/100 for every geometry, so the off-state class now reaches F/100. The training currents are BSIM4's channel currents at source-driven biases and do not depend on ngspice's current tolerance, which only the check points use. Leakage of the characterised cell is judged by signoff
     - ``plan_changes.rst``, "Floor"; ``signoff run`` (leakage) in CI
   * - H5
     - The held-out grid chose the configuration and the floor
     - Both choices read held-out figures, which breaks the plan's rule that held-out points serve neither training nor search
     - medium
     - Not fixed. ``plan_changes.rst`` says so twice, so no held-out figure of the committed networks is claimed to be unseen by the choices. Choosing on the training-Vbs planes of the held-out grid and reporting on the midpoint planes was not built
     - ``plan_changes.rst``
   * - H6
     - A new width needs more than the new target
     - A cell at W = 0.55 um starts from a device network never trained there, about 1.8 times off near threshold
     - medium
     - ``refine`` refuses a geometry its device network was not trained at, and names ``make models``. The claim that ``make geometries`` is all a new cell needs holds only for a geometry whose width and length the device sweep already holds
     - ``tests/test_refine.py::test_refinement_refuses_a_geometry_the_device_network_lacks``
   * - H7
     - The evaluation times were estimates
     - 0.25 s and 0.38 s an evaluation were read from a lone benchmark and the multiply-add count
     - low
     - ``plan_changes.rst`` gives the seconds the refinements themselves recorded, with how many ran side by side
     - ``plan_changes.rst``, "Cell-geometry networks"
   * - H8
     - Plan text and stage lines are left behind
     - ``export-spice`` writes the cell-geometry networks from one model file, and CI's geometry sweeps have no stage line
     - low
     - ``export-spice`` takes one model file, a device network or a cell-geometry network, and names its subcircuit by device and geometry. The geometry sweeps run inside the ``heldout`` stage, whose time ``.ci/run`` prints, after the device sweeps of the ``refit`` stage
     - ``tests/test_export.py::test_command_writes_the_subcircuit_and_names_its_command``; the ``refit`` and ``heldout`` stages of ``.ci/run``

Code review of the faster solver
--------------------------------

One reviewer read the code of the three commits that made the solver faster and added the export (``solver``, ``charge``, ``characterize``, ``export`` and the ``gummel`` and ``monotonic`` checks), compared the new charge evaluation and solver with those of commit 5f96118 on random tables and a netlist of parallel, repeated and swapped devices, and wrote a failing script for each fault it found.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A point could stop while its output ran through its target
     - An output kicked past its target through one capacitor and pulled back through another entered the band at speed, so the time constant of that step ended the run at 276 ps, and the energy window closed at 0.26 ns instead of 24.4 ns, with no error
     - high
     - At its settling end a point must still lie inside its band, on the side it came in from and not moving away, or it runs on to its latest end and settling is looked for again
     - ``tests/test_solver.py::test_settling_that_ran_through_the_target_is_looked_for_again``
   * - K2
     - Whether a point settled in time depended on its batch
     - Every point of a batch ran to the longest ramp plus 48 ns, so a slow point with a short ramp failed alone and passed beside a point with a 1.5 ns ramp, and the outcome could change with ``--jobs``
     - low
     - The solver takes one latest end a point, and ``run_batch`` gives each point its own ramp plus 48 ns
     - ``tests/test_characterize.py::test_a_points_outcome_does_not_depend_on_its_batch`` and ``tests/test_solver.py::test_each_point_ends_by_its_own_latest_time``

Faults found while building the stacked and non-unate cells
------------------------------------------------------------

The first characterisation of a2bb2oi_1 found one fault of the solver (L1), that of xnor2_1 one of the plan (L2), and the proof of mux2i_1's power one of the solver's set-up (L3). No reviewer read this work against the plan, because it follows the plan's own sections, and L2 is not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A point whose output rests on its target never ends cleanly
     - a2bb2oi_1 A1_N to Y fall at 1.5 ns and 1.1 fF: Y sat within 1 uV of 0 V, changed sides by rounding, failed the side test at every settling end, and at its latest end stepped with a step of zero and failed ("step cut to 0 s"). Two arcs of the cell were left out
     - high
     - A distance or change within the Newton voltage tolerance has no sign in the settling tests, and a point at its latest end stops there whatever the tests say, its measurement judging the run
     - ``tests/test_solver.py::test_settling_that_runs_through_its_target_at_the_latest_end_ends_there`` and ``test_still_settled_gives_no_sign_to_a_distance_or_change_within_the_newton_tolerance`` (both fail on the solver of commit 3e6a3c3); a2bb2oi_1 characterised with nothing left out
   * - L2
     - The voltage box does not hold a floating node kicked by a fast edge
     - xnor2_1 with B = 1 and A rising in 10 ps: ngspice puts X8 at Vds = 2.425 V, 125 mV past the box, and 12 of 85 points of A to Y rise fail in our solver. Edges that leave the output held go past it too (nor3_4 by 45 mV and mux2i_1 by 32 mV in Vbs), 5 of 292 single-edge runs of the six cells in all
     - high
     - None yet. A box of 0.7 V past the rails holds every run with 50 mV to spare, and needs new device and geometry sweeps, networks and charge tables. Until then xnor2_1 and the input power of held edges are left out
     - ``reports/box_probe.md`` (``make box-report``), ``tests/test_box_probe.py``; ``plan:box:kicked-nodes``, ``plan:cells:sky130_fd_sc_hd__xnor2_1`` and ``plan:liberty:held-input-power`` in ``signoff/pending``
   * - L3
     - The solver started floating nodes at another level than our ngspice decks
     - mux2i_1 S to Y fall: the node between two off devices started from a DC solution with gmin 1e-12 S in our solver and 1e-15 S in the proof's ngspice, so our fall_power was +1.618 fJ against -1.382 fJ, 10.1% of the cycle's energy, and the rise slew of Y from A1 was 5.7% slow against signoff's ngspice
     - high
     - The solver's gmin is 1e-15 S, as in our ngspice decks. The worst ``proof power`` table fell to +0.52% of its cycle and both arcs pass signoff
     - ``make proofs`` and ``signoff run`` in CI, on mux2i_1 with every arc

Slow input edges
----------------

Row T1 is the fault behind the timing weights of the cell-geometry networks. One reviewer read that change against the requirements and the plan. The solver's junction gmin, which the same fault needed for o21ai_2 A2 to Y fall, had no such review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Networks 2 to 5% off in saturation
     - clkinv_8 fall at 1.5 ns, 4.445 fF: 35.94 against 40.54 ps
     - high
     - Vds every 50 mV, timing and off-state weights, L-BFGS-B memory 100, ngspice's junction gmin in the solver
     - ``slow_edges`` rows and ``every-point check``
