from types import SimpleNamespace

import numpy as np
import pytest

from basefetnet import checks, cli, features, fit, network, sweep

LENGTHS = (0.15, 0.3, 0.6, 1.2)
WIDTHS = (0.42, 1.0)
VGS = (-2.3, 0.0, 0.6, 1.2, 2.3)
VDS = (0.0, 0.4, 1.2, 2.3)
VBS = (-2.3, -0.6, 0.5)
SCALING = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15, 1.2], [0.42, 1.0])
DEVICE = "sky130_fd_pr__nfet_01v8"
ONE_BIN = (0.1,)            # kit length bins that hold every test length, so every pair is compared

# Dense axes of the sweep above, and the counts they give
DENSE = {"vgs": 17, "vds": 13, "vbs": 9}
DENSE_VDS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.475, 1.75, 2.025, 2.3)
PLANE = DENSE["vgs"] * DENSE["vbs"]
GEOMETRIES = len(LENGTHS) * len(WIDTHS)
BIAS_ON = len(VGS) * len(VBS) * (len(VDS) - 1)      # sweep bias points at Vds > 0


def linear_model(gate=2.0, length=0.0, offset=-12.0, polarity=1, lengths=LENGTHS, widths=WIDTHS,
                 geometry=False):
    """A network without hidden layers, NN = offset + gate * Vgx + length * ln L in raw units.

    At source 0 V, dIds/dVds = W exp(NN) (1 - gate * Vds / 2), which falls from Vds = 2 / gate on.
    """
    net = network.Network((5, 1), features.GROUPS)
    theta = np.zeros(net.size)
    theta[0] = np.sqrt(gate / SCALING.scale[0])
    theta[3] = length / SCALING.scale[3]
    theta[5] = offset + gate * SCALING.offset[0] + length * SCALING.offset[3]
    return network.Model(net, theta, SCALING, polarity, DEVICE if polarity == 1 else "sky130_fd_pr__pfet_01v8",
                         "tt", deck_hash="synthetic", lengths=lengths, widths=widths,
                         start=theta if geometry else None)


def length_factors(ratios):
    """Foundry current factor per sweep length from the ratio of each length's current to the one before."""
    return np.concatenate([[1.0], np.cumprod(ratios)])


def fake_sweep(polarity=1, ratios=(2.0, 2.0, 2.0), lengths=LENGTHS, widths=WIDTHS, vgs=VGS, device=DEVICE):
    """A training grid whose current scales with length by the given ratios, in the device's own sign."""
    factors = length_factors(ratios) if len(lengths) > 1 else np.ones(1)
    l, w, b, g, d = np.meshgrid(factors, widths, VBS, vgs, VDS, indexing="ij")
    ids = l * w * np.asarray(d) * 1e-5 * np.exp(g + 0.1 * b)
    axes = {"l": np.array(lengths), "w": np.array(widths), "vbs": polarity * np.array(VBS),
            "vgs": polarity * np.array(vgs), "vds": polarity * np.array(VDS)}
    return SimpleNamespace(device=device, corner="tt", polarity=polarity, vdd=1.8, deck_hash="synthetic",
                           axes=axes, ids=polarity * ids)


def counts(model, data=None):
    grid = fit.nfet_grid(fake_sweep() if data is None else data)
    return checks.monotonic_counts(model, grid, ONE_BIN)[1]


@pytest.fixture(autouse=True)
def one_bin(monkeypatch):
    # The command reads the kit's length bins; every test length lies in one here, so that every pair
    # is compared, and the bin rule has tests of its own
    monkeypatch.setattr(checks.kit.Kit, "length_bins", lambda self, device: list(ONE_BIN))


def hand_tally(bad, total):
    tally = checks.Tally(1, 1)
    tally.bad[0, 0, 0, 0, 0] = bad
    tally.total[0, 0, 0, 0, 0] = total
    return tally


