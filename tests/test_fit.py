import concurrent.futures

import numpy as np
import pytest
import scipy.optimize

import synthetic_sweep
from basefetnet import cli, fit, network

SMALL = dict(lengths=(0.15, 0.5, 2.0), widths=(0.42, 0.65, 1.0, 3.0), vbs_count=3, vgs_count=12, vds_count=8)


def small_sweep(polarity=1):
    return synthetic_sweep.sweep(polarity, **SMALL)


def small_loss(lengths=SMALL["lengths"], precision=np.float64, seed=2, grid=None, pool=None, **settings):
    if grid is None:
        grid = fit.nfet_grid(synthetic_sweep.sweep(1, **dict(SMALL, lengths=lengths, **settings)))
    net, _, scaling = fit.build(grid, (4, 3), seed)
    planes = fit.subsample_planes(grid, None, seed)
    loss = fit.Loss(net, grid, scaling, planes, ~fit.validation_mask(grid.shape), precision=precision, pool=pool)
    offset, scale = loss.output_range()
    loss.net = network.Network(net.widths, net.groups, offset, scale)
    return loss, fit.centred(loss.net, loss.net.initial(seed), loss), grid, scaling


# LOSS
def test_loss_gradient_matches_central_differences():
    loss, theta, _, _ = small_loss()
    value, gradient = loss(theta)
    _, terms, _ = loss.parts(theta)
    assert terms["penalty"] > 0
    step = 1e-6
    numeric = np.array([(loss(theta + step * e)[0] - loss(theta - step * e)[0]) / (2 * step)
                         for e in np.eye(len(theta))])
    assert np.allclose(gradient, numeric, rtol=1e-5, atol=1e-6 * np.abs(numeric).max())


def test_log_term_is_the_rmse_of_ln_current_on_training_points():
    loss, theta, grid, scaling = small_loss(lengths=(0.15, 2.0))
    _, terms, _ = loss.parts(theta)
    model = network.Model(loss.net, theta, scaling, 1, "d", "tt")
    l, w, vbs, vgs, vds = np.meshgrid(grid.lengths, grid.widths, grid.vbs, grid.vgs, grid.vds, indexing="ij")
    chosen = ~fit.validation_mask(grid.shape) & (vds > 0)
    ids, _ = model.current(vds[chosen], vgs[chosen], 0.0, vbs[chosen], w[chosen], l[chosen])
    floor, _ = fit.loss_floor(grid)
    shift = floor * w[chosen] / l[chosen]
    assert np.any(grid.ids[chosen] < shift) and not np.all(grid.ids[chosen] < shift)
    weight = np.where(l[chosen] == 0.15, fit.LENGTH_WEIGHT, 1.0)
    expected = np.sqrt(np.sum(weight * np.log((ids + shift) / (grid.ids[chosen] + shift)) ** 2) / weight.sum())
    assert terms["log"] == pytest.approx(expected, rel=1e-9)


def test_weighted_lengths_carry_the_length_weight_and_zero_vds_is_left_out_of_the_log_term():
    loss, _, grid, _ = small_loss(lengths=(0.15, 0.18, 0.29, 0.3, 1.0))
    lengths = grid.lengths[grid.plane_index()[:, 0]]
    weighted = np.isin(lengths, (0.15, 0.3))
    assert fit.WEIGHTED_LENGTHS == (0.15, 0.30) and fit.LENGTH_WEIGHT == 1.0
    assert np.array_equal(fit.weighted_planes(grid), weighted)
    train = loss.linear_weight > 0
    assert np.all(loss.linear_weight[weighted][train[weighted]] == fit.LENGTH_WEIGHT)
    assert np.all(loss.linear_weight[~weighted][train[~weighted]] == 1.0)
    assert np.all(loss.gate_weight[weighted][loss.gate_weight[weighted] > 0] == fit.LENGTH_WEIGHT)
    assert np.all(loss.drain_weight[~weighted][loss.drain_weight[~weighted] > 0] == 1.0)

    # Log term
    expected = np.broadcast_to(np.where(weighted, fit.LENGTH_WEIGHT, 1.0)[:, None, None], loss.shape)
    used = train & (loss.vds > 0)
    assert train[:, :, 0].any() and not used[:, :, 0].any()
    assert np.array_equal(loss.log_weight[used], expected[used]) and np.all(loss.log_weight[~used] == 0)


