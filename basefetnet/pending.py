import json
import re
import shlex
import tomllib
from pathlib import Path

SIGNOFF_NAME = "basefetnet"
ARC_ITEM = re.compile(r"^([^/\s]+)/([^/\s]+)/([^/\s>-]+)->([^/\s>-]+)$")

# Our own accuracy gates, which may never stand on the pending list once built, by the
# `proof` subcommand that runs each
OWN_GATES = {"power": "internal energy per edge", "export": "the exported model", "paths": "timed paths"}
GATES = ("power",)              # the own accuracy gates built so far, by subcommand


class PendingError(Exception):
    pass


ERRORS = (PendingError,)


# THE CELL LIST

def read_cells(path):
    """Cell names of a cell list, one a line; `#` starts a comment. An empty or garbled list fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"cell list {path} not found")
    cells = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1:
            raise PendingError(f"{path}:{number}: expected one cell name, found {text!r}")
        cells.append(text)
    if not cells:
        raise PendingError(f"{path}: lists no cell")
    return cells


# THE LIST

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
    """The pending key that names a left-out item of `lib`.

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


def listed_for(rows, cell, corner):
    """What the list leaves out of one cell at one corner: the cell's own row reason (or None), and
    {(related, output): reason} for its listed arcs. A `lib:` row that names no arc fails."""
    whole = rows.get(row_key(f"{cell}/{corner}/present"))
    arcs = {}
    for key, reason in rows.items():
        item = item_of(key)
        if item is None or item.endswith("/present"):
            continue
        match = ARC_ITEM.match(item)
        if not match:
            raise PendingError(f"row {key!r} names no arc; expected lib:CELL/CORNER/RELATED->OUTPUT")
        if match.group(1) == cell and match.group(2) == corner:
            arcs[(match.group(3), match.group(4))] = reason
    return whole, arcs


def own_gate_rows(rows, built):
    """Rows that name one of our own accuracy gates. A gate that is not built yet may stand only as
    its plan row (plan:proof:NAME); once built, no row may name it."""
    problems = []
    for key in sorted(rows):
        words = key.split(":")
        for gate, title in OWN_GATES.items():
            if "proof" not in words or gate not in words[words.index("proof") + 1:]:
                continue
            if gate in built:
                problems.append(f"{key}: names our own gate 'proof {gate}' ({title}), which must pass in CI and "
                                "may not stand on the list")
            elif key != f"plan:proof:{gate}":
                problems.append(f"{key}: names our own gate 'proof {gate}' ({title}); until it is built only "
                                f"the row plan:proof:{gate} may stand")
    return problems


# FAULTS

def fault_targets(config):
    """{fault name: [(cell, corner, related, output)]}, the arcs that each [[fault]] build of a signoff
    configuration characterises with `lib --arcs`. A fault without a name is named by its patch."""
    config = Path(config)
    if not config.is_file():
        raise PendingError(f"{config}: no signoff configuration")
    try:
        entries = tomllib.loads(config.read_text()).get("fault", [])
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config}: garbled configuration ({error})") from None
    targets = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise PendingError(f"{config}: fault entry {number} is not a table")
        name = entry.get("name") or (Path(entry["patch"]).stem if entry.get("patch") else None)
        if not name:
            raise PendingError(f"{config}: fault entry {number} has neither a name nor a patch")
        try:
            words = shlex.split(str(entry.get("build", "")))
        except ValueError as error:
            raise PendingError(f"{config}: fault {name}: garbled build command ({error})") from None
        corner = words[words.index("--corner") + 1] if "--corner" in words[:-1] else "tt"
        arcs = []
        for k, word in enumerate(words):
            if word != "--arcs":
                continue
            for text in words[k + 1:]:
                if text.startswith("--") or text in ("&&", ";", "||"):
                    break
                parts = text.split(":")
                if len(parts) not in (3, 4) or not all(parts):
                    raise PendingError(f"{config}: fault {name}: --arcs {text!r} is not CELL:RELATED:OUTPUT "
                                       "or CELL:RELATED:OUTPUT:EDGE")
                arcs.append((parts[0], corner, parts[1], parts[2]))
        targets.setdefault(name, []).extend(arcs)
    return targets


def fault_key(name):
    return f"{SIGNOFF_NAME}:faults:{name}"