# DENSE GRID
def test_dense_axis_inserts_three_values_and_keeps_inside_the_box():
    assert np.allclose(checks.dense_axis(VDS, (0.0, 2.3)), DENSE_VDS)
    assert np.allclose(checks.dense_axis([0.0, 1.0, 2.5], (0.0, 2.3)), [0, 0.25, 0.5, 0.75, 1.0, 1.375, 1.75, 2.125])
    assert np.allclose(checks.dense_axis([2.3], (0.0, 2.3)), [2.3])

    # a value just past the box's edge is left out, one on the edge kept
    assert np.allclose(checks.dense_axis([-2.3 - 1e-6, 0.0], (-2.3, 0.5))[:2], [-2.3 - 1e-6 + 0.575, -1.15])
    assert len(checks.dense_axis([-2.3, 0.0], (-2.3, 0.5))) == 5


def test_lengths_between_are_even_in_ln_l():
    between = checks.lengths_between(0.15, 0.6)
    assert np.allclose(np.diff(np.log(np.concatenate([[0.15], between, [0.6]]))), np.log(4) / 4)


def test_length_slope_matches_a_central_difference():
    net = network.Network((5, 6, 5, 1), features.GROUPS, -12.0, 3.0)
    model = network.Model(net, net.initial(4), SCALING, -1, "sky130_fd_pr__pfet_01v8", "tt", lengths=LENGTHS,
                          widths=WIDTHS)
    rng = np.random.default_rng(2)
    vgs, vds, vbs = rng.uniform(-2.3, 2.3, 20), rng.uniform(0.05, 2.3, 20), rng.uniform(-2.3, 0.5, 20)
    slope, ids = checks.length_slope(model, vgs, vds, vbs, 0.42, 0.4)
    step = 1e-6
    up, _ = fit.model_nfet_current(model, vgs, vds, vbs, 0.42, 0.4 + step)
    down, _ = fit.model_nfet_current(model, vgs, vds, vbs, 0.42, 0.4 - step)
    assert np.allclose(slope, (up - down) / (2 * step), rtol=1e-5, atol=0)
    assert np.all(ids > 0)


# VGS COUNT
def test_monotonic_block_gives_no_vgs_violation():
    tallies = counts(linear_model())
    assert tallies["vgs"].text() == f"0 of {PLANE * (DENSE['vds'] - 1) * GEOMETRIES} points"


def test_flat_gate_counts_every_point_at_vds_above_zero_as_exactly_zero():
    tallies = counts(linear_model(gate=0.0))
    eligible = PLANE * (DENSE["vds"] - 1) * GEOMETRIES
    assert tallies["vgs"].text() == f"{eligible} of {eligible} points"
    assert tallies["vgs"].zero == eligible


def flip_gate_derivative(monkeypatch, flips):
    """The model's dIds/dVgs set to a value at chosen (L, Vgs, Vds, Vbs) points, at every width."""
    original = fit.model_nfet_current

    def flipped(model, vgs, vds, vbs, w, l):
        ids, jac = original(model, vgs, vds, vbs, w, l)
        for (length, g, d, b), value in flips.items():
            if np.isclose(l, length):
                jac[1][np.isclose(vgs, g) & np.isclose(vds, d) & np.isclose(vbs, b)] = value
        return ids, jac

    monkeypatch.setattr(fit, "model_nfet_current", flipped)


def small_case(monkeypatch, tmp_path, model=None):
    """A device network at two lengths and one width, and its sweep, through the command."""
    model = model or linear_model(widths=(0.42,), lengths=(0.15, 0.3))
    path = model.save(tmp_path / "nfet_01v8.npz")
    data = fake_sweep(lengths=(0.15, 0.3), widths=(0.42,), ratios=(2.0,))
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: data)
    return model, path


@pytest.mark.parametrize("flips, status", [({}, 0), ({(0.15, 0.6, 1.2, -0.6): -1e-9}, 1)])
def test_vgs_count_of_zero_passes_and_one_fails(monkeypatch, tmp_path, capsys, flips, status):
    _, path = small_case(monkeypatch, tmp_path)
    flip_gate_derivative(monkeypatch, flips)
    eligible = PLANE * (DENSE["vds"] - 1) * 2
    assert cli.main(["monotonic", str(path)]) == status
    output = capsys.readouterr().out
    failures = [line for line in output.splitlines() if line.startswith("monotonic:")]
    if status:
        assert len(failures) == 1 and failures[0].startswith(f"monotonic: 1 of {eligible} points")
        assert "L = 0.15 um, W = 0.42 um, Vgs = 0.6 V, Vds = 1.2 V, Vbs = -0.6 V" in failures[0]
    else:
        assert not failures and f"vgs: 0 of {eligible} points" in output


