import json
import math
import os
import shlex
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize
from . import kit as kitmodule
from .files import write_atomic

NOISE_FACTOR = 10            # a centre miss more than this many times its step change is curvature
AGREEMENT = 0.01e-12         # seconds, between the default run's centre miss and the status file's
CENTRE_TOLERANCE = 1e-3      # of the interval, how far a worst centre may lie from its middle
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
FIELDS = ("grid", "slews_ps", "loads_ff", "worst_centre_error_ps", "worst_centre_error_pct", "at_slew_ps",
          "at_load_ff")
RUNS = ("default", "halved")


class SplitCauseError(Exception):
    pass


ERRORS = (SplitCauseError,)


def halved_options():
    """Both step limits halved: the largest voltage change a step, and through an eighth of the
    truncation tolerance the step that the charges allow, since the trapezoidal local error grows
    with the cube of the step."""
    from . import solver
    return {"step_dv": solver.OPTIONS["step_dv"] / 2, "trtol": solver.OPTIONS["trtol"] / 8}


# DECISION

def cause(miss_fine, change):
    """What kept a table splitting: curvature when its centre miss at halved steps is more than
    NOISE_FACTOR times the change that halving made, else step noise."""
    if not (math.isfinite(miss_fine) and math.isfinite(change) and change >= 0):
        raise SplitCauseError(f"a centre miss of {miss_fine!r} s with a step change of {change!r} s cannot be judged")
    return "curvature" if abs(miss_fine) > NOISE_FACTOR * change else "step noise"


def cell_of(index_1, index_2, x, y):
    """The intervals (i, j) whose corners interpolate a point, as characterize.bilinear picks them:
    the interval holding each coordinate, or the first or last one for a coordinate off the index."""
    i = int(np.clip(np.searchsorted(index_1, x, side="right") - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y, side="right") - 1, 0, len(index_2) - 2))
    return i, j


def corners(index_1, index_2, x, y):
    """The four grid points of the cell that holds a point, (slew, load) in the order 00, 01, 10, 11."""
    i, j = cell_of(index_1, index_2, x, y)
    return [(index_1[i + a], index_2[j + b]) for a in (0, 1) for b in (0, 1)]


def centre_miss(points, values, x, y):
    """Bilinear interpolation of four corner values at (x, y) less the value solved there."""
    (x0, y0), (x1, y1) = points[0], points[3]
    return characterize.bilinear([x0, x1], [y0, y1], np.reshape(values[:4], (2, 2)), x, y) - values[4]


# STATUS FILES

@dataclass
class LimitTable:
    """A table of a status file that reached AXIS_LIMIT points, with its worst centre."""
    arc: str
    name: str
    sides: list
    grid: list
    index_1: list               # seconds
    index_2: list               # farads
    slew: float                 # worst centre, seconds
    load: float                 # farads
    error: float                # worst centre error in the status file, seconds
    percent: float

    @property
    def label(self):
        return f"{self.arc} {self.name}"

    def points(self):
        """The four corners of the worst centre's cell, then the centre."""
        return corners(self.index_1, self.index_2, self.slew, self.load) + [(self.slew, self.load)]


def read_status(path):
    path = Path(path)
    try:
        status = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SplitCauseError(f"{path}: cannot read the status file ({error})")
    if not isinstance(status, dict):
        raise SplitCauseError(f"{path}: garbled status file, not a JSON object")
    for key, kind in (("cell", str), ("corner", str), ("arcs", list)):
        if not isinstance(status.get(key), kind):
            raise SplitCauseError(f"{path}: garbled status file, no {key}")
    return status


def ascending(values, count, what):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{what} does not hold {count} values")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"{what} holds a value that is not a finite number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{what} does not rise")
    return [float(v) for v in values]


