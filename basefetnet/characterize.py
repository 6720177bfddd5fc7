import json
import os
import shlex
import shutil
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kitmodule
from . import liberty, libparse, measure, pending
from .files import write_atomic

SPLIT_RELATIVE = 0.02        # a centre that misses by more than this and SPLIT_ABSOLUTE splits its intervals
SPLIT_ABSOLUTE = 0.8e-12     # seconds
BOUND_RELATIVE = 0.05        # a table that misses by more than this and BOUND_ABSOLUTE at the limit is reported
BOUND_ABSOLUTE = 2e-12       # seconds
AXIS_LIMIT = 13              # points an axis
SHARED_INDEX = 1e-5          # a power index this close (relative) to a timing index reuses that simulation

SETTLE_LIMIT = 48e-9         # seconds after the ramp by which every point must have settled
SETTLE_BAND = 0.5            # of the energy window's band, inside which a point's run may end
LEAKAGE_TIME = 1e-12         # length of the run whose first sample is the DC solution
LEAKAGE_GMIN = 1e-18         # siemens, in place of the solver's gmin for leakage
OUTPUT_EDGES = ("rise", "fall")


class CharacterizeError(Exception):
    pass


class PointFailed(Exception):
    def __init__(self, reason, point=None):
        super().__init__(reason)
        self.point = point          # where it failed: output edge, side state, slew and load


ERRORS = (CharacterizeError, measure.MeasureError, liberty.WriteError, pending.PendingError)


# INTERPOLATION AND THE SPLIT RULE

def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation as OpenSTA does it: the interval holding the point, or the first or
    last interval for a point outside the index, and linear weights in each axis."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    i = int(np.clip(np.searchsorted(index_1, x, side="right") - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y, side="right") - 1, 0, len(index_2) - 2))
    dx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    dy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - dx) * (1 - dy) * values[i, j] + dx * (1 - dy) * values[i + 1, j]
                 + (1 - dx) * dy * values[i, j + 1] + dx * dy * values[i + 1, j + 1])


def centres(index):
    index = np.asarray(index, dtype=float)
    return 0.5 * (index[:-1] + index[1:])


def allowed(value, relative, absolute):
    return np.maximum(relative * np.abs(value), absolute)


def centre_errors(index_1, index_2, values, centre_values):
    """Signed error of bilinear interpolation at each cell centre (interpolated less solved)."""
    x = centres(index_1)
    y = centres(index_2)
    errors = np.empty((len(x), len(y)))
    for i, xc in enumerate(x):
        for j, yc in enumerate(y):
            errors[i, j] = bilinear(index_1, index_2, values, xc, yc) - centre_values[i, j]
    return errors


def split_choice(index_1, index_2, tables, relative=SPLIT_RELATIVE, absolute=SPLIT_ABSOLUTE, limit=AXIS_LIMIT):
    """Intervals to split on one grid, by the split rule.

    `tables` maps a table name to (values on the grid, values solved at the cell centres). A cell
    misses when, in any table, bilinear interpolation at its centre is off the solved value by more
    than the larger of `relative` times the solved value and `absolute`. Every index_1 interval and
    every index_2 interval that bounds a missed cell is split at its midpoint. When an axis would
    pass `limit` points, only the intervals with the largest miss (error over allowance, the worst
    over the cells they bound) are split, ties going to the lower interval. Returns two sorted
    lists of interval numbers.
    """
    ratio = np.zeros((len(index_1) - 1, len(index_2) - 1))
    for values, centre_values in tables.values():
        centre_values = np.asarray(centre_values, dtype=float)
        errors = centre_errors(index_1, index_2, values, centre_values)
        ratio = np.maximum(ratio, np.abs(errors) / allowed(centre_values, relative, absolute))
    chosen = []
    for axis, index in ((1, index_1), (0, index_2)):
        worst = ratio.max(axis=axis)
        missed = [k for k in np.argsort(-worst, kind="stable") if worst[k] > 1.0]
        room = max(limit - len(index), 0)
        chosen.append(sorted(int(k) for k in missed[:room]))
    return chosen[0], chosen[1]


def split(index, intervals):
    index = list(index)
    return sorted(index + [0.5 * (index[k] + index[k + 1]) for k in intervals])


def worst_miss(index_1, index_2, values, centre_values):
    """The worst centre error of a table against the final bound, with where it lies."""
    centre_values = np.asarray(centre_values, dtype=float)
    errors = centre_errors(index_1, index_2, values, centre_values)
    ratio = np.abs(errors) / allowed(centre_values, BOUND_RELATIVE, BOUND_ABSOLUTE)
    i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    value = centre_values[i, j]
    relative = abs(errors[i, j]) / abs(value) if value != 0 else float("inf")
    return {"error": float(errors[i, j]), "relative": float(relative), "ratio": float(ratio[i, j]),
            "slew": float(centres(index_1)[i]), "load": float(centres(index_2)[j]),
            "solved": float(value)}


# KIT

_kit_cells = {}


def kit_cell(kit, corner, cell):
    """The kit's Liberty group of a cell, parsed once per process."""
    key = (str(kit.root), corner, cell)
    if key not in _kit_cells:
        _kit_cells[key] = kit.cell_group(corner, cell)
    return _kit_cells[key]


# LOGIC

@dataclass
class Group:
    """Timing arcs of one related pin, output and sense, with every side state that gives it."""
    related: str
    output: str
    sense: str
    sides: list                 # dicts pin -> 0/1

    @property
    def name(self):
        return f"{self.related}->{self.output} {self.sense}"

    def input_edge(self, output_edge):
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


def groups_of(logic, selected=None):
    found = {}
    for arc in logic.arcs:
        if selected is not None and (arc.related, arc.output) not in selected:
            continue
        key = (arc.related, arc.output, arc.sense)
        found.setdefault(key, Group(arc.related, arc.output, arc.sense, []))
        side = dict(arc.side)
        if side not in found[key].sides:
            found[key].sides.append(side)
    return [found[key] for key in sorted(found)]


def vector_of(logic, values):
    missing = [name for name in logic.inputs if name not in values]
    if missing:
        raise CharacterizeError(f"no value for input {', '.join(missing)}")
    return tuple(int(values[name]) for name in logic.inputs)


def when_of(logic, vector):
    return "&".join(name if bit else f"!{name}" for name, bit in zip(logic.inputs, vector))


