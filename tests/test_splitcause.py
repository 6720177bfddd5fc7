import json

import numpy as np
import pytest

from basefetnet import characterize, cli, splitcause

SLEWS_PS = [10.0, 20.0, 40.0, 80.0, 120.0, 160.0, 200.0, 300.0, 400.0, 500.0, 600.0, 800.0, 1000.0]
LOADS_FF = [1.0, 3.0, 7.0, 15.0]
CURVATURE = 2e-5            # ps of delay a ps squared of slew


# DECISION

def test_cause_just_past_the_noise_factor_is_curvature():
    change = 0.1e-12
    assert splitcause.cause(splitcause.NOISE_FACTOR * change * 1.001, change) == "curvature"
    assert splitcause.cause(-splitcause.NOISE_FACTOR * change * 1.001, change) == "curvature"
    assert splitcause.cause(splitcause.NOISE_FACTOR * change * 0.999, change) == "step noise"
    assert splitcause.cause(-splitcause.NOISE_FACTOR * change * 0.999, change) == "step noise"


def test_cause_of_a_bad_figure_fails():
    for miss, change in ((1e-12, float("nan")), (float("nan"), 1e-13), (1e-12, -1e-13)):
        with pytest.raises(splitcause.SplitCauseError, match="cannot be judged"):
            splitcause.cause(miss, change)


# INTERVALS

def test_corners_of_a_point_in_the_first_and_last_interval_and_off_the_grid():
    slews = [10.0, 20.0, 40.0, 80.0]
    loads = [1.0, 3.0, 7.0]
    assert splitcause.corners(slews, loads, 15.0, 2.0) == [(10.0, 1.0), (10.0, 3.0), (20.0, 1.0), (20.0, 3.0)]
    assert splitcause.corners(slews, loads, 60.0, 5.0) == [(40.0, 3.0), (40.0, 7.0), (80.0, 3.0), (80.0, 7.0)]
    assert splitcause.corners(slews, loads, 5.0, 9.0) == [(10.0, 3.0), (10.0, 7.0), (20.0, 3.0), (20.0, 7.0)]
    assert splitcause.corners(slews, loads, 90.0, 0.5) == [(40.0, 1.0), (40.0, 3.0), (80.0, 1.0), (80.0, 3.0)]


def test_centre_miss_takes_the_corners_that_bilinear_takes():
    slews = [10.0, 20.0, 40.0, 80.0]
    loads = [1.0, 3.0, 7.0]
    values = np.array([[1.0, 2.0, 4.0], [8.0, 16.0, 32.0], [64.0, 128.0, 256.0], [512.0, 1024.0, 2048.0]])
    for x, y in ((15.0, 2.0), (60.0, 5.0), (5.0, 9.0), (90.0, 0.5)):
        points = splitcause.corners(slews, loads, x, y)
        corner_values = [values[slews.index(s), loads.index(c)] for s, c in points]
        expected = characterize.bilinear(slews, loads, values, x, y) - 3.0
        assert splitcause.centre_miss(points, corner_values + [3.0], x, y) == pytest.approx(expected)


# STATUS FILES

def table_record(grid=(13, 4), at=(450.0, 5.0), error_ps=0.5):
    slews, loads = SLEWS_PS[:grid[0]], LOADS_FF[:grid[1]]
    return {"grid": list(grid), "slews_ps": slews, "loads_ff": loads, "worst_centre_error_ps": error_ps,
            "worst_centre_error_pct": 1.0, "at_slew_ps": at[0], "at_load_ff": at[1], "within_bound": True}


def status_of(tables, cell="sky130_fd_sc_hd__inv_1", sides=({},)):
    return {"cell": cell, "corner": "tt",
            "arcs": [{"arc": "A->Y negative_unate", "sides": list(sides), "tables": tables}]}


def test_missing_status_file_fails(tmp_path):
    with pytest.raises(splitcause.SplitCauseError, match="none.status.json: cannot read the status file"):
        splitcause.read_status(tmp_path / "none.status.json")


