import argparse
import re

import numpy as np
import pytest

from basefetnet import cache, ngspice, sweep
from basefetnet.kit import Kit, KitError
from conftest import CASES, kit_copy

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def nfet_plan(kit):
    return sweep.make_plan(NFET, "tt", kit)


@pytest.fixture
def small_grid(monkeypatch):
    """Two lengths, two widths and a coarse bias grid, so that a real run takes about a second."""
    monkeypatch.setattr(sweep, "lengths", lambda device, kit: sweep.exact([0.15, 0.3]))
    monkeypatch.setattr(sweep, "widths", lambda device, kit: sweep.exact([0.42, 1.0]))
    monkeypatch.setattr(sweep, "GATE_STEP", 0.7)
    monkeypatch.setattr(sweep, "DRAIN_POINTS", 5)


def pwl_values(deck, source):
    match = re.search(rf"^{source} \S+ 0 v = pwl\(v\(\w+\), (.*)\)$", deck, re.M)
    numbers = [float(word) for word in match.group(1).split(",")]
    return dict(zip(numbers[0::2], numbers[1::2]))


def on_training_grid(sweep_data, index):
    held = sweep_data.heldout
    return all(np.any(np.isclose(sweep_data.axes[name], held[name][index], atol=1e-9, rtol=0))
               for name in ("l", "w", "vbs", "vgs", "vds"))


# GRID
def test_lengths_and_widths(kit, nfet_plan):
    assert list(nfet_plan.lengths) == [0.15, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0]
    assert list(nfet_plan.widths) == [0.42, 0.55, 0.65, 1.0, 3.0, 5.0, 7.0]
    assert list(sweep.make_plan(PFET, "tt", kit).lengths) == list(nfet_plan.lengths)


def test_bias_axes_reach_the_box_edges(nfet_plan):
    assert (nfet_plan.vgs[0], nfet_plan.vgs[-1]) == (-2.3, 2.3)
    assert (nfet_plan.vds[0], nfet_plan.vds[-1]) == (0.0, 2.3)
    assert (nfet_plan.vbs[0], nfet_plan.vbs[-1]) == (-2.3, 0.5)
    assert 0.0 in nfet_plan.vbs and -0.5 in nfet_plan.vgs and 0.0 in nfet_plan.vgs
    assert np.allclose(np.diff(nfet_plan.vgs[2:]), 0.1)
    points = len(nfet_plan.vbs) * len(nfet_plan.vgs) * len(nfet_plan.vds)
    assert 2000 <= points <= 3000


def test_drain_axis_is_densest_near_zero():
    steps = np.diff(sweep.drain_axis(1.8))
    assert steps[0] < 0.035
    assert np.all(np.diff(steps) > -1e-5)


def test_heldout_grid_is_off_the_training_grid(nfet_plan):
    assert not set(nfet_plan.mid_vgs) & set(nfet_plan.vgs)
    assert not set(nfet_plan.mid_vds) & set(nfet_plan.vds)
    length, width = sweep.HELDOUT_GEOMETRY
    assert nfet_plan.lengths[1] < length < nfet_plan.lengths[2]
    assert nfet_plan.widths[2] < width < nfet_plan.widths[3]
    extra = sorted(set(nfet_plan.heldout_vbs) - set(nfet_plan.vbs))
    assert extra == [-1.85]


def test_heldout_regions(nfet_plan):
    vgs = np.array([-0.55, -0.45, 1.0, 1.0, 1.0, 1.0])
    vds = np.array([1.0, 1.0, 1.81, 1.79, 1.0, 1.0])
    vbs = np.array([0.0, 0.0, 0.0, 0.0, -1.85, -1.75])
    assert list(nfet_plan.region(vgs, vds, vbs)) == ["extended", "midpoint", "extended", "midpoint",
                                                     "extended", "midpoint"]


# DECK
def test_deck_is_deterministic_and_names_the_temperature(kit):
    first = sweep.deck_text(NFET, "tt", kit)
    assert first == sweep.deck_text("nfet_01v8", "tt", kit)
    assert first.startswith("* basefetnet sweep")
    assert re.search(r"^\.temp 25$", first, re.M)
    assert "set num_threads=1" in first
    assert len(re.findall(r"^xt\d+_\d+ ", first, re.M)) == 63
    assert len(re.findall(r"^xh ", first, re.M)) == 1