def test_log_term_fades_below_the_loss_floor():
    # A model 10 times the data at a point 100 times under the floor moves the log residual by
    # ln(1.09 / 1.009), a thirtieth of what the same factor costs 100 times above it
    grid = fit.nfet_grid(small_sweep())
    loss, _, _, _ = small_loss(grid=grid)
    shift = loss.floor_current
    for scale in (0.01, 100.0):
        data = scale * shift
        residual = np.log(10 * data + shift) - np.log(data + shift)
        assert residual == pytest.approx(np.log((10 * scale + 1) / (scale + 1)))
    low = np.log(10 * 0.01 + 1) - np.log(0.01 + 1)
    high = np.log(10 * 100 + 1) - np.log(100 + 1)
    assert 25 < high / low < 30
    assert np.allclose(loss.target[loss.log_weight > 0],
                       np.log(loss.ids + shift)[loss.log_weight > 0], rtol=0, atol=1e-12)


def test_float32_loss_agrees_with_float64():
    loss64, theta, _, _ = small_loss()
    loss32, _, _, _ = small_loss(precision=np.float32)
    value64, gradient64 = loss64(theta)
    value32, gradient32 = loss32(theta)
    assert value32 == pytest.approx(value64, rel=1e-5)
    assert np.allclose(gradient32, gradient64, rtol=1e-3, atol=1e-4 * np.abs(gradient64).max())


def test_wild_weights_give_a_finite_loss():
    loss, theta, _, _ = small_loss()
    value, gradient = loss(theta * 40.0)
    assert np.isfinite(value) and np.all(np.isfinite(gradient))


# The grid holds four blocks of network rows, more than the pool has threads
def test_a_thread_pool_gives_exactly_the_same_loss_and_gradient():
    settings = dict(vgs_count=24, vds_count=18, precision=np.float32)
    alone, theta, _, _ = small_loss(**settings)
    assert len(alone.x) > 3 * network.CHUNK
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        shared, _, _, _ = small_loss(pool=pool, **settings)
        for scale in (1.0, 3.0):
            value, gradient = shared(scale * theta)
            expected_value, expected_gradient = alone(scale * theta)
            assert value == expected_value
            assert np.array_equal(gradient, expected_gradient)


def test_kept_block_caches_give_exactly_the_recomputed_gradient():
    loss, theta, _, _ = small_loss(vgs_count=24, vds_count=18)
    assert len(loss.x) > network.CHUNK
    value, gradient = loss(theta)
    again, _, d_y = loss.parts(theta)
    assert value == again
    assert np.array_equal(gradient, loss.net.gradient(theta, loss.x, d_y))


def test_history_holds_a_row_every_history_step(monkeypatch):
    monkeypatch.setattr(fit, "HISTORY_STEP", 3)
    loss, theta, _, _ = small_loss()
    reported = []
    loss.progress = lambda count, value: reported.append((count, value))
    values = [loss(theta * (1 + 0.01 * count))[0] for count in range(8)]
    assert loss.history == [(3, values[2]), (6, values[5])]
    assert reported == loss.history


# LOSS FLOOR
def floor_grid(off_narrow, off_wide, vgs=(-0.3, 0.0, 0.5), vds=(0.0, 0.9, 1.8), vbs=(-0.5, 0.0),
               lengths=(0.15, 0.5)):
    """A grid with the given off currents at L = 0.15 um and W = 0.42 and 1 um.

    Points at the other length and below Vgs = 0 carry far less current, and the other
    points far more, so a floor taken at the wrong point shows.
    """
    vgs, vds, vbs, lengths = (np.array(axis) for axis in (vgs, vds, vbs, lengths))
    widths = np.array([0.42, 1.0])
    ids = np.full((len(lengths), len(widths), len(vbs), len(vgs), len(vds)), 1e-6)
    ids[:, :, :, :1, :] = 1e-18
    ids[1:, :, :, :, :] = 1e-18
    ids[0, :, 1, 1, 2] = off_narrow, off_wide
    return fit.Grid(lengths, widths, vbs, vgs, vds, ids, vdd=1.8)


