import json
from types import SimpleNamespace

import numpy as np
import pytest

import synthetic_sweep
from basefetnet import cli, features, fit, network, refine

DEVICE = "sky130_fd_pr__nfet_01v8"
VDD = synthetic_sweep.VDD
EDGE = 1e-6     # V past an edge of the cell box


def geometry_sweep(vgs, vds, vbs, length=0.15, width=0.65, deck_hash="d" * 64):
    """A one-geometry sweep in the layout of load_sweep, from the synthetic current."""
    vgs, vds, vbs = (np.asarray(axis, dtype=float) for axis in (vgs, vds, vbs))
    b, g, d = np.meshgrid(vbs, vgs, vds, indexing="ij")
    ids = synthetic_sweep.channel_current(g, d, b, width, length)[None, None]
    return SimpleNamespace(device=DEVICE, corner="tt", polarity=1, vdd=VDD, deck_hash=deck_hash,
                           axes={"l": np.array([length]), "w": np.array([width]), "vbs": vbs, "vgs": vgs,
                                 "vds": vds}, ids=ids)


def edge_sweep():
    """Axes with a value just inside and just past each edge of the cell box."""
    top = VDD + 0.1
    vgs = [-0.6, -0.3 - EDGE, -0.3, 0.4, 0.8, top, top + EDGE, 2.3]
    vds = [0.0, 0.05, 0.4, top, top + EDGE, 2.3]
    vbs = [-2.3, -top - EDGE, -top, -0.5, 0.0, 0.1, 0.1 + EDGE, 0.5]
    return geometry_sweep(vgs, vds, vbs)


def source_model(tmp_path, length=0.15, width=0.65, hidden=(4, 3), seed=2, floor=1e-14):
    grid = fit.nfet_grid(edge_sweep())
    net = network.Network((len(features.NAMES),) + hidden + (1,), features.GROUPS, -10.0, 3.0)
    scaling = fit.scaling_of(grid)
    model = network.Model(net, net.initial(seed), scaling, 1, DEVICE, "tt", seed=seed, deck_hash="s" * 64,
                          command="device fit", figures={"loss_floor": floor}, lengths=[0.15, 0.3],
                          widths=[0.42, 0.65])
    path = model.save(tmp_path / "nfet_01v8.npz")
    return network.load_model(path), path


# CELL BOX WEIGHTS

def test_each_edge_of_the_cell_box_gives_its_weight(tmp_path):
    sweep = edge_sweep()
    source, _ = source_model(tmp_path)
    loss = refine.make_loss(sweep, source, refine.CONFIGS["whole-box-tenth"], 1e-14)
    grid = fit.nfet_grid(sweep)
    weight = loss.linear_weight.reshape(grid.shape)[0, 0]
    inside = {"vbs": [-VDD - 0.1, -0.5, 0.0, 0.1], "vgs": [-0.3, 0.4, 0.8, VDD + 0.1], "vds": [0.0, 0.05, 0.4, VDD + 0.1]}
    for k, vbs in enumerate(grid.vbs):
        for i, vgs in enumerate(grid.vgs):
            for j, vds in enumerate(grid.vds):
                expected = 1.0 if (np.isclose(vbs, inside["vbs"], rtol=0, atol=1e-9).any()
                                   and np.isclose(vgs, inside["vgs"], rtol=0, atol=1e-9).any()
                                   and np.isclose(vds, inside["vds"], rtol=0, atol=1e-9).any()) else refine.OUTSIDE_WEIGHT
                assert weight[k, i, j] == expected, (vbs, vgs, vds)


def test_cell_box_configuration_keeps_only_the_points_inside(tmp_path):
    sweep = edge_sweep()
    source, _ = source_model(tmp_path)
    loss = refine.make_loss(sweep, source, refine.CONFIGS["cell-box"], 1e-14)
    assert loss.shape == (4, 4, 4)
    assert loss.x.shape[0] == 64
    assert np.all(loss.linear_weight == 1.0)


