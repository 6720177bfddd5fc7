from types import SimpleNamespace

import numpy as np
import pytest

from basefetnet import checks, cli, features, fit, network, sweep

SCALING = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15, 8.0], [0.42, 1.0])
LENGTHS = (0.15, 0.3)
WIDTHS = (0.42, 0.65, 1.0)


def small_model(lengths=LENGTHS, widths=WIDTHS, offset=-12.0):
    net = network.Network((5, 6, 5, 1), features.GROUPS, offset, 3.0)
    return network.Model(net, net.initial(4), SCALING, 1, "sky130_fd_pr__nfet_01v8", "tt", deck_hash="synthetic",
                         lengths=lengths, widths=widths)


def heldout_points(model, factors=None, vth=0.5):
    """Held-out points on every trained geometry and L = 0.22 um, with ngspice's current set to the model's
    current divided by a factor (1 unless given per point)."""
    l, w, vbs, vgs, vds = np.meshgrid([0.15, 0.22, 0.3], WIDTHS, [0.0, -0.6, -1.2], np.linspace(0.3, 1.6, 14),
                                      [1e-4, 0.05, 0.4, 1.2], indexing="ij")
    points = {"l": l.ravel(), "w": w.ravel(), "vbs": vbs.ravel(), "vgs": vgs.ravel(), "vds": vds.ravel(),
              "vth": np.full(l.size, vth), "region": np.full(l.size, "midpoint")}
    ids, _ = fit.model_nfet_current(model, points["vgs"], points["vds"], points["vbs"], points["w"], points["l"])
    points["ids"] = ids / (np.ones(l.size) if factors is None else factors)
    return points


def fake_sweep(model, factors=None):
    """A sweep with a small training grid that holds the loss floor's point, and the held-out points above."""
    l, w, vbs, vgs, vds = np.meshgrid(LENGTHS, WIDTHS, [0.0], [0.0, 1.0], [0.0, 1.8], indexing="ij")
    ids, _ = fit.model_nfet_current(model, vgs.ravel(), vds.ravel(), vbs.ravel(), w.ravel(), l.ravel())
    ids = ids.reshape(l.shape)
    ids[:, :, :, 0, 1] = 1e-14          # the off state, which sets the loss floor
    return SimpleNamespace(device=model.device, corner="tt", polarity=1, vdd=1.8, deck_hash=model.deck_hash,
                           axes={"l": np.array(LENGTHS), "w": np.array(WIDTHS), "vbs": np.array([0.0]),
                                 "vgs": np.array([0.0, 1.0]), "vds": np.array([0.0, 1.8])},
                           ids=ids, heldout=heldout_points(model, factors))


def evaluated(model, factors=None):
    return checks.evaluate(model, fit.nfet_heldout(fake_sweep(model, factors)), 1e-16)


def one_point_off(model, factor, where=0):
    """Factors of 1 everywhere but at the where-th trained point above the floor."""
    points = evaluated(model)
    index = np.flatnonzero(points.trained & points.above)[where]
    factors = np.ones(len(points.data))
    factors[index] = factor
    return factors


# GROSS-ERROR GATE
@pytest.mark.parametrize("factor, caught", [(1 / 2.01, True), (1 / 1.99, False), (2.01, True), (1.99, False)])
def test_gross_error_gate_just_past_and_just_inside(factor, caught):
    model = small_model()
    points = evaluated(model, one_point_off(model, factor))
    assert (len(checks.gross_errors(points)) == 1) is caught


def test_gross_error_at_an_untrained_length_is_reported_not_gated():
    model = small_model()
    points = evaluated(model)
    index = np.flatnonzero(~points.trained & points.above)[0]
    factors = np.ones(len(points.data))
    factors[index] = 5.0
    points = evaluated(model, factors)
    assert not len(checks.gross_errors(points)) and points.l[index] == pytest.approx(0.22)


def test_gross_errors_are_listed_worst_first_in_both_orders():
    model = small_model()
    for first, second in ((3.0, 0.2), (0.2, 3.0)):
        factors = one_point_off(model, first, 0) * one_point_off(model, second, 5)
        points = evaluated(model, factors)
        found = checks.gross_errors(points)
        assert len(found) == 2
        assert points.ratio[found[0]] == pytest.approx(0.2)


