import argparse
import re

import numpy as np
import pytest

from basefetnet import cache, ngspice, sweep
from basefetnet.kit import Kit, KitError
from conftest import CASES, ROOT, kit_copy

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"
NETLISTS = ROOT / "netlists" / "c"
WIDTH_CASES = CASES / "sweep_widths"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def nfet_plan(kit):
    return sweep.make_plan(NFET, "tt", kit, NETLISTS)


@pytest.fixture
def small_grid(monkeypatch):
    """Two lengths, two widths and a coarse bias grid, so that a real run takes about a second."""
    monkeypatch.setattr(sweep, "lengths", lambda device, kit: sweep.exact([0.15, 0.3]))
    monkeypatch.setattr(sweep, "netlist_widths", lambda folder=None, device=None: sweep.exact([0.42, 1.0]))
    monkeypatch.setattr(sweep, "FINE_GATE_STEP", 0.7)
    monkeypatch.setattr(sweep, "HIGH_GATE_STEP", 1.0)
    monkeypatch.setattr(sweep, "DEEP_GATE_POINTS", 1)
    monkeypatch.setattr(sweep, "BODY_STEP", 1.4)
    monkeypatch.setattr(sweep, "DEEP_BODY_POINTS", 1)
    monkeypatch.setattr(sweep, "FORWARD_BODY_POINTS", 2)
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
def test_lengths_are_the_kit_bins_and_the_doubled_cell_length(kit, nfet_plan):
    assert list(nfet_plan.lengths) == [0.15, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0]
    assert list(sweep.make_plan(PFET, "tt", kit, NETLISTS).lengths) == list(nfet_plan.lengths)


def test_widths_are_those_of_the_committed_netlists(kit, nfet_plan):
    assert list(nfet_plan.widths) == [0.42, 0.65, 1.0]
    assert list(sweep.make_plan(PFET, "tt", kit, NETLISTS).widths) == list(nfet_plan.widths)


def test_widths_of_every_kit_transistor_in_a_folder():
    assert list(sweep.netlist_widths(WIDTH_CASES / "two")) == [0.42, 1.0]


def test_widths_of_one_device_in_a_folder():
    assert list(sweep.netlist_widths(WIDTH_CASES / "two", NFET)) == [0.42]
    assert list(sweep.netlist_widths(WIDTH_CASES / "two", PFET)) == [1.0]
    with pytest.raises(sweep.SweepError, match="no sky130_fd_pr__pfet_01v8 in the C netlists"):
        sweep.netlist_widths(WIDTH_CASES / "two", "sky130_fd_pr__pfet_01v8")


def test_missing_netlist_folder_names_the_path(tmp_path):
    with pytest.raises(sweep.SweepError, match=re.escape(f"no C netlists in {tmp_path / 'absent'}")):
        sweep.netlist_widths(tmp_path / "absent")


def test_empty_netlist_folder_names_the_path(tmp_path):
    with pytest.raises(sweep.SweepError, match=re.escape(f"no C netlists in {tmp_path}")):
        sweep.netlist_widths(tmp_path)
    (tmp_path / "notes.txt").write_text("no netlist here\n")
    with pytest.raises(sweep.SweepError, match=re.escape(f"no C netlists in {tmp_path}")):
        sweep.netlist_widths(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("no_transistor", "case_rc.spice: no kit transistor found"),
    ("garbled", "case_inv.spice: transistor X0 has the width '0.4x2'"),
    ("no_width", "case_inv.spice: transistor X0 has no single w= value"),
])
def test_bad_netlist_names_the_file(case, message):
    with pytest.raises(sweep.SweepError, match=re.escape(f"{WIDTH_CASES / case}/{message}")):
        sweep.netlist_widths(WIDTH_CASES / case)


def test_plan_takes_its_widths_from_the_given_folder(kit):
    plan = sweep.make_plan(NFET, "tt", kit, WIDTH_CASES / "two")
    assert list(plan.widths) == [0.42, 1.0]
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.make_plan(NFET, "tt", kit, WIDTH_CASES / "garbled")


