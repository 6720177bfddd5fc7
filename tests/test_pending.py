import json

import pytest

from basefetnet import pending
from basefetnet.pending import PendingError

CELL = "sky130_fd_sc_hd__clkinv_8"


def write_status(folder, left_out, cell=CELL):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.status.json"
    path.write_text(json.dumps({"cell": cell, "left_out": left_out}))
    return path


def write_pending(path, rows):
    path.write_text("".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


def test_nothing_left_out_and_nothing_listed(tmp_path):
    write_status(tmp_path / "tt", [])
    listed = write_pending(tmp_path / "pending", [("plan:corners:ss", "not built yet")])
    problems, left_out = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [] and left_out == {}


def test_left_out_cell_must_be_listed_with_signoffs_key(tmp_path):
    write_status(tmp_path / "tt", [{"item": f"{CELL}/tt/present", "reason": "cell_fall 6.1%"}])
    listed = write_pending(tmp_path / "pending", [])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [f"basefetnet:liberty:{CELL}/tt/present: left out (cell_fall 6.1%) but not listed in {listed}"]
    write_pending(listed, [(f"basefetnet:liberty:{CELL}/tt/present", "cell_fall misses ngspice by 6.1%")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_left_out_arc_uses_the_projects_key(tmp_path):
    write_status(tmp_path / "tt", [{"item": f"{CELL}/tt/A->Y", "reason": "failed points"}])
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/tt/A->Y", "failed points at 1.5 ns")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_stale_row_fails(tmp_path):
    write_status(tmp_path / "tt", [])
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/tt/A->Y", "failed points")])
    problems, _ = pending.check([CELL], "tt", tmp_path / "tt", listed)
    assert problems == [f"lib:{CELL}/tt/A->Y: listed in {listed} but no longer left out; remove the row"]


def test_rows_of_other_corners_and_cells_are_not_judged(tmp_path):
    write_status(tmp_path / "tt", [])
    listed = write_pending(tmp_path / "pending", [(f"lib:{CELL}/ss/A->Y", "not built yet"),
                                                  ("basefetnet:liberty:sky130_fd_sc_hd__nor3_4/tt/present", "x")])
    assert pending.check([CELL], "tt", tmp_path / "tt", listed)[0] == []


def test_missing_or_garbled_status_fails(tmp_path):
    listed = write_pending(tmp_path / "pending", [])
    with pytest.raises(PendingError, match="no status file"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / f"{CELL}.status.json").write_text("{not json")
    with pytest.raises(PendingError, match="garbled status file"):
        pending.check([CELL], "tt", tmp_path / "tt", listed)


def test_row_without_reason_or_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:corners:ss\n")
    with pytest.raises(PendingError, match="has no reason"):
        pending.read_rows(path)
    path.write_text("plan:corners:ss  a\nplan:corners:ss  b\n")
    with pytest.raises(PendingError, match="listed twice"):
        pending.read_rows(path)


def test_committed_pending_list_reads():
    rows = pending.read_rows("signoff/pending")
    assert all(reason for reason in rows.values())
