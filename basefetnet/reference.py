import hashlib
import inspect
import itertools
import json
import os
import re
import shlex
import time as clock
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import cache, libparse, measure, ngspice
from .files import write_atomic
from . import kit as kitmodule

DECKS = Path(__file__).resolve().parent / "decks"
RUN_ROOT = Path("build/reference")

RAIL_FRACTION = 0.1          # an output within this share of the supply from a rail is a logic level
GMIN = 1e-15                 # siemens; the default 1e-12 S across each junction outweighs the leakage
RELTOL = 1e-4
STEPS = 1000                 # time steps per run at most: the step limit is the stop time over this
SETTLE_GUESS = 0.2e-9        # seconds after the ramp, plus the load times SETTLE_RESISTANCE
SETTLE_RESISTANCE = 20e3     # ohms
DOUBLINGS = 8                # an unsettled run is repeated this many times at most, twice as long each time

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class NetlistError(Exception):
    pass


class LogicError(Exception):
    pass


class CompareError(Exception):
    pass


ERRORS = (NetlistError, LogicError, CompareError, measure.MeasureError)


class DeckTemplate(Template):
    delimiter = "%"


# NETLIST

@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    nodes: list                 # internal nodes, in the order they first appear
    text: str                   # the subcircuit, from .subckt to .ends


SPICE_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?(?:f|ohms?)?", re.I)
GROUND_NAMES = ("0", "gnd")


