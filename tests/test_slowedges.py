import argparse
import shutil
from pathlib import Path

import pytest

from basefetnet import cli, slowedges, stamp
from basefetnet.slowedges import SlowEdgeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slow_edges"
NETLISTS = CASES / "netlists"
LIBRARY = CASES / "library.lib"
LIMITS = CASES / "limits.toml"


def run_command(argv):
    parser = argparse.ArgumentParser(prog="basefetnet")
    slowedges.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["slow-edges"] + argv)
    return args.func(args)


def case_copy(tmp_path, points=CASES / "points.toml", library=LIBRARY):
    """Points, library and their deck in tmp_path, as the bench keeps them side by side."""
    shutil.copy(points, tmp_path / "points.toml")
    shutil.copy(library, tmp_path / "library.lib")
    run_command(["deck", str(tmp_path / "points.toml"), str(tmp_path / "library.lib"), "--netlists", str(NETLISTS)])
    return tmp_path


def errors(folder, log, capsys, limits=LIMITS):
    capsys.readouterr()
    run_command(["errors", str(folder / "points.toml"), str(folder / "library.lib"), "--log", str(log),
                 "--limits", str(limits), "--netlists", str(NETLISTS)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def log_with(tmp_path, values):
    """ngspice's measurement lines for {point name: seconds}."""
    lines = ["", "No. of Data Rows : 4614", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name}_seconds{' ' * 4}=  {value:e} targ=  2.000000e-10 trig=  1.000000e-10"
              for name, value in values.items()]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines + ["", "Total analysis time (seconds) = 0.412", ""]))
    return path


def point(**changes):
    entry = dict(name="inv_fall", cell="case__inv", related_pin="A", input_edge="rise", output_pin="Y",
                 output_edge="fall", table="delay", timing_sense="negative_unate", slew_ns=0.1, load_pf=0.001,
                 side={})
    entry.update(changes)
    return slowedges.read_point(entry, "point 1")


OTHERS = {"inv_fall_transition": 77e-12, "mux_s_rise_y_fall": 205e-12, "mux_s_fall_y_fall": 108e-12}


# THE CASE RUN

def test_case_run_gives_each_figure(tmp_path, capsys):
    folder = case_copy(tmp_path)
    figures = errors(folder, CASES / "run.txt", capsys)
    assert figures["inv_fall_library_ps"] == pytest.approx(18.0)
    assert figures["inv_fall_ngspice_ps"] == pytest.approx(18.5)
    assert figures["inv_fall"] == pytest.approx(0.5 / 2)
    assert figures["inv_fall_transition_library_ps"] == pytest.approx(76.125)
    assert figures["inv_fall_transition"] == pytest.approx(0.875 / (0.05 * 77))
    assert figures["mux_s_rise_y_fall_library_ps"] == pytest.approx(201.0)
    assert figures["mux_s_fall_y_fall_library_ps"] == pytest.approx(109.0)
    assert len(figures) == 12


def test_the_limits_come_from_the_signoff_limits_file():
    percent, ps = slowedges.read_limits(ROOT / "signoff" / "basefetnet.limits.toml")
    assert percent > 0 and ps > 0


# LIMITS
# inv_fall at 0.1 ns and 1 fF is the grid corner of 10 ps, where 2 ps is the larger bound; at
# 1.5 ns and 10 fF it is 75 ps, where 5% of ngspice is the larger.

@pytest.mark.parametrize("library_ps, ngspice_ps, past", [
    (10.0, 12.01, True), (10.0, 11.99, False), (10.0, 7.99, True), (10.0, 8.01, False),
    (75.0, 79.0, True), (75.0, 78.9, False), (75.0, 71.4, True), (75.0, 71.45, False)])
def test_ratio_just_past_and_inside_each_bound_in_both_orders(library_ps, ngspice_ps, past):
    value = slowedges.ratio(library_ps, ngspice_ps, 5, 2)
    assert (value > 1) == past
    assert 0.98 < value < 1.02


