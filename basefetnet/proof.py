import os
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import libparse, ngspice, pending, reference
from . import kit as kitmodule
from .characterize import CharacterizeError

SPLIT_BOUND = 0.10           # of the cycle's internal energy, ngspice rise plus fall
RUN_ROOT = Path("build/proof/power")
EDGES = ("rise", "fall")
POWER_TABLES = (("rise_power", "rise"), ("fall_power", "fall"))


class ProofError(Exception):
    pass


ERRORS = (ProofError,)


# SPLIT CHECK

@dataclass
class Split:
    edge: str
    ours: float                 # joules
    ngspice: float              # joules, mean over side states
    cycle: float                # joules, ngspice rise plus fall, means over side states
    share: float                # (ours - ngspice) over |cycle|
    passed: bool


def judge_edge(edge, ours, sides, bound=SPLIT_BOUND):
    """Verdict on one edge of an internal_power group at one point.

    `sides` holds ngspice's {"rise": J, "fall": J} for every side state the group covers, all at
    the point of our table. The edge passes when our value lies within `bound` of the cycle's
    energy from ngspice's mean over the side states.
    """
    if edge not in EDGES:
        raise ProofError(f"edge must be rise or fall, got {edge!r}")
    if not sides:
        raise ProofError("no side state to judge")
    means = {name: float(np.mean([side[name] for side in sides])) for name in EDGES}
    cycle = means["rise"] + means["fall"]
    difference = float(ours) - means[edge]
    if cycle != 0:
        share = difference / abs(cycle)
    else:
        share = 0.0 if difference == 0 else float(np.copysign(np.inf, difference))
    finite = all(np.isfinite(v) for v in (ours, means["rise"], means["fall"]))
    passed = bool(finite and abs(difference) <= bound * abs(cycle))
    return Split(edge, float(ours), means[edge], cycle, share if finite else float("nan"), passed)


def worst(splits):
    """Index of the split with the largest difference as a share of its cycle; the first of equals."""
    if not splits:
        raise ProofError("no edge to pick the worst of")
    sizes = [abs(s.share) if np.isfinite(s.share) else np.inf for s in splits]
    return int(np.argmax(sizes))


# LIBRARY TABLES

@dataclass
class Table:
    cell: str
    output: str
    related: str
    when: str                   # the `when` text, empty for none
    edge: str
    slew: float                 # seconds, the middle of the grid
    load: float                 # farads
    ours: float                 # joules
    group: int                  # number of the internal_power group within the cell
    arcs: list                  # side states the group covers


def middle(grid):
    """Indices of the table's middle point, len // 2 along each axis."""
    return len(grid.slew) // 2, len(grid.load) // 2


def is_two_dimensional(table, library):
    templates = {group.name: group for group in library.groups if group.kind.endswith("template")}
    template = templates.get(table.name)
    variables = [template.attributes.get(f"variable_{k}") for k in (1, 2, 3)] if template else []
    return template is not None and all(variables[:2]) and not variables[2]


def cell_tables(cell_group, library, header, source, found):
    """One Table per rise_power and fall_power of every internal_power group of every output pin."""
    energy_unit = header.capacitance_unit * header.voltage_unit ** 2
    tables = []
    number = 0
    for pin in cell_group.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for power in pin.find("internal_power"):
            where = f"{source}:{power.line}: {cell_group.name} pin {pin.name} internal_power"
            if pin.name not in found.outputs:
                raise ProofError(f"{where}: {pin.name} is not an output of the netlist")
            text = power.attributes.get("when", "")
            when = reference.parse_when(text, found.inputs, where)
            grids = {}
            for name, edge in POWER_TABLES:
                groups = power.find(name)
                if len(groups) != 1:
                    raise ProofError(f"{where}: expected one {name} table, found {len(groups)}")
                if not is_two_dimensional(groups[0], library):
                    raise ProofError(f"{where} {name} at line {groups[0].line} is not a 2-D table "
                                     f"of input slew and output load")
                grids[edge] = reference.grid_of(groups[0], library, header, source, f"{where} {name}")
            related_pins = power.attributes.get("related_pin", "").split()
            if not related_pins:
                raise ProofError(f"{where}: no related_pin")
            for related in related_pins:
                arcs = [arc for arc in found.arcs if arc.related == related and arc.output == pin.name
                        and reference.matches(arc.side, when)]
                if not arcs:
                    raise ProofError(f"{where}: no input state of the netlist switches {pin.name} from {related}"
                                     + (f" when {text}" if text else ""))
                for edge, grid in grids.items():
                    k, j = middle(grid)
                    tables.append(Table(cell_group.name, pin.name, related, text, edge, grid.slew[k], grid.load[j],
                                        float(grid.values[k, j]) * energy_unit, number, arcs))
                number += 1
    return tables