def read_netlist(path, cell):
    """The subcircuit of one cell from a SPICE file, checked line by line.

    Only kit transistors (X), capacitors and resistors with plain values, comments and
    continuation lines are accepted. Anything else is an error naming the file and line.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    logical = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = re.sub(r"\s[$;].*", "", line).strip()
        if stripped.startswith("+") and logical:
            logical[-1][1] += " " + stripped[1:]
        else:
            logical.append([number, stripped])

    start = next((k for k, (_, text) in enumerate(logical)
                  if len(text.split()) >= 2 and text.split()[0].lower() == ".subckt" and text.split()[1] == cell), None)
    if start is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    header = logical[start][1].split()
    ports = [word for word in header[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}:{logical[start][0]}: subcircuit {cell} has no ports")

    nodes = []
    seen = set(ports)
    body = []
    finished = False
    for number, text in logical[start + 1:]:
        words = text.split()
        if not words or text.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".ends":
            finished = True
            break
        kind = first[0]
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2 or any("=" not in word for word in words[len(names) + 1:]):
                raise NetlistError(f"{path}:{number}: cannot read instance line {text[:80]!r}")
            device = names[-1]
            if device not in kitmodule.DEVICES:
                raise NetlistError(f"{path}:{number}: unknown device {device!r} "
                                   f"(known: {', '.join(kitmodule.DEVICES)})")
            terminals = names[:-1]
            if len(terminals) != 4:
                raise NetlistError(f"{path}:{number}: {device} needs 4 terminals, found {len(terminals)}")
        elif kind in "cr":
            if len(words) < 4 or not SPICE_NUMBER.fullmatch(words[3]) or any("=" not in w for w in words[4:]):
                raise NetlistError(f"{path}:{number}: cannot read {'capacitor' if kind == 'c' else 'resistor'} "
                                   f"line {text[:80]!r}")
            terminals = words[1:3]
        else:
            raise NetlistError(f"{path}:{number}: cannot read {text[:80]!r} inside subcircuit {cell}")
        for node in terminals:
            if node not in seen and node.lower() not in GROUND_NAMES:
                seen.add(node)
                nodes.append(node)
        body.append(text)
    if not finished:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    if not body:
        raise NetlistError(f"{path}: subcircuit {cell} is empty")
    text = "\n".join([f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"])
    return Netlist(path, cell, ports, nodes, text)


# LIBERTY PINS AND SUPPLIES

@dataclass
class Pins:
    supplies: dict              # pg pin -> volts
    power: list                 # primary power pins, whose energy is counted
    inputs: list                # in port order
    outputs: list


def cell_pins(netlist, cell_group, header, source):
    supplies = {}
    power = []
    for pg in cell_group.find("pg_pin"):
        name = pg.attributes.get("voltage_name")
        if name not in header.voltage_maps:
            raise LogicError(f"{source}: pg_pin {pg.name} of {netlist.cell} has no voltage_map")
        supplies[pg.name] = header.voltage_maps[name]
        if pg.attributes.get("pg_type") == "primary_power":
            power.append(pg.name)
    if not power:
        raise LogicError(f"{source}: {netlist.cell} has no primary_power pg_pin")
    direction = {pin.name: pin.attributes.get("direction") for pin in cell_group.find("pin")}
    inputs, outputs = [], []
    for port in netlist.ports:
        if port in supplies:
            continue
        if direction.get(port) == "input":
            inputs.append(port)
        elif direction.get(port) == "output":
            outputs.append(port)
        else:
            raise LogicError(f"{netlist.path}: port {port} of {netlist.cell} is neither a pg_pin nor an input "
                             f"or output pin in {source}")
    missing = [name for name in direction if name not in netlist.ports]
    if missing:
        raise LogicError(f"{netlist.path}: {netlist.cell} has no port for Liberty pin {', '.join(missing)}")
    if not outputs:
        raise LogicError(f"{source}: {netlist.cell} has no output pin")
    return Pins(supplies, power, inputs, outputs)


def supply_source(pin):
    return f"vsupply_{pin}".lower()


def drive_source(pin):
    return f"vdrive_{pin}".lower()


def number(value):
    return repr(float(value))


def bench_sources(pins, levels):
    lines = [f"{supply_source(pin)} {pin} 0 dc {number(volts)}" for pin, volts in pins.supplies.items()]
    lines += [f"{drive_source(pin)} {pin} 0 dc {number(levels.get(pin, 0.0))}" for pin in pins.inputs]
    return lines


def render(template, **values):
    text = (DECKS / template).read_text()
    return DeckTemplate(text).substitute(**values)


# RAW FILES

def read_raw(path):
    """Vectors of a binary ngspice raw file, by their lower-case names."""
    path = Path(path)
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ngspice.NgspiceError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        name, _, value = line.partition(":")
        fields[name.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise ngspice.NgspiceError(f"{path}: garbled raw header ({error})")
    if fields.get("Flags", "real") != "real":
        raise ngspice.NgspiceError(f"{path}: raw file holds {fields['Flags']} data")
    names = [lines[first + k].split("\t")[2].lower() for k in range(count)]
    if len(body) < 8 * count * points:
        raise ngspice.NgspiceError(f"{path}: raw file is cut short")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def fresh_folder(folder, purpose):
    folder = Path(folder) if folder else RUN_ROOT / f"worker{os.getpid()}" / purpose
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    return folder


# LOGIC

@dataclass
class Arc:
    related: str
    output: str
    sense: str                  # positive_unate or negative_unate
    side: dict                  # the other inputs, pin -> 0/1
    edges: tuple = ("rise", "fall")     # output edges the arc gives

    def input_edge(self, output_edge):
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"

    def vector(self, inputs, related_value):
        values = dict(self.side)
        values[self.related] = related_value
        return tuple(int(values[name]) for name in inputs)

    @property
    def name(self):
        side = " ".join(f"{pin}={bit}" for pin, bit in self.side.items())
        return f"{self.related}->{self.output} {self.sense}" + (f" ({side})" if side else "")


@dataclass
class Logic:
    cell: str
    inputs: list
    outputs: list
    function: dict              # output -> Liberty function
    truth: dict                 # input vector -> {output: 0/1}
    dc: dict                    # input vector -> {node: volts}
    arcs: list
    supplies: dict = field(default_factory=dict)    # pg pin -> volts
    power: list = field(default_factory=list)       # primary power pins
    currents: dict = field(default_factory=dict)    # input vector -> {pg pin: amperes, SPICE sign}
    vdd: float = 0.0
    netlist: str = ""


def vector_text(inputs, vector):
    return " ".join(f"{name}={bit}" for name, bit in zip(inputs, vector)) or "no inputs"


def setting(kit, corner, header, cell_group, cell):
    kit = kit or kitmodule.Kit()
    header = header or kit.header(corner)
    source = header.source
    if cell_group is None:
        cell_group = kit.cell_group(corner, cell)
    return kit, header, cell_group, source


def logic(netlist_path, cell, corner="tt", kit=None, folder=None, header=None, cell_group=None):
    """Truth table, function, arcs and DC node voltages of a cell from ngspice with the foundry models.

    Every input vector is solved at the corner's supply (pins from the Liberty voltage maps). An
    output within RAIL_FRACTION of the supply from a rail is a logic level, and anything else is an
    error naming the vector.
    """
    kit, header, cell_group, source = setting(kit, corner, header, cell_group, cell)
    netlist = read_netlist(netlist_path, cell)
    pins = cell_pins(netlist, cell_group, header, source)
    vdd = header.nom_voltage
    vectors = list(itertools.product((0, 1), repeat=len(pins.inputs)))

    steps = []
    for k, vector in enumerate(vectors):
        steps.append(f"echo basefetnet vector {k}")
        steps += [f"alter {drive_source(pin)} dc = {number(vdd * bit)}" for pin, bit in zip(pins.inputs, vector)]
        steps += ["op", f"write vector_{k}.raw", "destroy all"]
    deck = render("reference_dc.sp", cell=cell, models="\n".join(kit.fet_model_lines(corner)),
                  gmin=number(GMIN), temperature=number(header.nom_temperature), subckt=netlist.text,
                  ports=" ".join(netlist.ports), sources="\n".join(bench_sources(pins, {})),
                  steps="\n".join(steps))

    names = list(netlist.ports) + netlist.nodes
    keys = [f"v({port.lower()})" for port in netlist.ports] + [f"v(xcell.{node.lower()})" for node in netlist.nodes]
    currents = [f"i({supply_source(pin)})" for pin in pins.supplies]
    digest = cache.key(deck)
    stored = cache.load("reference_dc", digest)
    if stored is None:
        run = fresh_folder(folder, "logic")
        try:
            ngspice.run(deck, run, name="logic.sp")
        except ngspice.NgspiceError as error:
            raise ngspice.NgspiceError(f"{error}\n{missing_vector(run, pins.inputs, vectors, keys)}") from error
        voltages = np.empty((len(vectors), len(keys)))
        amperes = np.empty((len(vectors), len(currents)))
        for k, vector in enumerate(vectors):
            path = run / f"vector_{k}.raw"
            if not path.is_file():
                raise ngspice.NgspiceError(f"{run / 'logic.sp'}: no DC solution written for "
                                           f"{vector_text(pins.inputs, vector)}")
            waves = read_raw(path)
            for column, key in enumerate(keys):
                if key not in waves:
                    raise ngspice.NgspiceError(f"{path}: no node {key} in the DC solution")
                voltages[k, column] = waves[key][0]
            for column, key in enumerate(currents):
                amperes[k, column] = waves[key][0]
        if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(amperes)):
            raise ngspice.NgspiceError(f"{run / 'logic.sp'}: a DC solution holds a value that is not finite")
        cache.store("reference_dc", digest, {"voltages": voltages, "currents": amperes})
    else:
        voltages, amperes = stored["voltages"], stored["currents"]

    dc, truth, supply_currents = {}, {}, {}
    for k, vector in enumerate(vectors):
        dc[vector] = {name: float(value) for name, value in zip(names, voltages[k])}
        supply_currents[vector] = {pin: float(value) for pin, value in zip(pins.supplies, amperes[k])}
        truth[vector] = {}
        for output in pins.outputs:
            level = logic_level(dc[vector][output], vdd)
            if level is None:
                raise LogicError(f"{netlist.path}: output {output} of {cell} settles at {dc[vector][output]:.4g} V "
                                 f"for {vector_text(pins.inputs, vector)}, not within {RAIL_FRACTION:.0%} of a rail")
            truth[vector][output] = level

    function = {output: sum_of_products(pins.inputs, [v for v in vectors if truth[v][output]])
                for output in pins.outputs}
    return Logic(cell, pins.inputs, pins.outputs, function, truth, dc, arcs_of(pins.inputs, pins.outputs, truth),
                 pins.supplies, pins.power, supply_currents, vdd, str(netlist.path))


def logic_level(volts, vdd):
    if volts <= RAIL_FRACTION * vdd:
        return 0
    if volts >= (1 - RAIL_FRACTION) * vdd:
        return 1
    return None


def missing_vector(run, inputs, vectors, keys):
    for k, vector in enumerate(vectors):
        path = run / f"vector_{k}.raw"
        try:
            solved = path.is_file() and all(key in read_raw(path) for key in keys)
        except ngspice.NgspiceError:
            solved = False
        if not solved:
            return f"first vector without a DC solution: {vector_text(inputs, vector)}"
    return "every vector has a DC solution"


def arcs_of(inputs, outputs, truth):
    arcs = []
    for output in outputs:
        for related in inputs:
            others = [name for name in inputs if name != related]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = tuple(side.get(name, 0) for name in inputs)
                high = tuple(side.get(name, 1) for name in inputs)
                before, after = truth[low][output], truth[high][output]
                if before == after:
                    continue
                sense = "positive_unate" if after > before else "negative_unate"
                arcs.append(Arc(related, output, sense, side))
    return arcs


def prime_implicants(minterms, width):
    current = {tuple(term) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(current, key=implicant_key), 2):
            differ = [i for i in range(width) if a[i] != b[i]]
            if len(differ) == 1 and a[differ[0]] is not None and b[differ[0]] is not None:
                term = list(a)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((a, b))
        primes |= current - used
        current = merged
    return primes


def implicant_key(term):
    return tuple(2 if bit is None else bit for bit in term)


def covers(term, vector):
    return all(bit is None or bit == value for bit, value in zip(term, vector))


def sum_of_products(inputs, minterms):
    """A Liberty function for the given true vectors, minimised by Quine-McCluskey.

    Essential prime implicants are taken first and the rest of the cover greedily, so the result
    is small but not always the smallest.
    """
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    primes = sorted(prime_implicants(minterms, len(inputs)), key=implicant_key)
    chosen = []
    for vector in minterms:
        covering = [term for term in primes if covers(term, vector)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    left = [v for v in minterms if not any(covers(term, v) for term in chosen)]
    while left:
        best = max(primes, key=lambda term: (sum(covers(term, v) for v in left),
                                             -sum(bit is not None for bit in term)))
        chosen.append(best)
        left = [v for v in left if not covers(best, v)]

    def literal(name, bit):
        return name if bit else f"!{name}"

    terms = sorted(chosen, key=lambda term: (sum(bit is not None for bit in term), implicant_key(term)))
    return " | ".join("(" + "&".join(literal(name, bit) for name, bit in zip(inputs, term) if bit is not None) + ")"
                      for term in terms)


# LEAKAGE

@dataclass
class Leakage:
    power: dict                 # input vector -> watts drawn from every supply
    by_pin: dict                # input vector -> {pg pin: watts}
    inputs: list


def leakage_of(found):
    """Static power of every input state of a logic solution: each supply's DC current times its voltage."""
    power, by_pin = {}, {}
    for vector, currents in found.currents.items():
        pins = list(currents)
        by_pin[vector] = {pin: -found.supplies[pin] * currents[pin] for pin in pins}
        power[vector] = measure.static_power([found.supplies[pin] for pin in pins], [currents[pin] for pin in pins])
    return Leakage(power, by_pin, list(found.inputs))