def test_gate_axis_is_fine_where_the_cells_switch(nfet_plan):
    vgs = nfet_plan.vgs
    low, high = sweep.FINE_GATE
    assert (low, high) == (-0.1, 1.3)
    assert low in vgs and high in vgs
    fine = vgs[(vgs >= low) & (vgs <= high)]
    assert np.diff(fine).max() <= sweep.FINE_GATE_STEP + 1e-9
    assert np.diff(vgs[vgs >= high]).max() <= sweep.HIGH_GATE_STEP + 1e-9
    assert (vgs[0], vgs[-1]) == (-2.3, 2.3)
    assert len(vgs[vgs < low]) == sweep.DEEP_GATE_POINTS
    assert 0.0 in vgs and np.all(np.diff(vgs) > 0)


def test_body_axis_is_even_through_the_stack_band(nfet_plan):
    vbs = nfet_plan.vbs
    low, high = sweep.STACK_BODY
    assert (low, high) == (-1.4, 0.0)
    assert low in vbs and high in vbs
    band = vbs[(vbs >= low) & (vbs <= high)]
    assert np.diff(band).max() <= sweep.BODY_STEP + 1e-9
    assert list(vbs[vbs < low]) == [-2.3, -2.075, -1.85, -1.625]
    assert list(vbs[vbs > high]) == [0.125, 0.25, 0.375, 0.5]


def test_drain_axis_holds_vdd_and_is_densest_near_zero(nfet_plan):
    vds = nfet_plan.vds
    assert len(vds) == sweep.DRAIN_POINTS == 16
    assert (vds[0], vds[-1]) == (0.0, 2.3)
    assert nfet_plan.vdd == 1.8 and 1.8 in vds
    steps = np.diff(vds[vds <= 1.8])
    assert steps[0] < 0.035
    assert np.all(np.diff(steps[:-1]) > -1e-5)
    assert np.all(np.diff(vds) > 0)


def test_training_grid_size(nfet_plan):
    points = len(nfet_plan.vbs) * len(nfet_plan.vgs) * len(nfet_plan.vds)
    assert (len(nfet_plan.vbs), len(nfet_plan.vgs), len(nfet_plan.vds)) == (16, 43, 16)
    assert points == 11008


def test_heldout_grid_is_off_the_training_grid(nfet_plan):
    assert not set(nfet_plan.mid_vgs) & set(nfet_plan.vgs)
    assert not set(nfet_plan.mid_vds) & set(nfet_plan.vds)
    assert len(nfet_plan.mid_vgs) == len(nfet_plan.vgs) - 1 and len(nfet_plan.mid_vds) == len(nfet_plan.vds) - 1
    assert set(nfet_plan.vbs) <= set(nfet_plan.heldout_vbs)
    extra = sorted(set(nfet_plan.heldout_vbs) - set(nfet_plan.vbs))
    assert extra == list(sweep.midpoints(nfet_plan.vbs))
    assert nfet_plan.lengths[1] < sweep.HELDOUT_LENGTH < nfet_plan.lengths[2]
    assert sweep.HELDOUT_LENGTH not in nfet_plan.lengths


def test_heldout_instances_are_at_every_width(nfet_plan):
    held = [(name, length, width) for name, length, width, heldout in nfet_plan.instances() if heldout]
    assert held == [("h0", 0.22, 0.42), ("h1", 0.22, 0.65), ("h2", 0.22, 1.0)]


@pytest.mark.parametrize("vgs, vds, vbs, region", [
    (-0.099, 1.0, 0.0, "midpoint"), (-0.101, 1.0, 0.0, "extended"),
    (1.799, 1.0, 0.0, "midpoint"), (1.801, 1.0, 0.0, "extended"),
    (1.0, 1.799, 0.0, "midpoint"), (1.0, 1.801, 0.0, "extended"),
    (1.0, 1.0, -1.399, "midpoint"), (1.0, 1.0, -1.401, "extended"),
    (1.0, 1.0, -0.001, "midpoint"), (1.0, 1.0, 0.001, "extended"),
])
def test_heldout_region_at_each_edge(nfet_plan, vgs, vds, vbs, region):
    assert list(nfet_plan.region(np.array([vgs]), np.array([vds]), np.array([vbs]))) == [region]


