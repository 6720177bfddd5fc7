import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import solver_devices as devices
from basefetnet import features, netlist, network, ngspice, solver
from basefetnet.netlist import NetlistError
from basefetnet.solver import MeasureError, SolverError

HERE = Path(__file__).parent
VDD = 1.8


def simulator(text, currents=None, charges=None, options=None):
    """A solver of a deck; `currents` is a lookup, or a dict of one stand-in model a device."""
    circuit = netlist.parse("title\n" + text, source="test.sp", folder=HERE / "cases")
    if currents is None or isinstance(currents, dict):
        currents = devices.ByDevice(currents or {})
    return solver.Transient(circuit, currents, charges or devices.LinearCharges(), VDD, options)


# HAND CALCULATIONS
RC = """vin in 0 pwl(0 0 10p 0 60p 1.8)
r1 in out 1k
c1 out 0 20f
"""


def ramp_into_rc(t, start=10e-12, rise=50e-12, tau=20e-12):
    t = np.asarray(t, dtype=float) - start
    slope = VDD / rise
    inside = np.minimum(np.maximum(t, 0.0), rise)
    during = slope * (inside - tau * (1 - np.exp(-inside / tau)))
    return np.where(t <= rise, during, VDD - (VDD - during) * np.exp(-(t - rise) / tau))


def test_ramp_into_rc_matches_the_closed_form():
    result = simulator(RC).run(300e-12, [{}], ["out", "in"], ["vin"])[0]
    assert result.ok, result.reason
    assert np.abs(result.v["out"] - ramp_into_rc(result.time)).max() < 1e-3 * VDD
    for level in (0.2, 0.5, 0.8):
        exact = brentq(lambda t: ramp_into_rc(t) - level * VDD, 11e-12, 299e-12, xtol=1e-20)
        found = solver.crossing(result.time, result.v["out"], level * VDD, "rise", breaks=result.breaks)
        assert found == pytest.approx(exact, abs=0.02e-12)
    # The source delivers exactly the charge left on the capacitor, less what gmin took
    assert -result.charge["vin"][-1] == pytest.approx(20e-15 * result.v["out"][-1], rel=1e-6)
    assert result.charge["vin"][0] == 0.0


def test_settling_point_ends_two_time_constants_inside_its_band():
    # After the ramp, out = VDD - (VDD - out(60p)) exp(-(t - 60p) / 20p), so a band of 1 mV is
    # entered at a time known in closed form, and the run ends two time constants later
    band = 1e-3
    entered = brentq(lambda t: VDD - ramp_into_rc(t) - band, 61e-12, 299e-12, xtol=1e-20)
    settle = [solver.Settle("out", VDD, band, 60e-12), None]
    early, full = simulator(RC).run(1e-9, [{}, {}], ["out"], ["vin"], settle=settle)
    assert early.ok and full.ok
    assert full.time[-1] == 1e-9
    assert entered < early.time[-1] < 1e-9
    assert early.time[-1] == pytest.approx(entered + 2 * 20e-12, abs=1.5e-12)
    assert VDD - early.v["out"][-1] == pytest.approx(band * np.exp(-2), rel=0.1)
    assert early.breaks.tolist() == [10e-12, 60e-12]


PASS_THROUGH = """vin in 0 pwl(0 0 10p 1.8)
vslow in2 0 pwl(0 1.8 10p 0)
cc1 in out 10f
ro out 0 1k
co out 0 10f
rm in2 m 10k
cm m 0 1p
cc2 m out 100f
"""


def test_settling_that_ran_through_the_target_is_looked_for_again():
    # out is kicked up through cc1 and then pulled below 0 V by the slow node m through cc2, so it
    # runs through its target at speed, and the time constant of that step ends it far too early
    band = 0.9e-3
    sim = simulator(PASS_THROUGH)
    early, full = sim.run(100e-9, [{}, {}], ["out"], [], settle=[solver.Settle("out", 0.0, band, 10e-12), None])
    assert early.ok and full.ok
    later = full.time >= early.time[-1]
    assert abs(full.v["out"][later]).max() <= 1.01 * band
    assert early.time[-1] > 20e-9
    assert full.v["out"].min() < -10e-3 < -band


def test_settling_that_runs_through_its_target_at_the_latest_end_ends_there():
    # out follows a slow ramp through 0.9 V, enters the 10 mV band from below and is past the
    # target by more than the Newton tolerance when the run reaches its latest end. The point
    # ends there; it used to keep stepping with a step of zero and fail
    ramp = "vin in 0 pwl(0 0 1n 1.8)\nr1 in out 1k\nc1 out 0 1f\n"
    stop = 0.5e-9 + 2e-12
    settle = [solver.Settle("out", 0.9, 10e-3, 0.0)]
    result = simulator(ramp).run(stop, [{}], ["out"], [], settle=settle)[0]
    assert result.ok, result.reason
    assert result.time[-1] == pytest.approx(stop)
    assert 0.9 + 1e-6 < result.v["out"][-1] < 0.9 + 10e-3