def test_first_violation_is_in_grid_order_whatever_the_values(monkeypatch):
    model = linear_model()
    early, late = (0.15, 1.2, 0.4, -0.6), (0.3, 0.0, 0.4, -2.3)
    for first, second in ((-1e-9, -1e-6), (-1e-6, -1e-9)):
        flip_gate_derivative(monkeypatch, {late: second, early: first})
        tally = counts(model)["vgs"]
        assert tally.text().startswith(f"{2 * len(WIDTHS)} of ")
        assert tally.first[0].startswith("L = 0.15 um, W = 0.42 um, Vgs = 1.2 V, Vds = 0.4 V, Vbs = -0.6 V")
        assert f"dIds/dVgs = {first:.4g} S" in tally.first[0]
        assert tally.first[2].startswith("L = 0.3 um, W = 0.42 um, Vgs = 0 V")
        monkeypatch.undo()


def test_violations_below_the_floor_are_left_out_of_the_listing_above_it(monkeypatch):
    model = linear_model(offset=-40.0)      # every current far below the floor
    flip_gate_derivative(monkeypatch, {(0.15, 1.2, 0.4, -0.6): -1e-30})
    tally = counts(model)["vgs"]
    assert len(tally.first) == 2 and tally.first_above == []
    assert tally.text((Ellipsis, 1)) == "0 of 0 points"


# VDS COUNT
@pytest.mark.parametrize("knee, columns", [(1.1, 5), (1.2 * (1 - 1e-6), 5), (1.2 * (1 + 1e-6), 4)])
def test_vds_count_from_a_known_knee(knee, columns):
    tallies = counts(linear_model(gate=2 / knee))
    assert tallies["vds"].text() == f"{columns * PLANE * GEOMETRIES} of {DENSE['vds'] * PLANE * GEOMETRIES} points"
    assert tallies["vds"].zero == 0
    assert tallies["vds"].text((Ellipsis, 0, slice(None))) == f"0 of {2 * PLANE * GEOMETRIES} points"
    assert tallies["vds"].text((slice(None), slice(None), 0)) == (
        f"{columns * DENSE['vgs'] * 3 * GEOMETRIES} of {DENSE['vds'] * DENSE['vgs'] * 3 * GEOMETRIES} points")
    assert tallies["vgs"].text().startswith("0 of ")


def test_pfet_counts_in_the_nfet_sense():
    knee = 1.1
    nfet = counts(linear_model(gate=2 / knee))
    pfet = counts(linear_model(gate=2 / knee, polarity=-1), fake_sweep(polarity=-1,
                                                                        device="sky130_fd_pr__pfet_01v8"))
    for kind in ("vgs", "vds", "length"):
        assert pfet[kind].text() == nfet[kind].text()
    assert pfet["vds"].first == nfet["vds"].first


# LENGTH COUNT
def test_length_count_against_the_foundry_sign():
    # rising, falling and too close to compare between the three pairs; the model rises with L
    tally = counts(linear_model(length=0.5), fake_sweep(ratios=(2.0, 0.5, 1.005)))["length"]
    per_pair = 3 * len(WIDTHS) * BIAS_ON
    assert tally.text() == f"{per_pair} of {2 * per_pair} points"
    assert tally.skipped == per_pair
    assert [tally.text((row,)) for row in range(3)] == [f"0 of {per_pair} points", f"{per_pair} of {per_pair} points",
                                                        "0 of 0 points"]
    assert tally.first[0].startswith(f"L = {0.3 * 2 ** 0.25:.4g} um, W = 0.42 um")
    assert "at L = 0.3 um and" in tally.first[0] and "at L = 0.6 um" in tally.first[0]


