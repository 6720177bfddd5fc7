from pathlib import Path

import numpy as np
import pytest

from basefetnet import checks, cli, features, network

ROOT = Path(__file__).resolve().parent.parent
SCALING = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15, 8.0], [0.42, 1.0])
DEVICES = {1: "sky130_fd_pr__nfet_01v8", -1: "sky130_fd_pr__pfet_01v8_hvt"}
OFFSET, SCALE = -10.0, 2.0      # output offset and scale of the hand-built networks


def constant_model(bias, polarity=1, offset=OFFSET):
    """A network whose weights are all zero, so its output is offset + SCALE * bias at any input."""
    net = network.Network((5, 3, 1), features.GROUPS, offset, SCALE)
    theta = np.zeros(net.size)
    theta[-1] = bias
    return network.Model(net, theta, SCALING, polarity, DEVICES[polarity], "tt", lengths=(0.15, 0.3),
                         widths=(0.42, 1.0))


def small_model(polarity=1, seed=1):
    net = network.Network((5, 7, 6, 1), features.GROUPS, -12.0, 3.0)
    return network.Model(net, net.initial(seed), SCALING, polarity, DEVICES[polarity], "tt", lengths=(0.15, 0.3),
                         widths=(0.42, 0.65, 1.0))


def measure(*geometries):
    """Figures of closed-form currents, each geometry given as a list of callables at made-up bias pairs."""
    return checks.gummel_measure([((0.15, 0.42 + 0.1 * g), [((0.1 * k, 0.0), current)
                                                            for k, current in enumerate(currents)])
                                  for g, currents in enumerate(geometries)])


def only(current):
    return measure([current])[0]["sweeps"][0]


# CLOSED-FORM CURRENTS

def offset_current(offset):
    """Ids = Vx + offset, whose symmetry error is 2 offset / (0.5 + offset) by hand."""
    return lambda vx: (vx + offset, np.ones_like(vx))


def step_current(step):
    """Ids = Vx + step |Vx|, whose D1 is 1 +- step, so D1 jumps by 2 step / (1 + step)."""
    return lambda vx: (vx + step * np.abs(vx), 1.0 + step * np.sign(vx))


def kinked_current(kink, slope=0.0):
    """Ids = Vx + slope Vx^2 + kink Vx |Vx|, whose D2 is 2 slope +- 2 kink."""
    return lambda vx: (vx + slope * vx ** 2 + kink * vx * np.abs(vx), 1.0 + 2 * slope * vx + 2 * kink * np.abs(vx))


def odd_kinked_current(kink):
    """Ids = Vx + Vx^3 + kink Vx |Vx|, exactly odd, whose D2 jumps by 4 kink / (2.97 + 2 kink)."""
    return lambda vx: (vx + vx ** 3 + kink * vx * np.abs(vx), 1.0 + 3 * vx ** 2 + 2 * kink * np.abs(vx))


def even_current(width=0.42, c=-9.0, a=4.0):
    return lambda vx: (width * np.exp(c + a * vx ** 2), width * np.exp(c + a * vx ** 2) * 2 * a * vx)


# HAND CALCULATIONS
@pytest.mark.parametrize("polarity", [1, -1])
def test_constant_network_gives_the_hand_conductance(polarity):
    bias = 0.7
    results = checks.gummel_measure(checks.model_currents(constant_model(bias, polarity), 1.8))
    assert [entry["geometry"] for entry in results] == [(0.15, 0.42), (0.15, 1.0), (0.3, 0.42), (0.3, 1.0)]
    for entry in results:
        hand = entry["geometry"][1] * np.exp(OFFSET + SCALE * bias)
        assert len(entry["sweeps"]) == 10
        for sweep in entry["sweeps"]:
            assert sweep["d1_zero"] == pytest.approx(hand, rel=1e-12)
            assert np.allclose(sweep["ids"], sweep["vx"] * hand, rtol=1e-12, atol=0)
            assert sweep["symmetry"] <= 1e-12 and sweep["d1_jump"] <= 1e-12 and sweep["d2_jump"] <= 1e-12


