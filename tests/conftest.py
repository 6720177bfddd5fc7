import os
import shutil
from pathlib import Path

import pytest

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cache_folder(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setenv("BASEFETNET_CACHE", str(folder))
    return folder


def kit_copy(tmp_path, files):
    """A partial copy of the sky130A tree under tmp_path, holding only the given relative files."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    for relative in files:
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    return tmp_path
