import re
from pathlib import Path

import pytest

from basefetnet import cli, netlist, tran

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECKS = CASES / "tran"


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(tran, "RUN_ROOT", tmp_path / "runs")


def run(capsys, deck, model, *options):
    status = cli.main(["tran", str(deck), "--model", model, "--models", str(ROOT / "models"), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def values(text):
    return {name: float(number) for name, number in re.findall(r"^(\S+?)\s*=\s+(\S+)", text, re.M)}


# AGAINST NGSPICE
def test_network_against_foundry(capsys):
    deck = CASES / "clkinv8_rise.sp"
    status, out, err = run(capsys, deck, "foundry")
    assert status == 0, err
    foundry = values(out)
    status, out, err = run(capsys, deck, "nn")
    assert status == 0, err
    ours = values(out)
    for name in ("delay", "transition"):
        assert abs(ours[name] - foundry[name]) <= max(0.05 * foundry[name], 2e-12), (name, ours, foundry)


def test_layout_matches_ngspice(capsys, tmp_path):
    printed = {}
    for model in ("foundry", "nn"):
        plot = tmp_path / f"{model}.png"
        status, out, err = run(capsys, DECKS / "rc_meas.sp", model, "--plot", str(plot))
        assert status == 1
        assert plot.is_file()
        lines = [line for line in out.splitlines() if not line.startswith("wrote ")]
        printed[model] = lines, err
    (ngspice_lines, ngspice_err), (our_lines, our_err) = printed["foundry"], printed["nn"]
    assert ngspice_lines[0].startswith("delay               =  ")
    assert [re.sub(r"\d", "9", line) for line in our_lines] == [re.sub(r"\d", "9", line) for line in ngspice_lines]
    ours, theirs = values("\n".join(our_lines)), values("\n".join(ngspice_lines))
    assert set(ours) == set(theirs) == {"delay", "t80"}
    for name in ours:
        assert ours[name] == pytest.approx(theirs[name], rel=1e-3)
    assert our_err == ngspice_err
    assert " .meas tran notarg trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!\n" in our_err
    assert "Error: measure  never  when(WHEN) : out of interval\n" in our_err


def test_ngspice_output_without_the_measurement_fails():
    circuit = netlist.read(DECKS / "rc_meas.sp")
    output = "  Measurements for Transient Analysis\n\ndelay               =\n"
    with pytest.raises(tran.TranError, match=r"neither a result nor a failure for \.meas delay"):
        tran.ngspice_outcomes(output, circuit, "deck.sp")


# FAILURES
def test_failed_point_prints_every_measurement_as_failed(capsys):
    status, out, err = run(capsys, DECKS / "outside_box.sp", "nn")
    assert status == 1
    assert out == ""
    assert "Error: measure  t50  when(WHEN) : point 0: at the DC operating point xn leaves the voltage box" in err
    assert " .meas tran t50 when v(y)=0.9 rise=1 failed!" in err


@pytest.mark.parametrize("model", ["nn", "foundry"])
@pytest.mark.parametrize("deck, message", [
    ("garbled_meas.sp", r"garbled_meas\.sp:6: expected TRIG or WHEN, found trigger"),
    ("inductor.sp", r"inductor\.sp:4: unsupported element l1"),
    ("vcvs.sp", r"vcvs\.sp:5: unsupported element e1"),
    ("no_such_deck.sp", r"no_such_deck\.sp: file not found"),
])
def test_refused_deck(capsys, model, deck, message):
    status, out, err = run(capsys, DECKS / deck, model)
    assert status == 2
    assert out == ""
    assert re.search(r"^basefetnet tran: error: .*" + message, err, re.M), err


def test_start_time_is_refused_by_the_solver(capsys):
    status, _, err = run(capsys, DECKS / "tstart.sp", "nn")
    assert status == 2
    assert "tstart.sp: the solver records from time zero" in err


@pytest.mark.parametrize("step, stop, largest, expected", [
    (1e-12, 400e-12, None, 1e-12),
    (1e-12, 20e-12, None, 0.4e-12),
    (1e-12, 400e-12, 3e-12, 3e-12),
])
def test_max_step(step, stop, largest, expected):
    assert tran.max_step(netlist.Tran(step, stop, 0.0, largest)) == pytest.approx(expected)
