import json
import tomllib
from pathlib import Path

import pytest

from basefetnet import pending
from basefetnet.pending import PendingError

CELL = "sky130_fd_sc_hd__clkinv_8"
ROOT = Path(__file__).resolve().parent.parent
POINT = {"output_edge": "fall", "side": "no side input", "slew_ps": 1500.0, "load_ff": 6.0}


def test_cell_list_reading(tmp_path):
    nand = "sky130_fd_sc_hd__nand2_1"
    cells = tmp_path / "cells.txt"
    cells.write_text(f"# cells\n{CELL}  # first\n\n{nand}\n")
    assert pending.read_cells(cells) == [CELL, nand]
    cells.write_text(f"{CELL} {nand}\n")
    with pytest.raises(PendingError, match="cells.txt:1"):
        pending.read_cells(cells)
    cells.write_text("# nothing\n")
    with pytest.raises(PendingError, match="lists no cell"):
        pending.read_cells(cells)
    with pytest.raises(PendingError, match="not found"):
        pending.read_cells(tmp_path / "missing.txt")


def test_left_out_entries_read_back(tmp_path):
    status = {"cell": CELL, "left_out": [], "arcs": [], "requested": ["A->Y"], "library": None}
    pending.left_out(status, f"{CELL}/tt/present", "no point converged", point=POINT)
    pending.left_out(status, f"{CELL}/tt/A->Y", "listed in signoff/pending: slow", listed=True)
    path = tmp_path / f"{CELL}.status.json"
    path.write_text(json.dumps(status))
    assert pending.read_status(path)["left_out"] == [
        (f"{CELL}/tt/present", "no point converged", False, POINT),
        (f"{CELL}/tt/A->Y", "listed in signoff/pending: slow", True, None)]


def write_status(folder, left_out=(), written=("A->Y",), cell=CELL, library=True):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.status.json"
    arcs = [{"arc": f"{arc} negative_unate", "item": f"{cell}/tt/{arc}", "written": True} for arc in written]
    path.write_text(json.dumps({"cell": cell, "left_out": list(left_out), "arcs": arcs, "requested": ["A->Y"],
                                "library": f"build/lib/tt/{cell}.lib" if library else None}))
    return path


