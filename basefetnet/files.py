import os
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent


def project_path(relative):
    """A committed input of the project (for example netlists/c) found from the project root, the
    folder that holds this package's source and its pyproject.toml, so that a command reads the
    same input from any working folder."""
    manifest = PROJECT / "pyproject.toml"
    if not manifest.is_file() or 'name = "basefetnet"' not in manifest.read_text():
        raise FileNotFoundError(f"basefetnet is not running from its source tree ({PROJECT} holds no basefetnet "
                                f"pyproject.toml), so {relative} has no default folder; give it as an option")
    return PROJECT / relative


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