def truth(logic, vector, output):
    if vector not in logic.truth:
        raise CharacterizeError(f"logic has no truth row for inputs {when_of(logic, vector)}")
    return int(logic.truth[vector][output])


# TESTBENCH

@dataclass
class Bench:
    """A cell instance with a source on every input and supply pin and a load on one output."""
    cell: str
    netlist: Path
    ports: list
    supplies: dict              # pg pin -> volts
    power_pins: list            # primary power pins, whose energy is counted
    inputs: list
    output: str = None

    def source(self, pin):
        return f"v{pin}".lower()

    def load(self):
        return "cload"

    def text(self):
        lines = [f"* characterisation bench of {self.cell}",
                 f".include {self.netlist.resolve()}",
                 f"xcell {' '.join(self.ports)} {self.cell}"]
        for pin, volts in self.supplies.items():
            lines.append(f"{self.source(pin)} {pin} 0 dc {volts!r}")
        for pin in self.inputs:
            lines.append(f"{self.source(pin)} {pin} 0 dc 0")
        if self.output:
            lines.append(f"{self.load()} {self.output} 0 1f")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def subckt_ports(netlist, cell):
    from . import netlist as netlists
    ports = netlists.subckt_ports(netlist, cell)
    if ports is None:
        raise CharacterizeError(f"{netlist}: no .subckt {cell}")
    return ports


def bench_for(kit, corner, cell, netlist, logic, output=None):
    header = kit.header(corner)
    group = kit_cell(kit, corner, cell)
    supplies = {}
    power_pins = []
    for pg in group.find("pg_pin"):
        voltage = pg.attributes.get("voltage_name")
        if voltage not in header.voltage_maps:
            raise CharacterizeError(f"{header.source}: pg_pin {pg.name} of {cell} has no voltage_map")
        supplies[pg.name] = header.voltage_maps[voltage]
        if pg.attributes.get("pg_type") == "primary_power":
            power_pins.append(pg.name)
    if not power_pins:
        raise CharacterizeError(f"{header.source}: {cell} has no primary_power pin")
    ports = subckt_ports(netlist, cell)
    known = set(supplies) | set(logic.inputs) | set(logic.outputs)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharacterizeError(f"{netlist}: port {', '.join(unknown)} of {cell} is neither a pg_pin nor a logic pin")
    return Bench(cell, Path(netlist), ports, supplies, power_pins, list(logic.inputs), output)


# MODELS

class GeometryNetworks:
    """The cell-geometry network of each (device, W, L), read from its file on first request."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}            # file -> network

    def get(self, device, w, l):
        from . import network
        path = network.geometry_path(self.folder, device, l, w)
        if path not in self.loaded:
            if not path.is_file():
                raise network.ModelError(f"no cell-geometry network, {path} not found; `make geometries` "
                                         "refines every cell geometry")
            self.loaded[path] = network.load_geometry_model(path, device, l, w)
        return self.loaded[path]


@dataclass
class Models:
    """Where the solver's device currents and charges come from, built inside each worker."""
    folder: Path = Path("models")
    corner: str = "tt"
    kit: str = "sky130A"

    def build(self, circuit):
        """The cell-geometry networks of a parsed circuit and a charge library for its geometries.

        The network of every instance's geometry is read first, so an instance without one is
        refused (solver.SolverError) before the charge library exists. The library is given
        the widths of those geometries, and refuses any other.
        """
        from . import charge, solver
        networks = GeometryNetworks(self.folder)
        widths = {}
        for device, w, _ in solver.current_models(circuit.devices, networks):
            widths.setdefault(device, set()).add(w)
        widths = {device: sorted(values) for device, values in widths.items()}
        return networks, charge.ChargeLibrary(kit=kitmodule.Kit(self.kit), corner=self.corner, widths=widths)


def device_geometries(circuit):
    """Distinct (device, w, l, ad, as, pd, ps) of one finger of each transistor of a parsed circuit."""
    return sorted({(device.model, *device.finger()[0]) for device in circuit.devices})


def simulator(bench, models, vdd, options=None):
    """The parsed bench and a solver for it. The network of every geometry is read, and every
    charge table the bench needs is built or loaded, here."""
    from . import netlist, solver
    circuit = netlist.parse(bench.text(), source=f"bench of {bench.cell}")
    currents, charges = models.build(circuit)
    return circuit, solver.Transient(circuit, currents, charges, vdd, options)


# POINTS

@dataclass
class Point:
    ok: bool
    reason: str = None
    delay: float = None
    transition: float = None
    energy: float = None
    capacitance: float = None

    def where(self, edge, slew, load):
        return {"output_edge": edge.output_edge, "side": edge.when(), "slew_ps": round(slew * 1e12, 6),
                "load_ff": round(load * 1e15, 6)}


def start_state(sim, logic, vector):
    """Newton start voltages from the ngspice DC solution of an input vector.

    A node of the reference solution is matched to a bench node by its name, or by its name
    inside the cell instance. Nodes that the bench lacks (such as those inside the reference's
    own sources) are left out, because they only steer the first Newton iteration.
    """
    if vector not in logic.dc:
        raise CharacterizeError(f"no ngspice DC solution for inputs {when_of(logic, vector)}")
    known = set(sim.index)
    state = {}
    for node, volts in logic.dc[vector].items():
        name = str(node).lower()
        for candidate in (name, f"xcell.{name}", f"xcell.{name.split('.', 1)[-1]}"):
            if candidate in known and candidate != "0":
                state[candidate] = float(volts)
                break
    return state


