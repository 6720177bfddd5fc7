import datetime
import hashlib
import itertools
import json
import math
import re
import resource
import shlex
import shutil
import subprocess
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty, pending, timingbench
from .characterize import bilinear
from .files import project_path, write_atomic
from .timingbench import (EDGES, SENSES, START, TABLES, BenchError, other_edge, ratio, read_libraries, read_limits,
                          seconds)

COMMAND = "build/venv/bin/python -m basefetnet every-point decks"
POST = "build/venv/bin/python -m basefetnet every-point errors"
REPORT = "build/venv/bin/python -m basefetnet every-point report"
CHECK = "build/venv/bin/python -m basefetnet every-point check"
FOLDER = "signoff/benches/every_point"
BENCHES = "signoff/benches/every_point.toml"
JUDGED = "build/lib/basefetnet__tt_025C_1v80.lib"
CONFIG = "signoff/basefetnet.toml"
DEFAULT_LIMITS = "signoff/basefetnet.limits.toml"
RUNS = "build/signoff/every_point"
RECORD = "reports/every_point.json"
PREFIX = "every_point_"
KINDS = ("delay", "transition")
CLASSES = ("grid", "between")
STEPS = 2000                 # the transient's largest step is its stop time over this
SETTLE_FACTOR = 2            # times the library's largest delay plus transition at the point's load
SETTLE_FLOOR = 100e-12       # s, added to that
RUN_SECONDS = 3              # time-out budget of one instance at one point
LEAST_MINUTES = 30
ECHOED = re.compile(r"^(?P<name>slew_index|load_index|(?:delay|transition)_\d+) =(?: (?P<value>.*))?$")
TROUBLE = re.compile(r"^\s*(?:Error|Fatal)\b|\bfailed!\s*$|Timestep too small|simulation\(s\) aborted", re.I)
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)$")
SIGNOFF_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<text>.*)$")


# FUNCTIONS

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])(?![A-Za-z0-9_])|(?P<operator>[!'&*|+^()]))")
OPERANDS = ("name", "constant", "!", "(")


def tokens_of(text, where):
    found, position = [], 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise BenchError(f"{where}: cannot read {text!r} at {text[position:].strip()!r}")
        kind = match.lastgroup
        found.append((match[kind] if kind == "operator" else kind, match[kind]))
        position = match.end()
    return found


def parse_function(text, where):
    """A Liberty boolean expression as a tree: a pin name, 0, 1, ("!", a), or (operator, a, b) with
    operator &, | or ^. ' and ! bind first, then ^, then & (also * and a space), then | (also +)."""
    tokens = tokens_of(str(text), where)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() in ("|", "+"):
            take()
            tree = ("|", tree, both())
        return tree

    def both():
        tree = differ()
        while peek() in ("&", "*", *OPERANDS):
            if peek() in ("&", "*"):
                take()
            tree = ("&", tree, differ())
        return tree

    def differ():
        tree = negated()
        while peek() == "^":
            take()
            tree = ("^", tree, negated())
        return tree

    def negated():
        if peek() == "!":
            take()
            return ("!", negated())
        tree = operand()
        while peek() == "'":
            take()
            tree = ("!", tree)
        return tree

    def operand():
        kind, text_ = take() if position < len(tokens) else (None, "the end")
        if kind == "name":
            return text_
        if kind == "constant":
            return int(text_)
        if kind == "(":
            tree = either()
            if peek() != ")":
                raise BenchError(f"{where}: {text!r} has an unclosed parenthesis")
            take()
            return tree
        raise BenchError(f"{where}: {text!r} has {text_!r} where a pin, a constant or a parenthesis belongs")

    if not tokens:
        raise BenchError(f"{where}: the expression is empty")
    tree = either()
    if position != len(tokens):
        raise BenchError(f"{where}: {text!r} has {tokens[position][1]!r} after a whole expression")
    return tree


def names_in(tree):
    if isinstance(tree, int):
        return set()
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names_in(part) for part in tree[1:]))


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return levels[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], levels)
    first, second = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": first & second, "|": first | second, "^": first ^ second}[tree[0]]


# SIDE STATES

@dataclass(frozen=True)
class State:
    side: tuple              # (pin, level) in the order of the cell's inputs
    input_edge: str

    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "none"


def side_states(function, inputs, related, sense, output_edge, when=None):
    """Every state of the other inputs in which an edge of the related pin moves the output to
    `output_edge` in the group's sense, counting up with the last input fastest. A `when` keeps
    the states in which it holds."""
    others = [pin for pin in inputs if pin != related]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low, high = evaluate(function, side | {related: 0}), evaluate(function, side | {related: 1})
        if low == high:
            continue
        own = "positive_unate" if high > low else "negative_unate"
        if sense not in ("non_unate", own) or (when is not None and not evaluate(when, side)):
            continue
        found.append(State(tuple(side.items()), output_edge if own == "positive_unate" else other_edge(output_edge)))
    return found


# ARCS

@dataclass
class Table:
    kind: str
    name: str
    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    """One bench: a timing group of the library and an edge of its output, with every side state."""
    library: timingbench.Library
    related_pin: str
    output_pin: str
    timing_sense: str
    output_edge: str
    states: list
    tables: list

    @property
    def cell(self):
        return self.library.cell.name

    @property
    def name(self):
        sense = self.timing_sense.removesuffix("_unate") if self.timing_sense != "non_unate" else "non_unate"
        words = [self.cell.split("__")[-1], self.related_pin, self.output_pin, sense, self.output_edge]
        return PREFIX + re.sub(r"\W", "_", "_".join(words).lower())

    def text(self):
        return f"{self.cell} {self.related_pin} to {self.output_pin} {self.output_edge} ({self.timing_sense})"

    @property
    def kinds(self):
        return [table.kind for table in self.tables]


