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

Proofs walk the requested arcs
------------------------------

``proof timing`` is not built yet. When it is, it walks the list of arcs that was asked for, not the arcs that reached the library. An arc with no table counts as a failed point and prints "delay error", unless the committed ``signoff/pending`` names it. CI never adds a row to that list.

Junction and GIDL currents
--------------------------

The solver adds the junction diode currents and the gate-induced drain and source leakage (GIDL and GISL) of every device to the network's channel current. The plan left them out, but an off pfet_01v8_hvt carries 1.5 pA of GIDL from drain to body at Vgd = -1.8 V (ngspice, tt, 25 C), and clkinv_8 in state A then leaks 32.5 pW where the channel alone gave 0.12 pW (``signoff run``, arcs check, on a library characterised with the first networks). Both currents are tabulated per geometry in the junction deck of the charge tables, at a gmin of 1e-15 S because BSIM4 adds gmin times the junction voltage to them.

- The diode currents are 1-D functions of Vbd (with AD and PD) and Vbs (with AS and PS), cubic Hermite with spline slopes.
- GIDL depends on Vdg and Vdb alone (and GISL on Vsg and Vsb), which ngspice confirms at three source voltages with equal Vdg and Vdb. Both are C1 bicubic functions of the gate and body voltage against the drain or source.
- They are taken at the terminal voltages, not behind the series resistances.

Acceptance at every grid point
------------------------------

Before the merge, ``basefetnet accept`` simulates every grid point of every table in ngspice with the foundry models on the cell's C netlist. A cell with any point past 5% or 2 ps, or with a capacitance, leakage or internal power more than a factor of 2 from ngspice, is set aside and recorded with its worst error. ``check-pending`` then fails CI unless ``signoff/pending`` names it.

Focus stages of the fit
-----------------------

``make models`` ends with two focus stages. They keep the bias planes of L = 0.15 um, W = 0.42, 0.65 and 1 um and Vbs = 0, -0.6 and +0.25 V at ten times the weight, with three times more on points at Vgs of 0.4 V or more, and a seeded tenth of the other planes at weight 1. The cells' planes reach a median error of 1.1% (nfet_01v8) and 1.4% (pfet_01v8_hvt), while the held-out median over the whole sweep rises to 5.8% and 7.6% (figures that the committed networks' fits recorded, in ``reports/models.md``). That trade is listed in ``signoff/pending``.