# TRANSIENTS

@dataclass
class TimingResult:
    arc: Arc
    slew: np.ndarray            # seconds, Liberty slew of the input
    load: np.ndarray            # farads
    delay: dict                 # output edge -> seconds
    transition: dict            # output edge -> seconds, Liberty transition
    energy: dict                # output edge -> joules from the primary power pins over the window
    leakage_energy: dict        # output edge -> joules of leakage over the window
    internal: dict              # output edge -> joules, internal energy of the edge
    capacitance: dict           # output edge -> farads, charge over swing of the related input
    window: dict                # output edge -> seconds from the ramp's start to the window's end
    ok: dict                    # output edge -> bool per point
    reason: dict                # output edge -> str per point, empty where ok
    steps: int = STEPS
    seconds: float = 0.0

    def failures(self):
        return [(edge, self.slew[k], self.load[k], self.reason[edge][k])
                for edge in self.arc.edges for k in range(len(self.slew)) if not self.ok[edge][k]]


QUANTITIES = ("delay", "transition", "energy", "leakage_energy", "internal", "capacitance", "window")


def ramp_of(header, input_edge, slew):
    lower, upper = ((header.slew_lower_rise, header.slew_upper_rise) if input_edge == "rise"
                    else (header.slew_lower_fall, header.slew_upper_fall))
    return measure.ramp_time(slew, lower, upper, header.slew_derate)


