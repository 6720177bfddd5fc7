import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from basefetnet import characterize, charge, cli, features, libparse, measure, netlist, network, pending, solver
from basefetnet.characterize import CharacterizeError, bilinear, split, split_choice, worst_miss
from basefetnet.kit import Kit
from basefetnet.solver import SolverError

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
NAND = "sky130_fd_sc_hd__nand2_1"
PS = 1e-12


# ANALYTIC DEVICES

class Channel:
    """Smooth square-law channel, odd in Vds, with its exact Jacobian."""

    def __init__(self, polarity, threshold, strength):
        self.polarity = polarity
        self.threshold = threshold
        self.strength = strength      # amperes per square and volt squared
        self.soft = 0.05

    def drive(self, u):
        f = self.soft * np.logaddexp(0.0, u / self.soft)
        return f * f, 2.0 * f * 0.5 * (1.0 + np.tanh(0.5 * u / self.soft))

    def current(self, vd, vg, vs, vb, w, l):
        p = self.polarity
        vd, vg, vs, w, l = (np.asarray(v, dtype=float) for v in (vd, vg, vs, w, l))
        forward, d_forward = self.drive(p * (vg - vs) - self.threshold)
        reverse, d_reverse = self.drive(p * (vg - vd) - self.threshold)
        k = self.strength * w / l
        ids = p * k * (forward - reverse)
        jac = np.zeros((4,) + ids.shape)
        jac[0] = k * d_reverse
        jac[1] = k * (d_forward - d_reverse)
        jac[2] = -k * d_forward
        return ids, jac


class FixedCharge:
    def __init__(self, gate, junction):
        matrix = np.zeros((4, 4))
        for (a, b), c in zip(((1, 2), (1, 0), (0, 3), (2, 3)), (gate, gate, junction, junction)):
            matrix[a, a] += c
            matrix[b, b] += c
            matrix[a, b] -= c
            matrix[b, a] -= c
        self.matrix = matrix

    def evaluate(self, vd, vg, vs, vb):
        v = np.stack([np.asarray(x, dtype=float) for x in (vd, vg, vs, vb)])
        return self.matrix @ v, np.broadcast_to(self.matrix[:, :, None], (4, 4, v.shape[1])).copy()


GATE_PER_UM = 1.0e-15         # farads per um of width, gate to source and again gate to drain
JUNCTION_PER_UM2 = 1.0e-15


class FixedCharges:
    def get(self, device, w, l, ad, as_, pd, ps):
        return FixedCharge(GATE_PER_UM * w, JUNCTION_PER_UM2 * ad)


def channels():
    return {"sky130_fd_pr__nfet_01v8": Channel(1, 0.45, 60e-6), "sky130_fd_pr__pfet_01v8_hvt": Channel(-1, 0.5, 25e-6)}


class AnalyticCurrents:
    """The solver's current lookup with one analytic channel a device, whatever the geometry."""

    def __init__(self):
        self.channels = channels()

    def get(self, device, w, l):
        return self.channels[device]


@dataclass
class AnalyticModels:
    folder: str = "analytic models in tests/test_characterize.py"

    def build(self, circuit):
        return AnalyticCurrents(), FixedCharges()


# LOGIC

@dataclass
class Arc:
    related: str
    output: str
    sense: str
    side: dict


@dataclass
class Logic:
    inputs: list
    outputs: list
    function: dict
    truth: dict
    dc: dict
    arcs: list


SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}

INVERTER_LOGIC = Logic(["A"], ["Y"], {"Y": "(!A)"}, {(0,): {"Y": 1}, (1,): {"Y": 0}},
                       {(0,): {"A": 0.0, "Y": 1.8, **SUPPLIES}, (1,): {"A": 1.8, "Y": 0.0, **SUPPLIES}},
                       [Arc("A", "Y", "negative_unate", {})])


def nand_logic():
    truth, dc = {}, {}
    for a in (0, 1):
        for b in (0, 1):
            y = 0 if a and b else 1
            truth[(a, b)] = {"Y": y}
            dc[(a, b)] = {"A": 1.8 * a, "B": 1.8 * b, "Y": 1.8 * y, "xcell.mid": 0.0, **SUPPLIES}
    arcs = [Arc("A", "Y", "negative_unate", {"B": 1}), Arc("B", "Y", "negative_unate", {"A": 1})]
    return Logic(["A", "B"], ["Y"], {"Y": "(!A) | (!B)"}, truth, dc, arcs)


def small_grids(kit, corner, cell, related, output, header):
    slews = [0.01e-9, 0.04e-9]
    loads = [1e-15, 6e-15]
    return {"rise": (slews, loads), "fall": (slews, loads), "power": (slews, loads)}


@pytest.fixture
def small(monkeypatch):
    monkeypatch.setattr(characterize, "kit_grids", small_grids)


# INTERPOLATION