@dataclass
class Edge:
    """Everything needed to run and measure one output edge of one arc group in one side state."""
    bench: Bench
    group: Group
    side: dict
    output_edge: str
    header: object
    vdd: float
    leakage: dict               # input vector -> watts
    logic: object

    def when(self):
        return "&".join(name if bit else f"!{name}" for name, bit in sorted(self.side.items())) or "no side input"

    def vectors(self):
        input_edge = self.group.input_edge(self.output_edge)
        values = dict(self.side)
        values[self.group.related] = 0 if input_edge == "rise" else 1
        before = vector_of(self.logic, values)
        values[self.group.related] = 1 - values[self.group.related]
        after = vector_of(self.logic, values)
        expected = (0, 1) if self.output_edge == "rise" else (1, 0)
        got = (truth(self.logic, before, self.group.output), truth(self.logic, after, self.group.output))
        if got != expected:
            raise CharacterizeError(f"{self.bench.cell} {self.group.name} with {self.side}: the logic gives output "
                                    f"{got[0]} then {got[1]}, not an output {self.output_edge}")
        return before, after

    def ramp(self, slew):
        header = self.header
        input_edge = self.group.input_edge(self.output_edge)
        lower, upper = ((header.slew_lower_rise, header.slew_upper_rise) if input_edge == "rise"
                        else (header.slew_lower_fall, header.slew_upper_fall))
        return measure.ramp_time(slew, lower, upper, header.slew_derate)

    def overrides(self, slew, load):
        before, after = self.vectors()
        overrides = {}
        for name, bit in zip(self.logic.inputs, before):
            overrides[self.bench.source(name)] = ("dc", self.vdd * bit)
        start = self.vdd * before[self.logic.inputs.index(self.group.related)]
        end = self.vdd - start
        overrides[self.bench.source(self.group.related)] = ("pwl", [(0.0, start), (self.ramp(slew), end)])
        overrides[self.bench.load()] = float(load)
        return overrides

    def measure(self, result, slew, load):
        header = self.header
        vdd = self.vdd
        output_edge = self.output_edge
        input_edge = self.group.input_edge(output_edge)
        before, after = self.vectors()
        related, output = self.group.related, self.group.output
        time = np.asarray(result.time)
        vin = np.asarray(result.v[related])
        vout = np.asarray(result.v[output])

        input_level = vdd * (header.input_threshold_rise if input_edge == "rise" else header.input_threshold_fall)
        output_level = vdd * (header.output_threshold_rise if output_edge == "rise" else header.output_threshold_fall)
        lower, upper = ((header.slew_lower_rise, header.slew_upper_rise) if output_edge == "rise"
                        else (header.slew_lower_fall, header.slew_upper_fall))
        delay = measure.delay(time, vin, vout, input_level, output_level, input_edge, output_edge)
        transition = measure.transition(time, vout, lower * vdd, upper * vdd, output_edge) / header.slew_derate

        ramp = self.ramp(slew)
        target = vdd * truth(self.logic, after, output)
        start, end = measure.energy_window(time, vin, vout, 0.0, ramp, target, vdd)
        supply = sum(measure.energy_from_charge(time, result.charge[self.bench.source(pin)],
                                                self.bench.supplies[pin], start, end)
                     for pin in self.bench.power_pins)
        switch = measure.crossing(time, vout, output_level, output_edge)
        leakage = measure.leakage_energy(start, end, switch, self.leakage[before], self.leakage[after])
        energy = measure.internal_energy(supply, leakage, load, vdd)
        capacitance = measure.charge_over_swing(time, result.i[self.bench.source(related)], vin, start, end)
        return Point(True, delay=delay, transition=transition, energy=energy, capacitance=capacitance)


def settle_of(edge, slew):
    """Where a point's run may end: its output inside half the energy window's band around its
    final level, after the ramp."""
    from . import solver
    target = edge.vdd * truth(edge.logic, edge.vectors()[1], edge.group.output)
    return solver.Settle(edge.group.output, target, SETTLE_BAND * measure.SETTLE_FRACTION * edge.vdd,
                         edge.ramp(slew))


def run_batch(sim, items):
    """Simulate (edge, slew, load) items of one bench together and measure them.

    Every point runs until its output has settled, a count of output time constants past its
    band, and a point still unsettled SETTLE_LIMIT after its ramp has failed. Returns one Point
    per item, in order.
    """
    tstop = [edge.ramp(slew) + SETTLE_LIMIT for edge, slew, _ in items]
    batch = [edge.overrides(slew, load) for edge, slew, load in items]
    initial = [start_state(sim, edge.logic, edge.vectors()[0]) for edge, _, _ in items]
    bench = items[0][0].bench
    probes = sorted({name for edge, _, _ in items for name in (edge.group.related, edge.group.output)})
    sources = sorted({bench.source(pin) for pin in bench.power_pins}
                     | {bench.source(edge.group.related) for edge, _, _ in items})
    outputs = sim.run(tstop, batch, probes, sources, initial=initial,
                      settle=[settle_of(edge, slew) for edge, slew, _ in items])
    found = []
    for (edge, slew, load), result in zip(items, outputs):
        label = f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
        if not result.ok:
            found.append(Point(False, f"{label}: solver failed: {result.reason}"))
            continue
        try:
            found.append(edge.measure(result, slew, load))
        except measure.MeasureError as error:
            found.append(Point(False, f"{label}: {error}"))
    return found


def combine(points_by_side, table):
    """The value a table holds at one point over side states: the slowest delay and transition, and
    the mean energy."""
    values = [getattr(point, table) for point in points_by_side]
    return float(np.mean(values)) if table == "energy" else float(max(values))


# TABLES OF A CELL

@dataclass
class EdgeResult:
    group: Group
    output_edge: str
    ok: bool
    reason: str = None
    index_1: list = None
    index_2: list = None
    delay: np.ndarray = None
    transition: np.ndarray = None
    power_1: list = None
    power_2: list = None
    energy: np.ndarray = None
    capacitance: float = None   # of the related pin at the first grid point, largest over side states
    misses: dict = field(default_factory=dict)
    rounds: int = 0
    points: int = 0
    seconds: float = 0.0
    point: dict = None          # the failed point, when one failed