def cell_arcs(library):
    """The arcs of one cell: each timing group of each output, with each output edge that has a
    delay or transition table."""
    cell = library.cell
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    found = []
    for output in [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]:
        where = f"{library.path}: {cell.name} {output.name}"
        if "function" not in output.attributes:
            raise BenchError(f"{where} has no function")
        function = parse_function(output.attributes["function"], f"{where} function")
        if unknown := sorted(names_in(function) - set(inputs)):
            raise BenchError(f"{where} function names {', '.join(unknown)}, which is no input of the cell")
        for group in output.find("timing"):
            related = timingbench.related_pins(group)
            if len(related) != 1:
                raise BenchError(f"{where}: a timing group has related_pin {related}, not one pin")
            related = related[0]
            arc = f"{where} from {related}"
            timingbench.pin_of(library, related, "input", arc)
            kind = group.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise BenchError(f"{arc}: timing_type {kind}; only combinational arcs are measured")
            sense = group.attributes.get("timing_sense")
            if sense not in SENSES:
                raise BenchError(f"{arc}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
            when = None
            if "when" in group.attributes:
                when = parse_function(group.attributes["when"], f"{arc} when")
                if stray := sorted(names_in(when) - set(inputs) | names_in(when) & {related}):
                    raise BenchError(f"{arc}: when names {', '.join(stray)}, which is no side input")
            for edge in EDGES:
                tables = []
                for kind_ in KINDS:
                    name = TABLES[(kind_, edge)]
                    if group.find(name):
                        index_1, index_2, values = timingbench.lookup_table(
                            library, group, name, f"{cell.name} {related} to {output.name}", arc)
                        tables.append(Table(kind_, name, index_1, index_2, values))
                if not tables:
                    continue
                states = side_states(function, inputs, related, sense, edge, when)
                if not states:
                    raise BenchError(f"{arc}: no state of the other inputs gives a {sense} {edge} of {output.name}")
                found.append(Arc(library, related, output.name, sense, edge, states, tables))
    return found


def arcs_of(libraries):
    """Every arc of the libraries, by name; two arcs of one name fail."""
    found = {}
    for library in libraries.values():
        for arc in cell_arcs(library):
            if arc.name in found:
                raise BenchError(f"{arc.text()} and {found[arc.name].text()} would both be bench {arc.name}")
            found[arc.name] = arc
    return [found[name] for name in sorted(found)]


def arc_named(libraries, name):
    arcs = {arc.name: arc for arc in arcs_of(libraries)}
    if name not in arcs:
        raise BenchError(f"bench {name}: the library has no such arc")
    return arcs[name]


# POINTS

def axis(index):
    """[(value, whether it is on the grid)] of an index and the geometric midpoints of its neighbours."""
    found = []
    for low, high in zip(index, index[1:]):
        found += [(low, True), (math.sqrt(low * high), False)]
    return found + [(index[-1], True)]


def bench_axes(arc):
    """(slews, loads) that the bench steps, in the library's units: every table's points."""
    slews = sorted({value for table in arc.tables for value, _ in axis(table.index_1)})
    loads = sorted({value for table in arc.tables for value, _ in axis(table.index_2)})
    return slews, loads


def settles(arc, slews, loads):
    """The time in s that each load is given after the ramp ends."""
    time_unit = arc.library.time_unit()
    found = []
    for load in loads:
        slowest = max(sum(bilinear(t.index_1, t.index_2, t.values, slew, load) for t in arc.tables) for slew in slews)
        found.append(SETTLE_FACTOR * max(slowest, 0.0) * time_unit + SETTLE_FLOOR)
    return found


def instance_points(arc):
    slews, loads = bench_axes(arc)
    return len(slews) * len(loads) * len(arc.states)


def minutes(arc):
    return max(LEAST_MINUTES, math.ceil(instance_points(arc) * RUN_SECONDS / 60))


# THE DECK

def title(arc):
    return f"Every point of {arc.text()} in ngspice"


def deck_body(arc, netlists):
    """Every line of the deck after its title and the line that names its generator."""
    library = arc.library
    library.check_derate()
    time_unit, load_unit = library.time_unit(), library.load_unit()
    slews, loads = bench_axes(arc)
    where = f"bench {arc.name}"
    edges = [edge for edge in EDGES if any(state.input_edge == edge for state in arc.states)]
    spans = {edge: library.ramp(edge, 1.0) for edge in edges}
    lines = ["", "* SUPPLY", "vsupply vdd 0 {vdd}", "", "* INPUT",
             f".param slew={seconds(slews[0] * time_unit)} load={seconds(loads[0] * load_unit)}"]
    for edge in edges:
        first, last = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        lines.append(f"vin_{edge} in_{edge} 0 pwl(0 {first} {seconds(START)} {first} "
                     f"{{{seconds(START)}+slew*{spans[edge]:.9g}}} {last})")

    lines += ["", "* SIDE STATES"]
    for k, state in enumerate(arc.states, 1):
        nodes = {arc.related_pin: f"in_{state.input_edge}", arc.output_pin: f"out_{k}"}
        ports = timingbench.port_nodes(library, netlists, nodes, dict(state.side), where)
        lines += [f"* state {k}: {state.text()}, {arc.related_pin} {state.input_edge}",
                  f"x{k} {' '.join(ports)} {arc.cell}", f"c{k} out_{k} 0 {{load}}"]

    levels = [f"let level_{edge} = {library.fraction(f'input_threshold_pct_{edge}'):.9g} * v(vdd)[0]" for edge in edges]
    edge = arc.output_edge
    levels.append(f"let level_out = {library.fraction(f'output_threshold_pct_{edge}'):.9g} * v(vdd)[0]")
    if "transition" in arc.kinds:
        lower, upper = library.slew_thresholds(edge)
        levels += [f"let lower = {lower:.9g} * v(vdd)[0]", f"let upper = {upper:.9g} * v(vdd)[0]"]
    first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    measures, echoes = [], ['echo "slew_index = $i"', 'echo "load_index = $j"']
    for k, state in enumerate(arc.states, 1):
        for kind in arc.kinds:
            if kind == "delay":
                measures.append(f"meas tran m_delay_{k} trig v(in_{state.input_edge}) val=$&level_{state.input_edge} "
                                f"{state.input_edge}=1 targ v(out_{k}) val=$&level_out {edge}=1")
            else:
                measures.append(f"meas tran m_transition_{k} trig v(out_{k}) val=$&{first} {edge}=1 "
                                f"targ v(out_{k}) val=$&{last} {edge}=1")
            echoes.append(f'echo "{kind}_{k} = $&m_{kind}_{k}"')

    saved = [f"in_{edge}" for edge in edges] + [f"out_{k}" for k in range(1, len(arc.states) + 1)] + ["vdd"]
    step = [
        "let slew = slews[$i]",
        "let load = loads[$j]",
        "alterparam slew = $&slew",
        "alterparam load = $&load",
        "reset",
        f"let stop = {seconds(START)} + slew * {max(spans.values()):.9g} + settles[$j]",
        f"let step = stop / {STEPS}",
        "tran $&step $&stop 0 $&step",
        *levels, *measures, *echoes,
        "destroy all",
    ]
    lines += ["", "* POINTS",
              f"* Slews in ns: {' '.join(f'{value * time_unit / 1e-9:.6g}' for value in slews)}",
              f"* Loads in fF: {' '.join(f'{value * load_unit / 1e-15:.6g}' for value in loads)}",
              ".control",
              f"save {' '.join(saved)}",
              f"compose slews values {' '.join(seconds(value * time_unit) for value in slews)}",
              f"compose loads values {' '.join(seconds(value * load_unit) for value in loads)}",
              f"compose settles values {' '.join(seconds(value) for value in settles(arc, slews, loads))}",
              f"foreach i {' '.join(map(str, range(len(slews))))}",
              f"  foreach j {' '.join(map(str, range(len(loads))))}",
              *(f"    {line}" for line in step),
              "  end",
              "end",
              ".endc",
              ".end"]
    return lines


def deck(arc, netlists, command):
    return "\n".join([title(arc), f"* Generated by {command}; change the library and run it again, never this deck"]
                     + deck_body(arc, netlists)) + "\n"


def check_deck(path, arc, netlists, source):
    """Fail unless the deck below its two first lines is what the library gives for the arc."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench {arc.name}: no deck {path}")
    if path.read_text().splitlines()[2:] != deck_body(arc, netlists):
        raise BenchError(f"bench {arc.name}: {path} is not the deck that {source} gives; write it again with {COMMAND}")


def benches_text(arcs, command, folder, judged, netlists):
    lines = [f"# Generated by {command}; change the library and run it again, never this file",
             "# One bench for each timing arc and output edge, which measures every grid point of its delay and",
             "# transition tables and every point between them. No [[spec]] row uses these benches, so signoff",
             "# run leaves them out, and make every-point-report runs them with signoff sim.", ""]
    for arc in arcs:
        post = [*shlex.split(POST), arc.name, judged, "--deck", f"{folder}/{arc.name}.sp"]
        if netlists:
            post += ["--netlists", str(netlists)]
        lines += ["[[bench]]", f'name = "{arc.name}"', f'deck = "{folder}/{arc.name}.sp"',
                  f"post = {toml_string(shlex.join(post))}", f"minutes = {minutes(arc)}", ""]
    return "\n".join(lines[:-1]) + "\n"


def toml_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def render(places, folder=FOLDER, benches=BENCHES, judged=JUDGED, netlists=None):
    """({deck path: text}, bench file text) of the libraries, with the command that writes them."""
    libraries = read_libraries(places)
    words = shlex.split(COMMAND) + [str(place) for place in places]
    for option, value, default in (("--folder", folder, FOLDER), ("--benches", benches, BENCHES),
                                   ("--judged", judged, JUDGED)):
        if str(value) != default:
            words += [option, str(value)]
    if netlists:
        words += ["--netlists", str(netlists)]
    command = shlex.join(words)
    arcs = arcs_of(libraries)
    decks = {Path(folder) / f"{arc.name}.sp": deck(arc, netlists or project_path("netlists/c"), command)
             for arc in arcs}
    return decks, benches_text(arcs, command, folder, judged, netlists)


# NGSPICE'S LOG

@dataclass
class Block:
    line: int
    slew_index: str
    entries: list             # (name, value text, line)
    trouble: list             # (line, text) printed before the block


def blocks_of(text, arc, source):
    """The echoed blocks of the log, one a point, each with the trouble lines printed before it."""
    blocks, trouble = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            trouble.append((number, line.strip()))
            continue
        match = ECHOED.match(line.rstrip())
        if not match:
            continue
        if match["name"] == "slew_index":
            blocks.append(Block(number, match["value"], [], trouble))
            trouble = []
        elif not blocks:
            raise BenchError(f"bench {arc.name}: {source} line {number} gives {match['name']} before any slew_index")
        else:
            blocks[-1].entries.append((match["name"], match["value"], number))
    return blocks, trouble


def index_of(text, expected, what, where):
    if text is None or not re.fullmatch(r"\d+", text.strip()):
        raise BenchError(f"{where}: {what} is {text!r}, not a whole number")
    if int(text) != expected:
        raise BenchError(f"{where}: {what} is {int(text)}, where the deck steps {expected}")


def value_of(text, name, where):
    if text is None or not text.strip():
        raise BenchError(f"{where}: {name} is empty")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: {name} is {text!r}, not a number")
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is {text}, not finite")
    return value


def point_text(arc, i, j):
    slews, loads = bench_axes(arc)
    time_unit, load_unit = arc.library.time_unit(), arc.library.load_unit()
    return (f"bench {arc.name}: point {i}, {j} (slew {slews[i] * time_unit / 1e-9:.6g} ns, "
            f"load {loads[j] * load_unit / 1e-15:.6g} fF)")


def measurements(text, arc, source):
    """{(slew index, load index): {kind: [s of each state]}} from the log; a missing, garbled,
    failed or extra line fails, naming the point."""
    slews, loads = bench_axes(arc)
    expected = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    names = [f"{kind}_{k}" for k in range(1, len(arc.states) + 1) for kind in arc.kinds]
    blocks, trouble = blocks_of(text, arc, source)
    found = {}
    for position, block in enumerate(blocks):
        if position == len(expected):
            raise BenchError(f"bench {arc.name}: {source} line {block.line} starts a point after the last of the "
                             f"{len(expected)} that the deck steps")
        i, j = expected[position]
        where = f"{point_text(arc, i, j)} in {source}"
        if block.trouble:
            line, what = block.trouble[0]
            raise BenchError(f"{where}: ngspice could not measure it (line {line}: {what})")
        index_of(block.slew_index, i, "slew_index", where)
        got = [name for name, _, _ in block.entries]
        if got != ["load_index", *names]:
            raise BenchError(f"{where}: the lines after slew_index are {', '.join(got) or 'none'}, "
                             f"not load_index, {', '.join(names)}")
        index_of(block.entries[0][1], j, "load_index", where)
        values = {kind: [] for kind in arc.kinds}
        for name, value, _ in block.entries[1:]:
            values[name.rsplit("_", 1)[0]].append(value_of(value, name, where))
        found[(i, j)] = values
    if len(blocks) < len(expected):
        i, j = expected[len(blocks)]
        after = f" after line {trouble[0][0]}: {trouble[0][1]}" if trouble else ""
        raise BenchError(f"{point_text(arc, i, j)}: {source} holds {len(blocks)} of the {len(expected)} points, "
                         f"so ngspice did not reach this one{after}")
    return found


# JUDGEMENT

@dataclass
class Worst:
    share: float
    slew_ns: float
    load_ff: float
    library_ps: float
    ngspice_ps: float
    state: int


@dataclass
class Tally:
    points: int = 0
    past: int = 0
    worst: Worst = None

    def add(self, worst):
        self.points += 1
        self.past += worst.share > 1
        if self.worst is None or worst.share > self.worst.share:
            self.worst = worst


def slowest(values):
    """(value, 1-based state) of the largest value, the first one of equals."""
    k = max(range(len(values)), key=lambda n: (values[n], -n))
    return values[k], k + 1


def library_ps(arc, table, slew, load):
    """The table's value in ps at a slew and load in the library's units, interpolated as OpenSTA does."""
    return bilinear(table.index_1, table.index_2, table.values, slew, load) * arc.library.time_unit() / 1e-12


def judge(arc, found, percent, ps):
    """{(kind, class): Tally} over every point of each table, each point taking its slowest side state."""
    slews, loads = bench_axes(arc)
    time_unit, load_unit = arc.library.time_unit(), arc.library.load_unit()
    tallies = {}
    for table in arc.tables:
        for slew, on_1 in axis(table.index_1):
            for load, on_2 in axis(table.index_2):
                value, state = slowest(found[(slews.index(slew), loads.index(load))][table.kind])
                ours = library_ps(arc, table, slew, load)
                theirs = value / 1e-12
                worst = Worst(ratio(ours, theirs, percent, ps), slew * time_unit / 1e-9, load * load_unit / 1e-15,
                              ours, theirs, state)
                tallies.setdefault((table.kind, "grid" if on_1 and on_2 else "between"), Tally()).add(worst)
    return tallies


def figure_lines(tallies):
    lines = []
    for (kind, place), tally in tallies.items():
        stem, worst = f"{kind}_{place}", tally.worst
        lines += [f"{stem}_points = {tally.points}", f"{stem}_worst = {worst.share:.12g}",
                  f"{stem}_past = {tally.past}",
                  f"{stem}_worst_slew_ns = {worst.slew_ns:.12g}", f"{stem}_worst_load_ff = {worst.load_ff:.12g}",
                  f"{stem}_worst_library_ps = {worst.library_ps:.12g}",
                  f"{stem}_worst_ngspice_ps = {worst.ngspice_ps:.12g}", f"{stem}_worst_state = {worst.state}"]
    return lines


def expected_figures(arc):
    return [line.split(" = ")[0] for line in figure_lines({(kind, place): Tally(1, 0, Worst(0, 0, 0, 0, 0, 1))
                                                           for kind in arc.kinds for place in CLASSES})]


# THE REPORT

def bench_names(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no bench file")
    try:
        entries = tomllib.loads(path.read_text()).get("bench")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: garbled TOML ({error})")
    if not isinstance(entries, list) or not entries or not all(isinstance(e, dict) and "name" in e for e in entries):
        raise BenchError(f"{path}: no [[bench]] with a name")
    return [entry["name"] for entry in entries]


def read_figures(path, names, bench):
    """{name: value} of the figures a post printed; a missing, garbled or extra figure fails."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in names:
            raise BenchError(f"bench {bench}: {path} holds {line.strip()!r}, which is none of its figures")
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise BenchError(f"bench {bench}: {path} gives {match['name']} as {match['value']!r}")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"bench {bench}: {path} lacks {', '.join(missing)}")
    return found


