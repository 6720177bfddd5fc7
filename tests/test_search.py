import math

import numpy as np
import pytest

import synthetic_sweep
from basefetnet import checks, cli, fit, network, search

SMALL = dict(lengths=(0.15, 0.3, 2.0), widths=(0.42, 0.65, 1.0), vbs_count=3, vgs_count=12, vds_count=8)


# EQUATION 8

def test_centre_and_range_against_equation_8_worked_by_hand():
    # log4(47) e^0.2 = 2.7773 * 1.2214 = 3.3922, log4(20) e^0.05 = 2.1610 * 1.0513 = 2.2718,
    # log4(20) = 2.1610, log4(13) e^0.125 = 1.8502 * 1.1331 = 2.0966, log4(7) e^0.025 = 1.4037 * 1.0253 = 1.4392
    n = search.centre([43, 16, 16, 9, 3], [0.8, -0.2, 0.0, -0.5, 0.1])
    assert n == pytest.approx(11.3608, abs=2e-4)
    ranges = search.search_range(n)
    assert ranges["half"] == 8.0                      # 0.2 N = 2.27 is below N_min
    assert ranges["first"] == (4, 19) and ranges["second"] == (2, 9)


@pytest.mark.parametrize("n, half, first, second", [
    (40.0, 8.0, (32, 48), (16, 24)),                # 0.2 N meets N_min exactly
    (40.5, 8.1, (33, 48), (17, 24)),                # just past it, the spread takes over
    (3.0, 8.0, (1, 11), (1, 5)),                    # a range that would reach below one neuron
])
def test_range_on_each_side_of_the_minimum_half_range(n, half, first, second):
    ranges = search.search_range(n)
    assert ranges["half"] == pytest.approx(half)
    assert ranges["first"] == first and ranges["second"] == second


def test_candidates_take_the_ends_of_both_ranges():
    assert search.candidates({"first": (4, 19), "second": (2, 9)}) == [(4, 2), (4, 9), (19, 2), (19, 9)]
    spread = search.candidates({"first": (4, 19), "second": (2, 9)}, count=4)
    assert [shape[0] for shape in spread[::2]] == [4, 9, 14, 19]


@pytest.mark.parametrize("limit, steps", [(3152, [(38, 18), (57, 27), (76, 36)]), (3151, [(38, 18), (57, 27)]),
                                          (891, [])])
def test_ladder_takes_multiples_of_the_range_top_within_the_cost_limit(limit, steps):
    # costs 892, 1851 and 3152 multiply-adds for k = 2, 3 and 4
    assert search.ladder({"first": (4, 19), "second": (2, 9)}, limit) == steps


def test_cost_counts_multiply_adds():
    assert search.cost((19, 9)) == 5 * 19 + 19 * 9 + 9 * 1
    assert search.cost((4, 2)) == network.Network((5, 4, 2, 1), np.array([1, 1, 0, 0, 0])).multiply_adds()


@pytest.mark.parametrize("counts, correlation, message", [
    ([43, 16], [0.5], "one sample count and one correlation"),
    ([0, 16], [0.5, 0.1], "at least 1"),
    ([43, 16], [1.5, 0.1], "within"),
    ([43, 16], [np.nan, 0.1], "within"),
])
def test_centre_refuses_bad_counts_and_correlations(counts, correlation, message):
    with pytest.raises(search.SearchError, match=message):
        search.centre(counts, correlation)


def test_counts_and_correlations_of_inputs():
    x = np.array([[0.0, 1.0, 2.0], [0.5, 1.0, 4.0], [1.0, 1.0, 6.0], [1.0 + 1e-12, 1.0, 8.0]])
    y = np.array([1.0, 2.0, 3.0, 3.0])
    assert search.sample_counts(x).tolist() == [3, 1, 4]
    correlation = search.correlations(x, y)
    assert correlation[1] == 0.0                      # one value, no correlation
    assert correlation[0] == pytest.approx(np.corrcoef(x[:, 0], y)[0, 1])