# PROOF

@dataclass
class Row:
    table: Table
    split: Split = None         # None where ngspice failed
    reason: str = ""


@dataclass
class Proof:
    rows: list
    skipped: list               # (cell, reason from the pending list)
    unjudged: list              # (cell, pin, internal_power groups of a pin that is not an output)
    left_out: list              # (cell, arc, reason from the pending list) without a table
    sessions: int
    seconds: float


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"Liberty file {path} not found")
    top = libparse.parse(path.read_text(errors="replace"), str(path))
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise ProofError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


class PendingRows:
    """The pending list, read only when a left-out item needs its row."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = None

    def reason(self, item):
        if self.rows is None:
            self.rows = pending.read_rows(self.path)
        return self.rows.get(pending.row_key(item))


def prove(libfile, cells, corner, netlists, kit, pending_path, jobs=1, runs=RUN_ROOT, progress=print):
    """Our split of internal energy between the edges against ngspice at the middle of every table."""
    library = read_library(libfile)
    source = str(libfile)
    header = reference.library_header(library, source)
    kit.corner(corner)
    rows_of_pending = PendingRows(pending_path)

    skipped, unjudged, left_out, tables, tasks = [], [], [], [], []
    for cell in cells:
        groups = library.find("cell", cell)
        if len(groups) > 1:
            raise ProofError(f"{libfile}: cell {cell} is there {len(groups)} times")
        if not groups:
            reason = rows_of_pending.reason(f"{cell}/{corner}/present")
            if reason is None:
                raise ProofError(f"{libfile}: no cell {cell}, and {pending_path} has no row "
                                 f"{pending.row_key(f'{cell}/{corner}/present')}")
            skipped.append((cell, reason))
            continue
        cell_group = groups[0]
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise ProofError(f"netlist {netlist} not found")
        found = reference.logic(netlist, cell, corner, kit=kit, folder=Path(runs) / cell / "logic", header=header,
                                cell_group=cell_group)
        own = cell_tables(cell_group, library, header, source, found)
        unjudged += [(cell, pin.name, len(pin.find("internal_power"))) for pin in cell_group.find("pin")
                     if pin.attributes.get("direction") != "output" and pin.find("internal_power")]

        covered = {(t.related, t.output) for t in own}
        for related, output in sorted({(arc.related, arc.output) for arc in found.arcs} - covered):
            item = f"{cell}/{corner}/{related}->{output}"
            reason = rows_of_pending.reason(item)
            if reason is None:
                raise ProofError(f"{libfile}: {cell} has no internal_power of {output} related to {related}, "
                                 f"and {pending_path} has no row {pending.row_key(item)}")
            left_out.append((cell, f"{related}->{output}", reason))

        for number in sorted({t.group for t in own}):
            members = [t for t in own if t.group == number]
            points = sorted({(t.slew, t.load) for t in members})
            for k, arc in enumerate(members[0].arcs):
                folder = Path(runs) / cell / f"group{number}_side{k}"
                tasks.append(reference.Task((cell, number, k), str(netlist), cell, arc, points, corner, kit.name,
                                            str(kit.root.parent), header, cell_group, folder=str(folder)))
        tables += own
    if not tables:
        raise ProofError(f"{libfile} holds no internal_power table of an output of the listed cells")

    progress(f"proof power: {plural(len(tasks), 'ngspice session')} on {plural(min(jobs, len(tasks)), 'worker')}")
    began = clock.perf_counter()
    results = dict(reference.run_tasks(tasks, jobs))
    seconds = clock.perf_counter() - began

    rows = []
    for table in tables:
        sides, reasons = [], []
        for k, arc in enumerate(table.arcs):
            result = results[(table.cell, table.group, k)]
            at = [n for n, (s, c) in enumerate(zip(result.slew, result.load)) if (s, c) == (table.slew, table.load)]
            if len(at) != 1:
                raise ProofError(f"{table.cell} {arc.name}: ngspice returned no result at the table's point")
            n = at[0]
            failed = [result.reason[edge][n] for edge in EDGES if not result.ok[edge][n]]
            if failed:
                reasons.append(failed[0])
                continue
            sides.append({edge: float(result.internal[edge][n]) for edge in EDGES})
        if reasons:
            rows.append(Row(table, None, f"ngspice failed: {reasons[0]}"))
        else:
            rows.append(Row(table, judge_edge(table.edge, table.ours, sides)))
    return Proof(rows, skipped, unjudged, left_out, len(tasks), seconds)


# REPORT

def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def femto(joules):
    return f"{joules * 1e15:#.4g} fJ"


def row_line(row):
    t = row.table
    words = [t.cell, f"pin {t.output}", f"related {t.related}", f"when {t.when or '-'}", f"{t.edge}_power",
             f"slew {t.slew * 1e12:.4g} ps", f"load {t.load * 1e15:.4g} fF", f"ours {femto(t.ours)}"]
    if row.split is None:
        words += [row.reason, "FAIL"]
    else:
        s = row.split
        words += [f"ngspice {femto(s.ngspice)}", f"difference {100 * s.share:+.3g}% of the cycle's {femto(s.cycle)}",
                  "pass" if s.passed else "FAIL"]
    return "  ".join(words)


def summary(proof, jobs):
    rows = proof.rows
    failed = [row for row in rows if row.split is None or not row.split.passed]
    judged = [row for row in rows if row.split is not None]
    cells = len({row.table.cell for row in rows})
    words = []
    if judged:
        w = judged[worst([row.split for row in judged])]
        words.append(f"worst {100 * w.split.share:+.3g}% ({w.table.cell} {w.table.related}->{w.table.output} "
                     f"{w.table.edge})")
    words.append(f"{plural(cells, 'cell')} checked, {len(proof.skipped)} skipped")
    words.append(f"{plural(proof.sessions, 'ngspice session')} in {proof.seconds:.1f} s "
                 f"on {plural(min(jobs, max(proof.sessions, 1)), 'worker')}")
    if failed:
        head = (f"FAIL energy split: {len(failed)} of {len(rows)} tables lie past {100 * SPLIT_BOUND:g}% "
                f"of the cycle's energy or failed in ngspice")
    else:
        head = f"energy split: all {len(rows)} tables within {100 * SPLIT_BOUND:g}% of the cycle's energy"
    return "; ".join([head] + words), bool(failed)


# COMMAND

def command_power(args):
    try:
        kit = kitmodule.Kit(args.kit)
        cells = pending.read_cells(args.cells)
        jobs = args.jobs or os.cpu_count() or 1
        proof = prove(args.liberty, cells, args.corner, args.netlists, kit, args.pending, jobs=jobs)
    except (kitmodule.KitError, CharacterizeError, libparse.LibertyError, pending.PendingError,
            ngspice.NgspiceError, *reference.ERRORS) as error:
        raise ProofError(str(error)) from error
    for cell, reason in proof.skipped:
        print(f"skipped {cell}: absent from {args.liberty}, left out in {args.pending} ({reason})")
    for cell, arc, reason in proof.left_out:
        print(f"skipped {cell} {arc}: no internal_power table, left out in {args.pending} ({reason})")
    for cell, pin, count in proof.unjudged:
        print(f"not judged: {plural(count, 'internal_power group')} of {cell} input pin {pin}")
    for row in proof.rows:
        print(row_line(row))
    line, failed = summary(proof, jobs)
    print(line)
    return 1 if failed else 0


def register(subparsers):
    parser = subparsers.add_parser("proof", help="our own checks of the library and models against ngspice")
    checks = parser.add_subparsers(dest="proof", required=True)
    power = checks.add_parser("power", help="the split of internal energy between rise and fall against ngspice")
    power.add_argument("liberty", help="Liberty file to prove")
    power.add_argument("--cells", required=True, help="file with one full cell name a line")
    power.add_argument("--corner", default="tt")
    power.add_argument("--netlists", default="netlists/c", help="folder of CELL.spice netlists")
    power.add_argument("--kit", default="sky130A")
    power.add_argument("--pending", default="signoff/pending", help="list of items left out on purpose")
    power.add_argument("--jobs", type=int, default=None, help="workers (default: every core)")
    power.set_defaults(func=command_power)
