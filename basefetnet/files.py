import os
from pathlib import Path


def write_atomic(path, text):
    """Write a text file through a partial file, so a failed run never leaves half of one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def write_or_print(path, text):
    """Write a report to path, or print it when no path is given."""
    if path:
        write_atomic(path, text)
        print(f"wrote {path}")
    else:
        print(text)