@pytest.mark.parametrize("off_narrow, off_wide, smallest", [
    (2e-12, 3e-12, 3e-12 * 0.15 / 1.0),
    (1e-12, 3e-12, 1e-12 * 0.15 / 0.42),
])
def test_loss_floor_takes_the_smallest_off_current_per_square(off_narrow, off_wide, smallest):
    floor, off = fit.loss_floor(floor_grid(off_narrow, off_wide))
    assert off == pytest.approx(smallest, rel=1e-12)
    assert floor == pytest.approx(0.01 * smallest, rel=1e-12)


def test_loss_floor_of_the_synthetic_sweep():
    grid = fit.nfet_grid(small_sweep(-1))
    floor, off = fit.loss_floor(grid)
    current = synthetic_sweep.channel_current(0.0, 1.8, 0.0, 1.0, 0.15) * 0.15 / 1.0
    assert off == pytest.approx(current, rel=1e-9) and floor == pytest.approx(fit.OFF_FRACTION * current, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (dict(vgs=(-0.3, 1e-6, 0.5)), "no Vgs = 0"),
    (dict(vds=(0.0, 0.9, 1.801)), "no Vds = Vdd"),
    (dict(vbs=(-0.5, -1e-6)), "no Vbs = 0"),
    (dict(lengths=(0.151, 0.5)), "no L = 0.15 um"),
])
def test_loss_floor_fails_without_its_bias_point(change, message):
    with pytest.raises(fit.FitError, match=message):
        fit.loss_floor(floor_grid(2e-12, 3e-12, **change))


@pytest.mark.parametrize("off_narrow, off_wide", [(0.0, 3e-12), (2e-12, -1e-15)])
def test_loss_floor_fails_on_an_off_current_that_is_not_positive(off_narrow, off_wide):
    with pytest.raises(fit.FitError, match="off-state channel current of the sweep is not positive"):
        fit.loss_floor(floor_grid(off_narrow, off_wide))


def test_loss_floor_follows_the_grid_vdd():
    grid = floor_grid(2e-12, 3e-12, vds=(0.0, 1.2, 1.8))
    grid.vdd = 1.2
    grid.ids[0, :, 1, 1, 1] = 5e-12, 7e-12
    _, off = fit.loss_floor(grid)
    assert off == pytest.approx(5e-12 * 0.15 / 0.42, rel=1e-12)


# DATA
def test_pfet_grid_is_turned_into_the_nfet_sense():
    nfet, pfet = fit.nfet_grid(small_sweep(1)), fit.nfet_grid(small_sweep(-1))
    for name in ("vbs", "vgs", "vds", "ids"):
        assert np.array_equal(getattr(pfet, name), getattr(nfet, name))


def test_descending_axes_are_sorted_with_their_currents():
    sweep = small_sweep()
    expected = fit.nfet_grid(sweep)
    sweep.axes["vgs"] = sweep.axes["vgs"][::-1]
    sweep.ids = sweep.ids[:, :, :, ::-1, :]
    assert np.array_equal(fit.nfet_grid(sweep).ids, expected.ids)


def test_a_point_that_is_not_finite_is_named():
    sweep = small_sweep()
    sweep.ids[1, 2, 0, 5, 3] = np.nan
    with pytest.raises(fit.FitError, match=r"l=0.5, w=1, vbs=-2.3.*vds="):
        fit.nfet_grid(sweep)


def test_a_current_array_of_the_wrong_shape_fails():
    sweep = small_sweep()
    sweep.ids = sweep.ids[:, :, :, :, :-1]
    with pytest.raises(fit.FitError, match="shape"):
        fit.nfet_grid(sweep)


@pytest.mark.parametrize("name", ["region", "vth"])
def test_missing_held_out_field_fails(name):
    sweep = small_sweep()
    del sweep.heldout[name]
    with pytest.raises(fit.FitError, match=f"held-out points of sky130_fd_pr__nfet_01v8 have no '{name}'"):
        fit.nfet_heldout(sweep)