def test_constant_network_through_the_command(tmp_path, capsys):
    path = constant_model(0.7).save(tmp_path / "constant.npz")
    report = tmp_path / "gummel.md"
    assert cli.main(["gummel", str(path), "--report", str(report), "--plots", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    line = next(text for text in output.splitlines() if text.startswith("D1(0) = "))
    assert float(line.split()[2]) == pytest.approx(0.42 * np.exp(OFFSET + SCALE * 0.7), rel=1e-6)
    # The fault entries look for these words, so a passing run never prints them, report included
    assert "odd symmetry" not in output and "derivative jump" not in output
    assert "odd symmetry" not in report.read_text() and "derivative jump" not in report.read_text()
    assert f"Made by `basefetnet gummel {path} --report {report} --plots {tmp_path}`" in report.read_text()
    assert (tmp_path / "gummel_nfet_01v8.png").is_file()


@pytest.mark.parametrize("polarity", [1, -1])
def test_small_network_passes_and_its_d1_is_the_slope_of_its_current(polarity):
    model = small_model(polarity)
    results = checks.gummel_measure(checks.model_currents(model, 1.8))
    assert not checks.gummel_failures(results)

    current = checks.model_current(model, 0.9, -0.9, 0.65, 0.3)
    vx = np.array([-0.3, -0.01, 0.0, 0.02, 0.4])
    step = 1e-6
    slope = (current(vx + step)[0] - current(vx - step)[0]) / (2 * step)
    assert np.allclose(current(vx)[1], slope, rtol=1e-6)
    assert np.all(current(np.array([0.1]))[0] > 0)


def test_side_weights_are_exact_for_polynomials():
    value, slope = checks.side_weights()
    nodes = np.arange(1, checks.SIDE_POINTS + 1, dtype=float)
    for power in range(checks.SIDE_POINTS):
        assert value @ nodes ** power == pytest.approx(float(power == 0), abs=1e-9)
        assert slope @ nodes ** power == pytest.approx(float(power == 1), abs=1e-9)


def test_even_current_has_symmetry_error_two():
    assert only(even_current())["symmetry"] == 2.0


def test_kinked_current_has_d2_jump_two_and_no_d1_jump():
    sweep = only(kinked_current(0.3))
    assert sweep["d2_jump"] == pytest.approx(2.0, rel=1e-9)
    assert sweep["d2_sides"] == pytest.approx((-0.6, 0.6), rel=1e-9)
    assert sweep["d1_jump"] == 0.0
    assert sweep["d1_zero"] == 1.0


def test_a_largest_derivative_of_zero():
    assert checks.relative_to(0.0, 0.0) == 0.0
    assert checks.relative_to(1e-300, 0.0) == np.inf
    sweep = only(lambda vx: (np.zeros_like(vx), np.zeros_like(vx)))
    assert (sweep["symmetry"], sweep["d1_jump"], sweep["d2_jump"]) == (0.0, 0.0, 0.0)


# BOUNDS
@pytest.mark.parametrize("factor", [1.1, 0.9])
@pytest.mark.parametrize("name, current, bound", [
    ("symmetry", lambda r: offset_current(0.5 * r / (2 - r)), checks.SYMMETRY_BOUND),
    ("d1_jump", lambda r: step_current(r / (2 - r)), checks.JUMP_BOUND),
    ("d2_jump", lambda r: kinked_current(r / (2 - r), slope=1.0), checks.JUMP_BOUND),
])
def test_figure_just_past_and_just_inside_its_bound(name, current, bound, factor):
    results = measure([current(factor * bound)])
    assert checks.figure_of(results[0], name) == pytest.approx(factor * bound, rel=1e-4)
    title, failure = next((title, failure) for key, title, _, failure in checks.GUMMEL_FIGURES if key == name)
    failures = [line for line in checks.gummel_failures(results) if line.startswith(failure.split("{}")[0])]
    if factor > 1:
        assert len(failures) == 1
        assert f"bound below {bound:g}, at L = 0.15 um, W = 0.42 um, Vgx = 0 V, Vbx = 0 V" in failures[0]
    else:
        assert not failures
    summary = next(line for line in checks.gummel_summary(results) if f" {title}:" in line)
    assert summary.startswith("MISSED" if factor > 1 else "met")


# WORST CHOICES
@pytest.mark.parametrize("first, second", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_worst_bias_pair_in_both_orders(first, second):
    entry = measure([offset_current(first), offset_current(second)])[0]
    worse = 0 if first > second else 1
    assert entry["worst"]["symmetry"] == worse and entry["worst_pair"] == worse
    failure = checks.gummel_failures([entry])[0]
    assert f"Vgx = {0.1 * worse:g} V" in failure


@pytest.mark.parametrize("first, second", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_worst_geometry_in_both_orders(first, second):
    results = measure([offset_current(first)], [offset_current(second)])
    worse = 0 if first > second else 1
    assert checks.worst_geometry(results, "symmetry") == worse and checks.worst_geometry(results) == worse
    failure = checks.gummel_failures(results)[0]
    assert f"W = {0.42 + 0.1 * worse:g} um" in failure and "(2 of 2 geometries fail)" in failure


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_weighs_each_figure_against_its_bound(order):
    currents = [offset_current(0.5 * 9e-10 / (2 - 9e-10)), odd_kinked_current(3.7e-7)][::order]
    entry = measure(currents)[0]
    symmetric = entry["sweeps"][0 if order == -1 else 1]
    assert symmetric["symmetry"] == 0.0 and 4e-7 < symmetric["d2_jump"] < 6e-7
    assert entry["worst_pair"] == (0 if order == 1 else 1)


# BAD INPUT
def test_current_that_is_not_finite_fails():
    with pytest.raises(checks.CheckError, match=r"not finite at L = 0.15 um, W = 0.42 um, Vgx = 0 V, Vbx = 0 V, "
                                                r"Vx = 0 V"):
        measure([lambda vx: (np.where(vx == 0, np.nan, vx), np.ones_like(vx))])


def test_current_of_the_wrong_shape_fails():
    with pytest.raises(checks.CheckError, match="shapes"):
        measure([lambda vx: (vx[:-1], np.ones_like(vx))])


def test_network_whose_current_overflows_fails(tmp_path, capsys):
    path = constant_model(0.0, offset=800.0).save(tmp_path / "overflow.npz")
    with np.errstate(over="ignore", invalid="ignore"):
        assert cli.main(["gummel", str(path), "--plots", str(tmp_path)]) == 2
    assert f"basefetnet gummel: error: {path}: the current is not finite" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, capsys):
    assert cli.main(["gummel", str(tmp_path / "none.npz"), "--plots", str(tmp_path)]) == 2
    assert "basefetnet gummel: error: model file" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.npz"
    path.write_bytes(np.random.default_rng(3).bytes(4000))
    assert cli.main(["gummel", str(path), "--plots", str(tmp_path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_failing_figure_exits_one(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(checks, "model_current", lambda *args: kinked_current(0.3))
    path = constant_model(0.7).save(tmp_path / "constant.npz")
    assert cli.main(["gummel", str(path), "--plots", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "derivative jump: D2 jumps by 2 of its largest value, bound below 1e-06, at L = 0.15 um" in output
    assert "odd symmetry:" not in output


# COMMITTED NETWORKS
@pytest.mark.parametrize("model, plot", [("models/nfet_01v8.npz", "gummel_nfet_01v8.png"),
                                         ("models/pfet_01v8_hvt/L0.15_W1.npz",
                                          "gummel_pfet_01v8_hvt_L0.15_W1.png")])
def test_committed_network_passes(model, plot, tmp_path, capsys):
    report = tmp_path / "gummel.md"
    assert cli.main(["gummel", str(ROOT / model), "--report", str(report), "--plots", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert sum(line.startswith("met ") for line in output.splitlines()) == 3
    assert (tmp_path / plot).stat().st_size > 0
    assert "| 0.15 |" in report.read_text()
