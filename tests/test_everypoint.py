import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from basefetnet import cli, everypoint, liberty, stamp, timingbench
from basefetnet.timingbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "every_point"
LIBRARY = CASES / "library.lib"
NETLISTS = CASES / "netlists"
LIMITS = CASES / "limits.toml"
MUX = "(!A0&!S) | (!A1&S)"


def arcs(path=LIBRARY):
    return {arc.name: arc for arc in everypoint.arcs_of(timingbench.read_libraries([path]))}


def arc(name, path=LIBRARY):
    return arcs(path)[f"every_point_{name}"]


def states(function, inputs, related, sense, edge="fall", when=None):
    found = everypoint.side_states(everypoint.parse_function(function, "test"), inputs, related, sense, edge,
                                   when and everypoint.parse_function(when, "test"))
    return [(dict(state.side), state.input_edge) for state in found]


def library_seconds(bench, kind, i, j):
    """The library's own value at a point of the bench's axes, as a stand-in for ngspice."""
    slews, loads = everypoint.bench_axes(bench)
    table = next(table for table in bench.tables if table.kind == kind)
    return everypoint.bilinear(table.index_1, table.index_2, table.values, slews[i], loads[j]) * 1e-9


def log_text(bench, value=library_seconds, points=None, lines=None):
    """ngspice's output of a bench: its echo lines among the chatter and the .meas lines that ngspice
    prints. value(bench, kind, i, j, state) gives each measurement in s; lines rewrites a point's lines."""
    slews, loads = everypoint.bench_axes(bench)
    every = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    text = ["Circuit: * run at tt, 1.8 v, 25 c", ""]
    for i, j in every if points is None else points:
        block = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 2014",
                 f"slew_index = {i}", f"load_index = {j}"]
        for k in range(1, len(bench.states) + 1):
            for kind in bench.kinds:
                seconds = value(bench, kind, i, j, k)
                text.append(f"m_{kind}_{k}           =  {seconds:e} targ=  1.3e-09 trig=  1.2e-09")
                block.append(f"{kind}_{k} = {seconds:G}")
        text += lines(i, j, block) if lines else block
    return "\n".join(text + ["Note: Simulation executed from .control section ", ""])


def by_state(bench, kind, i, j, k):
    return library_seconds(bench, kind, i, j)


def run_post(tmp_path, bench, text, capsys, library=LIBRARY, limits=LIMITS):
    """The post's figures on a deck written by the generator and a log."""
    folder = tmp_path / "decks"
    if not folder.is_dir():
        decks, _ = everypoint.render([library], folder=folder, benches=tmp_path / "benches.toml", netlists=NETLISTS)
        for path, deck in decks.items():
            everypoint.write_atomic(path, deck)
    log = tmp_path / "run.log"
    log.write_text(text)
    capsys.readouterr()
    cli_args = ["every-point", "errors", bench.name, str(library), "--log", str(log), "--deck",
                str(folder / f"{bench.name}.sp"), "--limits", str(limits), "--netlists", str(NETLISTS)]
    parser = cli.build_parser()
    args = parser.parse_args(cli_args)
    args.func(args)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# FUNCTIONS

@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1),
    ("A & B | C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A B + C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A * B'", {"A": 1, "B": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),       # ^ binds before &
    ("!(A | B)", {"A": 0, "B": 1}, 0),
    ("(A1_N&!B1) | 0", {"A1_N": 1, "B1": 0}, 1),
    ("1 & !A", {"A": 0}, 1),
])
def test_function_reads_liberty_operators_and_precedence(text, levels, value):
    assert everypoint.evaluate(everypoint.parse_function(text, "test"), levels) == value


@pytest.mark.parametrize("text, says", [
    ("(A & B", "unclosed parenthesis"),
    ("A & ", "where a pin"),
    ("A ) B", "after a whole expression"),
    ("A $ B", "cannot read"),
    ("", "empty"),
])
def test_a_garbled_function_fails(text, says):
    with pytest.raises(BenchError, match=says):
        everypoint.parse_function(text, "test")


# SIDE STATES

def test_side_states_of_a_nor3():
    assert states("!(A|B|C)", ["A", "B", "C"], "C", "negative_unate") == [({"A": 0, "B": 0}, "rise")]
    assert states("!(A|B|C)", ["A", "B", "C"], "C", "positive_unate") == []


def test_a_non_unate_mux_select_gives_each_sense_its_own_states():
    inputs = ["A0", "A1", "S"]
    assert states(MUX, inputs, "S", "negative_unate") == [({"A0": 0, "A1": 1}, "rise")]
    assert states(MUX, inputs, "S", "positive_unate") == [({"A0": 1, "A1": 0}, "fall")]
    # one non_unate group would hold both, each with its own input edge
    assert states(MUX, inputs, "S", "non_unate") == [({"A0": 0, "A1": 1}, "rise"), ({"A0": 1, "A1": 0}, "fall")]
    assert states(MUX, inputs, "S", "non_unate", edge="rise") == [({"A0": 0, "A1": 1}, "fall"),
                                                                   ({"A0": 1, "A1": 0}, "rise")]
    assert states(MUX, inputs, "A0", "negative_unate", edge="rise") == [({"A1": 0, "S": 0}, "fall"),
                                                                         ({"A1": 1, "S": 0}, "fall")]


def test_side_states_of_an_and_or_invert_count_up_and_follow_when():
    function = "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"
    inputs = ["A1_N", "A2_N", "B1", "B2"]
    assert states(function, inputs, "B1", "negative_unate") == [
        ({"A1_N": 0, "A2_N": 1, "B2": 1}, "rise"), ({"A1_N": 1, "A2_N": 0, "B2": 1}, "rise"),
        ({"A1_N": 1, "A2_N": 1, "B2": 1}, "rise")]
    assert states(function, inputs, "B1", "negative_unate", when="A1_N & !A2_N") == [
        ({"A1_N": 1, "A2_N": 0, "B2": 1}, "rise")]