def test_grid_takes_vdd_from_the_sweep():
    sweep = small_sweep(-1)
    sweep.vdd = 1.2
    assert fit.nfet_grid(sweep).vdd == 1.2


def test_validation_split_is_fixed():
    shape = (9, 7, 6, 31, 16)
    first, second = fit.validation_mask(shape), fit.validation_mask(shape)
    assert np.array_equal(first, second)
    assert 0.09 < first.mean() < 0.11


def test_subsample_takes_whole_seeded_planes():
    grid = fit.nfet_grid(synthetic_sweep.sweep(1, **dict(SMALL, lengths=(0.15, 0.3, 2.0))))
    per_plane = grid.shape[3] * grid.shape[4]
    weighted = fit.weighted_planes(grid)
    assert weighted.sum() == 2 * 4 * 3
    chosen = fit.subsample_planes(grid, 5 * per_plane + 3, seed=4)
    assert len(chosen) == 5 and np.all(weighted[chosen])
    assert np.array_equal(chosen, fit.subsample_planes(grid, 5 * per_plane + 3, seed=4))
    larger = fit.subsample_planes(grid, 30 * per_plane, seed=4)
    assert len(larger) == 30 and weighted[larger].sum() == 24
    assert not np.array_equal(larger, fit.subsample_planes(grid, 30 * per_plane, seed=5))
    assert len(fit.subsample_planes(grid, 10 ** 9, seed=4)) == len(grid.plane_index())
    with pytest.raises(fit.FitError, match="below one plane"):
        fit.subsample_planes(grid, per_plane - 1, seed=4)


# FIGURES
def test_relative_figures_pick_the_worst_in_both_orders():
    data = np.array([1e-3, 1e-3, 1e-12, 1e-12])
    for model_ids in ([1.1e-3, 0.99e-3, 1e-11, 2e-12], [0.99e-3, 1.1e-3, 2e-12, 1e-11]):
        result = fit.relative_figures(np.array(model_ids), data, 1e-9)
        assert result["worst_relative"] == pytest.approx(0.1)
        assert result["worst_decades"] == pytest.approx(1.0)
        assert result["median_decades"] == pytest.approx((1.0 + np.log10(2)) / 2)
        assert (result["above"], result["below"]) == (2, 2)
        assert result["outside_factor_two"] == 0


def test_relative_figures_floor_edge_and_bad_points():
    result = fit.relative_figures(np.array([2e-9, 1e-9, 1e-9, -1e-12]), np.array([1e-9, 0.999e-9, 0.0, 1e-12]), 1e-9)
    assert result["above"] == 1 and result["worst_relative"] == pytest.approx(1.0)
    assert result["outside_factor_two"] == 0
    assert result["below"] == 2 and result["worst_decades"] == np.inf
    assert result["data_not_positive"] == 1


def test_factor_two_count_just_past_each_side():
    data = np.full(4, 1e-6)
    result = fit.relative_figures(np.array([2.0001e-6, 1.9999e-6, 0.4999e-6, 0.5001e-6]), data, 1e-9)
    assert result["outside_factor_two"] == 2


def test_threshold_interpolates_in_log_current():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    ids = np.array([1e-10, 1e-9, 1e-7, 1e-5])
    assert fit.threshold(vgs, ids, 1e-8) == pytest.approx(0.15)
    assert fit.threshold(vgs, np.array([0.0, 2e-9, 1e-7, 1e-5]), 1e-9) == pytest.approx(0.05)
    assert fit.threshold(vgs, ids, 1e-6) == pytest.approx(0.25)
    with pytest.raises(fit.FitError, match="never crosses"):
        fit.threshold(vgs, ids, 1e-3)
    with pytest.raises(fit.FitError, match="never crosses"):
        fit.threshold(vgs, ids, 1e-11)


# FIT
def test_same_seed_gives_the_same_weights():
    sweep = small_sweep()
    first = fit.train(sweep, (4, 3), 15, seed=3)
    second = fit.train(sweep, (4, 3), 15, seed=3)
    other = fit.train(sweep, (4, 3), 15, seed=4)
    assert np.array_equal(first.theta, second.theta)
    assert not np.array_equal(first.theta, other.theta)


