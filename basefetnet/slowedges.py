import math
import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import timingbench
from .characterize import bilinear
from .files import project_path, write_atomic
from .timingbench import (EDGES, SENSES, START, TABLES, BenchError, inside, number, ratio, read_libraries, read_limits,
                          seconds)

DEFAULT_LIMITS = "signoff/basefetnet.limits.toml"
TITLE = "Slow-edge timing points of the libraries in ngspice"
COMMAND = "build/venv/bin/python -m basefetnet slow-edges deck"
NAME = re.compile(r"[a-z][a-z0-9_]*")       # ngspice prints .meas names in lower case
KEYS = {"name": str, "cell": str, "related_pin": str, "input_edge": str, "output_pin": str, "output_edge": str,
        "table": str, "timing_sense": str, "slew_ns": float, "load_pf": float, "side": dict}
SETTLE = 2e-9                # s, after the longest ramp ends
STEP = 1e-12                 # s, the transient's largest step
MEASURES = "Measurements for Transient Analysis"
RESULT = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>\S+)")
FAILED = re.compile(r"^Error: measure\s+(?P<name>\S+)\s+.*?:\s*(?P<reason>.*)$")

SlowEdgeError = BenchError
ERRORS = (BenchError,)


@dataclass(frozen=True)
class Point:
    name: str
    cell: str
    related_pin: str
    input_edge: str
    output_pin: str
    output_edge: str
    table: str
    timing_sense: str
    slew_ns: float
    load_pf: float
    side: tuple          # (pin, 0 or 1), sorted by pin

    @property
    def measure(self):
        return f"{self.name}_seconds"

    @property
    def table_name(self):
        return TABLES[(self.table, self.output_edge)]

    def figures(self):
        return [self.name, f"{self.name}_library_ps", f"{self.name}_ngspice_ps", self.measure]

    def arc(self):
        return f"{self.cell} {self.related_pin} {self.input_edge} to {self.output_pin} {self.output_edge}"


# THE POINTS