def signoff_lines(text):
    """{bench: what signoff sim said of its run}."""
    return {match["bench"]: match["text"] for match in map(SIGNOFF_LINE.match, text.splitlines()) if match}


@dataclass
class Outcome:
    arc: Arc
    figures: dict = None
    seconds: float = None
    failure: str = ""


def outcome(arc, runs, said):
    folders = sorted((Path(runs) / "spec" / arc.name).glob("*/post.log"))
    if len(folders) != 1:
        return Outcome(arc, failure=said.get(arc.name, f"signoff left {len(folders)} post logs and said nothing"))
    post = folders[0]
    try:
        figures = read_figures(post, expected_figures(arc), arc.name)
    except BenchError as error:
        return Outcome(arc, failure=f"{error}; signoff sim: {said.get(arc.name, 'no line')}")
    started, ended = post.with_name("run.log.cmd"), post.with_name("post.log.cmd")
    seconds_ = ended.stat().st_mtime - started.stat().st_mtime if started.is_file() and ended.is_file() else None
    return Outcome(arc, figures, seconds_)


def share_cell(figures, stem):
    return f"{figures[f'{stem}_worst']:.3g} ({figures[f'{stem}_past']:.0f} of {figures[f'{stem}_points']:.0f})"


def worst_text(figures, kind):
    stem = max((f"{kind}_{place}" for place in CLASSES), key=lambda s: figures[f"{s}_worst"])
    return (f"{figures[f'{stem}_worst_slew_ns']:.4g} ns, {figures[f'{stem}_worst_load_ff']:.4g} fF: "
            f"{figures[f'{stem}_worst_library_ps']:.2f} ps against {figures[f'{stem}_worst_ngspice_ps']:.2f} ps")