def test_thread_count_leaves_the_fit_unchanged():
    sweep = small_sweep()
    alone = fit.train(sweep, (4, 3), 15, seed=3)
    shared = fit.train(sweep, (4, 3), 15, seed=3, threads=3)
    assert np.array_equal(alone.theta, shared.theta)
    assert (alone.figures["threads"], shared.figures["threads"]) == (1, 3)
    with pytest.raises(fit.FitError, match="--threads must be at least 1"):
        fit.train(sweep, (4, 3), 15, seed=3, threads=0)


def test_train_records_the_trained_lengths_and_widths():
    model = fit.train(small_sweep(-1), (4, 3), 5, seed=1)
    assert np.array_equal(model.lengths, SMALL["lengths"]) and np.array_equal(model.widths, SMALL["widths"])
    assert set(model.figures["cells_per_width"]) == {"0.42", "0.65", "1", "3"}
    assert model.figures["loss_floor"] == fit.loss_floor(fit.nfet_grid(small_sweep(-1)))[0]


def test_checkpoint_holds_the_lowest_loss_so_far(tmp_path, monkeypatch):
    seen = []
    original = fit.Loss.__call__

    def record(self, theta):
        value, gradient = original(self, theta)
        seen.append(value)
        return value, gradient

    monkeypatch.setattr(fit.Loss, "__call__", record)
    path = tmp_path / "checkpoint.npz"
    fit.train(small_sweep(), (4, 3), 12, seed=3, checkpoint=path, checkpoint_every=5)
    saved = network.load_model(path)
    last = saved.figures["checkpoint"]
    assert last % 5 == 0 and len(seen) - 5 < last <= len(seen)
    assert saved.figures["loss"] == pytest.approx(min(seen[:last]), rel=1e-12)
    assert np.array_equal(saved.widths, SMALL["widths"])
    with pytest.raises(fit.FitError, match="--checkpoint-every must be at least 1"):
        fit.train(small_sweep(), (4, 3), 5, seed=3, checkpoint=path, checkpoint_every=0)


def test_last_tenth_takes_the_recorded_losses_past_nine_tenths():
    history = [(100, 2.0), (800, 1.2), (900, 1.0), (950, 0.95), (1000, 0.9)]
    tenth = fit.last_tenth(history, 1000)
    assert (tenth["from"], tenth["to"]) == (900, 1000) and tenth["fall"] == pytest.approx(0.1)
    assert fit.last_tenth([(100, 2.0), (1000, 1.0)], 1000) is None
    assert fit.last_tenth([], 1000) is None


def test_fit_lowers_the_loss_and_reports_figures():
    sweep = small_sweep()
    start = fit.train(sweep, (6, 4), 1, seed=1)
    model = fit.train(sweep, (6, 4), 60, seed=1)
    assert model.figures["loss"] < 0.5 * start.figures["loss"]
    assert set(model.figures["heldout"]["length"]) == {"0.15", "0.22", "1"}
    assert set(model.figures["heldout"]["region"]) == {"midpoint", "geometry", "extended"}
    assert model.figures["cells"]["above"] > 0


def test_transfer_starts_from_the_source_weights():
    source = fit.train(small_sweep(1), (4, 3), 10, seed=1)
    grid = fit.nfet_grid(small_sweep(-1))
    net, theta, scaling = fit.build(grid, (4, 3), 9, transfer=source)
    assert np.array_equal(theta, source.theta) and theta is not source.theta
    assert scaling is source.scaling
    with pytest.raises(fit.FitError, match="hidden widths"):
        fit.build(grid, (5, 3), 9, transfer=source)


# COMMAND
@pytest.fixture
def synthetic(monkeypatch):
    def read(device, corner):
        polarity = -1 if "pfet" in device else 1
        sweep = synthetic_sweep.sweep(polarity, device=device, **SMALL)
        return sweep

    monkeypatch.setattr(fit, "read_sweep", read)
    monkeypatch.setattr(cli, "COMMANDS", ["fit"])