def test_still_settled_judges_the_side_outside_the_newton_tolerance_and_the_drift_by_its_rate():
    # Band 1 mV, 1 ps steps and 0.5 ns to the latest end: a node moving away by more than 1 uV a
    # step drifts 0.5 mV or more before the end. Inside vntol (1 uV) a distance has no side
    sim = simulator(RC)
    run = solver._Run(sim, [{}], np.array([1e-9]), 1e-11, ["out"], [],
                      [solver.Settle("out", VDD, 1e-3, 0.0)])
    node = run.settle_node[0]
    noise = solver.OPTIONS["vntol"]
    cases = [
        (-0.3e-3, -0.3e-3 - 0.5 * noise, -1.0, True),       # still approaching
        (0.5 * noise, -0.5 * noise, -1.0, True),             # across the target by rounding
        (1.5 * noise, 0.0, -1.0, False),                     # across it by more than vntol
        (-0.3e-3, -0.3e-3 + 0.5 * noise, -1.0, True),       # away, 0.55 mV by the end
        (-0.3e-3, -0.3e-3 + 1.5 * noise, -1.0, False),      # away, 1.05 mV by the end
        (-0.9e-3, -0.9e-3 + 1e-9, -1.0, True),              # rounding at the edge of the band
        (1.5 * noise, 1.0 * noise, 0.0, True),               # came in at the target, any side later
        (1.1e-3, 1.2e-3, 1.0, False),                        # outside the band
    ]
    for distance, before, side, expected in cases:
        run.x[0, node], run.previous_x[0, node] = VDD + distance, VDD + before
        run.t[0], run.previous_h[0] = 0.5e-9, 1e-12
        run.settled[0], run.settle_side[0], run.stop[0] = True, side, 0.5e-9
        assert run.still_settled(0) == expected, (distance, before, side)
        assert run.stop[0] == (0.5e-9 if expected else 1e-9)


def test_a_node_drifting_out_of_its_band_is_not_settled():
    # out is a small share of the slow node m, so at the end of the ramp it sits 50 uV from 0 V and
    # then creeps away by less than 1 uV a step; it leaves the 0.9 mV band long before 49 ns, and
    # the point must run on instead of ending on its first small step
    drift = "vin in 0 pwl(0 0 1n 1.8)\nr1 in m 100k\ncm m 0 1p\nr2 m out 180k\nro out 0 1k\nco out 0 1f\n"
    settle = [solver.Settle("out", 0.0, 0.9e-3, 1e-9)]
    result = simulator(drift).run(49e-9, [{}], ["out"], [], settle=settle)[0]
    assert result.ok, result.reason
    assert result.time[-1] == pytest.approx(49e-9)
    assert abs(result.v["out"][-1]) > 0.9e-3


def test_settling_sampled_within_the_newton_tolerance_of_its_target_while_running_through_it():
    # The target sits 0.4 uV below a sample of out's fast fall through 0 V (0.14 mV/ps), so that
    # sample has no side; the run must not end a few steps later on the far side of the target
    band, after = 5e-6, 10e-12
    full = simulator(PASS_THROUGH).run(100e-9, [{}], ["out"], [])[0]
    t, v = full.time, full.v["out"]
    k = next(i for i in range(1, len(v) - 1) if t[i] > after and v[i] > 0 > v[i + 1])
    target = v[k] - 0.4e-6
    result = simulator(PASS_THROUGH).run(100e-9, [{}], ["out"], [],
                                         settle=[solver.Settle("out", target, band, after)])[0]
    assert result.ok, result.reason
    assert result.time[-1] == pytest.approx(100e-9)


def test_settling_waits_for_the_last_source_corner():
    # The output starts inside a band around 0 V, which does not count before the ramp's corners
    # are past, and then it has left the band for good
    settle = [solver.Settle("out", 0.0, 1e-3, 0.0), solver.Settle("out", VDD, 1e-3, 0.0)]
    first, second = simulator(RC).run(1e-9, [{}, {}], ["out"], [], settle=settle)
    assert first.ok and first.time[-1] == 1e-9
    assert 60e-12 < second.time[-1] < 1e-9


def test_each_point_ends_by_its_own_latest_time():
    full, short = simulator(RC).run([300e-12, 100e-12], [{}, {}], ["out"], [])
    assert full.time[-1] == 300e-12 and short.time[-1] == 100e-12
    assert short.breaks.tolist() == [10e-12, 60e-12]
    with pytest.raises(solver.SolverError, match="one time a point, but not for 2 points"):
        simulator(RC).run([300e-12], [{}, {}], ["out"], [])
    with pytest.raises(solver.SolverError, match="tstop must be positive"):
        simulator(RC).run([300e-12, 0.0], [{}, {}], ["out"], [])


