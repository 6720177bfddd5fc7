import importlib.machinery
import importlib.util
import os
import resource
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "bench_solver"


def load_script():
    loader = importlib.machinery.SourceFileLoader("bench_solver", str(SCRIPT))
    spec = importlib.util.spec_from_loader("bench_solver", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


bench = load_script()


def table(edge, points, ours, theirs, our_runs=None, ngspice_runs=None):
    return bench.Table(edge, points, our_runs or points, ours, [], ngspice_runs or points, theirs, [])


# ARITHMETIC

def test_transient_seconds_just_past_the_empty_session():
    assert bench.transient_seconds(0.2001, 0.2) == pytest.approx(1e-4)
    with pytest.raises(bench.BenchError, match="no more than"):
        bench.transient_seconds(0.2, 0.2)
    with pytest.raises(bench.BenchError, match="no more than"):
        bench.transient_seconds(0.1, 0.2)


def test_per_point_and_ratio():
    assert bench.per_point(49.0, 49) == 1.0
    with pytest.raises(bench.BenchError, match="0 points"):
        bench.per_point(1.0, 0)
    assert bench.ratio(2.0, 1.0) == 2.0
    assert bench.ratio(1.0, 2.0) == 0.5
    with pytest.raises(bench.BenchError):
        bench.ratio(1.0, 0.0)


def test_cpu_seconds_adds_user_and_system():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    assert bench.cpu_seconds(usage) == usage.ru_utime + usage.ru_stime


def test_rows_give_each_table_and_the_total():
    found = bench.rows([table("rise", 49, 49.0, 9.8, our_runs=60), table("fall", 49, 98.0, 4.9, ngspice_runs=52)])
    rise, fall, total = found
    assert (rise["label"], rise["ours"], rise["ngspice"], rise["ratio"]) == ("rise", 1.0, 0.2, 5.0)
    assert fall["ratio"] == pytest.approx(20.0)
    assert (total["points"], total["our_runs"], total["ngspice_runs"]) == (98, 109, 101)
    assert total["ours"] == pytest.approx(1.5)
    assert total["ngspice"] == pytest.approx(0.15)
    assert total["ratio"] == pytest.approx(10.0)
    assert bench.line(total).startswith("total: 98 points, ours 1.500 s a point, ngspice 0.150 s a point, ratio 10.00")


def test_subtracted_is_the_median_in_any_order():
    assert bench.subtracted([0.3, 0.1, 0.2]) == bench.subtracted([0.1, 0.2, 0.3]) == 0.2
    with pytest.raises(bench.BenchError):
        bench.subtracted([])


# NGSPICE OUTPUT

def test_session_runs_reads_each_settling_line():
    output = ("basefetnet point_0_fall stop 1.2e-09 tries 0\n"
              "other text\n"
              "basefetnet point_1_fall stop 4.8e-09 tries 2\n")
    assert bench.session_runs(output, ["point_0_fall", "point_1_fall"]) == {"point_0_fall": (1.2e-9, 0),
                                                                            "point_1_fall": (4.8e-9, 2)}


def test_session_runs_fails_on_a_missing_or_garbled_line():
    with pytest.raises(bench.BenchError, match="point_1_fall"):
        bench.session_runs("basefetnet point_0_fall stop 1e-9 tries 0\n", ["point_0_fall", "point_1_fall"])
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.session_runs("basefetnet point_0_fall stop 1e-9 tries many\n", ["point_0_fall"])


def test_cpu_model():
    text = "processor\t: 0\nvendor_id\t: Made\nmodel name\t: Some CPU @ 2.00GHz\n"
    assert bench.cpu_model(text) == "Some CPU @ 2.00GHz"
    with pytest.raises(bench.BenchError, match="cpuinfo names no CPU model"):
        bench.cpu_model("processor\t: 0\nmodel name\t:\n")


# ARGUMENTS

def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True, timeout=120)


def test_unknown_edge_fails():
    result = run("--edge", "up")
    assert result.returncode == 2
    assert "invalid choice: 'up'" in result.stderr


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "nothing.spice"
    result = run("--netlist", str(missing))
    assert result.returncode == 2
    assert f"netlist {missing} not found" in result.stderr