def timing(netlist_path, cell, arc, points, corner="tt", kit=None, folder=None, steps=STEPS, header=None,
           cell_group=None):
    """Delay, transition, energy and input charge of one arc over (slew, load) points, from one ngspice session.

    The input is a straight ramp starting at time zero, with the side inputs held at the arc's side
    state. Both input edges are run at every point, each from its own DC solution, and each run lasts
    until the output has settled (measure.energy_window), doubling the stop time up to DOUBLINGS
    times. A point that cannot be measured is returned with ok False and its reason.
    """
    began = clock.perf_counter()
    kit, header, cell_group, source = setting(kit, corner, header, cell_group, cell)
    found = logic(netlist_path, cell, corner, kit=kit, folder=folder, header=header, cell_group=cell_group)
    netlist = read_netlist(netlist_path, cell)
    pins = cell_pins(netlist, cell_group, header, source)
    check_arc(found, arc)
    points = [(float(slew), float(load)) for slew, load in points]
    if not points:
        raise LogicError(f"no points to simulate for {cell} {arc.name}")
    for slew, load in points:
        if not (slew > 0 and load >= 0 and np.isfinite(slew) and np.isfinite(load)):
            raise LogicError(f"{cell} {arc.name}: cannot simulate slew {slew!r} s and load {load!r} F")
    deck, runs = timing_deck(kit, corner, header, cell, netlist, pins, arc, points, steps)

    thresholds = json.dumps({key: value for key, value in vars(header).items()
                             if key not in ("group", "source", "voltage_maps")}, sort_keys=True, default=str)
    digest = cache.key(deck + "\n" + thresholds + "\n" + measure_signature())
    stored = cache.load("reference_tran", digest)
    if stored is not None:
        return timing_result(arc, points, stored, steps, clock.perf_counter() - began)

    run = fresh_folder(folder, "timing")
    try:
        output = ngspice.run(deck, run, name="timing.sp", allow=(r"Timestep too small", r"simulation\(s\) aborted"))
    except ngspice.NgspiceError as error:
        first = next((f"first run without a waveform: {describe(points[k], edge, arc)}" for k, edge, name in runs
                      if not (run / f"{name}.raw").is_file()), "every run wrote its waveform")
        raise ngspice.NgspiceError(f"{error}\n{first}") from error
    stops = dict(re.findall(r"^basefetnet (point_\d+_(?:rise|fall)) stop (\S+)", output, re.M))

    leakage_power = leakage_of(found).power
    values = {f"{quantity}_{edge}": np.full(len(points), np.nan) for quantity in QUANTITIES for edge in arc.edges}
    reasons = {f"reason_{edge}": [""] * len(points) for edge in arc.edges}
    for k, output_edge, name in runs:
        slew, load = points[k]
        label = describe(points[k], output_edge, arc)
        path = run / f"{name}.raw"
        if not path.is_file() or name not in stops:
            raise ngspice.NgspiceError(f"{run / 'timing.sp'}: no waveform written for {label}")
        try:
            result = measure_edge(read_raw(path), float(stops[name]), arc, found, header, pins, output_edge,
                                  slew, load, leakage_power)
        except measure.MeasureError as error:
            reasons[f"reason_{output_edge}"][k] = f"{label}: {error}"
            continue
        for quantity, value in result.items():
            values[f"{quantity}_{output_edge}"][k] = value

    arrays = dict(values)
    for key, texts in reasons.items():
        arrays[key] = np.array(texts, dtype=str)
    if not any(any(texts) for texts in reasons.values()):
        cache.store("reference_tran", digest, arrays)
    return timing_result(arc, points, arrays, steps, clock.perf_counter() - began)


def timing_deck(kit, corner, header, cell, netlist, pins, arc, points, steps=STEPS):
    """The ngspice deck of one arc over (slew, load) points, and its runs as (point, output edge,
    name). Without points the deck reads the models and the netlist and quits."""
    vdd = header.nom_voltage
    levels = {pin: vdd * bit for pin, bit in arc.side.items()}
    measured = [drive_source(arc.related)] + [supply_source(pin) for pin in pins.supplies]
    saves = " ".join([f"v({arc.related.lower()})", f"v({arc.output.lower()})"] + [f"i({name})" for name in measured])

    runs = []
    steps_text = []
    for k, (slew, load) in enumerate(points):
        for output_edge in arc.edges:
            input_edge = arc.input_edge(output_edge)
            ramp = ramp_of(header, input_edge, slew)
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
            target = vdd if output_edge == "rise" else 0.0
            stop = ramp + SETTLE_GUESS + SETTLE_RESISTANCE * load
            name = f"point_{k}_{output_edge}"
            runs.append((k, output_edge, name))
            steps_text += settle_loop(name, arc, load, ramp, start, end, stop, target,
                                      measure.SETTLE_FRACTION * vdd, steps, saves)
    if not points:
        # Batch ngspice fails a deck that runs no analysis, unless its control block quits first
        steps_text = ["quit"]
    deck = render("reference_tran.sp", cell=cell, related=arc.related, output=arc.output,
                  models="\n".join(kit.fet_model_lines(corner)), gmin=number(GMIN), reltol=number(RELTOL),
                  temperature=number(header.nom_temperature), subckt=netlist.text, ports=" ".join(netlist.ports),
                  sources="\n".join(bench_sources(pins, levels)), steps="\n".join(steps_text))
    return deck, runs


def measure_signature():
    """Hash of the code that turns waveforms into results, which cached results depend on."""
    text = Path(measure.__file__).read_text() + inspect.getsource(measure_edge) + inspect.getsource(ramp_of)
    return hashlib.sha256(text.encode()).hexdigest()


def describe(point, output_edge, arc):
    slew, load = point
    return (f"{arc.name}, output {output_edge}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")


def settle_loop(name, arc, load, ramp, start, end, stop, target, band, steps, saves):
    """Control lines that run one edge until the output has settled, doubling the stop time."""
    output = f"v({arc.output.lower()})"
    return [
        f"alter cload = {number(load)}",
        f"alter @{drive_source(arc.related)}[pwl] = [ 0 {number(start)} {number(ramp)} {number(end)} ]",
        f"set stop = {number(stop)}",
        "set tries = 0",
        "set settled = 0",
        "while $settled = 0",
        f"  let step = $stop / {steps}",
        "  tran $&step $stop 0 $&step",
        "  let last = length(time) - 1",
        "  if time[last] < $stop * 0.999999",
        "    set settled = 1",
        "  else",
        f"    if abs({output}[last] - {number(target)}) <= {number(band)}",
        "      set settled = 1",
        "    else",
        f"      if $tries = {DOUBLINGS}",
        "        set settled = 1",
        "      else",
        "        let next = $stop * 2",
        "        set stop = \"$&next\"",
        "        let count = $tries + 1",
        "        set tries = \"$&count\"",
        "        destroy all",
        "      end",
        "    end",
        "  end",
        "end",
        f"echo basefetnet {name} stop $stop tries $tries",
        f"write {name}.raw {saves}",
        "destroy all",
    ]


