import argparse
import dataclasses
from pathlib import Path

import pytest

from basefetnet import proof, reference

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "proof"
SAMPLE = ROOT / "liberty" / "tt" / "sky130_fd_sc_hd__clkinv_8.lib"
NETLISTS = ROOT / "netlists" / "c"
INVERTER = "sky130_fd_sc_hd__clkinv_8"

# clkinv_8 at the middle of its power grid (slew 122.474 ps, load 26.2825 fF), in joules
LOAD = 26.2825e-15
VDD = 1.8
LIBRARY = {"rise": 1.06150859e-13, "fall": -6.65875309e-14}             # the committed sample
NGSPICE = {"rise": 1.0604578539890305e-13, "fall": -6.656633178596342e-14}  # foundry models, c netlist


@pytest.fixture(scope="module")
def shared_cache(tmp_path_factory):
    """One cache for the module, so that the clkinv_8 runs are simulated once."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("BASEFETNET_CACHE", str(tmp_path_factory.mktemp("cache")))
        yield


@pytest.fixture
def work(tmp_path, monkeypatch, shared_cache):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run_command(argv, capsys):
    parser = argparse.ArgumentParser(prog="basefetnet")
    proof.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(argv)
    try:
        status = args.func(args)
    except proof.ERRORS as error:
        print(f"basefetnet proof: error: {error}")
        status = 2
    return status, capsys.readouterr().out


def power(library, cells="cells.txt", pending="pending", *more):
    return ["proof", "power", str(library), "--cells", str(CASES / cells), "--corner", "tt",
            "--netlists", str(NETLISTS), "--pending", str(CASES / pending), "--jobs", "1", *more]


def edited_sample(folder, old, new):
    text = SAMPLE.read_text()
    assert old in text
    path = Path(folder) / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def judge(ours, sides=(NGSPICE,)):
    return {edge: proof.judge_edge(edge, ours[edge], list(sides)) for edge in proof.EDGES}


# SPLIT CHECK

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_bound_is_ten_percent_of_the_cycle(edge, share, passes):
    sides = [{"rise": 1.0e-13, "fall": -0.6e-13}]
    ours = sides[0][edge] + share * 0.4e-13
    split = proof.judge_edge(edge, ours, sides)
    assert split.passed is passes
    assert split.share == pytest.approx(share)
    assert split.cycle == pytest.approx(0.4e-13)


def test_library_sample_against_ngspice_passes():
    assert all(split.passed for split in judge(LIBRARY).values())


def test_swapped_edges_fail():
    swapped = {"rise": LIBRARY["fall"], "fall": LIBRARY["rise"]}
    assert not any(split.passed for split in judge(swapped).values())


def test_missing_load_share_fails():
    share = 0.5 * LOAD * VDD ** 2
    without = {edge: LIBRARY[edge] + share for edge in proof.EDGES}
    assert not any(split.passed for split in judge(without).values())


def test_mean_over_side_states():
    sides = [{"rise": 1.2e-13, "fall": -0.6e-13}, {"rise": 0.8e-13, "fall": -0.6e-13}]
    assert proof.judge_edge("rise", 1.0e-13, sides).passed
    assert not proof.judge_edge("rise", 1.2e-13, sides).passed


def test_failed_or_missing_values_fail():
    assert not proof.judge_edge("rise", float("nan"), [NGSPICE]).passed
    assert not proof.judge_edge("fall", -6.6e-14, [{"rise": float("nan"), "fall": -6.6e-14}]).passed
    with pytest.raises(proof.ProofError, match="no side state"):
        proof.judge_edge("rise", 1e-13, [])


def test_worst_in_both_orders():
    small = proof.judge_edge("rise", 1.01e-13, [{"rise": 1e-13, "fall": -0.6e-13}])
    large = proof.judge_edge("fall", -0.65e-13, [{"rise": 1e-13, "fall": -0.6e-13}])
    assert proof.worst([small, large]) == 1
    assert proof.worst([large, small]) == 0
    failed = dataclasses.replace(small, share=float("nan"))
    assert proof.worst([large, failed]) == 1


# COMMAND

def test_clkinv_8_sample_passes_and_skips_its_pending_cell(work, capsys):
    status, out = run_command(power(SAMPLE), capsys)
    assert status == 0, out
    assert "skipped sky130_fd_sc_hd__nand2_1" in out
    assert "related A  when -  rise_power  slew 122.5 ps  load 26.28 fF" in out
    assert out.count("  pass") == 2
    assert "energy split: all 2 tables within 10%" in out


def test_swapped_tables_in_a_copy_of_the_sample_fail(work, capsys):
    swapped = edited_sample(work, "rise_power (", "swap_power (")
    text = swapped.read_text().replace("fall_power (", "rise_power (")
    swapped.write_text(text.replace("swap_power (", "fall_power ("))
    status, out = run_command(power(swapped), capsys)
    assert status == 1
    assert out.count("  FAIL") == 2
    assert "FAIL energy split: 2 of 2 tables" in out


def test_failed_ngspice_point_fails(work, capsys, monkeypatch):
    measured = reference.timing

    def failing(*args, **kwargs):
        result = measured(*args, **kwargs)
        result.ok["fall"][0] = False
        result.reason["fall"][0] = "made to fail"
        return result

    monkeypatch.setattr(reference, "timing", failing)
    status, out = run_command(power(SAMPLE), capsys)
    assert status == 1
    assert "ngspice failed: made to fail  FAIL" in out
    assert "FAIL energy split" in out


def test_missing_cell_without_its_pending_row_fails(work, capsys):
    status, out = run_command(power(SAMPLE, pending="pending_empty"), capsys)
    assert status == 2
    assert "no cell sky130_fd_sc_hd__nand2_1" in out
    assert "basefetnet:liberty:sky130_fd_sc_hd__nand2_1/tt/present" in out


def test_missing_or_garbled_library_fails(work, capsys):
    status, out = run_command(power(work / "none.lib"), capsys)
    assert status == 2 and "none.lib not found" in out

    garbled = edited_sample(work, "  nom_voltage : 1.8 ;", "  nom_voltage 1.8 ;")
    line = garbled.read_text().splitlines().index("  nom_voltage 1.8 ;") + 1
    status, out = run_command(power(garbled), capsys)
    assert status == 2 and f"edited.lib:{line}:" in out


def test_table_that_is_not_two_dimensional_fails(work, capsys):
    one_axis = edited_sample(work, "    variable_2 : total_output_net_capacitance ;\n"
                                   "    index_1 (\"1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0\") ;",
                             "    index_1 (\"1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0\") ;")
    line = next(number for number, text in enumerate(one_axis.read_text().splitlines(), 1)
                if text.strip().startswith("rise_power"))
    status, out = run_command(power(one_axis), capsys)
    assert status == 2 and f"rise_power at line {line} is not a 2-D table" in out


def test_missing_netlist_and_kit_fail(work, capsys):
    argv = power(SAMPLE)
    argv[argv.index("--netlists") + 1] = str(work)
    status, out = run_command(argv, capsys)
    assert status == 2 and f"netlist {work}/{INVERTER}.spice not found" in out

    status, out = run_command(power(SAMPLE, "cells.txt", "pending", "--kit", "nokit"), capsys)
    assert status == 2 and "kit 'nokit' not found" in out


def test_arc_without_its_table_fails_unless_left_out(work, capsys):
    text = SAMPLE.read_text()
    start, end = text.index("      internal_power () {"), text.index("      timing () {")
    bare = work / "bare.lib"
    bare.write_text(text[:start] + text[end:])
    status, out = run_command(power(bare), capsys)
    assert status == 2 and "has no internal_power of Y related to A" in out

    status, out = run_command(power(bare, pending="pending_arc"), capsys)
    assert status == 2 and "holds no internal_power table" in out