def test_command_writes_a_model(tmp_path, synthetic, capsys):
    out = tmp_path / "nfet.npz"
    status = cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "8", "--seed", "2",
                       "--subsample", "300", "--threads", "2", "--out", str(out)])
    assert status == 0
    model = network.load_model(out)
    assert model.device == "sky130_fd_pr__nfet_01v8" and model.polarity == 1 and model.corner == "tt"
    assert model.deck_hash == "synthetic" and model.seed == 2
    assert model.command == f"basefetnet fit nfet_01v8 --corner tt --hidden 4,3 --evaluations 8 --seed 2 --subsample 300 --out {out}"
    assert model.figures["training_points"] < 300 and model.figures["threads"] == 2
    assert np.array_equal(model.lengths, SMALL["lengths"]) and np.array_equal(model.widths, SMALL["widths"])
    assert "held-out" in capsys.readouterr().out


def test_command_fits_a_pfet_with_transfer(tmp_path, synthetic):
    source = tmp_path / "nfet.npz"
    assert cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "5", "--out", str(source)]) == 0
    out = tmp_path / "pfet.npz"
    assert cli.main(["fit", "pfet_01v8_hvt", "--transfer-from", str(source), "--evaluations", "5",
                     "--out", str(out)]) == 0
    model = network.load_model(out)
    assert model.polarity == -1 and model.network.hidden == (4, 3)
    ids, _ = model.current(-1.0, -1.8, 0.0, 0.0, 1.0, 0.15)
    assert ids[0] < 0


@pytest.mark.parametrize("arguments, message", [
    (["--hidden", "4,x"], "not a comma-separated list"),
    (["--hidden", "4,0"], "positive widths"),
    (["--evaluations", "0"], "at least 1"),
    (["--transfer-from", "missing.npz"], "missing.npz not found"),
    (["--subsample", "10"], "below one plane"),
    (["--threads", "0"], "--threads must be at least 1"),
])
def test_command_bad_options_fail(tmp_path, synthetic, capsys, arguments, message):
    out = tmp_path / "m.npz"
    status = cli.main(["fit", "nfet_01v8", "--evaluations", "2", "--out", str(out)] + arguments)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_command_transfer_with_other_widths_fails(tmp_path, synthetic, capsys):
    source = tmp_path / "nfet.npz"
    assert cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "3", "--out", str(source)]) == 0
    status = cli.main(["fit", "pfet_01v8_hvt", "--transfer-from", str(source), "--hidden", "5,3",
                       "--evaluations", "3", "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "transfer source has hidden widths [4, 3]" in capsys.readouterr().err


def test_command_unknown_device_fails(synthetic, capsys):
    assert cli.main(["fit", "nfet_99", "--evaluations", "2"]) == 2
    assert "unknown device 'nfet_99'" in capsys.readouterr().err


def test_default_output_is_named_after_the_device():
    assert fit.resolve_model("pfet_01v8_hvt") == fit.MODELS / "pfet_01v8_hvt.npz"
    assert fit.resolve_model("sky130_fd_pr__nfet_01v8") == fit.MODELS / "nfet_01v8.npz"


def test_evaluation_count_is_kept():
    model = fit.train(small_sweep(), (4, 3), 25, seed=1)
    assert 25 <= model.figures["evaluations"] <= 25 + 20
    assert "EVALUATIONS EXCEEDS LIMIT" in model.figures["stops"][-1]


def test_a_stalled_run_is_restarted_and_a_fruitless_restart_ends_the_fit(monkeypatch):
    class Counter:
        evaluations = 0

    results = iter([(3.0, 10), (2.0, 10), (2.0, 10)])

    def stalling(loss, theta, **options):
        value, used = next(results)
        loss.evaluations += used
        return scipy.optimize.OptimizeResult(x=theta + 1.0, fun=value, message="stalled")

    monkeypatch.setattr(fit.scipy.optimize, "minimize", stalling)
    theta, stops = fit.minimize(Counter(), np.zeros(2), 100)
    assert stops == ["10: stalled", "20: stalled", "30: stalled"]
    assert np.array_equal(theta, np.full(2, 2.0))


def test_weights_that_are_not_finite_fail(monkeypatch):
    class Counter:
        evaluations = 0

    def diverging(loss, theta, **options):
        loss.evaluations += 5
        return scipy.optimize.OptimizeResult(x=theta, fun=np.nan, message="diverged")

    monkeypatch.setattr(fit.scipy.optimize, "minimize", diverging)
    with pytest.raises(fit.FitError, match="not finite after 5 evaluations"):
        fit.minimize(Counter(), np.zeros(2), 100)


def test_centred_start_meets_the_mean_output_of_the_data():
    loss, theta, _, _ = small_loss()
    y = loss.net.predict(theta, loss.x).reshape(loss.shape)[loss.positive]
    assert y.mean() == pytest.approx(loss.outputs.mean(), abs=1e-9)
    raw = loss.net.initial(2)
    assert np.array_equal(theta[:-1], raw[:-1]) and theta[-1] != raw[-1]


# CI REFIT
def two_fits(tmp_path):
    committed = tmp_path / "committed.npz"
    refit = tmp_path / "refit.npz"
    assert cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "6", "--seed", "2",
                     "--out", str(committed)]) == 0
    assert cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "3", "--seed", "2",
                     "--subsample", "300", "--out", str(refit)]) == 0
    return refit, committed