def measure_edge(waves, stop, arc, found, header, pins, output_edge, slew, load, leakage_power):
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"ngspice stopped at {time[-1] * 1e12:.4g} ps of {stop * 1e12:.4g} ps")
    vdd = header.nom_voltage
    input_edge = arc.input_edge(output_edge)
    vin = waves[f"v({arc.related.lower()})"]
    vout = waves[f"v({arc.output.lower()})"]
    input_level = vdd * (header.input_threshold_rise if input_edge == "rise" else header.input_threshold_fall)
    output_level = vdd * (header.output_threshold_rise if output_edge == "rise" else header.output_threshold_fall)
    lower, upper = ((header.slew_lower_rise, header.slew_upper_rise) if output_edge == "rise"
                    else (header.slew_lower_fall, header.slew_upper_fall))

    ramp = ramp_of(header, input_edge, slew)
    target = vdd if output_edge == "rise" else 0.0
    try:
        start, end = measure.energy_window(time, vin, vout, 0.0, ramp, target, vdd)
    except measure.NotSettled as error:
        raise measure.NotSettled(f"{error}, after {DOUBLINGS} doublings of the stop time") from error

    delay = measure.delay(time, vin, vout, input_level, output_level, input_edge, output_edge)
    transition = measure.transition(time, vout, lower * vdd, upper * vdd, output_edge) / header.slew_derate
    energy = sum(measure.supply_energy(time, waves[f"i({supply_source(pin)})"], pins.supplies[pin], start, end)
                 for pin in pins.power)
    switch = measure.crossing(time, vout, output_level, output_edge)
    before = arc.vector(found.inputs, 0 if input_edge == "rise" else 1)
    after = arc.vector(found.inputs, 1 if input_edge == "rise" else 0)
    leakage_energy = measure.leakage_energy(start, end, switch, leakage_power[before], leakage_power[after])
    internal = measure.internal_energy(energy, leakage_energy, load, vdd)
    capacitance = measure.charge_over_swing(time, waves[f"i({drive_source(arc.related)})"], vin, start, end)
    return {"delay": delay, "transition": transition, "energy": energy, "leakage_energy": leakage_energy,
            "internal": internal, "capacitance": capacitance, "window": end - start}


def timing_result(arc, points, arrays, steps, seconds):
    points = np.array(points, dtype=float).reshape(-1, 2)
    result = TimingResult(arc, points[:, 0].copy(), points[:, 1].copy(), {}, {}, {}, {}, {}, {}, {}, {}, {},
                          steps, seconds)
    for edge in arc.edges:
        for quantity in QUANTITIES:
            getattr(result, quantity)[edge] = np.asarray(arrays[f"{quantity}_{edge}"], dtype=float)
        result.reason[edge] = [str(text) for text in arrays[f"reason_{edge}"]]
        result.ok[edge] = np.array([not text for text in result.reason[edge]], dtype=bool)
    return result


def check_arc(found, arc):
    if arc.related not in found.inputs or arc.output not in found.outputs:
        raise LogicError(f"{found.cell}: no arc from {arc.related} to {arc.output}")
    if set(arc.side) != set(found.inputs) - {arc.related}:
        raise LogicError(f"{found.cell} {arc.name}: the side state must set exactly the other inputs")
    low = found.truth[arc.vector(found.inputs, 0)][arc.output]
    high = found.truth[arc.vector(found.inputs, 1)][arc.output]
    expected = (0, 1) if arc.sense == "positive_unate" else (1, 0)
    if (low, high) != expected:
        raise LogicError(f"{found.cell} {arc.name}: the logic gives {arc.output} = {low} then {high}, "
                         f"which is not this arc")


# LIBERTY TABLES

def library_header(library, source):
    """A Header from a parsed library group, in the form Kit.header gives for the kit's own files."""
    attributes = library.attributes

    def value(name):
        if name not in attributes:
            raise CompareError(f"{source}: the library header has no {name}")
        try:
            return float(attributes[name])
        except (TypeError, ValueError):
            raise CompareError(f"{source}: cannot read {name} = {attributes[name]!r}")

    if "capacitive_load_unit" not in attributes:
        raise CompareError(f"{source}: the library header has no capacitive_load_unit")
    scale, unit = attributes["capacitive_load_unit"]
    for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if name not in attributes:
            raise CompareError(f"{source}: the library header has no {name}")
    texts = (attributes["time_unit"], f"{scale}{unit}", attributes["voltage_unit"], attributes["leakage_power_unit"])
    try:
        units = [kitmodule.parse_unit(text, source) for text in texts]
    except kitmodule.KitError as error:
        raise CompareError(str(error)) from error
    maps = {args[0]: float(args[1]) for kind, args in library.complex if kind == "voltage_map"}
    if not maps:
        raise CompareError(f"{source}: the library header has no voltage_map")
    return kitmodule.Header(
        source=source, time_unit=units[0], capacitance_unit=units[1], voltage_unit=units[2],
        leakage_power_unit=units[3], nom_voltage=value("nom_voltage"), nom_temperature=value("nom_temperature"),
        nom_process=value("nom_process"),
        input_threshold_rise=value("input_threshold_pct_rise") / 100,
        input_threshold_fall=value("input_threshold_pct_fall") / 100,
        output_threshold_rise=value("output_threshold_pct_rise") / 100,
        output_threshold_fall=value("output_threshold_pct_fall") / 100,
        slew_lower_rise=value("slew_lower_threshold_pct_rise") / 100,
        slew_upper_rise=value("slew_upper_threshold_pct_rise") / 100,
        slew_lower_fall=value("slew_lower_threshold_pct_fall") / 100,
        slew_upper_fall=value("slew_upper_threshold_pct_fall") / 100,
        slew_derate=value("slew_derate_from_library"),
        operating_conditions=attributes.get("default_operating_conditions", ""), voltage_maps=maps,
        driver_model=attributes.get("driver_model", "ramp"), group=None)


@dataclass
class Grid:
    slew: list                  # seconds
    load: list                  # farads
    values: np.ndarray          # index order slew, load; in the library's own unit

    def points(self):
        return [(s, c) for s in self.slew for c in self.load]


def grid_of(table, library, header, source, where):
    """A 2-D table with its axes as slew in seconds and load in farads, whatever the template's order."""
    templates = {group.name: group for group in library.groups if group.kind.endswith("template")}
    template = templates.get(table.name)
    if template is None:
        raise CompareError(f"{source}:{table.line}: {where} uses template {table.name!r}, which the library lacks")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    try:
        index_1, index_2, rows = libparse.table(table)
    except (KeyError, ValueError, IndexError) as error:
        raise CompareError(f"{source}:{table.line}: cannot read {where} ({error})") from error
    if not index_1:
        index_1 = libparse.numbers(template.attributes["index_1"][0]) if "index_1" in template.attributes else []
    if not index_2:
        index_2 = libparse.numbers(template.attributes["index_2"][0]) if "index_2" in template.attributes else []
    values = np.array(rows, dtype=float)
    if values.shape != (len(index_1), len(index_2)) or len(index_1) < 1 or len(index_2) < 1:
        raise CompareError(f"{source}:{table.line}: {where} holds {values.shape} values for a "
                           f"{len(index_1)} x {len(index_2)} grid")
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        index_1, index_2, values = index_2, index_1, values.T
    elif not (variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES):
        raise CompareError(f"{source}:{template.line}: template {template.name} has variables {variables}, "
                           f"not input slew and output load")
    return Grid([v * header.time_unit for v in index_1], [v * header.capacitance_unit for v in index_2], values)


