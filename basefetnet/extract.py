import concurrent.futures
import difflib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from .files import write_atomic
from .kit import LIBRARY, Kit

STYLES = ("rc", "c")
TEMPLATE = Path(__file__).resolve().parent / "decks" / "extract.tcl"
NETLISTS = Path("netlists")
RUNS = Path("build/extract")
SIGNOFF_CONFIG = Path("signoff/basefetnet.toml")
TOLERANCE = Decimal("0.001")    # per-net capacitance against signoff, as a fraction
PRIMITIVE = "sky130_fd_pr__"
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
FET = re.compile(r"__(special_)?[np]fet_")

# Hang guards only. A cell takes well under a second once the GDS is read.
MAGIC_TIMEOUT = 600
SIGNOFF_TIMEOUT = 600

# Lines on Magic's error stream that need no attention: the notes of every GDS read
# and our own progress marks
QUIET = (re.compile(r"^CIF file read warning: "), re.compile(r"^basefetnet: extracting "))


class ExtractError(Exception):
    pass


ERRORS = (ExtractError,)


# NUMBERS
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text, where):
    """A SPICE number as an exact Decimal, so that values compare without rounding."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractError(f"{where}: cannot read the number {text!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value = value.scaleb(SUFFIXES[match.group(2).lower()])
    return value.normalize()


def plain(value):
    return format(value.normalize(), "f")


def scientific(value):
    return format(value.normalize(), "e")


def femto(value):
    return f"{float(value) * 1e15:.4f}"


# NETLISTS
@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict        # lower-case name -> Decimal
    text: str           # the parameters as written
    where: str


@dataclass
class Element:
    name: str
    nodes: tuple
    value: Decimal
    where: str


@dataclass
class Netlist:
    source: str
    title: str
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def logical_lines(text, source):
    """Lines with continuations joined, each with the number of its first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"{source}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def is_fet(model):
    return bool(FET.search(model))


def parse_device(tokens, where):
    first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first < 4:
        raise ExtractError(f"{where}: cannot parse device line {' '.join(tokens)!r}")
    nodes, model = tuple(tokens[1:first - 1]), tokens[first - 1]
    params = {}
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise ExtractError(f"{where}: cannot parse parameter {token!r}")
        if key.lower() in params:
            raise ExtractError(f"{where}: parameter {key} given twice")
        params[key.lower()] = spice_number(value, where)
    if is_fet(model):
        if len(nodes) != 4:
            raise ExtractError(f"{where}: {model} needs 4 terminals, has {len(nodes)}")
        missing = [key for key in GEOMETRY if key not in params]
        if missing:
            raise ExtractError(f"{where}: {model} has no {', '.join(missing)}")
    return Device(tokens[0], nodes, model, params, " ".join(tokens[first:]), where)


def parse_netlist(text, source):
    """One flat subcircuit of X devices, resistors and capacitors. Anything else is an error."""
    lines = logical_lines(text, source)
    if not lines or not lines[0][1].startswith("*"):
        raise ExtractError(f"{source}:1: no title line")
    netlist = None
    closed = False
    for number, line in lines[1:]:
        where = f"{source}:{number}"
        tokens = line.split()
        for i, token in enumerate(tokens):
            if token.startswith("$"):
                tokens = tokens[:i]
                break
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{where}: a second .subckt, the netlist must hold one flat cell")
            if len(tokens) < 3:
                raise ExtractError(f"{where}: .subckt with no ports")
            netlist = Netlist(source, lines[0][1], tokens[1], tokens[2:])
            continue
        if head == ".ends":
            if netlist is None or closed:
                raise ExtractError(f"{where}: .ends with no open .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != netlist.name):
                raise ExtractError(f"{where}: cannot parse {line!r}")
            closed = True
            continue
        if netlist is None or closed:
            raise ExtractError(f"{where}: cannot parse {line!r} outside the subcircuit")
        if head[0] == "x":
            netlist.devices.append(parse_device(tokens, where))
        elif head[0] in "rc" and len(tokens) == 4:
            element = Element(tokens[0], (tokens[1], tokens[2]), spice_number(tokens[3], where), where)
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ExtractError(f"{where}: cannot parse {line!r}")
    if netlist is None or not closed:
        raise ExtractError(f"{source}: no complete .subckt ... .ends")
    return netlist


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"netlist missing: {path}")
    return parse_netlist(path.read_text(), str(path))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def node_order(ports):
    index = {port: i for i, port in enumerate(ports)}

    def key(node):
        return (0, index[node], []) if node in index else (1, 0, natural(node))
    return key