@pytest.mark.parametrize("settle, message", [
    ([solver.Settle("nowhere", 1.8, 1e-3, 0.0)], "cannot settle node 'nowhere'"),
    ([solver.Settle("out", 1.8, 0.0, 0.0)], "within 0.0 V"),
    ([None, None], "settle has 2 entries for 1 points")])
def test_bad_settling_fails(settle, message):
    with pytest.raises(solver.SolverError, match=message):
        simulator(RC).run(1e-9, [{}], ["out"], [], settle=settle)


def test_rc_step_through_a_nonlinear_charge():
    # q = C0 (v + a v^2) from a 1 k resistor and a 10 fs step: t(v) = R C0 ((1 + 2aV) ln(V / (V - v)) - 2 a v)
    c0, a, rise = 10e-15, 0.3, 10e-15
    sim = simulator("vin in 0 pwl(0 0 5p 0 {5p+10f} 1.8)\nr1 in out 1k\n"
                    "xj out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                    {"sky130_fd_pr__nfet_01v8": devices.NoCurrent()}, devices.Junctions(c0, a))
    result = sim.run(200e-12, [{}], ["out"], ["vin"])[0]
    assert result.ok, result.reason
    for level in (0.2, 0.5, 0.8):
        v = level * VDD
        exact = 5e-12 + rise / 2 + 1e3 * c0 * ((1 + 2 * a * VDD) * np.log(VDD / (VDD - v)) - 2 * a * v)
        found = solver.crossing(result.time, result.v["out"], v, "rise", breaks=result.breaks)
        assert found == pytest.approx(exact, rel=1e-3)
    # Charges are integrated, so the supply charge equals the charge on the junction
    final = result.v["out"][-1]
    assert -result.charge["vin"][-1] == pytest.approx(c0 * (final + a * final ** 2), rel=1e-6)


def test_pulse_source_into_rc():
    sim = simulator("vin in 0 pulse(0 1.8 10p 10p 10p 100p 300p)\nr1 in out 1k\nc1 out 0 1f\n")
    result = sim.run(700e-12, [{}], ["in", "out"], [])[0]
    assert result.ok, result.reason
    rises = solver.crossings(result.time, result.v["in"], 0.9, "rise", breaks=result.breaks)
    falls = solver.crossings(result.time, result.v["in"], 0.9, "fall", breaks=result.breaks)
    assert rises == pytest.approx([15e-12, 315e-12, 615e-12], abs=1e-16)
    assert falls == pytest.approx([125e-12, 425e-12], abs=1e-16)
    assert set(np.round(result.breaks * 1e12, 6)) >= {10, 20, 120, 130, 310, 320, 420, 430, 610, 620}


# BATCHES
def test_points_of_a_batch_are_independent():
    sim = simulator(RC)
    batch = [{"c1": 5e-15}, {"r1": 3e3, "vin": ("pwl", [(0, 0), (30e-12, 1.8)])}, {}]
    together = sim.run(300e-12, batch, ["out"], ["vin"])
    for point, result in zip(batch, together):
        alone = sim.run(300e-12, [point], ["out"], ["vin"])[0]
        assert result.ok and alone.ok
        assert np.array_equal(result.time, alone.time)
        assert np.array_equal(result.v["out"], alone.v["out"])
        assert np.array_equal(result.charge["vin"], alone.charge["vin"])
    assert len({result.steps for result in together}) == 3
    assert together[0].v["out"][-1] == pytest.approx(VDD, abs=1e-6)


def test_step_control_follows_the_worst_node_in_either_order():
    fast = "r1 in a 1k\nc1 a 0 2f\n"
    slow = "r2 in b 10k\nc2 b 0 50f\n"
    source = "vin in 0 pwl(0 0 10p 0 20p 1.8)\n"
    first = simulator(source + fast + slow).run(600e-12, [{}], ["a", "b"], [])[0]
    second = simulator(source + slow + fast).run(600e-12, [{}], ["a", "b"], [])[0]
    only_slow = simulator(source + slow).run(600e-12, [{}], ["b"], [])[0]
    assert np.array_equal(first.time, second.time)
    assert np.array_equal(first.v["a"], second.v["a"]) and np.array_equal(first.v["b"], second.v["b"])
    assert first.steps > only_slow.steps


def test_fingers_equal_devices_in_parallel():
    body = "vdd vdd 0 1.8\nvin a 0 pwl(0 0 10p 0 60p 1.8)\ncl y 0 5f\nxp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
    fingers = simulator(body + "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 pd=2 nf=2 m=2\n",
                        devices.currents())
    parallel = simulator(body + "".join(f"xn{k} y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 pd=1\n"
                                        for k in range(4)), devices.currents())
    one = fingers.run(200e-12, [{}], ["y"], ["vdd"], initial=[{"y": VDD}])[0]
    four = parallel.run(200e-12, [{}], ["y"], ["vdd"], initial=[{"y": VDD}])[0]
    assert one.ok and four.ok
    assert np.allclose(one.v["y"], four.v["y"], atol=1e-9)
    assert np.allclose(one.i["vdd"], four.i["vdd"], rtol=1e-9, atol=1e-15)


def test_extracted_cell_asks_for_every_geometry_once():
    charges = devices.LinearCharges()
    sim = simulator(".include ../fixtures/sky130_fd_sc_hd__clkinv_8_magic_c.spice\n"
                    "xcell 0 vdd 0 vdd a y sky130_fd_sc_hd__clkinv_8\nvdd vdd 0 1.8\n"
                    "va a 0 pwl(0 0 10p 0 60p 1.8)\ncl y 0 10f\n", devices.currents(), charges)
    assert len(charges.requests) == len(set(charges.requests)) == 8
    assert ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0.0588, 0.1113, 0.7, 1.37) in charges.requests
    result = sim.run(300e-12, [{}], ["y"], ["vdd"], initial=[{"y": VDD}])[0]
    assert result.ok, result.reason
    assert result.dc["y"] == pytest.approx(VDD, abs=1e-3)
    assert result.v["y"][-1] == pytest.approx(0.0, abs=1e-3)


