Changes to the plan
===================

The first networks were fitted after a second review of the plan. Four of its cases changed the design before anything was committed, and this note records what now differs from the plan. The review table in ``design_review.rst`` names the test or run that covers each.

Voltage box
-----------

The box reaches further below the source. In the nfet sense, with the drain taken as the higher terminal, it is

=====  ==================  ==================
Bias   Low                 High
=====  ==================  ==================
Vgs    -(Vdd + 0.5 V)      Vdd + 0.5 V
Vds    0                   Vdd + 0.5 V
Vbs    -(Vdd + 0.5 V)      +0.5 V
=====  ==================  ==================

A pfet uses the same box with every voltage negated. The plan stopped Vgs at -0.5 V and Vbs at -Vdd. That leaves out an off nfet whose drain and source are both high, which is the normal state of a pass gate and also occurs inside the target cells. In the kit's mux2i_1 with S = 0 and A0 = 0, the node between the A1 nfet and the S nfet sits at 1.41 V while A1 is high. When A1 falls, that nfet has its gate at 0 V, its drain at 1.8 V and its source at 1.41 V, so Vgs = Vbs = -1.41 V (ngspice, foundry models, tt, 25 C). The sweeps, the held-out grid, the charge tables and the solver's box check all use the wider box (``basefetnet/box.py``).

Length in the network
---------------------

ln L is an input of the free group, not the negative group. At Vgs = 0.6 V and Vds = 0.05 V the kit's nfet carries 3.1 times more current at L = 0.30 um than at 0.15 um. A network that must fall with L would then be at least three times low at 0.30 um, which the held-out gross-error gate (every point above 1 nA per square within a factor of 2) cannot pass. Gate and body voltages stay in the positive group, so Ids still rises with Vg and Vb for any weights. The sign of dIds/dL is no longer built in. The ``monotonic`` check, when it is built, compares it at each point with the sign that the foundry sweep shows.

Junction charge
---------------

The charge table of a geometry is split in two parts.

- The intrinsic and overlap charges of (W, L) are tabulated in the channel-midpoint frame (Vgx, Vbx and Vds of either sign), which is symmetric in drain and source.
- The drain and source junction charges are separate functions of Vbd (with AD and PD) and of Vbs (with AS and PS), integrated from BSIM4's capbd and capbs.

When Vds changes sign in a cell with AD different from AS, nothing is swapped, so no junction charge moves between terminals and the charge stays C1.

Internal power
--------------

For each output edge, internal energy is the energy drawn from VPWR over the edge's window, less the leakage energy over that window, less half of C_load Vdd^2. The two edges of a cycle therefore add up to the cycle's supply energy less C_load Vdd^2, which is the sum that signoff compares, and each edge carries half of the load's share as the header's ``switching_power_split_model`` implies.

Requested arcs without a table
------------------------------

``lib`` characterises every cell and arc of ``cells.txt`` except those that ``signoff/pending`` names, ``--arcs`` runs included. A cell is named by signoff's own key (``basefetnet:liberty:CELL/tt/present``) and an arc by ours (``lib:CELL/tt/RELATED->OUTPUT``), and each row carries the error that signoff measured when the item was last in the library. A listed arc is never simulated. A ``lib:`` row that names no arc of the cell's logic stops ``lib``.

A point that fails in our solver leaves its arc without a table. The cell's status file records the arc, the failed point (output edge, side state, slew and load, or the input state of a failed DC solution) and the reason, and ``lib`` still exits 0. ``check-pending`` walks the requested arcs of every status file. It fails with "delay error", naming the arc, the point and the reason, for every arc that has no table and no row. It also fails on a row that names an arc with a table or a cell with a library, and on a row that names one of our own accuracy gates (``proof power`` now, ``proof export`` and ``proof paths`` once they are built). Until a gate is built only its ``plan:proof:NAME`` row may stand. CI never adds a row. A row is removed by hand when the item is to be tried again, and signoff then judges it.

Junction and GIDL currents
--------------------------

The solver adds the junction diode currents and the gate-induced drain and source leakage (GIDL and GISL) of every device to the network's channel current. The plan left them out, but an off pfet_01v8_hvt carries 1.5 pA of GIDL from drain to body at Vgd = -1.8 V (ngspice, tt, 25 C), and clkinv_8 in state A then leaks 32.5 pW where the channel alone gave 0.12 pW (``signoff run``, arcs check, on a library characterised with the first networks). Both currents are tabulated per geometry in the junction deck of the charge tables, at a gmin of 1e-15 S because BSIM4 adds gmin times the junction voltage to them.