CORNERS = dict(index_1=[0.0, 1.0, 3.0], index_2=[0.0, 2.0, 6.0],
               values=[[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [7.0, 11.0, 13.0]])


def test_bilinear_off_grid_in_both_axes():
    # dx = dy = 0.25 in the first cell: 0.5625 * 1 + 0.1875 * (3 + 2) + 0.0625 * 5
    assert bilinear(**CORNERS, x=0.25, y=0.5) == pytest.approx(1.8125)


def test_bilinear_in_the_last_interval():
    # dx = 0.5, dy = 0.75 in the last cell: 0.125 * (5 + 11) + 0.375 * (8 + 13)
    assert bilinear(**CORNERS, x=2.0, y=5.0) == pytest.approx(9.875)


def test_bilinear_on_grid_and_past_the_end():
    assert bilinear(**CORNERS, x=3.0, y=6.0) == pytest.approx(13.0)
    # Past the end the last interval is extended, as OpenSTA does
    assert bilinear(**CORNERS, x=5.0, y=6.0) == pytest.approx(13.0 + (13.0 - 8.0))


# SPLIT RULE

def one_cell(corner_values, centre_value):
    """A 2 x 2 grid and its one centre value, as split_choice takes it."""
    return {"delay": (np.array(corner_values), np.array([[centre_value]]))}


def test_split_just_past_the_absolute_limit():
    corners = [[10 * PS, 10 * PS], [10 * PS, 10 * PS]]
    # 2% of about 10.8 ps is 0.22 ps, so 0.8 ps rules
    assert split_choice([0, 1], [0, 1], one_cell(corners, 10.801 * PS)) == ([0], [0])
    assert split_choice([0, 1], [0, 1], one_cell(corners, 10.799 * PS)) == ([], [])
    assert split_choice([0, 1], [0, 1], one_cell(corners, 9.199 * PS)) == ([0], [0])
    assert split_choice([0, 1], [0, 1], one_cell(corners, 9.201 * PS)) == ([], [])


def test_split_just_past_the_relative_limit():
    corners = [[100 * PS, 100 * PS], [100 * PS, 100 * PS]]
    # The solved value c misses by c - 100 ps, against 2% of c
    for share, expected in ((1.001, ([0], [0])), (0.999, ([], []))):
        above = 100 * PS / (1 - 0.02 * share)
        below = 100 * PS / (1 + 0.02 * share)
        assert split_choice([0, 1], [0, 1], one_cell(corners, above)) == expected
        assert split_choice([0, 1], [0, 1], one_cell(corners, below)) == expected


def test_split_where_a_delay_crosses_zero():
    # nor3_4 C to Y fall at 1.5 ns, along the load axis, in two slew rows
    slow = np.array([-51.0, -42.4, -21.9, 22.6]) * PS
    rows = np.array([slow, slow])
    grid = rows.tolist()
    interpolated = 0.25 * (rows[0, 2] + rows[0, 3] + rows[1, 2] + rows[1, 3])
    centre = np.zeros((1, 3))
    centre[0, :2] = [0.25 * (rows[0, k] + rows[0, k + 1] + rows[1, k] + rows[1, k + 1]) for k in range(2)]
    # Near zero a relative rule would split on any error; 0.6 ps stays under 0.8 ps
    centre[0, 2] = interpolated - 0.6 * PS
    assert abs(centre[0, 2]) < 2 * PS
    tables = {"delay": (grid, centre)}
    assert split_choice([1.4, 1.5], [0, 1, 2, 3], tables) == ([], [])
    # A miss of 1.5 ps splits the slew interval and the last load interval only
    centre[0, 2] = interpolated - 1.5 * PS
    assert split_choice([1.4, 1.5], [0, 1, 2, 3], tables) == ([0], [2])


def test_split_keeps_the_worst_intervals_at_the_limit_in_both_orders():
    index_2 = [0.0, 1.0, 2.0]
    grid = np.zeros((2, 3))
    for worse, better in ((0, 1), (1, 0)):
        centre = np.zeros((1, 2))
        centre[0, worse] = 5 * PS
        centre[0, better] = 3 * PS
        chosen = split_choice([0.0, 1.0], index_2, {"delay": (grid, centre)}, limit=4)
        assert chosen == ([0], [worse])


def test_split_stops_at_the_axis_limit():
    index = list(np.arange(13.0))
    grid = np.zeros((13, 13))
    centre = np.full((12, 12), 5 * PS)
    assert split_choice(index, index, {"delay": (grid, centre)}) == ([], [])
    # One point short of the limit, one interval of each axis is split
    index = list(np.arange(12.0))
    chosen = split_choice(index, index, {"delay": (np.zeros((12, 12)), np.full((11, 11), 5 * PS))})
    assert chosen == ([0], [0])


def test_split_inserts_midpoints():
    assert split([0.0, 1.0, 3.0], [1]) == [0.0, 1.0, 2.0, 3.0]
    assert split([0.0, 1.0, 3.0], []) == [0.0, 1.0, 3.0]


def test_worst_miss_in_both_orders():
    grid = np.zeros((2, 3))
    for worse in (0, 1):
        centre = np.full((1, 2), 1 * PS)
        centre[0, worse] = 3 * PS
        miss = worst_miss([0.0, 1.0], [0.0, 1.0, 2.0], grid, centre)
        assert miss["load"] == pytest.approx(0.5 + worse)
        assert miss["error"] == pytest.approx(-3 * PS)
        assert miss["ratio"] == pytest.approx(1.5)


def test_final_bound_just_past_and_just_inside():
    grid = np.full((2, 2), 10 * PS)
    for centre, inside in ((12.001 * PS, False), (11.999 * PS, True), (100 * PS / 0.94999, False),
                           (100 * PS / 0.95001, True)):
        values = grid if centre < 20 * PS else np.full((2, 2), 100 * PS)
        miss = worst_miss([0, 1], [0, 1], values, np.array([[centre]]))
        assert (miss["ratio"] <= 1.0) == inside, centre


def edge_result(output_edge, ratio):
    index = [0.01e-9, 0.1e-9]
    loads = [1e-15, 10e-15]
    values = np.array([[10.0, 20.0], [15.0, 25.0]]) * PS
    miss = {"error": ratio * 2 * PS, "relative": ratio * 0.02, "ratio": ratio, "slew": 0.055e-9,
            "load": 5.5e-15, "solved": 100 * PS}
    group = characterize.groups_of(INVERTER_LOGIC)[0]
    return characterize.EdgeResult(group, output_edge, True, None, index, loads, values, values, index, loads,
                                   values * 1e-3, 20e-15, {"delay": miss, "transition": miss}, 2, 13, 1.0)


def test_arc_past_the_bound_is_left_out():
    header = Kit().header("tt")
    for fall_ratio, written in ((1.01, False), (0.99, True)):
        status = {"corner": "tt", "arcs": [], "left_out": []}
        results = [edge_result("rise", 0.5), edge_result("fall", fall_ratio)]
        pins = characterize.assemble(INVERTER, INVERTER_LOGIC, header, results, status, ("VPWR", "VGND"),
                                     {"A": {"rise": 20e-15, "fall": 19e-15}})
        output = [pin for pin in pins if pin.name == "Y"][0]
        assert bool(output.timing) == written
        assert status["arcs"][0]["written"] == written
        if not written:
            assert status["left_out"][0]["item"] == f"{INVERTER}/tt/A->Y"
            assert "cell_fall 2.02 ps" in status["left_out"][0]["reason"]
            assert "cell_rise" not in status["left_out"][0]["reason"]


def test_a_non_unate_arc_splits_by_sense_on_a_hand_made_truth_table():
    # Y = !(S ? A1 : A0): S switches Y one way with A0 = 0, A1 = 1 and the other with A0 = 1, A1 = 0,
    # and not at all with A0 = A1
    from basefetnet import reference
    inputs = ["A0", "A1", "S"]
    truth = {}
    for a0 in (0, 1):
        for a1 in (0, 1):
            for sel in (0, 1):
                truth[(a0, a1, sel)] = {"Y": 1 - (a1 if sel else a0)}
    logic = Logic(inputs, ["Y"], {"Y": "(!A0&!S) | (!A1&S)"}, truth, {}, reference.arcs_of(inputs, ["Y"], truth))
    groups = {(group.related, group.sense): group.sides for group in characterize.groups_of(logic)}
    assert groups == {("A0", "negative_unate"): [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}],
                      ("A1", "negative_unate"): [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}],
                      ("S", "negative_unate"): [{"A0": 0, "A1": 1}],
                      ("S", "positive_unate"): [{"A0": 1, "A1": 0}]}