class EdgeTable:
    """One output edge of one arc group: its timing grid, split round by round, and its power grid."""

    def __init__(self, group, output_edge, index_1, index_2, power_1, power_2, edges):
        self.result = EdgeResult(group, output_edge, False, index_1=list(index_1), index_2=list(index_2),
                                 power_1=list(power_1), power_2=list(power_2))
        self.edges = edges                      # one Edge a side state
        self.solved = [{} for _ in edges]
        self.done = False

    def grid(self):
        """(slew, load) of the timing grid and of the centres of its cells."""
        index_1, index_2 = self.result.index_1, self.result.index_2
        return ([(x, y) for x in index_1 for y in index_2],
                [(x, y) for x in centres(index_1) for y in centres(index_2)])

    def needed(self):
        """(slew, load) points of the next round that are not solved yet, or none once done."""
        if self.done:
            return []
        result = self.result
        grid, middle = self.grid()
        power = [(x, y) for x in result.power_1 for y in result.power_2] if result.rounds == 0 else []
        return sorted({point for point in grid + middle + power if point not in self.solved[0]})

    def table(self, shape, keys, quantity):
        return np.array([combine([self.solved[k][key] for k in range(len(self.edges))], quantity) for key in keys]
                        ).reshape(shape)

    def take(self, points, found, seconds, progress, label):
        """Store one round's points (in the order of needed() for each side), or fail the table."""
        result = self.result
        result.rounds += 1
        result.points += len(found)
        result.seconds += seconds
        items = [(k, point) for k in range(len(self.edges)) for point in points]
        failed = [(k, point, outcome) for (k, point), outcome in zip(items, found) if not outcome.ok]
        if failed:
            k, (slew, load), outcome = failed[0]
            edge = self.edges[k]
            result.reason = (f"output {edge.output_edge}, side {edge.when()}, {outcome.reason}; {len(failed)} of "
                             f"{len(found)} points of round {result.rounds} failed")
            result.point = outcome.where(edge, slew, load)
            self.done = True
            progress(f"{label}: failed point, {result.reason}")
            return
        for (k, point), outcome in zip(items, found):
            self.solved[k][point] = outcome

        index_1, index_2 = result.index_1, result.index_2
        grid, middle = self.grid()
        shape, middle_shape = (len(index_1), len(index_2)), (len(index_1) - 1, len(index_2) - 1)
        tables = {quantity: (self.table(shape, grid, quantity), self.table(middle_shape, middle, quantity))
                  for quantity in ("delay", "transition")}
        progress(f"{label}: round {result.rounds}, grid {len(index_1)} x {len(index_2)}, {result.points} points "
                 f"solved")
        split_1, split_2 = split_choice(index_1, index_2, tables)
        if split_1 or split_2:
            result.index_1, result.index_2 = split(index_1, split_1), split(index_2, split_2)
            return

        self.done = True
        result.ok = True
        result.delay, result.transition = tables["delay"][0], tables["transition"][0]
        for quantity, (values, middle_values) in tables.items():
            result.misses[quantity] = worst_miss(index_1, index_2, values, middle_values)
        result.energy = self.table((len(result.power_1), len(result.power_2)),
                                   [(x, y) for x in result.power_1 for y in result.power_2], "energy")
        first = (index_1[0], index_2[0])
        result.capacitance = max(self.solved[k][first].capacitance for k in range(len(self.edges)))


@dataclass
class CellSetting:
    """What a worker needs to rebuild the benches of a cell."""
    cell: str
    netlist: Path
    corner: str
    kit: str
    logic: object
    models: object
    leakage: dict


def solve_chunk(setting, chunk, simulators=None):
    """Points (group, side, output edge, slew, load) of one cell, one batch a bench, as Points in order."""
    kit = kitmodule.Kit(setting.kit)
    header = kit.header(setting.corner)
    vdd = header.nom_voltage
    simulators = {} if simulators is None else simulators
    by_output = {}
    for k, (group, side, output_edge, slew, load) in enumerate(chunk):
        by_output.setdefault(group.output, []).append(k)
    found = [None] * len(chunk)
    for output, members in by_output.items():
        if output not in simulators:
            bench = bench_for(kit, setting.corner, setting.cell, setting.netlist, setting.logic, output)
            simulators[output] = (bench, simulator(bench, setting.models, vdd)[1])
        bench, sim = simulators[output]
        items = []
        for k in members:
            group, side, output_edge, slew, load = chunk[k]
            items.append((Edge(bench, group, side, output_edge, header, vdd, setting.leakage, setting.logic),
                          slew, load))
        for k, point in zip(members, run_batch(sim, items)):
            found[k] = point
    return found


def solve_points(setting, requests, jobs, simulators):
    """Every requested point, stepped as one batch a bench, spread round-robin over at most `jobs`
    workers, each its own batch. One worker runs in this process and keeps its simulators."""
    chunks = [requests[k::jobs] for k in range(min(jobs, len(requests)))]
    if len(chunks) == 1:
        parts = [solve_chunk(setting, chunks[0], simulators)]
    else:
        from joblib import Parallel, delayed
        parts = Parallel(n_jobs=len(chunks), backend="loky")(delayed(solve_chunk)(setting, chunk)
                                                              for chunk in chunks)
    found = [None] * len(requests)
    for k, part in enumerate(parts):
        found[k::len(chunks)] = part
    return found


class PointBudget:
    """The count of table points that a `lib` run may solve, over all its cells."""

    def __init__(self, limit=None):
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, int) or limit < 1):
            raise CharacterizeError(f"the point limit must be a positive whole number, not {limit!r}")
        self.limit = limit
        self.spent = 0

    def spend(self, count, cell):
        """Take the points of one round, or fail before it runs when they would pass the limit."""
        if self.limit is not None and self.spent + count > self.limit:
            raise CharacterizeError(f"{cell}: the next round needs {count} points after {self.spent} solved, "
                                    f"{self.spent + count} in all, past the limit of {self.limit} points")
        self.spent += count


def characterize_tables(setting, tables, jobs, progress, budget=None):
    """Step every table of a cell round by round, the points of all of them as one batch a round."""
    budget = budget or PointBudget()
    simulators = {}
    labels = [f"{setting.cell} {table.result.group.name} {table.result.output_edge}" for table in tables]
    while True:
        wanted = [table.needed() for table in tables]
        requests = [(table.result.group, edge.side, table.result.output_edge, slew, load)
                    for table, points in zip(tables, wanted) for edge in table.edges for slew, load in points]
        if not requests:
            break
        budget.spend(len(requests), setting.cell)
        began = clock.perf_counter()
        progress(f"{setting.cell}: solving {len(requests)} points of {sum(1 for points in wanted if points)} tables "
                 f"on {min(jobs, len(requests))} workers")
        found = solve_points(setting, requests, jobs, simulators)
        seconds = clock.perf_counter() - began
        start = 0
        for table, points, label in zip(tables, wanted, labels):
            count = len(points) * len(table.edges)
            if count:
                table.take(points, found[start:start + count], seconds * count / len(requests), progress, label)
            start += count
    return [table.result for table in tables]