def parse_when(text, inputs, where):
    """Side state of a `when` that is a conjunction of input literals, such as "A&!B"."""
    state = {}
    for word in re.split(r"[&*\s]+", text.replace("(", " ").replace(")", " ").strip()):
        if not word:
            continue
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", word)
        if not match or match.group(2) not in inputs:
            raise CompareError(f"{where}: cannot read when {text!r} as a conjunction of inputs")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def matches(side, state):
    return all(side.get(pin) == bit for pin, bit in state.items())


# PARALLEL RUNS

@dataclass
class Task:
    key: tuple
    netlist: str
    cell: str
    arc: Arc
    points: list
    corner: str
    kit: str
    root: str
    header: object
    cell_group: object
    steps: int = STEPS
    folder: str = None          # run folder; by default one a worker


def run_task(task):
    kit = kitmodule.Kit(task.kit, root=task.root)
    return task.key, timing(task.netlist, task.cell, task.arc, task.points, task.corner, kit=kit, folder=task.folder,
                            header=task.header, cell_group=task.cell_group, steps=task.steps)


def run_tasks(tasks, jobs):
    if jobs <= 1 or len(tasks) <= 1:
        return [run_task(task) for task in tasks]
    from joblib import Parallel, delayed
    return Parallel(n_jobs=min(jobs, len(tasks)), backend="loky")(delayed(run_task)(task) for task in tasks)


def chunks(points, size):
    return [points[k:k + size] for k in range(0, len(points), size)]


def collect(results):
    """Measured values by (key without chunk, point, output edge), and the failures."""
    values = {}
    for key, result in results:
        for edge in result.arc.edges:
            for k, (slew, load) in enumerate(zip(result.slew, result.load)):
                entry = {quantity: float(getattr(result, quantity)[edge][k]) for quantity in QUANTITIES}
                entry["reason"] = result.reason[edge][k]
                values[(key[:-1], (float(slew), float(load)), edge)] = entry
    return values


# EXTRACTION STUDY

@dataclass
class KitArc:
    related: str
    output: str
    sense: str
    when: dict
    tables: dict                # table name -> Grid
    arcs: list = field(default_factory=list)


def timing_groups(cell_group, library, header, source, found):
    """Every combinational timing group of a cell with its tables and the side states that give it."""
    groups = []
    for pin in cell_group.find("pin"):
        for timing_group in pin.find("timing"):
            where = f"{source}:{timing_group.line}: {cell_group.name} pin {pin.name}"
            kind = timing_group.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise CompareError(f"{where}: timing_type {kind} is not compared")
            sense = timing_group.attributes.get("timing_sense")
            when = parse_when(timing_group.attributes.get("when", ""), found.inputs, where)
            tables = {}
            for name in TIMING_TABLES:
                for table in timing_group.find(name):
                    tables[name] = grid_of(table, library, header, source, f"{where} {name}")
            if not tables:
                raise CompareError(f"{where}: timing group has no delay or transition table")
            for related in timing_group.attributes.get("related_pin", "").split():
                arcs = [arc for arc in found.arcs if arc.related == related and arc.output == pin.name
                        and arc.sense == sense and matches(arc.side, when)]
                if not arcs:
                    raise CompareError(f"{where}: no input state of the netlist gives {related}->{pin.name} "
                                       f"{sense}" + (f" when {timing_group.attributes['when']}" if when else ""))
                groups.append(KitArc(related, pin.name, sense, when, tables, arcs))
    return groups


TABLE_QUANTITY = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
                  "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}


def slowest(values, arcs, point, quantity, edge, prefix):
    """The slowest side state's value at one point, or the first failure's reason."""
    found = []
    for arc in arcs:
        entry = values[(prefix + (arc.name,), point, edge)]
        if entry["reason"]:
            return None, entry["reason"]
        found.append(entry[quantity])
    return max(found), ""


@dataclass
class TableErrors:
    cell: str
    netlist: str
    arc: str
    table: str
    points: list                # (slew, load)
    ours: np.ndarray            # seconds, NaN where failed
    theirs: np.ndarray          # seconds
    reasons: list

    def percent(self):
        return 100 * (self.ours - self.theirs) / np.abs(self.theirs)


def study(cells, netlists, corner="tt", kit=None, jobs=1, steps=STEPS, progress=print):
    """ngspice on each labelled netlist of each cell at every grid point of the kit's timing tables."""
    kit = kit or kitmodule.Kit()
    header = kit.header(corner)
    tasks, plans = [], []
    for cell in cells:
        cell_group = kit.cell_group(corner, cell)
        for label, pattern in netlists.items():
            path = str(kit.spice) if pattern == "kit" else pattern.format(cell=cell)
            found = logic(path, cell, corner, kit=kit, header=header, cell_group=cell_group)
            groups = timing_groups(cell_group, header.group, header, header.source, found)
            plans.append((cell, label, path, groups))
            for number, group in enumerate(groups):
                points = sorted({p for grid in group.tables.values() for p in grid.points()})
                for arc in group.arcs:
                    for k, chunk in enumerate(chunks(points, 7)):
                        tasks.append(Task((cell, label, number, arc.name, k), path, cell, arc, chunk, corner,
                                          kit.name, str(kit.root.parent), header, cell_group, steps))
    progress(f"study: {len(tasks)} ngspice sessions on {jobs} workers")
    began = clock.perf_counter()
    values = collect(run_tasks(tasks, jobs))
    seconds = clock.perf_counter() - began

    tables = []
    for cell, label, path, groups in plans:
        for number, group in enumerate(groups):
            for name, grid in group.tables.items():
                quantity, edge = TABLE_QUANTITY[name]
                points = grid.points()
                ours, reasons = [], []
                for point in points:
                    value, reason = slowest(values, group.arcs, point, quantity, edge, (cell, label, number))
                    ours.append(np.nan if value is None else value)
                    reasons.append(reason)
                arc_name = f"{group.related}->{group.output} {group.sense}"
                tables.append(TableErrors(cell, label, arc_name, name, points, np.array(ours),
                                          grid.values.reshape(-1) * header.time_unit, reasons))
    return tables, len(tasks), seconds