def test_side_states_give_the_slowest_timing_in_both_orders():
    slow = characterize.Point(True, delay=30 * PS, transition=12 * PS, energy=4.0)
    fast = characterize.Point(True, delay=20 * PS, transition=15 * PS, energy=2.0)
    for points in ([slow, fast], [fast, slow]):
        assert characterize.combine(points, "delay") == 30 * PS
        assert characterize.combine(points, "transition") == 15 * PS
        assert characterize.combine(points, "energy") == pytest.approx(3.0)


def test_power_index_shares_near_timing_values():
    timing = [0.0100000, 0.0230506, 0.1224740]
    power = [0.0100000, 0.0230505800, 0.1224745000, 0.5]
    shared = characterize.shared_index(power, timing)
    assert shared == [0.0100000, 0.0230506, 0.1224740, 0.5]
    assert characterize.shared_index([0.02306], timing) == [0.02306]


# INPUTS

def test_arc_selection_reading():
    assert characterize.read_arcs([f"{NAND}:A:Y"], [NAND]) == {NAND: {("A", "Y"): ("rise", "fall")}}
    assert characterize.read_arcs([f"{NAND}:A:Y:fall", f"{NAND}:B:Y"], [NAND]) == {
        NAND: {("A", "Y"): ("fall",), ("B", "Y"): ("rise", "fall")}}
    assert characterize.read_arcs([f"{NAND}:A:Y:fall", f"{NAND}:A:Y:rise"], [NAND]) == {
        NAND: {("A", "Y"): ("rise", "fall")}}
    with pytest.raises(characterize.CharacterizeError, match="must be rise or fall"):
        characterize.read_arcs([f"{NAND}:A:Y:up"], [NAND])
    with pytest.raises(characterize.CharacterizeError, match="expected CELL:RELATED:OUTPUT"):
        characterize.read_arcs([f"{NAND}:A:Y:fall:rise"], [NAND])
    with pytest.raises(CharacterizeError, match="CELL:RELATED:OUTPUT"):
        characterize.read_arcs([f"{NAND}:A"], [NAND])
    with pytest.raises(CharacterizeError, match="not in the cell list"):
        characterize.read_arcs([f"{INVERTER}:A:Y"], [NAND])


def test_logic_that_disagrees_with_the_arc_fails():
    wrong = Logic(["A"], ["Y"], {"Y": "A"}, {(0,): {"Y": 0}, (1,): {"Y": 1}}, INVERTER_LOGIC.dc,
                  INVERTER_LOGIC.arcs)
    group = characterize.groups_of(wrong)[0]
    bench = characterize.Bench(INVERTER, CASES / "characterize_inverter.spice", [], {}, [], ["A"])
    edge = characterize.Edge(bench, group, {}, "rise", None, 1.8, {}, wrong)
    with pytest.raises(CharacterizeError, match="not an output rise"):
        edge.vectors()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="not found"):
        characterize.characterize_cell(INVERTER, tmp_path / "none.spice", "tt", AnalyticModels(),
                                       logic=INVERTER_LOGIC, progress=lambda line: None)