def write_pending(path, rows):
    path.write_text("".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


def failed_arc(listed=False):
    return {"item": f"{CELL}/tt/A->Y", "reason": "output fall, side no side input, slew 1500 ps, load 6 fF: "
            "solver failed: Newton did not converge", "listed": listed, "point": POINT}


# LEFT OUT ITEMS

def test_nothing_left_out_and_nothing_listed(tmp_path):
    write_status(tmp_path / "tt")
    listed = write_pending(tmp_path / "pending", [("plan:corners:ss", "not built yet")])
    problems, left_out = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [] and left_out == {}


def test_arc_without_table_or_row_is_a_delay_error_naming_the_point(tmp_path):
    write_status(tmp_path / "tt", [failed_arc()], written=())
    listed = write_pending(tmp_path / "pending", [])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert len(problems) == 1
    assert problems[0].startswith(f"delay error: {CELL}/tt/A->Y has no table")
    assert "output fall, side no side input, slew 1500.0 ps, load 6.0 fF" in problems[0]
    assert "Newton did not converge" in problems[0]
    write_pending(listed, [(f"lib:{CELL}/tt/A->Y", "solver fails at 1.5 ns and 6 fF")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_cell_without_library_needs_signoffs_key(tmp_path):
    entry = {"item": f"{CELL}/tt/present", "reason": "DC solution for !A failed: singular",
             "point": {"input_state": "!A"}}
    write_status(tmp_path / "tt", [entry], written=(), library=False)
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/tt/A->Y", "an arc row does not cover the cell")])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [f"delay error: {CELL} has no library, so A->Y have no table, and {listed} has no row "
                        f"basefetnet:liberty:{CELL}/tt/present (at DC solution of input state !A: "
                        "DC solution for !A failed: singular)"]
    write_pending(listed, [(f"basefetnet:liberty:{CELL}/tt/present", "leakage DC fails")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_cell_row_covers_its_arcs(tmp_path):
    write_status(tmp_path / "tt", [failed_arc(), {"item": f"{CELL}/tt/present", "reason": "every arc was left out"}],
                 written=(), library=False)
    listed = write_pending(tmp_path / "pending", [(f"basefetnet:liberty:{CELL}/tt/present", "cell_fall 6.1%")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_arc_listed_when_lib_ran_but_no_longer_is_a_delay_error(tmp_path):
    write_status(tmp_path / "tt", [failed_arc(listed=True)], written=())
    listed = write_pending(tmp_path / "pending", [])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert len(problems) == 1 and problems[0].startswith("delay error")


# STALE ROWS

def test_row_naming_an_arc_with_a_table_fails(tmp_path):
    write_status(tmp_path / "tt")
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/tt/A->Y", "failed points")])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [f"lib:{CELL}/tt/A->Y: listed in {listed} but the arc has a table; remove the row"]


def test_row_naming_a_cell_with_a_library_fails(tmp_path):
    write_status(tmp_path / "tt")
    listed = write_pending(tmp_path / "pending", [(f"basefetnet:liberty:{CELL}/tt/present", "x")])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [f"basefetnet:liberty:{CELL}/tt/present: listed in {listed} but the cell has a library; "
                        "remove the row"]


def test_rows_of_other_corners_and_cells_are_not_judged(tmp_path):
    write_status(tmp_path / "tt")
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/ss/A->Y", "not built yet"),
                                                  ("basefetnet:liberty:sky130_fd_sc_hd__nor3_4/tt/present", "x")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


# LISTED FOR LIB

def test_listed_for_takes_the_cells_rows_at_its_corner():
    rows = {f"basefetnet:liberty:{CELL}/tt/present": "whole cell", f"lib:{CELL}/tt/A->Y": "one arc",
            f"lib:{CELL}/ss/A->Y": "other corner", "lib:sky130_fd_sc_hd__nor3_4/tt/A->Y": "other cell",
            "plan:corners:ss": "not built yet"}
    assert pending.listed_for(rows, CELL, "tt") == ("whole cell", {("A", "Y"): "one arc"})
    assert pending.listed_for(rows, CELL, "ff") == (None, {})


@pytest.mark.parametrize("key", [f"lib:{CELL}/tt/A", f"lib:{CELL}/A->Y", f"lib:{CELL}/tt/A->Y/extra"])
def test_garbled_arc_row_fails(key):
    with pytest.raises(PendingError, match="names no arc"):
        pending.listed_for({key: "reason"}, CELL, "tt")


# OWN GATES

def test_built_gate_may_not_stand_on_the_list():
    rows = {"plan:proof:paths": "not built yet", "proof:export:clkinv_8": "worst 0.7 ps"}
    assert pending.own_gate_rows(rows, built=()) == [
        "proof:export:clkinv_8: names our own gate 'proof export' (the exported model); until it is built only "
        "the row plan:proof:export may stand"]
    problems = pending.own_gate_rows(rows, built=("paths", "export"))
    assert [problem.split(":")[0:3] for problem in problems] == [["plan", "proof", "paths"], ["proof", "export", "clkinv_8"]]
    assert pending.own_gate_rows({"plan:proof:power": "not built yet", "models:heldout": "x"}, built=()) == []


def test_check_fails_on_a_row_naming_a_built_gate(tmp_path):
    write_status(tmp_path / "tt")
    listed = write_pending(tmp_path / "pending", [("basefetnet:proof:power", "fall edge 12% of the cycle")])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed, built=("power",))
    assert len(problems) == 1 and "our own gate 'proof power'" in problems[0]


# FAULTS WHOSE TARGET IS LISTED

BUILD = f"build/venv/bin/python -m basefetnet lib --cells cells.txt --corner tt --arcs {CELL}:A:Y --jobs 2"


def write_config(path, build=BUILD, name='name = "vds_factor_delay"\n'):
    path.write_text('include = "signoff/basefetnet.limits.toml"\n\n[[fault]]\n' + name +
                    'patch = "tests/faults/vds_factor_dropped.patch"\n'
                    f'build = "{build}"\ncommand = "make pending"\nsays = "delay error"\n')
    return path


def test_fault_targets_come_from_the_builds_arcs(tmp_path):
    config = write_config(tmp_path / "basefetnet.toml")
    assert pending.fault_targets(config) == {"vds_factor_delay": [(CELL, "tt", "A", "Y")]}
    build = BUILD.replace("--corner tt", "--corner ss").replace(f"{CELL}:A:Y", f"{CELL}:A:Y {CELL}:B:Y")
    write_config(config, name="", build=f"{build} && true")
    assert pending.fault_targets(config) == {"vds_factor_dropped": [(CELL, "ss", "A", "Y"), (CELL, "ss", "B", "Y")]}
    # An arc limited to one output edge targets the arc
    write_config(config, name="", build=BUILD.replace(f"{CELL}:A:Y", f"{CELL}:A:Y:fall"))
    assert pending.fault_targets(config) == {"vds_factor_dropped": [(CELL, "tt", "A", "Y")]}
    write_config(config, name="", build=BUILD.replace(f"{CELL}:A:Y", f"{CELL}:A:Y:fall:rise"))
    with pytest.raises(PendingError, match="is not CELL:RELATED:OUTPUT or CELL:RELATED:OUTPUT:EDGE"):
        pending.fault_targets(config)


def test_listed_target_needs_its_fault_row(tmp_path):
    write_status(tmp_path / "tt", [failed_arc(listed=True)], written=())
    config = write_config(tmp_path / "basefetnet.toml")
    arc_row = (f"lib:{CELL}/tt/A->Y", "solver fails at 1.5 ns and 6 fF")
    listed = write_pending(tmp_path / "pending", [arc_row])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed, config=config)
    assert problems == [f"basefetnet:faults:vds_factor_delay: the fault's target {CELL}/tt/A->Y is listed in "
                        f"{listed}, so its build writes no table for it; the fault must stand on the list by name "
                        "until its target passes"]

    write_pending(listed, [arc_row, ("basefetnet:faults:vds_factor_delay", "its target A->Y is listed")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed, config=config)[0] == []


def test_listed_cell_covers_the_target_arc_and_an_unlisted_target_needs_no_row():
    targets = {"vds_factor_delay": [(CELL, "tt", "A", "Y")]}
    cell_row = {f"basefetnet:liberty:{CELL}/tt/present": "leakage DC fails"}
    assert len(pending.listed_fault_problems(cell_row, targets, "pending")) == 1
    assert pending.listed_fault_problems({f"basefetnet:liberty:{CELL}/ss/present": "x"}, targets, "pending") == []
    assert pending.listed_fault_problems({f"lib:{CELL}/tt/B->Y": "x"}, targets, "pending") == []


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(PendingError, match="no signoff configuration"):
        pending.fault_targets(tmp_path / "none.toml")
    config = tmp_path / "basefetnet.toml"
    config.write_text("[[fault]\n")
    with pytest.raises(PendingError, match="garbled configuration"):
        pending.fault_targets(config)
    write_config(config, build=BUILD.replace(f"{CELL}:A:Y", f"{CELL}:A"))
    with pytest.raises(PendingError, match="is not CELL:RELATED:OUTPUT"):
        pending.fault_targets(config)
    config.write_text('[[fault]]\ncommand = "make pending"\n')
    with pytest.raises(PendingError, match="neither a name nor a patch"):
        pending.fault_targets(config)


def test_committed_configuration_names_each_faults_targets():
    config = ROOT / "signoff" / "basefetnet.toml"
    targets = pending.fault_targets(config)
    cells = pending.read_cells(ROOT / "cells.txt")
    # a fault whose build characterises must name its arcs; a build that only damages a file names none
    characterising = {entry["name"] for entry in tomllib.loads(config.read_text())["fault"]
                      if "basefetnet lib " in entry.get("build", "")}
    assert characterising and all(targets[name] for name in characterising)
    assert all(cell in cells for arcs in targets.values() for cell, *_ in arcs)


# INPUTS

def test_missing_or_garbled_status_fails(tmp_path):
    listed = write_pending(tmp_path / "pending", [])
    with pytest.raises(PendingError, match="no status file"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)
    (tmp_path / "tt").mkdir()
    path = tmp_path / "tt" / f"{CELL}.status.json"
    path.write_text("{not json")
    with pytest.raises(PendingError, match="garbled status file"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)
    path.write_text(json.dumps({"cell": CELL, "left_out": [], "arcs": [], "library": None}))
    with pytest.raises(PendingError, match="garbled status file.*requested"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)
    write_status(tmp_path / "tt", cell=CELL)
    path.write_text(path.read_text().replace(CELL, "sky130_fd_sc_hd__nor3_4", 1))
    with pytest.raises(PendingError, match="status file of cell"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)


def test_row_without_reason_or_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:corners:ss\n")
    with pytest.raises(PendingError, match="has no reason"):
        pending.read_rows(path)
    path.write_text("plan:corners:ss  a\nplan:corners:ss  b\n")
    with pytest.raises(PendingError, match="listed twice"):
        pending.read_rows(path)
    with pytest.raises(PendingError, match="no pending list"):
        pending.read_rows(tmp_path / "none")


def test_committed_list_gives_lib_a_reading_for_every_cell():
    rows = pending.read_rows(ROOT / "signoff" / "pending")
    for cell in pending.read_cells(ROOT / "cells.txt"):
        whole, arcs = pending.listed_for(rows, cell, "tt")
        assert whole is None or whole.strip()