# DECK
def test_deck_is_deterministic_and_names_the_temperature(kit):
    first = sweep.deck_text(NFET, "tt", kit, NETLISTS)
    assert first == sweep.deck_text("nfet_01v8", "tt", kit, NETLISTS)
    assert first.startswith("* basefetnet sweep")
    assert re.search(r"^\.temp 25$", first, re.M)
    assert "set num_threads=1" in first
    assert len(re.findall(r"^xt\d+_\d+ ", first, re.M)) == 9 * 3
    held = re.findall(r"^(xh\d+) .* l=(\S+) w=(\S+) ", first, re.M)
    assert held == [("xh0", "0.22", "0.42"), ("xh1", "0.22", "0.65"), ("xh2", "0.22", "1")]


def test_deck_follows_the_netlist_widths(kit):
    deck = sweep.deck_text(NFET, "tt", kit, WIDTH_CASES / "two")
    assert len(re.findall(r"^xt\d+_\d+ ", deck, re.M)) == 9 * 2
    assert len(re.findall(r"^xh\d+ ", deck, re.M)) == 2
    assert deck != sweep.deck_text(NFET, "tt", kit, NETLISTS)


def test_pfet_deck_negates_every_voltage(kit):
    nfet = sweep.deck_text(NFET, "tt", kit, NETLISTS)
    pfet = sweep.deck_text(PFET, "tt", kit, NETLISTS)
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
        sweep.deck_text(NFET, "tt", Kit(root=root), NETLISTS)


def test_unknown_device():
    with pytest.raises(KitError, match="unknown device"):
        sweep.deck_text("nfet_09v9", netlists=NETLISTS)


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
    plan = sweep.make_plan(PFET, "tt", kit, NETLISTS)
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
        sweep.load_sweep(NFET, folder=tmp_path, netlists=NETLISTS)
    assert not list(cache_folder.rglob("*.npz"))
    assert not sweep.plain_path(NFET, "tt", tmp_path).exists()


def test_run_without_results_leaves_no_cache_entry(tmp_path, cache_folder, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "silent_ngspice.sh"))
    with pytest.raises(sweep.SweepError, match="analyses where"):
        sweep.load_sweep(NFET, folder=tmp_path, netlists=NETLISTS)
    assert not list(cache_folder.rglob("*.npz"))
    assert not sweep.plain_path(NFET, "tt", tmp_path).exists()


def test_load_sweep_takes_the_netlist_folder(tmp_path, cache_folder):
    with pytest.raises(sweep.SweepError, match=re.escape(f"{WIDTH_CASES / 'garbled'}/case_inv.spice")):
        sweep.load_sweep(NFET, folder=tmp_path, netlists=WIDTH_CASES / "garbled")
    assert not list(cache_folder.rglob("*.npz"))