def test_unknown_kit_fails_on_the_command_line(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text(INVERTER + "\n")
    status = cli.main(["lib", "--cells", str(cells), "--kit", "nokit"])
    assert status == 2
    assert "kit 'nokit' not found" in capsys.readouterr().err


@pytest.mark.parametrize("options, word", [(["--arcs", f"{INVERTER}:A:Y"], "--arcs"),
                                            (["--only", INVERTER], "--only")])
def test_part_of_the_list_is_never_published(tmp_path, capsys, options, word):
    cells = tmp_path / "cells.txt"
    cells.write_text(INVERTER + "\n")
    status = cli.main(["lib", "--cells", str(cells), *options, "--publish", str(tmp_path / "liberty")])
    assert status == 2
    assert f"{word} characterises part of the list, which cannot be published" in capsys.readouterr().err
    assert not (tmp_path / "liberty").exists()


def committed_cell(folder, cell, library=True, selected="every arc"):
    (folder / "tt").mkdir(parents=True, exist_ok=True)
    if library:
        (folder / "tt" / f"{cell}.lib").write_text(f"/* library of {cell} */\n")
    (folder / "tt" / f"{cell}.status.json").write_text(json.dumps(
        {"cell": cell, "library": f"{cell}.lib" if library else None, "selected": selected}))


def test_committed_libraries_are_taken_for_the_cells_outside_the_sample(tmp_path, capsys):
    committed, out = tmp_path / "liberty", tmp_path / "build"
    committed_cell(committed, INVERTER)
    committed_cell(committed, NAND, library=False)
    (out / "tt").mkdir(parents=True)
    (out / "tt" / f"{NAND}.lib").write_text("stale\n")
    characterize.take_committed([INVERTER, NAND], committed, out, "tt")
    assert (out / "tt" / f"{INVERTER}.lib").read_text() == f"/* library of {INVERTER} */\n"
    assert (out / "tt" / f"{INVERTER}.status.json").is_file()
    assert not (out / "tt" / f"{NAND}.lib").exists() and (out / "tt" / f"{NAND}.status.json").is_file()
    assert "status (the cell is left out)" in capsys.readouterr().out


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "tt" / f"{INVERTER}.status.json").unlink(), "no committed status file"),
    (lambda folder: (folder / "tt" / f"{INVERTER}.lib").unlink(), "names a library, but"),
    (lambda folder: (folder / "tt" / f"{INVERTER}.status.json").write_text("{garbled"), "garbled status file"),
    (lambda folder: committed_cell(folder, INVERTER, selected=["A->Y fall only"]), "holds only"),
])
def test_missing_garbled_or_partial_committed_libraries_fail(tmp_path, spoil, message):
    committed = tmp_path / "liberty"
    committed_cell(committed, INVERTER)
    spoil(committed)
    with pytest.raises(CharacterizeError, match=message):
        characterize.take_committed([INVERTER], committed, tmp_path / "build", "tt")


def test_missing_networks_fail_on_the_command_line(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text(INVERTER + "\n")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / f"{INVERTER}.spice").write_text((CASES / "characterize_inverter.spice").read_text())
    save_geometry(tmp_path, PFET_HVT, -1, 0.15, 3.0)
    status = cli.main(["lib", "--cells", str(cells), "--models", str(tmp_path), "--netlists", str(netlists),
                       "--out", str(tmp_path / "lib")])
    assert status == 2
    error = capsys.readouterr().err
    assert (f"{INVERTER}.spice:3: no current model for {NFET} at L = 0.15 um, W = 1.26 um (instance xcell.x0): "
            f"no cell-geometry network, {tmp_path / 'nfet_01v8' / 'L0.15_W1.26.npz'} not found; "
            "`make geometries` refines every cell geometry") in error
    assert not (tmp_path / "lib").exists()


def test_garbled_netlist_fails_on_the_command_line(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text(INVERTER + "\n")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    text = (CASES / "characterize_inverter.spice").read_text().replace("C1 A VGND 0.3f", "C1 A VGND 0.3q")
    (netlists / f"{INVERTER}.spice").write_text(text)
    status = cli.main(["lib", "--cells", str(cells), "--netlists", str(netlists), "--out", str(tmp_path / "lib")])
    assert status == 2
    error = capsys.readouterr().err
    assert f"{INVERTER}.spice:6" in error and "0.3q" in error


# CELL-GEOMETRY NETWORKS

NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"


def geometry_model(device, polarity, length, width, offset=-12.0):
    """A small cell-geometry network with random weights; `offset` sets its current's scale."""
    net = network.Network((5, 4, 1), features.GROUPS, offset, 3.0)
    scaling = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [length], [width])
    theta = net.initial(1)
    return network.Model(net, theta, scaling, polarity, device, "tt", lengths=[length], widths=[width], start=theta)


def save_geometry(folder, device, polarity, length, width, offset=-12.0):
    return geometry_model(device, polarity, length, width, offset).save(
        network.geometry_path(folder, device, length, width))


def inverter_circuit():
    bench = characterize.bench_for(Kit(), "tt", INVERTER, CASES / "characterize_inverter.spice", INVERTER_LOGIC, "Y")
    return netlist.parse(bench.text(), source="bench")


def test_models_hand_the_widths_of_the_cell_geometries_to_the_charge_library(tmp_path):
    save_geometry(tmp_path, NFET, 1, 0.15, 1.26)
    save_geometry(tmp_path, NFET, 1, 0.15, 0.42)
    save_geometry(tmp_path, PFET_HVT, -1, 0.15, 3.0)
    currents, charges = characterize.Models(folder=tmp_path).build(inverter_circuit())
    assert sorted(path.name for path in currents.loaded) == ["L0.15_W1.26.npz", "L0.15_W3.npz"]
    assert currents.get(NFET, 1.26, 0.15).geometry == (0.15, 1.26)
    assert {device: list(widths) for device, widths in charges.widths.items()} == {NFET: [1.26], PFET_HVT: [3.0]}
    charges.refuse_untrained(NFET, charge.Geometry(1.26, 0.15, 0.17, 0.17, 2.1, 2.1))
    message = (f"{NFET}: no charge model at w=0.42 um, a width that has no current model "
               "(current models at widths 1.26 um)")
    with pytest.raises(charge.ChargeError, match=re.escape(message)):
        charges.get("nfet_01v8", 0.42, 0.15, 0.17, 0.17, 2.1, 2.1)


