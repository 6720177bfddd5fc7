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