# KIT NETLIST
def kit_primitives(kit, cell):
    """Count of kit primitive devices in the kit's own netlist of a cell, by model."""
    path = kit.require(kit.spice)
    bodies = {}
    body = None
    for _, line in logical_lines(path.read_text(), str(path)):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1:
            body = bodies[tokens[1]] = []
        elif tokens and tokens[0].lower() == ".ends":
            body = None
        elif body is not None and tokens and tokens[0][0] in "xX":
            body.append(tokens)

    def count(name, depth):
        if name not in bodies:
            raise ExtractError(f"{path}: no subcircuit {name}")
        if depth > 20:
            raise ExtractError(f"{path}: subcircuit {name} nests too deep")
        total = Counter()
        for tokens in bodies[name]:
            first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
            model = tokens[first - 1]
            if model.startswith(PRIMITIVE):
                total[model] += 1
            else:
                total.update(count(model, depth + 1))
        return total

    return count(cell, 0)


def full_name(cell):
    return cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"


# MAGIC
def executable(name, variable):
    path = shutil.which(os.environ.get(variable, name))
    if not path:
        raise ExtractError(f"{name} not found on PATH")
    return path


def tcl_word(text):
    if re.search(r"[{}\\\s]", text):
        raise ExtractError(f"cannot pass {text!r} to Magic")
    return text