def test_instance_without_a_geometry_network_fails_before_any_table_is_built(tmp_path, cache_folder, monkeypatch):
    calls = []
    for name in ("get", "prepare"):
        monkeypatch.setattr(charge.ChargeLibrary, name, lambda self, *args, name=name, **kw: calls.append(name))
    save_geometry(tmp_path, NFET, 1, 0.15, 0.65)       # another width of the same device
    save_geometry(tmp_path, NFET, 1, 0.30, 1.26)       # another length
    save_geometry(tmp_path, PFET_HVT, -1, 0.15, 3.0)
    missing = tmp_path / "nfet_01v8" / "L0.15_W1.26.npz"
    message = (f"characterize_inverter.spice:3: no current model for {NFET} at L = 0.15 um, W = 1.26 um "
               f"(instance xcell.x0): no cell-geometry network, {missing} not found; `make geometries` refines "
               "every cell geometry")
    with pytest.raises(SolverError, match=re.escape(message)):
        characterize.characterize_cell(INVERTER, CASES / "characterize_inverter.spice", "tt",
                                       characterize.Models(folder=tmp_path), logic=INVERTER_LOGIC,
                                       progress=lambda line: None)
    bench = characterize.bench_for(Kit(), "tt", INVERTER, CASES / "characterize_inverter.spice", INVERTER_LOGIC, "Y")
    with pytest.raises(SolverError, match=re.escape(message)):
        characterize.simulator(bench, characterize.Models(folder=tmp_path), 1.8)
    assert calls == []
    assert not list(cache_folder.rglob("*.npz"))


def format_one(path):
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["format"] = np.array(1)
    np.savez(path, **arrays)


def device_network(path):
    net = network.Network((5, 4, 1), features.GROUPS, -12.0, 3.0)
    scaling = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15], [1.26])
    network.Model(net, net.initial(1), scaling, 1, NFET, "tt", lengths=[0.15], widths=[1.26]).save(path)


def other_geometry(path):
    geometry_model(NFET, 1, 0.15, 0.65).save(path)


def garbled(path):
    path.write_bytes(b"not a model file\n")


@pytest.mark.parametrize("spoil, reason", [
    (lambda path: path.unlink(), "no cell-geometry network, {path} not found; `make geometries` refines"),
    (garbled, "model file {path} cannot be read"),
    (format_one, "model file {path} has format 1, expected 2"),
    (device_network, "model file {path} is not a cell-geometry network"),
    (other_geometry, "model file {path} holds L = 0.15 um, W = 0.65 um, not L = 0.15 um, W = 1.26 um"),
])
def test_bad_geometry_network_file_fails_with_its_message(tmp_path, spoil, reason):
    path = save_geometry(tmp_path, NFET, 1, 0.15, 1.26)
    save_geometry(tmp_path, PFET_HVT, -1, 0.15, 3.0)
    spoil(path)
    message = (f"no current model for {NFET} at L = 0.15 um, W = 1.26 um (instance xcell.x0): "
               + reason.format(path=path))
    with pytest.raises(SolverError, match=re.escape(message)):
        characterize.Models(folder=tmp_path).build(inverter_circuit())


TWO_WIDTHS = """* two widths of one device
vd1 d1 0 1.0
vd2 d2 0 1.0
vg g 0 1.0
xa d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xc d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
"""


@pytest.mark.parametrize("offsets", [(-12.0, -9.0), (-9.0, -12.0)])
def test_each_geometry_of_a_device_evaluates_its_own_network(tmp_path, monkeypatch, offsets):
    save_geometry(tmp_path, NFET, 1, 0.15, 0.42, offsets[0])
    save_geometry(tmp_path, NFET, 1, 0.15, 0.65, offsets[1])
    reads = []
    real = network.load_geometry_model
    monkeypatch.setattr(network, "load_geometry_model", lambda path, *args: reads.append(path) or real(path, *args))
    circuit = netlist.parse(TWO_WIDTHS, source="two widths")
    currents, charges = characterize.Models(folder=tmp_path).build(circuit)
    sim = solver.Transient(circuit, currents, FixedCharges(), 1.8)
    assert sorted(path.name for path in reads) == ["L0.15_W0.42.npz", "L0.15_W0.65.npz"]
    assert {device: list(widths) for device, widths in charges.widths.items()} == {NFET: [0.42, 0.65]}
    by_width = {w: model for model, w, _, _ in sim.current_models}
    assert by_width[0.42].geometry == (0.15, 0.42) and by_width[0.65].geometry == (0.15, 0.65)

    result = sim.run(1e-12, [{}], ["d1"], ["vd1", "vd2"])[0]
    assert result.ok, result.reason
    narrow = real(tmp_path / "nfet_01v8" / "L0.15_W0.42.npz").current(1.0, 1.0, 0.0, 0.0, 0.42, 0.15)[0]
    wide = real(tmp_path / "nfet_01v8" / "L0.15_W0.65.npz").current(1.0, 1.0, 0.0, 0.0, 0.65, 0.15)[0]
    assert abs(np.log(narrow[0] / 0.42) - np.log(wide[0] / 0.65)) > 2.5      # the offsets set them apart
    assert result.i["vd1"][0] == pytest.approx(-narrow[0], rel=1e-9)
    assert result.i["vd2"][0] == pytest.approx(-3 * wide[0], rel=1e-9)


# SOLVER RUNS