def test_pfet_deck_negates_every_voltage(kit):
    nfet = sweep.deck_text(NFET, "tt", kit)
    pfet = sweep.deck_text(PFET, "tt", kit)
    for source in ("bg", "bd"):
        n, p = pwl_values(nfet, source), pwl_values(pfet, source)
        assert n.keys() == p.keys()
        assert all(p[k] == -n[k] for k in n)
    n_body = re.findall(r"^foreach vbs (.*)$", nfet, re.M)
    p_body = re.findall(r"^foreach vbs (.*)$", pfet, re.M)
    for n_line, p_line in zip(n_body, p_body):
        assert [-float(v) for v in n_line.split()] == [float(v) for v in p_line.split()]
    assert re.search(r"^alter vb dc=-0\.5$", pfet, re.M)


def test_number_rounds_and_drops_negative_zero():
    assert sweep.number(-0.0) == "0"
    assert sweep.number(0.30000000000000004) == "0.3"
    assert sweep.number(7.0) == "7"
    assert sweep.number(-1.3777777) == "-1.377778"


# KIT ERRORS
def test_unknown_kit_names_the_folder(tmp_path, cache_folder):
    with pytest.raises(KitError, match="nokit"):
        sweep.load_sweep(NFET, kit="nokit", folder=tmp_path)


def test_missing_model_file_names_the_path(tmp_path):
    root = kit_copy(tmp_path, [LIBERTY, MODEL_LIBRARY])
    with pytest.raises(KitError, match=r"kit file missing: .*parameters_fet_tt\.spice"):
        sweep.deck_text(NFET, "tt", Kit(root=root))


def test_unknown_device():
    with pytest.raises(KitError, match="unknown device"):
        sweep.deck_text("nfet_09v9")