def test_missing_models_folder_fails(tmp_path):
    result = run("--models", str(tmp_path / "nomodels"))
    assert result.returncode == 2
    assert "models folder" in result.stderr


def test_core_outside_the_allowed_set_fails():
    beyond = max(os.sched_getaffinity(0)) + 1
    result = run("--core", str(beyond))
    assert result.returncode == 2
    assert f"--core {beyond} is not a core" in result.stderr
    result = run("--core", "two")
    assert result.returncode == 2


# STEP ACCURACY

def test_step_change_takes_the_largest_change_in_either_order():
    base, fine = [10e-12, 50e-12], [10.1e-12, 50e-12]
    assert bench.step_change(base, fine) == pytest.approx((0.1 / 10.1, 0.1e-12))
    assert bench.step_change(base[::-1], fine[::-1]) == pytest.approx((0.1 / 10.1, 0.1e-12))
    # the absolute worst may sit at another point than the relative worst
    relative, absolute = bench.step_change([10e-12, 100.5e-12], [10.1e-12, 100e-12])
    assert relative == pytest.approx(0.1 / 10.1) and absolute == pytest.approx(0.5e-12)


def test_step_change_fails_on_unequal_or_empty_or_bad_figures():
    with pytest.raises(bench.BenchError, match="cannot compare 1 points with 2"):
        bench.step_change([1e-12], [1e-12, 2e-12])
    with pytest.raises(bench.BenchError, match="cannot compare 0 points"):
        bench.step_change([], [])
    with pytest.raises(bench.BenchError, match="cannot be compared"):
        bench.step_change([None], [1e-12])


def test_split_cause_just_past_the_noise_factor():
    step = 0.1e-12
    assert bench.split_cause(bench.NOISE_FACTOR * step * 1.001, step) == "curvature"
    assert bench.split_cause(-bench.NOISE_FACTOR * step * 1.001, step) == "curvature"
    assert bench.split_cause(bench.NOISE_FACTOR * step * 0.999, step) == "step noise may account for it"
    with pytest.raises(bench.BenchError, match="cannot be judged"):
        bench.split_cause(1e-12, float("nan"))


def test_limit_tables_take_only_tables_at_the_axis_limit():
    status = {"arcs": [{"arc": "A->Y negative_unate", "tables": {
        "cell_fall": {"grid": [13, 9], "worst_centre_error_ps": -12.5, "worst_centre_error_pct": 3.0},
        "cell_rise": {"grid": [12, 12], "worst_centre_error_ps": 1.0, "worst_centre_error_pct": 1.0}}}]}
    found = bench.limit_tables(status)
    assert [(name, percent) for name, _, percent in found] == [("A->Y negative_unate cell_fall", 3.0)]
    assert found[0][1] == pytest.approx(-12.5e-12)
    with pytest.raises(bench.BenchError, match="garbled status file"):
        bench.limit_tables({"arcs": [{"arc": "A->Y", "tables": {"cell_fall": {"grid": [13, 13]}}}]})
    with pytest.raises(bench.BenchError, match="garbled status file"):
        bench.limit_tables({})


def test_missing_or_garbled_status_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read the status file"):
        bench.read_status(tmp_path / "none.status.json")
    (tmp_path / "bad.status.json").write_text("{not json")
    with pytest.raises(bench.BenchError, match="cannot read the status file"):
        bench.read_status(tmp_path / "bad.status.json")


def test_median_of_repeated_timings_in_any_order():
    assert bench.median_seconds([3.0, 1.0, 2.0]) == 2.0
    assert bench.median_seconds([1.0, 3.0, 2.0]) == 2.0
    assert bench.median_seconds([5.0]) == 5.0
    with pytest.raises(bench.BenchError, match="no timed run"):
        bench.median_seconds([])


def test_repeat_below_one_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "--repeat", "0"], capture_output=True, text=True)
    assert result.returncode == 2 and "--repeat 0 must be at least 1" in result.stderr