def step_check(cell, label, path, corner, kit, points, jobs):
    """Largest relative change of delay and transition when the step limit is halved."""
    header = kit.header(corner)
    cell_group = kit.cell_group(corner, cell)
    found = logic(path, cell, corner, kit=kit, header=header, cell_group=cell_group)
    arc = found.arcs[0]
    tasks = [Task(("step", n), path, cell, arc, points, corner, kit.name, str(kit.root.parent), header,
                  cell_group, n) for n in (STEPS, 2 * STEPS)]
    results = dict(run_tasks(tasks, jobs))
    base, fine = results[("step", STEPS)], results[("step", 2 * STEPS)]
    worst = {"relative": 0.0, "absolute": 0.0}
    for edge in arc.edges:
        if not (np.all(base.ok[edge]) and np.all(fine.ok[edge])):
            raise measure.MeasureError(f"step check on {cell} ({label}): {(base.failures() + fine.failures())[0][3]}")
        for quantity in ("delay", "transition"):
            a, b = getattr(base, quantity)[edge], getattr(fine, quantity)[edge]
            k = int(np.argmax(np.abs(b - a) / np.abs(b)))
            if abs(b[k] - a[k]) / abs(b[k]) >= worst["relative"]:
                worst.update(relative=float(abs(b[k] - a[k]) / abs(b[k])), value=float(b[k]), point=points[k],
                             quantity=f"{quantity} {edge}")
            worst["absolute"] = max(worst["absolute"], float(np.max(np.abs(b - a))))
    return {"cell": cell, "netlist": label, "arc": arc.name, **worst}


def short_version():
    found = re.search(r"ngspice-\S+", ngspice.version())
    return found.group() if found else ngspice.version()


def fmt(value, digits=3):
    if value is None or not np.isfinite(value):
        return "failed"
    return f"{value:.{digits}g}"


def largest_step(steps):
    """The step check with the largest change in ps; the first of equals. An empty list fails."""
    if not steps:
        raise CompareError("no step check ran")
    return max(steps, key=lambda step: step["absolute"])