def run_magic(cells, styles, folder, kit):
    """Extract each cell in each style in one Magic session, which reads the GDS once.

    Returns the raw netlist path of each (cell, style) and the messages Magic printed.
    Note that an RC extraction leaves state in the session that changes the RC netlist of
    a cell extracted after it, so `extract` gives each cell a session of its own.
    """
    gds = kit.require(kit.gds).resolve()
    magicrc = kit.require(kit.magicrc).resolve()
    if not TEMPLATE.is_file():
        raise ExtractError(f"Magic template missing: {TEMPLATE}")
    script = (TEMPLATE.read_text()
              .replace("@GDS@", tcl_word(str(gds)))
              .replace("@CELLS@", " ".join(tcl_word(cell) for cell in cells))
              .replace("@STYLES@", " ".join(styles)))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(script)
    command = [executable("magic", "MAGIC"), "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent.resolve()))
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic ran past {MAGIC_TIMEOUT} s on {' '.join(cells)}; logs in {folder}")
    (folder / "magic.log").write_text(result.stdout)
    (folder / "magic.err").write_text(result.stderr)
    messages = [line for line in result.stderr.splitlines()
                if line.strip() and not any(pattern.search(line) for pattern in QUIET)]
    if result.returncode != 0:
        status = f"exit {result.returncode}" if result.returncode > 0 else f"killed by signal {-result.returncode}"
        progress = [line for line in result.stderr.splitlines() if line.startswith("basefetnet: extracting ")]
        where = f" while extracting {progress[-1].split(None, 2)[2]}" if progress else ""
        reasons = [line for line in messages if line.startswith("basefetnet:")]
        detail = "\n".join(reasons or messages[-4:])
        raise ExtractError(f"Magic failed{where} ({status}); logs in {folder}\n{detail}")
    outputs = {}
    for cell in cells:
        for style in styles:
            path = folder / f"{cell}.{style}.spice"
            if not path.is_file():
                raise ExtractError(f"Magic wrote no {path.name}; logs in {folder}")
            outputs[cell, style] = path
    return outputs, messages


def command_line(cell, style):
    return f"basefetnet extract {cell} --parasitics {style}"


def normalise(text, cell, style, ports, primitives, source):
    """Magic's netlist in the kit's port order, with R and C in a fixed order.

    Magic writes coupling capacitors in an order that changes from run to run, and
    either terminal first, so both are sorted here to make the file reproducible.
    """
    netlist = parse_netlist(text, source)
    if netlist.name != cell:
        raise ExtractError(f"{source}: subcircuit {netlist.name}, expected {cell}")
    if sorted(netlist.ports) != sorted(ports) or len(set(ports)) != len(ports):
        raise ExtractError(f"{source}: Magic's ports {' '.join(netlist.ports)} are not the kit's {' '.join(ports)}")
    for device in netlist.devices:
        if not device.model.startswith(PRIMITIVE):
            raise ExtractError(f"{device.where}: {device.model} is not a kit device, the netlist is not flat")
    found = Counter(device.model for device in netlist.devices)
    if found != primitives:
        raise ExtractError(f"{source}: devices {dict(sorted(found.items()))} differ from the kit netlist's "
                           f"{dict(sorted(primitives.items()))}")
    if style == "c" and netlist.resistors:
        raise ExtractError(f"{source}: {len(netlist.resistors)} resistors in a capacitance-only extraction")

    # Magic marks the names it makes up with a trailing '#', which signoff's netlists drop
    nodes = {node for device in netlist.devices for node in device.nodes}
    nodes |= {node for element in netlist.resistors + netlist.capacitors for node in element.nodes}
    plain_name = {node: node[:-1] if node.endswith("#") else node for node in nodes}
    clashes = sorted(node for node in nodes if node != plain_name[node] and plain_name[node] in nodes)
    if clashes:
        raise ExtractError(f"{source}: nets {clashes[0]} and {plain_name[clashes[0]]} would share a name")

    lines = [f"* {cell} generated by: {command_line(cell, style)}",
             f".subckt {cell} {' '.join(ports)}"]
    for device in netlist.devices:
        lines.append(" ".join((device.name, *(plain_name[node] for node in device.nodes), device.model,
                               device.text)))
    key = node_order(ports)
    for prefix, elements, form in (("R", netlist.resistors, plain), ("C", netlist.capacitors, scientific)):
        rows = []
        for element in elements:
            a, b = sorted((plain_name[node] for node in element.nodes), key=lambda node: (key(node), node))
            rows.append((key(a), key(b), a, b, element.value))
        rows.sort()
        for index, (_, _, a, b, value) in enumerate(rows):
            lines.append(f"{prefix}{index} {a} {b} {form(value)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def extract(cells, styles=("rc",), out=NETLISTS, kit=None, runs=RUNS):
    """Extract cells from the kit GDS and write OUT/STYLE/CELL.spice for each.

    Nothing is written unless every cell and style extracted cleanly. The run folder
    under `runs` is removed after success and kept, with Magic's logs, after a failure.
    Returns the written paths and Magic's messages.
    """
    kit = kit or Kit()
    cells = [full_name(cell) for cell in cells]
    for style in styles:
        if style not in STYLES:
            raise ExtractError(f"unknown parasitics style {style!r}; known: {', '.join(STYLES)}")
    ports = {cell: kit.cell_ports(cell) for cell in cells}
    primitives = {cell: kit_primitives(kit, cell) for cell in cells}

    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=runs))
    workers = max(1, min(len(cells), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        runs_of = list(pool.map(lambda cell: run_magic([cell], styles, folder / cell, kit), cells))
    outputs, messages = {}, []
    for found, printed in runs_of:
        outputs.update(found)
        messages += printed
    texts = {}
    for (cell, style), path in outputs.items():
        texts[cell, style] = normalise(path.read_text(), cell, style, ports[cell], primitives[cell], str(path))

    written = []
    for (cell, style), text in texts.items():
        target = Path(out) / style / f"{cell}.spice"
        write_atomic(target, text)
        written.append(target)
    shutil.rmtree(folder)
    return written, messages


# COMMITTED FILES
def check_committed(cells, styles=STYLES, out=NETLISTS, kit=None, runs=RUNS):
    """Extract again into a folder under `runs` and diff each result with OUT/STYLE/CELL.spice.

    Returns the differences as (committed path, diff lines), empty when all agree.
    """
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="check-", dir=runs))
    written, _ = extract(cells, styles, out=folder, kit=kit, runs=runs)
    differences = []
    for fresh in written:
        committed = Path(out) / fresh.parent.name / fresh.name
        if not committed.is_file():
            differences.append((committed, [f"{committed}: missing, a fresh extraction is in {fresh}\n"]))
            continue
        old, new = committed.read_text(), fresh.read_text()
        if old != new:
            diff = list(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                             str(committed), str(fresh)))
            differences.append((committed, diff))
    if not differences:
        shutil.rmtree(folder)
    return differences