def test_ratio_takes_the_larger_bound_whichever_it_is():
    # 5% of 100 ps is 5 ps, above 2 ps; 5% of 10 ps is 0.5 ps, below it
    assert slowedges.ratio(104.0, 100.0, 5, 2) == pytest.approx(4 / 5)
    assert slowedges.ratio(11.0, 10.0, 5, 2) == pytest.approx(1 / 2)
    assert slowedges.ratio(11.0, 10.0, 20, 1) == pytest.approx(1 / 2)
    assert slowedges.ratio(12.0, 10.0, 1, 4) == pytest.approx(2 / 4)


@pytest.mark.parametrize("slew, load, ngspice_ps, past", [
    (0.1, 0.001, 12.01, True), (0.1, 0.001, 11.99, False), (0.1, 0.001, 7.99, True), (0.1, 0.001, 8.01, False),
    (1.5, 0.01, 79.0, True), (1.5, 0.01, 78.9, False), (1.5, 0.01, 71.4, True), (1.5, 0.01, 71.45, False)])
def test_command_just_past_and_inside_each_bound(tmp_path, capsys, slew, load, ngspice_ps, past):
    text = (CASES / "points.toml").read_text().replace("slew_ns = 0.3\nload_pf = 0.0025",
                                                       f"slew_ns = {slew}\nload_pf = {load}")
    points = tmp_path / "moved.toml"
    points.write_text(text)
    folder = case_copy(tmp_path, points)
    figures = errors(folder, log_with(tmp_path, {"inv_fall": ngspice_ps * 1e-12} | OTHERS), capsys)
    assert (figures["inv_fall"] > 1) == past
    assert figures["inv_fall_library_ps"] == pytest.approx(10.0 if slew == 0.1 else 75.0)


# THE TABLE
# bilinear itself is tested in tests/test_characterize.py off the grid in both axes and in the
# last interval, on a table whose corners all differ. These tests hold the lookup to its axes and units.

def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    libraries = slowedges.read_libraries([LIBRARY])
    # dx = dy = 0.5 in the first cell: (10 + 20 + 15 + 27) / 4
    assert slowedges.library_ps(libraries, point(slew_ns=0.3, load_pf=0.0025)) == pytest.approx(18.0)
    # dx = dy = 0.75 in the last cell: 0.0625 * 27 + 0.1875 * (45 + 50) + 0.5625 * 75
    assert slowedges.library_ps(libraries, point(slew_ns=1.25, load_pf=0.0085)) == pytest.approx(61.6875)
    # slew along index_1 and load along index_2, not the other way round
    assert slowedges.library_ps(libraries, point(slew_ns=0.5, load_pf=0.001)) == pytest.approx(15.0)
    assert slowedges.library_ps(libraries, point(slew_ns=0.1, load_pf=0.004)) == pytest.approx(20.0)


def test_lookup_follows_the_library_units(tmp_path):
    text = LIBRARY.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")')
    text = text.replace('index_1 ("0.1, 0.5, 1.5")', 'index_1 ("100, 500, 1500")')
    text = text.replace('index_2 ("0.001, 0.004, 0.01")', 'index_2 ("1, 4, 10")')
    text = text.replace('"0.010, 0.020, 0.040"', '"10, 20, 40"').replace('"0.015, 0.027, 0.050"', '"15, 27, 50"')
    path = tmp_path / "ps.lib"
    path.write_text(text)
    assert slowedges.library_ps(slowedges.read_libraries([path]), point(slew_ns=0.3, load_pf=0.0025)) == pytest.approx(18.0)


def test_two_timing_groups_of_one_pin_are_told_apart_by_sense():
    libraries = slowedges.read_libraries([LIBRARY])
    mux = dict(cell="case__mux", related_pin="S")
    negative = point(**mux, side={"A0": 0, "A1": 1})
    positive = point(**mux, input_edge="fall", timing_sense="positive_unate", side={"A0": 1, "A1": 0})
    assert slowedges.library_ps(libraries, negative) == pytest.approx(201.0)
    assert slowedges.library_ps(libraries, positive) == pytest.approx(101.0)


def test_transition_takes_its_own_table():
    libraries = slowedges.read_libraries([LIBRARY])
    assert slowedges.library_ps(libraries, point(table="transition")) == pytest.approx(12.0)