def kit_grids(kit, corner, cell, related, output, header):
    """Starting grids from the kit's tables of one arc: (timing rise, timing fall, power), each a pair
    of index lists in seconds and farads."""
    group = kit_cell(kit, corner, cell)
    pins = group.find("pin", output)
    if not pins:
        raise CharacterizeError(f"{header.source}: {cell} has no pin {output}")

    def index(table, name):
        index_1, index_2, _ = libparse.table(table)
        if len(index_1) < 2 or len(index_2) < 2:
            raise CharacterizeError(f"{header.source}: {cell} {related}->{output} {name} is not a 2-D table")
        return ([v * header.time_unit for v in index_1], [v * header.capacitance_unit for v in index_2])

    grids = {}
    for timing in pins[0].find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        for name, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            if edge not in grids and timing.find(name):
                grids[edge] = index(timing.find(name)[0], name)
    for power in pins[0].find("internal_power"):
        if power.attributes.get("related_pin") == related and "power" not in grids:
            tables = power.find("rise_power") or power.find("fall_power")
            if tables:
                grids["power"] = index(tables[0], "rise_power")
    missing = [name for name in ("rise", "fall", "power") if name not in grids]
    if missing:
        raise CharacterizeError(f"{header.source}: {cell} {related}->{output} has no kit table for "
                                f"{', '.join(missing)}")
    return grids


def shared_index(power, timing):
    """The power index, with each value that lies within SHARED_INDEX of a timing index value
    replaced by that value, so that one simulation serves both tables."""
    out = []
    for value in power:
        near = [t for t in timing if abs(t - value) <= SHARED_INDEX * abs(value)]
        out.append(near[0] if near else value)
    return out


# CELL

@dataclass
class CellRun:
    cell: str
    library: liberty.Cell = None
    status: dict = field(default_factory=dict)


def prepare(kit, corner, cell, netlist, logic, models, jobs=1):
    """Check that every device geometry of the cell has its network, then build and check its
    charge tables, before the workers start."""
    from . import netlist as netlists
    bench = bench_for(kit, corner, cell, netlist, logic)
    circuit = netlists.parse(bench.text(), source=f"bench of {cell}")
    _, charges = models.build(circuit)
    if hasattr(charges, "prepare"):
        charges.prepare(device_geometries(circuit), workers=jobs)


def leakage_states(kit, corner, cell, netlist, logic, models, vdd):
    """Static supply power of every input vector, from the solver's DC solution.

    The solver's usual gmin from every node to ground would carry picoamperes, as much as the
    cell's own leakage, so the DC solution here runs with a far smaller one, and without the
    conductance that ngspice's default gmin puts across each junction (1 pA per volt).
    """
    bench = bench_for(kit, corner, cell, netlist, logic)
    _, sim = simulator(bench, models, vdd, {"gmin": LEAKAGE_GMIN, "junction_gmin": 0.0})
    vectors = sorted(logic.truth)
    batch = [{bench.source(name): ("dc", vdd * bit) for name, bit in zip(logic.inputs, vector)} for vector in vectors]
    sources = [bench.source(pin) for pin in bench.supplies]
    outputs = sim.run(LEAKAGE_TIME, batch, list(logic.outputs), sources,
                      initial=[start_state(sim, logic, vector) for vector in vectors])
    found = {}
    for vector, result in zip(vectors, outputs):
        if not result.ok:
            raise PointFailed(f"DC solution for {when_of(logic, vector)} failed: {result.reason}",
                              {"input_state": when_of(logic, vector)})
        voltages = [bench.supplies[pin] for pin in bench.supplies]
        currents = [result.i[bench.source(pin)][0] for pin in bench.supplies]
        found[vector] = measure.static_power(voltages, currents)
    return found


def input_capacitance(kit, corner, cell, netlist, logic, models, leakage, results):
    """Rise and fall capacitance of every input, as charge over swing.

    Each input is switched in every arc group and side state it has, at the first slew and load of
    the kit's grid for that arc, and the largest charge over swing of each input edge is kept. The
    edge results already hold these points for the arcs they solved, so only the arcs that were
    not characterised, or failed, are run here.
    """
    header = kit.header(corner)
    vdd = header.nom_voltage
    found = {name: {"rise": [], "fall": []} for name in logic.inputs}
    done = set()
    for result in results:
        if result.ok:
            group = result.group
            found[group.related][group.input_edge(result.output_edge)].append(result.capacitance)
            done.add((group.related, group.output, group.sense, result.output_edge))
    for output in logic.outputs:
        items = []
        bench = bench_for(kit, corner, cell, netlist, logic, output)
        for group in groups_of(logic):
            if group.output != output:
                continue
            grids = kit_grids(kit, corner, cell, group.related, group.output, header)
            for output_edge in ("rise", "fall"):
                if (group.related, group.output, group.sense, output_edge) in done:
                    continue
                for side in group.sides:
                    edge = Edge(bench, group, side, output_edge, header, vdd, leakage, logic)
                    items.append((edge, grids[output_edge][0][0], grids[output_edge][1][0]))
        if not items:
            continue
        _, sim = simulator(bench, models, vdd)
        for (edge, slew, load), point in zip(items, run_batch(sim, items)):
            group = edge.group
            if not point.ok:
                raise PointFailed(f"input capacitance of {group.related} ({group.name}, output {edge.output_edge}, "
                                  f"side {edge.when()}): {point.reason}", point.where(edge, slew, load))
            found[group.related][group.input_edge(edge.output_edge)].append(point.capacitance)
    missing = [name for name, edges in found.items() if not edges["rise"] or not edges["fall"]]
    if missing:
        raise CharacterizeError(f"{cell}: input {', '.join(missing)} has no arc, so its capacitance is not measured")
    return {name: {edge: max(values) for edge, values in edges.items()} for name, edges in found.items()}