def test_inverter_library(tmp_path, small):
    run = characterize.characterize_cell(INVERTER, CASES / "characterize_inverter.spice", "tt", AnalyticModels(),
                                         logic=INVERTER_LOGIC, progress=lambda line: None)
    assert run.library is not None, run.status["left_out"]
    kit = Kit()
    header = kit.header("tt")
    path = characterize.write_results(run, tmp_path, "tt", header, "basefetnet lib --cells test")
    assert path == tmp_path / "tt" / f"{INVERTER}.lib"
    text = path.read_text()
    assert text.startswith("/* Generated by basefetnet: basefetnet lib --cells test */")

    cell = libparse.parse(text, str(path)).groups[0].one("cell")
    output = cell.one("pin", "Y")
    timing = output.one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        index_1, index_2, rows = libparse.table(timing.one(name))
        assert np.all(np.array(rows) > 0)
        assert len(index_1) >= 2 and len(index_2) >= 2
    # Heavier loads are slower
    _, _, rows = libparse.table(timing.one("cell_rise"))
    assert all(row[-1] > row[0] for row in rows)

    # Charge over swing: both gates' source and drain halves, the drain half twice over
    # because the output swings the other way, and the netlist's A capacitors
    a = cell.one("pin", "A")
    expected = GATE_PER_UM * (1.26 + 3.0) * 3 + 2 * 0.5e-15 + 0.3e-15
    assert float(a.attributes["rise_capacitance"]) * 1e-12 == pytest.approx(expected, rel=0.01)
    assert float(a.attributes["fall_capacitance"]) * 1e-12 == pytest.approx(expected, rel=0.01)

    # Leakage is the off device's channel current times the supply, which a gmin of 1 pS would swamp
    leakage = {group.attributes["when"]: float(group.attributes["value"]) * 1e-9
               for group in cell.find("leakage_power")}
    nfet, pfet = channels()["sky130_fd_pr__nfet_01v8"], channels()["sky130_fd_pr__pfet_01v8_hvt"]
    off_nfet = nfet.current(1.8, 0.0, 0.0, 0.0, 1.26, 0.15)[0]
    off_pfet = -pfet.current(0.0, 1.8, 1.8, 1.8, 3.0, 0.15)[0]
    assert leakage["!A"] == pytest.approx(1.8 * off_nfet, rel=1e-3)
    assert leakage["A"] == pytest.approx(1.8 * off_pfet, rel=1e-3)

    power = output.one("internal_power")
    slews, loads, rise = libparse.table(power.one("rise_power"))
    _, _, fall = libparse.table(power.one("fall_power"))
    assert np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))

    # Rise plus fall against one whole cycle in a second run: the supply's energy from a DC state
    # back to the same state, less C_load Vdd^2 and the leakage over the cycle
    slew, load = slews[-1] * 1e-9, loads[-1] * 1e-12
    energy_unit = header.capacitance_unit * header.voltage_unit ** 2
    cycle = cycle_energy(header, slew, load, leakage)
    assert (rise[-1][-1] + fall[-1][-1]) * energy_unit == pytest.approx(cycle, rel=0.01)

    status = json.loads((tmp_path / "tt" / f"{INVERTER}.status.json").read_text())
    assert status["left_out"] == []
    assert status["arcs"][0]["written"]
    assert set(status["arcs"][0]["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def cycle_energy(header, slew, load, leakage, settle=1.5e-9):
    """Energy drawn from VPWR over one whole input cycle of the analytic inverter, less the
    load's C Vdd^2 and the leakage over the cycle."""
    kit = Kit()
    vdd = header.nom_voltage
    bench = characterize.bench_for(kit, "tt", INVERTER, CASES / "characterize_inverter.spice", INVERTER_LOGIC, "Y")
    _, sim = characterize.simulator(bench, AnalyticModels(), vdd)
    group = characterize.groups_of(INVERTER_LOGIC)[0]
    edges = {edge: characterize.Edge(bench, group, {}, edge, header, vdd, {}, INVERTER_LOGIC) for edge in ("rise", "fall")}
    up, down = edges["fall"].ramp(slew), edges["rise"].ramp(slew)
    wave = [(0.0, 0.0), (up, vdd), (up + settle, vdd), (up + settle + down, 0.0)]
    stop = up + settle + down + settle
    point = {bench.source("A"): ("pwl", wave), bench.load(): load}
    result = sim.run(stop, [point], ["a", "y"], [bench.source("VPWR")],
                     initial=[characterize.start_state(sim, INVERTER_LOGIC, (0,))])[0]
    assert result.ok, result.reason
    time = np.asarray(result.time)
    assert abs(result.v["y"][-1] - vdd) < 1e-3 * vdd
    supply = measure.energy_from_charge(time, result.charge[bench.source("VPWR")], vdd, 0.0, stop)
    static = (leakage["!A"] + leakage["A"]) * stop / 2
    return supply - static - load * vdd ** 2


class FailingSimulator:
    """The real solver, with every point at one load turned into a failed point."""

    def __init__(self, sim, load, runs=None):
        self.sim = sim
        self.load = load
        self.index = sim.index
        self.runs = [] if runs is None else runs      # (ramped input, load) of every point run

    def run(self, tstop, batch, probes, supplies, initial=None, tstep_max=None, settle=None):
        results = self.sim.run(tstop, batch, probes, supplies, initial, tstep_max, settle)
        for point in batch:
            ramped = [name[1:] for name, value in point.items() if isinstance(value, tuple) and value[0] == "pwl"]
            self.runs += [(name, point.get("cload")) for name in ramped]
        for point, result in zip(batch, results):
            if point.get("cload") == self.load and point.get("va", ("dc",))[0] == "pwl":
                result.ok = False
                result.reason = "forced failure for the test"
        return results


def test_failed_point_leaves_the_arc_out(tmp_path, small, monkeypatch):
    real = characterize.simulator

    def failing(bench, models, vdd, options=None):
        circuit, sim = real(bench, models, vdd, options)
        return circuit, FailingSimulator(sim, 6e-15)

    monkeypatch.setattr(characterize, "simulator", failing)
    run = characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                         logic=nand_logic(), progress=lambda line: None)
    assert run.library is not None
    header = Kit().header("tt")
    path = characterize.write_results(run, tmp_path, "tt", header, "basefetnet lib --cells test")
    cell = libparse.parse(path.read_text(), str(path)).groups[0].one("cell")
    timing = cell.one("pin", "Y").find("timing")
    assert [group.attributes["related_pin"] for group in timing] == ["B"]
    assert float(cell.one("pin", "A").attributes["rise_capacitance"]) > 0

    status = json.loads((tmp_path / "tt" / f"{NAND}.status.json").read_text())
    assert len(status["left_out"]) == 1
    item = status["left_out"][0]
    assert item["item"] == f"{NAND}/tt/A->Y"
    assert "forced failure for the test" in item["reason"] and "load 6 fF" in item["reason"]


def test_cell_with_every_arc_failed_writes_no_library(tmp_path, small, monkeypatch):
    real = characterize.simulator

    def failing(bench, models, vdd, options=None):
        circuit, sim = real(bench, models, vdd, options)
        return circuit, FailingSimulator(sim, 1e-15)

    header = Kit().header("tt")
    stale = tmp_path / "tt" / f"{INVERTER}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("an older library\n")
    monkeypatch.setattr(characterize, "simulator", failing)
    run = characterize.characterize_cell(INVERTER, CASES / "characterize_inverter.spice", "tt", AnalyticModels(),
                                         logic=INVERTER_LOGIC, progress=lambda line: None)
    assert run.library is None
    assert characterize.write_results(run, tmp_path, "tt", header, "basefetnet lib --cells test") is None
    assert not stale.exists()
    status = json.loads((tmp_path / "tt" / f"{INVERTER}.status.json").read_text())
    assert status["library"] is None
    assert any(item["item"] == f"{INVERTER}/tt/present" for item in status["left_out"])

    # The reason names each failed edge with its count of failed points, then the capacitance
    reason = next(item["reason"] for item in status["left_out"] if item["item"] == f"{INVERTER}/tt/present")
    assert re.fullmatch(r"A->Y rise edge failed: output rise, side no side input, slew 10 ps, load 1 fF: solver "
                        r"failed: forced failure for the test; 2 of 5 points of round 1 failed; A->Y fall edge "
                        r"failed: .*; 2 of 5 points of round 1 failed; and the input capacitance of A .*", reason)


def test_failed_point_is_a_delay_error_without_its_row_and_listed_with_it(tmp_path, small, monkeypatch):
    real = characterize.simulator
    runs = []

    def failing(bench, models, vdd, options=None):
        circuit, sim = real(bench, models, vdd, options)
        return circuit, FailingSimulator(sim, 6e-15, runs)

    monkeypatch.setattr(characterize, "simulator", failing)
    header = Kit().header("tt")
    listed = tmp_path / "pending"

    # Without its row the arc has no table, and check-pending names the arc, the point and the reason
    run = characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                         logic=nand_logic(), progress=lambda line: None)
    characterize.write_results(run, tmp_path, "tt", header, "basefetnet lib --cells test")
    assert ("a", 6e-15) in runs
    listed.write_text("plan:corners:ss   not built yet\n")
    problems, _ = pending.check([NAND], "tt", tmp_path / "tt", listed)
    assert len(problems) == 1
    assert problems[0].startswith(f"delay error: {NAND}/tt/A->Y has no table")
    assert "load 6.0 fF" in problems[0] and "forced failure for the test" in problems[0]

    # With its row, lib never runs the arc's table and check-pending passes
    listed.write_text(f"lib:{NAND}/tt/A->Y   forced failure at 6 fF\n")
    runs.clear()
    whole, arcs = pending.listed_for(pending.read_rows(listed), NAND, "tt")
    run = characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                         logic=nand_logic(), progress=lambda line: None, listed=arcs)
    path = characterize.write_results(run, tmp_path, "tt", header, "basefetnet lib --cells test")
    assert whole is None and [record["arc"] for record in run.status["arcs"]] == ["B->Y negative_unate"]
    assert not any(load == 6e-15 and related == "a" for related, load in runs)
    assert run.status["left_out"] == [{"item": f"{NAND}/tt/A->Y", "listed": True,
                                       "reason": "listed in signoff/pending: forced failure at 6 fF"}]
    cell = libparse.parse(path.read_text(), str(path)).groups[0].one("cell")
    assert [group.attributes["related_pin"] for group in cell.one("pin", "Y").find("timing")] == ["B"]
    assert pending.check([NAND], "tt", tmp_path / "tt", listed)[0] == []