@pytest.mark.parametrize("ratio, compared", [
    (1 / (1 - checks.SIGN_FRACTION) * (1 + 1e-6), True), (1 / (1 - checks.SIGN_FRACTION) * (1 - 1e-6), False),
    ((1 - checks.SIGN_FRACTION) * (1 - 1e-6), True), ((1 - checks.SIGN_FRACTION) * (1 + 1e-6), False)])
def test_length_compare_threshold_just_past_and_just_inside(ratio, compared):
    # the pairs either side fall by half, as the model does, so only a rising middle pair can violate
    tally = counts(linear_model(length=-0.5), fake_sweep(ratios=(0.5, ratio, 0.5)))["length"]
    per_pair = 3 * len(WIDTHS) * BIAS_ON
    if compared:
        assert tally.text((1,)) == f"{per_pair if ratio > 1 else 0} of {per_pair} points" and tally.skipped == 0
    else:
        assert tally.text((1,)) == "0 of 0 points" and tally.skipped == per_pair
    assert tally.text((0,)) == tally.text((2,)) == f"0 of {per_pair} points"


def test_length_count_leaves_out_sweep_points_outside_the_box():
    inside = counts(linear_model(length=-0.5), fake_sweep(ratios=(2.0, 0.5, 2.0)))["length"]
    wider = counts(linear_model(length=-0.5), fake_sweep(ratios=(2.0, 0.5, 2.0), vgs=VGS + (2.5,)))["length"]
    assert wider.text() == inside.text() and wider.skipped == inside.skipped == 0


def test_flat_length_slope_counts_as_exactly_zero():
    tally = counts(linear_model(length=0.0), fake_sweep(ratios=(2.0, 0.5, 2.0)))["length"]
    every = 3 * 3 * len(WIDTHS) * BIAS_ON
    assert tally.text() == f"{every} of {every} points" and tally.zero == every


def test_cell_geometry_network_has_no_length_count():
    model = linear_model(lengths=(0.15,), widths=(0.42,), geometry=True)
    assert model.geometry == (0.15, 0.42)
    tallies = counts(model, fake_sweep(lengths=(0.15,), widths=(0.42,)))
    assert tallies["length"] is None and tallies["vgs"].text() == f"0 of {PLANE * (DENSE['vds'] - 1)} points"


@pytest.mark.parametrize("lengths, ratios", [((0.15,), ()), (LENGTHS, (1.005, 0.995, 1.0))])
def test_length_count_that_compares_nothing_fails(lengths, ratios):
    with pytest.raises(checks.CheckError, match="so the length count compares nothing"):
        counts(linear_model(lengths=lengths), fake_sweep(lengths=lengths, ratios=ratios))


# PENDING ROWS
def test_pending_rows_of_a_device_network():
    model = linear_model()
    tallies = {"vgs": hand_tally(0, 50), "vds": hand_tally(3, 100), "length": hand_tally(7, 40)}
    good = {"models:monotonic:nfet_01v8:vds": "unmet: 3 of 100 points with dIds/dVds <= 0",
            "models:monotonic:nfet_01v8:length": "unmet: 7 of 40 points"}
    assert checks.monotonic_pending_problems(good, model, tallies) == []

    problems = checks.monotonic_pending_problems({}, model, tallies)
    assert len(problems) == 2 and all("has no row in the pending list" in p for p in problems)
    assert "3 of 100 points" in problems[0] and problems[0].startswith("models:monotonic:nfet_01v8:vds")

    stale = {**good, "models:monotonic:nfet_01v8:vds": "unmet: 13 of 100 points"}
    problems = checks.monotonic_pending_problems(stale, model, tallies)
    assert problems == ["models:monotonic:nfet_01v8:vds: the row does not carry the measured count "
                        "'3 of 100 points'"]

    zero = {"vgs": tallies["vgs"], "vds": hand_tally(0, 100), "length": tallies["length"]}
    problems = checks.monotonic_pending_problems(good, model, zero)
    assert len(problems) == 1 and problems[0].startswith("models:monotonic:nfet_01v8:vds: the vds count is "
                                                         "0 of 100 points, so the row stands for nothing")

    others = {**good, "models:monotonic:nfet_01v8:L0.15_W0.42:vds": "unmet: 9 of 9 points",
              "models:monotonic:pfet_01v8_hvt:vds": "unmet: 1 of 2 points",
              "models:heldout:nfet_01v8:l0.15-moderate-median": "unmet"}
    assert checks.monotonic_pending_problems(others, model, tallies) == []

    wrong = {**good, "models:monotonic:nfet_01v8:vgs": "unmet", "models:monotonic:nfet_01v8:other": "unmet"}
    problems = checks.monotonic_pending_problems(wrong, model, tallies)
    assert len(problems) == 2 and "never stands in the pending list" in problems[1]
    assert problems[0].startswith("models:monotonic:nfet_01v8:other: the row names no count")