@pytest.mark.parametrize("x, y, message", [
    (np.array([[0.0, np.nan], [1.0, 2.0]]), np.array([1.0, 2.0]), "not finite"),
    (np.array([[0.0, 1.0], [1.0, 2.0]]), np.array([1.0]), "do not pair up"),
    (np.array([[0.0, 1.0], [1.0, 2.0]]), np.array([1.0, 1.0]), "one value"),
])
def test_garbled_inputs_fail(x, y, message):
    with pytest.raises(search.SearchError, match=message):
        search.correlations(x, y)


def test_garbled_counts_fail():
    with pytest.raises(search.SearchError, match="not finite"):
        search.sample_counts(np.array([[0.0, np.inf]]))
    with pytest.raises(search.SearchError, match="non-empty"):
        search.sample_counts(np.zeros((0, 5)))


def test_plan_of_a_synthetic_grid_counts_the_training_points():
    grid = fit.nfet_grid(synthetic_sweep.sweep(1, **SMALL))
    planned = search.plan(grid, fit.scaling_of(grid))
    assert planned["counts"][3] == 3 and planned["counts"][4] == 3     # three lengths, three widths
    assert planned["correlations"][0] > 0.5                             # the current rises with Vgx
    assert planned["centre"] == pytest.approx(search.centre(planned["counts"], planned["correlations"]))


# CHOICE

def result(hidden, validation_loss, past=0):
    return {"hidden": list(hidden), "cost": search.cost(hidden), "validation_loss": validation_loss,
            "validation": {"above": 100, "outside_factor_two": past}}


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_lowest_validation_loss_at_the_bar_in_either_order(order):
    results = [result((9, 2), 0.30), result((14, 9), 0.20), result((19, 9), 0.15, past=3)]
    if order:
        results.reverse()
    assert search.choose(results, 1000)["hidden"] == [14, 9]


@pytest.mark.parametrize("order", [0, 1])
def test_without_a_candidate_at_the_bar_the_lowest_validation_loss_is_chosen(order):
    results = [result((9, 2), 0.30, past=1), result((14, 9), 0.20, past=5)]
    if order:
        results.reverse()
    assert search.choose(results, 1000)["hidden"] == [14, 9]


@pytest.mark.parametrize("order", [0, 1])
def test_equal_losses_at_the_bar_take_the_cheaper(order):
    results = [result((9, 2), 0.25), result((14, 9), 0.25)]
    if order:
        results.reverse()
    assert search.choose(results, 1000)["hidden"] == [9, 2]


def test_the_bar_just_past_and_on_it():
    assert search.meets_bar(result((9, 2), 0.3, past=0))
    assert not search.meets_bar(result((9, 2), 0.3, past=1))
    assert not search.meets_bar({"validation": {"above": 0}})


def test_cost_limit_just_past_and_on_the_candidate():
    results = [result((9, 2), 0.30), result((14, 9), 0.20)]
    limit = search.cost((14, 9))
    assert search.choose(results, limit)["hidden"] == [14, 9]
    assert search.choose(results, limit - 1)["hidden"] == [9, 2]
    with pytest.raises(search.SearchError, match="no trained candidate"):
        search.choose(results, search.cost((9, 2)) - 1)


def test_a_candidate_without_a_finite_validation_loss_is_never_chosen():
    results = [result((9, 2), float("nan")), result((14, 9), 0.5)]
    assert search.choose(results, 1000)["hidden"] == [14, 9]


def test_threads_are_a_share_of_the_cores_in_proportion_to_cost():
    shapes = [(8, 4), (8, 11), (23, 4), (23, 11), (46, 22), (69, 33)]    # 4724 multiply-adds in all
    assert [search.threads_of(shape, shapes, 8) for shape in shapes] == [1, 1, 1, 1, 2, 4]
    assert search.threads_of((69, 33), [(69, 33)], 8) == 8


# TRANSFER

def test_levels_count_the_evaluations_to_the_seeded_losses():
    seeded = [(100, 1.0), (200, 0.8), (300, 0.6), (400, 0.5)]
    transferred = [(100, 0.7), (200, 0.55), (300, 0.5), (400, 0.45)]
    rows = search.transfer_levels(seeded, transferred)
    assert [row["level"] for row in rows] == [1.0, 0.8, 0.5]
    assert [row["seeded"] for row in rows] == [100, 200, 400]
    assert [row["transferred"] for row in rows] == [100, 100, 300]