def limit_table(arc, name, sides, table):
    """A table at AXIS_LIMIT points from its status record, or a ValueError naming what is wrong."""
    missing = [key for key in FIELDS if key not in table]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    index_1 = ascending(table["slews_ps"], table["grid"][0], "slews_ps")
    index_2 = ascending(table["loads_ff"], table["grid"][1], "loads_ff")
    numbers = [table[key] for key in ("worst_centre_error_ps", "worst_centre_error_pct", "at_slew_ps", "at_load_ff")]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in numbers):
        raise ValueError("a worst centre field is not a finite number")
    error, percent, slew, load = (float(v) for v in numbers)

    # The worst centre must be the middle of a grid cell, or it was not solved as one
    i, j = cell_of(index_1, index_2, slew, load)
    for value, index, k, what in ((slew, index_1, i, "at_slew_ps"), (load, index_2, j, "at_load_ff")):
        middle = 0.5 * (index[k] + index[k + 1])
        if abs(value - middle) > CENTRE_TOLERANCE * (index[k + 1] - index[k]):
            raise ValueError(f"{what} {value:g} is not the middle of an interval of the index")
    return LimitTable(arc, name, sides, list(table["grid"]), [v * 1e-12 for v in index_1],
                      [v * 1e-15 for v in index_2], slew * 1e-12, load * 1e-15, error * 1e-12, percent)


def limit_tables(status, path):
    """Every table of a status file whose grid reached AXIS_LIMIT points on either axis."""
    found = []
    for number, record in enumerate(status["arcs"]):
        if not isinstance(record, dict) or not isinstance(record.get("arc"), str):
            raise SplitCauseError(f"{path}: garbled status file, arc record {number + 1} has no arc")
        arc = record["arc"]
        if not isinstance(record.get("tables"), dict):
            raise SplitCauseError(f"{path}: {arc}: garbled status file, no tables")
        sides = record.get("sides")
        if not isinstance(sides, list) or not all(isinstance(side, dict) for side in sides):
            raise SplitCauseError(f"{path}: {arc}: garbled status file, no side states")
        for name, table in sorted(record["tables"].items()):
            where = f"{path}: {arc} {name}"
            if name not in TABLES:
                raise SplitCauseError(f"{where}: not a delay or transition table")
            grid = table.get("grid") if isinstance(table, dict) else None
            if not (isinstance(grid, list) and len(grid) == 2 and all(isinstance(n, int) and n >= 2 for n in grid)):
                raise SplitCauseError(f"{where}: garbled status file, no grid")
            if max(grid) < characterize.AXIS_LIMIT:
                continue
            try:
                found.append(limit_table(arc, name, sides, table))
            except (ValueError, TypeError) as error:
                raise SplitCauseError(f"{where}: garbled status file, {error}")
    return found


# JUDGEMENT

@dataclass
class Judged:
    table: LimitTable
    default: float              # centre miss at the default steps, seconds
    halved: float               # at the halved steps
    solved: float               # the centre solved at the default steps
    change: float               # |halved - default|
    cause: str

    @property
    def difference(self):
        return abs(self.default - self.table.error)

    @property
    def percent(self):
        return 100 * abs(self.default) / abs(self.solved) if self.solved else float("inf")

    @property
    def splits(self):
        """Whether the miss at the default steps is past the split rule."""
        allowance = characterize.allowed(self.solved, characterize.SPLIT_RELATIVE, characterize.SPLIT_ABSOLUTE)
        return bool(abs(self.default) > allowance)


def judge(table, default, halved):
    """A table's cause from the five values (corners 00, 01, 10, 11 and the centre) of each run."""
    x, y = table.slew, table.load
    points = table.points()
    default_miss = centre_miss(points, default, x, y)
    halved_miss = centre_miss(points, halved, x, y)
    change = abs(halved_miss - default_miss)
    return Judged(table, default_miss, halved_miss, float(default[4]), change, cause(halved_miss, change))


def check_agreement(path, judged):
    """Fail when a default run's miss is off the status file's worst centre error by more than
    AGREEMENT, since the status file then does not describe the table."""
    off = [j for j in judged if not j.difference <= AGREEMENT]
    if off:
        raise SplitCauseError(f"{path}: " + "; ".join(
            f"{j.table.label}: the centre miss at the default steps is {j.default * 1e12:.4f} ps against "
            f"{j.table.error * 1e12:.4f} ps in the status file, {j.difference * 1e12:.4f} ps apart, more than "
            f"{AGREEMENT * 1e12:g} ps" for j in off) + ", so the status file does not describe the table")


# SOLVING

def chunk_with(setting, chunk, options):
    """characterize.solve_chunk with its simulators built with the given solver options."""
    kit = kitmodule.Kit(setting.kit)
    vdd = kit.header(setting.corner).nom_voltage
    simulators = {}
    for output in sorted({request[0].output for request in chunk}):
        bench = characterize.bench_for(kit, setting.corner, setting.cell, setting.netlist, setting.logic, output)
        simulators[output] = (bench, characterize.simulator(bench, setting.models, vdd, options)[1])
    return characterize.solve_chunk(setting, chunk, simulators)


