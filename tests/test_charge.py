import argparse
import os
import re

import numpy as np
import pytest

from basefetnet import cache, charge, ngspice
from basefetnet.kit import KitError

COARSE = (0.1, 0.2, 0.07)      # grid steps that build a real table in about two seconds
NFET = ("nfet_01v8", 0.42, 0.15, 0.1134, 0.2, 1.38, 2.0)
PFET = ("pfet_01v8_hvt", 1.0, 0.15, 0.26, 0.3, 2.52, 2.6)


# SYNTHETIC TABLES
def cubic_table():
    """A product table a_i * b_j * c_k whose eight corners all differ."""
    a = np.array([1.0, 2.0, 0.0, 5.0])         # x = 0, 1, 2, 3
    b = np.array([3.0, 1.0, 4.0])              # y = 0, 0.5, 1
    c = np.array([2.0, 7.0, 1.0, 8.0])         # z = -1, 1, 3, 5
    axes = (np.arange(4.0), np.array([0.0, 0.5, 1.0]), np.array([-1.0, 1.0, 3.0, 5.0]))
    values = np.einsum("i,j,k->ijk", a, b, c)[None]
    return charge.CubicTable(axes, values)


def synthetic_model(device="sky130_fd_pr__nfet_01v8", vdd=1.8, drain_scale=1.0, source_scale=1.5):
    """A charge model from smooth made-up charges, no ngspice needed."""
    axes = charge.table_axes(vdd, (0.1, 0.1, 0.035))
    x, y, z = np.meshgrid(*axes, indexing="ij")
    gate = 1e-15 * (np.tanh(2 * x - 0.5 * y) + 0.05 * z ** 2)
    drain = -0.5 * gate - 1e-16 * np.tanh(z) + 0.2e-16 * x
    source = -0.5 * gate + 1e-16 * np.tanh(z) + 0.2e-16 * x
    drop = 0.02 * np.tanh(z) * (1 + np.tanh(x)) / 2
    table = charge.ChannelTable(axes, [drain, gate, source, drop, -drop])
    line = charge.junction_axis(vdd)
    capacitance = 2e-16 * (1 - np.minimum(line, 0.3) / 0.7) ** -0.4
    return charge.ChargeModel(device, charge.Geometry(0.42, 0.15, 0.1, 0.15, 1.3, 1.6), vdd, table,
                              charge.HermiteLine(line, drain_scale * capacitance),
                              charge.HermiteLine(line, source_scale * capacitance))


# INTERPOLATION
def test_cubic_table_matches_a_hand_calculation_in_the_last_interval():
    table = cubic_table()

    # x = 2.25 in [2, 3]: slopes 1.5 and (3*5 - 4*0 + 2)/2 = 8.5 per node, t = 0.25
    along_x, slope_x = 0.59375, 3.25
    # y = 0.75 in [0.5, 1]: slopes 0.5 and (3*4 - 4*1 + 3)/2 = 5.5 per node, t = 0.5
    along_y, slope_y = 1.875, 3.0 / 0.5
    # z = 4.5 in [3, 5]: slopes 0.5 and (3*8 - 4*1 + 7)/2 = 13.5 per node, t = 0.75
    along_z, slope_z = 5.03125, 10.25 / 2

    value, gradient = table.evaluate([2.25], [0.75], [4.5])
    assert value[0, 0] == pytest.approx(along_x * along_y * along_z, rel=1e-12)
    assert gradient[0, :, 0] == pytest.approx([slope_x * along_y * along_z, along_x * slope_y * along_z,
                                               along_x * along_y * slope_z], rel=1e-12)


def test_cubic_table_reproduces_its_nodes():
    table = cubic_table()
    x, y, z = np.meshgrid(*table.axes, indexing="ij")
    value = table.evaluate(x.ravel(), y.ravel(), z.ravel())[0]
    expected = np.einsum("i,j,k->ijk", [1.0, 2.0, 0.0, 5.0], [3.0, 1.0, 4.0], [2.0, 7.0, 1.0, 8.0]).ravel()
    assert value[0] == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("axis", [0, 1, 2])
def test_cubic_table_is_c1_across_a_grid_line(axis):
    rng = np.random.default_rng(7)
    axes = (np.linspace(0, 1, 6), np.linspace(-2, 1, 5), np.linspace(3, 4, 7))
    table = charge.CubicTable(axes, rng.normal(size=(2, 6, 5, 7)))
    point = np.array([0.37, -0.81, 3.44])
    point[axis] = axes[axis][2]
    epsilon = 1e-9
    below, above = point.copy(), point.copy()
    below[axis] -= epsilon
    above[axis] += epsilon
    value_below, gradient_below = table.evaluate(*([v] for v in below))
    value_above, gradient_above = table.evaluate(*([v] for v in above))
    assert np.abs(value_above - value_below).max() < 1e-7
    assert np.abs(gradient_above - gradient_below).max() < 1e-6
    # Not continuous in the second derivative, so the test can tell a jump from nothing
    step = 1e-3
    far_below, far_above = point.copy(), point.copy()
    far_below[axis] -= step
    far_above[axis] += step
    assert np.abs(table.evaluate(*([v] for v in far_above))[1] - gradient_above).max() > 1e-6


def test_cubic_table_rejects_a_table_that_does_not_fit_its_axes():
    with pytest.raises(charge.ChargeError, match="does not fit"):
        charge.CubicTable((np.arange(4.0), np.arange(3.0), np.arange(4.0)), np.zeros((1, 4, 3, 5)))
    with pytest.raises(charge.ChargeError, match="not uniform"):
        charge.CubicTable((np.array([0.0, 1.0, 3.0]), np.arange(3.0), np.arange(3.0)), np.zeros((1, 3, 3, 3)))