def listed_fault_problems(rows, targets, pending):
    """A fault whose target arc (or the target's cell) is listed cannot be caught, because `lib` never
    builds a listed arc, so the fault must stand on the list by name until its target passes."""
    problems = []
    for name, arcs in sorted(targets.items()):
        listed = [f"{cell}/{corner}/{related}->{output}" for cell, corner, related, output in arcs
                  if row_key(f"{cell}/{corner}/{related}->{output}") in rows
                  or row_key(f"{cell}/{corner}/present") in rows]
        if listed and fault_key(name) not in rows:
            problems.append(f"{fault_key(name)}: the fault's target {', '.join(listed)} is listed in {pending}, "
                            "so its build writes no table for it; the fault must stand on the list by name until "
                            "its target passes")
    return problems


# STATUS FILES

def left_out(status, item, reason, point=None, listed=False):
    """Record in a cell's status that `lib` left an item out, with the reason, the point that failed
    and whether signoff/pending lists it; `read_status` reads these entries back."""
    entry = {"item": item, "reason": reason, "listed": listed}
    if point is not None:
        entry["point"] = point
    status["left_out"].append(entry)


def read_status(path):
    """A cell's status file as written by `lib`, checked for the fields that this check reads."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no status file; the cell was not characterised")
    try:
        status = json.loads(path.read_text())
        entries = [(str(entry["item"]), str(entry["reason"]), bool(entry.get("listed", False)), entry.get("point"))
                   for entry in status["left_out"]]
        written = {record["item"] for record in status["arcs"] if record["written"]}
        requested = list(status["requested"])
        library = status["library"]
    except (ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{path}: garbled status file ({type(error).__name__}: {error})")
    if status.get("cell") != path.name.removesuffix(".status.json"):
        raise PendingError(f"{path}: status file of cell {status.get('cell')!r}")
    return {"left_out": entries, "written": written, "requested": requested, "library": library}


def point_text(point):
    if not point:
        return "no single point"
    if "input_state" in point:
        return f"DC solution of input state {point['input_state']}"
    return (f"output {point.get('output_edge')}, side {point.get('side')}, slew {point.get('slew_ps')} ps, "
            f"load {point.get('load_ff')} fF")


# CHECK

def check(cells, corner, folder, pending, built=(), config=None):
    """Problems (strings) between what `lib` left out and the committed pending list.

    Every requested arc with no table needs a row, the cell's own or the arc's, and is a delay
    error without one. A row must not name an arc or cell that has a table or a library. With a
    signoff configuration, a fault whose target is listed needs its own row.
    """
    rows = read_rows(pending)
    problems = own_gate_rows(rows, built)
    if config is not None:
        problems += listed_fault_problems(rows, fault_targets(config), pending)
    omitted = {}
    statuses = {}
    for cell in cells:
        status = read_status(Path(folder) / f"{cell}.status.json")
        statuses[cell] = status
        whole = row_key(f"{cell}/{corner}/present")
        for item, reason, listed, point in status["left_out"]:
            key = row_key(item)
            omitted[key] = reason
            if key in rows or whole in rows:
                continue
            if item.endswith("/present"):
                subject = f"{cell} has no library, so {', '.join(status['requested'])} have no table,"
            else:
                subject = f"{item} has no table"
            problems.append(f"delay error: {subject} and {pending} has no row {key} "
                            f"(at {point_text(point)}: {reason})")

    for key in sorted(rows):
        item = item_of(key)
        if item is None:
            continue
        parts = item.split("/")
        if len(parts) != 3 or parts[0] not in statuses or parts[1] != corner:
            continue
        status = statuses[parts[0]]
        if parts[2] == "present" and status["library"]:
            problems.append(f"{key}: listed in {pending} but the cell has a library; remove the row")
        elif item in status["written"]:
            problems.append(f"{key}: listed in {pending} but the arc has a table; remove the row")
    return problems, omitted


def command(args):
    cells = read_cells(args.cells)
    folder = Path(args.out) / args.corner
    problems, omitted = check(cells, args.corner, folder, args.pending, GATES, args.config)
    for key, reason in sorted(omitted.items()):
        print(f"left out: {key}  {reason}")
    for problem in problems:
        print(f"MISMATCH {problem}")
    print(f"{len(cells)} cells, {len(omitted)} left out, {len(problems)} mismatches with {args.pending}")
    return 1 if problems else 0


def register(subparsers):
    parser = subparsers.add_parser("check-pending", help="compare what lib left out with signoff/pending")
    parser.add_argument("--cells", default="cells.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/basefetnet.toml",
                        help="signoff configuration whose [[fault]] builds name their target arcs")
    parser.set_defaults(func=command)
