import math
from pathlib import Path

import pytest

from basefetnet import netlist
from basefetnet.netlist import Capacitor, Device, NetlistError, Resistor, Source

HERE = Path(__file__).parent
CASES = HERE / "cases"
FIXTURES = HERE / "fixtures"


def deck(body):
    return "title line\n" + body


# NUMBERS
@pytest.mark.parametrize("text, expected", [
    ("1.8", 1.8), ("-2", -2.0), (".5", 0.5), ("1e-3", 1e-3), ("1e+06u", 1.0), ("150000u", 0.15),
    ("0.15921f", 0.15921e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3),
    ("7meg", 7e6), ("8g", 8e9), ("9t", 9e12), ("10ns", 10e-9), ("1.5pF", 1.5e-12), ("1.8v", 1.8),
    ("2MEG", 2e6), ("1kohm", 1e3), ("3s", 3.0),
])
def test_number_suffixes(text, expected):
    assert netlist.number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["1.0x", "abc", "1..2", "", "1e", "2pq"])
def test_number_garbled(text):
    with pytest.raises(ValueError):
        netlist.number(text)


def test_expressions():
    scope = {"vdd": 1.8, "slew": 50e-12}
    assert netlist.evaluate("vdd/2", scope) == pytest.approx(0.9)
    assert netlist.evaluate("2^3 + 2**2", scope) == pytest.approx(12.0)
    assert netlist.evaluate("20p+slew", scope) == pytest.approx(70e-12)
    assert netlist.evaluate("max(1, sqrt(4)) - -1", scope) == pytest.approx(3.0)
    assert netlist.value("{0.8*vdd}", scope) == pytest.approx(1.44)
    assert netlist.value("VDD", scope) == pytest.approx(1.8)
    for bad in ("vdd +", "missing*2", "import(1)", "1/0"):
        with pytest.raises(ValueError):
            netlist.evaluate(bad, scope)


# WAVEFORMS
def test_pwl_values_off_corners_and_past_the_end():
    wave = netlist.check_wave(("pwl", [(1e-12, 0.1), (3e-12, 0.7), (4e-12, 1.9)]))
    assert netlist.wave_value(wave, 0.0) == pytest.approx(0.1)
    assert netlist.wave_value(wave, 2.5e-12) == pytest.approx(0.55)
    assert netlist.wave_value(wave, 3.75e-12) == pytest.approx(1.6)     # last interval
    assert netlist.wave_value(wave, 9e-12) == pytest.approx(1.9)


def test_pulse_corners_repeat_with_the_period():
    wave = ("pulse", 0.2, 1.6, 1e-9, 0.1e-9, 0.2e-9, 0.5e-9, 2e-9)
    times, values = netlist.wave_points(netlist.check_wave(wave), 4e-9)
    assert times[:6] == pytest.approx([0, 1e-9, 1.1e-9, 1.6e-9, 1.8e-9, 3e-9])
    assert values[:6] == pytest.approx([0.2, 0.2, 1.6, 1.6, 0.2, 0.2])
    assert netlist.wave_value(wave, 1.7e-9) == pytest.approx(0.9)
    assert netlist.wave_value(wave, 3.05e-9) == pytest.approx(0.9)


@pytest.mark.parametrize("wave", [
    ("pwl", [(0, 0), (0, 1)]), ("pwl", [(1e-9, 0), (0.5e-9, 1)]), ("pwl", []), ("pwl", [(-1e-9, 0)]),
    ("pulse", 0, 1, 0, 0, 1e-12, 1e-9, 5e-9), ("pulse", 0, 1, 0, 1e-12, 1e-12, 1e-9, 0.5e-9),
    ("dc",), ("ramp", 1.0),
])
def test_bad_waveforms(wave):
    with pytest.raises(ValueError):
        netlist.check_wave(wave)


# DECKS
def test_testbench_deck():
    circuit = netlist.read(CASES / "clkinv_8_fall.sp")
    assert circuit.title == "clkinv_8 output fall on a rising ramp at A"
    assert circuit.params["slew"] == pytest.approx(50e-12)
    assert circuit.nodes == ["a", "vgnd", "vpwr", "y"]
    assert len(circuit.devices) == 20
    source = circuit.element("VA")
    assert isinstance(source, Source)
    assert source.wave == ("pwl", ((0.0, 0.0), (20e-12, 0.0), (pytest.approx(70e-12), 1.8)))
    assert circuit.element("cload").value == pytest.approx(20e-15)
    assert circuit.tran.step == pytest.approx(1e-12) and circuit.tran.stop == pytest.approx(400e-12)
    delay, t80, t20 = circuit.measures
    assert (delay.trig.node, delay.trig.value, delay.trig.edge, delay.trig.count) == ("a", 0.9, "rise", 1)
    assert (delay.targ.node, delay.targ.edge) == ("y", "fall")
    assert t80.targ is None and t80.trig.value == pytest.approx(1.44)