def characterize_cell(cell, netlist, corner, models, logic=None, kit=None, selected=None, jobs=1,
                      progress=print, folder=None, listed=None, budget=None):
    """Characterise one cell. Returns a CellRun whose library is None when the cell is left out.

    `listed` maps (related, output) of arcs that signoff/pending names to that row's reason. Those
    arcs are never simulated, and are recorded as left out because they are listed.
    """
    began = clock.perf_counter()
    kit = kit or kitmodule.Kit()
    header = kit.header(corner)
    vdd = header.nom_voltage
    netlist = Path(netlist)
    listed = dict(listed or {})
    if not netlist.is_file():
        raise CharacterizeError(f"netlist {netlist} not found")
    if logic is None:
        from . import reference
        logic = reference.logic(netlist, cell, corner, kit=kit, folder=folder)
    run = CellRun(cell)
    status = run.status
    status.update(cell=cell, corner=corner, netlist=str(netlist), arcs=[], left_out=[],
                  selected=selection_text(selected))
    edges_of = selected if isinstance(selected, dict) else {}

    known = {(arc.related, arc.output) for arc in logic.arcs}
    unknown = sorted(f"{related}->{output}" for related, output in set(listed) - known)
    if unknown:
        raise CharacterizeError(f"{cell}: signoff/pending lists {', '.join(unknown)}, which the cell's logic "
                                "does not give")
    groups = groups_of(logic, selected)
    if not groups:
        raise CharacterizeError(f"{cell}: no arc to characterise" + (f" among {sorted(selected)}" if selected else ""))
    status["requested"] = sorted({f"{group.related}->{group.output}" for group in groups})
    for pair in sorted({(group.related, group.output) for group in groups} & set(listed)):
        pending.left_out(status, f"{cell}/{corner}/{pair[0]}->{pair[1]}", f"listed in signoff/pending: {listed[pair]}",
                 listed=True)
    groups = [group for group in groups if (group.related, group.output) not in listed]
    if not groups:
        pending.left_out(status, f"{cell}/{corner}/present", "every requested arc is listed in signoff/pending")
        status["seconds"] = round(clock.perf_counter() - began, 2)
        return run
    prepare(kit, corner, cell, netlist, logic, models, jobs)

    try:
        leakage = leakage_states(kit, corner, cell, netlist, logic, models, vdd)
    except PointFailed as error:
        pending.left_out(status, f"{cell}/{corner}/present", str(error), error.point)
        status["seconds"] = round(clock.perf_counter() - began, 2)
        return run
    progress(f"{cell}: leakage of {len(leakage)} input states solved")

    tables = []
    for group in groups:
        grids = kit_grids(kit, corner, cell, group.related, group.output, header)
        bench = bench_for(kit, corner, cell, netlist, logic, group.output)
        for output_edge in edges_of.get((group.related, group.output), OUTPUT_EDGES):
            index_1, index_2 = grids[output_edge]
            power_1 = shared_index(grids["power"][0], index_1)
            power_2 = shared_index(grids["power"][1], index_2)
            edges = [Edge(bench, group, side, output_edge, header, vdd, leakage, logic) for side in group.sides]
            tables.append(EdgeTable(group, output_edge, index_1, index_2, power_1, power_2, edges))
    setting = CellSetting(cell, netlist, corner, kit.name, logic, models, leakage)
    results = characterize_tables(setting, tables, jobs, progress, budget)
    try:
        capacitance = input_capacitance(kit, corner, cell, netlist, logic, models, leakage, results)
    except PointFailed as error:
        # Name the failed edges first, since their points are what the capacitance reran
        failed = [f"{r.group.related}->{r.group.output} {r.output_edge} edge failed: {r.reason}"
                  for r in results if not r.ok]
        reason = "; ".join(failed + [f"and the {error}" if failed else str(error)])
        pending.left_out(status, f"{cell}/{corner}/present", reason, error.point)
        status["seconds"] = round(clock.perf_counter() - began, 2)
        return run

    supply_pins = primary_pins(kit, corner, cell)
    pins = assemble(cell, logic, header, results, status, supply_pins, capacitance)
    if not any(pin.timing for pin in pins if pin.direction == "output"):
        pending.left_out(status, f"{cell}/{corner}/present", "every arc was left out")
        status["seconds"] = round(clock.perf_counter() - began, 2)
        return run

    pg_pins = [liberty.PgPin(pg.name, pg.attributes.get("pg_type"), pg.attributes.get("voltage_name"))
               for pg in kit_cell(kit, corner, cell).find("pg_pin")]
    leakage_rows = [(when_of(logic, vector), power / header.leakage_power_unit)
                    for vector, power in sorted(leakage.items())]
    status["leakage_nw"] = dict(leakage_rows)
    run.library = liberty.Cell(cell, kit.cell_area(cell), pg_pins, pins, leakage_rows)
    status["seconds"] = round(clock.perf_counter() - began, 2)
    return run


def table_name(quantity, edge):
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"


def primary_pins(kit, corner, cell):
    found = {}
    for pg in kit_cell(kit, corner, cell).find("pg_pin"):
        found.setdefault(pg.attributes.get("pg_type"), pg.name)
    if "primary_power" not in found or "primary_ground" not in found:
        raise CharacterizeError(f"{cell}: the kit Liberty names no primary power and ground pg_pin")
    return found["primary_power"], found["primary_ground"]


