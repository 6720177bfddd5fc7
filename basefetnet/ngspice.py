import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    pass


ERROR_LINE = re.compile(r"(error|could not|undefined|unknown|not found|aborted|singular|timestep too small|no such)", re.I)


def executable():
    path = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not path:
        raise NgspiceError("ngspice not found on PATH")
    return path


def version():
    """The version line of ngspice, part of every cache key."""
    return _version(executable())


@functools.lru_cache(maxsize=None)
def _version(path):
    result = subprocess.run([path, "-v"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise NgspiceError(f"cannot read the ngspice version from: {result.stdout[:200]!r}")


def deck_hash(text):
    return hashlib.sha256((text + "\n" + version()).encode()).hexdigest()


def run(deck, folder, name="deck.sp", timeout=1800, allow=()):
    """Run a deck in batch mode with one thread in its own folder.

    Returns the standard output. Raises NgspiceError with ngspice's own message when the
    run fails, prints an error line, or times out. `allow` lists regular expressions of
    error-looking lines that a deck expects.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(deck)
    # ngspice is built with OpenMP and defaults to two threads; OMP_NUM_THREADS does not reach it
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable(), "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{path}: ngspice ran past {timeout} s")
    output = result.stdout + result.stderr
    (folder / (path.stem + ".out")).write_text(output)
    problems = [line for line in output.splitlines()
                if ERROR_LINE.search(line) and not any(re.search(pattern, line) for pattern in allow)
                and not line.startswith("Note: ") and "Using SPARSE" not in line]
    if result.returncode != 0 or problems:
        message = "\n".join(problems[:8]) or output[-800:]
        raise NgspiceError(f"{path}: ngspice failed (exit {result.returncode}):\n{message}")
    return output