# OUTPUT PARSING
def write_block(path, names, rows):
    lines = [" v-sweep " + " ".join(names)] + [" ".join(str(v) for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_garbled_output_line_names_the_line(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text(" v-sweep v(g) v(d)\n 0 1.0 2.0\n 1 1.0 2.0x\n")
    with pytest.raises(sweep.SweepError, match=r"train\.txt line 3: cannot read a number"):
        sweep.read_blocks(path, ["v(g)", "v(d)"])


def test_short_output_line_names_the_line(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text(" v-sweep v(g) v(d)\n 0 1.0 2.0\n 1 1.0\n")
    with pytest.raises(sweep.SweepError, match=r"line 3: 2 fields where 3"):
        sweep.read_blocks(path, ["v(g)", "v(d)"])


def test_output_without_header_fails(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text(" 0 1.0 2.0\n")
    with pytest.raises(sweep.SweepError, match="line 1: data before a header"):
        sweep.read_blocks(path, ["v(g)", "v(d)"])


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="ngspice wrote no"):
        sweep.read_blocks(tmp_path / "train.txt", ["v(g)"])


def test_blocks_are_split_at_each_header(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text(" v-sweep a\n 0 1\n 1 2\n v-sweep a\n 0 3\n")
    blocks = sweep.read_blocks(path, ["a"])
    assert [b[:, 0].tolist() for b in blocks] == [[1.0, 2.0], [3.0]]


def small_block(plan, vbs=0.0, gate=(0.0, 1.0), drain=(0.0, 0.5)):
    sign = plan.polarity
    rows = [[sign * g, sign * d, sign * vbs, 1e-6] for g in gate for d in drain]
    return np.array(rows), np.array(gate), np.array(drain)


def test_bias_check_passes_inside_the_tolerance(nfet_plan):
    block, gate, drain = small_block(nfet_plan)
    block[2, 0] += 0.9 * sweep.BIAS_TOLERANCE
    sweep.check_block(nfet_plan, "train.txt", block, 0.0, gate, drain, ["v(g)", "v(d)", "v(b)", "id"])


def test_bias_check_fails_just_past_the_tolerance(nfet_plan):
    block, gate, drain = small_block(nfet_plan)
    block[2, 0] += 1.1 * sweep.BIAS_TOLERANCE
    with pytest.raises(sweep.SweepError, match=r"row 3 .* instead of Vgs = 1 V, Vds = 0 V, Vbs = 0 V"):
        sweep.check_block(nfet_plan, "train.txt", block, 0.0, gate, drain, ["v(g)", "v(d)", "v(b)", "id"])


def test_missing_row_names_the_point(nfet_plan):
    block, gate, drain = small_block(nfet_plan)
    with pytest.raises(sweep.SweepError, match=r"no result for Vgs = 1 V, Vds = 0\.5 V, Vbs = 0 V"):
        sweep.check_block(nfet_plan, "train.txt", block[:3], 0.0, gate, drain, ["v(g)", "v(d)", "v(b)", "id"])


def test_nan_names_the_vector_and_the_point(kit):
    plan = sweep.make_plan(PFET, "tt", kit)
    block, gate, drain = small_block(plan, vbs=0.5)
    block[1, 3] = np.nan
    with pytest.raises(sweep.SweepError, match=r"id is nan at Vgs = 0 V, Vds = -0\.5 V, Vbs = -0\.5 V"):
        sweep.check_block(plan, "train.txt", block, 0.5, gate, drain, ["v(g)", "v(d)", "v(b)", "id"])


def test_temperature_must_match():
    assert sweep.read_temperatures("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", 25.0) == 1
    with pytest.raises(sweep.SweepError, match="27.0 C instead of 25.0 C"):
        sweep.read_temperatures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 25.0)
    with pytest.raises(sweep.SweepError, match="no analysis temperature"):
        sweep.read_temperatures("No. of Data Rows : 1\n", 25.0)


# FIGURES
def test_largest_junction_current_in_both_orders():
    def label(index):
        return index[0]
    assert sweep.largest_magnitude([2e-9, -5e-9], label) == (5e-9, 1)
    assert sweep.largest_magnitude([-5e-9, 2e-9], label) == (5e-9, 0)
    assert sweep.largest_magnitude([1e-9, 3e-9], label) == (3e-9, 1)
    with pytest.raises(sweep.SweepError):
        sweep.largest_magnitude([], label)


def terminal_case(polarity=1, deviation=0.0):
    channel = np.array([[1e-4, 2e-5]])
    drain_junction = np.array([[-2e-12, -3e-12]])
    substrate = np.array([[4e-8, 1e-9]])
    gidl = np.zeros((1, 2))
    terminal = polarity * (channel + substrate + gidl - drain_junction)
    terminal[0, 1] += deviation
    return terminal, channel, drain_junction, substrate, gidl


def test_terminal_check_passes_when_currents_add_up():
    for polarity in (1, -1):
        worst, ratio = sweep.terminal_check(polarity, *terminal_case(polarity), where=str)
        assert ratio < 1e-3


def test_terminal_check_fails_just_past_its_limit():
    allowed = sweep.TERMINAL_RELATIVE * 2e-5 + sweep.TERMINAL_ABSOLUTE
    worst, ratio = sweep.terminal_check(1, *terminal_case(deviation=0.95 * allowed), where=str)
    assert 0.9 < ratio < 1.0
    with pytest.raises(sweep.SweepError, match=r"\(0, 1\)"):
        sweep.terminal_check(1, *terminal_case(deviation=1.05 * allowed), where=str)


def test_terminal_check_reports_the_worst_device_in_both_orders():
    terminal, channel, junction, substrate, gidl = terminal_case()
    terminal = terminal + np.array([[3e-9, 4e-10]])
    with pytest.raises(sweep.SweepError, match=r"\(0, 0\)"):
        sweep.terminal_check(1, terminal, channel, junction, substrate, gidl, where=str)
    flipped = [a[:, ::-1] for a in (terminal, channel, junction, substrate, gidl)]
    with pytest.raises(sweep.SweepError, match=r"\(0, 1\)"):
        sweep.terminal_check(1, *flipped, where=str)


def test_terminal_check_catches_a_channel_current_with_substrate_current_in_it():
    terminal, channel, junction, substrate, gidl = terminal_case()
    with pytest.raises(sweep.SweepError):
        sweep.terminal_check(1, terminal, channel + substrate, junction, substrate, gidl, where=str)


def test_terminal_check_catches_a_wrong_pfet_sign():
    terminal, channel, junction, substrate, gidl = terminal_case(polarity=-1)
    with pytest.raises(sweep.SweepError):
        sweep.terminal_check(1, terminal, channel, junction, substrate, gidl, where=str)


# FAILED RUNS
def test_failed_ngspice_run_leaves_no_cache_entry(tmp_path, cache_folder, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "failing_ngspice.sh"))
    with pytest.raises(ngspice.NgspiceError, match="stand-in ngspice refuses"):
        sweep.load_sweep(NFET, folder=tmp_path)
    assert not list(cache_folder.rglob("*.npz"))
    assert not sweep.plain_path(NFET, "tt", tmp_path).exists()


def test_run_without_results_leaves_no_cache_entry(tmp_path, cache_folder, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "silent_ngspice.sh"))
    with pytest.raises(sweep.SweepError, match="analyses where"):
        sweep.load_sweep(NFET, folder=tmp_path)
    assert not list(cache_folder.rglob("*.npz"))
    assert not sweep.plain_path(NFET, "tt", tmp_path).exists()


# REAL RUNS
@pytest.mark.parametrize("device", [NFET, PFET])
def test_small_real_sweep(device, small_grid, tmp_path, cache_folder):
    messages = []
    data = sweep.load_sweep(device, folder=tmp_path, log=messages.append)
    sign = data.polarity
    assert data.temp == 25.0 and data.vdd == 1.8
    assert data.ids.shape == (2, 2, 6, 7, 5)
    assert data.axes["vgs"][-1] == sign * 2.3 and data.axes["vds"][-1] == sign * 2.3
    assert data.deck_hash == cache.key(sweep.deck_text(device))
    assert "ngspice-" in data.ngspice_version

    # Conducting devices carry current into the drain for an nfet and out of it for a pfet
    assert sign * data.ids[:, :, 3, -1, -1].min() > 1e-5
    assert np.all(sign * data.ids[..., 1:] > 0)
    assert 1e-10 < data.junction_max < 1e-6
    assert data.figures["terminal_ratio"] < 1

    regions = set(data.heldout["region"])
    assert regions == {"midpoint", "geometry", "extended"}
    assert not any(on_training_grid(data, k) for k in range(len(data.heldout["ids"])))
    assert np.all(np.isfinite(data.heldout["ids"]))

    # A second load comes from the cache
    assert len(list(cache_folder.rglob("*.npz"))) == 1
    assert sweep.plain_path(device, "tt", tmp_path).is_file()
    again = sweep.load_sweep(device, folder=tmp_path, log=messages.append)
    assert messages[-1].startswith("loaded from")
    assert np.array_equal(again.ids, data.ids)
    assert again.figures == data.figures


def test_command_prints_the_figures(small_grid, tmp_path, cache_folder, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    parser = argparse.ArgumentParser()
    sweep.register(parser.add_subparsers())
    args = parser.parse_args(["sweep", "nfet_01v8"])
    assert args.func(args) == 0
    output = capsys.readouterr().out
    assert "largest junction current" in output and "terminal check" in output
    assert (tmp_path / "build" / "sweep" / "nfet_01v8_tt.npz").is_file()


def test_command_errors_end_with_exit_status_two(monkeypatch, capsys, tmp_path, cache_folder):
    from basefetnet import cli
    monkeypatch.setattr(cli, "COMMANDS", ["sweep"])
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sweep", "nfet_01v8", "--corner", "xx"]) == 2
    assert "basefetnet sweep: error: unknown corner 'xx'" in capsys.readouterr().err
    monkeypatch.setenv("NGSPICE", str(CASES / "silent_ngspice.sh"))
    assert cli.main(["sweep", "pfet_01v8_hvt"]) == 2
    assert "basefetnet sweep: error: ngspice ran 1 analyses" in capsys.readouterr().err