def test_a_level_never_reached_is_none_and_an_empty_history_fails():
    assert search.reached([(100, 0.9)], 0.5) is None
    with pytest.raises(search.SearchError, match="validation history"):
        search.transfer_levels([], [(100, 1.0)])


# COMMANDS

@pytest.fixture
def synthetic(monkeypatch):
    def read(device, corner):
        data = synthetic_sweep.sweep(-1 if "pfet" in device else 1, device=device, **SMALL)
        trained = np.isin(data.heldout["w"], SMALL["widths"])
        data.heldout = {name: np.asarray(value)[trained] for name, value in data.heldout.items()}
        return data

    monkeypatch.setattr(fit, "read_sweep", read)
    monkeypatch.setattr(search, "candidates", lambda ranges: [(3, 2), (4, 2)])
    monkeypatch.setattr(search, "ladder", lambda ranges, limit: [(30, 20)])
    monkeypatch.setattr(search, "cell_widths_of", lambda device: None)
    monkeypatch.setattr(checks, "TARGETS", (checks.Target("l0.15-strong-median", 0.15, "strong", "median", 0.5),))
    monkeypatch.setattr(cli, "COMMANDS", ["search", "fit"])


def test_search_trains_every_candidate_and_writes_the_choice(tmp_path, synthetic, capsys):
    out, report = tmp_path / "nfet.npz", tmp_path / "search.md"
    assert cli.main(["search", "nfet_01v8", "--evaluations", "6", "--jobs", "2", "--folder", str(tmp_path / "s"),
                     "--out", str(out), "--report", str(report)]) == 0
    model = network.load_model(out)
    choice = model.figures["search"]["hidden"]
    text = report.read_text()
    assert f"| {choice[0]}x{choice[1]} (chosen) |" in text and "| 3x2 " in text and "| 30x20 " in text
    assert "| 30x20 | past | seeded |" in text or "| 30x20 (chosen) | past | seeded |" in text
    assert model.command.startswith("basefetnet search nfet_01v8")
    assert (tmp_path / "s" / "nfet_01v8" / "hidden_3x2.npz").is_file()


def test_search_with_transfer_starts_from_the_source_candidates(tmp_path, synthetic):
    folder = str(tmp_path / "s")
    assert cli.main(["search", "nfet_01v8", "--evaluations", "4", "--folder", folder,
                     "--out", str(tmp_path / "n.npz"), "--report", str(tmp_path / "n.md")]) == 0
    assert cli.main(["search", "pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "4", "--folder", folder,
                     "--out", str(tmp_path / "p.npz"), "--report", str(tmp_path / "p.md")]) == 0
    candidate = network.load_model(tmp_path / "s" / "pfet_01v8" / "hidden_3x2.npz")
    assert candidate.polarity == -1 and candidate.figures["transfer_source"] == "nfet_01v8"
    assert candidate.figures["transfer_evaluations"] >= 4
    text = (tmp_path / "p.md").read_text()
    assert "candidate of the same shape (knowledge transfer)" in text and "| transfer from nfet_01v8 |" in text


