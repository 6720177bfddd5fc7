import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import libparse, netlist

EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate", "non_unate")
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}
SUPPLIES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
RELATIVE_SLACK = 1e-9        # of an index end, for a point read back from decimal text
START = 100e-12              # s, before each ramp


class BenchError(Exception):
    pass


ERRORS = (BenchError,)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is {value!r}, not a finite positive number")
    return float(value)


def seconds(value):
    return f"{value:.9g}"


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


# LIMITS

def read_limits(path):
    """(percent, ps) of the arc error bound from the [limits] of a signoff limits file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no limits file")
    try:
        limits = tomllib.loads(path.read_text()).get("limits")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: garbled TOML ({error})")
    if not isinstance(limits, dict):
        raise BenchError(f"{path}: no [limits]")
    values = []
    for key in ("arc_error_pct", "arc_error_ps"):
        if key not in limits:
            raise BenchError(f"{path}: [limits] has no {key}")
        values.append(number(limits[key], f"{path}: {key}"))
    return tuple(values)


def ratio(library, ngspice, percent, ps):
    """The share of the allowance, the larger of `ps` and `percent` of |ngspice|, that the error takes."""
    return abs(library - ngspice) / max(ps, percent / 100 * abs(ngspice))


# THE LIBRARY

@dataclass
class Library:
    path: Path
    top: libparse.Group         # the library group
    cell: libparse.Group

    def header(self, name):
        if name not in self.top.attributes:
            raise BenchError(f"{self.path}: the header has no {name}")
        return self.top.attributes[name]

    def fraction(self, name):
        text = self.header(name)
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{self.path}: {name} is {text!r}, not a number")
        if not 0 < value < 100:
            raise BenchError(f"{self.path}: {name} is {value:g}, not a percentage inside 0 to 100")
        return value / 100

    def time_unit(self):
        text = str(self.header("time_unit")).strip().lower()
        match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(fs|ps|ns|us|ms|s)", text)
        if not match:
            raise BenchError(f"{self.path}: time_unit {text!r} cannot be read")
        return float(match[1]) * TIME_UNITS[match[2]]

    def load_unit(self):
        value = self.header("capacitive_load_unit")
        if not isinstance(value, list) or len(value) != 2 or value[1].lower() not in LOAD_UNITS:
            raise BenchError(f"{self.path}: capacitive_load_unit {value!r} cannot be read")
        try:
            return float(value[0]) * LOAD_UNITS[value[1].lower()]
        except ValueError:
            raise BenchError(f"{self.path}: capacitive_load_unit {value!r} cannot be read")

    def check_derate(self):
        text = self.top.attributes.get("slew_derate_from_library", "1")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{self.path}: slew_derate_from_library {text!r} is not a number")
        if value != 1:
            raise BenchError(f"{self.path}: slew_derate_from_library is {value:g}; only 1 is handled")

    def slew_thresholds(self, edge):
        """(lower, upper) fractions of the supply between which a slew of this edge is taken."""
        lower = self.fraction(f"slew_lower_threshold_pct_{edge}")
        upper = self.fraction(f"slew_upper_threshold_pct_{edge}")
        if upper <= lower:
            raise BenchError(f"{self.path}: slew thresholds of {edge} do not rise")
        return lower, upper

    def ramp(self, edge, slew):
        """The length in s of a straight ramp of this edge whose threshold-to-threshold time is `slew` s."""
        self.check_derate()
        lower, upper = self.slew_thresholds(edge)
        return slew / (upper - lower)


def library_files(places):
    paths = []
    for place in map(Path, places):
        if place.is_dir():
            found = sorted(place.glob("*.lib"))
            if not found:
                raise BenchError(f"{place}: no .lib file")
            paths += found
        elif place.is_file():
            paths.append(place)
        else:
            raise BenchError(f"{place}: no such Liberty file or folder")
    return paths


def read_libraries(places):
    """{cell: Library} over Liberty files and folders of them; a cell in two files fails."""
    cells = {}
    for path in library_files(places):
        try:
            top = libparse.parse(path.read_text(), str(path))
        except UnicodeDecodeError as error:
            raise BenchError(f"{path}: not Liberty text ({error})")
        for library in top.find("library"):
            for cell in library.find("cell"):
                if cell.name in cells:
                    raise BenchError(f"cell {cell.name} is in {cells[cell.name].path} and in {path}")
                cells[cell.name] = Library(path, library, cell)
    if not cells:
        raise BenchError(f"no cell in {', '.join(map(str, places))}")
    return cells


def library_of(libraries, cell, where):
    if cell not in libraries:
        raise BenchError(f"{where}: no cell {cell} in the library")
    return libraries[cell]


def pin_of(library, pin, direction, where):
    found = library.cell.find("pin", pin)
    if len(found) != 1:
        raise BenchError(f"{where}: {library.path} has {len(found)} pin {pin} in {library.cell.name}")
    if found[0].attributes.get("direction") != direction:
        raise BenchError(f"{where}: pin {pin} of {library.cell.name} is not an {direction}")
    return found[0]


def related_pins(group):
    return str(group.attributes.get("related_pin", "")).split()


def timing_group(library, related_pin, output_pin, sense, where):
    """The one timing group of the output pin from the related pin with this sense."""
    pin_of(library, related_pin, "input", where)
    output = pin_of(library, output_pin, "output", where)
    arc = f"{library.cell.name} {related_pin} to {output_pin}"
    related = [t for t in output.find("timing") if related_pin in related_pins(t)]
    if not related:
        raise BenchError(f"{where}: {library.path} has no timing group of {arc}")
    groups = [t for t in related if t.attributes.get("timing_sense") == sense]
    if len(groups) != 1:
        senses = ", ".join(str(t.attributes.get("timing_sense")) for t in related)
        raise BenchError(f"{where}: {library.path} has {len(groups)} timing groups of {arc} "
                         f"that are {sense} (senses there: {senses})")
    return groups[0]


def lookup_table(library, group, table_name, arc, where):
    """(index_1, index_2, values) of one table of a timing group, slew along index_1 and load along
    index_2, in the library's units."""
    sense = group.attributes.get("timing_sense")
    tables = group.find(table_name)
    if len(tables) != 1:
        raise BenchError(f"{where}: {library.path} has {len(tables)} {table_name} "
                         f"tables in the {sense} timing group of {arc}")
    table = tables[0]
    templates = library.top.find("lu_table_template", table.name)
    if len(templates) != 1:
        raise BenchError(f"{where}: {table_name} of {arc} names template {table.name!r}, "
                         f"which the library holds {len(templates)} times")
    axes = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
    if axes != (SLEW_AXIS, LOAD_AXIS):
        raise BenchError(f"{where}: template {table.name} has axes {axes}, not ({SLEW_AXIS}, {LOAD_AXIS})")
    try:
        index_1, index_2, values = libparse.table(table)
    except (KeyError, ValueError) as error:
        raise BenchError(f"{where}: {table_name} of {arc} cannot be read ({error})")
    where = f"{where}: {table_name} of {arc}"
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise BenchError(f"{where}: {name} is not two or more rising values")
        if index[0] <= 0:
            raise BenchError(f"{where}: {name} starts at {index[0]:g}, not above zero")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise BenchError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    if not all(math.isfinite(v) for row in values for v in row):
        raise BenchError(f"{where}: a value is not finite")
    return index_1, index_2, values