def test_a_listed_arc_that_the_logic_lacks_fails(small):
    with pytest.raises(CharacterizeError, match="lists C->Y, which the cell's logic does not give"):
        characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                       logic=nand_logic(), progress=lambda line: None, listed={("C", "Y"): "x"})


def test_time_step_share_of_the_budget_on_the_inverter(small):
    # Tightening the step controls (a quarter of the truncation tolerance, half of the largest
    # voltage change a step) moves delay and transition by less than the budget's 0.3%, or 0.3/5
    # of 2 ps where a value is small
    header = Kit().header("tt")
    vdd = header.nom_voltage
    bench = characterize.bench_for(Kit(), "tt", INVERTER, CASES / "characterize_inverter.spice", INVERTER_LOGIC, "Y")
    group = characterize.groups_of(INVERTER_LOGIC)[0]
    leakage = {(0,): 0.0, (1,): 0.0}
    items = [(characterize.Edge(bench, group, {}, edge, header, vdd, leakage, INVERTER_LOGIC), slew, load)
             for edge in ("rise", "fall") for slew in (0.01e-9, 0.5e-9) for load in (1e-15, 20e-15)]
    found = {}
    for name, options in (("default", None), ("tight", {"trtol": 0.25, "step_dv": 0.01})):
        _, sim = characterize.simulator(bench, AnalyticModels(), vdd, options)
        found[name] = characterize.run_batch(sim, items)
    for (edge, slew, load), coarse, fine in zip(items, found["default"], found["tight"]):
        assert coarse.ok and fine.ok
        for quantity in ("delay", "transition"):
            a, b = getattr(coarse, quantity), getattr(fine, quantity)
            assert abs(a - b) <= max(0.003 * abs(b), 0.12 * PS), (edge.output_edge, slew, load, quantity, a, b)