- The diode currents are 1-D functions of Vbd (with AD and PD) and Vbs (with AS and PS), cubic Hermite with spline slopes.
- GIDL depends on Vdg and Vdb alone (and GISL on Vsg and Vsb), which ngspice confirms at three source voltages with equal Vdg and Vdb. Both are C1 bicubic functions of the gate and body voltage against the drain or source.
- They are taken at the terminal voltages, not behind the series resistances.

signoff is the only judge of the Liberty
----------------------------------------

The first release judged each cell twice. ``basefetnet accept`` ran ngspice at every grid point of every table before the merge and set aside a cell past 5% or 2 ps, ``compare-lib`` did the same for any Liberty file, ``lib`` and ``merge`` read every written library back with OpenSTA and Yosys, and the extraction study held the C netlist to signoff's 10% kit median. signoff already makes each of these checks (arcs, liberty and reference), so all of them have left the product with their tests and with ``reports/accuracy_tt.md``. The extraction study keeps its RC, C and kit medians as figures, with no pass or fail.

What signoff does not judge stays ours.

- ``basefetnet proof power`` compares the internal energy of each edge with ngspice at the middle point of every power table, on signoff's own extraction, within 10% of the cycle's energy. signoff compares only the sum of the two edges, so a swapped split or a missing load share would pass it.
- ``basefetnet histograms`` draws the timing errors from signoff's ``report.json`` (``table_ps`` against the slowest of ``ngspice_ps``) and from its ``models/reference.tt.csv``. The kit median it prints is signoff's own figure.
- ``check-pending`` covers the requested arcs that never reached the library.

``lib`` also runs the one-point capacitance check against BSIM4 for every geometry it uses, on the workers that ``--jobs`` allows, and stops naming the geometry on a miss. CI runs ``signoff extract`` once and compares its netlists with ``netlists/c/`` at the plan's 0.1% per-net capacitance, where the first slice allowed 1%.

Focus stages of the fit
-----------------------

``make models`` ends with two focus stages. They keep the bias planes of L = 0.15 um, W = 0.42, 0.65 and 1 um and Vbs = 0, -0.6 and +0.25 V at ten times the weight, with three times more on points at Vgs of 0.4 V or more, and a seeded tenth of the other planes at weight 1. The cells' planes reach a median error of 1.1% (nfet_01v8) and 1.4% (pfet_01v8_hvt), while the held-out median over the whole sweep rises to 5.8% and 7.6% (figures that the committed networks' fits recorded, in ``reports/models.md``). That trade is listed in ``signoff/pending``.

Shares of the error budget
--------------------------

Each share of the 5% delay budget now has a test that measures it. Only the drain current misses its share, and it stands in ``signoff/pending`` as ``budget:drain-current`` with the measured figures.

=====================================  ==========  ===========================================================  =====================================================================
Source                                 Share       Measured                                                     Test
=====================================  ==========  ===========================================================  =====================================================================
drain current at the cells' biases     2%          median 2.06% (nfet_01v8) and 1.73% (pfet_01v8_hvt), worst    ``tests/test_current_share.py`` (a strict expected failure while the
                                                   +17.95% and -13.14%, at 2000 points a device of clkinv_8     row stands)
charge function                        0.5%        largest between-point error 0.062% (nfet_01v8, W 0.42 um)    ``tests/test_charge.py::test_between_point_error_is_within_the_charge_share``
                                                   and 0.122% (pfet_01v8_hvt, W 1 um) of a charge's range
time step and measurement              0.3%        at most 0.06% when the step controls are tightened, on the   ``tests/test_characterize.py::test_time_step_share_of_the_budget_on_the_inverter``
                                                   analytic inverter of the tests, not on the networks
bilinear interpolation                 2%, 0.8 ps  the split rule at the centres of every grid cell             ``tests/test_characterize.py`` (split tests) and each status file
our C netlist against signoff's        0.1%        0.000% per net on clkinv_8                                   ``make extraction`` in CI
=====================================  ==========  ===========================================================  =====================================================================

The drain-current figures come from one run of ``tests/test_current_share.py`` on the committed networks. The solver ran clkinv_8 at five points of the kit's grid for each output edge, every visited bias point of each transistor was rounded to 1 mV, and ngspice gave the foundry channel current at up to 2000 distinct points a device. The largest errors sit below 0.1 V of Vds and near threshold.