@pytest.mark.parametrize("changes, says", [
    (dict(cell="case__nand"), "no cell case__nand"),
    (dict(output_pin="Z"), "0 pin Z"),
    (dict(related_pin="Y", output_pin="Y"), "not an input"),
    (dict(cell="case__mux", related_pin="A1", side={"A0": 0, "S": 0}), "no timing group of case__mux A1 to Y"),
    (dict(cell="case__mux", related_pin="S", timing_sense="non_unate", side={"A0": 0, "A1": 1}), "0 timing groups"),
    (dict(cell="case__mux", related_pin="A0", side={"A1": 0, "S": 0}), "0 cell_fall tables"),
    (dict(input_edge="fall", output_edge="rise"), "axes"),
    (dict(slew_ns=1.6), "slew 1.6 lies outside"),
    (dict(slew_ns=0.09), "slew 0.09 lies outside"),
    (dict(load_pf=0.0009), "load 0.0009 lies outside"),
    (dict(load_pf=0.011), "load 0.011 lies outside"),
])
def test_a_point_the_library_cannot_give_fails(changes, says):
    with pytest.raises(SlowEdgeError, match=says):
        slowedges.library_ps(slowedges.read_libraries([LIBRARY]), point(**changes))


def test_index_ends_are_inside():
    libraries = slowedges.read_libraries([LIBRARY])
    assert slowedges.library_ps(libraries, point(slew_ns=1.5, load_pf=0.01)) == pytest.approx(75.0)


@pytest.mark.parametrize("old, new, says", [
    ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.6", "only 1 is handled"),
    ('time_unit : "1ns"', 'time_unit : "1 fortnight"', "time_unit .* cannot be read"),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "kg")', "capacitive_load_unit .* cannot be read"),
    ("  slew_lower_threshold_pct_rise : 20.0 ;\n", "", "the header has no slew_lower_threshold_pct_rise"),
    ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 150.0", "not a percentage"),
])
def test_a_header_the_deck_cannot_follow_fails(tmp_path, old, new, says):
    text = LIBRARY.read_text()
    assert old in text
    (tmp_path / "library.lib").write_text(text.replace(old, new))
    with pytest.raises(SlowEdgeError, match=says):
        slowedges.render(CASES / "points.toml", [tmp_path / "library.lib"], netlists=NETLISTS)


def test_a_cell_in_two_files_fails(tmp_path):
    with pytest.raises(SlowEdgeError, match="cell case__inv is in"):
        slowedges.read_libraries([LIBRARY, shutil.copy(LIBRARY, tmp_path / "again.lib")])


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(SlowEdgeError, match="no such Liberty file"):
        slowedges.read_libraries([tmp_path / "none.lib"])
    with pytest.raises(SlowEdgeError, match="no .lib file"):
        slowedges.read_libraries([tmp_path])


# NGSPICE'S LOG

def test_a_missing_log_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    with pytest.raises(SlowEdgeError, match="no ngspice log"):
        errors(folder, tmp_path / "run.log", capsys)


def test_the_package_command_exits_non_zero_with_the_point_on_its_last_line(tmp_path, capsys):
    folder = case_copy(tmp_path)
    status = cli.main(["slow-edges", "errors", str(folder / "points.toml"), str(folder / "library.lib"),
                       "--log", str(CASES / "run_failed.txt"), "--limits", str(LIMITS), "--netlists", str(NETLISTS)])
    output = capsys.readouterr()
    assert status != 0
    assert output.err.splitlines()[-1].startswith("basefetnet slow-edges: error: point mux_s_rise_y_fall: ")
    assert "mux_s_fall_y_fall" not in output.out


def test_the_log_is_found_in_the_signoff_folder(tmp_path, capsys, monkeypatch):
    folder = case_copy(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    argv = ["errors", str(folder / "points.toml"), str(folder / "library.lib"), "--limits", str(LIMITS),
            "--netlists", str(NETLISTS)]
    with pytest.raises(SlowEdgeError, match="run.log: no ngspice log"):
        run_command(argv)
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "run.txt", tmp_path / "run" / "run.log")
    capsys.readouterr()
    assert run_command(argv) == 0
    assert "inv_fall = 0.25" in capsys.readouterr().out.splitlines()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SlowEdgeError, match="no --log and no SIGNOFF_DIR"):
        run_command(argv)


