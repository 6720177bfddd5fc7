import numpy as np
import pytest

from basefetnet import features, network, provenance

DEVICE = "sky130_fd_pr__nfet_01v8"


def small_model(deck_hash):
    net = network.Network((len(features.NAMES), 3, 1), features.GROUPS)
    scaling = features.Scaling(np.zeros(len(features.NAMES)), np.ones(len(features.NAMES)), 0.5)
    return network.Model(net, net.initial(1), scaling, 1, DEVICE, "tt", deck_hash=deck_hash, command="test")


def test_current_deck_passes_and_another_fails(tmp_path, capsys):
    good = small_model(provenance.current_hash(DEVICE, "tt")).save(tmp_path / "good.npz")
    stale = small_model("0" * 64).save(tmp_path / "stale.npz")
    rows = provenance.check([good, stale])
    assert [row[2] == row[3] for row in rows] == [True, False]

    class Args:
        models = [str(good)]
        report = None
        netlists = None
        pending = None
        cell_geometries = None
    assert provenance.command(Args) == 0
    Args.models = [str(stale), str(good)]
    assert provenance.command(Args) == 1
    assert "STALE" in capsys.readouterr().out


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(network.ModelError, match="not found"):
        provenance.check([tmp_path / "none.npz"])
    (tmp_path / "bad.npz").write_bytes(b"not an archive")
    with pytest.raises(network.ModelError, match="cannot be read"):
        provenance.check([tmp_path / "bad.npz"])
    with pytest.raises(provenance.ProvenanceError, match="no model file"):
        provenance.check([])


def test_model_without_a_hash_fails(tmp_path):
    path = small_model("").save(tmp_path / "bare.npz")
    with pytest.raises(provenance.ProvenanceError, match="records no sweep deck hash"):
        provenance.check([path])


def test_report_names_each_network_and_its_command(tmp_path):
    path = small_model(provenance.current_hash(DEVICE, "tt")).save(tmp_path / "good.npz")
    text = provenance.report([path], "basefetnet check-models good.npz --report r.md")
    assert DEVICE in text and "    test" in text and "records no figures" in text


def test_command_started_from_another_folder_reads_the_project_netlists(tmp_path, monkeypatch, capsys):
    from basefetnet import cli, sweep
    good = small_model(provenance.current_hash(DEVICE, "tt")).save(tmp_path / "good.npz")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    assert not (elsewhere / sweep.NETLISTS).exists()
    assert cli.main(["check-models", str(good)]) == 0
    assert capsys.readouterr().out.startswith("ok ")
    (elsewhere / "empty").mkdir()
    assert cli.main(["check-models", str(good), "--netlists", "empty"]) == 2
    assert "no C netlists in empty" in capsys.readouterr().err


def test_project_root_outside_the_source_tree_fails(tmp_path, monkeypatch):
    from basefetnet import files
    monkeypatch.setattr(files, "PROJECT", tmp_path)
    with pytest.raises(FileNotFoundError, match="give it as an option"):
        files.project_path("netlists/c")
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "other"\n')
    with pytest.raises(FileNotFoundError, match="not running from its source tree"):
        files.project_path("netlists/c")


def geometry_model(fall, start=1000):
    model = small_model("0" * 64)
    model.lengths, model.widths = np.array([0.15]), np.array([0.65])
    model.start = model.theta.copy()
    model.figures = {"last_tenth": {"from": start, "to": start + 100, "before": 1.0, "after": 1.0 - fall,
                                    "fall": fall}}
    return model


def test_convergence_rows_just_past_and_below_the_limit():
    key = "models:convergence:nfet_01v8:L0.15_W0.65"
    below = geometry_model(0.00499)
    at = geometry_model(0.005)
    assert provenance.convergence_problems([("a.npz", below)], {}) == []
    problems = provenance.convergence_problems([("a.npz", at)], {})
    assert len(problems) == 1 and problems[0].startswith(key) and "has no row" in problems[0]
    text = provenance.fall_text(at.figures["last_tenth"])
    assert text == "0.5% over evaluations 1000 to 1100"
    assert provenance.convergence_problems([("a.npz", at)], {key: f"unmet: fell {text}"}) == []
    problems = provenance.convergence_problems([("a.npz", at)], {key: "unmet: fell 0.7%"})
    assert len(problems) == 1 and "does not carry" in problems[0]
    problems = provenance.convergence_problems([("a.npz", below)], {key: "unmet"})
    assert len(problems) == 1 and "remove the row" in problems[0]
    other = "models:convergence:nfet_01v8:L0.15_W0.42"
    problems = provenance.convergence_problems([("a.npz", below)], {other: "unmet", "models:convergence": "device"})
    assert len(problems) == 1 and problems[0].startswith(other)


def test_device_networks_need_no_convergence_row_and_a_missing_fall_fails():
    assert provenance.convergence_problems([("d.npz", small_model("0" * 64))], {}) == []
    model = geometry_model(0.001)
    model.figures = {}
    problems = provenance.convergence_problems([("a.npz", model)], {})
    assert len(problems) == 1 and "records no loss fall" in problems[0]


def test_geometry_deck_hash_differs_from_the_device_deck():
    assert provenance.current_hash(DEVICE, "tt", geometry=(0.15, 0.65)) != provenance.current_hash(DEVICE, "tt")


def test_missing_cell_geometry_network_is_named(tmp_path, monkeypatch, capsys):
    from basefetnet import cli, sweep
    monkeypatch.setattr(sweep, "cell_geometries", lambda folder=None: [(DEVICE, 0.15, 0.65)])
    good = small_model(provenance.current_hash(DEVICE, "tt")).save(tmp_path / "good.npz")
    assert cli.main(["check-models", str(good), "--cell-geometries", str(tmp_path)]) == 1
    assert "nfet_01v8/L0.15_W0.65.npz: nfet_01v8 at L = 0.15 um, W = 0.65 um" in capsys.readouterr().out