def study_report(tables, command, corner, header, sessions, seconds, jobs, steps, netlists):
    labels = list(netlists)
    cells = sorted({t.cell for t in tables})
    lines = ["# Extraction and the kit tables", "", f"Generated by `{command}`. Do not edit it by hand.", ""]
    lines += ["Liberty is characterised on the capacitance-only netlists, and signoff takes the median error of "
              f"our delays and slews against the kit's {corner} tables. This study measures how far ngspice with "
              "the foundry models already lies from those tables on each netlist, before any error of our own "
              "models. It reports figures only and judges nothing.", ""]
    lines += [f"We simulate each cell in {short_version()} with the foundry models of corner {corner} "
              f"at {header.nom_temperature:g} C and {header.nom_voltage:g} V, on each of its netlists, at every "
              "grid point of the kit's shipped delay and transition tables. The input is a straight ramp whose "
              "20% to 80% time is the table's slew, and a table without `when` takes the slowest side state at "
              "each point. Errors are ngspice's value less the kit's, over the kit's value.", ""]
    lines += ["| Netlist | Source |", "| --- | --- |"]
    for label, pattern in netlists.items():
        lines.append(f"| {label} | `{'kit SPICE library' if pattern == 'kit' else pattern}` |")
    lines.append("")

    lines += ["## Medians", ""]
    lines += ["| Cell | Netlist | Median abs. error (%) | Worst error (%) | Worst error (ps) | Table | At slew (ps) | "
              "At load (fF) |", "| --- | --- | ---: | ---: | ---: | --- | ---: | ---: |"]
    for cell in cells:
        for label in labels:
            rows = [(p, t, k) for t in tables if t.cell == cell and t.netlist == label
                    for k, p in enumerate(t.percent())]
            errors = np.array([row[0] for row in rows])
            if not np.all(np.isfinite(errors)):
                lines.append(f"| {cell} | {label} | failed | failed | failed | | | |")
                continue
            _, table, k = rows[int(np.argmax(np.abs(errors)))]
            median = float(np.median(np.abs(errors)))
            lines.append(f"| {cell} | {label} | {fmt(median)} | {table.percent()[k]:+.3g} | "
                         f"{(table.ours[k] - table.theirs[k]) * 1e12:+.3g} | {table.table} | "
                         f"{table.points[k][0] * 1e12:.4g} | {table.points[k][1] * 1e15:.4g} |")
    lines.append("")
    medians = {}
    for label in labels:
        errors = np.concatenate([np.abs(t.percent()) for t in tables if t.netlist == label])
        medians[label] = float(np.median(errors)) if np.all(np.isfinite(errors)) else None
    total = sum(len(t.points) for t in tables if t.netlist == labels[0])
    lines += [f"Over all {total} table points, " + ", ".join(
        f"the {label} netlist lies a median {fmt(medians[label])}% from the kit" for label in labels) + "."]
    lines.append("")

    base = "c" if "c" in labels else labels[0]
    others = [label for label in labels if label != base]
    if others:
        lines += [f"## Against the {base} netlist", "",
                  f"The same points compared between netlists, as each netlist's value less the {base} netlist's, "
                  f"over the {base} netlist's.", "",
                  "| Cell | Netlist | Median difference (%) | Largest difference (%) | Table | At slew (ps) | "
                  "At load (fF) |",
                  "| --- | --- | ---: | ---: | --- | ---: | ---: |"]
        for cell in cells:
            reference_tables = {(t.arc, t.table): t for t in tables if t.cell == cell and t.netlist == base}
            for label in others:
                rows = []
                for t in tables:
                    if t.cell != cell or t.netlist != label:
                        continue
                    other = reference_tables[(t.arc, t.table)]
                    difference = 100 * (t.ours - other.ours) / np.abs(other.ours)
                    rows += [(d, t.table, point) for d, point in zip(difference, t.points)]
                differences = np.array([row[0] for row in rows])
                if not np.all(np.isfinite(differences)):
                    lines.append(f"| {cell} | {label} | failed | failed | | | |")
                    continue
                k = int(np.argmax(np.abs(differences)))
                lines.append(f"| {cell} | {label} | {np.median(differences):+.3g} | {differences[k]:+.3g} | "
                             f"{rows[k][1]} | {rows[k][2][0] * 1e12:.4g} | {rows[k][2][1] * 1e15:.4g} |")
        lines.append("")

    lines += ["## Tables", ""]
    lines += ["| Cell | Netlist | Arc | Table | Median error (%) | Median abs. error (%) | Worst error (%) | "
              "Worst error (ps) | Worst at slew (ps) | Worst at load (fF) |",
              "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
    failures = []
    for t in tables:
        percent = t.percent()
        if not np.all(np.isfinite(percent)):
            failures += [f"{t.cell} {t.netlist} {t.table}: {r}" for r in t.reasons if r]
            lines.append(f"| {t.cell} | {t.netlist} | {t.arc} | {t.table} | failed | failed | failed | failed | | |")
            continue
        k = int(np.argmax(np.abs(percent)))
        lines.append(f"| {t.cell} | {t.netlist} | {t.arc} | {t.table} | {fmt(np.median(percent))} | "
                     f"{fmt(np.median(np.abs(percent)))} | {percent[k]:+.3g} | "
                     f"{(t.ours[k] - t.theirs[k]) * 1e12:+.3g} | {t.points[k][0] * 1e12:.4g} | "
                     f"{t.points[k][1] * 1e15:.4g} |")
    lines.append("")
    if failures:
        lines += ["## Failed points", ""] + [f"- {text}" for text in failures] + [""]

    worst = largest_step(steps)
    lines += ["## Time step and run time", "",
              f"Each run limits its time step to the stop time over {STEPS}. We halved that limit on the first arc "
              "of every cell and netlist at nine points that span its grid (the first, middle and last slew and "
              "load). The table gives the largest change of a delay or transition in percent, with the value and "
              f"point where it falls, and the largest change in ps. Over all of them no value moved by more than "
              f"{worst['absolute'] * 1e12:.3g} ps ({worst['cell']}, {worst['netlist']} netlist). A large percentage "
              "at a value of a few ps is a small shift of a delay near zero.", "",
              "| Cell | Netlist | Arc | Largest change (%) | Of the value (ps) | Table | At slew (ps) | At load (fF) "
              "| Largest change (ps) |",
              "| --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: |"]
    for step in sorted(steps, key=lambda step: (step["cell"], labels.index(step["netlist"]))):
        slew, load = step["point"]
        lines.append(f"| {step['cell']} | {step['netlist']} | {step['arc']} | {fmt(100 * step['relative'])} | "
                     f"{fmt(step['value'] * 1e12)} | {step['quantity']} | {fmt(slew * 1e12, 4)} | "
                     f"{fmt(load * 1e15, 4)} | {fmt(step['absolute'] * 1e12)} |")
    lines += ["", f"This run took {seconds:.0f} s for its {sessions} ngspice sessions on {jobs} "
              f"{'worker' if jobs == 1 else 'workers'}, a session whose deck had run before being read from "
              f"`build/cache`, and the step check ran {len(steps) * 2} more.", ""]
    return "\n".join(lines)


# COMMANDS

def jobs_of(args):
    return args.jobs or os.cpu_count() or 1


def parse_netlists(texts):
    netlists = {}
    for text in texts:
        label, _, pattern = text.partition("=")
        if not label or not pattern:
            raise CompareError(f"--netlists {text!r}: expected LABEL=PATH with {{cell}} in the path, or LABEL=kit")
        netlists[label] = pattern
    return netlists


DEFAULT_NETLISTS = ["rc=netlists/rc/{cell}.spice", "c=netlists/c/{cell}.spice"]


def run_study(args):
    kit = kitmodule.Kit(args.kit)
    header = kit.header(args.corner)
    netlists = parse_netlists(args.netlists or DEFAULT_NETLISTS)
    for cell in args.cells:
        for label, pattern in netlists.items():
            if pattern != "kit" and not Path(pattern.format(cell=cell)).is_file():
                raise NetlistError(f"netlist {pattern.format(cell=cell)} ({label}) not found")
    jobs = jobs_of(args)
    tables, sessions, seconds = study(args.cells, netlists, args.corner, kit=kit, jobs=jobs)

    # The step check runs on the first arc of every cell and netlist
    steps = []
    for cell in args.cells:
        for label, pattern in netlists.items():
            path = str(kit.spice) if pattern == "kit" else pattern.format(cell=cell)
            grid = next(t for t in tables if t.cell == cell and t.netlist == label).points
            slews = sorted({p[0] for p in grid})
            loads = sorted({p[1] for p in grid})
            corners = [(s, c) for s in (slews[0], slews[len(slews) // 2], slews[-1])
                       for c in (loads[0], loads[len(loads) // 2], loads[-1])]
            steps.append(step_check(cell, label, path, args.corner, kit, corners, jobs))

    words = ["basefetnet", "study-extraction", *args.cells]
    if args.corner != "tt":
        words += ["--corner", args.corner]
    if args.netlists:
        words += ["--netlists", *args.netlists]
    if args.jobs is not None:
        words += ["--jobs", str(args.jobs)]
    text = study_report(tables, shlex.join(words), args.corner, header, sessions, seconds, jobs, steps, netlists)
    write_atomic(args.out, text)
    print(f"wrote {args.out} ({sessions} sessions, {seconds:.0f} s)")
    failed = [t for t in tables if not np.all(np.isfinite(t.ours))]
    return 1 if failed else 0


def register(subparsers):
    parser = subparsers.add_parser("study-extraction", help="ngspice on RC and C netlists against the kit's tables")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", nargs="+", metavar="LABEL=PATH",
                        help="netlists to compare, with {cell} in the path or 'kit' for the kit's SPICE "
                             "(default: rc and c under netlists/)")
    parser.add_argument("--out", default="reports/extraction.md")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: every core)")
    parser.set_defaults(func=run_study)
