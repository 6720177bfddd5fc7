import argparse
import json

import numpy as np
import pytest

from basefetnet import accept, liberty, reference
from basefetnet.accept import AcceptError

CELL = "sky130_fd_sc_hd__clkinv_8"


def judged(ours_ps, reference_ps, item="A->Y negative_unate cell_fall"):
    ours = np.array(ours_ps) * 1e-12
    truth = np.array(reference_ps) * 1e-12
    passed = np.array([reference.within(o, r) for o, r in zip(ours, truth)])
    points = [(10e-12 * (k + 1), 1e-15) for k in range(len(ours))]
    return reference.Judged(CELL, item, "timing", points, ours, truth, passed, [""] * len(ours))


def test_worst_point_is_the_one_furthest_past_its_bound_in_both_orders():
    # 3 ps on 100 ps is past 2 ps but inside 5%; 9 ps on 100 ps is 1.8 bounds; 3 ps on 10 ps is 1.5 bounds
    first = judged([103.0, 109.0, 13.0], [100.0, 100.0, 10.0])
    second = judged([13.0, 109.0, 103.0], [10.0, 100.0, 100.0])
    assert "+9 ps" in accept.worst_timing([first]) and "+9 ps" in accept.worst_timing([second])
    assert accept.summary([judged([100.0], [100.0])]) == ""


def setup_cell(folder, left_out=()):
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / f"{CELL}.lib").write_text("library (x) { }\n")
    (folder / "tt" / f"{CELL}.status.json").write_text(json.dumps({"cell": CELL, "left_out": list(left_out)}))


def fake_compare(values):
    def compare(library, cells, netlists, corner, kit=None, jobs=1):
        return [judged(*values)], [], None, 1, 0.1
    return compare


def test_a_cell_that_misses_is_set_aside_and_recorded(tmp_path, monkeypatch):
    setup_cell(tmp_path)
    monkeypatch.setattr(reference, "compare_library", fake_compare(([106.0], [100.0])))
    monkeypatch.setattr(reference, "accuracy_report", lambda *args: "report\n")
    rejected = accept.accept([CELL], "tt", tmp_path, "netlists/c", 1, None, tmp_path / "report.md", "cmd")
    assert list(rejected) == [CELL]
    assert not (tmp_path / "tt" / f"{CELL}.lib").exists()
    assert (tmp_path / "tt" / f"{CELL}.lib.rejected").exists()
    status = json.loads((tmp_path / "tt" / f"{CELL}.status.json").read_text())
    assert status["left_out"][0]["item"] == f"{CELL}/tt/present"
    assert "+6 ps" in status["left_out"][0]["reason"]
    assert "Left out" in (tmp_path / "report.md").read_text()


def test_a_cell_within_bounds_stays(tmp_path, monkeypatch):
    setup_cell(tmp_path)
    monkeypatch.setattr(reference, "compare_library", fake_compare(([101.0], [100.0])))
    monkeypatch.setattr(reference, "accuracy_report", lambda *args: "report\n")
    assert accept.accept([CELL], "tt", tmp_path, "netlists/c", 1, None, tmp_path / "report.md", "cmd") == {}
    assert (tmp_path / "tt" / f"{CELL}.lib").exists()


def test_missing_status_or_library_fails(tmp_path):
    with pytest.raises(AcceptError, match="no status file"):
        accept.accept([CELL], "tt", tmp_path, "netlists/c", 1, None, tmp_path / "r.md", "cmd")
    setup_cell(tmp_path)
    (tmp_path / "tt" / f"{CELL}.lib").unlink()
    with pytest.raises(AcceptError, match="names nothing left out"):
        accept.accept([CELL], "tt", tmp_path, "netlists/c", 1, None, tmp_path / "r.md", "cmd")


def test_merge_of_a_corner_whose_cells_were_all_left_out_keeps_the_header(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / f"{CELL}.status.json").write_text(json.dumps({"cell": CELL, "left_out": [{"item": "x"}]}))
    args = argparse.Namespace(corner="tt", out=str(tmp_path), kit="sky130A")
    assert liberty.run_merge(args) == 0
    text = (tmp_path / "basefetnet__tt_025C_1v80.lib").read_text()
    assert 'library ("basefetnet__tt_025C_1v80")' in text and "cell (" not in text