def test_kit_cell_geometry_in_kit_scale():
    text = deck(f".include {FIXTURES / 'sky130_fd_sc_hd__clkinv_8.spice'}\n"
                "x1 a 0 0 p p y sky130_fd_sc_hd__clkinv_8\n")
    circuit = netlist.parse(text)
    pfet = circuit.element("x1.x0")
    assert isinstance(pfet, Device)
    assert pfet.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert pfet.nodes == ("y", "a", "p", "p")
    assert (pfet.w, pfet.l) == (pytest.approx(1.0), pytest.approx(0.15))
    nfet = circuit.element("x1.x1")
    assert nfet.nodes == ("0", "a", "y", "0")
    assert nfet.w == pytest.approx(0.42)


def test_magic_extraction():
    circuit = netlist.parse(deck(f".include {FIXTURES / 'sky130_fd_sc_hd__clkinv_8_magic_c.spice'}\n"
                                 "xcell vnb vpb vgnd vpwr a y sky130_fd_sc_hd__clkinv_8\n"))
    assert len(circuit.devices) == 20
    assert len(circuit.of_kind(Capacitor)) == 15
    first = circuit.element("xcell.x0")
    assert (first.ad, first.pd, first.as_, first.ps, first.w, first.l) == \
        pytest.approx((0.0588, 0.7, 0.1113, 1.37, 0.42, 0.15))
    coupling = circuit.element("xcell.c8")
    assert coupling.nodes == ("a", "y") and coupling.value == pytest.approx(1.25589e-15)


def test_continuations_comments_and_ground_names():
    circuit = netlist.parse(deck(
        "* a comment\n"
        "r1 a GND\n"
        "+ 1k $ inline comment\n"
        "\n"
        "c1 a 0 1f ; another\n"
        "v1 a 0 dc 0.5\n"))
    assert circuit.element("r1").nodes == ("a", "0")
    assert circuit.element("r1").value == pytest.approx(1e3)
    assert circuit.element("c1").value == pytest.approx(1e-15)
    assert circuit.nodes == ["a"]


def test_nested_subcircuits_with_parameters():
    circuit = netlist.parse(deck(
        ".param big=2k\n"
        ".subckt leaf p q r=1k c=1f\n"
        "r1 p mid {r}\n"
        "c1 mid q {c*2}\n"
        ".ends\n"
        ".subckt pair p q\n"
        "xa p m leaf r={big}\n"
        "xb m q leaf\n"
        ".ends\n"
        "x1 in 0 pair\n"
        "v1 in 0 1\n"))
    assert circuit.element("x1.xa.r1").value == pytest.approx(2e3)
    assert circuit.element("x1.xb.r1").value == pytest.approx(1e3)
    assert circuit.element("x1.xb.c1").nodes == ("x1.xb.mid", "0")
    assert circuit.element("x1.xa.c1").value == pytest.approx(2e-15)
    assert set(circuit.nodes) == {"in", "x1.xa.mid", "x1.m", "x1.xb.mid"}


def test_fingers_and_multiplier():
    circuit = netlist.parse(deck(
        "x1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.4 as=0.6 pd=3 ps=4 nf=2 m=3\n"))
    geometry, multiplier = circuit.element("x1").finger()
    assert geometry == pytest.approx((1.0, 0.15, 0.2, 0.3, 1.5, 2.0))
    assert multiplier == 6


def test_sources():
    circuit = netlist.parse(deck(
        "v1 a 0 PULSE(0 1.8 1n 10p 20p 1n 3n)\n"
        "v2 b 0 pwl(0 0, 1n 1.8)\n"
        "v3 c 0 dc 0 pulse 0 1 0 1p 1p 1n\n"
        "v4 d 0 {1.8/2}\n"))
    pulse = circuit.element("v1").wave
    assert pulse[0] == "pulse" and pulse[1:] == pytest.approx((0, 1.8, 1e-9, 10e-12, 20e-12, 1e-9, 3e-9))
    assert circuit.element("v2").wave == ("pwl", ((0.0, 0.0), (1e-9, 1.8)))
    assert circuit.element("v3").wave[-1] == math.inf
    assert circuit.element("v4").wave == ("dc", pytest.approx(0.9))