# NGSPICE WITH IDENTICAL DEVICES
DECK = HERE / "cases" / "clkinv_8_fall.sp"
REFERENCE_STEP = 0.25e-12


def ngspice_reference(folder):
    currents, charges = devices.currents(), devices.LinearCharges()
    subcircuits = "".join(currents[name].spice(name) + charges.spice() + ".ends\n" for name in currents)
    text = DECK.read_text().replace("../fixtures/", f"{HERE / 'fixtures'}/")
    text = text.replace(".tran 1p 400p", f".tran {REFERENCE_STEP} 300p 0 {REFERENCE_STEP}\n"
                        ".option reltol=1e-5 abstol=1e-15 chgtol=1e-20 method=trap\n" + subcircuits)
    output = ngspice.run(text, folder)
    values = {name: float(number) for name, number in
              re.findall(r"^(delay|t80|t20)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    assert set(values) == {"delay", "t80", "t20"}, output[-2000:]
    return values["delay"], values["t20"] - values["t80"]


def our_measures(circuit, options, tstep_max=None):
    sim = solver.Transient(circuit, devices.ByDevice(devices.currents()), devices.LinearCharges(), VDD, options)
    result = sim.run(300e-12, [{}], ["a", "y"], ["vpwr"], initial=[{"y": VDD}], tstep_max=tstep_max)[0]
    assert result.ok, result.reason
    values = {measure.name: solver.measure(result, measure) for measure in circuit.measures}
    return values["delay"], values["t20"] - values["t80"], result.steps


def test_clkinv_8_against_ngspice(tmp_path):
    circuit = netlist.read(DECK)
    reference_delay, reference_slew = ngspice_reference(tmp_path)
    delay, slew, steps = our_measures(circuit, None)
    assert delay == pytest.approx(reference_delay, rel=1e-3)
    assert slew == pytest.approx(reference_slew, rel=1e-3)

    # Halving the step: a quarter of the tolerance, half the voltage change and half the largest step
    options = {"reltol": solver.OPTIONS["reltol"] / 4, "step_dv": solver.OPTIONS["step_dv"] / 2}
    fine_delay, fine_slew, fine_steps = our_measures(circuit, options, tstep_max=300e-12 / 100)
    assert fine_steps > 1.6 * steps
    assert fine_delay == pytest.approx(delay, rel=1e-3)
    assert fine_slew == pytest.approx(slew, rel=1e-3)
    assert fine_delay == pytest.approx(reference_delay, rel=1e-3)


# FAILED POINTS
def test_newton_failure_at_the_operating_point_is_a_failed_point():
    sim = simulator("vin in 0 1\nr1 in out 1\nxd out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                    {"sky130_fd_pr__nfet_01v8": devices.CubeRootCurrent(1e-3)}, devices.Junctions(1e-15, 0))
    good, bad = sim.run(1e-12, [{}, {"r1": 1e9}], ["out"], [], initial=[{"out": 0.3}, {"out": 0.3}])
    assert good.ok, good.reason
    assert not bad.ok
    assert bad.reason == "point 1: the DC operating point did not converge in 100 Newton iterations"
    assert len(bad.time) == 0 and len(bad.dc) == 0
    with pytest.raises(MeasureError, match="point 1 failed"):
        solver.measure(bad, netlist.Measure("t", "tran", netlist.Crossing("out", 0.5, "rise", 1)))


def test_newton_failure_in_a_step_is_a_failed_point():
    sim = simulator("vin in 0 pwl(0 0 100p 1.8)\nr1 in out 1k\nc1 out 0 10f\n"
                    "xd out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                    {"sky130_fd_pr__nfet_01v8": devices.BrokenAbove(1e-6, 0.5)}, devices.Junctions(0, 0))
    result = sim.run(200e-12, [{}], ["out"], [])[0]
    assert not result.ok
    assert re.fullmatch(r"point 0: Newton iteration does not converge at t=\S+ s with the step cut to \S+ s",
                        result.reason)
    assert result.v["out"][-1] < 0.5


def test_singular_matrix_is_a_failed_point():
    sim = simulator("v1 a 0 1\nv2 a 0 1\nr1 a 0 1k\n")
    equal, unequal = sim.run(1e-12, [{}, {"v2": ("dc", 1.2)}], ["a"], ["v1"])
    for p, result in enumerate((equal, unequal)):
        assert not result.ok
        assert result.reason == (f"point {p}: the DC operating point has a singular or non-finite Jacobian "
                                 "at Newton iteration 1")


@pytest.mark.parametrize("past, ok", [(-1e-6, True), (1e-6, False)])
def test_operating_point_just_past_the_box(past, ok):
    top = VDD + 0.5 + past
    sim = simulator("vd d 0 {top}\nvg g 0 0\nxn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n".replace("{top}", str(top)),
                    devices.currents())
    result = sim.run(1e-12, [{}], ["d"], ["vd"])[0]
    assert result.ok is ok
    if not ok:
        assert result.reason == ("point 0: at the DC operating point xn leaves the voltage box "
                                 "(vgs=0.000 V, vds=2.300 V, vbs=0.000 V in the nfet sense)")


@pytest.mark.parametrize("charges", [devices.LinearCharges(), devices.BoxedCharges(VDD)],
                         ids=["linear charges", "charges that refuse a bias outside the box"])
def test_transient_leaving_the_box_is_a_failed_point(charges):
    # A step whose Newton iterates leave the box is cut, because the charge tables end at the box,
    # and a drain driven past the box fails the point with its reason instead of raising
    sim = simulator("vd d 0 pwl(0 0 100p 2.4)\nvg g 0 0\nxn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
                    devices.currents(), charges)
    inside, outside = sim.run(200e-12, [{"vd": ("pwl", [(0, 0), (100e-12, 2.2)])}, {}], ["d"], [])
    assert inside.ok, inside.reason
    assert not outside.ok
    assert re.fullmatch(r"point 1: Newton iterates leave the voltage box at t=\S+ s with the step cut to \S+ s "
                        r"\(xn leaves the voltage box \(vgs=0\.000 V, vds=2\.3\d\d V, vbs=0\.000 V in the nfet "
                        r"sense\)\)", outside.reason)
    assert 95.7e-12 < outside.time[-1] <= 95.84e-12     # 2.3 V is reached at 95.83 ps


def test_step_count_limit_just_past_its_value():
    sim = simulator(RC)
    free = sim.run(300e-12, [{}], ["out"], [])[0]
    attempts = free.steps + free.rejected
    limited = simulator(RC, options={"max_steps": attempts})
    assert limited.run(300e-12, [{}], ["out"], [])[0].ok
    short = simulator(RC, options={"max_steps": attempts - 1}).run(300e-12, [{}], ["out"], [])[0]
    assert not short.ok
    assert re.fullmatch(rf"point 0: ran out of steps \({attempts - 1} attempts\) at t=\S+ s", short.reason)


def test_newton_count_limit_just_past_its_value():
    body = "vdd vdd 0 1.8\nva a 0 0\nxp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n" \
           "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    free = simulator(body, devices.currents()).run(1e-12, [{}], ["y"], [])[0]
    needed = free.dc_newton
    assert needed > 3
    dc = simulator(body, devices.currents(), options={"max_newton_dc": needed}).run(1e-12, [{}], ["y"], [])[0]
    assert dc.ok and dc.dc["y"] == pytest.approx(VDD, abs=1e-6)
    short = simulator(body, devices.currents(), options={"max_newton_dc": needed - 1}).run(1e-12, [{}], ["y"], [])[0]
    assert short.reason == f"point 0: the DC operating point did not converge in {needed - 1} Newton iterations"


# BAD INPUT
def test_unparsable_deck_line_names_the_line():
    with pytest.raises(NetlistError, match=r"^test.sp:3: unsupported element l1"):
        simulator("r1 a 0 1k\nl1 a 0 1n\n")


def test_missing_models_are_named_before_running():
    text = "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3\nvd d 0 1\nvg g 0 1\n"
    with pytest.raises(SolverError, match=r"test.sp:2: no current model for sky130_fd_pr__nfet_01v8 at L = 0.3 um, "
                                          r"W = 1 um \(instance x1\)"):
        simulator(text, {})
    with pytest.raises(SolverError, match=r"no charge model for sky130_fd_pr__nfet_01v8 w=1 l=0.3 .*\(instances x1\)"):
        simulator(text, devices.currents(), devices.MissingCharges())


# GEOMETRIES
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def geometry_model(length, width, polarity=1, device=NFET):
    """A small cell-geometry network with random weights, of one length and width."""
    net = network.Network((5, 4, 1), features.GROUPS, -12.0, 3.0)
    scaling = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [length], [width])
    theta = net.initial(1)
    return network.Model(net, theta, scaling, polarity, device, "tt", lengths=[length], widths=[width], start=theta)


INVERTER = """vdd vdd 0 1.8
va a 0 pwl(0 0 10p 0 30p 1.8)
cl y 0 2f
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
"""
GEOMETRIES = {(NFET, 0.42, 0.15): geometry_model(0.15, 0.42), (NFET, 1.0, 0.15): geometry_model(0.15, 1.0),
              (PFET, 1.0, 0.15): geometry_model(0.15, 1.0, -1, PFET)}


@pytest.mark.parametrize("line", ["xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
                                  "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2\n"])
def test_device_at_a_geometry_with_a_network_runs(line):
    sim = simulator(INVERTER + line, devices.ByGeometry(GEOMETRIES))
    assert sorted((w, l) for _, w, l, _ in sim.current_models) == [(0.42, 0.15), (1.0, 0.15)]
    assert sim.current_models[1][0] is GEOMETRIES[NFET, 0.42, 0.15]
    result = sim.run(50e-12, [{}], ["y"], ["vdd"])[0]
    assert result.ok, result.reason


@pytest.mark.parametrize("line, width", [("xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.43 l=0.15\n", "0.43"),
                                         ("xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 nf=2\n", "0.43"),
                                         ("xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", "0.65")])
def test_geometry_without_a_network_is_refused_before_any_charge_model(line, width):
    charges = devices.LinearCharges()
    message = (f"test.sp:6: no current model for {NFET} at L = 0.15 um, W = {width} um (instance xn): "
               "no network at this geometry")
    with pytest.raises(SolverError, match=re.escape(message)):
        simulator(INVERTER + line, devices.ByGeometry(GEOMETRIES), charges)
    assert charges.requests == []


def test_refusal_names_the_device_whatever_its_order():
    nfet = "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    pfet = "xq y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15\n"
    for text in (INVERTER + nfet + pfet, INVERTER + pfet + nfet):
        with pytest.raises(SolverError, match=rf"no current model for {PFET} at L = 0\.15 um, W = 0\.43 um "
                                              r"\(instance xq\)"):
            simulator(text, devices.ByGeometry(GEOMETRIES))


def test_every_instance_of_a_refused_geometry_is_named():
    text = INVERTER + "".join(f"x{k} y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n" for k in (1, 2))
    with pytest.raises(SolverError, match=r"test\.sp:6: .* W = 0\.5 um \(instances x1, x2\)"):
        simulator(text, devices.ByGeometry(GEOMETRIES))


TWO_WIDTHS = """vd1 d1 0 1.0
vd2 d2 0 1.0
vg g 0 1.0
xa d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xc d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""


@pytest.mark.parametrize("strengths", [(3.5e-7, 1.0e-6), (1.0e-6, 3.5e-7)])
def test_two_widths_of_one_device_each_evaluate_their_own_model(strengths):
    narrow, wide = (devices.EkvCurrent(1, 0.45, 1.3, strength) for strength in strengths)
    lookup = devices.ByGeometry({(NFET, 0.42, 0.15): narrow, (NFET, 0.65, 0.15): wide})
    sim = simulator(TWO_WIDTHS, lookup)
    assert sorted(lookup.requests) == [(NFET, 0.42, 0.15), (NFET, 0.65, 0.15)]
    assert {w: model for model, w, _, _ in sim.current_models} == {0.42: narrow, 0.65: wide}
    result = sim.run(1e-12, [{}], ["d1"], ["vd1", "vd2"])[0]
    assert result.ok, result.reason
    assert narrow.calls > 0 and wide.calls > 0

    # The current into each source's + terminal is minus its own devices' drain current
    one = narrow.current(1.0, 1.0, 0.0, 0.0, 0.42, 0.15)[0]
    other = wide.current(1.0, 1.0, 0.0, 0.0, 0.65, 0.15)[0]
    assert result.i["vd1"][0] == pytest.approx(-2 * one, rel=1e-9)
    assert result.i["vd2"][0] == pytest.approx(-other, rel=1e-9)


def test_box_polarity_comes_from_the_model_of_each_geometry():
    lookup = devices.ByGeometry({(NFET, 0.42, 0.15): geometry_model(0.15, 0.42),
                                 (NFET, 0.65, 0.15): geometry_model(0.15, 0.65, polarity=-1)})
    assert simulator(TWO_WIDTHS, lookup).box_polarity.tolist() == [1.0, -1.0, 1.0]


@pytest.mark.parametrize("batch, message", [
    ([{"r9": 1.0}], "point 0: no element 'r9'"),
    ([{}, {"vin": ("pwl", [(1e-12, 0), (0.5e-12, 1)])}], "point 1: vin: PWL times"),
    ([{"c1": "big"}], "point 0: c1 needs a number"),
    ([{"r1": 0.0}], "point 0: bad value"),
    ([], "empty batch"),
])
def test_bad_batches(batch, message):
    with pytest.raises(SolverError, match=re.escape(message)):
        simulator(RC).run(100e-12, batch, ["out"], [])


def test_bad_names_and_options():
    sim = simulator(RC)
    with pytest.raises(SolverError, match="no node 'nowhere'"):
        sim.run(100e-12, [{}], ["nowhere"], [])
    with pytest.raises(SolverError, match="no voltage source 'r1'"):
        sim.run(100e-12, [{}], ["out"], ["r1"])
    with pytest.raises(SolverError, match="start voltage for unknown node 'x'"):
        sim.run(100e-12, [{}], ["out"], [], initial=[{"x": 1.0}])
    with pytest.raises(SolverError, match="unknown solver option 'speed'"):
        simulator(RC, options={"speed": 2})


# MEASUREMENTS
def test_crossing_picks_by_edge_count_and_delay():
    time = np.arange(9) * 1e-12
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    assert solver.crossing(time, values, 0.5, "rise") == pytest.approx(0.5e-12)
    assert solver.crossing(time, values, 0.5, "fall", count=2) == pytest.approx(3.5e-12)
    assert solver.crossing(time, values, 0.5, "cross", count="last") == pytest.approx(7.5e-12)
    assert solver.crossing(time, values, 0.5, "rise", delay=3e-12) == pytest.approx(4.5e-12)
    assert solver.crossing(time, values, 0.5, "rise", count=5) is None
    assert solver.crossing(time, values[::-1], 0.5, "cross", count="last") == pytest.approx(7.5e-12)


def test_crossing_is_exact_for_a_cubic_between_uneven_samples():
    time = np.array([0.0, 0.3, 0.7, 1.6, 2.0, 2.9])
    cubic = lambda t: 0.2 + 0.5 * t + 0.3 * t ** 2 - 0.1 * t ** 3
    level = float(cubic(1.2))
    assert solver.crossing(time, cubic(time), level, "rise") == pytest.approx(1.2, abs=1e-12)
    assert solver.crossing(time, -cubic(time), -level, "fall") == pytest.approx(1.2, abs=1e-12)
    # In the last interval the curve is the quadratic through the last three samples
    quadratic = lambda t: 1.0 - 0.4 * t + 0.05 * t ** 2
    assert solver.crossing(time, quadratic(time), float(quadratic(2.5)), "fall") == pytest.approx(2.5, abs=1e-12)


def test_crossing_keeps_to_the_segment_between_breakpoints():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 0.0, 1.0, 2.0])      # a kink at t = 2
    assert solver.crossing(time, values, 0.5, "rise", breaks=[2.0]) == pytest.approx(2.5, abs=1e-12)
    assert solver.crossing(time, values, 0.5, "rise") != pytest.approx(2.5, abs=1e-3)


def test_measure_names_a_missing_crossing():
    result = simulator(RC).run(100e-12, [{}], ["out"], [])[0]
    circuit = netlist.parse("t\nr1 out 0 1\n.meas tran t when v(out)=2.5 rise=1\n")
    with pytest.raises(MeasureError, match=r"t: point 0: v\(out\) never makes rise crossing 1 of 2.5 V"):
        solver.measure(result, circuit.measures[0])


def test_source_rows_interpolate_off_corners_and_in_the_last_interval():
    times, values = solver.padded([([0.0, 1.0, 3.0], [0.1, 0.5, 0.9]), ([0.0, 2.0], [1.7, 1.1]), ([0.0], [0.4])])
    at = solver.interpolate(times, values, np.array([0.25, 1.5, 7.0]))
    assert at == pytest.approx([0.2, 1.25, 0.4])
    at = solver.interpolate(times, values, np.array([2.5, 5.0, 0.0]))
    assert at == pytest.approx([0.8, 1.1, 0.4])


# TEST MODELS
@pytest.mark.parametrize("name", sorted(devices.PARAMETERS))
def test_analytic_device_jacobian_and_symmetry(name):
    model = devices.currents()[name]
    rng = np.random.default_rng(3)
    voltages = rng.uniform(-0.5, 2.3, size=(4, 50))
    w, l = np.full(50, 0.42), np.full(50, 0.15)
    ids, jac = model.current(*voltages, w, l)
    for k in range(4):
        shifted = voltages.copy()
        shifted[k] += 1e-6
        numeric = (model.current(*shifted, w, l)[0] - ids) / 1e-6
        assert np.allclose(jac[k], numeric, rtol=1e-4, atol=1e-12)
    swapped = model.current(voltages[2], voltages[1], voltages[0], voltages[3], w, l)[0]
    assert np.allclose(swapped, -ids, rtol=1e-12, atol=1e-18)


# JUNCTION CURRENTS
class LeakyCharges:
    """Charges of the analytic devices plus a fixed leakage from drain to body."""

    def __init__(self, base, leakage):
        self.base = base
        self.leakage = leakage

    def get(self, *geometry):
        model = self.base.get(*geometry)
        leakage = self.leakage

        class Leaky:
            def evaluate(self, vd, vg, vs, vb):
                return model.evaluate(vd, vg, vs, vb)

            def junction_currents(self, vd, vg, vs, vb):
                count = len(np.atleast_1d(vd))
                current = np.zeros((4, count))
                current[0] = leakage
                current[3] = -leakage
                return current, np.zeros((4, 4, count))

        return Leaky()


def test_junction_currents_reach_the_operating_point_and_the_supply():
    # A device that is off carries only its drain-to-body leakage, which the 1 Mohm load turns into a voltage
    leakage = 2e-9
    sim = simulator("vdd top 0 1.8\nvb body 0 0\nr1 top out 1meg\nxd out 0 0 body sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                    {"sky130_fd_pr__nfet_01v8": devices.CubeRootCurrent(0.0)},
                    LeakyCharges(devices.LinearCharges(), leakage), {"gmin": 1e-18, "junction_gmin": 0.0})
    result = sim.run(1e-12, [{}], ["out"], ["vdd", "vb"], initial=[{"out": 1.8}])[0]
    assert result.ok, result.reason
    assert result.v["out"][0] == pytest.approx(1.8 - leakage * 1e6, abs=1e-6)
    # The leakage leaves the body terminal and returns through vb, into its + terminal
    assert result.i["vb"][0] == pytest.approx(leakage, rel=1e-6)


@pytest.mark.parametrize("device, polarity, body, far, source",
                         [("sky130_fd_pr__nfet_01v8", 1, 0.0, 1.8, "0"),
                          ("sky130_fd_pr__pfet_01v8_hvt", -1, 1.8, 0.0, "top")])
def test_junction_gmin_conducts_from_the_drain_to_the_body(device, polarity, body, far, source):
    # No leakage of its own: the drain junction's gmin and the 1 Mohm load from `far` divide the
    # voltage; the source sits at the body's level, so its junction carries nothing
    conductance, resistance = 1e-9, 1e6
    top = "top" if far else "0"
    sim = simulator(f"vdd top 0 1.8\nvb body 0 {body}\nr1 {top} out 1meg\n"
                    f"xd out {source} {source} body {device} w=1 l=1\n",
                    {device: devices.NoCurrent(polarity)},
                    LeakyCharges(devices.LinearCharges(), 0.0), {"gmin": 1e-18, "junction_gmin": conductance})
    result = sim.run(1e-12, [{}], ["out"], ["vdd", "vb"], initial=[{"out": 0.9}])[0]
    assert result.ok, result.reason
    expected = (far + body * resistance * conductance) / (1 + resistance * conductance)
    assert result.v["out"][0] == pytest.approx(expected, abs=1e-9)
    # The junction's current returns through the body's source, into its + terminal when out is above the body
    assert result.i["vb"][0] == pytest.approx(conductance * (expected - body), rel=1e-6)


def test_junction_conductance_is_linear_conserved_and_its_slopes_match_differences():
    rng = np.random.default_rng(5)
    volts = rng.uniform(-0.5, 2.3, size=(4, 2, 3))
    current, slope = solver.junction_conductance(volts, 2e-12)
    vd, _, vs, vb = volts
    assert np.allclose(current[0], 2e-12 * (vd - vb), rtol=1e-12, atol=0)
    assert np.allclose(current[2], 2e-12 * (vs - vb), rtol=1e-12, atol=0)
    assert np.all(current[1] == 0.0)
    assert np.allclose(current.sum(axis=0), 0.0, atol=1e-25)
    step = 1e-3
    for j in range(4):
        ahead, behind = volts.copy(), volts.copy()
        ahead[j] += step
        behind[j] -= step
        numeric = (solver.junction_conductance(ahead, 2e-12)[0] - solver.junction_conductance(behind, 2e-12)[0]) / (2 * step)
        assert np.allclose(slope[:, j], numeric, rtol=1e-9, atol=1e-24)


def test_solver_default_junction_gmin_is_ngspice_default_gmin():
    assert solver.OPTIONS["junction_gmin"] == 1e-12