def timing_table(library, related_pin, output_pin, sense, table_name, where):
    group = timing_group(library, related_pin, output_pin, sense, where)
    arc = f"{library.cell.name} {related_pin} to {output_pin}"
    return lookup_table(library, group, table_name, arc, where)


def inside(value, index, what, where):
    low, high = index[0], index[-1]
    if not low * (1 - RELATIVE_SLACK) <= value <= high * (1 + RELATIVE_SLACK):
        raise BenchError(f"{where}: {what} {value:g} lies outside the table's {low:g} to {high:g}, "
                         "and a table is not extrapolated")


# THE NETLIST

def port_nodes(library, netlists, nodes, side, where):
    """The node on each port of the cell, in its netlist's order: a rail for each supply by its
    pg_type, `nodes` {pin: node} for the switching pins and a rail for each side pin by its level."""
    cell = library.cell.name
    path = Path(netlists) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{where}: no netlist {path} to give the port order")
    ports = netlist.subckt_ports(path, cell)
    if ports is None:
        raise BenchError(f"{where}: {path} has no .subckt {cell}")
    supplies = {g.name: g.attributes.get("pg_type") for g in library.cell.find("pg_pin")}
    for pin in side:
        pin_of(library, pin, "input", where)
    found = []
    for port in ports:
        if port in supplies:
            if supplies[port] not in SUPPLIES:
                raise BenchError(f"{where}: pg_pin {port} of {cell} has pg_type {supplies[port]!r}")
            found.append(SUPPLIES[supplies[port]])
        elif port in nodes:
            found.append(nodes[port])
        elif port in side:
            found.append("vdd" if side[port] else "0")
        else:
            raise BenchError(f"{where}: port {port} of {cell} is neither a supply, the related "
                             "or output pin nor a side pin with a level")
    if unused := sorted((set(side) | set(nodes)) - set(ports)):
        raise BenchError(f"{where}: pin {', '.join(unused)} is no port of {cell} in {path}")
    return found


# NGSPICE'S LOG

def read_log(given):
    """(path, text) of ngspice's output: the file given, or run.log in signoff's run folder."""
    if given:
        log = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise BenchError("no --log and no SIGNOFF_DIR, so there is no ngspice log to read")
    if not log.is_file():
        raise BenchError(f"{log}: no ngspice log")
    return log, log.read_text(errors="replace")