def test_refit_figures_are_printed_beside_the_committed_ones(tmp_path, synthetic, capsys):
    refit, committed = two_fits(tmp_path)
    capsys.readouterr()
    assert cli.main(["refit-figures", str(refit), "--committed", str(committed)]) == 0
    output = capsys.readouterr().out
    assert f"refit {refit}: " in output and "training points from a seeded start" in output
    points = fit.nfet_heldout(synthetic_sweep.sweep(1, **SMALL))
    ours = fit.heldout_figures(network.load_model(refit), points)["all"]
    theirs = fit.heldout_figures(network.load_model(committed), points)["all"]
    row = next(line for line in output.splitlines() if line.startswith("held-out, every point"))
    values = [float(word) for word in row.split()[3:]]
    assert values == pytest.approx([100 * ours["median_relative"], 100 * ours["worst_relative"],
                                    ours["outside_factor_two"], 100 * theirs["median_relative"],
                                    100 * theirs["worst_relative"], theirs["outside_factor_two"]], rel=1e-3)


@pytest.mark.parametrize("options, message", [(["--seed", "3"], "seed 3 against the committed 2"),
                                              (["--hidden", "5,3"], "hidden widths [5, 3] against the committed [4, 3]")])
def test_refit_at_another_seed_or_shape_fails(tmp_path, synthetic, capsys, options, message):
    refit, committed = tmp_path / "refit.npz", tmp_path / "committed.npz"
    assert cli.main(["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "3", "--seed", "2",
                     "--out", str(committed)]) == 0
    arguments = ["fit", "nfet_01v8", "--hidden", "4,3", "--evaluations", "3", "--seed", "2", "--out", str(refit)]
    for option, value in zip(options[::2], options[1::2]):
        arguments[arguments.index(option) + 1] = value
    assert cli.main(arguments) == 0
    capsys.readouterr()
    assert cli.main(["refit-figures", str(refit), "--committed", str(committed)]) == 2
    assert message in capsys.readouterr().err


def test_refit_of_another_deck_or_unreadable_file_fails(tmp_path, synthetic, capsys):
    refit, committed = two_fits(tmp_path)
    model = network.load_model(refit)
    model.deck_hash = "older"
    model.save(refit)
    capsys.readouterr()
    assert cli.main(["refit-figures", str(refit), "--committed", str(committed)]) == 2
    assert "fitted on sweep deck older" in capsys.readouterr().err
    assert cli.main(["refit-figures", str(tmp_path / "none.npz"), "--committed", str(committed)]) == 2
    assert "not found" in capsys.readouterr().err
    (tmp_path / "garbled.npz").write_bytes(b"not a zip file")
    assert cli.main(["refit-figures", str(tmp_path / "garbled.npz"), "--committed", str(committed)]) == 2
    assert "cannot be read" in capsys.readouterr().err