def test_pending_rows_of_a_cell_geometry_network():
    model = linear_model(lengths=(0.15,), widths=(0.42,), geometry=True)
    tallies = {"vgs": hand_tally(0, 50), "vds": hand_tally(3, 100), "length": None}
    key = "models:monotonic:nfet_01v8:L0.15_W0.42:vds"
    good = {key: "unmet: 3 of 100 points"}
    others = {"models:monotonic:nfet_01v8:vds": "unmet: 5 of 9 points",
              "models:monotonic:nfet_01v8:L0.15_W0.65:vds": "unmet: 5 of 9 points"}
    assert checks.monotonic_pending_problems({**good, **others}, model, tallies) == []
    assert checks.monotonic_pending_problems({key: "unmet: 3 of 1000 points"}, model, tallies) == [
        f"{key}: the row does not carry the measured count '3 of 100 points'"]
    problems = checks.monotonic_pending_problems({**good, "models:monotonic:nfet_01v8:L0.15_W0.42:length": "x"},
                                                 model, tallies)
    assert len(problems) == 1 and "the row names no count of this network" in problems[0]


def test_command_checks_pending_rows(monkeypatch, tmp_path, capsys):
    model, path = small_case(monkeypatch, tmp_path, linear_model(gate=2 / 1.1, length=0.5, widths=(0.42,), lengths=(0.15, 0.3)))
    vds = f"{5 * PLANE * 2} of {DENSE['vds'] * PLANE * 2} points"
    rows = tmp_path / "pending"
    rows.write_text(f"models:monotonic:nfet_01v8:vds  unmet: {vds} with dIds/dVds <= 0\n")
    assert cli.main(["monotonic", str(path), "--pending", str(rows)]) == 0
    output = capsys.readouterr().out
    assert f"vds: {vds}" in output and "length: 0 of " in output

    rows.write_text("models:monotonic:nfet_01v8:length  unmet: 1 of 2 points\n")
    assert cli.main(["monotonic", str(path), "--pending", str(rows)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("pending:")]
    assert len(lines) == 2
    assert lines[0] == f"pending: models:monotonic:nfet_01v8:vds: the vds count is {vds} and has no row in the " \
                       f"pending list"
    assert lines[1].startswith("pending: models:monotonic:nfet_01v8:length: the length count is 0 of ")


# REPORT
def test_report_of_a_device_network(monkeypatch, tmp_path, capsys):
    _, path = small_case(monkeypatch, tmp_path, linear_model(gate=2 / 1.1, length=0.5, widths=(0.42,), lengths=(0.15, 0.3)))
    report = tmp_path / "monotonic_nfet_01v8.md"
    assert cli.main(["monotonic", str(path), "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith("# Monotonic counts of nfet_01v8\n")
    assert f"Vgs 5 to 17 values, Vds 4 to 13 values, Vbs 3 to 9 values" in text
    assert f"| Vds | dIds/dVds <= 0, Vds = 0 included | {5 * PLANE * 2} of {DENSE['vds'] * PLANE * 2} points | 0 |" \
           in text
    assert "`models:monotonic:nfet_01v8:vds`" in text and "## Per length" in text and "| 0.15 to 0.3 |" in text
    assert f"Made by `basefetnet monotonic {path} --report {report}`." in text


def test_report_of_a_cell_geometry_network(monkeypatch, tmp_path, capsys):
    model = linear_model(lengths=(0.15,), widths=(0.42,), geometry=True)
    path = model.save(tmp_path / "L0.15_W0.42.npz")
    calls = []
    data = fake_sweep(lengths=(0.15,), widths=(0.42,))
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: calls.append(kwargs) or data)
    report = tmp_path / "report.md"
    assert cli.main(["monotonic", str(path), "--report", str(report)]) == 0
    assert calls[0]["geometry"] == (0.15, 0.42)
    assert "length: not applicable" in capsys.readouterr().out
    text = report.read_text()
    assert text.startswith("# Monotonic counts of nfet_01v8 at L = 0.15 um, W = 0.42 um\n")
    assert "not applicable, a cell-geometry network has one trained length" in text
    assert "`models:monotonic:nfet_01v8:L0.15_W0.42:vds`" in text and "## Per length" not in text


# INPUTS
def test_missing_model_file_fails(tmp_path, capsys):
    assert cli.main(["monotonic", str(tmp_path / "none.npz")]) == 2
    assert "basefetnet monotonic: error: model file" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a model")
    assert cli.main(["monotonic", str(path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_missing_sweep_fails(monkeypatch, tmp_path, capsys):
    path = linear_model().save(tmp_path / "nfet_01v8.npz")

    def missing(*args, **kwargs):
        raise sweep.SweepError("ngspice wrote no sweep")

    monkeypatch.setattr(sweep, "load_sweep", missing)
    assert cli.main(["monotonic", str(path)]) == 2
    assert "basefetnet monotonic: error: ngspice wrote no sweep" in capsys.readouterr().err


def test_sweep_without_an_axis_fails(monkeypatch, tmp_path, capsys):
    path = linear_model().save(tmp_path / "nfet_01v8.npz")
    data = fake_sweep()
    del data.axes["vgs"]
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: data)
    assert cli.main(["monotonic", str(path)]) == 2
    assert "has no axis 'vgs'" in capsys.readouterr().err


def test_sweep_at_an_untrained_geometry_fails(monkeypatch, tmp_path, capsys):
    path = linear_model(widths=(0.42,)).save(tmp_path / "nfet_01v8.npz")
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: fake_sweep())
    assert cli.main(["monotonic", str(path)]) == 2
    assert "holds L = 0.15 um, W = 1 um, at which the network was not trained" in capsys.readouterr().err


def test_sweep_with_no_voltage_inside_the_box_fails(monkeypatch, tmp_path, capsys):
    path = linear_model().save(tmp_path / "nfet_01v8.npz")
    monkeypatch.setattr(sweep, "load_sweep", lambda *args, **kwargs: fake_sweep(vgs=(2.4, 2.5)))
    assert cli.main(["monotonic", str(path)]) == 2
    assert "vgs axis has no value inside the voltage box" in capsys.readouterr().err


# KIT BINS
@pytest.mark.parametrize("shorter, longer, reason", [
    (0.25, 0.30, None),
    (0.15, 0.18, "the lengths lie in different kit bins"),
    (0.18, 0.25, "the lengths lie in different kit bins"),
    (0.25, 0.25 * (1 + checks.LENGTH_APART) * (1 + 1e-6), None),
    (0.25, 0.25 * (1 + checks.LENGTH_APART) * (1 - 1e-6), "the lengths lie within 10% of each other"),
    (0.45, 0.5, "the lengths lie in different kit bins")])
def test_pairs_are_compared_only_inside_one_bin_and_far_enough_apart(shorter, longer, reason):
    assert checks.pair_reason(shorter, longer, [0.15, 0.18, 0.25, 0.5, 1.0]) == reason


def test_pairs_across_a_bin_edge_are_reported_not_compared():
    grid = fit.nfet_grid(fake_sweep(ratios=(2.0, 0.5, 2.0)))
    tally = checks.monotonic_counts(linear_model(length=0.5), grid, (0.1, 0.5))[1]["length"]
    per_pair = 3 * len(WIDTHS) * BIAS_ON
    assert tally.pairs == {1: "the lengths lie in different kit bins"}
    assert [tally.text((row,)) for row in range(3)] == [f"0 of {per_pair} points", "0 of 0 points",
                                                        f"0 of {per_pair} points"]