# COMPARISON WITH SIGNOFF
def signoff_extract(cells, folder, config=SIGNOFF_CONFIG):
    """Run signoff's own extraction into folder/netlists and return the netlist of each cell."""
    config = Path(config)
    if not config.is_file():
        raise ExtractError(f"signoff configuration missing: {config}")
    folder = Path(folder)
    command = [executable("signoff", "SIGNOFF"), "extract", str(config), *cells,
               "--to", str(folder / "netlists"), "--out", str(folder / "logs")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=SIGNOFF_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract ran past {SIGNOFF_TIMEOUT} s")
    if result.returncode != 0:
        detail = (result.stdout + result.stderr).strip().splitlines()[-6:]
        raise ExtractError(f"signoff extract failed (exit {result.returncode}):\n" + "\n".join(detail))
    paths = {}
    for cell in cells:
        paths[cell] = folder / "netlists" / f"{cell}.spice"
        if not paths[cell].is_file():
            raise ExtractError(f"signoff extract wrote no {paths[cell]}")
    return paths


def device_key(device):
    """Kind, terminals and geometry of a device, the same whichever side is written as drain."""
    values = device.params
    if not is_fet(device.model):
        return (device.model, device.nodes, tuple(sorted(values.items())))
    drain, gate, source, bulk = device.nodes
    forward = (drain, source, values["ad"], values["as"], values["pd"], values["ps"])
    backward = (source, drain, values["as"], values["ad"], values["ps"], values["pd"])
    drain, source, ad, as_, pd, ps = min(forward, backward)
    rest = tuple(sorted((k, v) for k, v in values.items() if k not in ("ad", "as", "pd", "ps")))
    return (device.model, (drain, gate, source, bulk), (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)) + rest)


def describe(key):
    model, nodes, values = key
    terminals = " ".join(nodes)
    return f"{model} {terminals} " + " ".join(f"{name}={plain(value)}" for name, value in values)


def written(device):
    return f"{' '.join(device.nodes)} {device.model} {device.text} ({device.where})"


def net_capacitance(netlist):
    totals = defaultdict(Decimal)
    for element in netlist.capacitors:
        for node in set(element.nodes):
            totals[node] += element.value
    return totals


@dataclass
class Comparison:
    cell: str
    report: list
    mismatches: list


def compare(ours, reference, tolerance=TOLERANCE):
    """Compare our C netlist with signoff's: ports, devices and per-net total capacitance."""
    report, mismatches = [], []
    cell = ours.name
    report.append(f"{cell}: {ours.source} against {reference.source}")
    if ours.name != reference.name:
        mismatches.append(f"subcircuit {ours.name} in ours, {reference.name} in signoff's")
    if ours.ports == reference.ports:
        report.append(f"  ports: {' '.join(ours.ports)} (same order)")
    else:
        mismatches.append(f"ports {' '.join(ours.ports)} in ours, {' '.join(reference.ports)} in signoff's")

    # DEVICES
    found = defaultdict(list)
    for device in ours.devices:
        found[device_key(device)].append(device)
    wanted = defaultdict(list)
    for device in reference.devices:
        wanted[device_key(device)].append(device)
    matched = 0
    for key in sorted(set(found) | set(wanted), key=describe):
        matched += min(len(found[key]), len(wanted[key]))
        for device in found[key][len(wanted[key]):]:
            mismatches.append(f"device {device.name} of ours has no match in signoff's: {written(device)}")
        for device in wanted[key][len(found[key]):]:
            mismatches.append(f"device {device.name} of signoff's has no match in ours: {written(device)}")
    kinds = Counter(device.model for device in reference.devices)
    report.append(f"  devices: {matched} of {len(reference.devices)} matched ("
                  + ", ".join(f"{count} {model}" for model, count in sorted(kinds.items())) + ")")
    for netlist, owner in ((ours, "ours"), (reference, "signoff's")):
        if netlist.resistors:
            mismatches.append(f"{len(netlist.resistors)} resistors in {owner}, a C extraction holds none")

    # CAPACITANCE
    mine, theirs = net_capacitance(ours), net_capacitance(reference)
    key = node_order(reference.ports)
    report.append(f"  {'net':<24} {'ours fF':>10} {'signoff fF':>11} {'difference':>11}")
    for net in sorted(set(mine) | set(theirs), key=lambda node: (key(node), node)):
        value, target = mine.get(net, Decimal(0)), theirs.get(net, Decimal(0))
        if target:
            share = f"{float((value - target) / target) * 100:+.3f}%"
        else:
            share = "n/a"
        report.append(f"  {net:<24} {femto(value):>10} {femto(target):>11} {share:>11}")
        if abs(value - target) > tolerance * abs(target):
            mismatches.append(f"net {net}: {femto(value)} fF in ours, {femto(target)} fF in signoff's "
                              f"({share}, limit {plain(tolerance * 100)}%)")
    return Comparison(cell, report, mismatches)