def test_command_fails_with_gross_error_and_passes_without(monkeypatch, tmp_path, capsys):
    model = small_model()
    path = model.save(tmp_path / "nfet_01v8.npz")
    monkeypatch.setattr(sweep, "netlist_widths", lambda folder=None, device=None: np.array(WIDTHS))
    for factor, status in ((2.01, 1), (1.99, 0)):
        factors = one_point_off(model, factor)
        monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: fake_sweep(model, factors))
        rows = tmp_path / "pending"
        points = evaluated(model, factors)
        missed = [entry for entry in checks.figures(points)["targets"] if not entry["met"]]
        rows.write_text("".join(f"{checks.row_key(model.device, e['target'])}  unmet: {checks.value_text(e)}\n"
                                for e in missed))
        assert cli.main(["heldout", str(path), "--pending", str(rows)]) == status
        output = capsys.readouterr().out
        assert ("gross error: 1 held-out points" in output) is (status == 1)


def test_a_device_in_no_cell_is_held_at_every_trained_width(monkeypatch, tmp_path, capsys):
    model = small_model()
    path = model.save(tmp_path / "pfet_01v8.npz")

    def no_cell(folder=None, device=None):
        raise sweep.SweepError("no cell uses the device")

    monkeypatch.setattr(sweep, "netlist_widths", no_cell)
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: fake_sweep(model))
    report = tmp_path / "report.md"
    assert cli.main(["heldout", str(path), "--report", str(report)]) == 0
    assert "so its figures are measured at every trained width" in capsys.readouterr().out
    assert "No cell uses this device, so every trained width counts as a cell width." in report.read_text()