def test_garbled_status_file_fails(tmp_path):
    path = tmp_path / "cut.status.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_1", "arcs": [')
    with pytest.raises(splitcause.SplitCauseError, match="cannot read the status file"):
        splitcause.read_status(path)
    path.write_text(json.dumps({"corner": "tt", "arcs": []}))
    with pytest.raises(splitcause.SplitCauseError, match="garbled status file, no cell"):
        splitcause.read_status(path)


def test_arc_without_tables_fails():
    status = status_of({})
    del status["arcs"][0]["tables"]
    with pytest.raises(splitcause.SplitCauseError, match="A->Y negative_unate: garbled status file, no tables"):
        splitcause.limit_tables(status, "inv.status.json")


def test_table_without_its_index_fails():
    record = table_record()
    del record["slews_ps"]
    with pytest.raises(splitcause.SplitCauseError, match="A->Y negative_unate cell_fall: garbled status file, "
                                                         "no slews_ps"):
        splitcause.limit_tables(status_of({"cell_fall": record}), "inv.status.json")


def test_index_that_does_not_match_its_grid_or_centre_fails():
    record = table_record()
    record["loads_ff"] = LOADS_FF[:3]
    with pytest.raises(splitcause.SplitCauseError, match="loads_ff does not hold 4 values"):
        splitcause.limit_tables(status_of({"cell_fall": record}), "inv.status.json")
    record = table_record(at=(460.0, 5.0))
    with pytest.raises(splitcause.SplitCauseError, match="at_slew_ps 460 is not the middle"):
        splitcause.limit_tables(status_of({"cell_fall": record}), "inv.status.json")


def test_table_below_the_axis_limit_is_not_judged():
    below = {"grid": [12, 12]}
    status = status_of({"cell_rise": below, "cell_fall": table_record(grid=(4, 13))})
    status["arcs"][0]["tables"]["cell_fall"]["slews_ps"] = SLEWS_PS[:4]
    status["arcs"][0]["tables"]["cell_fall"]["loads_ff"] = [float(v) for v in range(1, 14)]
    status["arcs"][0]["tables"]["cell_fall"]["at_slew_ps"] = 15.0
    status["arcs"][0]["tables"]["cell_fall"]["at_load_ff"] = 12.5
    found = splitcause.limit_tables(status, "inv.status.json")
    assert [table.label for table in found] == ["A->Y negative_unate cell_fall"]
    assert found[0].points()[4] == pytest.approx((15e-12, 12.5e-15))
    assert splitcause.limit_tables(status_of({"cell_rise": below}), "inv.status.json") == []


# AGREEMENT WITH THE STATUS FILE

def judged_with(status_error_ps, default_miss_ps):
    table = splitcause.limit_tables(status_of({"cell_fall": table_record(error_ps=status_error_ps)}), "x")[0]
    corners = [100e-12] * 4
    default = corners + [100e-12 - default_miss_ps * 1e-12]
    halved = corners + [100e-12 - default_miss_ps * 1e-12 + 0.01e-12]
    return splitcause.judge(table, default, halved)


def test_default_miss_off_the_status_file_fails_just_past_the_agreement():
    judged = judged_with(-2.0, -2.0 + 0.0101)
    with pytest.raises(splitcause.SplitCauseError, match="inv.status.json: A->Y negative_unate cell_fall: .* more "
                                                         "than 0.01 ps"):
        splitcause.check_agreement("inv.status.json", [judged])
    judged = judged_with(-2.0, -2.0 - 0.0101)
    with pytest.raises(splitcause.SplitCauseError, match="does not describe the table"):
        splitcause.check_agreement("inv.status.json", [judged])


def test_default_miss_just_inside_the_agreement_passes():
    for offset in (0.0099, -0.0099):
        judged = judged_with(-2.0, -2.0 + offset)
        splitcause.check_agreement("inv.status.json", [judged])
        assert judged.default == pytest.approx((-2.0 + offset) * 1e-12)
        assert judged.change == pytest.approx(0.01e-12)
        assert judged.cause == "curvature"


def test_split_rule_at_the_worst_centre_just_past_each_allowance():
    table = splitcause.limit_tables(status_of({"cell_fall": table_record()}), "x")[0]

    def judged(miss, solved):
        return splitcause.Judged(table, miss, miss, solved, 0.0, "curvature")
    assert judged(0.8001e-12, 10e-12).splits
    assert judged(-0.8001e-12, 10e-12).splits
    assert not judged(0.7999e-12, 10e-12).splits
    assert judged(2.001e-12, 100e-12).splits
    assert not judged(-1.999e-12, 100e-12).splits


# COMMAND, WITH A SOLVER STAND-IN

def delay_ps(slew_ps, load_ff, side):
    """A table with curvature in slew alone, so its centre miss is CURVATURE times a quarter of the
    interval squared; the second side state is slower."""
    return 20.0 + 0.05 * slew_ps + 2.0 * load_ff + CURVATURE * slew_ps ** 2 + 5.0 * side.get("B", 0)


def stand_in(failing=None, noise_ps=0.0):
    def solve(setting, requests, jobs, options):
        found = []
        for group, side, output_edge, slew, load in requests:
            if failing is not None and abs(slew - failing * 1e-12) < 1e-18:
                found.append(characterize.Point(False, f"slew {failing:g} ps: solver failed: step too small"))
                continue
            delay = delay_ps(slew * 1e12, load * 1e15, side)
            if options is not None and output_edge == "rise" and abs(slew - 450e-12) < 1e-18:
                delay += noise_ps
            found.append(characterize.Point(True, delay=delay * 1e-12, transition=delay * 2e-12))
        return found
    return solve


@pytest.fixture
def command(tmp_path, monkeypatch):
    group = characterize.Group("A", "Y", "negative_unate", [{"B": 0}, {"B": 1}])
    monkeypatch.setattr(splitcause, "cell_setting",
                        lambda status, path, args: (characterize.CellSetting(status["cell"], None, "tt", "sky130A",
                                                                             None, None, {}), [group]))

    def run(tables, solve, name="inv"):
        path = tmp_path / f"{name}.status.json"
        path.write_text(json.dumps(status_of(tables, sides=group.sides)))
        monkeypatch.setattr(splitcause, "solve_points", solve)
        report = tmp_path / "split_cause.md"
        code = cli.main(["split-cause", str(path), "--report", str(report), "--jobs", "2"])
        return code, report
    return run


def curved_record(error_offset_ps=0.0):
    # Worst centre between 400 and 500 ps, where the curvature gives a quarter of 100 ps squared
    return table_record(at=(450.0, 5.0), error_ps=CURVATURE * 100.0 ** 2 / 4 + error_offset_ps)


def test_command_judges_curvature_and_step_noise(command):
    tables = {"cell_fall": curved_record(), "cell_rise": curved_record(), "fall_transition": {"grid": [7, 7]}}
    code, report = command(tables, stand_in(noise_ps=0.02))
    assert code == 0
    text = report.read_text()
    assert text.startswith("# What keeps a 13-point table splitting\n\nGenerated by `basefetnet split-cause ")
    assert "2 tables reached 13 points, and in 1 of them the miss at the halved steps is more than 10 times" in text
    assert "The worst centre of 0 of them is still past the split rule, so the axis limit stopped them. " in text
    assert "2 of all the tables have an axis under 13 points" in text
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| A->Y")}
    fall, rise = rows["A->Y negative_unate cell_fall"], rows["A->Y negative_unate cell_rise"]
    assert fall.endswith("| 0.050 | 0.050 | 0.0812 | no | 0.050 | 0.0000 | curvature |")
    assert rise.endswith("| 0.050 | 0.050 | 0.0812 | no | 0.030 | 0.0200 | step noise |")
    assert "fall_transition" not in text


def test_command_fails_when_the_status_file_disagrees(command, capsys):
    code, report = command({"cell_fall": curved_record(error_offset_ps=0.02)}, stand_in())
    assert code == 2
    assert "inv.status.json: A->Y negative_unate cell_fall: the centre miss" in capsys.readouterr().err
    assert not report.exists()


def test_command_fails_on_a_failed_point(command, capsys):
    code, report = command({"cell_fall": curved_record()}, stand_in(failing=500.0))
    assert code == 2
    error = capsys.readouterr().err
    assert "inv.status.json: A->Y negative_unate cell_fall: 4 of 10 points failed at the default steps" in error
    assert "step too small" in error
    assert not report.exists()


def test_command_fails_on_a_missing_status_file(tmp_path, capsys):
    report = tmp_path / "split_cause.md"
    code = cli.main(["split-cause", str(tmp_path / "none.status.json"), "--report", str(report)])
    assert code == 2
    assert "none.status.json: cannot read the status file" in capsys.readouterr().err
    assert not report.exists()


def test_cell_without_a_table_at_the_axis_limit_is_reported(command):
    def never(*args):
        raise AssertionError("nothing should be solved")
    code, report = command({"cell_fall": {"grid": [12, 12]}}, never)
    assert code == 0
    text = report.read_text()
    assert "sky130_fd_sc_hd__inv_1 has no table at 13 points." in text
    assert "0 tables reached 13 points, and in 0 of them" in text


def test_each_bench_of_a_chunk_gets_a_simulator_with_the_run_options(monkeypatch):
    made, batches = [], []

    class Kit:
        def __init__(self, name):
            self.name = name

        def header(self, corner):
            return type("Header", (), {"nom_voltage": 1.8})

    monkeypatch.setattr(splitcause.kitmodule, "Kit", Kit)
    monkeypatch.setattr(characterize, "bench_for", lambda kit, corner, cell, netlist, logic, output: f"bench {output}")
    monkeypatch.setattr(characterize, "simulator",
                        lambda bench, models, vdd, options=None: made.append((bench, options)) or (None, "sim"))
    monkeypatch.setattr(characterize, "solve_chunk",
                        lambda setting, chunk, simulators: batches.append(simulators) or ["point"] * len(chunk))
    setting = characterize.CellSetting("sky130_fd_sc_hd__a2bb2oi_1", None, "tt", "sky130A", None, None, {})
    first = characterize.Group("A1_N", "Y", "positive_unate", [{}])
    second = characterize.Group("B1", "X", "negative_unate", [{}])
    requests = [(first, {}, "rise", 1e-11, 1e-15), (second, {}, "fall", 1e-11, 1e-15),
                (first, {}, "fall", 2e-11, 1e-15)]
    for options in (None, splitcause.halved_options()):
        made.clear()
        assert splitcause.solve_points(setting, requests, 1, options) == ["point"] * 3
        assert sorted(made) == [("bench X", options), ("bench Y", options)]
        assert batches[-1] == {"X": ("bench X", "sim"), "Y": ("bench Y", "sim")}
    assert made[0][1] == {"step_dv": 0.01, "trtol": 0.125}


def test_command_refuses_no_workers(tmp_path, capsys):
    path = tmp_path / "inv.status.json"
    path.write_text(json.dumps(status_of({})))
    assert cli.main(["split-cause", str(path), "--report", str(tmp_path / "r.md"), "--jobs", "0"]) == 2
    assert "--jobs 0 must be at least 1" in capsys.readouterr().err