def compare_cells(cells, out=NETLISTS, reference=None, config=SIGNOFF_CONFIG, runs=RUNS):
    """Compare OUT/c/CELL.spice with signoff's extraction of each cell.

    `reference` is a folder of signoff's netlists. Without it, signoff extract runs
    into a folder under `runs`, which is kept when anything mismatches.
    """
    cells = [full_name(cell) for cell in cells]
    ours = {cell: read_netlist(Path(out) / "c" / f"{cell}.spice") for cell in cells}
    folder = None
    if reference is None:
        runs = Path(runs)
        runs.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="compare-", dir=runs))
        paths = signoff_extract(cells, folder, config)
    else:
        paths = {cell: Path(reference) / f"{cell}.spice" for cell in cells}
    results = []
    for cell in cells:
        results.append(compare(ours[cell], read_netlist(paths[cell])))
    if folder is not None and not any(result.mismatches for result in results):
        shutil.rmtree(folder)
    return results


# COMMAND
def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def register(subparsers):
    parser = subparsers.add_parser(
        "extract", help="extract cell netlists from the kit GDS with Magic",
        description="Extract cells from the kit GDS with Magic into OUT/rc/CELL.spice or OUT/c/CELL.spice, "
                    "compare the C netlists with signoff's extraction, or check the committed netlists.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell name, with or without the library prefix")
    parser.add_argument("--parasitics", choices=STYLES,
                        help="rc: resistance and capacitance (the default); c: capacitance only")
    parser.add_argument("--out", default=str(NETLISTS), help="folder holding rc/ and c/ (default: netlists)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--compare", action="store_true",
                      help="compare OUT/c/CELL.spice with signoff's extraction; exit 1 on any mismatch")
    mode.add_argument("--check-committed", action="store_true",
                      help="extract again under build/extract and exit 1 if a result differs from "
                           "OUT/STYLE/CELL.spice (both styles unless --parasitics is given)")
    parser.add_argument("--reference", help="with --compare: folder of signoff's netlists, instead of "
                                            "running signoff extract")
    parser.add_argument("--config", default=str(SIGNOFF_CONFIG),
                        help="with --compare: signoff configuration (default: signoff/basefetnet.toml)")
    parser.set_defaults(func=run)


def run(args):
    if args.reference and not args.compare:
        raise ExtractError("--reference applies only with --compare")
    start = time.perf_counter()

    if args.compare:
        if args.parasitics == "rc":
            raise ExtractError("--compare reads the capacitance-only netlists, --parasitics rc does not apply")
        results = compare_cells(args.cells, out=args.out, reference=args.reference, config=args.config)
        failed = 0
        for result in results:
            print("\n".join(result.report))
            for mismatch in result.mismatches:
                print(f"  MISMATCH {mismatch}")
            print(f"{result.cell}: {'match' if not result.mismatches else f'{len(result.mismatches)} mismatches'}")
            failed += bool(result.mismatches)
        print(f"compared {counted(len(results), 'cell')} with signoff's extraction in "
              f"{time.perf_counter() - start:.1f} s, {failed} with mismatches")
        return 1 if failed else 0

    if args.check_committed:
        styles = (args.parasitics,) if args.parasitics else STYLES
        differences = check_committed(args.cells, styles, out=args.out)
        for committed, diff in differences:
            sys.stdout.writelines(diff)
            print(f"DIFFERS {committed}")
        count = len(args.cells) * len(styles)
        print(f"checked {counted(count, 'netlist')} against {args.out} in {time.perf_counter() - start:.1f} s, "
              f"{len(differences)} differ")
        return 1 if differences else 0

    style = args.parasitics or "rc"
    written, messages = extract(args.cells, (style,), out=args.out)
    for message in messages:
        print(f"magic: {message}", file=sys.stderr)
    for path in written:
        print(f"wrote {path}")
    print(f"extracted {counted(len(written), 'netlist')} ({style}) in {time.perf_counter() - start:.1f} s")
    return 0
