import ast
import hashlib
import json
import re
from pathlib import Path

from . import pending

PACKAGE = Path(__file__).resolve().parent
ROOT_MODULE = "characterize"
LINE = re.compile(r"^/\* sha256 ([0-9a-f]{64}) (\S+) \*/$")


class StampError(Exception):
    pass


ERRORS = (StampError,)


# WHAT A LIBRARY COMES FROM

def imported_modules(path):
    """Names of the package's own modules that one source file imports, at any depth of the file."""
    tree = ast.parse(path.read_text(), str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module == "basefetnet":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("basefetnet."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("basefetnet."))
    return {name for name in found if (path.parent / f"{name}.py").is_file()}


def sources(package=PACKAGE, root=ROOT_MODULE):
    """The solver and characterisation sources: every module that `lib` can run, found by
    following the package's own imports from the characterisation module, and every SPICE
    deck template. Magic's template is left out, because the netlist's own hash covers it."""
    package = Path(package)
    seen, waiting = set(), [root]
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        path = package / f"{name}.py"
        if not path.is_file():
            raise StampError(f"source {path} not found")
        seen.add(name)
        waiting.extend(imported_modules(path) - seen)
    files = [package / f"{name}.py" for name in sorted(seen)]
    return files + sorted((package / "decks").glob("*.sp"))


def networks(cell, netlist, models):
    """The cell-geometry network file of every device geometry of a cell netlist."""
    from . import network
    from . import netlist as netlists
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StampError(f"netlist {netlist} not found")
    ports = netlists.subckt_ports(netlist, cell)
    if ports is None:
        raise StampError(f"{netlist}: no .subckt {cell}")
    found = set()
    for device in netlists.instance_devices(netlist, cell, ports):
        (w, l, *_), _ = device.finger()
        found.add(network.geometry_path(models, device.model, l, w))
    return sorted(found)


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise StampError(f"{path} not found, so it cannot be stamped")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def label(path, root):
    """A stamped file's name: relative to the project folder for the project's files."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def stamp(cell, netlist, models, root=".", package=PACKAGE):
    """{file: SHA-256} of the networks, the netlist and the sources that make a cell's library."""
    files = networks(cell, netlist, models) + [Path(netlist)] + sources(package)
    return {label(path, root): digest(path) for path in files}


def comment_lines(stamp):
    return [f"/* sha256 {value} {name} */" for name, value in sorted(stamp.items())]


def read_library_stamp(path):
    """The stamp in the header comment of a library, which must open the file."""
    path = Path(path)
    if not path.is_file():
        raise StampError(f"{path} not found")
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("/*"):
            break
        match = LINE.match(line)
        if match:
            if match.group(2) in found:
                raise StampError(f"{path}: {match.group(2)} is stamped twice")
            found[match.group(2)] = match.group(1)
        elif line.startswith("/* sha256"):
            raise StampError(f"{path}: garbled stamp line {line!r}")
    if not found:
        raise StampError(f"{path}: no stamp in its header comment")
    return found


def read_status(path):
    """A status file whose stamp is read and checked."""
    path = Path(path)
    if not path.is_file():
        raise StampError(f"{path} not found")
    try:
        status = json.loads(path.read_text())
        found = status["stamp"]
    except (ValueError, KeyError, TypeError) as error:
        raise StampError(f"{path}: no readable stamp ({type(error).__name__}: {error})") from None
    if not isinstance(found, dict) or not found or not all(
            isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value) for value in found.values()):
        raise StampError(f"{path}: garbled stamp")
    return status


# CHECK

def differences(recorded, current):
    """Lines naming each file whose recorded hash differs from the tree's, is missing or is extra."""
    lines = []
    for name in sorted(set(recorded) | set(current)):
        if name not in recorded:
            lines.append(f"{name} is not in the stamp")
        elif name not in current:
            lines.append(f"{name} is stamped but no longer makes the library")
        elif recorded[name] != current[name]:
            lines.append(f"{name} has changed since (stamped {recorded[name][:12]}, now {current[name][:12]})")
    return lines


def check(cells, corner, folder, netlists, models, root="."):
    """Problems of the committed per-cell libraries of `folder`/CORNER against the tree.

    Every cell of the list needs its status file, and its library unless the status says that
    the cell was left out. The stamps of both must equal the stamp of the current tree.
    """
    problems = []
    for cell in cells:
        status_path = Path(folder) / corner / f"{cell}.status.json"
        library = Path(folder) / corner / f"{cell}.lib"
        try:
            status = read_status(status_path)
            recorded = status["stamp"]
            if status.get("selected") != "every arc":
                raise StampError(f"{status_path} holds only {status.get('selected')}; `make` characterises every arc")
            if status.get("library") is not None or library.is_file():
                if read_library_stamp(library) != recorded:
                    problems.append(f"{cell}: the stamps of {library} and {status_path} differ")
            current = stamp(cell, Path(netlists) / f"{cell}.spice", models, root)
        except StampError as error:
            problems.append(f"{cell}: {error}")
            continue
        for line in differences(recorded, current):
            problems.append(f"{cell}: stale library, {line}; run make to characterise it again")
    return problems


def command(args):
    cells = pending.read_cells(args.cells)
    problems = check(cells, args.corner, args.committed, args.netlists, args.models)
    for problem in problems:
        print(f"STALE {problem}")
    print(f"{len(cells)} committed libraries in {Path(args.committed) / args.corner}, {len(problems)} problems")
    return 1 if problems else 0


def register(subparsers):
    parser = subparsers.add_parser("check-stamps", help="fail when a committed library's stamp differs from the tree")
    parser.add_argument("--cells", default="cells.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--committed", default="liberty", help="folder of the committed per-cell libraries")
    parser.add_argument("--netlists", default="netlists/c")
    parser.add_argument("--models", default="models")
    parser.set_defaults(func=command)
