Design review
=============

This table keeps the project's design review. Each row gives a failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet points at its row in ``signoff/pending``.

The first twelve rows come from the review of the first plan (three reviewers, each hunting one kind of failure). Rows S1 to S5 are the cases of a second review of the plan, found by reading. Rows A1 to A7 come from one reviewer who read only the requirements and the plan with its amendments (``plan_changes.rst``), and who checked four of the cases with short ngspice runs.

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
     - Ids = Vds W exp(NN), length inside the network and, after S3, in the free group. L = 0.15 um weighted highest
     - ``tests/test_network.py::test_zero_at_zero_vds_and_odd_in_vds``, ``test_current_rises_with_gate_and_body_for_random_weights`` and ``tests/test_fit.py::test_short_length_is_weighted_highest_and_zero_vds_is_left_out_of_the_log_term``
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
     - CI compares ``netlists/c/`` with ``signoff extract`` (devices, sizes, per-net capacitance within 1%)
     - ``make extraction`` in CI (``basefetnet extract --compare``) and ``tests/test_extract.py``. The proofs that run on the ``signoff extract`` netlists are ``plan:proof:timing`` in ``signoff/pending``
   * - 4
     - The length fault has no charge table
     - a2bb2oi_1's pull-down at L = 0.30 um is a geometry that the clean sweep never saw
     - high
     - ``lib`` owns per-geometry charge tables built in seconds for any new geometry, and names a missing one before it simulates
     - ``tests/test_charge.py::test_missing_and_prepare_in_parallel`` and ``tests/test_solver.py::test_missing_models_are_named_before_running``. The fault itself is ``plan:faults:a2bb2oi-length``
   * - 5
     - Dropping the Vds factor leaves no DC solution
     - clkinv_8 with A = 1: eight on-nfets carry about 0.43 mA each at Vds = 0
     - high
     - Logic and start states from ngspice DC with foundry models. The solver returns failed points with a reason
     - ``tests/test_solver.py::test_newton_failure_at_the_operating_point_is_a_failed_point``, ``test_newton_failure_in_a_step_is_a_failed_point`` and the logic tests of ``tests/test_reference.py``. The fault is ``plan:faults:vds-factor``
   * - 6
     - Sweeps and fits take about 115 minutes in CI
     - 139k points a device, 0.35 s a loss pass, about 2,200 evaluations a fit, six search candidates, three devices
     - high
     - The width search runs in ``make models`` and its networks are committed. CI refits once a device on a subsample
     - CI checks the committed networks' deck hashes (``make model-hashes``). The refit is ``plan:ci:refit``
   * - 7
     - Each fault build re-characterises every cell
     - three builds of about 11 minutes each
     - high
     - Each fault build characterises only its target arcs (``lib --arcs``)
     - ``tests/test_characterize.py::test_arc_selection_reading``. The fault entries are ``plan:faults:*``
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
     - Figures to reach are report lines and pending rows. A separate fixed gross-error gate fails the command
     - ``plan:checks:heldout``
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
     - ``plan:export:export-spice`` and ``plan:proof:export``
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
     - Junction diode and GIDL currents are tabulated per geometry from ngspice and added to the solver. ``accept`` compares leakage per state, internal power per edge and pin capacitance with ngspice within a factor of 2, and signoff's arcs check compares them within a factor of 1.35. The load's share is half of C_load Vdd^2 on each output edge (``plan_changes.rst``)
     - ``tests/test_charge.py::test_off_pfet_leakage_matches_ngspice``, ``tests/test_solver.py::test_junction_currents_reach_the_operating_point_and_the_supply``, ``basefetnet accept`` in ``make`` (``reports/accuracy_tt.md``) and ``signoff run`` (arcs) in CI
   * - S2
     - A failed arc is dropped from the library before the gate that should report it
     - A commit that makes one arc fail removes it, and a proof that walks the library finds nothing to judge
     - high
     - ``lib`` records every left-out arc in its status file. CI fails when a left-out cell or arc is not named in the committed ``signoff/pending`` and when a row there names one that is no longer left out. ``proof timing`` will walk the requested arcs
     - ``tests/test_characterize.py::test_failed_point_leaves_the_arc_out``, ``tests/test_pending.py`` and ``basefetnet check-pending`` in CI (``make characterise``). ``proof timing`` is ``plan:proof:timing``
   * - S3
     - A network forced to fall with L cannot pass the factor-of-2 held-out gate
     - The case held. The kit's nfet carries 3.1 times more current at 0.30 um than at 0.15 um (W = 0.65 um, Vgs = 0.6 V, Vds = 0.05 V), and 2.06 times at W = 1 um
     - high
     - ln L is in the free group of the network
     - ``tests/test_network.py::test_length_is_a_free_input``. The sign check that replaces it is ``plan:checks:monotonic``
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
     - ``tests/test_kit.py::test_box_edges_just_inside_and_just_past`` and ``tests/test_sweep.py::test_bias_axes_reach_the_box_edges``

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
     - ``tests/test_measure.py::test_energy_window_ends_when_the_output_settles`` and ``test_internal_energy_of_a_cycle_sums_to_supply_less_cv2``, and the per-edge power ratios of ``accept`` in CI. An energy row in the error budget is not written yet
   * - A3
     - Nothing in this slice removes a table that misses ngspice
     - A table 6% off ngspice at a point that signoff does not sample stays in the library
     - high
     - ``basefetnet accept`` runs ngspice at every grid point of every table before the merge, sets aside a cell with a miss of 5% or 2 ps and records it, and ``check-pending`` fails CI unless ``signoff/pending`` names it with its error
     - ``tests/test_accept.py``, ``tests/test_reference.py`` and ``make lib`` and ``make pending`` in CI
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
     - Log-term points below 1 nA per square carry a tenth of the weight, and the held-out figures count them in decades
     - ``basefetnet/fit.py`` (``BELOW_FLOOR_WEIGHT``) and ``tests/test_fit.py::test_relative_figures_floor_edge_and_bad_points``. The points stay in the fit at a tenth of the weight, so the held-out decades there remain large
   * - A6
     - A per-point sign check of dIds/dL is ill-posed
     - At W = 1 um, Vgs = 0.6 V, Vds = 0.05 V the foundry current changes the sign of its slope in L five times between 0.235 and 0.75 um, with a step at the 0.25 um bin edge
     - low
     - The rule for ``monotonic`` is written into its pending row: compare signs only between sweep lengths of one bin that differ by more than 10%, and report a count
     - ``plan:checks:monotonic``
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
     - ``tests/test_charge.py::test_off_pfet_leakage_matches_ngspice``, ``signoff run`` (arcs, leakage of both states) and the leakage rows of ``reports/accuracy_tt.md``
   * - B2
     - ``accept`` judges grid points only and power within a factor of 2, while signoff also samples a point between grid points and judges power within 1.35
     - A table 4.5% off at every grid point passes ``accept``, and bilinear error at a cell centre can add 2%
     - medium
     - Not changed in this slice. signoff runs whole in CI and fails the build on such a point. The grid-cell centres are the unseen points of ``proof timing``
     - ``signoff run`` in CI and ``plan:proof:timing``
   * - B3
     - The focus planes leave out the body bias that stacked devices see
     - In the kit's a2bb2oi_1 with B1 rising, the B2 nfet starts with Vbs = -1.41 V and Vgs = 0.39 V
     - high
     - Not needed for clkinv_8, whose devices sit at Vbs = 0. The rule for later cells is written into ``models:focus-planes``: weight the bias points that characterisation visits
     - ``models:focus-planes`` in ``signoff/pending``
   * - B4
     - ``accept`` has no line in the time budget
     - About 1 s a point on one core, so six cells of 49 to 169 points an arc could take 8 to 28 minutes on 2 cores
     - medium
     - Its time is printed as part of the characterisation stage. For clkinv_8 it ran 26 ngspice sessions in 17 s on 8 workers in a clean-clone run of .ci/run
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
     - The rule is written into the fault's pending row: add L = 0.30 um with the cells' widths to the focus planes before the fault is built
     - ``plan:faults:a2bb2oi-length``