def assemble(cell, logic, header, results, status, supply_pins, capacitance):
    """Liberty pins from the edge results.

    An arc group with a failed edge or a table past the bounds is left out and recorded in the
    status. An internal power table of a related pin and output is the mean over their arc groups,
    each of which is the mean over its side states.
    """
    time_unit, capacitance_unit = header.time_unit, header.capacitance_unit
    energy_unit = header.capacitance_unit * header.voltage_unit ** 2
    by_group = {}
    for result in results:
        by_group.setdefault((result.group.related, result.group.output, result.group.sense), []).append(result)

    timing = {name: [] for name in logic.outputs}
    energy = {}
    for key, edge_results in sorted(by_group.items()):
        group = edge_results[0].group
        item = f"{cell}/{status['corner']}/{group.related}->{group.output}"
        record = {"arc": group.name, "item": item, "sides": group.sides, "written": False, "tables": {},
                  "points": sum(r.points for r in edge_results),
                  "seconds": round(sum(r.seconds for r in edge_results), 2)}
        status["arcs"].append(record)
        for r in edge_results:
            for quantity, miss in r.misses.items():
                record["tables"][table_name(quantity, r.output_edge)] = {
                    "grid": [len(r.index_1), len(r.index_2)], "rounds": r.rounds,
                    "slews_ps": [round(v * 1e12, 6) for v in r.index_1],
                    "loads_ff": [round(v * 1e15, 6) for v in r.index_2],
                    "worst_centre_error_ps": miss["error"] * 1e12,
                    "worst_centre_error_pct": 100 * miss["relative"],
                    "at_slew_ps": miss["slew"] * 1e12, "at_load_ff": miss["load"] * 1e15,
                    "within_bound": miss["ratio"] <= 1.0}
        failed = [r for r in edge_results if not r.ok]
        past = [name for name, table in record["tables"].items() if not table["within_bound"]]
        if failed:
            record["reason"] = "; ".join(r.reason for r in failed)
        elif past:
            record["reason"] = "past 5% or 2 ps between grid points: " + ", ".join(
                f"{name} {record['tables'][name]['worst_centre_error_ps']:.3g} ps "
                f"({record['tables'][name]['worst_centre_error_pct']:.3g}%)" for name in past)
        if failed or past:
            pending.left_out(status, item, record["reason"], failed[0].point if failed else None)
            continue
        record["written"] = True

        tables = {}
        for r in edge_results:
            index_1 = [v / time_unit for v in r.index_1]
            index_2 = [v / capacitance_unit for v in r.index_2]
            tables[table_name("delay", r.output_edge)] = liberty.Table(index_1, index_2, (r.delay / time_unit).tolist())
            tables[table_name("transition", r.output_edge)] = liberty.Table(index_1, index_2,
                                                                            (r.transition / time_unit).tolist())
            energy.setdefault((group.related, group.output), {}).setdefault(r.output_edge, []).append(r)
        timing[group.output].append(liberty.Timing(group.related, group.sense, tables))

    power_pin, ground_pin = supply_pins
    pins = []
    for name in logic.inputs:
        pins.append(liberty.Pin(name, "input", power_pin, ground_pin,
                                rise_capacitance=capacitance[name]["rise"] / capacitance_unit,
                                fall_capacitance=capacitance[name]["fall"] / capacitance_unit))
    for name in logic.outputs:
        pin = liberty.Pin(name, "output", power_pin, ground_pin, function=logic.function[name], timing=timing[name])
        for (related, output), edges in sorted(energy.items()):
            if output != name:
                continue
            tables = {}
            for edge in OUTPUT_EDGES:
                if edge not in edges:
                    tables[edge] = None         # an arc limited to the other edge
                    continue
                first = edges[edge][0]
                values = np.mean([r.energy for r in edges[edge]], axis=0) / energy_unit
                tables[edge] = liberty.Table([v / time_unit for v in first.power_1],
                                             [v / capacitance_unit for v in first.power_2], values.tolist())
            pin.power.append(liberty.Power(related, tables["rise"], tables["fall"]))
        pins.append(pin)
    status["input_capacitance_pf"] = {pin.name: {"rise": pin.rise_capacitance, "fall": pin.fall_capacitance}
                                      for pin in pins if pin.direction == "input"}
    return pins


# COMMAND

def read_arcs(texts, cells):
    """{cell: {(related, output): output edges}} from CELL:RELATED:OUTPUT[:EDGE] words, where EDGE
    (rise or fall, of the output) limits the arc to that edge's tables."""
    selected = {}
    for text in texts or []:
        parts = text.split(":")
        if len(parts) not in (3, 4) or not all(parts):
            raise CharacterizeError(f"--arcs {text!r}: expected CELL:RELATED:OUTPUT or CELL:RELATED:OUTPUT:EDGE")
        if len(parts) == 4 and parts[3] not in OUTPUT_EDGES:
            raise CharacterizeError(f"--arcs {text!r}: the output edge must be rise or fall, not {parts[3]!r}")
        if parts[0] not in cells:
            raise CharacterizeError(f"--arcs {text!r}: cell {parts[0]} is not in the cell list")
        edges = selected.setdefault(parts[0], {}).setdefault((parts[1], parts[2]), set())
        edges.update(parts[3:] or OUTPUT_EDGES)
    return {cell: {arc: tuple(edge for edge in OUTPUT_EDGES if edge in edges) for arc, edges in arcs.items()}
            for cell, arcs in selected.items()}


def selection_text(selected):
    """The status file's words for a selection of arcs, each with its output edges when not both."""
    if not selected:
        return "every arc"
    if not isinstance(selected, dict):
        selected = {arc: OUTPUT_EDGES for arc in selected}
    return sorted(f"{related}->{output}" + ("" if tuple(edges) == OUTPUT_EDGES else f" {'/'.join(edges)} only")
                  for (related, output), edges in selected.items())


def check_networks(cell, netlist, networks):
    """Read the network of every device geometry of a cell netlist, from an instance of it alone.

    An instance whose geometry has no network, or a garbled one, raises solver.SolverError.
    """
    from . import netlist as netlists
    from . import solver
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterizeError(f"netlist {netlist} not found")
    return solver.current_models(netlists.instance_devices(netlist, cell, subckt_ports(netlist, cell)), networks)


def command_line(args):
    words = ["basefetnet", "lib", "--cells", str(args.cells), "--corner", args.corner]
    if args.arcs:
        words += ["--arcs", *args.arcs]
    if args.only:
        words += ["--only", *args.only, "--committed", str(args.committed)]
    for option, value, default in (("--out", args.out, "build/lib"), ("--models", args.models, "models"),
                                   ("--netlists", args.netlists, "netlists/c"), ("--kit", args.kit, "sky130A"),
                                   ("--pending", args.pending, "signoff/pending")):
        if str(value) != default:
            words += [option, str(value)]
    return shlex.join(words)


def write_results(run, out, corner, header, command, made_by="basefetnet", stamp=None):
    """Write a cell's library, or remove an old one when the cell is left out, and its status.

    `stamp` ({file: SHA-256} of what made the cell) goes into both, one comment line a file in
    the library's header.
    """
    from . import stamp as stamps
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / f"{run.cell}.lib"
    status = folder / f"{run.cell}.status.json"
    if run.library is not None:
        liberty.write(library, header, [run.library], command, made_by, stamps.comment_lines(stamp or {}))
        run.status["library"] = library.name
    else:
        library.unlink(missing_ok=True)
        run.status["library"] = None
    run.status["command"] = command
    run.status["made_by"] = made_by
    if stamp is not None:
        run.status["stamp"] = dict(sorted(stamp.items()))
    write_atomic(status, json.dumps(run.status, indent=2, sort_keys=True) + "\n")
    return library if run.library is not None else None