def test_channel_table_derivative_follows_the_vds_map():
    model = synthetic_model()
    rng = np.random.default_rng(3)
    x, y, z = rng.uniform(-1, 1, 20), rng.uniform(-2, 0), rng.uniform(-2, 2, 20)
    step = 1e-6
    gradient = model.table.evaluate(x, y, z)[1]
    numeric = (model.table.evaluate(x, y, z + step)[0] - model.table.evaluate(x, y, z - step)[0]) / (2 * step)
    assert np.abs(gradient[:, 2] - numeric).max() < 1e-6 * np.abs(numeric).max()


def test_hermite_line_matches_a_hand_calculation_in_the_last_interval():
    # Capacitance 2 + v on nodes -1, 0, 1, 2: charge 2 v + v^2 / 2 is integrated exactly
    line = charge.HermiteLine([-1.0, 0.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0])
    assert line.values == pytest.approx([-1.5, 0.0, 2.5, 6.0], abs=1e-12)
    # v = 1.25: t = 0.25, h00 = 0.84375, h10 = 0.140625, h01 = 0.15625, h11 = -0.046875
    value, slope = line.evaluate(np.array([1.25]))
    assert value[0] == pytest.approx(0.84375 * 2.5 + 0.140625 * 3 + 0.15625 * 6 - 0.046875 * 4, rel=1e-12)
    assert slope[0] == pytest.approx(3.25, rel=1e-12)


def test_hermite_line_integrates_a_junction_capacitance():
    volts = np.linspace(-4.6, 0.0, 231)
    capacitance = 1e-16 * (1 - volts / 0.7) ** -0.44
    line = charge.HermiteLine(volts, capacitance)
    exact = 1e-16 * 0.7 * (1 - (1 - volts / 0.7) ** 0.56) / 0.56
    assert np.abs(line.values - exact).max() < 1e-6 * np.abs(exact).max()
    middle = (volts[:-1] + volts[1:]) / 2
    assert np.abs(line.evaluate(middle)[1] - 1e-16 * (1 - middle / 0.7) ** -0.44).max() < 1e-4 * 1e-16


# CHARGE MODEL
def test_model_conserves_charge():
    model = synthetic_model()
    rng = np.random.default_rng(5)
    vd, vg, vs = rng.uniform(0, 1.8, (3, 50))
    vb = rng.uniform(-0.3, 0, 50)
    q, dq = model.evaluate(vd, vg, vs, vb)
    assert np.abs(q.sum(axis=0)).max() < 1e-12 * np.abs(q).max()
    assert np.abs(dq.sum(axis=0)).max() < 1e-12 * np.abs(dq).max()
    assert np.abs(dq.sum(axis=1)).max() < 1e-12 * np.abs(dq).max()


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"])
def test_model_derivatives_match_central_differences(device):
    model = synthetic_model(device)
    p = model.polarity
    point = [p * np.array([1.1, 0.3]), p * np.array([0.9, 1.4]), p * np.array([0.2, 1.0]), p * np.array([-0.2, 0.1])]
    dq = model.evaluate(*point)[1]
    step = 1e-6
    for j in range(4):
        up = [v + (step if k == j else 0) for k, v in enumerate(point)]
        down = [v - (step if k == j else 0) for k, v in enumerate(point)]
        numeric = (model.evaluate(*up)[0] - model.evaluate(*down)[0]) / (2 * step)
        assert np.abs(dq[:, j] - numeric).max() < 1e-6 * np.abs(dq).max()


def test_pfet_is_the_nfet_negated():
    nfet = synthetic_model("sky130_fd_pr__nfet_01v8")
    pfet = synthetic_model("sky130_fd_pr__pfet_01v8_hvt")
    volts = [np.array([1.2]), np.array([0.7]), np.array([0.1]), np.array([-0.2])]
    q_n, dq_n = nfet.evaluate(*volts)
    q_p, dq_p = pfet.evaluate(*(-v for v in volts))
    assert q_p == pytest.approx(-q_n, rel=1e-12)
    assert dq_p == pytest.approx(dq_n, rel=1e-12)


def test_junction_mirror_has_no_jump():
    # Drain and source areas differ, and Vds passes through zero
    model = synthetic_model(drain_scale=1.0, source_scale=2.5)
    epsilon = 1e-9
    q_plus, dq_plus = model.evaluate(0.6 + epsilon, 1.2, 0.6, -0.1)
    q_minus, dq_minus = model.evaluate(0.6 - epsilon, 1.2, 0.6, -0.1)
    assert np.abs(q_plus - q_minus).max() < 1e-6 * np.abs(q_plus).max()
    assert np.abs(dq_plus - dq_minus).max() < 1e-6 * np.abs(dq_plus).max()

    # Swapping the terminals and the areas swaps the charges
    swapped = synthetic_model(drain_scale=2.5, source_scale=1.0)
    volts = (np.array([1.3, 0.2]), np.array([1.1, 1.7]), np.array([0.2, 1.1]), np.array([-0.1, -0.3]))
    q, _ = model.evaluate(*volts)
    q_swapped, _ = swapped.evaluate(volts[2], volts[1], volts[0], volts[3])
    junction_drain = model.drain.evaluate(volts[3] - volts[0])[0]
    assert q_swapped[[2, 1, 0, 3]] - q == pytest.approx(np.zeros_like(q), abs=1e-3 * np.abs(junction_drain).max())