def test_a_failed_measurement_fails_and_names_its_point(tmp_path, capsys):
    folder = case_copy(tmp_path)
    with pytest.raises(SlowEdgeError, match="point mux_s_rise_y_fall: ngspice could not measure .*out of interval"):
        errors(folder, CASES / "run_failed.txt", capsys)


@pytest.mark.parametrize("text, says", [
    ("", "holds no Measurements"),
    ("  Measurements for Transient Analysis\n", "holds 0 results"),
    ("  Measurements for Transient Analysis\ninv_fall_seconds = 1e-11\ninv_fall_seconds = 2e-11\n", "holds 2 results"),
    ("  Measurements for Transient Analysis\ninv_fall_seconds = failed\n", "is not a number"),
    ("  Measurements for Transient Analysis\ninv_fall_seconds = 1.2e-11x\n", "is not a number"),
    ("  Measurements for Transient Analysis\ninv_fall_seconds = nan\n", "not finite"),
    ("  Measurements for Transient Analysis\ninv_fall_seconds = inf\n", "not finite"),
    ("inv_fall_seconds = 1e-11\n", "holds no Measurements"),
])
def test_a_missing_or_garbled_measurement_fails(text, says):
    with pytest.raises(SlowEdgeError, match=f"point inv_fall: .*{says}"):
        slowedges.measured_ps(text, point(), "run.log")


def test_a_measurement_reads_in_ps():
    text = "  Measurements for Transient Analysis\n\ninv_fall_seconds    =  -1.250000e-12 targ=  1e-10 trig= 1e-10\n"
    assert slowedges.measured_ps(text, point(), "run.log") == pytest.approx(-1.25)


# THE POINTS

@pytest.mark.parametrize("changes, says", [
    (dict(name="Inv"), "not lower-case"),
    (dict(input_edge="up"), "not rise or fall"),
    (dict(table="power"), "not delay or transition"),
    (dict(timing_sense="unate"), "timing_sense is 'unate'"),
    (dict(timing_sense="positive_unate"), "cannot take"),
    (dict(slew_ns=0), "not a finite positive number"),
    (dict(load_pf="1f"), "not a number"),
    (dict(slew_ns=True), "not a number"),
    (dict(side={"B": 2}), "not 0 or 1"),
    (dict(side={"A": 0}), "side names the related"),
    (dict(side=[0]), "not a table of pin levels"),
    (dict(cell=""), "not a name"),
    (dict(colour="red"), "unknown key colour"),
])
def test_a_garbled_point_fails(changes, says):
    with pytest.raises(SlowEdgeError, match=says):
        point(**changes)


def test_a_point_without_a_key_fails():
    entry = dict(name="inv_fall", cell="case__inv", related_pin="A", input_edge="rise", output_pin="Y",
                 output_edge="fall", table="delay", timing_sense="negative_unate", slew_ns=0.1, load_pf=0.001)
    with pytest.raises(SlowEdgeError, match="no side"):
        slowedges.read_point(entry, "point 1")