def test_selected_arc_that_is_listed_is_never_run(small, monkeypatch):
    runs = []
    real = characterize.simulator

    def recording(bench, models, vdd, options=None):
        circuit, sim = real(bench, models, vdd, options)
        return circuit, FailingSimulator(sim, -1.0, runs)

    monkeypatch.setattr(characterize, "simulator", recording)
    run = characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                         logic=nand_logic(), progress=lambda line: None, selected={("A", "Y")},
                                         listed={("A", "Y"): "cell_fall 6.1% at 1.5 ns"})
    assert runs == [] and run.library is None
    assert [entry["item"] for entry in run.status["left_out"]] == [f"{NAND}/tt/A->Y", f"{NAND}/tt/present"]
    assert run.status["requested"] == ["A->Y"]


def test_an_arc_limited_to_one_output_edge(tmp_path, small):
    # The length fault's build: one output edge of one arc, while every input still gets both
    # capacitances from the first grid point of the arcs that were not characterised
    run = characterize.characterize_cell(NAND, CASES / "characterize_nand2.spice", "tt", AnalyticModels(),
                                         logic=nand_logic(), progress=lambda line: None,
                                         selected={("A", "Y"): ("fall",)})
    assert run.library is not None, run.status["left_out"]
    assert run.status["selected"] == ["A->Y fall only"]
    path = characterize.write_results(run, tmp_path, "tt", Kit().header("tt"), "basefetnet lib --cells test")
    cell = libparse.parse(path.read_text(), str(path)).groups[0].one("cell")
    output = cell.one("pin", "Y")
    timing = output.one("timing")
    assert timing.attributes["related_pin"] == "A"
    assert {group.kind for group in timing.groups} == {"cell_fall", "fall_transition"}
    power = output.one("internal_power")
    assert {group.kind for group in power.groups} == {"fall_power"}
    for name in ("A", "B"):
        pin = cell.one("pin", name)
        assert float(pin.attributes["rise_capacitance"]) > 0 and float(pin.attributes["fall_capacitance"]) > 0
    assert set(run.status["arcs"][0]["tables"]) == {"cell_fall", "fall_transition"}


# POINT LIMIT
def test_point_budget_just_past_its_limit():
    budget = characterize.PointBudget(100)
    budget.spend(60, INVERTER)
    budget.spend(40, INVERTER)
    assert budget.spent == 100
    with pytest.raises(CharacterizeError, match=f"{INVERTER}: the next round needs 1 points after 100 solved, "
                                                "101 in all, past the limit of 100 points"):
        budget.spend(1, INVERTER)
    assert budget.spent == 100
    free = characterize.PointBudget()
    free.spend(10 ** 6, INVERTER)
    for bad in (0, -5, 2.5, True):
        with pytest.raises(CharacterizeError, match="positive whole number"):
            characterize.PointBudget(bad)


def test_characterisation_stops_before_the_round_that_passes_the_limit(small):
    # The inverter's first round is 2 x (4 grid points + 1 centre) = 10 points
    with pytest.raises(CharacterizeError, match="the next round needs 10 points after 0 solved"):
        characterize.characterize_cell(INVERTER, CASES / "characterize_inverter.spice", "tt", AnalyticModels(),
                                       logic=INVERTER_LOGIC, progress=lambda line: None,
                                       budget=characterize.PointBudget(9))
    run = characterize.characterize_cell(INVERTER, CASES / "characterize_inverter.spice", "tt", AnalyticModels(),
                                         logic=INVERTER_LOGIC, progress=lambda line: None,
                                         budget=characterize.PointBudget(10 ** 4))
    assert run.library is not None


def test_a_points_outcome_does_not_depend_on_its_batch(small):
    # Each point has its own SETTLE_LIMIT after its own ramp, so a slow point fails alone and
    # beside a point with a long ramp alike, whatever batch or worker it falls to
    header = Kit().header("tt")
    bench = characterize.bench_for(Kit(), "tt", INVERTER, CASES / "characterize_inverter.spice", INVERTER_LOGIC, "Y")
    group = characterize.groups_of(INVERTER_LOGIC)[0]
    edge = characterize.Edge(bench, group, {}, "fall", header, header.nom_voltage, {(0,): 0.0, (1,): 0.0},
                             INVERTER_LOGIC)
    _, sim = characterize.simulator(bench, AnalyticModels(), header.nom_voltage)
    point = (edge, 0.01e-9, 8.3e-12)
    alone = characterize.run_batch(sim, [point])[0]
    together = characterize.run_batch(sim, [point, (edge, 1.5e-9, 1e-15)])[0]
    assert not alone.ok and "has not settled" in alone.reason
    assert not together.ok and together.reason == alone.reason


def test_leakage_solution_leaves_out_the_junction_gmin(monkeypatch):
    # ngspice's default gmin across each junction would carry 1 pA per volt, more than a cell's
    # own leakage; the transients keep it and the leakage solution runs without it
    seen = []

    class Stop(Exception):
        pass

    def capture(bench, models, vdd, options=None):
        seen.append(options)
        raise Stop

    monkeypatch.setattr(characterize, "bench_for", lambda *args, **kwargs: None)
    monkeypatch.setattr(characterize, "simulator", capture)
    with pytest.raises(Stop):
        characterize.leakage_states(None, "tt", "cell", None, None, None, 1.8)
    assert seen == [{"gmin": characterize.LEAKAGE_GMIN, "junction_gmin": 0.0}]
    assert solver.OPTIONS["junction_gmin"] > 0