def test_timing_weight_starts_at_the_timing_current_inside_and_outside_the_cell_box(tmp_path):
    sweep = edge_sweep()
    squares = 0.65 / 0.15
    level = refine.TIMING_CURRENT * squares
    sweep.ids = np.full(sweep.ids.shape, 1e-12)
    b, g = list(sweep.axes["vbs"]).index(0.0), list(sweep.axes["vgs"]).index(0.8)
    inside, outside = list(sweep.axes["vds"]).index(0.4), list(sweep.axes["vds"]).index(2.3)
    sweep.ids[0, 0, b, g, inside] = level * (1 + 1e-9)
    sweep.ids[0, 0, b, g, outside] = level
    sweep.ids[0, 0, b, g - 1, inside] = level * (1 - 1e-9)
    source, _ = source_model(tmp_path)
    loss = refine.make_loss(sweep, source, refine.CONFIGS["timing"], 1e-14)
    grid = fit.nfet_grid(sweep)
    weight = loss.linear_weight.reshape(grid.shape)[0, 0]
    assert weight[b, g, inside] == refine.TIMING_WEIGHT
    assert weight[b, g, outside] == pytest.approx(refine.OUTSIDE_WEIGHT * refine.TIMING_WEIGHT)
    assert weight[b, g - 1, inside] == 1.0
    plain = refine.make_loss(sweep, source, refine.CONFIGS["whole-box-tenth"], 1e-14)
    base = plain.linear_weight.reshape(grid.shape)[0, 0]
    assert np.count_nonzero(weight[:, grid.vgs > 0] != base[:, grid.vgs > 0]) == 2


def test_off_weight_holds_from_vgs_zero_down_inside_and_outside_the_cell_box(tmp_path):
    sweep = edge_sweep()
    sweep.ids = sweep.ids * (refine.TIMING_CURRENT / 10 / np.abs(sweep.ids).max())
    source, _ = source_model(tmp_path)
    loss = refine.make_loss(sweep, source, refine.CONFIGS["timing"], 1e-14)
    grid = fit.nfet_grid(sweep)
    weight = loss.linear_weight.reshape(grid.shape)[0, 0]
    box = refine.cell_mask(grid)[0, 0]
    off = grid.vgs <= 0.0
    assert off.tolist() == [True, True, True, False, False, False, False, False]
    assert np.all(weight[:, off][box[:, off]] == refine.OFF_WEIGHT)
    assert np.allclose(weight[:, off][~box[:, off]], refine.OUTSIDE_WEIGHT * refine.OFF_WEIGHT)
    assert set(np.unique(weight[:, ~off])) == {refine.OUTSIDE_WEIGHT, 1.0}


def test_cell_box_configurations_without_timing_weight_are_unchanged(tmp_path):
    sweep = edge_sweep()
    source, _ = source_model(tmp_path)
    plain = refine.make_loss(sweep, source, refine.CONFIGS["whole-box-tenth"], 1e-14)
    assert set(np.unique(plain.linear_weight)) == {refine.OUTSIDE_WEIGHT, 1.0}
    assert refine.CONFIGS["whole-box-tenth"].memory == fit.MEMORY


def test_point_weights_and_floor_are_checked():
    grid = fit.nfet_grid(edge_sweep())
    net = network.Network((len(features.NAMES), 3, 1), features.GROUPS)
    planes = np.arange(len(grid.plane_index()))
    train = np.ones(grid.shape, dtype=bool)
    with pytest.raises(fit.FitError, match="do not fit the grid"):
        fit.Loss(net, grid, fit.scaling_of(grid), planes, train, point_weight=np.ones((2, 2)), floor=1e-14)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.Loss(net, grid, fit.scaling_of(grid), planes, train, floor=0.0)


# REFINEMENT AND RERUN

def small_refinement(tmp_path, evaluations=300, config="cell-box"):
    source, path = source_model(tmp_path)
    model = refine.refine(edge_sweep(), source, path, refine.CONFIGS[config], evaluations, command="test")
    return model, model.save(tmp_path / "nfet_01v8" / "L0.15_W0.65.npz")