def test_search_without_the_source_folder_fails(tmp_path, synthetic, capsys):
    status = cli.main(["search", "pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "2",
                       "--folder", str(tmp_path / "s"), "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "has no search folder" in capsys.readouterr().err
    assert not (tmp_path / "p.npz").exists()


def test_search_with_a_garbled_source_candidate_fails(tmp_path, synthetic, capsys):
    source = tmp_path / "s" / "nfet_01v8"
    source.mkdir(parents=True)
    for shape in ((3, 2), (4, 2), (30, 20)):
        (source / f"hidden_{shape[0]}x{shape[1]}.npz").write_bytes(b"not a zip file")
    status = cli.main(["search", "pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "2",
                       "--folder", str(tmp_path / "s"), "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "cannot be read" in capsys.readouterr().err


def test_search_fails_when_the_source_lacks_a_candidate(tmp_path, synthetic, capsys):
    assert cli.main(["fit", "nfet_01v8", "--hidden", "3,2", "--evaluations", "3",
                     "--out", str(tmp_path / "s" / "nfet_01v8" / "hidden_3x2.npz")]) == 0
    status = cli.main(["search", "pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "2",
                       "--folder", str(tmp_path / "s"), "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "transfer source nfet_01v8 has no candidate 4x2, 30x20" in capsys.readouterr().err
    assert not (tmp_path / "p.npz").exists()


def test_search_with_a_source_candidate_of_the_wrong_shape_fails(tmp_path, synthetic, capsys):
    folder = tmp_path / "s" / "nfet_01v8"
    for shape in ("3,2", "4,2", "30,20"):
        name = shape.replace(",", "x")
        hidden = "5,2" if shape == "4,2" else shape
        assert cli.main(["fit", "nfet_01v8", "--hidden", hidden, "--evaluations", "2",
                         "--out", str(folder / f"hidden_{name}.npz")]) == 0
    status = cli.main(["search", "pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "2",
                       "--folder", str(tmp_path / "s"), "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "of hidden widths [5, 2]; the search needs tt and [4, 2]" in capsys.readouterr().err


def test_fit_with_a_garbled_transfer_source_fails(tmp_path, synthetic, capsys):
    source = tmp_path / "nfet.npz"
    source.write_bytes(b"garbled")
    status = cli.main(["fit", "pfet_01v8", "--transfer-from", str(source), "--evaluations", "2",
                       "--out", str(tmp_path / "p.npz")])
    assert status == 2
    assert "cannot be read" in capsys.readouterr().err


def test_transfer_report_from_two_fits(tmp_path, synthetic):
    seeded, transferred = tmp_path / "seeded.npz", tmp_path / "transferred.npz"
    source = tmp_path / "nfet.npz"
    assert cli.main(["fit", "nfet_01v8", "--hidden", "3,2", "--evaluations", "200", "--out", str(source)]) == 0
    assert cli.main(["fit", "pfet_01v8", "--hidden-from", str(source), "--evaluations", "200",
                     "--out", str(seeded)]) == 0
    assert cli.main(["fit", "pfet_01v8", "--transfer-from", str(source), "--evaluations", "200",
                     "--out", str(transferred)]) == 0
    report = tmp_path / "transfer.md"
    assert cli.main(["transfer-report", "--seeded", str(seeded), "--transferred", str(transferred),
                     "--report", str(report)]) == 0
    text = report.read_text()
    assert "from the weights of nfet_01v8" in text and "| 100% of the seeded count |" in text


def test_transfer_report_of_two_shapes_fails(tmp_path, synthetic, capsys):
    first, second = tmp_path / "a.npz", tmp_path / "b.npz"
    assert cli.main(["fit", "pfet_01v8", "--hidden", "3,2", "--evaluations", "2", "--out", str(first)]) == 0
    assert cli.main(["fit", "pfet_01v8", "--hidden", "4,2", "--evaluations", "2", "--out", str(second)]) == 0
    assert cli.main(["transfer-report", "--seeded", str(first), "--transferred", str(second)]) == 2
    assert "the comparison needs one shape" in capsys.readouterr().err


def test_validation_history_is_recorded_every_history_step(synthetic):
    model = fit.train(fit.read_sweep("sky130_fd_pr__nfet_01v8", "tt"), (3, 2), 200, 1)
    counts = [count for count, _ in model.figures["validation_history"]]
    assert counts == [100, 200]
    assert model.figures["validation_history"][-1][1] == pytest.approx(model.figures["validation_loss"], rel=0.2)
    assert math.isfinite(model.figures["validation_loss"])


def test_fit_of_pfet_01v8_with_transfer_from_the_committed_nfet_name(tmp_path, synthetic, monkeypatch):
    monkeypatch.setattr(fit, "MODELS", tmp_path)
    assert cli.main(["fit", "nfet_01v8", "--hidden", "3,2", "--evaluations", "3"]) == 0
    assert cli.main(["fit", "sky130_fd_pr__pfet_01v8", "--transfer-from", "nfet_01v8", "--evaluations", "3"]) == 0
    model = network.load_model(tmp_path / "pfet_01v8.npz")
    assert model.device == "sky130_fd_pr__pfet_01v8" and model.network.hidden == (3, 2)
    assert model.figures["transfer_source"] == "nfet_01v8"
    assert "--transfer-from nfet_01v8" in model.command