def test_a_garbled_points_file_fails(tmp_path):
    with pytest.raises(SlowEdgeError, match="garbled TOML"):
        slowedges.read_points(CASES / "points_garbled.toml")
    with pytest.raises(SlowEdgeError, match="no points file"):
        slowedges.read_points(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("# nothing\n")
    with pytest.raises(SlowEdgeError, match=r"no \[\[point\]\]"):
        slowedges.read_points(tmp_path / "empty.toml")
    (tmp_path / "other.toml").write_text("[points]\nname = 1\n")
    with pytest.raises(SlowEdgeError, match="unknown key points"):
        slowedges.read_points(tmp_path / "other.toml")
    text = (CASES / "points.toml").read_text()
    (tmp_path / "twice.toml").write_text(text + text)
    with pytest.raises(SlowEdgeError, match="given twice"):
        slowedges.read_points(tmp_path / "twice.toml")


def test_points_whose_figures_share_a_name_fail(tmp_path):
    text = (CASES / "points.toml").read_text()
    (tmp_path / "points.toml").write_text(text.replace('name = "inv_fall_transition"', 'name = "inv_fall_library_ps"'))
    with pytest.raises(SlowEdgeError, match="figure inv_fall_library_ps would be printed for two points"):
        slowedges.read_points(tmp_path / "points.toml")


@pytest.mark.parametrize("text, says", [
    ("[limits]\narc_error_pct = 5\n", "no arc_error_ps"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = -2\n", "not a finite positive number"),
    ("kind = 'models'\n", r"no \[limits\]"),
    ("[limits\n", "garbled TOML"),
])
def test_a_garbled_limits_file_fails(tmp_path, text, says):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SlowEdgeError, match=says):
        slowedges.read_limits(tmp_path / "limits.toml")
    with pytest.raises(SlowEdgeError, match="no limits file"):
        slowedges.read_limits(tmp_path / "none.toml")


# THE DECK

def test_deck_gives_each_point_its_ramp_instance_load_and_measure(tmp_path):
    deck = case_copy(tmp_path) / "points.sp"
    lines = deck.read_text().splitlines()
    assert lines[0] == slowedges.TITLE
    assert lines[1].startswith(f"* Generated by {slowedges.COMMAND} ")
    # a rising ramp 20% to 80% in 0.3 ns, a falling one 10% to 90% (the fall thresholds) in 1.5 ns
    assert "vinv_fall inv_fall_in 0 pwl(0 0 1e-10 0 6e-10 {vdd})" in lines
    assert "vmux_s_fall_y_fall mux_s_fall_y_fall_in 0 pwl(0 {vdd} 1e-10 {vdd} 1.975e-09 0)" in lines
    assert "xinv_fall inv_fall_in 0 0 vdd vdd inv_fall_out case__inv" in lines
    assert "xmux_s_rise_y_fall 0 vdd mux_s_rise_y_fall_in 0 0 vdd vdd mux_s_rise_y_fall_out case__mux" in lines
    assert "cinv_fall inv_fall_out 0 2.5e-15" in lines
    assert (".meas tran inv_fall_seconds trig v(inv_fall_in) val={vdd*0.5} rise=1 "
            "targ v(inv_fall_out) val={vdd*0.5} fall=1") in lines
    assert (".meas tran inv_fall_transition_seconds trig v(inv_fall_transition_out) val={vdd*0.9} fall=1 "
            "targ v(inv_fall_transition_out) val={vdd*0.1} fall=1") in lines
    # the longest ramp is 1.25 ns / 0.6, then 2 ns to settle
    assert ".tran 1e-12 4.18333333e-09 0 1e-12" in lines
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith((".lib", ".include", ".control", ".param")) for line in lines)


def test_a_port_without_a_level_fails(tmp_path):
    text = (CASES / "points.toml").read_text().replace("side = {A0 = 0, A1 = 1}", "side = {A0 = 0}")
    (tmp_path / "points.toml").write_text(text)
    with pytest.raises(SlowEdgeError, match="port A1 of case__mux is neither"):
        slowedges.render(tmp_path / "points.toml", [LIBRARY], netlists=NETLISTS)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SlowEdgeError, match="no netlist"):
        slowedges.render(CASES / "points.toml", [LIBRARY], netlists=tmp_path)


def test_a_stale_deck_fails_the_errors_command(tmp_path, capsys):
    folder = case_copy(tmp_path)
    points = folder / "points.toml"
    points.write_text(points.read_text().replace("slew_ns = 0.3", "slew_ns = 0.4"))
    with pytest.raises(SlowEdgeError, match="is not the deck that the points"):
        errors(folder, CASES / "run.txt", capsys)
    (folder / "points.sp").unlink()
    with pytest.raises(SlowEdgeError, match="no deck"):
        errors(folder, CASES / "run.txt", capsys)


def test_the_committed_deck_is_what_the_generator_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = Path("signoff/benches/slow_edges.sp")
    command = deck.read_text().splitlines()[1]
    assert command.startswith(f"* Generated by {slowedges.COMMAND} signoff/benches/slow_edges.toml liberty/tt;")
    text, count = slowedges.render(Path("signoff/benches/slow_edges.toml"), [Path("liberty/tt")])
    assert text == deck.read_text(), f"{deck} is stale; run {slowedges.COMMAND} signoff/benches/slow_edges.toml liberty/tt"
    assert count == 7


def test_the_library_stamp_does_not_follow_this_module():
    assert "slowedges.py" not in [path.name for path in stamp.sources()]
