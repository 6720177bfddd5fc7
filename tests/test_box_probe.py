import importlib.machinery
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from basefetnet import box, ngspice

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "box_probe"
VDD = 1.8
BOUNDS = box.limits(VDD)


def load_script():
    loader = importlib.machinery.SourceFileLoader("box_probe", str(SCRIPT))
    spec = importlib.util.spec_from_loader("box_probe", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


probe = load_script()


def excursion(amount, device="X0", quantity="vbs", side="high"):
    return probe.Excursion(quantity, side, amount, amount + 0.5, device, "", float("nan"), 0.0)


def write_raw(path, names, columns, points=None):
    points = len(columns[0]) if points is None else points
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    return path


# BOX COORDINATES

def test_nfet_drain_is_the_higher_diffusion_in_both_orders():
    for vd, vs in ((1.2, 0.2), (0.2, 1.2)):
        vgs, vds, vbs = probe.coordinates(vd, 1.8, vs, 0.0, 1)
        assert (vgs, vds, vbs) == pytest.approx((1.6, 1.0, -0.2))


def test_pfet_is_negated_then_oriented_in_both_orders():
    # Gate at 0 and diffusions at 1.8 and 2.3 V: the 2.3 V node is the pfet's source in the nfet sense
    for vd, vs in ((2.3, 1.8), (1.8, 2.3)):
        vgs, vds, vbs = probe.coordinates(vd, 0.0, vs, 1.8, -1)
        assert (vgs, vds, vbs) == pytest.approx((2.3, 0.5, 0.5))


def test_past_edges_just_past_each_limit():
    top = VDD + box.MARGIN
    step = 1e-3
    _, amounts = probe.past_edges([top + step, -top - step], [top + step, 0.0], [box.MARGIN + step, -top - step],
                                  BOUNDS)
    assert amounts["vgs", "high"][0] == pytest.approx(step)
    assert amounts["vgs", "low"][1] == pytest.approx(step)
    assert amounts["vds", "high"][0] == pytest.approx(step)
    assert amounts["vbs", "high"][0] == pytest.approx(step)
    assert amounts["vbs", "low"][1] == pytest.approx(step)
    assert amounts["vds", "high"][1] == pytest.approx(-top)


def test_rail_node_names_a_node_past_the_floor_only():
    assert probe.rail_node({"a": VDD + 0.002, "b": -0.001}, VDD)[0] == "a"
    assert probe.rail_node({"a": VDD, "b": -0.003}, VDD)[0] == "b"
    assert probe.rail_node({"a": VDD + 0.0009, "b": 0.0}, VDD)[0] == ""


def test_device_excursions_find_the_kicked_node():
    time_axis = np.array([0.0, 1e-12, 2e-12])
    waves = {"time": time_axis, "v(vpwr)": np.full(3, VDD), "v(a)": np.zeros(3),
             "v(xcell.n1)": np.array([VDD, VDD + 0.6, VDD])}
    nodes = {"VPWR": "v(vpwr)", "A": "v(a)", "n1": "v(xcell.n1)"}
    device = probe.Device("X2", "n1", "A", "VPWR", "VPWR", -1)
    found = {(e.quantity, e.side): e for e in probe.device_excursions(device, waves, nodes, BOUNDS, VDD)}
    assert found["vbs", "high"].amount == pytest.approx(0.1)
    assert found["vbs", "high"].node == "n1"
    assert found["vbs", "high"].time == 1e-12
    assert found["vgs", "high"].value == pytest.approx(VDD + 0.6)


# WORST

def test_worst_picks_the_larger_in_both_orders():
    small, large = excursion(-0.2, "X1"), excursion(0.03, "X2")
    assert probe.worst([small, large]).device == "X2"
    assert probe.worst([large, small]).device == "X2"
    with pytest.raises(probe.ProbeError):
        probe.worst([])


def test_cell_worst_picks_the_larger_run_in_both_orders():
    def result(amount, pin):
        run = probe.Run("cell", pin, "rise", (), probe.SLEWS[0])
        return probe.Result(run, {key: excursion(amount, quantity=key[0], side=key[1]) for key in probe.EDGES})

    low, high = result(-0.1, "A"), result(0.04, "B")
    for order in ([low, high], [high, low]):
        found = probe.cell_worst(order)
        assert all(run.pin == "B" for run, _ in found.values())


def test_held_box_adds_the_margin_to_the_farthest_run():
    def worsts(value):
        return {key: (None, probe.Excursion(key[0], key[1], 0.0, value if key[1] == "high" else -VDD - 0.1,
                                            "X0", "", 0.0, 0.0)) for key in probe.EDGES}

    needed = probe.held_box([worsts(2.0), worsts(2.4)], BOUNDS)
    assert needed["vgs", "high"] == pytest.approx(0.6 + probe.HOLD_MARGIN)
    assert needed["vbs", "high"] == pytest.approx(2.4 + probe.HOLD_MARGIN)
    assert needed["vbs", "low"] == pytest.approx(0.1 + probe.HOLD_MARGIN)


def test_step_changes_need_matching_runs():
    with pytest.raises(probe.ProbeError):
        probe.step_changes([], [])


# NGSPICE OUTPUT

VECTORS = ["v(a)", "v(xcell.n1)"]


def test_read_waves_accepts_a_complete_file(tmp_path):
    path = write_raw(tmp_path / "probe.raw", ["time", *VECTORS], [np.array([0.0, 1e-9]), np.zeros(2), np.ones(2)])
    waves = probe.read_waves(path, VECTORS, 1e-9)
    assert waves["v(xcell.n1)"].tolist() == [1.0, 1.0]


def test_read_waves_fails_a_missing_file(tmp_path):
    with pytest.raises(probe.ProbeError, match="no waveform"):
        probe.read_waves(tmp_path / "probe.raw", VECTORS, 1e-9)


def test_read_waves_fails_a_garbled_file(tmp_path):
    path = tmp_path / "probe.raw"
    path.write_text("ngspice stopped here\n")
    with pytest.raises(probe.ProbeError, match="not a binary raw file"):
        probe.read_waves(path, VECTORS, 1e-9)


def test_read_waves_fails_a_cut_file(tmp_path):
    path = write_raw(tmp_path / "probe.raw", ["time", *VECTORS], [np.array([0.0, 1e-9]), np.zeros(2), np.ones(2)],
                     points=3)
    with pytest.raises(probe.ProbeError, match="cut short"):
        probe.read_waves(path, VECTORS, 1e-9)


def test_read_waves_fails_a_missing_vector_or_an_early_stop(tmp_path):
    path = write_raw(tmp_path / "probe.raw", ["time", "v(a)"], [np.array([0.0, 1e-9]), np.zeros(2)])
    with pytest.raises(probe.ProbeError, match="no v\\(xcell.n1\\)"):
        probe.read_waves(path, VECTORS, 1e-9)
    path = write_raw(tmp_path / "probe.raw", ["time", *VECTORS], [np.array([0.0, 0.5e-9]), np.zeros(2), np.ones(2)])
    with pytest.raises(probe.ProbeError, match="stopped at"):
        probe.read_waves(path, VECTORS, 1e-9)


def test_read_waves_fails_values_that_are_not_finite(tmp_path):
    path = write_raw(tmp_path / "probe.raw", ["time", *VECTORS],
                     [np.array([0.0, 1e-9]), np.zeros(2), np.array([1.0, np.nan])])
    with pytest.raises(probe.ProbeError, match="not finite"):
        probe.read_waves(path, VECTORS, 1e-9)


def small_cell():
    netlist = SimpleNamespace(path=Path("inv.spice"), cell="inv", ports=["A", "VGND", "VPWR", "Y"], nodes=[],
                              text=".subckt inv A VGND VPWR Y\n"
                                   "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                   "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends inv")
    pins = SimpleNamespace(supplies={"VGND": 0.0, "VPWR": VDD}, inputs=["A"], outputs=["Y"])
    return probe.Cell("inv", netlist, pins, probe.devices_of(netlist))


def setting():
    header = SimpleNamespace(nom_voltage=VDD, nom_temperature=25.0, slew_lower_rise=0.2, slew_upper_rise=0.8,
                             slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=1.0)
    return [], header, BOUNDS


def test_an_ngspice_run_without_output_fails_every_run(tmp_path, monkeypatch):
    monkeypatch.setattr(probe.ngspice, "run", lambda text, folder, name: "")
    cell = small_cell()
    runs = probe.runs_of(cell)
    with pytest.raises(probe.ProbeError, match="no waveform"):
        probe.probe_all(setting(), {"inv": cell}, runs, tmp_path, 2)


def test_an_ngspice_error_fails_the_probe(tmp_path, monkeypatch):
    def failing(text, folder, name):
        raise ngspice.NgspiceError("ngspice failed (exit 1)")

    monkeypatch.setattr(probe.ngspice, "run", failing)
    cell = small_cell()
    with pytest.raises(probe.ProbeError, match="exit 1"):
        probe.probe_all(setting(), {"inv": cell}, probe.runs_of(cell), tmp_path, 1)


def test_a_stale_waveform_is_not_read_again(tmp_path, monkeypatch):
    monkeypatch.setattr(probe.ngspice, "run", lambda text, folder, name: "")
    cell = small_cell()
    run = probe.runs_of(cell)[0]
    folder = tmp_path / "worker0"
    folder.mkdir()
    write_raw(folder / "probe.raw", ["time", "v(a)"], [np.array([0.0, 1.0]), np.zeros(2)])
    with pytest.raises(probe.ProbeError, match="no waveform"):
        probe.probe(setting(), cell, run, folder)


# RUNS

def test_runs_cover_every_side_state_edge_and_slew():
    cell = small_cell()
    cell.pins.inputs = ["A", "B", "C"]
    runs = probe.runs_of(cell)
    assert len(runs) == 3 * 4 * 2 * len(probe.SLEWS)
    assert len(set(runs)) == len(runs)


def test_deck_ramps_one_input_and_holds_the_others():
    cell = small_cell()
    run = probe.runs_of(cell)[0]
    text, vectors, stop = probe.deck(*setting()[:2], cell, run)
    assert text.startswith("* basefetnet box probe")
    assert "vdrive_a A 0 pwl(0 0.0" in text
    assert vectors == ["v(a)", "v(vgnd)", "v(vpwr)", "v(y)"]
    assert stop == pytest.approx(run.slew.value / 0.6 + run.slew.settle)