def solve_points(setting, requests, jobs, options):
    """Requests (group, side, output edge, slew, load) spread round-robin over at most `jobs`
    workers as characterize.solve_points spreads them, each worker one batch a bench."""
    chunks = [requests[k::jobs] for k in range(min(jobs, len(requests)))]
    if len(chunks) == 1:
        parts = [chunk_with(setting, chunks[0], options)]
    else:
        from joblib import Parallel, delayed
        parts = Parallel(n_jobs=len(chunks), backend="loky")(delayed(chunk_with)(setting, chunk, options)
                                                              for chunk in chunks)
    found = [None] * len(requests)
    for k, part in enumerate(parts):
        found[k::len(chunks)] = part
    return found


def side_key(side):
    return tuple(sorted(side.items()))


def cell_setting(status, path, args):
    """The CellSetting of a status file's cell and its arc groups, with charge tables built."""
    from . import reference
    cell, corner = status["cell"], status["corner"]
    kit = kitmodule.Kit(args.kit)
    models = characterize.Models(Path(args.models), corner, kit.name)
    netlist = Path(args.netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise SplitCauseError(f"{path}: netlist {netlist} not found")
    header = kit.header(corner)
    logic = reference.logic(netlist, cell, corner, kit=kit, folder=Path("build/split-cause") / corner / cell)
    characterize.prepare(kit, corner, cell, netlist, logic, models, args.jobs)
    try:
        leakage = characterize.leakage_states(kit, corner, cell, netlist, logic, models, header.nom_voltage)
    except characterize.PointFailed as error:
        raise SplitCauseError(f"{path}: {error}")
    setting = characterize.CellSetting(cell, netlist, corner, kit.name, logic, models, leakage)
    return setting, characterize.groups_of(logic)


def requests_of(path, tables, groups):
    """The distinct points that the tables need, each in every side state of its arc, and for
    each table the request numbers of its five points, one list a side state."""
    by_name = {group.name: group for group in groups}
    requests, numbers, wanted = [], {}, []
    for table in tables:
        group = by_name.get(table.arc)
        if group is None:
            raise SplitCauseError(f"{path}: {table.label}: the cell's logic has no arc {table.arc}")
        if [side_key(side) for side in group.sides] != [side_key(side) for side in table.sides]:
            raise SplitCauseError(f"{path}: {table.label}: the status file gives side states {table.sides}, "
                                  f"the cell's logic {group.sides}")
        output_edge = TABLES[table.name][1]
        sides = []
        for side in group.sides:
            members = []
            for slew, load in table.points():
                key = (group.name, side_key(side), output_edge, slew, load)
                if key not in numbers:
                    numbers[key] = len(requests)
                    requests.append((group, side, output_edge, slew, load))
                members.append(numbers[key])
            sides.append(members)
        wanted.append(sides)
    return requests, wanted


def table_values(path, table, sides, requests, found, run):
    """The five values of a table in one run, each the combination over side states, or a failure
    naming the table and its first failed point."""
    quantity = TABLES[table.name][0]
    failed = [k for members in sides for k in members if not found[k].ok]
    if failed:
        side = requests[failed[0]][1]
        when = "&".join(name if bit else f"!{name}" for name, bit in sorted(side.items())) or "no side input"
        raise SplitCauseError(f"{path}: {table.label}: {len(failed)} of {5 * len(sides)} points failed at the "
                              f"{run} steps, the first (side {when}): {found[failed[0]].reason}")
    return [characterize.combine([found[members[p]] for members in sides], quantity) for p in range(5)]


def judge_cell(path, status, tables, args, progress=print):
    """Solve and judge the 13-point tables of one status file."""
    setting, groups = cell_setting(status, path, args)
    requests, wanted = requests_of(path, tables, groups)
    found = {}
    for run, options in zip(RUNS, (None, halved_options())):
        began = clock.perf_counter()
        progress(f"{setting.cell}: solving {len(requests)} points at the {run} steps on "
                 f"{min(args.jobs, len(requests))} workers")
        found[run] = solve_points(setting, requests, args.jobs, options)
        progress(f"{setting.cell}: {run} steps solved in {clock.perf_counter() - began:.1f} s")
    judged = [judge(table, *(table_values(path, table, sides, requests, found[run], run) for run in RUNS))
              for table, sides in zip(tables, wanted)]
    for j in judged:
        progress(f"{setting.cell}: {j.table.label}: centre miss {j.default * 1e12:.4f} ps (status file "
                 f"{j.table.error * 1e12:.4f} ps), at halved steps {j.halved * 1e12:.4f} ps, step change "
                 f"{j.change * 1e12:.4f} ps: {j.cause}")
    check_agreement(path, judged)
    return judged


def cell_errors():
    from . import charge, netlist, network, ngspice, solver
    return (*characterize.ERRORS, characterize.PointFailed, solver.SolverError, network.ModelError,
            charge.ChargeError, netlist.NetlistError, ngspice.NgspiceError, kitmodule.KitError)


# REPORT

def command_line(args):
    words = ["basefetnet", "split-cause", *[str(path) for path in args.status], "--report", str(args.report)]
    for option, value, default in (("--netlists", args.netlists, "netlists/c"), ("--models", args.models, "models"),
                                   ("--kit", args.kit, "sky130A")):
        if str(value) != default:
            words += [option, str(value)]
    return shlex.join(words + ["--jobs", str(args.jobs)])


def report(command, cells, args, wall):
    """The report of judged cells, given as (cell, [Judged]) in the order of the status files."""
    options = halved_options()
    split_share = characterize.SPLIT_RELATIVE / characterize.BOUND_RELATIVE
    if not math.isclose(split_share, characterize.SPLIT_ABSOLUTE / characterize.BOUND_ABSOLUTE):
        raise SplitCauseError("the split rule is no longer one share of the final bound in both terms, so the worst "
                              "centre of a status file need not be the worst by the split rule")
    judged = [j for _, found in cells for j in found]
    curvature = sum(1 for j in judged if j.cause == "curvature")
    splitting = sum(1 for j in judged if j.splits)
    room = sum(1 for j in judged if min(j.table.grid) < characterize.AXIS_LIMIT)
    agreement = ""
    if judged:
        largest = max(j.difference for j in judged)
        agreement = f" Every table below agrees, the largest difference being {largest * 1e12:.2g} ps."
    ratios = [(abs(j.halved) / j.change, cell, j) for cell, found in cells for j in found if j.change > 0]
    limited = [(ratio, j) for ratio, _, j in ratios if j.splits]
    stopped = ""
    if limited:
        least = min(ratio for ratio, _ in limited)
        causes = {j.cause for _, j in limited}
        stopped = (f", and in each of those the miss at the halved steps is at least {least:.0f} times its step "
                   f"change ({' and '.join(sorted(causes))})")
    margin = ""
    if ratios:
        ratio, cell, j = min(ratios, key=lambda item: item[0])
        margin = (f" The smallest miss at the halved steps against its step change is that of {j.table.label} of "
                  f"{cell}, {ratio:.0f} times.")
    lines = ["# What keeps a 13-point table splitting", "",
             f"Generated by `{command}`. Do not edit it by hand.", "",
             f"Every table of the status files above whose grid reached {characterize.AXIS_LIMIT} points on either "
             "axis is judged here. We solve its worst centre and the four grid points of the cell that holds it "
             "again, in every side state of the arc. A table without a when condition holds the slowest side "
             "state, so each of the five values is the largest over side states. The centre miss is the bilinear "
             "interpolation of the four corners at the centre less the solved centre.", "",
             "The five points run twice, once with the solver's default options and once with both step limits "
             f"halved (step_dv {options['step_dv']:g} V and trtol {options['trtol']:g}, that is half the largest "
             "voltage change a step and an eighth of the truncation tolerance). The step change is how far halving the "
             f"steps moves the centre miss. A table is kept splitting by curvature when its miss at the halved "
             f"steps is more than {NOISE_FACTOR} times the step change, and otherwise step noise may be enough to "
             "split it.", "",
             "The miss at the default steps must agree with the status file's worst centre error to within "
             f"{AGREEMENT * 1e12:g} ps, because a point's outcome does not depend on the batch it runs in."
             f"{agreement} Each cell's points ran as one batch a bench on each of "
             f"{args.jobs} workers, with the networks in {args.models} and the netlists in {args.netlists}. The "
             f"run took {wall:.0f} s of wall time.", "",
             "The worst centre in a status file is the one that comes closest to the final bound "
             f"({100 * characterize.BOUND_RELATIVE:g}% or {characterize.BOUND_ABSOLUTE * 1e12:g} ps). The split rule "
             f"({100 * characterize.SPLIT_RELATIVE:g}% or {characterize.SPLIT_ABSOLUTE * 1e12:g} ps) is "
             f"{split_share:g} of the bound in both of its terms, so the same centre is also the worst by the split "
             "rule. The column Past the split rule says whether its miss at the default steps would still split the "
             "grid. Where it would, the axis limit stopped the table, and where it would not, the splitting had "
             "ended and the cause given is that of the largest miss left between grid points. Note that the delay "
             "and transition tables of one output edge share one grid, so a table can reach "
             f"{characterize.AXIS_LIMIT} points through the misses of the other.", "",
             f"{len(judged)} tables reached {characterize.AXIS_LIMIT} points, and in {curvature} of them the miss "
             f"at the halved steps is more than {NOISE_FACTOR} times its step change.{margin} The worst centre of "
             f"{splitting} of them is still past the split rule, so the axis limit stopped them{stopped}. "
             f"In the other {len(judged) - splitting} the splitting had ended, and the cause given is that of the "
             f"largest miss left between grid points. {room} of all the tables have an axis under "
             f"{characterize.AXIS_LIMIT} points, and their splitting ended because no centre of the delay or "
             "transition table of their output edge was past the split rule while that axis still had room. The "
             "centres of the earlier rounds that split the grids are not recorded, so they are not judged here.", ""]
    for cell, found in cells:
        lines += [f"## {cell}", ""]
        if not found:
            lines += [f"{cell} has no table at {characterize.AXIS_LIMIT} points.", ""]
            continue
        lines += ["| Table | Grid | Worst centre (slew ps, load fF) | Status file miss (ps) "
                  "| Miss at default steps (ps) | (%) | Past the split rule | Miss at halved steps (ps) "
                  "| Step change (ps) | Cause |",
                  "| --- | --- | --- | ---: | ---: | ---: | --- | ---: | ---: | --- |"]
        for j in found:
            t = j.table
            lines.append(f"| {t.label} | {t.grid[0]} x {t.grid[1]} | {t.slew * 1e12:.4g}, {t.load * 1e15:.4g} | "
                         f"{t.error * 1e12:.3f} | {j.default * 1e12:.3f} | {j.percent:.3g} | "
                         f"{'yes' if j.splits else 'no'} | {j.halved * 1e12:.3f} | {j.change * 1e12:.4f} | {j.cause} |")
        lines.append("")
    return "\n".join(lines)


# COMMAND

def run_split_cause(args):
    began = clock.perf_counter()
    if args.jobs is None:
        args.jobs = os.cpu_count() or 1
    if args.jobs < 1:
        raise SplitCauseError(f"--jobs {args.jobs} must be at least 1")
    if not Path(args.models).is_dir():
        raise SplitCauseError(f"models folder {args.models} not found")
    statuses = []
    for path in args.status:
        status = read_status(path)
        statuses.append((path, status, limit_tables(status, path)))

    cells = []
    for path, status, tables in statuses:
        cell = status["cell"]
        if not tables:
            print(f"{cell}: no table at {characterize.AXIS_LIMIT} points")
            cells.append((cell, []))
            continue
        print(f"{cell}: {len(tables)} tables at {characterize.AXIS_LIMIT} points")
        try:
            cells.append((cell, judge_cell(path, status, tables, args)))
        except cell_errors() as error:
            raise SplitCauseError(f"{path}: {error}") from error
    wall = clock.perf_counter() - began
    write_atomic(args.report, report(command_line(args), cells, args, wall))
    print(f"wrote {args.report} in {wall:.0f} s")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("split-cause",
                                   help="whether curvature or step noise kept each 13-point table of lib splitting")
    parser.add_argument("status", nargs="+", type=Path, metavar="STATUS.json", help="status files written by lib")
    parser.add_argument("--report", required=True, type=Path)
    parser.add_argument("--netlists", default="netlists/c", help="folder of the capacitance-only cell netlists")
    parser.add_argument("--models", default="models", help="folder of the networks")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: every core)")
    parser.set_defaults(func=run_split_cause)