def test_measure_forms():
    circuit = netlist.parse(deck(
        "v1 a 0 1\nr1 a y 1k\n"
        ".meas tran t1 WHEN v(y) = 0.5 cross=LAST td=1n\n"
        ".measure tran d trig v(a) val=0.2 fall=2 targ v(y) val=0.3 rise=3 td=2p\n"))
    when, delay = circuit.measures
    assert (when.trig.edge, when.trig.count, when.trig.delay) == ("cross", "last", pytest.approx(1e-9))
    assert (delay.trig.edge, delay.trig.count, delay.targ.count, delay.targ.delay) == \
        ("fall", 2, 3, pytest.approx(2e-12))


def test_end_stops_reading():
    circuit = netlist.parse(deck("r1 a 0 1k\n.end\nthis is not spice\n"))
    assert len(circuit.elements) == 1


# ERRORS
@pytest.mark.parametrize("body, line, message", [
    ("r1 a 0 1k\nq1 a b c npn\n", 3, "unsupported element"),
    ("r1 a 0 1k\n.option reltol=1e-4\n", 3, "unsupported command .option"),
    ("r1 a 0 1.0x\n", 2, "cannot read value"),
    ("r1 a 0\n", 2, "needs two nodes and a value"),
    ("r1 a 0 0\n", 2, "resistance must be positive"),
    ("c1 a 0 -1f\n", 2, "must not be negative"),
    ("v1 a 0 pwl(0 0 1n)\n", 2, "time and value pairs"),
    ("v1 a 0 pwl(0 0 1n 1 1n 0)\n", 2, "rise strictly"),
    ("v1 a 0 pulse(0 1 0 0 1p 1n)\n", 2, "tr > 0"),
    ("v1 a 0 sin(0 1 1g)\n", 2, "unsupported source word"),
    ("v1 a 0\n", 2, "no value"),
    ("x1 a b c d sky130_fd_pr__nfet_01v8 w=1\n", 2, "needs l"),
    ("x1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0\n", 2, "unknown parameter sa"),
    ("x1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", 2, "four nodes"),
    ("x1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n", 2, "unknown subcircuit"),
    ("x1 a w=1 b sub\n", 2, "parameters must follow"),
    (".subckt sub p q\nr1 p q 1k\n.ends\nx1 a sub\n", 5, "has 2 ports, instance gives 1"),
    (".subckt sub p q\nx1 p q sub\n.ends\nx1 a b sub\n", 3, "instantiates itself"),
    (".subckt sub p q\nr1 p q 1k\n", 2, "has no .ends"),
    (".ends\n", 2, ".ends without .subckt"),
    ("r1 a 0 1k\nr1 a 0 2k\n", 3, "defined twice"),
    ("r1 a 0 {vdd}\n", 2, "unknown parameter"),
    (".tran 1p\n", 2, ".tran needs"),
    (".tran 1p 1n uic\n", 2, "uic is not supported"),
    ("r1 a 0 1k\n.tran 1p 1n\n.tran 1p 2n\n", 4, "second .tran"),
    ("r1 a 0 1k\n.ic v(b)=1\n", 3, "no node b"),
    ("r1 a 0 1k\n.ic a=1\n", 3, "expected v(node)=value"),
    ("r1 a 0 1k\n.meas tran d when v(a)=0.5\n", 3, "give one of RISE, FALL and CROSS"),
    ("r1 a 0 1k\n.meas tran d trig v(a) val=0.5 rise=1\n", 3, "TRIG without TARG"),
    ("r1 a 0 1k\n.meas dc d when v(a)=0.5 rise=1\n", 3, "only tran"),
    ("r1 a 0 1k\n.meas tran d when v(a)=0.5 rise=0\n", 3, "whole number"),
    ("+ r1 a 0 1k\n", 2, "continuation with no line"),
    (".include nowhere/missing.spice\n", 2, "not found"),
])
def test_errors_name_the_line(body, line, message):
    with pytest.raises(NetlistError) as caught:
        netlist.parse(deck(body), source="bad.sp")
    text = str(caught.value)
    assert text.startswith(f"bad.sp:{line}:")
    assert message in text


def test_error_in_an_included_file_names_that_file(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n.subckt cell a b\nr1 a b 1k\nz9 a b 3\n.ends\n")
    top = tmp_path / "top.sp"
    top.write_text("top\n.include cell.spice\nx1 p 0 cell\n")
    with pytest.raises(NetlistError, match=rf"{cell}:4: unsupported element"):
        netlist.read(top)


def test_missing_deck():
    with pytest.raises(NetlistError, match="file not found"):
        netlist.read(CASES / "no_such_deck.sp")


def test_resistor_and_capacitor_types():
    circuit = netlist.parse(deck("r1 a b 2k\nc1 b 0 3f\n"))
    assert isinstance(circuit.element("R1"), Resistor)
    with pytest.raises(KeyError):
        circuit.element("r2")