def test_model_fails_outside_the_box():
    model = synthetic_model()
    top = 1.8 + 0.5
    assert model.inside([top, top + 0.001], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]).tolist() == [True, False]
    with pytest.raises(charge.ChargeError, match="point 1 .*outside the voltage box"):
        model.evaluate([top, top + 0.001], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
    # A forward body bias just past 0.5 V
    with pytest.raises(charge.ChargeError, match="outside"):
        model.evaluate([0.0], [0.0], [0.0], [0.501])


def test_table_covers_the_box_in_either_orientation():
    vgx, vbx, vds = charge.table_axes(1.8)
    assert (vgx[0], vgx[-1]) == pytest.approx((-3.45, 2.3))
    assert (vbx[0], vbx[-1]) == pytest.approx((-3.45, 0.5))
    assert (vds[0], vds[-1]) == pytest.approx((-2.3, 2.3))
    assert np.any(vds == 0.0)
    line = charge.junction_axis(1.8)
    assert (line[0], line[-1]) == pytest.approx((-4.6, 0.5))


# INPUTS
def test_mode_swap_overlap_and_drops_in_channel_values():
    # One point each side of Vds = 0, at Vgx = 0.5 and Vbx = 0
    charges = np.array([[1.0, 10.0], [5.0, 5.0], [3.0, 30.0], [-9.0, -45.0]])
    grid = (np.array([0.5, 0.5]), np.zeros(2), np.array([0.5, -0.5]))
    internal = np.array([[0.72, 0.28],       # vgs behind the resistances
                         [0.44, -0.44],      # vds
                         [-0.03, -0.03]])    # vbs
    zero = charge.HermiteLine([-1.0, 0.0, 1.0, 2.0], np.zeros(4))
    unit = charge.HermiteLine([-1.0, 0.0, 1.0, 2.0], np.ones(4))
    result = charge.channel_values(charges, internal, grid, (unit, zero, zero))
    assert result[:3, 0].tolist() == pytest.approx([1.0, 5.72, 2.28])
    assert result[:3, 1].tolist() == pytest.approx([30.0, 5.28, 9.72])
    result = charge.channel_values(charges, internal, grid, (zero, unit, zero))
    assert result[:3, 0].tolist() == pytest.approx([0.72, 5.28, 3.0])
    assert result[:3, 1].tolist() == pytest.approx([29.28, 5.72, 10.0])
    # The internal drain sits 0.03 V inside its terminal and the internal source 0.03 V inside its own
    assert result[3:, 0].tolist() == pytest.approx([0.03, -0.03])
    assert result[3:, 1].tolist() == pytest.approx([-0.03, 0.03])


def test_unconserved_asked_charges_fail():
    charges = np.ones((4, 3, 3, 3))
    axes = (np.arange(3.0), np.arange(3.0), np.arange(3.0))
    with pytest.raises(charge.ChargeError, match="do not sum to zero"):
        charge.conserved(charges, axes)


def test_garbled_deck_template_fails(tmp_path):
    geometry = charge.Geometry(0.42, 0.15, 0, 0, 0, 0)
    text = charge.TEMPLATE.read_text()
    cases = {"unknown.sp": (text.replace(".temp ${temperature}", ".temp ${temperature}\n* ${bogus}"),
                            r"unknown.sp, line 4: garbled deck template"),
             "missing.sp": (text.replace("${sweeps}", ""), "no field sweeps"),
             "invalid.sp": (text.replace("${models}", "${models}\n$ 1"), r"invalid.sp, line 3: garbled")}
    for name, (content, message) in cases.items():
        path = tmp_path / name
        path.write_text(content)
        with pytest.raises(charge.ChargeError, match=message):
            charge.render("channel", "sky130_fd_pr__nfet_01v8", geometry, [], 25, [], template=path)
    with pytest.raises(charge.ChargeError, match="cannot read the deck template"):
        charge.render("channel", "sky130_fd_pr__nfet_01v8", geometry, [], 25, [], template=tmp_path / "none.sp")


def test_garbled_ngspice_output_fails(tmp_path):
    header = "v-sweep v(d) v(g) v(s) v(b) a\n"
    good = header + "0 0 0 0 0 1\n1 0 1 0 0 2\n2 0 2 0 0 3\n"
    axis = np.array([0.0, 1.0, 2.0])
    (tmp_path / "good.txt").write_text(good)
    assert charge.read_line(tmp_path / "good.txt", axis, 1, 1, 1)[0].tolist() == [1.0, 2.0, 3.0]

    (tmp_path / "short.txt").write_text(header + "0 0 0 0 0 1\n1 0 1 0 0 2\n")
    with pytest.raises(charge.ChargeError, match="stopped the sweep early"):
        charge.read_line(tmp_path / "short.txt", axis, 1, 1, 1)
    (tmp_path / "moved.txt").write_text(header + "0 0 0 0 0 1\n1 0 1.1 0 0 2\n2 0 2 0 0 3\n")
    with pytest.raises(charge.ChargeError, match="point 1 is at 1.1 V, expected 1 V"):
        charge.read_line(tmp_path / "moved.txt", axis, 1, 1, 1)
    (tmp_path / "nan.txt").write_text(header + "0 0 0 0 0 1\n1 0 1 0 0 nan\n2 0 2 0 0 3\n")
    with pytest.raises(charge.ChargeError, match="row 3 is not a number"):
        charge.read_line(tmp_path / "nan.txt", axis, 1, 1, 1)
    (tmp_path / "garbled.txt").write_text(header + "0 0 0 0 0 1\n1 0 one 0 0 2\n")
    with pytest.raises(charge.ChargeError, match="cannot read ngspice output"):
        charge.read_line(tmp_path / "garbled.txt", axis, 1, 1, 1)
    with pytest.raises(charge.ChargeError, match="wrote no output file"):
        charge.read_line(tmp_path / "absent.txt", axis, 1, 1, 1)


def test_bad_geometry_fails():
    library = object.__new__(charge.ChargeLibrary)
    with pytest.raises(charge.ChargeError, match="bad geometry"):
        library.normalise("nfet_01v8", 0.42, 0.0, 0, 0, 0, 0)
    with pytest.raises(charge.ChargeError, match="bad geometry"):
        library.normalise("nfet_01v8", 0.42, 0.15, -0.1, 0, 0, 0)
    with pytest.raises(charge.ChargeError, match="not numeric"):
        library.normalise("nfet_01v8", "wide", 0.15, 0, 0, 0, 0)
    with pytest.raises(KitError, match="unknown device"):
        library.normalise("nfet_99v9", 0.42, 0.15, 0, 0, 0, 0)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        charge.ChargeLibrary(kit="nokit")


# WIDTHS WITH CURRENT MODELS
UNTRAINED = ("sky130_fd_pr__nfet_01v8: no charge model at w=0.43 um, a width that has no current model "
             "(current models at widths 0.42, 1 um)")


def test_library_refuses_a_width_without_a_current_model(cache_folder):
    library = charge.ChargeLibrary(widths={"nfet_01v8": [0.42, 1.0]})
    with pytest.raises(charge.ChargeError, match=re.escape(UNTRAINED)):
        library.get("nfet_01v8", 0.43, 0.15, 0.1134, 0.2, 1.38, 2.0)
    with pytest.raises(charge.ChargeError, match=re.escape(UNTRAINED)):
        library.prepare([("nfet_01v8", 0.43, 0.15, 0.1134, 0.2, 1.38, 2.0)], workers=1)
    assert not list(cache_folder.rglob("*.npz"))


@pytest.mark.parametrize("w, trained", [(0.42, True), (0.42 + 0.9e-6, True), (0.42 - 0.9e-6, True),
                                        (0.42 + 1.1e-6, False), (0.42 - 1.1e-6, False), (1.0, True), (0.65, False)])
def test_width_match_just_inside_and_past_its_limit(w, trained):
    library = charge.ChargeLibrary(widths={"sky130_fd_pr__nfet_01v8": [0.42, 1.0]})
    geometry = charge.Geometry(w, 0.15, 0, 0, 0, 0)
    if trained:
        library.refuse_untrained("sky130_fd_pr__nfet_01v8", geometry)
    else:
        with pytest.raises(charge.ChargeError, match=f"no charge model at w={w:g} um"):
            library.refuse_untrained("sky130_fd_pr__nfet_01v8", geometry)


def test_library_leaves_a_device_without_listed_widths_alone():
    library = charge.ChargeLibrary(widths={"nfet_01v8": [0.42]})
    library.refuse_untrained("sky130_fd_pr__pfet_01v8_hvt", charge.Geometry(0.43, 0.15, 0, 0, 0, 0))
    charge.ChargeLibrary().refuse_untrained("sky130_fd_pr__nfet_01v8", charge.Geometry(0.43, 0.15, 0, 0, 0, 0))


def test_library_with_an_empty_width_list_refuses_every_width():
    library = charge.ChargeLibrary(widths={"nfet_01v8": []})
    with pytest.raises(charge.ChargeError, match=r"w=0\.42 um, .*\(no current model at any width\)"):
        library.refuse_untrained("sky130_fd_pr__nfet_01v8", charge.Geometry(0.42, 0.15, 0, 0, 0, 0))


# LIMITS
def check_case(table):
    reference = np.array([[4.0, -2.0, -1.0, -1.0], [-2.0, 6.0, -3.0, -1.0],
                          [-1.0, -3.0, 5.0, -1.0], [-1.0, -1.0, -1.0, 3.0]]) * 1e-16
    return charge.Check("sky130_fd_pr__nfet_01v8", charge.Geometry(0.42, 0.15, 0, 0, 0, 0),
                        (0.4, 1.4, 0.1, -0.2), reference * table, reference, charge.TOLERANCE)


@pytest.mark.parametrize("position", [(0, 0), (1, 2), (3, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_check_limit_is_two_percent_on_any_element(position, sign):
    factor = np.ones((4, 4))
    factor[position] = 1 + sign * 0.0199
    assert check_case(factor).passed
    factor[position] = 1 + sign * 0.0201
    result = check_case(factor)
    assert not result.passed
    assert np.unravel_index(np.argmax(result.errors), (4, 4)) == position
    assert "FAIL" in result.report()


def test_check_judges_a_small_element_against_a_tenth_of_its_diagonal():
    reference = np.diag([5.0, 5.0, 5.0, 5.0]) * 1e-16
    reference[0, 2] = reference[2, 0] = 0.01e-16      # far below a tenth of the diagonal
    table = reference.copy()
    table[0, 2] += 0.0099e-16                           # 1.98% of a tenth of 5e-16
    result = charge.Check("sky130_fd_pr__nfet_01v8", charge.Geometry(0.42, 0.15, 0, 0, 0, 0),
                          (0.4, 1.4, 0.1, -0.2), table, reference, charge.TOLERANCE)
    assert result.passed
    table[0, 2] += 0.0002e-16
    assert not charge.Check(result.device, result.geometry, result.point, table, reference,
                            charge.TOLERANCE).passed


@pytest.mark.parametrize("order", [((1, 2), (3, 0)), ((3, 0), (1, 2))])
def test_check_names_the_element_furthest_off(order):
    factor = np.ones((4, 4))
    factor[order[0]] = 1.03
    factor[order[1]] = 0.95
    result = check_case(factor)
    name, error = result.worst
    assert name == "C" + charge.TERMINALS[order[1][0]] + charge.TERMINALS[order[1][1]]
    assert error == pytest.approx(0.05)
    assert result.miss() == f"sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0: {name} off by 5.00% against 2%"


def test_check_of_a_garbled_run_fails():
    model = synthetic_model()
    point = (0.4, 1.4, 0.1, -0.2)
    with pytest.raises(charge.ChargeError, match="ngspice reported no cgg"):
        charge.judge(model, point, "point\nv(d) = 0.4\n")
    with pytest.raises(charge.ChargeError, match="cannot read 'cgg = one'"):
        charge.judge(model, point, "point\ncgg = one\n")


@pytest.mark.parametrize("terminal", [0, 3])
def test_between_share_is_half_a_percent_for_any_terminal(terminal):
    span = np.array([1.0, 3.0, 1.0, 1.4]) * 1e-15
    largest = 0.001 * span
    largest[terminal] = 0.00499 * span[terminal]
    result = charge.Between("sky130_fd_pr__nfet_01v8", 0.42, 0.15, charge.STEPS, 10, largest, span,
                            np.zeros((4, 10)))
    assert result.passed()
    largest[terminal] = 0.00501 * span[terminal]
    assert not result.passed()
    assert result.worst == pytest.approx(0.00501)


# NGSPICE
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    root = tmp_path_factory.mktemp("charge")
    saved = os.environ.get("BASEFETNET_CACHE")
    os.environ["BASEFETNET_CACHE"] = str(root / "cache")
    yield charge.ChargeLibrary(folder=root / "runs", steps=COARSE)
    if saved is None:
        os.environ.pop("BASEFETNET_CACHE")
    else:
        os.environ["BASEFETNET_CACHE"] = saved


def test_real_table_passes_the_one_point_check(library):
    model = library.get(*NFET)
    result = charge.check(library, model)
    assert result.passed, result.report()
    assert model.geometry == charge.Geometry(0.42, 0.15, 0.1134, 0.2, 1.38, 2.0)
    assert model.polarity == 1 and model.device == "sky130_fd_pr__nfet_01v8"


def test_one_point_check_catches_a_missing_overlap_or_junction(library):
    model = library.get(*NFET)
    channel, _ = library.jobs(model.device, model.geometry)
    raw = charge.load(channel)
    zero = charge.HermiteLine(raw["gate"], np.zeros_like(raw["gate"]))
    grid = np.meshgrid(raw["vgx"], raw["vbx"], raw["vds"], indexing="ij")
    bare = charge.ChannelTable((raw["vgx"], raw["vbx"], raw["vds"]),
                               charge.channel_values(raw["charges"], raw["internal"], grid, (zero,) * 3))
    no_overlap = charge.ChargeModel(model.device, model.geometry, model.vdd, bare, model.drain, model.source)
    flat = charge.HermiteLine(model.drain.axis, np.zeros_like(model.drain.axis))
    no_junction = charge.ChargeModel(model.device, model.geometry, model.vdd, model.table, flat, model.source)
    for broken in (no_overlap, no_junction):
        assert not charge.check(library, broken).passed


def test_pfet_table_passes_the_one_point_check_and_mirrors(library):
    model = library.get(*PFET)
    assert charge.check(library, model).passed
    device, w, l, ad, as_, pd, ps = PFET
    swapped = library.get(device, w, l, as_, ad, ps, pd)
    volts = (np.array([-1.3, -0.2]), np.array([-1.1, -1.7]), np.array([-0.2, -1.1]), np.array([0.1, 0.3]))
    q, dq = model.evaluate(*volts)
    q_swapped, dq_swapped = swapped.evaluate(volts[2], volts[1], volts[0], volts[3])
    order = [2, 1, 0, 3]
    assert np.abs(q_swapped[order] - q).max() < 1e-6 * np.abs(q).max()
    assert np.abs(dq_swapped[order][:, order] - dq).max() < 1e-6 * np.abs(dq).max()


def test_reported_capacitances_leave_out_overlap_and_junction(library, tmp_path):
    # With no channel current the internal nodes sit at the terminals, so an ac analysis
    # gives the full capacitances. They equal the reported intrinsic terms plus the
    # reported overlap and junction terms, and the asked charges follow the intrinsic terms.
    device = "sky130_fd_pr__nfet_01v8"
    point = (1.5, 0.2, 0.0, -0.2)
    name = charge.instance(device)
    reported = list(charge.INTRINSIC.values()) + [c for _, _, c in charge.OVERLAP + charge.JUNCTION]
    lines = ["* ac check", *library.models, ".temp 25", ".option reltol=1e-6 vntol=1e-9",
             f"xm1 d g s b {device} w=0.42 l=0.15 ad=0.1134 as=0.2 pd=1.38 ps=2.0"]
    lines += [f"v{t} {t} 0 dc {v}" for t, v in zip(charge.TERMINALS, point)]
    lines += [".control", "op", "echo point"] + [f"print @{name}[{c}]" for c in reported]
    for t in charge.TERMINALS:
        lines += [f"alter v{t} ac = 1", "ac lin 1 1e6 1e6"]
        lines += [f"print imag(v{u}#branch)" for u in charge.TERMINALS] + [f"alter v{t} ac = 0"]
    for t, v in (("g", point[1]), ("b", point[3])):
        for sign in (1, -1):
            lines += [f"alter v{t} dc = {v + sign * 0.001}", "op", f"echo nudge {t} {sign}",
                      f"print @{name}[qg]", f"print @{name}[qb]"]
        lines.append(f"alter v{t} dc = {v}")
    lines += [".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", tmp_path)

    # Columns are the excited terminal, and a device current is minus its source's branch current
    currents = [float(v) for v in re.findall(r"^imag\(v\w#branch\) = (\S+)", output, re.M)]
    full = -np.array(currents).reshape(4, 4).T / (2 * np.pi * 1e6)
    assert np.all(np.diag(full) > 0)

    values = charge.parse_blocks(output)
    base = values["point"]
    index = charge.TERMINALS.index
    intrinsic = np.zeros((4, 4))
    for (row, column), key in charge.INTRINSIC.items():
        intrinsic[index(row), index(column)] = base[key]
    assembled = intrinsic.copy()
    for first, second, key in charge.OVERLAP + charge.JUNCTION:
        i, j = index(first), index(second)
        assembled[[i, j], [i, j]] += base[key]
        assembled[[i, j], [j, i]] -= base[key]
    assert np.abs(assembled - full).max() < 0.002 * np.abs(full).max()
    assert abs(intrinsic[1, 0] - full[1, 0]) > 0.5 * abs(full[1, 0])
    assert abs(intrinsic[3, 3] - full[3, 3]) > 0.5 * abs(full[3, 3])

    dqg_dvg = (values["nudge g 1"]["qg"] - values["nudge g -1"]["qg"]) / 0.002
    dqb_dvb = (values["nudge b 1"]["qb"] - values["nudge b -1"]["qb"]) / 0.002
    assert dqg_dvg == pytest.approx(base["cgg"], rel=0.01)
    assert dqb_dvb == pytest.approx(base["cbb"], rel=0.01)


def test_library_builds_a_width_with_a_current_model(library):
    trained = charge.ChargeLibrary(folder=library.folder, steps=COARSE, widths={"nfet_01v8": [0.42, 1.0]})
    model = trained.get(*NFET)
    assert model.geometry == charge.Geometry(0.42, 0.15, 0.1134, 0.2, 1.38, 2.0)
    assert [entry.geometry for entry in trained.prepare([NFET], workers=1)] == [model.geometry]


def test_failed_run_caches_nothing(library):
    device, geometry = library.normalise("nfet_01v8", 0.42, 0.01, 0, 0, 0, 0)
    channel, junction = library.jobs(device, geometry)
    with pytest.raises(ngspice.NgspiceError, match="could not find a valid modelname"):
        library.get("nfet_01v8", 0.42, 0.01, 0, 0, 0, 0)
    assert not cache.path("charge", channel.digest).exists()
    assert not cache.path("charge", junction.digest).exists()


def test_garbled_cache_fails(library):
    device, geometry = library.normalise("nfet_01v8", 0.42, 0.15, 0.3, 0.3, 2.0, 2.0)
    channel, junction = library.jobs(device, geometry)
    library.get(device, *geometry)
    saved = cache.path("charge", junction.digest).read_bytes()
    try:
        cache.path("charge", junction.digest).write_bytes(b"not an archive")
        fresh = charge.ChargeLibrary(folder=library.folder, steps=COARSE)
        with pytest.raises(charge.ChargeError, match=re.escape(str(cache.path("charge", junction.digest)))):
            fresh.get(device, *geometry)
        short = {name: np.zeros(3) for name in ("junction", "capbd", "capbs", "ibd", "ibs", "gidl_gate", "gidl_body")}
        short.update(igidl=np.zeros((3, 3)), igisl=np.zeros((3, 3)))
        cache.store("charge", junction.digest, short)
        with pytest.raises(charge.ChargeError, match="do not match the deck's grid"):
            fresh.get(device, *geometry)
        cache.store("charge", junction.digest, {"junction": np.zeros(3)})
        with pytest.raises(charge.ChargeError, match="no capbd, capbs"):
            fresh.get(device, *geometry)
    finally:
        cache.path("charge", junction.digest).write_bytes(saved)


def test_missing_and_prepare_in_parallel(library):
    geometries = [("nfet_01v8", 0.42, 0.15, 0.25, 0.15, 1.9, 1.4), ("pfet_01v8_hvt", 1.0, 0.15, 0.3, 0.4, 2.6, 2.8)]
    assert [entry[0] for entry in library.missing(geometries)] == ["sky130_fd_pr__nfet_01v8",
                                                                 "sky130_fd_pr__pfet_01v8_hvt"]
    models = library.prepare(geometries, workers=2)
    assert library.missing(geometries) == []
    assert [model.geometry.ad for model in models] == [0.25, 0.3]


PREPARED = [("nfet_01v8", 0.42, 0.15, 0.25, 0.15, 1.9, 1.4), ("pfet_01v8_hvt", 1.0, 0.15, 0.3, 0.4, 2.6, 2.8)]


def test_prepare_stops_on_a_miss_and_names_the_geometry(library):
    with pytest.raises(charge.ChargeError, match=r"capacitance miss\nsky130_fd_pr__nfet_01v8 w=0\.42 l=0\.15 "
                                                 r"ad=0\.1134 as=0\.2 pd=1\.38 ps=2: C\w\w off by \d+\.\d\d% "
                                                 r"against 0\.0001%"):
        library.prepare([NFET], workers=1, tolerance=1e-6)


def test_prepare_checks_every_geometry_and_names_every_miss(library, monkeypatch):
    judged = []
    honest = charge.judge

    def strict_on_pfet(model, point, output, tolerance):
        judged.append(model.device)
        return honest(model, point, output, 1e-6 if model.polarity < 0 else tolerance)

    monkeypatch.setattr(charge, "judge", strict_on_pfet)
    with pytest.raises(charge.ChargeError) as error:
        library.prepare(PREPARED + [PREPARED[0]], workers=2)
    assert sorted(judged) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    lines = str(error.value).splitlines()
    assert len(lines) == 2 and lines[1].startswith("sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.3 as=0.4 pd=2.6 ps=2.8: C")


@pytest.mark.parametrize("workers", [None, 0, -1, 1.0, True])
def test_prepare_needs_a_worker_count(library, workers):
    with pytest.raises(charge.ChargeError, match="workers must be a positive whole number"):
        library.prepare([NFET], workers=workers)


def test_prepare_uses_no_more_workers_than_asked(library, monkeypatch):
    asked = []
    real = charge.joblib.Parallel

    def counting(n_jobs):
        asked.append(n_jobs)
        return real(n_jobs=n_jobs)

    monkeypatch.setattr(charge.joblib, "Parallel", counting)
    library.prepare(PREPARED, workers=1)
    assert asked == []
    library.prepare(PREPARED, workers=3)
    assert asked == [2]


def test_prepare_gives_the_same_models_serial_and_parallel(tmp_path, monkeypatch):
    models = {}
    for workers in (1, 2):
        monkeypatch.setenv("BASEFETNET_CACHE", str(tmp_path / f"cache{workers}"))
        fresh = charge.ChargeLibrary(folder=tmp_path / f"runs{workers}", steps=COARSE)
        assert len(fresh.missing(PREPARED)) == 2
        models[workers] = fresh.prepare(PREPARED, workers=workers)
    for one, two in zip(models[1], models[2]):
        assert (one.device, one.geometry) == (two.device, two.geometry)
        assert np.array_equal(one.table.cubic.flat, two.table.cubic.flat)
        for name in ("drain", "source", "drain_current", "source_current"):
            assert np.array_equal(getattr(one, name).slope, getattr(two, name).slope)
        assert np.array_equal(one.gidl.table.flat, two.gidl.table.flat)


@pytest.fixture(scope="module")
def production(library):
    return charge.ChargeLibrary(folder=library.folder)


# Each builds a channel table at the production steps and sweeps its cell centres, about 15 s
@pytest.mark.parametrize("device, w", [("nfet_01v8", 0.42), ("pfet_01v8_hvt", 1.0)])
def test_between_point_error_is_within_the_charge_share(production, device, w):
    result = charge.between(production, device, w, 0.15)
    assert np.all(np.array(result.steps) <= np.array(charge.STEPS) + 1e-9)
    assert result.error.shape == (4, result.count) and np.all(np.isfinite(result.error))
    assert result.worst <= charge.SHARE, result.report()


# COMMAND
def run_command(argv):
    parser = argparse.ArgumentParser(prog="basefetnet")
    charge.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(argv)
    return args.func(args)


ARGUMENTS = ["charge", "nfet_01v8", "--w", "0.42", "--l", "0.15", "--ad", "0.1134", "--as", "0.2",
             "--pd", "1.38", "--ps", "2.0"]


def test_command_checks_and_fails_on_a_miss(library, monkeypatch, capsys):
    monkeypatch.setattr(charge, "STEPS", COARSE)
    monkeypatch.chdir(library.folder.parent)
    assert run_command(ARGUMENTS + ["--check"]) == 0
    assert "pass" in capsys.readouterr().out

    strict = charge.check
    monkeypatch.setattr(charge, "check", lambda library, model: strict(library, model, tolerance=1e-6))
    assert run_command(ARGUMENTS + ["--check"]) == 1
    assert "capacitance miss" in capsys.readouterr().out


def test_command_names_an_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        run_command(ARGUMENTS + ["--kit", "nokit"])


def test_cli_names_an_unknown_kit(capsys):
    from basefetnet import cli
    assert cli.main(ARGUMENTS + ["--kit", "nokit"]) == 2
    assert "basefetnet charge: error: kit 'nokit' not found" in capsys.readouterr().err


# JUNCTION AND GIDL CURRENTS
def test_current_line_matches_a_hand_calculation_in_the_last_interval():
    line = charge.CurrentLine([0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 4.0, 8.0])
    value, slope = line.evaluate(np.array([2.5]))
    # Hermite basis at t = 0.5 with the spline's node slopes
    expected = 0.5 * 4.0 + 0.125 * line.slope[2] + 0.5 * 8.0 - 0.125 * line.slope[3]
    assert value[0] == pytest.approx(expected)
    assert slope[0] == pytest.approx(1.5 * (8.0 - 4.0) - 0.25 * line.slope[2] - 0.25 * line.slope[3])


def test_gidl_table_is_bicubic_off_the_grid():
    gate = np.array([0.0, 1.0, 2.0, 3.0])
    body = np.array([0.0, 0.5, 1.0])
    igidl = np.outer([1.0, 3.0, 2.0, 7.0], [2.0, 5.0, 1.0])
    table = charge.GidlTable(gate, body, igidl, 2 * igidl)
    value, gradient = table.evaluate(np.array([2.5, 1.0]), np.array([0.75, 0.5]), 0)
    # Last interval of both axes at t = 0.5. Gate nodes 2 and 7 with slopes (7 - 3)/2 = 2 and
    # (3*7 - 4*2 + 3)/2 = 8 give 3.75; body nodes 5 and 1 with slopes (1 - 2)/2 = -0.5 and
    # (3*1 - 4*5 + 2)/2 = -7.5 give 3.875
    assert value[0] == pytest.approx(3.75 * 3.875, rel=1e-12)
    assert value[1] == pytest.approx(3.0 * 5.0)            # on a node
    gisl, _ = table.evaluate(np.array([2.5, 1.0]), np.array([0.75, 0.5]), 1)
    assert gisl == pytest.approx(2 * value)
    mixed, _ = table.evaluate(np.array([2.5, 1.0]), np.array([0.75, 0.5]), np.array([1, 0]))
    assert mixed == pytest.approx([2 * value[0], value[1]])
    step = 1e-6
    for axis in (0, 1):
        ahead = [np.array([2.5]), np.array([0.75])]
        behind = [np.array([2.5]), np.array([0.75])]
        ahead[axis] = ahead[axis] + step
        behind[axis] = behind[axis] - step
        slope = (table.evaluate(*ahead, 0)[0][0] - table.evaluate(*behind, 0)[0][0]) / (2 * step)
        assert gradient[axis, 0] == pytest.approx(slope, rel=1e-6)


def test_model_without_junction_currents_fails():
    with pytest.raises(charge.ChargeError, match="no junction currents"):
        synthetic_model().junction_currents(0.0, 0.0, 0.0, 0.0)


LEAKAGE_CASES = [(0.0, 1.8, 1.8, 1.8), (0.0, 1.8, 1.0, 1.8), (0.3, 1.8, 1.8, 1.8), (0.0, 1.6, 1.8, 1.8),
                 (1.8, 1.8, 0.0, 1.8)]


@pytest.fixture(scope="module")
def leakage_reference(tmp_path_factory):
    """Terminal currents of an off pfet_01v8_hvt from a direct ngspice run at gmin 1e-15."""
    from basefetnet.kit import Kit
    device, w, l, ad, as_, pd, ps = PFET
    lines = [f"* off pfet leakage", *Kit().fet_model_lines("tt"), ".temp 25", ".option gmin=1e-15"]
    for k, (d, g, s, b) in enumerate(LEAKAGE_CASES):
        lines += [f"xm{k} d{k} g{k} s{k} b{k} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={as_} pd={pd} ps={ps}",
                  f"vd{k} d{k} 0 {d}", f"vg{k} g{k} 0 {g}", f"vs{k} s{k} 0 {s}", f"vb{k} b{k} 0 {b}"]
    names = " ".join(f"i(vd{k}) i(vs{k}) i(vb{k})" for k in range(len(LEAKAGE_CASES)))
    lines += [".control", "op", f"print {names}", ".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("leakage"))
    values = {}
    for line in output.splitlines():
        match = re.match(r"i\((v[dsb])(\d+)\)\s*=\s*(\S+)", line.strip())
        if match:
            values[(int(match.group(2)), match.group(1))] = float(match.group(3))
    return values


@pytest.mark.parametrize("case", range(len(LEAKAGE_CASES)))
def test_off_pfet_leakage_matches_ngspice(library, leakage_reference, case):
    """Junction and GIDL currents of an off device against a second simulation."""
    model = library.get(*PFET)
    volts = [np.array([value]) for value in LEAKAGE_CASES[case]]
    current, _ = model.junction_currents(*volts)
    d, g, s, b = LEAKAGE_CASES[case]
    # Where the gate is below the higher terminal the channel conducts, and its current belongs
    # to the network, so only the body is compared there
    terminals = ((0, "vd"), (2, "vs"), (3, "vb")) if g >= max(d, s) else ((3, "vb"),)
    for terminal, source in terminals:
        # ngspice's i(v) runs from the node into the source, that is out of the device terminal
        expected = -leakage_reference[(case, source)]
        if abs(expected) < 1e-13:
            continue
        assert current[terminal, 0] == pytest.approx(expected, rel=0.05), (terminal, source)


def test_junction_current_derivatives_match_central_differences(library):
    model = library.get(*PFET)
    volts = [np.array([0.3]), np.array([1.7]), np.array([1.6]), np.array([1.8])]
    _, slope = model.junction_currents(*volts)
    step = 1e-5
    for j in range(4):
        ahead = [v.copy() for v in volts]
        behind = [v.copy() for v in volts]
        ahead[j] += step
        behind[j] -= step
        numeric = (model.junction_currents(*ahead)[0] - model.junction_currents(*behind)[0]) / (2 * step)
        assert np.allclose(numeric[:, 0], slope[:, j, 0], rtol=1e-4, atol=1e-18)


def test_junction_currents_are_conserved(library):
    model = library.get(*NFET)
    rng = np.random.default_rng(3)
    volts = [rng.uniform(-0.3, 2.0, 20) for _ in range(3)] + [np.zeros(20)]
    current, _ = model.junction_currents(*volts)
    assert np.allclose(current.sum(axis=0), 0.0, atol=1e-24)


@pytest.mark.parametrize("geometry", [NFET, PFET])
def test_junction_current_keeps_its_sign_and_a_positive_conductance(library, geometry):
    # A spline through a current that spans fA to nA can ring between knots; at the 20 mV
    # knots used here it must not change sign at the midpoints or turn its slope negative
    model = library.get(*geometry)
    for line in (model.drain_current, model.source_current):
        middles = (line.axis[:-1] + line.axis[1:]) / 2
        current, _ = line.evaluate(middles)
        assert np.all((current > 0) == (middles > 0))
        _, slope = line.evaluate(np.linspace(line.axis[0], line.axis[-1], 5001))
        assert np.all(slope > 0)


# MODELS EVALUATED TOGETHER
def junction_model(device, scale, gidl_scale, table_from=None):
    """A synthetic model with junction and GIDL currents, sharing another model's channel table if given."""
    model = synthetic_model(device, drain_scale=scale, source_scale=1.5 * scale)
    if table_from is not None:
        model.table = table_from.table
    line = model.drain.axis
    model.drain_current = charge.CurrentLine(line, scale * 1e-12 * np.tanh(2 * line))
    model.source_current = charge.CurrentLine(line, scale * 2e-12 * np.tanh(3 * line))
    gate, body = charge.gidl_axes(1.8)
    shape = np.outer(np.exp(-gate), 1 + np.tanh(body))
    model.gidl = charge.GidlTable(gate, body, gidl_scale * 1e-13 * shape, gidl_scale * 3e-13 * shape)
    return model


def test_models_evaluated_together_give_each_models_own_values():
    first = junction_model("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    shared = junction_model("sky130_fd_pr__nfet_01v8", 2.0, 0.0, table_from=first)     # no GIDL
    other = junction_model("sky130_fd_pr__pfet_01v8_hvt", 0.5, 2.0)
    models = [first, shared, other]
    batch = charge.ChargeBatch(models)
    assert len(batch.tables) == 2 and len(batch.gidl) == 3

    rng = np.random.default_rng(11)
    index = rng.integers(0, 3, 200)
    polarity = np.array([model.polarity for model in models])[index]
    vd, vg, vs, vb = (polarity * rng.uniform(low, high, 200) for low, high in
                      ((0.0, 1.8), (-0.3, 1.9), (0.0, 0.9), (-0.9, 0.0)))
    q, dq = batch.evaluate(index, vd, vg, vs, vb)
    i, di = batch.junction_currents(index, vd, vg, vs, vb)
    for k, model in enumerate(models):
        chosen = index == k
        alone_q, alone_dq = model.evaluate(vd[chosen], vg[chosen], vs[chosen], vb[chosen])
        alone_i, alone_di = model.junction_currents(vd[chosen], vg[chosen], vs[chosen], vb[chosen])
        assert np.allclose(q[:, chosen], alone_q, rtol=1e-12, atol=0)
        assert np.allclose(dq[:, :, chosen], alone_dq, rtol=1e-12, atol=0)
        assert np.allclose(i[:, chosen], alone_i, rtol=1e-12, atol=0)
        assert np.allclose(di[:, :, chosen], alone_di, rtol=1e-12, atol=0)
    assert np.any(i[:, index == 2] != 0)


def test_models_with_other_axes_are_not_joined():
    coarse = charge.CubicTable((np.arange(4.0), np.arange(3.0), np.arange(4.0)), np.ones((1, 4, 3, 4)))
    other = charge.CubicTable((np.arange(4.0), np.arange(3.0), np.arange(4.0) * 2), np.ones((1, 4, 3, 4)))
    with pytest.raises(charge.ChargeError, match="share their axes"):
        charge.CubicTable.joined([coarse, other])
    with pytest.raises(charge.ChargeError, match="no junction currents"):
        charge.ChargeBatch([synthetic_model()]).junction_currents([0], 0.0, 0.0, 0.0, 0.0)