# REAL RUNS
@pytest.mark.parametrize("device", [NFET, PFET])
def test_small_real_sweep(device, small_grid, tmp_path, cache_folder):
    messages = []
    data = sweep.load_sweep(device, folder=tmp_path, log=messages.append)
    sign = data.polarity
    assert data.temp == 25.0 and data.vdd == 1.8
    assert data.ids.shape == (2, 2, 5, 5, 5)
    assert list(sign * data.axes["vgs"]) == [-2.3, -0.1, 0.6, 1.3, 2.3]
    assert list(sign * data.axes["vbs"]) == [-2.3, -1.4, 0.0, 0.25, 0.5]
    assert list(sign * data.axes["vds"])[-2:] == [1.8, 2.3]
    assert data.deck_hash == cache.key(sweep.deck_text(device))
    assert "ngspice-" in data.ngspice_version

    # Conducting devices carry current into the drain for an nfet and out of it for a pfet
    assert sign * data.ids[:, :, 2, -1, -1].min() > 1e-5
    assert np.all(sign * data.ids[..., 1:] > 0)
    assert 1e-10 < data.junction_max < 1e-6
    assert data.figures["terminal_ratio"] < 1

    held = data.heldout
    assert set(held) == set(sweep.HELDOUT_NAMES)
    count = 6 * 9 * 4 * 4       # instances, held-out Vbs, Vgs and Vds midpoints
    assert all(len(held[name]) == count for name in sweep.HELDOUT_NAMES)
    assert set(held["region"]) == {"midpoint", "geometry", "extended"}
    assert set(held["l"][held["region"] == "geometry"]) == {0.22}
    assert set(held["w"][held["region"] == "geometry"]) == {0.42, 1.0}
    assert not any(on_training_grid(data, k) for k in range(count))
    assert np.all(np.isfinite(held["ids"])) and np.all(np.isfinite(held["vth"]))
    assert 0.3 < np.abs(held["vth"]).min() and np.abs(held["vth"]).max() < 1.5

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
    (tmp_path / "empty").mkdir()
    assert cli.main(["sweep", "nfet_01v8", "--netlists", "empty"]) == 2
    assert "basefetnet sweep: error: no C netlists in empty" in capsys.readouterr().err
    monkeypatch.setattr(sweep, "NETLISTS", NETLISTS)
    monkeypatch.setenv("NGSPICE", str(CASES / "silent_ngspice.sh"))
    assert cli.main(["sweep", "pfet_01v8_hvt"]) == 2
    assert "basefetnet sweep: error: ngspice ran 1 analyses" in capsys.readouterr().err


# CELL-GEOMETRY SWEEPS

CELL_VDS = np.concatenate([sweep.stepped(0.0, 0.3, 0.01), sweep.stepped(0.3, 1.9, 0.05)[1:]])


def test_cell_geometry_axes_step_finely_inside_the_cell_box(kit):
    plan = sweep.make_plan(NFET, "tt", kit, NETLISTS, geometry=(0.15, 0.65))
    assert plan.geometry == (0.15, 0.65) and plan.lengths.tolist() == [0.15] and plan.widths.tolist() == [0.65]
    assert [name for name, *_ in plan.instances()] == ["t0_0"]
    for axis, low, high, limit in ((plan.vgs, -0.3, 1.9, 0.025), (plan.vds, 0.0, 0.3, 0.01),
                                   (plan.vds, 0.3, 1.9, 0.05), (plan.vbs, -1.9, 0.1, 0.1)):
        assert sweep.largest_step(axis, low, high) <= limit + 1e-9
    device = sweep.make_plan(NFET, "tt", kit, NETLISTS)
    for name in ("vgs", "vds", "vbs"):
        assert getattr(plan, name)[0] == getattr(device, name)[0] and getattr(plan, name)[-1] == getattr(device, name)[-1]
    assert 1.8 in plan.vds.tolist() and 0.0 in plan.vgs.tolist() and 0.0 in plan.vbs.tolist()
    assert sweep.midpoints(plan.vds)[:2].tolist() == [0.005, 0.015]


@pytest.mark.parametrize("name, step, message", [
    ("vds", 0.01, None), ("vds", 0.010001, "Vds steps by 10 mV"), ("vgs", 0.025, None),
    ("vgs", 0.025001, "Vgs steps by 25 mV"), ("vbs", 0.1, None), ("vbs", 0.100001, "Vbs steps by 100 mV")])
def test_a_step_just_past_the_cell_box_limit_is_refused(name, step, message):
    axes = {"vgs": sweep.stepped(-0.3, 1.9, 0.025), "vds": CELL_VDS, "vbs": sweep.stepped(-1.9, 0.1, 0.1)}
    low = axes[name][0]
    axes[name] = np.concatenate([[low, low + step], axes[name][axes[name] > low + step + 1e-12]])
    if message is None:
        sweep.check_cell_steps(axes["vgs"], axes["vds"], axes["vbs"], 1.8)
    else:
        with pytest.raises(sweep.SweepError, match=message):
            sweep.check_cell_steps(axes["vgs"], axes["vds"], axes["vbs"], 1.8)


