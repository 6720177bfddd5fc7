import dataclasses
from pathlib import Path

import numpy as np
import pytest

from basefetnet import cli, measure, reference
from basefetnet.kit import Kit, KitError
from basefetnet.reference import Arc, CompareError, LogicError, NetlistError

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
NAND = "sky130_fd_sc_hd__nand2_1"
XNOR = "sky130_fd_sc_hd__xnor2_1"
PS = 1e-12
FF = 1e-15

pytestmark = pytest.mark.usefixtures("cache_folder")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def cell_file(kit, cell, folder):
    """One cell's subcircuit from the kit's SPICE library, written as CELL.spice."""
    netlist = reference.read_netlist(kit.spice, cell)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} taken from the kit's SPICE library\n{netlist.text}\n")
    return path


def run_cli(monkeypatch, argv):
    monkeypatch.setattr(cli, "COMMANDS", ["reference"])
    return cli.main(argv)


# NETLIST

def test_garbled_netlist_names_file_and_line():
    with pytest.raises(NetlistError, match=r"reference_garbled.spice:4: cannot read 'Q1"):
        reference.read_netlist(CASES / "reference_garbled.spice", INVERTER)


def test_missing_netlist_and_missing_subcircuit(kit, tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        reference.read_netlist(tmp_path / "none.spice", INVERTER)
    with pytest.raises(NetlistError, match=f"no subcircuit {NAND}"):
        reference.read_netlist(CASES / "reference_divider.spice", NAND)


def test_subcircuit_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(f".subckt {INVERTER} A VGND VNB VPB VPWR Y\nR0 VPWR Y 10k\n")
    with pytest.raises(NetlistError, match="has no .ends"):
        reference.read_netlist(path, INVERTER)


def test_kit_library_netlist_with_internal_node(kit):
    netlist = reference.read_netlist(kit.spice, NAND)
    assert netlist.ports == kit.cell_ports(NAND)
    assert netlist.nodes == ["a_113_47#"]


# LOGIC

def test_logic_of_the_inverter(kit):
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    assert found.inputs == ["A"] and found.outputs == ["Y"]
    assert found.function == {"Y": "(!A)"}
    assert found.truth == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert [(a.related, a.output, a.sense, a.side) for a in found.arcs] == [("A", "Y", "negative_unate", {})]
    assert found.dc[(0,)]["Y"] == pytest.approx(1.8, abs=1e-3)
    assert found.dc[(1,)]["Y"] == pytest.approx(0.0, abs=1e-3)
    assert set(found.dc[(0,)]) == {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}


def test_logic_of_nand2_with_its_inner_node(kit):
    found = reference.logic(kit.spice, NAND, kit=kit)
    assert found.function == {"Y": "(!A) | (!B)"}
    assert [(a.related, a.sense, a.side) for a in found.arcs] == [
        ("A", "negative_unate", {"B": 1}), ("B", "negative_unate", {"A": 1})]
    assert "a_113_47#" in found.dc[(1, 1)]
    assert found.dc[(1, 1)]["a_113_47#"] == pytest.approx(0.0, abs=1e-3)


def test_logic_of_xnor2_gives_both_senses(kit):
    found = reference.logic(kit.spice, XNOR, kit=kit)
    assert found.function == {"Y": "(!A&!B) | (A&B)"}
    senses = {(a.related, a.sense): a.side for a in found.arcs}
    assert senses == {("A", "negative_unate"): {"B": 0}, ("A", "positive_unate"): {"B": 1},
                      ("B", "negative_unate"): {"A": 0}, ("B", "positive_unate"): {"A": 1}}


def test_output_away_from_the_rails_names_the_vector(kit):
    with pytest.raises(LogicError, match=r"settles at 0.9 V for A=0"):
        reference.logic(CASES / "reference_divider.spice", INVERTER, kit=kit)


@pytest.mark.parametrize("volts, level", [(0.1799, 0), (0.1801, None), (1.6201, 1), (1.6199, None), (-0.3, 0)])
def test_logic_level_within_ten_percent_of_a_rail(volts, level):
    assert reference.logic_level(volts, 1.8) == level


def test_missing_model_file_names_the_file(kit, tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text('.lib tt\n.param mc_mm_switch=0\n.include "continuous/models_fet.spice"\n.endl tt\n')
    broken = Kit("sky130A", root=tmp_path)
    with pytest.raises(KitError, match=r"kit file missing: .*continuous/models_fet.spice"):
        reference.logic(kit.spice, INVERTER, kit=broken, header=kit.header("tt"),
                        cell_group=kit.cell_group("tt", INVERTER))


def test_unknown_kit_fails_on_the_command_line(monkeypatch, capsys):
    assert run_cli(monkeypatch, ["study-extraction", INVERTER, "--kit", "nokit"]) == 2
    assert "kit 'nokit' not found" in capsys.readouterr().err


@pytest.mark.parametrize("minterms, expected", [
    ([(0, 0), (0, 1), (1, 0)], "(!A) | (!B)"),
    ([(0, 1), (1, 0)], "(!A&B) | (A&!B)"),
    ([(1, 1)], "(A&B)"),
    ([], "0"),
    ([(0, 0), (0, 1), (1, 0), (1, 1)], "1"),
])
def test_sum_of_products(minterms, expected):
    assert reference.sum_of_products(["A", "B"], minterms) == expected


def test_sum_of_products_of_a_majority_gate():
    minterms = [v for v in np.ndindex(2, 2, 2) if sum(v) >= 2]
    assert reference.sum_of_products(["A", "B", "C"], minterms) == "(A&B) | (A&C) | (B&C)"


# TRANSIENTS

def test_timing_is_stable_when_the_step_is_halved(kit):
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    points = [(10 * PS, 0.5 * FF), (100 * PS, 20 * FF)]
    base = reference.timing(kit.spice, INVERTER, found.arcs[0], points, kit=kit)
    fine = reference.timing(kit.spice, INVERTER, found.arcs[0], points, kit=kit, steps=2 * reference.STEPS)
    for edge in ("rise", "fall"):
        assert base.ok[edge].all() and fine.ok[edge].all()
        for quantity in ("delay", "transition"):
            change = np.abs(getattr(fine, quantity)[edge] / getattr(base, quantity)[edge] - 1)
            assert change.max() < 0.002


def test_rise_energy_grows_by_the_load_charge(kit):
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    loads = (0.5 * FF, 50 * FF)
    result = reference.timing(kit.spice, INVERTER, found.arcs[0], [(20 * PS, c) for c in loads], kit=kit)
    assert result.ok["rise"].all() and result.ok["fall"].all()
    grown = result.energy["rise"][1] - result.energy["rise"][0]
    assert grown == pytest.approx((loads[1] - loads[0]) * 1.8 ** 2, rel=0.03)
    cycle = result.internal["rise"] + result.internal["fall"]
    supplied = sum(result.energy[edge] - result.leakage_energy[edge] for edge in ("rise", "fall"))
    assert cycle == pytest.approx(supplied - np.array(loads) * 1.8 ** 2, rel=1e-9)


def test_measure_that_never_crosses_is_a_failed_point(kit):
    header = dataclasses.replace(kit.header("tt"), output_threshold_rise=1.5)
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    result = reference.timing(kit.spice, INVERTER, found.arcs[0], [(20 * PS, 1 * FF)], kit=kit, header=header)
    assert not result.ok["rise"][0]
    assert "never rises through 2.7 V" in result.reason["rise"][0]
    assert "output rise, slew 20 ps, load 1 fF" in result.reason["rise"][0]
    assert np.isnan(result.delay["rise"][0])
    assert result.ok["fall"][0] and result.reason["fall"][0] == ""


def test_unsettled_output_after_the_last_doubling_is_a_failed_point(kit, monkeypatch):
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    monkeypatch.setattr(reference, "SETTLE_RESISTANCE", 0.0)
    monkeypatch.setattr(reference, "SETTLE_GUESS", 10 * PS)
    point = [(10 * PS, 20 * FF)]
    monkeypatch.setattr(reference, "DOUBLINGS", 1)
    short = reference.timing(kit.spice, INVERTER, found.arcs[0], point, kit=kit)
    assert not short.ok["rise"][0]
    assert "has not settled" in short.reason["rise"][0] and "after 1 doublings" in short.reason["rise"][0]
    monkeypatch.setattr(reference, "DOUBLINGS", 8)
    enough = reference.timing(kit.spice, INVERTER, found.arcs[0], point, kit=kit)
    assert enough.ok["rise"][0] and enough.ok["fall"][0]


def test_run_cut_short_is_a_failed_measure(kit):
    found = reference.logic(kit.spice, INVERTER, kit=kit)
    header = kit.header("tt")
    netlist = reference.read_netlist(kit.spice, INVERTER)
    pins = reference.cell_pins(netlist, kit.cell_group("tt", INVERTER), header, "kit")
    time = np.linspace(0, 5e-11, 6)
    waves = {"time": time, "v(a)": time / 5e-11 * 1.8, "v(y)": 1.8 - time / 5e-11 * 1.8}
    with pytest.raises(measure.MeasureError, match="ngspice stopped at 50 ps of 100 ps"):
        reference.measure_edge(waves, 1e-10, found.arcs[0], found, header, pins, "fall", 20 * PS, 1 * FF,
                               {(0,): 0.0, (1,): 0.0})


def test_leakage_of_the_inverter(kit):
    static = reference.leakage_of(reference.logic(kit.spice, INVERTER, kit=kit))
    assert set(static.power) == {(0,), (1,)}
    for vector, power in static.power.items():
        assert power > 0
        assert power == pytest.approx(sum(static.by_pin[vector].values()))


def test_arc_that_the_logic_does_not_give_fails(kit):
    wrong = Arc("A", "Y", "positive_unate", {})
    with pytest.raises(LogicError, match="is not this arc"):
        reference.timing(kit.spice, INVERTER, wrong, [(10 * PS, 1 * FF)], kit=kit)


# LIBERTY TABLES

def test_when_is_read_as_a_side_state():
    assert reference.parse_when("!A1_N&A2_N", ["A1_N", "A2_N", "B1"], "case") == {"A1_N": 0, "A2_N": 1}
    with pytest.raises(CompareError, match="cannot read when"):
        reference.parse_when("A|B", ["A", "B"], "case")


# COMMANDS

def test_study_needs_both_netlists(tmp_path, monkeypatch, capsys):
    argv = ["study-extraction", INVERTER, "--netlists", f"c={tmp_path}/{{cell}}.spice", "--out", str(tmp_path / "s.md")]
    assert run_cli(monkeypatch, argv) == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "s.md").exists()


def test_the_largest_step_change_is_picked_in_both_orders():
    small = {"cell": "a", "netlist": "c", "absolute": 0.02e-12}
    large = {"cell": "b", "netlist": "rc", "absolute": 0.05e-12}
    assert reference.largest_step([small, large]) is large
    assert reference.largest_step([large, small]) is large
    with pytest.raises(CompareError, match="no step check ran"):
        reference.largest_step([])