def test_refinement_file_holds_its_start_geometry_and_history(tmp_path):
    model, path = small_refinement(tmp_path)
    again = network.load_geometry_model(path, DEVICE, 0.15, 0.65)
    source, source_path = source_model(tmp_path)
    assert again.geometry == (0.15, 0.65)
    assert np.array_equal(again.start, source.theta)
    assert again.start_source.startswith(str(source_path)) and "sha256" in again.start_source
    assert again.deck_hash == "d" * 64
    assert [count for count, _ in again.figures["history"]] == [100, 200, 300]
    assert again.figures["config"] == refine.CONFIGS["cell-box"].record()
    assert again.figures["loss"] < again.figures["history"][0][1]


def test_rerun_matches_and_a_changed_entry_fails(tmp_path):
    model, _ = small_refinement(tmp_path)
    stored, again = refine.rerun(model, edge_sweep(), 200)
    assert len(stored) == 2 and refine.history_mismatches(stored, again) == []
    changed = [list(entry) for entry in stored]
    changed[1][1] *= 1 + 1e-15
    problems = refine.history_mismatches([tuple(entry) for entry in changed], again)
    assert len(problems) == 1 and problems[0].startswith("evaluation 200")
    problems = refine.history_mismatches(stored[:1], again)
    assert len(problems) == 1 and "recorded at evaluations" in problems[0]


def test_rerun_command_fails_on_a_stored_history_changed_in_one_entry(tmp_path, monkeypatch, capsys):
    model, path = small_refinement(tmp_path)
    from basefetnet import sweep as sweeps
    monkeypatch.setattr(sweeps, "load_sweep", lambda *args, **kwargs: edge_sweep())
    monkeypatch.setattr(cli, "COMMANDS", ["refine"])
    assert cli.main(["rerun", str(path), "--evaluations", "200"]) == 0
    assert "matches at every one of the 2 recorded evaluations" in capsys.readouterr().out
    history = [list(entry) for entry in model.figures["history"]]
    history[0][1] += 1e-9
    model.figures["history"] = history
    model.save(path)
    assert cli.main(["rerun", str(path), "--evaluations", "200"]) == 1
    output = capsys.readouterr().out
    assert "MISMATCH evaluation 100" in output and "does not reproduce" in output


def test_rerun_refuses_what_it_cannot_repeat(tmp_path):
    model, _ = small_refinement(tmp_path)
    with pytest.raises(refine.RefineError, match="fewer than the 400 asked"):
        refine.rerun(model, edge_sweep(), 400)
    other = edge_sweep()
    other.deck_hash = "e" * 64
    with pytest.raises(refine.RefineError, match="current deck is eeeeeeee"):
        refine.rerun(model, other, 200)
    model.figures["config"] = dict(model.figures["config"], outside_weight=0.5)
    with pytest.raises(refine.RefineError, match="differs from the current"):
        refine.rerun(model, edge_sweep(), 200)


def test_refinement_refuses_a_geometry_the_device_network_lacks(tmp_path):
    source, path = source_model(tmp_path)
    with pytest.raises(refine.RefineError, match="not trained at L = 0.15 um, W = 1 um"):
        refine.refine(geometry_sweep([-0.3, 0.5, 1.0], [0.0, 0.5, 1.8], [-0.5, 0.0], width=1.0), source, path,
                      refine.CONFIGS["cell-box"], 10)
    source.figures = {}
    with pytest.raises(refine.RefineError, match="records no loss floor"):
        refine.refine(edge_sweep(), source, path, refine.CONFIGS["cell-box"], 10)


# MODEL FILES

def test_missing_garbled_older_and_device_model_files_fail(tmp_path):
    with pytest.raises(network.ModelError, match="not found"):
        network.load_geometry_model(tmp_path / "none.npz")
    (tmp_path / "garbled.npz").write_bytes(b"not an archive")
    with pytest.raises(network.ModelError, match="cannot be read"):
        network.load_geometry_model(tmp_path / "garbled.npz")
    model, path = small_refinement(tmp_path, evaluations=100)
    arrays = dict(np.load(path))
    arrays["format"] = np.array(network.FORMAT - 1)
    np.savez(tmp_path / "older.npz", **arrays)
    with pytest.raises(network.ModelError, match=f"has format {network.FORMAT - 1}, expected {network.FORMAT}"):
        network.load_geometry_model(tmp_path / "older.npz")
    _, device_path = source_model(tmp_path)
    with pytest.raises(network.ModelError, match="not a cell-geometry network"):
        network.load_geometry_model(device_path)
    with pytest.raises(network.ModelError, match="not L = 0.15 um, W = 0.42 um"):
        network.load_geometry_model(path, DEVICE, 0.15, 0.42)
    arrays = dict(np.load(path))
    arrays["start_theta"] = arrays["start_theta"][:-1]
    np.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(network.ModelError, match="start parameters of shape"):
        network.load_geometry_model(tmp_path / "short.npz")


