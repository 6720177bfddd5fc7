import json
from pathlib import Path

SIGNOFF_NAME = "basefetnet"


class PendingError(Exception):
    pass


ERRORS = (PendingError,)


def read_rows(path):
    """Rows of a pending list as {key: reason}; a row without a reason fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def row_key(item):
    """The pending key that must name a left-out item of `lib`.

    A whole cell uses signoff's own key, because signoff's liberty check then misses the
    cell. A single arc uses a key of the project's own.
    """
    if item.endswith("/present"):
        return f"{SIGNOFF_NAME}:liberty:{item}"
    return f"lib:{item}"


def item_of(key):
    """The left-out item that a pending key names, or None for a key that `lib` does not own."""
    prefix = f"{SIGNOFF_NAME}:liberty:"
    if key.startswith(prefix) and key.endswith("/present"):
        return key[len(prefix):]
    if key.startswith("lib:"):
        return key[len("lib:"):]
    return None


def read_status(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no status file; the cell was not characterised")
    try:
        status = json.loads(path.read_text())
        items = [entry["item"] for entry in status["left_out"]]
        reasons = [entry["reason"] for entry in status["left_out"]]
    except (ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{path}: garbled status file ({error})")
    if status.get("cell") != path.name.removesuffix(".status.json"):
        raise PendingError(f"{path}: status file of cell {status.get('cell')!r}")
    return list(zip(items, reasons))


def check(cells, corner, folder, pending):
    """Problems (strings) between the left-out items of `lib` and the committed pending list."""
    rows = read_rows(pending)
    left_out = {}
    for cell in cells:
        for item, reason in read_status(Path(folder) / f"{cell}.status.json"):
            left_out[row_key(item)] = reason
    problems = [f"{key}: left out ({reason}) but not listed in {pending}"
                for key, reason in sorted(left_out.items()) if key not in rows]
    for key in sorted(rows):
        item = item_of(key)
        if item is None or key in left_out:
            continue
        parts = item.split("/")
        if len(parts) == 3 and parts[0] in cells and parts[1] == corner:
            problems.append(f"{key}: listed in {pending} but no longer left out; remove the row")
    return problems, left_out


def command(args):
    from .characterize import read_cells
    cells = read_cells(args.cells)
    folder = Path(args.out) / args.corner
    problems, left_out = check(cells, args.corner, folder, args.pending)
    for key, reason in sorted(left_out.items()):
        print(f"left out: {key}  {reason}")
    for problem in problems:
        print(f"MISMATCH {problem}")
    print(f"{len(cells)} cells, {len(left_out)} left out, {len(problems)} mismatches with {args.pending}")
    return 1 if problems else 0


def register(subparsers):
    parser = subparsers.add_parser("check-pending", help="compare what lib left out with signoff/pending")
    parser.add_argument("--cells", default="cells.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--pending", default="signoff/pending")
    parser.set_defaults(func=command)