def test_side_states_agree_with_the_characterisers_status_files():
    compared = 0
    for bench in arcs(ROOT / "liberty" / "tt").values():
        status = json.loads((ROOT / "liberty" / "tt" / f"{bench.cell}.status.json").read_text())
        recorded = {entry["arc"]: entry["sides"] for entry in status["arcs"]}
        key = f"{bench.related_pin}->{bench.output_pin} {bench.timing_sense}"
        assert [dict(state.side) for state in bench.states] == recorded[key], bench.name
        compared += 1
    # one bench an arc and output edge of the committed libraries, as the committed bench file lists them
    benches = (ROOT / "signoff" / "benches" / "every_point.toml").read_text().count("[[bench]]")
    assert compared == benches == 30


# ARCS AND POINTS

def test_each_timing_group_and_edge_is_one_bench():
    found = arcs()
    assert sorted(found) == ["every_point_inv_a_y_negative_fall", "every_point_inv_a_y_negative_rise",
                             "every_point_mux_a0_y_negative_rise", "every_point_mux_s_y_negative_fall",
                             "every_point_mux_s_y_positive_fall"]
    assert found["every_point_mux_s_y_negative_fall"].kinds == ["delay"]
    assert [dict(s.side) for s in found["every_point_mux_s_y_negative_fall"].states] == [{"A0": 0, "A1": 1}]
    assert len(found["every_point_mux_a0_y_negative_rise"].states) == 2


def test_axes_hold_the_grid_and_the_geometric_midpoints():
    assert everypoint.axis([0.1, 0.4, 1.6]) == [(0.1, True), (pytest.approx(0.2), False), (0.4, True),
                                               (pytest.approx(0.8), False), (1.6, True)]
    # a 13 by 13 table has 169 grid points and 456 between them
    index = [float(n) for n in range(1, 14)]
    places = [a and b for _, a in everypoint.axis(index) for _, b in everypoint.axis(index)]
    assert (places.count(True), places.count(False)) == (169, 456)


def test_a_bench_steps_the_points_of_both_its_tables():
    slews, loads = everypoint.bench_axes(arc("inv_a_y_negative_rise"))
    assert slews == pytest.approx([0.1, 0.2, 0.4, 0.8, 1.6])
    assert loads == pytest.approx([0.001, 0.002 ** 0.5 * 0.001 ** 0.5, 0.002, 0.004, (0.002 * 0.016) ** 0.5,
                                   0.008, 0.016])


# INTERPOLATION
# bilinear itself is tested in tests/test_characterize.py; these hold the points and units fed to it.

@pytest.mark.parametrize("i, j, ps", [
    (1, 1, 140 / 9),          # the geometric midpoints of the first intervals, dx = dy = 1/3
    (3, 3, 426 / 9),          # of the last intervals, dx = dy = 1/3
    (3, 0, 24.0),             # between slews on a grid load
    (4, 4, 90.0),             # the last grid corner
])
def test_library_value_off_the_grid_in_both_axes_and_in_the_last_interval(i, j, ps):
    bench = arc("inv_a_y_negative_fall")
    table = bench.tables[0]
    slews, loads = everypoint.bench_axes(bench)
    assert everypoint.library_ps(bench, table, slews[i], loads[j]) == pytest.approx(ps)


# THE DECK

def test_deck_holds_a_ramp_an_instance_a_state_and_the_measures(tmp_path):
    decks, benches = everypoint.render([LIBRARY], folder=tmp_path, benches=tmp_path / "b.toml", netlists=NETLISTS)
    lines = decks[tmp_path / "every_point_mux_a0_y_negative_rise.sp"].splitlines()
    assert lines[0] == "Every point of case__mux A0 to Y rise (negative_unate) in ngspice"
    assert lines[1].startswith(f"* Generated by {everypoint.COMMAND} ")
    # A0 falls from 90% to 10% (the fall thresholds) in the slew
    assert "vin_fall in_fall 0 pwl(0 {vdd} 1e-10 {vdd} {1e-10+slew*1.25} 0)" in lines
    assert "x1 in_fall 0 0 0 0 vdd vdd out_1 case__mux" in lines
    assert "x2 in_fall vdd 0 0 0 vdd vdd out_2 case__mux" in lines
    assert "c2 out_2 0 {load}" in lines
    assert "compose slews values 1e-10 2e-10 4e-10 8e-10 1.6e-09" in lines
    assert "compose loads values 1e-15 2e-15 4e-15 8e-15 1.6e-14" in lines
    assert "foreach i 0 1 2 3 4" in lines and "  foreach j 0 1 2 3 4" in lines
    assert "    meas tran m_delay_2 trig v(in_fall) val=$&level_fall fall=1 targ v(out_2) val=$&level_out rise=1" in lines
    assert ("    meas tran m_transition_1 trig v(out_1) val=$&lower rise=1 targ v(out_1) val=$&upper rise=1"
            in lines)
    assert "    let lower = 0.2 * v(vdd)[0]" in lines
    assert '    echo "transition_2 = $&m_transition_2"' in lines
    assert "    tran $&step $&stop 0 $&step" in lines
    assert f"    let step = stop / {everypoint.STEPS}" in lines
    assert lines[-1] == ".end"
    # settle at the least load: twice the largest delay plus transition over the slews, and 100 ps
    settles = next(line for line in lines if line.startswith("compose settles")).split()[3:]
    assert float(settles[0]) == pytest.approx(2 * (0.307 + 0.407) * 1e-9 + 100e-12)
    assert f'minutes = {everypoint.LEAST_MINUTES}' in benches


def test_a_delay_only_bench_measures_no_transition(tmp_path):
    decks, _ = everypoint.render([LIBRARY], folder=tmp_path, benches=tmp_path / "b.toml", netlists=NETLISTS)
    text = decks[tmp_path / "every_point_mux_s_y_positive_fall.sp"]
    assert "m_delay_1" in text and "transition" not in text
    assert "x1 vdd 0 in_fall 0 0 vdd vdd out_1 case__mux" in text


def test_the_generator_removes_decks_of_arcs_that_are_gone(tmp_path):
    (tmp_path / "every_point_old.sp").write_text("old\n")
    argv = ["every-point", "decks", str(LIBRARY), "--folder", str(tmp_path), "--benches", str(tmp_path / "b.toml"),
            "--netlists", str(NETLISTS)]
    assert cli.main(argv) == 0
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == sorted(f"{name}.sp" for name in arcs())