def report_text(outcomes, left, run):
    """The report of one signoff sim run; `left` are the arcs it did not run."""
    measured = [o for o in outcomes if o.figures]
    failed = [o for o in outcomes if not o.figures]
    lines = ["# Every point of the library's timing tables in ngspice", "",
             f"Generated by `{run['command']}`. Do not edit it by hand.", "",
             "Each bench of `signoff/benches/every_point.toml` is one timing arc and output edge of the library, with "
             "its delay and transition tables. Its deck instantiates the cell once for every side state that gives "
             "the arc in its sense, as the output pin's function says, and steps every slew of index_1 and every "
             "geometric midpoint of two neighbouring slews against every load of index_2 and every midpoint of two "
             "neighbouring loads. Each point is one ngspice transient of all the instances, with a straight ramp "
             "whose time between the library's slew thresholds is the slew and a largest time step of the stop "
             f"time over {STEPS}. signoff runs the deck on its own extraction of the kit layout, and the bench's post takes "
             "the slowest side state at each point and compares it with the library's bilinear interpolation.", "",
             f"A share is the error over the allowance of the arcs check (the larger of {run['ps']:g} ps and "
             f"{run['percent']:g}% of ngspice), so a point is past the allowance when its share is above 1. Grid "
             "points are those of the table, and the points between are all the others.", "",
             "## The run", "",
             f"- Date: {run['date']}",
             f"- Command: `{run['signoff']}`, which exited with {run['status']}",
             f"- Library: `{run['library']}` (sha256 {run['sha256'][:16]})",
             *([f"- Per-cell libraries merged into it: `{run['folder']}`, each with its SHA-256 in "
                f"`{run['record']}`"] if run.get("record") else []),
             f"- Wall time {run['wall']:.0f} s, CPU time of signoff and its tools {run['cpu']:.0f} s",
             f"- Benches run: {len(outcomes)}, of which {len(measured)} gave figures and {len(failed)} failed",
             f"- Benches not run: {len(left)} of the {len(outcomes) + len(left)} in the bench file", ""]
    if measured:
        lines += ["## Figures", "",
                  "Each cell gives the worst share and, in parentheses, the points past the allowance of all the "
                  "points.",
                  "",
                  "| Bench | Side states | Delay, grid | Delay, between | Transition, grid | Transition, between | "
                  "ngspice (s) |",
                  "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
        for o in measured:
            cells = [share_cell(o.figures, f"{kind}_{place}") if kind in o.arc.kinds else "no table"
                     for kind in KINDS for place in CLASSES]
            time_ = f"{o.seconds:.0f}" if o.seconds is not None else "unknown"
            lines.append(f"| {o.arc.name} | {len(o.arc.states)} | {' | '.join(cells)} | {time_} |")
        lines += ["", "The worst point of each table, with the library's value against the slowest side state in "
                  "ngspice:", "", "| Bench | Worst delay | Worst transition |", "| --- | --- | --- |"]
        for o in measured:
            lines.append(f"| {o.arc.name} | " + " | ".join(worst_text(o.figures, kind) if kind in o.arc.kinds
                                                           else "no table" for kind in KINDS) + " |")
        lines.append("")
        timed = [o for o in measured if o.seconds]
        if timed and left:
            rate = sum(o.seconds for o in timed) / sum(instance_points(o.arc) for o in timed)
            total = sum(instance_points(o.arc) for o in outcomes + [Outcome(arc) for arc in left])
            lines += [f"The ngspice runs of this report took {rate:.3g} s of wall time for each instance at each "
                      f"point, on average. At that rate the {total} instances and points of all the benches would "
                      f"take about {rate * total / 3600:.2g} hours on one core.", ""]
    if failed:
        lines += ["## Failed", "", "| Bench | What signoff or the post said |", "| --- | --- |"]
        lines += [f"| {o.arc.name} | {o.failure.replace('|', '/')} |" for o in failed]
        lines.append("")
    if left:
        lines += ["## Not run", "", "| Bench | Side states | Instances and points |", "| --- | ---: | ---: |"]
        lines += [f"| {arc.name} | {len(arc.states)} | {instance_points(arc)} |" for arc in left]
        lines.append("")
    return "\n".join(lines)


# THE RECORD

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def merged_from(library, folder):
    """{cell: sha256} of the per-cell libraries of `folder` that merge into `library`. The folder
    must hold exactly the library's cells, one a file named after its cell, and merging them again
    must give the library's text below its first line, which only names the merge command."""
    library, folder = Path(library), Path(folder)
    merged = sorted(read_libraries([library]))
    paths = sorted(folder.glob("*.lib")) if folder.is_dir() else []
    if not paths:
        raise BenchError(f"{folder}: no per-cell libraries beside {library}")
    for path in paths:
        if (held := sorted(read_libraries([path]))) != [path.stem]:
            raise BenchError(f"{path}: holds {', '.join(held)}, not the one cell {path.stem}")
    cells = [path.stem for path in paths]
    if cells != merged:
        extra, missing = sorted(set(cells) - set(merged)), sorted(set(merged) - set(cells))
        raise BenchError(f"{folder} does not hold exactly the cells of {library}"
                         + (f"; {', '.join(extra)} not merged" if extra else "")
                         + (f"; no file for {', '.join(missing)}" if missing else ""))
    with tempfile.TemporaryDirectory() as scratch:
        again = liberty.merge(paths, Path(scratch) / library.name, "merged again").read_text()
    if again.split("\n", 1)[-1] != library.read_text().split("\n", 1)[-1]:
        raise BenchError(f"the libraries of {folder} do not merge into {library}; merge them again with "
                         "basefetnet merge")
    return {path.stem: sha256(path) for path in paths}


def bench_entry(arc, outcome=None):
    entry = {"cell": arc.cell, "related": arc.related_pin, "output": arc.output_pin, "sense": arc.timing_sense,
             "edge": arc.output_edge}
    if outcome is None:
        return entry | {"outcome": "not run"}
    if not outcome.figures:
        return entry | {"outcome": "failed", "failure": outcome.failure}
    figures = outcome.figures
    classes = {f"{kind}_{place}": {"points": round(figures[f"{kind}_{place}_points"]),
                                   "past": round(figures[f"{kind}_{place}_past"]),
                                   "worst": figures[f"{kind}_{place}_worst"]}
               for kind in arc.kinds for place in CLASSES}
    return entry | {"outcome": "measured", "classes": classes}


def record_text(outcomes, left, run, cells):
    """The record of one report as JSON: the run, the hash of every library it judged and each
    bench's outcome, in the order of the bench file."""
    entries = {o.arc.name: bench_entry(o.arc, o) for o in outcomes} | {arc.name: bench_entry(arc) for arc in left}
    record = {"generated": f"by {run['command']}; do not edit it by hand",
              "date": run["date"], "command": run["command"], "signoff": run["signoff"], "status": run["status"],
              "corner": run["corner"], "library": {"path": run["library"], "sha256": run["sha256"]},
              "cells": cells, "allowance": {"percent": run["percent"], "ps": run["ps"]},
              "benches": {name: entries[name] for name in run["benches"]}}
    return json.dumps(record, indent=2) + "\n"


# THE CHECK

FIELDS = {"generated": str, "date": str, "command": str, "corner": str, "library": dict, "cells": dict,
          "benches": dict}
ARC_FIELDS = ("cell", "related", "output", "edge")
OUTCOMES = ("measured", "failed", "not run")
HASH = re.compile(r"[0-9a-f]{64}")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def class_problem(figures):
    """What is wrong with one class of a bench's figures, or None."""
    if not isinstance(figures, dict):
        return f"is {figures!r}, not a table"
    points, past, worst = figures.get("points"), figures.get("past"), figures.get("worst")
    if not whole(points) or points < 1:
        return f"has points {points!r}, not a whole number above zero"
    if not whole(past) or not 0 <= past <= points:
        return f"has past {past!r}, not a whole number from 0 to its {points} points"
    if not isinstance(worst, (int, float)) or isinstance(worst, bool) or not math.isfinite(worst) or worst < 0:
        return f"has worst {worst!r}, not a finite share"
    if (worst > 1) != (past > 0):
        return f"has worst share {worst:g} with {past} points past the allowance"
    return None


def bench_problem(entry):
    """What is wrong with one bench of the record, or None."""
    if not isinstance(entry, dict):
        return f"is {entry!r}, not a table"
    if missing := [name for name in (*ARC_FIELDS, "outcome") if not isinstance(entry.get(name), str)]:
        return f"lacks {', '.join(missing)}"
    if entry["outcome"] not in OUTCOMES:
        return f"has outcome {entry['outcome']!r}, not one of {', '.join(OUTCOMES)}"
    if entry["outcome"] == "failed" and not isinstance(entry.get("failure"), str):
        return "failed without a failure"
    if entry["outcome"] != "measured":
        return None
    classes = entry.get("classes")
    if not isinstance(classes, dict):
        return "was measured but lacks classes"
    kinds = [kind for kind in KINDS if any(f"{kind}_{place}" in classes for place in CLASSES)]
    expected = [f"{kind}_{place}" for kind in kinds for place in CLASSES]
    if not kinds or sorted(classes) != sorted(expected):
        return f"has classes {', '.join(sorted(classes)) or 'none'}, not both classes of delay, transition or both"
    for name in expected:
        if problem := class_problem(classes[name]):
            return f"class {name} {problem}"
    return None


def read_record(path):
    """The committed record, with every field that the check reads; a missing, garbled or short
    record fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no every-point record; run make every-point-report")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: garbled record ({error})")
    if not isinstance(record, dict):
        raise BenchError(f"{path}: garbled record, not a JSON object")
    for name, kind in FIELDS.items():
        if name not in record:
            raise BenchError(f"{path}: the record lacks {name}")
        if not isinstance(record[name], kind):
            raise BenchError(f"{path}: garbled record, {name} is {record[name]!r}")
    if not isinstance(record["library"].get("sha256"), str) or not HASH.fullmatch(record["library"]["sha256"]):
        raise BenchError(f"{path}: the record lacks the SHA-256 of the merged library")
    for cell, digest in record["cells"].items():
        if not isinstance(digest, str) or not HASH.fullmatch(digest):
            raise BenchError(f"{path}: garbled record, cell {cell} has library hash {digest!r}")
    for name, entry in record["benches"].items():
        if problem := bench_problem(entry):
            raise BenchError(f"{path}: garbled record, bench {name} {problem}")
        if entry["cell"] not in record["cells"]:
            raise BenchError(f"{path}: garbled record, bench {name} is of cell {entry['cell']}, which has no "
                             "library hash")
    return record


def cell_lines(record, path, cells, corner, committed):
    """One line for each problem of the record's cells against the cell list and the committed
    libraries."""
    lines = []
    if record["corner"] != corner:
        lines.append(f"{path}: the record is of corner {record['corner']}, not {corner}")
    for cell in cells:
        library = Path(committed) / corner / f"{cell}.lib"
        if cell not in record["cells"]:
            lines.append(f"{path}: cell {cell} has no library hash in the record")
        elif not library.is_file():
            lines.append(f"{path}: no library {library} to compare with the record")
        elif (digest := sha256(library)) != record["cells"][cell]:
            lines.append(f"{path}: every-point report is stale, {library} has sha256 {digest[:16]} where the "
                         f"record holds {record['cells'][cell][:16]}; run make every-point-report")
    for cell in sorted(set(record["cells"]) - set(cells)):
        lines.append(f"{path}: the record holds cell {cell}, which the cell list does not")
    return lines


def past_text(classes):
    counts = [f"{name.replace('_', ' ')} {figures['past']}" for name, figures in classes.items() if figures["past"]]
    total = sum(figures["past"] for figures in classes.values())
    return f"{total} point{'s' if total != 1 else ''} past the allowance ({', '.join(counts)})"


def bench_line(name, entry, corner, rows, pending_path):
    """(passed, line) of one bench of the bench file."""
    if entry is None:
        return False, f"FAIL {name}: not in the record"
    if entry["outcome"] == "failed":
        return False, f"FAIL {name}: failed in the run ({entry['failure']})"
    if entry["outcome"] == "not run":
        return False, f"FAIL {name}: not run"
    classes = entry["classes"]
    worst = max(figures["worst"] for figures in classes.values())
    if not any(figures["past"] for figures in classes.values()):
        return True, f"pass {name}: worst share {worst:.3g}, no point past the allowance"
    arc = pending.row_key(f"{entry['cell']}/{corner}/{entry['related']}->{entry['output']}")
    cell = pending.row_key(f"{entry['cell']}/{corner}/present")
    if listed := [key for key in (arc, cell) if key in rows]:
        return True, f"listed {name}: {past_text(classes)}, worst share {worst:.3g}, row {listed[0]} of {pending_path}"
    return False, f"FAIL {name}: {past_text(classes)}, worst share {worst:.3g}"


def check_record(path, cells, corner, committed, benches_file, pending_path):
    """(failures, lines) of the committed record against the tree; nothing is simulated."""
    record = read_record(path)
    names = bench_names(benches_file)
    rows = pending.read_rows(pending_path)
    lines = [f"FAIL {line}" for line in cell_lines(record, path, cells, corner, committed)]
    failures = len(lines)
    for name in names:
        passed, line = bench_line(name, record["benches"].get(name), corner, rows, pending_path)
        failures += not passed
        lines.append(line)
    for name in [name for name in record["benches"] if name not in names]:
        failures += 1
        lines.append(f"FAIL {name}: in the record but not in {benches_file}")
    return failures, lines


# COMMANDS

def command_decks(args):
    decks, benches = render(args.liberty, args.folder, args.benches, args.judged, args.netlists)
    folder = Path(args.folder)
    for stale in sorted(set(folder.glob("*.sp")) - set(decks)):
        stale.unlink()
        print(f"removed {stale}")
    for path, text in decks.items():
        write_atomic(path, text)
    write_atomic(args.benches, benches)
    print(f"wrote {len(decks)} decks in {folder} and {args.benches}")
    return 0


def command_errors(args):
    libraries = read_libraries([args.liberty])
    arc = arc_named(libraries, args.bench)
    percent, ps = read_limits(args.limits)
    check_deck(args.deck or Path(FOLDER) / f"{arc.name}.sp", arc, args.netlists or project_path("netlists/c"),
               args.liberty)
    log, text = timingbench.read_log(args.log)
    print("\n".join(figure_lines(judge(arc, measurements(text, arc, log), percent, ps))))
    return 0


def command_report(args):
    names = bench_names(args.benches_file)
    chosen = args.bench or names
    if unknown := [name for name in chosen if name not in names]:
        raise BenchError(f"{args.benches_file} has no bench {', '.join(unknown)}")
    if args.report and Path(args.report).suffix == ".json":
        raise BenchError(f"--report {args.report}: the record takes that name beside the report; give the report "
                         "another suffix, such as .md")
    percent, ps = read_limits(args.limits)
    library = Path(args.judged)
    if not library.is_file():
        raise BenchError(f"{library}: no library to judge; build or merge it first")
    arcs = {arc.name: arc for arc in arcs_of(read_libraries([library]))}
    if missing := [name for name in names if name not in arcs]:
        raise BenchError(f"{args.benches_file} names {', '.join(missing)}, which {library} does not hold; "
                         f"write the benches again with {COMMAND}")
    folder = library.parent / args.corner
    cells, digest = merged_from(library, folder), sha256(library)
    if shutil.which("signoff") is None:
        raise BenchError("no signoff on the PATH")

    argv = ["signoff", "sim", args.config, *chosen, "-j", str(args.jobs), "--out", args.out]
    began, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_atomic(Path(args.out).with_suffix(".txt"), done.stdout)
    print(done.stdout, end="")

    # The libraries may not change while signoff runs, so that the record names what it judged
    if sha256(library) != digest or merged_from(library, folder) != cells:
        raise BenchError(f"{library} or the libraries of {folder} changed during the run; no report is written")

    said = signoff_lines(done.stdout)
    outcomes = [outcome(arcs[name], args.out, said) for name in chosen]
    words = shlex.split(REPORT) + list(args.bench) + ["--jobs", str(args.jobs)]
    for option, value, default in (("--out", args.out, RUNS), ("--report", args.report, None),
                                   ("--config", args.config, CONFIG), ("--benches-file", args.benches_file, BENCHES),
                                   ("--judged", args.judged, JUDGED), ("--corner", args.corner, "tt"),
                                   ("--limits", args.limits, DEFAULT_LIMITS)):
        if value is not None and str(value) != default:
            words += [option, str(value)]
    record = Path(args.report).with_suffix(".json") if args.report else None
    run = {"command": shlex.join(words), "signoff": shlex.join(argv), "status": done.returncode,
           "date": datetime.date.today().isoformat(), "library": str(library), "sha256": digest,
           "corner": args.corner, "folder": str(folder), "record": str(record) if record else None,
           "benches": names, "wall": wall, "cpu": after.ru_utime + after.ru_stime - cpu.ru_utime - cpu.ru_stime,
           "percent": percent, "ps": ps}
    left = [arcs[name] for name in names if name not in chosen]
    text = report_text(outcomes, left, run)
    if args.report:
        write_atomic(args.report, text)
        write_atomic(record, record_text(outcomes, left, run, cells))
        print(f"wrote {args.report} and {record}")
    else:
        print(text)
    failed = [o.arc.name for o in outcomes if not o.figures]
    if failed or done.returncode:
        raise BenchError(f"signoff sim exited with {done.returncode}, and {len(failed)} of {len(outcomes)} benches "
                         f"gave no figures{': ' + ', '.join(failed) if failed else ''}")
    return 0


def command_check(args):
    cells = pending.read_cells(args.cells)
    failures, lines = check_record(args.record, cells, args.corner, args.committed, args.benches_file, args.pending)
    print("\n".join(lines))
    print(f"{args.record}: {failures} problems over {len(cells)} cells and the benches of {args.benches_file}")
    return 1 if failures else 0


def register(subparsers):
    parser = subparsers.add_parser("every-point", help="every table point and every point between, against ngspice")
    commands = parser.add_subparsers(dest="every_point", required=True)
    decks = commands.add_parser("decks", help="write the deck of every arc and edge and the bench file")
    decks.add_argument("liberty", nargs="+", help="Liberty files or folders of them")
    decks.add_argument("--folder", default=FOLDER,
                       help=f"folder of the decks, every .sp there generated (default {FOLDER})")
    decks.add_argument("--benches", default=BENCHES,
                       help=f"bench file that the configuration includes (default {BENCHES})")
    decks.add_argument("--judged", default=JUDGED, help=f"the library that the posts read (default {JUDGED})")
    decks.add_argument("--netlists", help="folder of CELL.spice netlists for the port order (default: netlists/c)")
    decks.set_defaults(func=command_decks)
    errors = commands.add_parser("errors",
                                 help="a bench's post: the worst shares of the allowance and the points past it")
    errors.add_argument("bench", help="the bench's name, every_point_CELL_RELATED_OUTPUT_SENSE_EDGE")
    errors.add_argument("liberty", help="the Liberty file that signoff judges")
    errors.add_argument("--log", help="ngspice's output (default: $SIGNOFF_DIR/run.log)")
    errors.add_argument("--deck", help=f"the deck that ngspice ran (default: {FOLDER}/BENCH.sp)")
    errors.add_argument("--limits", default=DEFAULT_LIMITS, help="signoff limits file with arc_error_pct and arc_error_ps")
    errors.add_argument("--netlists", help="folder of CELL.spice netlists for the port order (default: netlists/c)")
    errors.set_defaults(func=command_errors)
    report = commands.add_parser("report", help="run the benches with signoff sim and write the report")
    report.add_argument("bench", nargs="*", help="benches to run (default: every bench of the bench file)")
    report.add_argument("--jobs", type=int, default=2, help="signoff sim -j (default 2)")
    report.add_argument("--out", default=RUNS, help=f"signoff's output folder (default {RUNS})")
    report.add_argument("--report", help="report to write (default: print it)")
    report.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    report.add_argument("--benches-file", default=BENCHES, help=f"the generated bench file (default {BENCHES})")
    report.add_argument("--judged", default=JUDGED, help=f"the library that the posts read (default {JUDGED})")
    report.add_argument("--corner", default="tt",
                        help="corner of the per-cell libraries, in the folder of that name beside the judged library")
    report.add_argument("--limits", default=DEFAULT_LIMITS, help="signoff limits file, for the bound the report states")
    report.set_defaults(func=command_report)
    check = commands.add_parser("check", help="fail unless the committed record is of the committed libraries and "
                                "every bench passed")
    check.add_argument("--record", default=RECORD, help=f"the record that report wrote (default {RECORD})")
    check.add_argument("--cells", default="cells.txt")
    check.add_argument("--corner", default="tt")
    check.add_argument("--committed", default="liberty", help="folder of the committed per-cell libraries")
    check.add_argument("--benches-file", default=BENCHES, help=f"the generated bench file (default {BENCHES})")
    check.add_argument("--pending", default="signoff/pending")
    check.set_defaults(func=command_check)