@pytest.mark.parametrize("step, message", [(0.05, None), (0.050001, "Vds steps by 50 mV between 0.3 V and 1.9 V")])
def test_a_step_just_past_the_saturation_limit_is_refused(step, message):
    vds = np.concatenate([sweep.stepped(0.0, 0.3, 0.01), [0.3 + step],
                          sweep.stepped(0.3 + step, 1.9, 0.05)[1:]])
    vgs, vbs = sweep.stepped(-0.3, 1.9, 0.025), sweep.stepped(-1.9, 0.1, 0.1)
    if message is None:
        sweep.check_cell_steps(vgs, vds, vbs, 1.8)
    else:
        with pytest.raises(sweep.SweepError, match=message):
            sweep.check_cell_steps(vgs, vds, vbs, 1.8)


def test_an_axis_that_does_not_span_the_cell_box_is_refused():
    with pytest.raises(sweep.SweepError, match="does not reach from -0.3 V to 1.9 V"):
        sweep.check_cell_steps(sweep.stepped(-0.2, 1.9, 0.025), CELL_VDS, sweep.stepped(-1.9, 0.1, 0.1), 1.8)
    with pytest.raises(sweep.SweepError, match="does not reach from 0.3 V to 1.9 V"):
        sweep.check_cell_steps(sweep.stepped(-0.3, 1.9, 0.025), sweep.stepped(0.0, 0.3, 0.01),
                               sweep.stepped(-1.9, 0.1, 0.1), 1.8)


def test_geometry_decks_differ_by_geometry_and_keep_the_device_deck(kit):
    device = sweep.deck_text(NFET, "tt", kit, NETLISTS)
    narrow = sweep.deck_text(NFET, "tt", kit, NETLISTS, geometry=(0.15, 0.42))
    wide = sweep.deck_text(NFET, "tt", kit, NETLISTS, geometry=(0.15, 0.65))
    assert len({device, narrow, wide}) == 3
    assert "option abstol" not in device and "option abstol=0.1e-15" in narrow
    assert " l=0.15 w=0.42 " in narrow and " l=0.15 w=0.65 " not in narrow


def test_cell_geometries_come_from_the_netlists_and_the_faults(tmp_path):
    folder = tmp_path / "c"
    folder.mkdir()
    (folder / "a.spice").write_text(".subckt a A Y VGND VNB VPB VPWR\n"
                                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1\n+ l=0.15\n.ends\n")
    assert sweep.netlist_geometries(folder) == [(NFET, 0.15, 0.42), (PFET, 0.15, 1.0)]
    assert sweep.cell_geometries(folder) == [(NFET, 0.15, 0.42), (NFET, 0.3, 0.65), (PFET, 0.15, 1.0)]
    assert (NFET, 0.15, 0.65) in sweep.cell_geometries()
    (folder / "a.spice").write_text("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n")
    with pytest.raises(sweep.SweepError, match="no single l= value"):
        sweep.netlist_geometries(folder)
    (folder / "a.spice").write_text("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=x\n")
    with pytest.raises(sweep.SweepError, match="has the length 'x'"):
        sweep.netlist_geometries(folder)
    with pytest.raises(sweep.SweepError, match="no C netlists"):
        sweep.netlist_geometries(tmp_path / "none")


@pytest.mark.parametrize("text, expected", [("0.15,0.65", (0.15, 0.65)), ("0.3, 1", (0.3, 1.0)),
                                            ("0.15", None), ("a,b", None), ("0,1", None)])
def test_geometry_option_is_parsed_or_refused(text, expected):
    if expected is None:
        with pytest.raises(sweep.SweepError, match="geometry"):
            sweep.parse_geometry(text)
    else:
        assert sweep.parse_geometry(text) == expected