def read_point(entry, where):
    if not isinstance(entry, dict):
        raise SlowEdgeError(f"{where} is not a table")
    if unknown := sorted(set(entry) - set(KEYS)):
        raise SlowEdgeError(f"{where}: unknown key {', '.join(unknown)}")
    if missing := [key for key in KEYS if key not in entry]:
        raise SlowEdgeError(f"{where}: no {', '.join(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SlowEdgeError(f"{where}: name {name!r} is not lower-case letters, digits and underscores")
    where = f"{where} ({name})"
    for key, kind in KEYS.items():
        if kind is str and not (isinstance(entry[key], str) and entry[key].strip()):
            raise SlowEdgeError(f"{where}: {key} is {entry[key]!r}, not a name")
    for key in ("input_edge", "output_edge"):
        if entry[key] not in EDGES:
            raise SlowEdgeError(f"{where}: {key} is {entry[key]!r}, not rise or fall")
    if entry["table"] not in ("delay", "transition"):
        raise SlowEdgeError(f"{where}: table is {entry['table']!r}, not delay or transition")
    sense = entry["timing_sense"]
    if sense not in SENSES:
        raise SlowEdgeError(f"{where}: timing_sense is {sense!r}, not one of {', '.join(SENSES)}")
    same = entry["input_edge"] == entry["output_edge"]
    if (sense == "positive_unate" and not same) or (sense == "negative_unate" and same):
        raise SlowEdgeError(f"{where}: a {sense} arc cannot take a {entry['input_edge']} of "
                            f"{entry['related_pin']} to a {entry['output_edge']} of {entry['output_pin']}")
    side = entry["side"]
    if not isinstance(side, dict):
        raise SlowEdgeError(f"{where}: side is {side!r}, not a table of pin levels")
    for pin, level in side.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise SlowEdgeError(f"{where}: side level of {pin} is {level!r}, not 0 or 1")
    if entry["related_pin"] in side or entry["output_pin"] in side:
        raise SlowEdgeError(f"{where}: side names the related or the output pin")
    return Point(name, entry["cell"], entry["related_pin"], entry["input_edge"], entry["output_pin"],
                 entry["output_edge"], entry["table"], sense, number(entry["slew_ns"], f"{where}: slew_ns"),
                 number(entry["load_pf"], f"{where}: load_pf"), tuple(sorted(side.items())))


def read_points(path):
    """The points of a points file, in file order; a missing, garbled or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise SlowEdgeError(f"{path}: no points file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SlowEdgeError(f"{path}: garbled TOML ({error})")
    if unknown := sorted(set(data) - {"point"}):
        raise SlowEdgeError(f"{path}: unknown key {', '.join(unknown)}; points are [[point]] tables")
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise SlowEdgeError(f"{path}: no [[point]]")
    points = [read_point(entry, f"{path}: point {k}") for k, entry in enumerate(entries, 1)]
    names = [p.name for p in points]
    if twice := sorted({n for n in names if names.count(n) > 1}):
        raise SlowEdgeError(f"{path}: point {', '.join(twice)} is given twice")
    figures = [name for p in points for name in p.figures()]
    if twice := sorted({n for n in figures if figures.count(n) > 1}):
        raise SlowEdgeError(f"{path}: figure {', '.join(twice)} would be printed for two points")
    return points


# THE LIBRARY

def library_of(libraries, point):
    return timingbench.library_of(libraries, point.cell, f"point {point.name}")


def timing_table(library, point):
    """(index_1, index_2, values) of the point's table, in the library's units."""
    return timingbench.timing_table(library, point.related_pin, point.output_pin, point.timing_sense,
                                    point.table_name, f"point {point.name}")


def library_ps(libraries, point):
    """The library's value at the point in ps, interpolated as OpenSTA does."""
    library = library_of(libraries, point)
    index_1, index_2, values = timing_table(library, point)
    time_unit, load_unit = library.time_unit(), library.load_unit()
    slew = point.slew_ns * 1e-9 / time_unit
    load = point.load_pf * 1e-12 / load_unit
    inside(slew, index_1, "slew", f"point {point.name}")
    inside(load, index_2, "load", f"point {point.name}")
    return bilinear(index_1, index_2, values, slew, load) * time_unit / 1e-12


# THE DECK

def ports_of(point, library, netlists):
    """The instance's node for each port of the cell, in the netlist's order."""
    nodes = {point.related_pin: f"{point.name}_in", point.output_pin: f"{point.name}_out"}
    return timingbench.port_nodes(library, netlists, nodes, dict(point.side), f"point {point.name}")


def ramp(point, library):
    """(pwl text, ramp length in s) of a straight ramp whose threshold-to-threshold time is the slew."""
    length = library.ramp(point.input_edge, point.slew_ns * 1e-9)
    start, end = ("0", "{vdd}") if point.input_edge == "rise" else ("{vdd}", "0")
    return f"pwl(0 {start} {seconds(START)} {start} {seconds(START + length)} {end})", length


def measure_line(point, library):
    into, out = f"v({point.name}_in)", f"v({point.name}_out)"
    edge = point.output_edge
    if point.table == "delay":
        level_in = library.fraction(f"input_threshold_pct_{point.input_edge}")
        level_out = library.fraction(f"output_threshold_pct_{edge}")
        trig = f"trig {into} val={{vdd*{level_in:g}}} {point.input_edge}=1"
        targ = f"targ {out} val={{vdd*{level_out:g}}} {edge}=1"
    else:
        lower = library.fraction(f"slew_lower_threshold_pct_{edge}")
        upper = library.fraction(f"slew_upper_threshold_pct_{edge}")
        first, last = (lower, upper) if edge == "rise" else (upper, lower)
        trig = f"trig {out} val={{vdd*{first:g}}} {edge}=1"
        targ = f"targ {out} val={{vdd*{last:g}}} {edge}=1"
    return f".meas tran {point.measure} {trig} {targ}"


def deck_body(points, libraries, netlists):
    """Every line of the deck after its title and the line that names its generator."""
    lines = ["", "* SUPPLY", "vsupply vdd 0 {vdd}", "", "* POINTS"]
    longest = 0.0
    for point in points:
        library = library_of(libraries, point)
        library_ps(libraries, point)          # fails for a point outside its table
        wave, length = ramp(point, library)
        longest = max(longest, length)
        side = " ".join(f"{pin}={level}" for pin, level in point.side) or "none"
        lines += [f"* {point.name}: {point.arc()}, {point.table}, {point.slew_ns:g} ns, {point.load_pf:g} pF, "
                  f"side {side}",
                  f"v{point.name} {point.name}_in 0 {wave}",
                  f"x{point.name} {' '.join(ports_of(point, library, netlists))} {point.cell}",
                  f"c{point.name} {point.name}_out 0 {seconds(point.load_pf * 1e-12)}",
                  measure_line(point, library), ""]
    lines += ["* ANALYSIS", f".tran {seconds(STEP)} {seconds(START + longest + SETTLE)} 0 {seconds(STEP)}",
              ".end"]
    return lines


def deck(points, libraries, netlists, command):
    return "\n".join([TITLE, f"* Generated by {command}; change the points file and run it again, never this deck"]
                     + deck_body(points, libraries, netlists)) + "\n"


def check_deck(path, points, libraries, netlists, source):
    """Fail unless the deck below its two first lines is what the points and the library give."""
    path = Path(path)
    if not path.is_file():
        raise SlowEdgeError(f"{path}: no deck")
    lines = path.read_text().splitlines()
    if lines[2:] != deck_body(points, libraries, netlists):
        raise SlowEdgeError(f"{path} is not the deck that the points and {source} give; write it again with "
                            f"{COMMAND}")


# NGSPICE'S LOG

def measured_ps(text, point, source):
    """The point's measurement in ps from ngspice's output."""
    lines = text.splitlines()
    for line in lines:
        failed = FAILED.match(line)
        if failed and failed["name"].lower() == point.measure:
            raise SlowEdgeError(f"point {point.name}: ngspice could not measure {point.measure} "
                                f"({failed['reason'].strip()}) in {source}")
    starts = [k for k, line in enumerate(lines) if MEASURES in line]
    if not starts:
        raise SlowEdgeError(f"point {point.name}: {source} holds no {MEASURES}, so ngspice did not finish the run")
    found = [RESULT.match(line) for line in lines[starts[0] + 1:]]
    found = [match["value"] for match in found if match and match["name"].lower() == point.measure]
    if len(found) != 1:
        raise SlowEdgeError(f"point {point.name}: {source} holds {len(found)} results of .meas {point.measure}, "
                            "not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SlowEdgeError(f"point {point.name}: {point.measure} = {found[0]!r} in {source} is not a number")
    if not math.isfinite(value):
        raise SlowEdgeError(f"point {point.name}: {point.measure} = {found[0]} in {source} is not finite")
    return value / 1e-12


# COMMANDS

def render(points_path, places, output=None, netlists=None):
    """The deck of a points file with the line that names the command that writes it."""
    points = read_points(points_path)
    libraries = read_libraries(places)
    words = shlex.split(COMMAND) + [str(points_path)] + [str(place) for place in places]
    if output:
        words += ["--output", str(output)]
    if netlists:
        words += ["--netlists", str(netlists)]
    return deck(points, libraries, netlists or project_path("netlists/c"), shlex.join(words)), len(points)


def command_deck(args):
    output = Path(args.output) if args.output else Path(args.points).with_suffix(".sp")
    text, count = render(args.points, args.liberty, args.output, args.netlists)
    write_atomic(output, text)
    print(f"wrote {output} with {count} point{'' if count == 1 else 's'}")
    return 0


def command_errors(args):
    points = read_points(args.points)
    libraries = read_libraries([args.liberty])
    percent, ps = read_limits(args.limits)
    check_deck(args.deck or Path(args.points).with_suffix(".sp"), points, libraries,
               args.netlists or project_path("netlists/c"), args.liberty)
    log, text = timingbench.read_log(args.log)

    lines = []
    for point in points:
        ours = library_ps(libraries, point)
        theirs = measured_ps(text, point, log)
        names = point.figures()
        lines += [f"{names[0]} = {ratio(ours, theirs, percent, ps):.12g}", f"{names[1]} = {ours:.12g}",
                  f"{names[2]} = {theirs:.12g}"]
    print("\n".join(lines))
    return 0


def register(subparsers):
    parser = subparsers.add_parser("slow-edges", help="timing points of the library against ngspice, for signoff")
    commands = parser.add_subparsers(dest="slow_edges", required=True)
    deck = commands.add_parser("deck", help="write the ngspice deck of a points file")
    deck.add_argument("points", help="points file, [[point]] tables")
    deck.add_argument("liberty", nargs="+", help="Liberty files or folders of them that hold the points' cells")
    deck.add_argument("--output", help="deck to write (default: the points file with .sp)")
    deck.add_argument("--netlists", help="folder of CELL.spice netlists for the port order (default: netlists/c)")
    deck.set_defaults(func=command_deck)
    errors = commands.add_parser("errors", help="each point's share of the arc error allowance, as figures")
    errors.add_argument("points", help="points file, [[point]] tables")
    errors.add_argument("liberty", help="the Liberty file that signoff judges")
    errors.add_argument("--log", help="ngspice's output (default: $SIGNOFF_DIR/run.log)")
    errors.add_argument("--deck", help="the deck that ngspice ran (default: the points file with .sp)")
    errors.add_argument("--limits", default=DEFAULT_LIMITS, help="signoff limits file with arc_error_pct and arc_error_ps")
    errors.add_argument("--netlists", help="folder of CELL.spice netlists for the port order (default: netlists/c)")
    errors.set_defaults(func=command_errors)