def listed_cell(cell, corner, netlist, reason, selected):
    """The run of a cell that signoff/pending leaves out whole: nothing is simulated."""
    run = CellRun(cell)
    run.status.update(cell=cell, corner=corner, netlist=str(netlist), arcs=[], left_out=[], requested=[],
                      selected=selection_text(selected))
    pending.left_out(run.status, f"{cell}/{corner}/present", f"listed in signoff/pending: {reason}", listed=True)
    return run


def take_committed(cells, committed, out, corner):
    """Copy the committed library and status file of each cell into the output folder. A cell
    that was left out has a status file and no library."""
    source, target = Path(committed) / corner, Path(out) / corner
    target.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        status = source / f"{cell}.status.json"
        if not status.is_file():
            raise CharacterizeError(f"{cell}: no committed status file {status}; `make` characterises every cell "
                                    "and commits its library")
        try:
            record = json.loads(status.read_text())
            written, selection = record["library"], record["selected"]
        except (ValueError, KeyError, TypeError) as error:
            raise CharacterizeError(f"{status}: garbled status file ({type(error).__name__}: {error})") from None
        if selection != "every arc":
            raise CharacterizeError(f"{cell}: the committed library of {status} holds only {selection}; `make` "
                                    "characterises every arc")
        library = source / f"{cell}.lib"
        if written and not library.is_file():
            raise CharacterizeError(f"{cell}: {status} names a library, but {library} is not committed")
        (target / f"{cell}.lib").unlink(missing_ok=True)
        if written:
            shutil.copyfile(library, target / library.name)
        shutil.copyfile(status, target / status.name)
        print(f"{cell}: took the committed {'library' if written else 'status (the cell is left out)'} "
              f"from {source}")


def publish(cell, out, folder, corner):
    """Copy a cell's new library and status file into the committed folder, removing a library
    that the run no longer writes."""
    source, target = Path(out) / corner, Path(folder) / corner
    target.mkdir(parents=True, exist_ok=True)
    (target / f"{cell}.lib").unlink(missing_ok=True)
    for name in (f"{cell}.lib", f"{cell}.status.json"):
        if (source / name).is_file():
            shutil.copyfile(source / name, target / name)


def run_lib(args):
    from . import stamp as stamps
    kit = kitmodule.Kit(args.kit)
    header = kit.header(args.corner)
    cells = pending.read_cells(args.cells)
    selected = read_arcs(args.arcs, cells)
    if selected and args.only:
        raise CharacterizeError("--arcs and --only cannot be given together")
    if args.publish and (args.only or args.arcs):
        raise CharacterizeError(f"--{'only' if args.only else 'arcs'} characterises part of the list, which cannot be "
                                "published as the committed libraries")
    if args.only:
        unknown = [cell for cell in args.only if cell not in cells]
        if unknown:
            raise CharacterizeError(f"--only {', '.join(unknown)}: not in the cell list {args.cells}")
        take_committed([cell for cell in cells if cell not in args.only], args.committed, args.out, args.corner)
        cells = [cell for cell in cells if cell in args.only]
    if selected:
        cells = [cell for cell in cells if cell in selected]
    models = Models(Path(args.models), args.corner, args.kit)
    networks = GeometryNetworks(args.models)
    for cell in cells:
        check_networks(cell, Path(args.netlists) / f"{cell}.spice", networks)
    rows = pending.read_rows(args.pending)
    listing = {cell: pending.listed_for(rows, cell, args.corner) for cell in cells}
    made_from = {cell: stamps.stamp(cell, Path(args.netlists) / f"{cell}.spice", args.models) for cell in cells}
    command = command_line(args)
    jobs = args.jobs or os.cpu_count() or 1
    budget = PointBudget(args.point_limit)
    omitted = 0
    for cell in cells:
        began = clock.perf_counter()
        netlist = Path(args.netlists) / f"{cell}.spice"
        for old in (Path(args.out) / args.corner / f"{cell}.lib", Path(args.out) / args.corner / f"{cell}.status.json"):
            old.unlink(missing_ok=True)
        whole, arcs = listing[cell]
        if whole is not None:
            run = listed_cell(cell, args.corner, netlist, whole, selected.get(cell))
        else:
            run = characterize_cell(cell, netlist, args.corner, models, kit=kit, selected=selected.get(cell),
                                    jobs=jobs, folder=Path("build/characterize") / args.corner / cell, listed=arcs,
                                    budget=budget)
        library = write_results(run, args.out, args.corner, header, command, args.made_by, made_from[cell])
        if args.publish:
            publish(cell, args.out, args.publish, args.corner)
        for item in run.status["left_out"]:
            print(f"{cell}: LEFT OUT {item['item']}: {item['reason']}")
            omitted += 1
        print(f"{cell}: {'wrote ' + str(library) if library else 'no library written'} "
              f"in {clock.perf_counter() - began:.1f} s")
    limit = f" of the limit of {budget.limit}" if budget.limit is not None else ""
    print(f"{len(cells)} cells, {budget.spent} table points solved{limit}, {omitted} items left out "
          f"(see the .status.json files)")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("lib", help="characterise cells with the solver and write Liberty")
    parser.add_argument("--cells", required=True, help="file with one full cell name a line")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--arcs", nargs="+", metavar="CELL:RELATED:OUTPUT", help="characterise only these arcs")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--models", default="models",
                        help="folder of the networks; cells take the cell-geometry networks DEVICE/L*_W*.npz in it")
    parser.add_argument("--netlists", default="netlists/c", help="folder of the capacitance-only cell netlists")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--pending", default="signoff/pending",
                        help="pending list; the cells and arcs it names are not characterised")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: every core)")
    parser.add_argument("--only", nargs="+", metavar="CELL",
                        help="characterise only these cells of the list and take the others' libraries from the "
                             "committed folder (CI's sample)")
    parser.add_argument("--committed", default="liberty", help="folder of the committed per-cell libraries")
    parser.add_argument("--publish", metavar="FOLDER",
                        help="copy each new library and status file into FOLDER/CORNER (the main job's committed "
                             "libraries)")
    parser.add_argument("--made-by", default="basefetnet", help="what ran the command, for the header comment")
    parser.add_argument("--point-limit", type=int, default=None,
                        help="table points the run may solve over all its cells; a round that would pass it fails")
    parser.set_defaults(func=run_lib)