def test_the_committed_decks_and_bench_file_are_what_the_generator_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    decks, benches = everypoint.render([Path("liberty/tt")])
    command = f"{everypoint.COMMAND} liberty/tt"
    assert sorted(Path(everypoint.FOLDER).glob("*.sp")) == sorted(decks), f"run {command}"
    for path, text in decks.items():
        assert path.read_text() == text, f"{path} is stale; run {command}"
    assert Path(everypoint.BENCHES).read_text() == benches, f"{everypoint.BENCHES} is stale; run {command}"
    assert len(decks) == 30


def test_the_configuration_includes_the_bench_file():
    text = (ROOT / "signoff" / "basefetnet.toml").read_text()
    assert f'include = ["signoff/basefetnet.limits.toml", "{everypoint.BENCHES}"]' in text


def test_a_stale_or_missing_deck_fails_the_post(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")
    run_post(tmp_path, bench, log_text(bench, by_state), capsys)
    deck = tmp_path / "decks" / f"{bench.name}.sp"
    deck.write_text(deck.read_text().replace("stop / 2000", "stop / 1000"))
    with pytest.raises(BenchError, match="is not the deck that"):
        run_post(tmp_path, bench, log_text(bench, by_state), capsys)
    deck.unlink()
    with pytest.raises(BenchError, match="no deck"):
        run_post(tmp_path, bench, log_text(bench, by_state), capsys)


# THE POST

def test_a_log_that_matches_the_library_gives_shares_of_zero(tmp_path, capsys):
    bench = arc("inv_a_y_negative_rise")
    figures = run_post(tmp_path, bench, log_text(bench, by_state), capsys)
    assert figures["delay_grid_points"] == 9 and figures["delay_between_points"] == 16
    assert figures["transition_grid_points"] == 9 and figures["transition_between_points"] == 16
    assert figures["delay_grid_worst"] == pytest.approx(0, abs=1e-6)
    assert figures["transition_between_past"] == 0
    assert len(figures) == 32


@pytest.mark.parametrize("first, second, state", [(330e-12, 320e-12, 1), (320e-12, 330e-12, 2)])
def test_the_slowest_side_state_is_taken_in_either_order(tmp_path, capsys, first, second, state):
    # the library holds 301 ps at the first grid corner, and the slower state is 29 ps past it
    bench = arc("mux_a0_y_negative_rise")

    def value(bench, kind, i, j, k):
        if (i, j) == (0, 0) and kind == "delay":
            return {1: first, 2: second}[k]
        return library_seconds(bench, kind, i, j)

    figures = run_post(tmp_path, bench, log_text(bench, value), capsys)
    assert figures["delay_grid_worst_state"] == state
    assert figures["delay_grid_worst_ngspice_ps"] == pytest.approx(330)
    assert figures["delay_grid_worst"] == pytest.approx(29 / 16.5)
    assert figures["delay_grid_past"] == 1
    assert everypoint.slowest([first, second]) == (max(first, second), state)


@pytest.mark.parametrize("i, j, ps, past", [
    (0, 0, 10 + 2.01, True), (0, 0, 10 + 1.99, False), (0, 0, 10 - 2.01, True), (0, 0, 10 - 1.99, False),
    (3, 3, 426 / 9 / 0.95 + 0.01, True), (3, 3, 426 / 9 / 0.95 - 0.01, False),
    (3, 3, 426 / 9 / 1.05 - 0.01, True), (3, 3, 426 / 9 / 1.05 + 0.01, False),
])
def test_a_point_just_past_and_just_inside_each_bound(tmp_path, capsys, i, j, ps, past):
    # at 10 ps, 2 ps is the larger bound; at 47 ps between grid points, 5% of ngspice
    bench = arc("inv_a_y_negative_fall")

    def value(bench, kind, i_, j_, k):
        return ps * 1e-12 if (kind, i_, j_) == ("delay", i, j) else library_seconds(bench, kind, i_, j_)

    figures = run_post(tmp_path, bench, log_text(bench, value), capsys)
    place = "grid" if (i, j) == (0, 0) else "between"
    other = "between" if place == "grid" else "grid"
    assert figures[f"delay_{place}_past"] == past
    assert 0.98 < figures[f"delay_{place}_worst"] < 1.02
    assert figures[f"delay_{other}_past"] == 0
    assert figures[f"delay_{place}_worst_slew_ns"] == pytest.approx(everypoint.bench_axes(bench)[0][i])


def test_the_worst_point_is_named_in_ns_and_ff(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")

    def value(bench, kind, i, j, k):
        return 80e-12 if (kind, i, j) == ("transition", 2, 3) else library_seconds(bench, kind, i, j)

    figures = run_post(tmp_path, bench, log_text(bench, value), capsys)
    assert figures["transition_between_worst_slew_ns"] == pytest.approx(0.4)
    assert figures["transition_between_worst_load_ff"] == pytest.approx(8.0)
    assert figures["transition_between_worst_library_ps"] == pytest.approx((2 * 36 + 86) / 3)
    assert figures["transition_between_worst_ngspice_ps"] == pytest.approx(80)


def drop_delay(i, j, block):
    return [line for line in block if not line.startswith("delay_1")] if (i, j) == (2, 3) else block


def garble(i, j, block):
    return [line.replace("delay_1 = ", "delay_1 = 1.2e-11x") if line.startswith("delay_1") else line
            for line in block] if (i, j) == (2, 3) else block


def failed_measure(i, j, block):
    if (i, j) != (2, 3):
        return block
    return ["Error: measure  m_delay_1  trig(TARG) : out of interval",
            " meas tran m_delay_1 trig v(in_rise) val=9.000000e-01 rise=1 targ v(out_1) val=9.000000e-01 fall=1 failed!",
            "Error: &m_delay_1: no such variable."] + [
        "delay_1 = " if line.startswith("delay_1") else line for line in block]


def empty_value(i, j, block):
    return ["delay_1 = " if line.startswith("delay_1") else line for line in block] if (i, j) == (2, 3) else block


def not_finite(i, j, block):
    return ["delay_1 = nan" if line.startswith("delay_1") else line for line in block] if (i, j) == (2, 3) else block


def wrong_load(i, j, block):
    return ["load_index = 4" if line.startswith("load_index") else line for line in block] if (i, j) == (2, 3) else block


def twice(i, j, block):
    return block + block[-1:] if (i, j) == (2, 3) else block


@pytest.mark.parametrize("lines, says", [
    (drop_delay, "the lines after slew_index are load_index, transition_1, not load_index, delay_1, transition_1"),
    (garble, "delay_1 is '1.2e-11x.*', not a number"),
    (failed_measure, r"ngspice could not measure it \(line \d+: Error: measure  m_delay_1"),
    (empty_value, "delay_1 is empty"),
    (not_finite, "delay_1 is nan, not finite"),
    (wrong_load, "load_index is 4, where the deck steps 3"),
    (twice, "the lines after slew_index are load_index, delay_1, transition_1, transition_1"),
])
def test_a_missing_garbled_or_failed_line_fails_naming_the_point(tmp_path, capsys, lines, says):
    bench = arc("inv_a_y_negative_fall")
    with pytest.raises(BenchError, match=f"bench {bench.name}: point 2, 3 \\(slew 0.4 ns, load 8 fF\\).*{says}"):
        run_post(tmp_path, bench, log_text(bench, by_state, lines=lines), capsys)


def test_a_log_that_stops_early_fails_naming_the_first_missing_point(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")
    points = [(i, j) for i in range(5) for j in range(5)][:12]
    with pytest.raises(BenchError, match=r"point 2, 2 \(slew 0.4 ns, load 4 fF\): .* holds 12 of the 25 points"):
        run_post(tmp_path, bench, log_text(bench, by_state, points=points), capsys)
    with pytest.raises(BenchError, match="holds 0 of the 25 points"):
        run_post(tmp_path, bench, "", capsys)


def test_a_failure_after_the_last_echo_is_named(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")
    points = [(i, j) for i in range(5) for j in range(5)][:24]
    text = log_text(bench, by_state, points=points) + "\nTimestep too small; time = 1e-09, timestep = 1e-21\n"
    with pytest.raises(BenchError, match=r"point 4, 4 .* holds 24 of the 25 points.*after line \d+: Timestep too small"):
        run_post(tmp_path, bench, text, capsys)


def test_points_past_the_last_and_lines_before_the_first_fail(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")
    points = [(i, j) for i in range(5) for j in range(5)]
    with pytest.raises(BenchError, match="starts a point after the last of the 25"):
        run_post(tmp_path, bench, log_text(bench, by_state, points=points + [(4, 4)]), capsys)
    with pytest.raises(BenchError, match="gives delay_1 before any slew_index"):
        run_post(tmp_path, bench, "delay_1 = 1e-11\n" + log_text(bench, by_state), capsys)


def test_the_post_reads_the_signoff_run_folder_and_exits_non_zero_on_failure(tmp_path, capsys, monkeypatch):
    bench = arc("inv_a_y_negative_fall")
    run_post(tmp_path, bench, log_text(bench, by_state), capsys)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log_text(bench, by_state, lines=failed_measure))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    argv = ["every-point", "errors", bench.name, str(LIBRARY), "--deck", str(tmp_path / "decks" / f"{bench.name}.sp"),
            "--limits", str(LIMITS), "--netlists", str(NETLISTS)]
    assert cli.main(argv) != 0
    error = capsys.readouterr().err.splitlines()[-1]
    assert error.startswith(f"basefetnet every-point: error: bench {bench.name}: point 2, 3 ")
    (folder / "run.log").unlink()
    assert cli.main(argv) != 0
    assert "run.log: no ngspice log" in capsys.readouterr().err


def test_an_unknown_bench_fails():
    with pytest.raises(BenchError, match="bench every_point_nand_a_y_negative_fall: the library has no such arc"):
        everypoint.arc_named(timingbench.read_libraries([LIBRARY]), "every_point_nand_a_y_negative_fall")


@pytest.mark.parametrize("old, new, says", [
    ('function : "(!A)"', 'function : "(!A"', "unclosed parenthesis"),
    ('function : "(!A)"', 'function : "(!B)"', "function names B, which is no input"),
    ('      function : "(!A)" ;\n', "", "case__inv Y has no function"),
    ('related_pin : "S" ;\n        timing_sense : positive_unate', 'related_pin : "S A0" ;\n        timing_sense : positive_unate',
     "not one pin"),
    ('when : "!A0&A1"', 'when : "!A0&S"', "when names S, which is no side input"),
    ('positive_unate ;\n        timing_type : combinational', 'positive_unate ;\n        timing_type : rising_edge',
     "timing_type rising_edge"),
    ('timing_sense : positive_unate', 'timing_sense : unate', "timing_sense 'unate'"),
    ('"(!A0&!S) | (!A1&S)"', '"(!A0&!S) | (!A1&!S)"', "no state of the other inputs gives a positive_unate"),
    ('index_1 ("0.1, 0.4, 1.6")', 'index_1 ("0, 0.4, 1.6")', "index_1 starts at 0, not above zero"),
])
def test_a_library_the_generator_cannot_follow_fails(tmp_path, old, new, says):
    text = LIBRARY.read_text()
    assert old in text
    (tmp_path / "library.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=says):
        arcs(tmp_path / "library.lib")


# THE REPORT

def test_figures_of_a_post_log_are_read_and_a_garbled_or_short_one_fails(tmp_path, capsys):
    bench = arc("inv_a_y_negative_fall")
    run_post(tmp_path, bench, log_text(bench, by_state), capsys)
    names = everypoint.expected_figures(bench)
    good = "\n".join(f"{name} = 1" for name in names) + "\n"
    (tmp_path / "post.log").write_text(good)
    assert everypoint.read_figures(tmp_path / "post.log", names, bench.name)["delay_grid_worst"] == 1
    (tmp_path / "post.log").write_text(good.replace("delay_grid_worst = 1\n", ""))
    with pytest.raises(BenchError, match="lacks delay_grid_worst"):
        everypoint.read_figures(tmp_path / "post.log", names, bench.name)
    (tmp_path / "post.log").write_text(good + "basefetnet every-point: error: something\n")
    with pytest.raises(BenchError, match="which is none of its figures"):
        everypoint.read_figures(tmp_path / "post.log", names, bench.name)
    (tmp_path / "post.log").write_text(good.replace("delay_grid_worst = 1", "delay_grid_worst = one"))
    with pytest.raises(BenchError, match="gives delay_grid_worst as 'one'"):
        everypoint.read_figures(tmp_path / "post.log", names, bench.name)


def test_a_bench_without_its_post_log_is_reported_as_failed_with_what_signoff_said(tmp_path):
    bench = arc("inv_a_y_negative_fall")
    said = everypoint.signoff_lines(f"{bench.name} tt: the measure m_delay_1 found nothing, and other figures "
                                    "rest on it; see x/run.log\nNot a sign-off.\n")
    found = everypoint.outcome(bench, tmp_path, said)
    assert found.figures is None and found.failure.startswith("the measure m_delay_1 found nothing")
    assert "said nothing" in everypoint.outcome(bench, tmp_path, {}).failure


def test_the_report_names_its_run_and_what_was_not_run(tmp_path):
    found = arcs()
    done = everypoint.Outcome(found["every_point_inv_a_y_negative_fall"], figures=None, failure="ngspice: Error x")
    names = everypoint.expected_figures(found["every_point_mux_s_y_positive_fall"])
    measured = everypoint.Outcome(found["every_point_mux_s_y_positive_fall"], figures=dict.fromkeys(names, 1.0),
                                  seconds=25.0)
    run = {"command": "report command", "signoff": "signoff sim x", "status": 1, "date": "2026-01-01",
           "library": "lib", "sha256": "0" * 64, "wall": 10.0, "cpu": 20.0, "percent": 5, "ps": 2}
    text = everypoint.report_text([done, measured], [found["every_point_mux_a0_y_negative_rise"]], run)
    assert "Generated by `report command`" in text and "`signoff sim x`, which exited with 1" in text
    assert "(the larger of 2 ps and 5% of ngspice)" in text
    assert "| every_point_inv_a_y_negative_fall | ngspice: Error x |" in text
    assert "| every_point_mux_s_y_positive_fall | 1 | 1 (1 of 1) | 1 (1 of 1) | no table | no table | 25 |" in text
    assert "| every_point_mux_a0_y_negative_rise | 2 | 50 |" in text
    # 25 s over 25 instances and points, and 25 + 25 + 50 of them in all
    assert "would take about 0.028 hours" in text


def report(argv):
    args = cli.build_parser().parse_args(["every-point", "report", *argv])
    return args.func(args)


def test_the_report_fails_without_a_library_a_matching_bench_file_or_signoff(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = ["--out", str(tmp_path / "out")]
    with pytest.raises(BenchError, match="no library to judge"):
        report(["--judged", str(tmp_path / "none.lib"), *out])
    with pytest.raises(BenchError, match="names every_point_a2bb2oi_1_a1_n_y_positive_fall, .* which .* does not hold"):
        report(["--judged", str(LIBRARY), *out])
    _, benches = everypoint.render([LIBRARY], folder=tmp_path, benches=tmp_path / "b.toml", netlists=NETLISTS)
    (tmp_path / "b.toml").write_text(benches)
    with pytest.raises(BenchError, match="has no bench every_point_nand"):
        report(["every_point_nand", "--judged", str(LIBRARY), "--benches-file", str(tmp_path / "b.toml"), *out])
    with pytest.raises(BenchError, match="no per-cell libraries beside"):
        report(["--judged", str(LIBRARY), "--benches-file", str(tmp_path / "b.toml"), *out])
    with pytest.raises(BenchError, match="the record takes that name beside the report"):
        report(["--judged", str(LIBRARY), "--report", str(tmp_path / "every_point.json"), *out])
    judged = project(tmp_path / "project")
    monkeypatch.setattr(everypoint.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="no signoff on the PATH"):
        report(["--judged", str(judged), "--benches-file", str(tmp_path / "b.toml"), *out])


def test_the_library_stamp_does_not_follow_these_modules():
    names = [path.name for path in stamp.sources()]
    assert "everypoint.py" not in names and "timingbench.py" not in names


# THE RECORD

CASE_CELLS = ["case__inv", "case__mux"]
JUDGED = Path("build/lib/case_tt.lib")


def split_library(folder):
    """The case library as one per-cell library a cell, each with the whole header."""
    text = LIBRARY.read_text()
    cells = [(start, end) for kind, _, start, end in liberty.group_spans(text, LIBRARY) if kind == "cell"]
    folder.mkdir(parents=True, exist_ok=True)
    for (start, end), name in zip(cells, CASE_CELLS):
        (folder / f"{name}.lib").write_text(text[:cells[0][0]] + text[start:end] + "\n}\n")


def project(root):
    """A project of the two case cells laid out as the real one: the committed and the built
    per-cell libraries, the merged library, the cell list, the bench file and a pending list.
    Returns the merged library."""
    split_library(root / "liberty" / "tt")
    split_library(root / "build" / "lib" / "tt")
    judged = root / JUDGED
    liberty.merge(sorted((root / "build" / "lib" / "tt").glob("*.lib")), judged, "basefetnet merge --corner tt")
    shutil.copyfile(CASES / "cells.txt", root / "cells.txt")
    (root / "signoff").mkdir()
    shutil.copyfile(CASES / "pending", root / "signoff" / "pending")
    _, benches = everypoint.render([judged], folder=root / "decks", benches=root / everypoint.BENCHES,
                                   netlists=NETLISTS)
    (root / everypoint.BENCHES).parent.mkdir(parents=True)
    (root / everypoint.BENCHES).write_text(benches)
    return judged


def passing_figures(bench, shares=None):
    """Figures of a bench's post with a worst share of 0.5 and no point past the allowance in every
    class, but for the (worst, past) that `shares` gives a class."""
    figures = dict.fromkeys(everypoint.expected_figures(bench), 1.0)
    for kind in bench.kinds:
        for place in everypoint.CLASSES:
            worst, past = (shares or {}).get(f"{kind}_{place}", (0.5, 0))
            figures |= {f"{kind}_{place}_points": 25.0, f"{kind}_{place}_worst": worst,
                        f"{kind}_{place}_past": float(past)}
    return figures


def write_record(root, judged, cells, shares=None, failed=(), left=()):
    """The record of a run of every bench of the bench file on the libraries of `cells`; `shares`
    gives {bench: {class: (worst, past)}}, and `failed` and `left` name benches that failed or were
    not run."""
    names = everypoint.bench_names(root / everypoint.BENCHES)
    found = {bench.name: bench for bench in everypoint.arcs_of(timingbench.read_libraries([judged]))}
    outcomes = [everypoint.Outcome(found[name], failure="ngspice: Error x") if name in failed else
                everypoint.Outcome(found[name], passing_figures(found[name], (shares or {}).get(name)))
                for name in names if name not in left]
    run = {"command": everypoint.REPORT, "signoff": "signoff sim", "status": 0, "date": "2026-01-01",
           "library": str(judged), "sha256": everypoint.sha256(judged), "corner": "tt", "benches": names,
           "percent": 5, "ps": 2}
    text = everypoint.record_text(outcomes, [found[name] for name in left], run, cells)
    everypoint.write_atomic(root / everypoint.RECORD, text)
    return json.loads(text)


def case_record(root, **options):
    judged = project(root)
    return write_record(root, judged, everypoint.merged_from(judged, judged.parent / "tt"), **options)


def check(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    capsys.readouterr()
    status = cli.main(["every-point", "check"])
    found = capsys.readouterr()
    return status, found.out + found.err


def edit_record(root, change):
    path = root / everypoint.RECORD
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def test_the_merged_cells_are_hashed_from_the_folder_beside_the_merged_library(tmp_path):
    judged = project(tmp_path)
    cells = everypoint.merged_from(judged, judged.parent / "tt")
    assert list(cells) == CASE_CELLS
    assert cells["case__inv"] == everypoint.sha256(judged.parent / "tt" / "case__inv.lib")


def test_a_folder_that_does_not_hold_exactly_the_merged_cells_fails(tmp_path):
    judged = project(tmp_path)
    folder = judged.parent / "tt"
    shutil.copyfile(folder / "case__inv.lib", tmp_path / "inv.lib")
    (folder / "case__inv.lib").unlink()
    with pytest.raises(BenchError, match="does not hold exactly the cells of .*; no file for case__inv"):
        everypoint.merged_from(judged, folder)
    shutil.copyfile(tmp_path / "inv.lib", folder / "case__inv.lib")
    (folder / "case__nand.lib").write_text((folder / "case__inv.lib").read_text().replace("case__inv", "case__nand"))
    with pytest.raises(BenchError, match="case__nand not merged"):
        everypoint.merged_from(judged, folder)
    (folder / "case__nand.lib").unlink()
    shutil.copyfile(folder / "case__inv.lib", folder / "case__buf.lib")
    with pytest.raises(BenchError, match="case__buf.lib: holds case__inv, not the one cell case__buf"):
        everypoint.merged_from(judged, folder)
    (folder / "case__buf.lib").unlink()
    with pytest.raises(BenchError, match="no per-cell libraries beside"):
        everypoint.merged_from(judged, tmp_path / "none")


def test_a_per_cell_library_changed_after_the_merge_fails(tmp_path):
    judged = project(tmp_path)
    library = judged.parent / "tt" / "case__inv.lib"
    library.write_text(library.read_text().replace('"0.010, 0.020, 0.050"', '"0.011, 0.020, 0.050"'))
    with pytest.raises(BenchError, match="do not merge into"):
        everypoint.merged_from(judged, judged.parent / "tt")


def test_the_record_holds_the_run_the_hashes_and_each_bench(tmp_path):
    record = case_record(tmp_path, shares={"every_point_inv_a_y_negative_fall": {"delay_between": (1.3, 4)}},
                         failed=["every_point_mux_s_y_negative_fall"], left=["every_point_inv_a_y_negative_rise"])
    assert next(iter(record)) == "generated" and everypoint.REPORT in record["generated"]
    assert record["library"]["sha256"] == everypoint.sha256(tmp_path / JUDGED)
    assert record["cells"]["case__mux"] == everypoint.sha256(tmp_path / "liberty" / "tt" / "case__mux.lib")
    benches = record["benches"]
    assert list(benches) == everypoint.bench_names(tmp_path / everypoint.BENCHES)
    assert benches["every_point_inv_a_y_negative_fall"]["classes"]["delay_between"] == {
        "points": 25, "past": 4, "worst": 1.3}
    assert benches["every_point_inv_a_y_negative_rise"] == {
        "cell": "case__inv", "related": "A", "output": "Y", "sense": "negative_unate", "edge": "rise",
        "outcome": "not run"}
    assert benches["every_point_mux_s_y_negative_fall"] == {
        "cell": "case__mux", "related": "S", "output": "Y", "sense": "negative_unate", "edge": "fall",
        "outcome": "failed", "failure": "ngspice: Error x"}
    assert sorted(benches["every_point_mux_a0_y_negative_rise"]["classes"]) == [
        "delay_between", "delay_grid", "transition_between", "transition_grid"]
    # a delay-only bench holds only the delay classes
    assert sorted(benches["every_point_mux_s_y_positive_fall"]["classes"]) == ["delay_between", "delay_grid"]


# THE CHECK

def test_a_fresh_record_passes_with_one_line_a_bench(tmp_path, capsys, monkeypatch):
    case_record(tmp_path)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 0, out
    names = everypoint.bench_names(tmp_path / everypoint.BENCHES)
    assert [line.split()[1] for line in out.splitlines()[:-1]] == [f"{name}:" for name in names]
    assert all(line.startswith("pass ") for line in out.splitlines()[:-1])
    assert out.splitlines()[-1] == (f"{everypoint.RECORD}: 0 problems over 2 cells and the benches of "
                                    f"{everypoint.BENCHES}")


def test_a_library_changed_by_one_byte_makes_the_record_stale(tmp_path, capsys, monkeypatch):
    case_record(tmp_path)
    library = tmp_path / "liberty" / "tt" / "case__mux.lib"
    text = library.read_text()
    assert text.count("nom_voltage : 1.8") == 1
    library.write_text(text.replace("nom_voltage : 1.8", "nom_voltage : 1.9"))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert (f"FAIL {everypoint.RECORD}: every-point report is stale, liberty/tt/case__mux.lib has sha256 "
            in out)
    library.unlink()
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and "no library liberty/tt/case__mux.lib to compare with the record" in out


def test_a_record_missing_a_cell_or_holding_another_fails(tmp_path, capsys, monkeypatch):
    case_record(tmp_path)
    edit_record(tmp_path, lambda record: record["cells"].update(case__nand=record["cells"]["case__inv"]))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and "the record holds cell case__nand, which the cell list does not" in out

    def drop_inv(record):
        del record["cells"]["case__inv"]
        record["benches"] = {name: bench for name, bench in record["benches"].items() if bench["cell"] != "case__inv"}
    edit_record(tmp_path, drop_inv)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and "cell case__inv has no library hash in the record" in out


def test_a_record_of_another_corner_fails(tmp_path, capsys, monkeypatch):
    case_record(tmp_path)
    edit_record(tmp_path, lambda record: record.update(corner="ss"))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and "the record is of corner ss, not tt" in out


def test_a_bench_missing_from_the_record_or_not_in_the_bench_file_fails(tmp_path, capsys, monkeypatch):
    case_record(tmp_path)
    edit_record(tmp_path, lambda record: record["benches"].pop("every_point_inv_a_y_negative_rise"))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and "FAIL every_point_inv_a_y_negative_rise: not in the record" in out
    edit_record(tmp_path, lambda record: record["benches"].update(
        every_point_inv_a_y_negative_rise=record["benches"]["every_point_inv_a_y_negative_fall"],
        every_point_inv_b_y_negative_fall=record["benches"]["every_point_inv_a_y_negative_fall"]))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert f"FAIL every_point_inv_b_y_negative_fall: in the record but not in {everypoint.BENCHES}" in out


@pytest.mark.parametrize("field", list(everypoint.FIELDS))
def test_a_record_missing_a_field_fails(tmp_path, capsys, monkeypatch, field):
    case_record(tmp_path)
    edit_record(tmp_path, lambda record: record.pop(field))
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 2 and f"{everypoint.RECORD}: the record lacks {field}" in out


def set_class(name, value):
    def change(record):
        record["benches"]["every_point_inv_a_y_negative_fall"]["classes"]["delay_grid"][name] = value
    return change


@pytest.mark.parametrize("change, says", [
    (lambda record: record.update(benches=[]), "garbled record, benches is"),
    (lambda record: record["library"].pop("sha256"), "lacks the SHA-256 of the merged library"),
    (lambda record: record["cells"].update(case__inv="abc"), "cell case__inv has library hash 'abc'"),
    (lambda record: record["benches"]["every_point_inv_a_y_negative_fall"].pop("edge"), "lacks edge"),
    (lambda record: record["benches"]["every_point_inv_a_y_negative_fall"].update(outcome="passed"),
     "outcome 'passed'"),
    (lambda record: record["benches"]["every_point_inv_a_y_negative_fall"].pop("classes"), "lacks classes"),
    (lambda record: record["benches"]["every_point_inv_a_y_negative_fall"]["classes"].pop("delay_grid"),
     "has classes delay_between, transition_between, transition_grid"),
    (lambda record: record["benches"]["every_point_inv_a_y_negative_fall"].update(cell="case__nand"),
     "of cell case__nand, which has no library hash"),
    (lambda record: record["benches"]["every_point_mux_s_y_negative_fall"].update(outcome="failed"),
     "failed without a failure"),
    (set_class("worst", "0.5"), "worst '0.5', not a finite share"),
    (set_class("worst", None), "worst None"),
    (set_class("past", 1.5), "past 1.5"),
    (set_class("past", 26), "past 26, not a whole number from 0 to its 25 points"),
    (set_class("points", 0), "points 0"),
    (set_class("past", True), "past True"),
    (set_class("worst", 1.2), "worst share 1.2 with 0 points past"),
])
def test_a_garbled_bench_or_hash_fails(tmp_path, capsys, monkeypatch, change, says):
    case_record(tmp_path)
    edit_record(tmp_path, change)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 2 and says in out and everypoint.RECORD in out


@pytest.mark.parametrize("text, says", [
    ('{"generated": "by', "garbled record"),
    ("[]", "garbled record, not a JSON object"),
    ("", "garbled record"),
])
def test_a_garbled_or_missing_record_fails(tmp_path, capsys, monkeypatch, text, says):
    case_record(tmp_path)
    (tmp_path / everypoint.RECORD).write_text(text)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 2 and f"{everypoint.RECORD}: {says}" in out
    (tmp_path / everypoint.RECORD).unlink()
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 2 and f"{everypoint.RECORD}: no every-point record" in out


@pytest.mark.parametrize("worst, past, passed", [(1.0001, 1, False), (0.9999, 0, True), (1.0, 0, True)])
def test_a_point_just_past_the_allowance_fails_and_one_just_inside_passes(tmp_path, capsys, monkeypatch,
                                                                          worst, past, passed):
    case_record(tmp_path, shares={"every_point_inv_a_y_negative_fall": {"transition_between": (worst, past)}})
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == (0 if passed else 1)
    line = next(line for line in out.splitlines() if "every_point_inv_a_y_negative_fall:" in line)
    if passed:
        assert line == f"pass every_point_inv_a_y_negative_fall: worst share {worst:.3g}, no point past the allowance"
    else:
        assert line == ("FAIL every_point_inv_a_y_negative_fall: 1 point past the allowance (transition between 1), "
                        "worst share 1")


@pytest.mark.parametrize("grid, between", [(0.3, 0.7), (0.7, 0.3)])
def test_the_line_gives_the_worst_class_in_either_order(tmp_path, capsys, monkeypatch, grid, between):
    case_record(tmp_path, shares={"every_point_inv_a_y_negative_fall": {"delay_grid": (grid, 0),
                                                                        "delay_between": (between, 0)}})
    _, out = check(tmp_path, capsys, monkeypatch)
    assert "pass every_point_inv_a_y_negative_fall: worst share 0.7," in out


def test_points_past_in_several_classes_are_counted(tmp_path, capsys, monkeypatch):
    case_record(tmp_path, shares={"every_point_inv_a_y_negative_rise": {"delay_grid": (2.5, 3),
                                                                        "transition_between": (1.1, 2)}})
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert ("FAIL every_point_inv_a_y_negative_rise: 5 points past the allowance (delay grid 3, transition between 2), "
            "worst share 2.5") in out


def test_a_point_past_the_allowance_on_a_listed_arc_passes_with_its_row(tmp_path, capsys, monkeypatch):
    case_record(tmp_path, shares={"every_point_mux_s_y_negative_fall": {"delay_grid": (1.5, 2)}})
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 0, out
    assert ("listed every_point_mux_s_y_negative_fall: 2 points past the allowance (delay grid 2), worst share 1.5, "
            "row lib:case__mux/tt/S->Y of signoff/pending") in out


@pytest.mark.parametrize("failed, left, says", [
    (["every_point_mux_a0_y_negative_rise"], [], "FAIL every_point_mux_a0_y_negative_rise: failed in the run "
                                                 "(ngspice: Error x)"),
    ([], ["every_point_mux_a0_y_negative_rise"], "FAIL every_point_mux_a0_y_negative_rise: not run"),
])
def test_a_failed_or_not_run_bench_fails(tmp_path, capsys, monkeypatch, failed, left, says):
    case_record(tmp_path, failed=failed, left=left)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and says in out


def test_the_report_writes_a_record_that_the_check_passes(tmp_path, capsys, monkeypatch):
    judged = project(tmp_path)
    monkeypatch.chdir(tmp_path)
    found = {bench.name: bench for bench in everypoint.arcs_of(timingbench.read_libraries([judged]))}

    def signoff_sim(argv, **options):
        for name in argv[3:argv.index("-j")]:
            folder = Path(everypoint.RUNS) / "spec" / name / "tt"
            folder.mkdir(parents=True)
            figures = passing_figures(found[name])
            (folder / "post.log").write_text("".join(f"{key} = {value:g}\n" for key, value in figures.items()))
        return subprocess.CompletedProcess(argv, 0, stdout="SIGNOFF SIM DONE\n")

    monkeypatch.setattr(everypoint.shutil, "which", lambda name: "/usr/local/bin/signoff")
    monkeypatch.setattr(everypoint.subprocess, "run", signoff_sim)
    assert cli.main(["every-point", "report", "--judged", str(JUDGED), "--limits", str(LIMITS),
                     "--report", "reports/every_point.md"]) == 0
    text = Path("reports/every_point.md").read_text()
    assert f"- Per-cell libraries merged into it: `build/lib/tt`, each with its SHA-256 in `{everypoint.RECORD}`" in text
    record = json.loads(Path(everypoint.RECORD).read_text())
    assert record["command"] == (f"{everypoint.REPORT} --jobs 2 --report reports/every_point.md --judged {JUDGED} "
                                 f"--limits {LIMITS}")
    assert record["cells"] == {cell: everypoint.sha256(f"liberty/tt/{cell}.lib") for cell in CASE_CELLS}
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 0, out


def test_a_library_changed_while_signoff_runs_leaves_no_report(tmp_path, capsys, monkeypatch):
    judged = project(tmp_path)
    monkeypatch.chdir(tmp_path)

    def signoff_sim(argv, **options):
        library = Path("build/lib/tt/case__inv.lib")
        library.write_text(library.read_text() + "/* written during the run */\n")
        return subprocess.CompletedProcess(argv, 0, stdout="")

    monkeypatch.setattr(everypoint.shutil, "which", lambda name: "/usr/local/bin/signoff")
    monkeypatch.setattr(everypoint.subprocess, "run", signoff_sim)
    assert cli.main(["every-point", "report", "--judged", str(judged), "--limits", str(LIMITS),
                     "--report", "reports/every_point.md"]) == 2
    assert "changed during the run; no report is written" in capsys.readouterr().err
    assert not Path("reports").exists()


def test_the_record_fault_makes_the_check_call_the_record_stale(tmp_path, capsys, monkeypatch):
    # the committed libraries, bench file, cell list and pending list in a copy, with a fresh record of them
    entry = next(entry for entry in tomllib.loads((ROOT / "signoff" / "basefetnet.toml").read_text())["fault"]
                 if entry.get("name") == "library_after_record")
    assert entry["command"] == everypoint.CHECK and entry["says"] == "stale" and "patch" not in entry
    for name in ["cells.txt", "signoff/pending", everypoint.BENCHES, "tests/faults/library_comment.py",
                 *[str(path.relative_to(ROOT)) for path in sorted((ROOT / "liberty" / "tt").glob("*.lib"))]]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    judged = tmp_path / everypoint.JUDGED
    liberty.merge(sorted((tmp_path / "liberty" / "tt").glob("*.lib")), judged, "basefetnet merge --corner tt")
    cells = {path.stem: everypoint.sha256(path) for path in sorted((tmp_path / "liberty" / "tt").glob("*.lib"))}
    write_record(tmp_path, judged, cells)
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 0 and "stale" not in out, out
    assert (ROOT / "tests" / "faults" / "library_comment.py").read_text().startswith("# Deliberate test bug")

    subprocess.run(entry["build"], shell=True, cwd=tmp_path, check=True)
    library = tmp_path / "liberty" / "tt" / "sky130_fd_sc_hd__clkinv_8.lib"
    assert library.read_text().endswith("}\n/* deliberate test damage */\n")
    status, out = check(tmp_path, capsys, monkeypatch)
    assert status == 1 and entry["says"] in out
    assert "every-point report is stale, liberty/tt/sky130_fd_sc_hd__clkinv_8.lib has sha256" in out