def test_geometry_file_path():
    assert str(network.geometry_path("models", DEVICE, 0.15, 0.65)) == "models/nfet_01v8/L0.15_W0.65.npz"
    assert str(network.geometry_path("models", "pfet_01v8_hvt", 0.15, 1.0)) == "models/pfet_01v8_hvt/L0.15_W1.npz"


def test_recorded_configuration_must_be_known():
    record = json.loads(json.dumps(refine.CONFIGS["five-term"].record()))
    assert refine.config_from_record(record) == refine.CONFIGS["five-term"]
    with pytest.raises(refine.RefineError, match="cannot be read"):
        refine.config_from_record({"name": "other"})


def test_a_record_with_another_memory_or_timing_current_is_refused():
    record = json.loads(json.dumps(refine.CONFIGS["timing"].record()))
    assert refine.config_from_record(record) == refine.CONFIGS["timing"]
    with pytest.raises(refine.RefineError, match="differs from the current"):
        refine.config_from_record(dict(record, memory=refine.TIMING_MEMORY + 1))
    with pytest.raises(refine.RefineError, match="differs from the current"):
        refine.config_from_record(dict(record, timing_weight=refine.TIMING_WEIGHT / 2))
    with pytest.raises(refine.RefineError, match="differs from the current"):
        refine.config_from_record(dict(record, off_weight=refine.OFF_WEIGHT * 2))
    with pytest.raises(refine.RefineError, match="timing current"):
        refine.config_from_record(dict(record, timing_current=refine.TIMING_CURRENT * 2))
    del record["memory"]
    with pytest.raises(refine.RefineError, match="cannot be read"):
        refine.config_from_record(record)


def test_the_configuration_memory_reaches_the_optimiser(tmp_path, monkeypatch):
    seen = []
    minimize = fit.scipy.optimize.minimize

    def spy(*args, **kwargs):
        seen.append(kwargs["options"]["maxcor"])
        return minimize(*args, **kwargs)

    monkeypatch.setattr(fit.scipy.optimize, "minimize", spy)
    source, path = source_model(tmp_path)
    model = refine.refine(edge_sweep(), source, path, refine.CONFIGS["timing"], 20)
    assert seen and set(seen) == {refine.TIMING_MEMORY}
    seen.clear()
    refine.rerun(model, edge_sweep(), 20)
    assert seen and set(seen) == {refine.TIMING_MEMORY}
    seen.clear()
    refine.refine(edge_sweep(), source, path, refine.CONFIGS["cell-box"], 20)
    assert seen and set(seen) == {fit.MEMORY}


def test_refinement_on_threads_gives_exactly_the_same_network(tmp_path):
    source, path = source_model(tmp_path)
    alone = refine.refine(edge_sweep(), source, path, refine.CONFIGS["timing"], 200)
    shared = refine.refine(edge_sweep(), source, path, refine.CONFIGS["timing"], 200, threads=3)
    assert np.array_equal(alone.theta, shared.theta) and alone.figures["history"] == shared.figures["history"]
    assert shared.figures["threads"] == 3
    with pytest.raises(refine.RefineError, match="--threads must be at least 1"):
        refine.refine(edge_sweep(), source, path, refine.CONFIGS["timing"], 10, threads=0)


def test_rerun_on_threads_gives_exactly_the_same_history(tmp_path):
    model, _ = small_refinement(tmp_path)
    stored, alone = refine.rerun(model, edge_sweep(), 200)
    _, shared = refine.rerun(model, edge_sweep(), 200, threads=3)
    assert shared == alone == stored
