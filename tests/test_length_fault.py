import subprocess
from pathlib import Path

import pytest

from basefetnet import characterize, network, stamp, sweep

ROOT = Path(__file__).parent.parent
CELL = "sky130_fd_sc_hd__a2bb2oi_1"
PATCH = ROOT / "tests" / "faults" / "a2bb2oi_length_doubled.patch"


@pytest.fixture
def patched(tmp_path):
    folder = tmp_path / "netlists" / "c"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.spice").write_text((ROOT / "netlists" / "c" / f"{CELL}.spice").read_text())
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=tmp_path, check=True)
    return folder / f"{CELL}.spice"


def test_the_patch_says_it_is_a_test_bug_and_doubles_one_device(patched):
    assert PATCH.read_text().startswith("Deliberate test bug")
    before = (ROOT / "netlists" / "c" / f"{CELL}.spice").read_text().splitlines()
    after = patched.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    old, new = changed[0]
    assert old.split()[:6] == ["X6", "Y", "a_109_47", "VGND", "VNB", "sky130_fd_pr__nfet_01v8"]
    assert old.endswith(" l=0.15") and new == old.replace(" l=0.15", " l=0.3")


def test_the_patched_cell_characterises_without_a_new_sweep(patched, monkeypatch):
    # Every geometry of the patched cell, the doubled pull-down included, has its committed
    # cell-geometry network, so nothing is swept or refitted before the fault build runs
    def no_sweep(*args, **kwargs):
        raise AssertionError("the fault build swept a device")

    for name in ("run_sweep", "load_sweep"):
        monkeypatch.setattr(sweep, name, no_sweep)
    networks = characterize.GeometryNetworks(ROOT / "models")
    found = characterize.check_networks(CELL, patched, networks)
    assert set(found) == {("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__nfet_01v8", 0.65, 0.3),
                          ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)}
    doubled = network.geometry_path(ROOT / "models", "sky130_fd_pr__nfet_01v8", 0.3, 0.65)
    assert doubled.is_file()
    made = stamp.stamp(CELL, patched, ROOT / "models", ROOT)
    assert "models/nfet_01v8/L0.3_W0.65.npz" in made
    assert "models/nfet_01v8/L0.3_W0.65.npz" not in stamp.stamp(CELL, ROOT / "netlists" / "c" / f"{CELL}.spice",
                                                               ROOT / "models", ROOT)