# INPUTS
def test_missing_model_file_fails(tmp_path, capsys):
    assert cli.main(["heldout", str(tmp_path / "none.npz")]) == 2
    assert "basefetnet heldout: error: model file" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a model")
    assert cli.main(["heldout", str(path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_untrained_width_in_the_heldout_grid_fails():
    model = small_model(widths=(0.42, 1.0))
    with pytest.raises(checks.CheckError, match="width 0.65 um, at which the model was not trained"):
        evaluated(model)


def test_nonpositive_heldout_current_fails():
    model = small_model()
    data = fake_sweep(model)
    data.heldout["ids"][7] = 0.0
    with pytest.raises(checks.CheckError, match="1 held-out currents are not positive"):
        checks.evaluate(model, fit.nfet_heldout(data), 1e-16)


# CLASSES
def test_region_split_against_a_hand_calculation():
    # BSIM4 gave vth = 0.7707 V for the 0.15 um by 1 um nfet at Vbs = 0 and Vds = 15 mV, so
    # Vgs = 0.825 V is 54 mV above it (moderate), 0.3 V is 471 mV below it (subthreshold) and
    # 1.0 V is 229 mV above it (strong).
    assert list(checks.region_of([0.825, 0.3, 1.0], 0.7707)) == ["moderate", "subthreshold", "strong"]


def test_region_edges_just_inside_and_just_past():
    vth = 0.5
    vgs = vth + np.array([-0.4501, -0.4499, 0.1999, 0.2001])
    assert list(checks.region_of(vgs, vth)) == ["subthreshold", "moderate", "moderate", "strong"]


def test_band_edges_just_inside_and_just_past():
    vbs = [-0.2999, -0.3, -0.9, -0.9001, 0.5, -2.3]
    assert list(checks.band_of(vbs)) == ["above -0.3 V", "-0.3 to -0.9 V", "-0.3 to -0.9 V", "below -0.9 V",
                                         "above -0.3 V", "below -0.9 V"]


def test_histogram_bins_hold_their_lower_edge():
    assert checks.histogram([0.0, 0.49, 0.5, 2.0, 150.0], (0.0, 0.5, 1.0, 2.0, 100.0)) == [2, 1, 0, 1, 1]


def test_compare_gives_infinite_decades_where_the_model_is_not_positive():
    ratio, relative, decades = checks.compare([2e-9, 0.0, -1e-12], [1e-9, 1e-12, 1e-12])
    assert relative[0] == pytest.approx(1.0) and decades[0] == pytest.approx(np.log10(2))
    assert np.isinf(decades[1]) and np.isinf(decades[2])


# FIGURES
def test_target_takes_the_worst_width_in_both_orders():
    model = small_model()
    points = evaluated(model)
    moderate = points.trained & points.above & (points.region == "moderate") & np.isclose(points.l, 0.15)
    target = checks.Target("t", 0.15, "moderate", "worst", 0.02)
    for first, second in ((0.03, 0.01), (0.01, 0.03)):
        points.relative[moderate & np.isclose(points.w, 0.42)] = first
        points.relative[moderate & np.isclose(points.w, 1.0)] = second
        points.relative[moderate & np.isclose(points.w, 0.65)] = 0.0
        value, width = checks.measure(points, target)
        assert value == pytest.approx(0.03)
        assert width == (0.42 if first > second else 1.0)


def test_target_just_inside_and_just_past_its_bound():
    model = small_model()
    points = evaluated(model)
    moderate = points.trained & points.above & (points.region == "moderate") & np.isclose(points.l, 0.15)
    target = checks.Target("t", 0.15, "moderate", "median", 0.005)
    for value, met in ((0.0049, True), (0.0051, False)):
        points.relative[moderate] = value
        measured, _ = checks.measure(points, target)
        assert (measured <= target.bound) is met


def test_targets_are_measured_at_the_cell_widths_only():
    model = small_model()
    data = fake_sweep(model)
    points = checks.evaluate(model, fit.nfet_heldout(data), 1e-16, cell_widths=[1.0])
    moderate = points.trained & points.above & (points.region == "moderate") & np.isclose(points.l, 0.15)
    points.relative[moderate & np.isclose(points.w, 0.42)] = 0.5
    points.relative[moderate & np.isclose(points.w, 1.0)] = 0.01
    value, width = checks.measure(points, checks.Target("t", 0.15, "moderate", "worst", 0.02))
    assert (value, width) == (pytest.approx(0.01), 1.0)


def test_target_without_points_fails():
    model = small_model()
    points = evaluated(model)
    with pytest.raises(checks.CheckError, match="no held-out point at L = 0.5 um"):
        checks.measure(points, checks.Target("t", 0.5, "moderate", "median", 0.01))


# PENDING ROWS
def test_missed_figures_need_their_rows_and_met_ones_none():
    device = "sky130_fd_pr__nfet_01v8"
    missed = {"target": checks.TARGETS[0], "value": 0.02, "width": 0.42, "met": False}
    met = {"target": checks.TARGETS[1], "value": 0.01, "width": 0.42, "met": True}
    key_missed, key_met = (checks.row_key(device, entry["target"]) for entry in (missed, met))
    assert checks.pending_problems({key_missed: "unmet: 2% at W = 0.42 um"}, device, [missed, met]) == []
    stale = checks.pending_problems({key_missed: "unmet: 3% at W = 0.42 um"}, device, [missed, met])
    assert len(stale) == 1 and "does not carry the measured value '2% at W = 0.42 um'" in stale[0]
    problems = checks.pending_problems({}, device, [missed, met])
    assert len(problems) == 1 and "has no row" in problems[0] and "2% at W = 0.42 um" in problems[0]
    problems = checks.pending_problems({key_missed: "unmet: 2% at W = 0.42 um", key_met: "unmet"}, device,
                                       [missed, met])
    assert len(problems) == 1 and problems[0].startswith(key_met) and "names no missed figure" in problems[0]
    other = {"models:heldout:pfet_01v8_hvt:l0.15-moderate-median": "unmet", key_missed: "unmet: 2% at W = 0.42 um"}
    assert checks.pending_problems(other, device, [missed, met]) == []


# CELL-GEOMETRY NETWORKS
GEOMETRY = (0.15, 0.65)
SQUARES = GEOMETRY[1] / GEOMETRY[0]
F = 1e-16
INSIDE = (0.6, 0.4, -0.6)       # Vgs, Vds, Vbs of a moderate-inversion point in the cell box


def geometry_model(floor=F, seed=5):
    net = network.Network((5, 6, 5, 1), features.GROUPS, -12.0, 3.0)
    theta = net.initial(seed)
    figures = {} if floor is None else {"loss_floor": floor}
    return network.Model(net, theta, SCALING, 1, "sky130_fd_pr__nfet_01v8", "tt", deck_hash="synthetic",
                         figures=figures, lengths=(GEOMETRY[0],), widths=(GEOMETRY[1],), start=theta)


def geometry_heldout(model, vgs, vds, vbs, factors=None, ids=None, vth=0.5):
    """Held-out points at the network's geometry, with ngspice's current the model's divided by a factor
    unless given."""
    vgs, vds, vbs = (np.asarray(v, dtype=float) for v in np.broadcast_arrays(vgs, vds, vbs))
    points = {"l": np.full(vgs.size, GEOMETRY[0]), "w": np.full(vgs.size, GEOMETRY[1]), "vgs": vgs, "vds": vds,
              "vbs": vbs, "vth": np.full(vgs.size, vth), "region": np.full(vgs.size, "midpoint")}
    if ids is None:
        ids, _ = fit.model_nfet_current(model, vgs, vds, vbs, points["w"], points["l"])
        ids = ids / (1.0 if factors is None else np.asarray(factors, dtype=float))
    points["ids"] = np.asarray(ids, dtype=float)
    return points


def geometry_grid(model, factors=None):
    """Every class inside the cell box at low and high Vds, and points past each edge of it."""
    vgs, vds, vbs = np.meshgrid([-0.5, -0.3, -0.15, 0.0, 0.4, 0.6, 1.0, 1.5, 1.95], [0.05, 0.1, 0.4, 1.2, 2.1],
                                [0.3, 0.0, -0.6, -1.2], indexing="ij")
    return geometry_heldout(model, vgs.ravel(), vds.ravel(), vbs.ravel(), factors)


def geometry_sweep(model, heldout):
    return SimpleNamespace(device=model.device, corner="tt", polarity=1, vdd=1.8, deck_hash=model.deck_hash,
                           axes={"l": np.array([GEOMETRY[0]]), "w": np.array([GEOMETRY[1]])}, heldout=heldout)


def classed(model, heldout, floor=F):
    points = checks.evaluate(model, heldout, floor, cell_widths=[GEOMETRY[1]])
    return points, checks.cell_classes(points, 1.8)


def geometry_rows(model, points, classes):
    """Pending rows for exactly the missed cell-box figures."""
    results = checks.cell_figures(points, classes)["targets"]
    return "".join(f"{checks.geometry_key(model.device, GEOMETRY, e['target'])}  unmet: "
                   f"{e['target'].text()}; measured {checks.cell_value_text(e)}\n" for e in results if not e["met"])


def test_cell_worst_takes_the_larger_error_in_both_orders():
    model = geometry_model()
    target = checks.CellTarget("t", "moderate", "worst", 0.02, False)
    for first, second in ((1.03, 1.01), (1.01, 1.03)):
        # the third point lies past the cell box's Vds edge and must not be picked
        heldout = geometry_heldout(model, [0.55, 0.65, 0.6], [0.4, 0.4, 1.95], -0.6, factors=[first, second, 1.5])
        points, classes = classed(model, heldout)
        entry = checks.measure_cell(points, classes, target)
        assert entry["value"] == pytest.approx(0.03) and entry["count"] == 2 and not entry["met"]
        assert points.vgs[entry["index"]] == (0.55 if first > second else 0.65)


@pytest.mark.parametrize("name, inside, outside", [
    ("vgs", -0.3, -0.3 - 1e-6), ("vgs", 1.9, 1.9 + 1e-6), ("vds", 1.9, 1.9 + 1e-6),
    ("vbs", -1.9, -1.9 - 1e-6), ("vbs", 0.1, 0.1 + 1e-6)])
def test_cell_box_edges_just_inside_and_just_past(name, inside, outside):
    model = geometry_model()
    bias = dict(zip(("vgs", "vds", "vbs"), ([value] * 2 for value in INSIDE)))
    bias[name] = [inside, outside]
    points, classes = classed(model, geometry_heldout(model, bias["vgs"], bias["vds"], bias["vbs"]))
    assert list(classes["inside"]) == [True, False]


def test_low_vds_just_below_and_at_its_edge():
    model = geometry_model()
    points, classes = classed(model, geometry_heldout(model, 0.6, [0.12 - 1e-6, 0.12], -0.6))
    assert list(classes["low"]) == [True, False]


def test_off_state_class_edges():
    model = geometry_model()
    vgs = [0.0, 1e-6, -0.3, -0.3 - 1e-6, -0.15, -0.15]
    ids = np.array([1e-6, 1e-6, 1e-6, 1e-6, F * SQUARES, F * SQUARES * (1 - 1e-6)])
    points, classes = classed(model, geometry_heldout(model, vgs, 0.4, 0.0, ids=ids))
    assert list(classes["off-state"]) == [True, False, True, False, True, False]


def test_cell_figure_without_points_is_missed_and_needs_a_row():
    model = geometry_model()
    points, classes = classed(model, geometry_heldout(model, [0.6, 1.2], [0.05, 0.4], 0.0))
    results = checks.cell_figures(points, classes)
    empty = [entry for entry in results["targets"] if entry["target"].name == "off-state-median"][0]
    assert empty["value"] is None and empty["count"] == 0 and not empty["met"]
    assert checks.cell_value_text(empty) == "no held-out point in the class"
    problems = checks.geometry_pending_problems({}, "sky130_fd_pr__nfet_01v8", GEOMETRY, [empty])
    assert len(problems) == 1 and "no held-out point in the class" in problems[0] and "has no row" in problems[0]


def test_geometry_pending_rows():
    device = "sky130_fd_pr__nfet_01v8"
    missed = {"target": checks.CELL_TARGETS[0], "value": 0.008, "count": 40, "index": None, "met": False}
    met = {"target": checks.CELL_TARGETS[7], "value": 0.001, "count": 9, "index": 3, "met": True}
    key_missed, key_met = (checks.geometry_key(device, GEOMETRY, entry["target"]) for entry in (missed, met))
    assert key_missed == "models:heldout:nfet_01v8:L0.15_W0.65:moderate-median"
    assert key_met == "models:heldout:nfet_01v8:L0.15_W0.65:low-vds-moderate-worst"
    good = {key_missed: "unmet: measured 0.8% over 40 points"}
    assert checks.geometry_pending_problems(good, device, GEOMETRY, [missed, met]) == []
    problems = checks.geometry_pending_problems({}, device, GEOMETRY, [missed, met])
    assert len(problems) == 1 and "has no row" in problems[0] and "0.8% over 40 points" in problems[0]
    stale = {key_missed: "unmet: measured 10.8% over 40 points"}
    problems = checks.geometry_pending_problems(stale, device, GEOMETRY, [missed, met])
    assert len(problems) == 1 and "does not carry the measured value '0.8% over 40 points'" in problems[0]
    problems = checks.geometry_pending_problems({**good, key_met: "unmet"}, device, GEOMETRY, [missed, met])
    assert len(problems) == 1 and problems[0].startswith(key_met) and "names no missed figure" in problems[0]

    # each network owns its own rows only
    others = {"models:heldout:nfet_01v8:l0.15-moderate-median": "unmet",
              "models:heldout:nfet_01v8:L0.3_W0.65:moderate-median": "unmet"}
    assert checks.geometry_pending_problems({**good, **others}, device, GEOMETRY, [missed, met]) == []
    device_missed = {"target": checks.TARGETS[0], "value": 0.02, "width": 0.42, "met": False}
    device_rows = {checks.row_key(device, checks.TARGETS[0]): "unmet: 2% at W = 0.42 um", **good,
                   "models:heldout:nfet_01v8:L0.3_W0.65:strong-worst": "unmet"}
    assert checks.pending_problems(device_rows, device, [device_missed]) == []
    device_rows["models:heldout:nfet_01v8:l0.3-strong-worst"] = "unmet"
    assert len(checks.pending_problems(device_rows, device, [device_missed])) == 1


def test_geometry_command_gates_gross_errors_and_pending_rows(monkeypatch, tmp_path, capsys):
    model = geometry_model()
    path = model.save(tmp_path / "L0.15_W0.65.npz")
    grid = geometry_grid(model)
    outside = int(np.flatnonzero(~checks.box.in_cell(grid["vgs"], grid["vds"], grid["vbs"], 1.8))[0])
    calls = []
    rows = tmp_path / "pending"
    for factor, where, status in ((2.01, outside, 1), (1.99, outside, 0), (1.01, None, 0)):
        factors = np.ones(len(grid["vgs"]))
        if where is None:
            factors *= factor
        else:
            factors[where] = factor
        heldout = geometry_grid(model, factors)
        data = geometry_sweep(model, heldout)
        monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: calls.append(kwargs) or data)
        rows.write_text(geometry_rows(model, *classed(model, geometry_grid(model, factors))) +
                        "models:heldout:nfet_01v8:l0.15-moderate-median  unmet: a device row\n")
        report = tmp_path / "report.md"
        assert cli.main(["heldout", str(path), "--pending", str(rows), "--report", str(report)]) == status
        output = capsys.readouterr().out
        assert ("gross error: 1 held-out points" in output and "(0 inside the cell box)" in output) is (status == 1)
        assert calls[-1]["geometry"] == GEOMETRY
        assert ("MISSED models:heldout:nfet_01v8:L0.15_W0.65:moderate-median" in output) is (where is None)
    text = report.read_text()
    assert text.startswith("# Held-out figures of nfet_01v8 at L = 0.15 um, W = 0.65 um")
    assert "## Inside the cell box" in text and "## Outside the cell box" in text
    assert f"Made by `basefetnet heldout {path} --pending {rows} --report {report}`." in text

    rows.write_text("models:heldout:nfet_01v8:L0.15_W0.65:off-state-worst  unmet: 9% over 1 points\n")
    assert cli.main(["heldout", str(path), "--pending", str(rows)]) == 1
    output = capsys.readouterr().out
    assert "off-state-worst: the row names no missed figure" in output
    assert "moderate-median: the figure is missed" in output


def test_compared_network_is_reported_and_never_gated(monkeypatch, tmp_path, capsys):
    model = geometry_model()
    path = model.save(tmp_path / "L0.15_W0.65.npz")
    device = small_model(offset=-10.0)        # e^2 times the current everywhere, a gross error
    device_path = device.save(tmp_path / "nfet_01v8.npz")
    data = geometry_sweep(model, geometry_grid(model))
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: data)
    report = tmp_path / "report.md"
    assert cli.main(["heldout", str(path), "--compare", str(device_path), "--report", str(report),
                     "--plots", str(tmp_path / "plots")]) == 0
    output = capsys.readouterr().out
    compared = checks.evaluate(device, fit.nfet_heldout(data), F, [GEOMETRY[1]])
    assert len(checks.gross_errors(compared)) > 0
    assert f"; {device_path} " in output and "(missed)" in output
    text = report.read_text()
    assert f"| `{device_path}` |" in text and "which are reported and not gated" in text
    assert (tmp_path / "plots" / "heldout_nfet_01v8_L0.15_W0.65.png").is_file()

    other = small_model(lengths=(0.3,)).save(tmp_path / "other.npz")
    assert cli.main(["heldout", str(path), "--compare", str(other)]) == 2
    assert "was not trained at L = 0.15 um, W = 0.65 um" in capsys.readouterr().err


@pytest.mark.parametrize("floor, message", [(None, "holds no figure 'loss_floor'"),
                                            (-1e-15, "which is not a positive current")])
def test_missing_or_garbled_loss_floor_fails(monkeypatch, tmp_path, capsys, floor, message):
    model = geometry_model(floor=floor)
    path = model.save(tmp_path / "L0.15_W0.65.npz")
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: geometry_sweep(model, geometry_grid(model)))
    assert cli.main(["heldout", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_geometry_sweep_of_another_geometry_fails(monkeypatch, tmp_path, capsys):
    model = geometry_model()
    path = model.save(tmp_path / "L0.15_W0.65.npz")
    data = geometry_sweep(model, geometry_grid(model))
    data.axes["w"] = np.array([0.42])
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: data)
    assert cli.main(["heldout", str(path)]) == 2
    assert "has W = 0.42 um, not 0.65 um" in capsys.readouterr().err


def test_device_network_goes_the_old_way(monkeypatch, tmp_path, capsys):
    model = small_model()
    path = model.save(tmp_path / "nfet_01v8.npz")
    calls = []
    monkeypatch.setattr(sweep, "netlist_widths", lambda folder=None, device=None: np.array(WIDTHS))
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: calls.append(kwargs) or fake_sweep(model))
    report = tmp_path / "report.md"
    cli.main(["heldout", str(path), "--report", str(report)])
    assert calls and "geometry" not in calls[0]
    text = report.read_text()
    assert text.startswith("# Held-out figures of nfet_01v8\n") and "## Per length" in text
    assert "met models:heldout:nfet_01v8:l0.15-moderate-median: L = 0.15 um" in capsys.readouterr().out
    assert cli.main(["heldout", str(path), "--compare", str(path)]) == 2
    assert "is a device network" in capsys.readouterr().err
