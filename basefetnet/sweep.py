import math
import os
import string
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import box, cache, ngspice
from .files import project_path
from .kit import DEVICES, Kit, device_from_short, device_short

FORMAT = 1                  # bump when the arrays change without a deck change
TEMPLATE = Path(__file__).parent / "decks" / "sweep.sp"
CACHE_KIND = "sweep"

# GRID
EXTRA_LENGTHS = (0.30,)         # um, a doubled 0.15 um device stays inside
NETLISTS = "netlists/c"   # the cells whose widths the sweep holds, under the project root
FINE_GATE = (-0.1, 1.3)         # V, nfet sense, where the cells and their stacked devices switch
FINE_GATE_STEP = 0.05           # V, at most
HIGH_GATE_STEP = 0.1            # V, at most, from the fine band to the box edge
DEEP_GATE_POINTS = 4            # below the fine band, the box edge included
DRAIN_POINTS = 16
STACK_BODY = (-1.4, 0.0)        # V, nfet sense, where stacked devices sit
BODY_STEP = 0.2                 # V, at most, inside the stack band
DEEP_BODY_POINTS = 4            # below the stack band, the box edge included
FORWARD_BODY_POINTS = 4         # above 0 V, the box edge included
HELDOUT_LENGTH = 0.22           # um, between two training lengths
HELDOUT_INDEX = 1000            # first table index of the held-out grid
DIFFUSION = 0.265               # um of unshared diffusion beyond the gate in the extracted cells

# CELL GEOMETRIES
CELL_DRAIN_DENSE = 0.3          # V, below which a geometry sweep steps Vds finely
CELL_DRAIN_STEP = 0.01          # V, at most, below CELL_DRAIN_DENSE
CELL_DRAIN_HIGH_STEP = 0.05     # V, at most, from CELL_DRAIN_DENSE to the top of the cell box
CELL_GATE_STEP = 0.025          # V, at most, across the cell box
CELL_BODY_STEP = 0.1            # V, at most, across the cell box
FAULT_GEOMETRIES = (("sky130_fd_pr__nfet_01v8", 0.30, 0.65),)    # the length fault's doubled pull-down

# CHECKS
BIAS_TOLERANCE = 1e-6           # V between the asked and the printed bias
TERMINAL_RELATIVE = 1e-5
TERMINAL_ABSOLUTE = 1e-15       # A
CHECK_ABSTOL = 1e-16            # A, ngspice's current tolerance at the check points of a geometry deck


class SweepError(Exception):
    pass


ERRORS = (SweepError,)


# NUMBERS
def number(value):
    """Deck text of a value, rounded to 1e-6."""
    text = f"{round(float(value), 6) + 0.0:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def exact(values):
    """Values as the deck prints them, so that axes and deck agree bit for bit."""
    return np.array([float(number(v)) for v in values])


# AXES
def lengths(device, kit):
    return exact(sorted(set(kit.length_bins(device)) | set(EXTRA_LENGTHS)))


def netlist_transistors(folder=None, purpose="the sweep takes its widths from them"):
    """(device, L, W) of every kit transistor in the C netlists of a folder, L and W in um.

    A file without a kit transistor, or a transistor without a single readable w= or l=, fails
    naming the file.
    """
    folder = Path(folder) if folder else project_path(NETLISTS)
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise SweepError(f"no C netlists in {folder}; {purpose}")
    found = []
    for path in files:
        text = path.read_text().replace("\n+", " ")
        count = 0
        for line in text.splitlines():
            words = line.split()
            models = [w for w in words if w.startswith("sky130_fd_pr__")]
            if not words or words[0][0] not in "XxMm" or not models:
                continue
            count += 1
            sizes = {}
            for key, name in (("w", "width"), ("l", "length")):
                values = [w.split("=", 1)[1] for w in words if w.lower().startswith(f"{key}=")]
                if len(values) != 1:
                    raise SweepError(f"{path}: transistor {words[0]} has no single {key}= value")
                try:
                    sizes[key] = round(float(values[0]), 6)
                except ValueError:
                    raise SweepError(f"{path}: transistor {words[0]} has the {name} {values[0]!r}") from None
            found.append((models[0], sizes["l"], sizes["w"]))
        if not count:
            raise SweepError(f"{path}: no kit transistor found")
    return found


def netlist_widths(folder=None, device=None):
    """Widths (um) of the kit transistors in the committed C netlists, of one device or of all."""
    found = {width for name, _, width in netlist_transistors(folder) if device is None or name == device}
    if not found:
        raise SweepError(f"no {device} in the C netlists of {Path(folder) if folder else project_path(NETLISTS)}")
    return exact(sorted(found))


def stepped(low, high, step):
    """From low to high in equal steps of at most step, both ends kept."""
    return np.linspace(low, high, max(1, math.ceil((high - low) / step - 1e-9)) + 1)


def gate_axis(vdd):
    """Vgs in the nfet sense: fine steps where the cells switch, coarser ones to the box edges."""
    low, top = box.limits(vdd)["vgs"]
    fine = stepped(*FINE_GATE, FINE_GATE_STEP)
    high = stepped(FINE_GATE[1], top, HIGH_GATE_STEP)[1:]
    deep = np.linspace(low, FINE_GATE[0], DEEP_GATE_POINTS + 1)[:-1]
    return exact(np.concatenate([deep, fine, high]))


def drain_axis(vdd):
    """Vds in the nfet sense, denser near zero, with Vdd itself on the axis.

    The points are the images of evenly spaced points under the Vds domain transform of
    the lead paper, sqrt(s^2 + g^2) - g, with g the first quartile of the Vds range.
    The spacing grows from about 30 mV at zero to nearly even steps at the top. The point
    nearest Vdd moves onto it, so that the off-state current of the loss floor is on the grid.
    """
    top = box.limits(vdd)["vds"][1]
    gamma = top / 4
    last = math.sqrt((top + gamma) ** 2 - gamma ** 2)
    s = np.linspace(0.0, last, DRAIN_POINTS)
    values = np.sqrt(s ** 2 + gamma ** 2) - gamma
    values[-1] = top
    values[int(np.argmin(np.abs(values - vdd)))] = vdd
    return exact(values)


def body_axis(vdd):
    """Vbs in the nfet sense: even steps through the stack band, coarse ones to the box edges."""
    low, high = box.limits(vdd)["vbs"]
    deep = np.linspace(low, STACK_BODY[0], DEEP_BODY_POINTS + 1)[:-1]
    band = stepped(*STACK_BODY, BODY_STEP)
    forward = np.linspace(STACK_BODY[1], high, FORWARD_BODY_POINTS + 1)[1:]
    return exact(np.concatenate([deep, band, forward]))


def midpoints(axis):
    return exact((axis[1:] + axis[:-1]) / 2)


# PLAN
@dataclass
class Plan:
    device: str
    corner: str
    polarity: int
    vdd: float
    temp: float
    models: list
    lengths: np.ndarray     # um
    widths: np.ndarray      # um
    vbs: np.ndarray         # V, nfet sense, ascending
    vgs: np.ndarray
    vds: np.ndarray
    mid_vgs: np.ndarray
    mid_vds: np.ndarray
    heldout_vbs: np.ndarray
    checks: list = field(default_factory=list)     # (vbs, vgs, vds) indices into the training axes
    geometry: tuple = None      # (L, W) in um of a cell-geometry sweep, which has no held-out length

    def instances(self):
        """(name, length, width, held out) of every transistor in the deck."""
        names = [(f"t{i}_{j}", length, width, False)
                 for i, length in enumerate(self.lengths) for j, width in enumerate(self.widths)]
        if self.geometry is not None:
            return names
        return names + [(f"h{j}", HELDOUT_LENGTH, width, True) for j, width in enumerate(self.widths)]

    def inner(self, name):
        return f"@m.x{name}.m{self.device}"

    def region(self, vgs, vds, vbs):
        """Part of the box of a held-out bias point of a training geometry, in the nfet sense.

        A point is in the extended part when a terminal lies past a rail: Vgs below the fine
        band or above Vdd, Vds above Vdd, or Vbs outside the stack band.
        """
        extended = ((vgs < FINE_GATE[0] - 1e-9) | (vgs > self.vdd + 1e-9) | (vds > self.vdd + 1e-9)
                    | (vbs < STACK_BODY[0] - 1e-9) | (vbs > STACK_BODY[1] + 1e-9))
        return np.where(extended, "extended", "midpoint")


def nearest(axis, value):
    return int(np.argmin(np.abs(axis - value)))


def refined(axis, low, high, step):
    """Steps of at most step from low to high, and the values of axis outside that span."""
    outside = axis[(axis < low - 1e-9) | (axis > high + 1e-9)]
    return exact(np.sort(np.concatenate([stepped(low, high, step), outside])))


def cell_axes(vdd):
    """Vgs, Vds and Vbs of a cell-geometry sweep: the device sweep's axes, with the cell box stepped
    finely (Vds most finely below CELL_DRAIN_DENSE, Vgs and Vbs across the whole cell box)."""
    cell = box.cell_limits(vdd)
    vgs = refined(gate_axis(vdd), *cell["vgs"], CELL_GATE_STEP)
    vds = refined(drain_axis(vdd), 0.0, CELL_DRAIN_DENSE, CELL_DRAIN_STEP)
    vds = refined(vds, CELL_DRAIN_DENSE, cell["vds"][1], CELL_DRAIN_HIGH_STEP)
    vbs = refined(body_axis(vdd), *cell["vbs"], CELL_BODY_STEP)
    check_cell_steps(vgs, vds, vbs, vdd)
    return vgs, vds, vbs


def largest_step(axis, low, high):
    """Largest step between neighbouring values of an axis that covers low to high, both included."""
    inside = axis[(axis >= low - 1e-9) & (axis <= high + 1e-9)]
    if len(inside) < 2 or inside[0] > low + 1e-9 or inside[-1] < high - 1e-9:
        raise SweepError(f"the axis does not reach from {number(low)} V to {number(high)} V")
    return float(np.diff(inside).max())


def check_cell_steps(vgs, vds, vbs, vdd):
    """Refuse cell-geometry axes whose steps inside the cell box are coarser than the limits."""
    cell = box.cell_limits(vdd)
    for name, axis, (low, high), limit in (("Vgs", vgs, cell["vgs"], CELL_GATE_STEP),
                                           ("Vds", vds, (0.0, CELL_DRAIN_DENSE), CELL_DRAIN_STEP),
                                           ("Vds", vds, (CELL_DRAIN_DENSE, cell["vds"][1]), CELL_DRAIN_HIGH_STEP),
                                           ("Vbs", vbs, cell["vbs"], CELL_BODY_STEP)):
        step = largest_step(np.asarray(axis, dtype=float), low, high)
        if step > limit + 1e-9:
            raise SweepError(f"{name} steps by {1000 * step:.4g} mV between {number(low)} V and {number(high)} V, "
                             f"past the cell box limit of {1000 * limit:g} mV")


def netlist_geometries(folder=None):
    """(device, L, W) of every kit transistor in the committed C netlists, L and W in um."""
    return sorted(set(netlist_transistors(folder, "the cell geometries come from them")))


def cell_geometries(folder=None):
    """Every geometry that needs a cell-geometry network: the netlists' and the faults'."""
    return sorted(set(netlist_geometries(folder)) | {(d, round(l, 6), round(w, 6)) for d, l, w in FAULT_GEOMETRIES})


def parse_geometry(text):
    """(L, W) in um from 'L,W'."""
    parts = str(text).split(",")
    try:
        length, width = (float(part) for part in parts)
    except ValueError:
        raise SweepError(f"geometry {text!r}: expected L,W in um, e.g. 0.15,0.65") from None
    if not (length > 0 and width > 0):
        raise SweepError(f"geometry {text!r}: L and W must be positive")
    return round(length, 6), round(width, 6)


def make_plan(device, corner, kit, netlists=None, geometry=None):
    device = device_from_short(device)
    header = kit.header(corner)
    vdd = header.nom_voltage
    models = kit.fet_model_lines(corner)
    if geometry is None:
        vgs, vds, vbs = gate_axis(vdd), drain_axis(vdd), body_axis(vdd)
        sizes = {"lengths": lengths(device, kit), "widths": netlist_widths(netlists)}
    else:
        vgs, vds, vbs = cell_axes(vdd)
        sizes = {"lengths": exact([geometry[0]]), "widths": exact([geometry[1]])}
    top = box.limits(vdd)["vds"][1]
    heldout_vbs = exact(np.sort(np.concatenate([vbs, midpoints(vbs)])))

    # Check points at on, deep off, forward body and gate-low bias
    checks = [(nearest(vbs, 0.0), nearest(vgs, top), nearest(vds, top)),
              (0, 0, len(vds) - 1),
              (len(vbs) - 1, nearest(vgs, FINE_GATE[0]), 1),
              (nearest(vbs, 0.0), nearest(vgs, 0.0), len(vds) - 1)]
    return Plan(device=device, corner=corner, polarity=DEVICES[device]["polarity"], vdd=vdd,
                temp=header.nom_temperature, models=models, vbs=vbs, vgs=vgs, vds=vds,
                mid_vgs=midpoints(vgs), mid_vds=midpoints(vds), heldout_vbs=heldout_vbs, checks=checks,
                geometry=None if geometry is None else tuple(float(v) for v in geometry), **sizes)


# DECK
def vectors(plan, quantities, names=None):
    names = names or [name for name, *_ in plan.instances()]
    words = ["v(g)", "v(d)", "v(b)"]
    for quantity in quantities:
        for name in names:
            words.append(f"i(v{name})" if quantity == "terminal" else f"{plan.inner(name)}[{quantity}]")
    return words


TRAIN_QUANTITIES = ("id", "ibd", "ibs")
HELDOUT_QUANTITIES = ("id", "vth")
CHECK_QUANTITIES = ("terminal", "id", "ibd", "isub", "igidl")


def table(pairs):
    return ", ".join(f"{index}, {number(value)}" for index, value in pairs)


def render(plan):
    sign = plan.polarity
    transistors = []
    for name, length, width, _ in plan.instances():
        area = number(DIFFUSION * width)
        perimeter = number(2 * (width + DIFFUSION))
        transistors.append(f"v{name} d d{name} 0")
        transistors.append(f"x{name} d{name} g 0 b {plan.device} l={number(length)} w={number(width)} "
                           f"ad={area} as={area} pd={perimeter} ps={perimeter}")

    trained = [name for name, *_, held in plan.instances() if not held]
    saved = list(dict.fromkeys(vectors(plan, TRAIN_QUANTITIES, trained) + vectors(plan, HELDOUT_QUANTITIES)
                               + vectors(plan, CHECK_QUANTITIES)))
    saves = ["save " + " ".join(saved[k:k + 8]) for k in range(0, len(saved), 8)]

    gate = list(enumerate(sign * plan.vgs)) + [(HELDOUT_INDEX + k, sign * v) for k, v in enumerate(plan.mid_vgs)]
    drain = list(enumerate(sign * plan.vds)) + [(HELDOUT_INDEX + k, sign * v) for k, v in enumerate(plan.mid_vds)]

    # A cell-geometry deck solves its check points to a current tolerance below the check's own,
    # because ngspice's default of 1 pA can leave a picoampere channel current out of the
    # terminal current at the off corner
    checks = [f"option abstol={number(CHECK_ABSTOL * 1e15)}e-15"] if plan.geometry is not None else []
    for body, gate_index, drain_index in plan.checks:
        checks += [f"alter vb dc={number(sign * plan.vbs[body])}", f"alter vgi dc={gate_index}",
                   f"alter vdi dc={drain_index}", "op", "wrdata check.txt " + " ".join(vectors(plan, CHECK_QUANTITIES))]

    fields = {
        "format": FORMAT, "device": plan.device, "corner": plan.corner, "models": "\n".join(plan.models),
        "temp": number(plan.temp), "gate_table": table(gate), "drain_table": table(drain),
        "transistors": "\n".join(transistors), "saves": "\n".join(saves),
        "train_body": " ".join(number(sign * v) for v in plan.vbs),
        "heldout_body": " ".join(number(sign * v) for v in plan.heldout_vbs),
        "drain_last": len(plan.vds) - 1, "gate_last": len(plan.vgs) - 1,
        "mid_drain_first": HELDOUT_INDEX, "mid_drain_last": HELDOUT_INDEX + len(plan.mid_vds) - 1,
        "mid_gate_first": HELDOUT_INDEX, "mid_gate_last": HELDOUT_INDEX + len(plan.mid_vgs) - 1,
        "train_vectors": " ".join(vectors(plan, TRAIN_QUANTITIES, trained)),
        "heldout_vectors": " ".join(vectors(plan, HELDOUT_QUANTITIES)),
        "checks": "\n".join(checks),
    }
    try:
        template = TEMPLATE.read_text()
    except OSError as error:
        raise SweepError(f"cannot read the deck template {TEMPLATE}: {error}") from error
    try:
        return string.Template(template).substitute(fields)
    except (KeyError, ValueError) as error:
        raise SweepError(f"{TEMPLATE}: bad placeholder {error}") from error


def resolve_kit(kit):
    if kit is None:
        return Kit()
    if isinstance(kit, str):
        return Kit(kit)
    return kit


def deck_text(device, corner="tt", kit=None, netlists=None, geometry=None):
    """The deck of one device and corner, or of one cell geometry. Deterministic, so its hash names the data."""
    return render(make_plan(device, corner, resolve_kit(kit), netlists, geometry))


# OUTPUT
def read_blocks(path, names):
    """Blocks of a wrdata file written with appendwrite, one per analysis, scale column dropped."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path}")
    blocks = []
    rows = None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[1:] == names:
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise SweepError(f"{path} line {line_number}: data before a header of the expected vectors: {line[:120]!r}")
        if len(words) != len(names) + 1:
            raise SweepError(f"{path} line {line_number}: {len(words)} fields where {len(names) + 1} were expected: "
                             f"{line[:120]!r}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise SweepError(f"{path} line {line_number}: cannot read a number in {line[:120]!r}") from None
    return [np.array(rows, dtype=float).reshape(len(rows), len(names)) for rows in blocks]


def point_text(plan, vbs, vgs, vds):
    sign = plan.polarity
    return f"Vgs = {number(sign * vgs)} V, Vds = {number(sign * vds)} V, Vbs = {number(sign * vbs)} V"


def check_block(plan, path, block, vbs, gate, drain, names):
    """Compare the printed bias of every row with the plan and refuse a missing or non-finite value."""
    sign = plan.polarity
    expected = [(vbs, g, d) for g in gate for d in drain]
    if len(block) < len(expected):
        raise SweepError(f"{path}: no result for {point_text(plan, *expected[len(block)])} "
                         f"({len(block)} of {len(expected)} rows)")
    if len(block) > len(expected):
        raise SweepError(f"{path}: {len(block)} rows where {len(expected)} were expected at Vbs = "
                         f"{number(sign * vbs)} V")
    asked = sign * np.array([[g, d, b] for b, g, d in expected]).reshape(len(expected), 3)
    wrong = np.abs(block[:, :3] - asked) > BIAS_TOLERANCE
    if wrong.any():
        row = int(np.argwhere(wrong.any(axis=1))[0, 0])
        raise SweepError(f"{path}: row {row + 1} was run at v(g), v(d), v(b) = {block[row, :3].tolist()} "
                         f"instead of {point_text(plan, *expected[row])}")
    bad = ~np.isfinite(block)
    if bad.any():
        row, column = (int(k) for k in np.argwhere(bad)[0])
        raise SweepError(f"{path}: {names[column]} is {block[row, column]} at {point_text(plan, *expected[row])}")


def largest_magnitude(values, labels):
    """Largest absolute value of an array and the label of its position."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SweepError("no junction currents to compare")
    index = tuple(int(k) for k in np.unravel_index(int(np.argmax(np.abs(values))), values.shape))
    return float(abs(values[index])), labels(index)


def terminal_check(polarity, terminal, channel, drain_junction, substrate, gidl, where):
    """Terminal drain current against the channel current plus substrate, GIDL and drain junction currents.

    BSIM4 reports id, ibd, isub and igidl in the nfet sense, so a conducting pfet has a
    positive id. Returns the worst deviation and its ratio to the allowed one.
    """
    terminal = np.asarray(terminal, dtype=float)
    expected = polarity * (np.asarray(channel) + np.asarray(substrate) + np.asarray(gidl) - np.asarray(drain_junction))
    deviation = np.abs(terminal - expected)
    allowed = TERMINAL_RELATIVE * np.abs(terminal) + TERMINAL_ABSOLUTE
    ratio = deviation / allowed
    worst = tuple(int(k) for k in np.unravel_index(int(np.argmax(ratio)), ratio.shape))
    if ratio[worst] > 1:
        raise SweepError(f"terminal drain current {terminal[worst]:.6e} A differs from channel, substrate, GIDL "
                         f"and junction currents {expected[worst]:.6e} A at {where(worst)}")
    return float(deviation[worst]), float(ratio[worst])


def read_temperatures(output, temp):
    found = [line for line in output.splitlines() if line.startswith("Doing analysis at TEMP")]
    if not found:
        raise SweepError("ngspice printed no analysis temperature")
    for line in found:
        value = float(line.split("TEMP =")[1].split()[0])
        if abs(value - temp) > 1e-6:
            raise SweepError(f"ngspice ran at {value} C instead of {temp} C: {line.strip()}")
    return len(found)


def collect(plan, folder, output):
    """Arrays of a finished run, checked point by point."""
    folder = Path(folder)
    sign = plan.polarity
    instances = plan.instances()
    names = [name for name, *_ in instances]
    count = len(names)
    trained = [name for name, *_, held in instances if not held]
    analyses = read_temperatures(output, plan.temp)
    expected_analyses = len(plan.vbs) + len(plan.heldout_vbs) + len(plan.checks)
    if analyses != expected_analyses:
        raise SweepError(f"ngspice ran {analyses} analyses where {expected_analyses} were expected")

    # Training grid
    train_names = vectors(plan, TRAIN_QUANTITIES, trained)
    blocks = read_blocks(folder / "train.txt", train_names)
    if len(blocks) != len(plan.vbs):
        raise SweepError(f"{folder / 'train.txt'}: {len(blocks)} sweeps where {len(plan.vbs)} were expected")
    ids = np.empty((len(plan.lengths), len(plan.widths), len(plan.vbs), len(plan.vgs), len(plan.vds)))
    junction = []
    width = len(trained)
    for k, (vbs, block) in enumerate(zip(plan.vbs, blocks)):
        check_block(plan, folder / "train.txt", block, vbs, plan.vgs, plan.vds, train_names)
        channel = block[:, 3:3 + width]
        ids[:, :, k] = (sign * channel).T.reshape(len(plan.lengths), len(plan.widths), len(plan.vgs), len(plan.vds))
        junction.append(block[:, 3 + width:3 + 3 * width])

    junction = np.stack(junction)       # (vbs, rows, ibd and ibs of every training instance)

    def junction_label(index):
        k, row, column = index
        kind, instance = ("ibd", "ibs")[column // width], instances[column % width]
        g, d = divmod(row, len(plan.vds))
        return (f"{kind} of L = {number(instance[1])} um, W = {number(instance[2])} um at "
                f"{point_text(plan, plan.vbs[k], plan.vgs[g], plan.vds[d])}")

    junction_max, junction_where = largest_magnitude(junction, junction_label)

    # Held-out grid
    held_names = vectors(plan, HELDOUT_QUANTITIES)
    blocks = read_blocks(folder / "heldout.txt", held_names)
    if len(blocks) != len(plan.heldout_vbs):
        raise SweepError(f"{folder / 'heldout.txt'}: {len(blocks)} sweeps where {len(plan.heldout_vbs)} "
                         f"were expected")
    parts = {key: [] for key in HELDOUT_NAMES}

    def add(instance, vbs, vgs, vds, current, vth, region):
        parts["l"].append(np.full(len(vgs), instance[1]))
        parts["w"].append(np.full(len(vgs), instance[2]))
        parts["vbs"].append(sign * vbs)
        parts["vgs"].append(sign * vgs)
        parts["vds"].append(sign * vds)
        parts["ids"].append(current)
        parts["vth"].append(vth)
        parts["region"].append(np.asarray(region, dtype="<U8"))

    for vbs, block in zip(plan.heldout_vbs, blocks):
        check_block(plan, folder / "heldout.txt", block, vbs, plan.mid_vgs, plan.mid_vds, held_names)
        vgs = np.repeat(plan.mid_vgs, len(plan.mid_vds))
        vds = np.tile(plan.mid_vds, len(plan.mid_vgs))
        body = np.full(len(vgs), vbs)
        for column, instance in enumerate(instances):
            region = np.full(len(vgs), "geometry") if instance[3] else plan.region(vgs, vds, body)
            add(instance, body, vgs, vds, sign * block[:, 3 + column], block[:, 3 + count + column], region)
    heldout = {key: np.concatenate(value) for key, value in parts.items()}

    # Terminal check
    check_names = vectors(plan, CHECK_QUANTITIES)
    blocks = read_blocks(folder / "check.txt", check_names)
    if len(blocks) != len(plan.checks) or any(len(b) != 1 for b in blocks):
        raise SweepError(f"{folder / 'check.txt'}: {len(blocks)} operating points where {len(plan.checks)} "
                         f"were expected")
    rows = np.concatenate(blocks)
    for row, (body, gate, drain) in zip(rows, plan.checks):
        check_block(plan, folder / "check.txt", row[None, :], plan.vbs[body], plan.vgs[gate:gate + 1],
                    plan.vds[drain:drain + 1], check_names)
    terminal, channel, drain_junction, substrate, gidl = (rows[:, 3 + q * count:3 + (q + 1) * count]
                                                          for q in range(len(CHECK_QUANTITIES)))

    def check_label(index):
        point, column = index
        body, gate, drain = plan.checks[point]
        instance = instances[column]
        return (f"L = {number(instance[1])} um, W = {number(instance[2])} um, "
                f"{point_text(plan, plan.vbs[body], plan.vgs[gate], plan.vds[drain])}")

    terminal_worst, terminal_ratio = terminal_check(sign, terminal, channel, drain_junction, substrate, gidl,
                                                    check_label)

    # Box
    for label, (vgs, vds, vbs) in (("training", np.meshgrid(plan.vgs, plan.vds, plan.vbs)),
                                   ("held-out", (heldout["vgs"] * sign, heldout["vds"] * sign,
                                                 heldout["vbs"] * sign))):
        if not box.inside(vds, vgs, 0.0, vbs, 1, plan.vdd).all():
            raise SweepError(f"{label} points leave the voltage box of Vdd = {plan.vdd} V")

    conducting = sign * ids[..., 1:]
    return {
        "axes": {"l": plan.lengths.copy(), "w": plan.widths.copy(), "vbs": sign * plan.vbs,
                 "vgs": sign * plan.vgs, "vds": sign * plan.vds},
        "ids": ids, "heldout": heldout, "junction_max": junction_max,
        "figures": {"junction_where": junction_where, "terminal_worst": terminal_worst,
                    "terminal_ratio": terminal_ratio, "terminal_points": int(terminal.size),
                    "nonpositive": int((conducting <= 0).sum()),
                    "smallest": float(conducting.min()), "largest": float(np.abs(ids).max())},
    }


# DATA
HELDOUT_NAMES = ("l", "w", "vbs", "vgs", "vds", "ids", "vth", "region")


@dataclass
class Sweep:
    """Channel current of one device over the voltage box.

    Voltages and currents are in the device's own sign, with the source at 0 V. ids is the
    current flowing into the drain through the channel, so a conducting pfet gives negative
    values. Each voltage axis is the nfet-sense axis, ascending, times the polarity, so a
    pfet's axes run from the box edge nearest zero toward negative values. The held-out vth
    is BSIM4's threshold as ngspice prints it, which is in the nfet sense for either device.
    """
    device: str
    corner: str
    temp: float
    vdd: float
    polarity: int
    deck_hash: str
    ngspice_version: str
    junction_max: float                 # A, largest |ibd| or |ibs| on the training grid
    axes: dict                          # l, w (um), vbs, vgs, vds (V)
    ids: np.ndarray                     # A, (l, w, vbs, vgs, vds)
    heldout: dict                       # flat l, w, vbs, vgs, vds, ids, vth and region
    figures: dict = field(default_factory=dict)

    def arrays(self):
        arrays = {"device": np.array(self.device), "corner": np.array(self.corner), "temp": np.array(self.temp),
                  "vdd": np.array(self.vdd), "polarity": np.array(self.polarity),
                  "deck_hash": np.array(self.deck_hash), "ngspice_version": np.array(self.ngspice_version),
                  "junction_max": np.array(self.junction_max), "ids": self.ids}
        arrays.update({f"axis_{name}": value for name, value in self.axes.items()})
        arrays.update({f"heldout_{name}": value for name, value in self.heldout.items()})
        arrays.update({f"figure_{name}": np.array(value) for name, value in self.figures.items()})
        return arrays

    @classmethod
    def from_arrays(cls, arrays, source):
        try:
            return cls(device=str(arrays["device"]), corner=str(arrays["corner"]), temp=float(arrays["temp"]),
                       vdd=float(arrays["vdd"]), polarity=int(arrays["polarity"]),
                       deck_hash=str(arrays["deck_hash"]), ngspice_version=str(arrays["ngspice_version"]),
                       junction_max=float(arrays["junction_max"]), ids=arrays["ids"],
                       axes={name: arrays[f"axis_{name}"] for name in ("l", "w", "vbs", "vgs", "vds")},
                       heldout={name: arrays[f"heldout_{name}"]
                                for name in HELDOUT_NAMES},
                       figures={name[7:]: arrays[name].item() for name in arrays if name.startswith("figure_")})
        except KeyError as error:
            raise SweepError(f"{source}: sweep data has no {error}") from None


def plain_path(device, corner, folder=None, geometry=None):
    suffix = "" if geometry is None else f"_L{geometry[0]:g}_W{geometry[1]:g}"
    return Path(folder or "build/sweep") / f"{device_short(device)}_{corner}{suffix}.npz"


def write_plain(sweep, folder=None, geometry=None):
    target = plain_path(sweep.device, sweep.corner, folder, geometry)
    if target.is_file():
        with np.load(target, allow_pickle=False) as data:
            if "deck_hash" in data.files and str(data["deck_hash"]) == sweep.deck_hash:
                return target
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial.npz")
    np.savez_compressed(partial, **sweep.arrays())
    os.replace(partial, target)
    return target


def run_sweep(plan, text, folder, log=None):
    """Run the deck in a clean run folder and return the checked arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("train.txt", "heldout.txt", "check.txt"):
        (folder / name).unlink(missing_ok=True)
    points = len(plan.instances()) * (len(plan.vbs) * len(plan.vgs) * len(plan.vds)
                                      + len(plan.heldout_vbs) * len(plan.mid_vgs) * len(plan.mid_vds))
    if log:
        log(f"running ngspice on {len(plan.instances())} transistors, {points} device points, in {folder}")
    start = time.perf_counter()
    output = ngspice.run(text, folder, name="sweep.sp")
    seconds = time.perf_counter() - start
    if log:
        log(f"ngspice finished in {seconds:.1f} s, reading the results")
    result = collect(plan, folder, output)
    result["figures"]["ngspice_seconds"] = round(seconds, 2)
    return result


def load_sweep(device, corner="tt", kit=None, folder=None, log=None, netlists=None, geometry=None):
    """The sweep of a device, or of one cell geometry (L, W), from the cache or a fresh ngspice run.

    folder holds the run folder and the plain copy (build/sweep unless given), and netlists the
    C netlists whose widths are swept (netlists/c of the project root unless given). A failed run
    raises and leaves no cache entry and no plain copy.
    """
    kit = resolve_kit(kit)
    plan = make_plan(device, corner, kit, netlists, geometry)
    text = render(plan)
    version = ngspice.version()
    digest = cache.key(text)
    arrays = cache.load(CACHE_KIND, digest)
    if arrays is not None:
        if log:
            log(f"loaded from {cache.path(CACHE_KIND, digest)}")
        sweep = Sweep.from_arrays(arrays, cache.path(CACHE_KIND, digest))
    else:
        base = Path(folder or "build/sweep")
        result = run_sweep(plan, text, base / "run" / plain_path(plan.device, corner, ".", plan.geometry).stem, log)
        sweep = Sweep(device=plan.device, corner=corner, temp=plan.temp, vdd=plan.vdd, polarity=plan.polarity,
                      deck_hash=digest, ngspice_version=version, **result)
        target = cache.store(CACHE_KIND, digest, sweep.arrays())
        if log:
            log(f"stored {target}")
    write_plain(sweep, folder, plan.geometry)
    return sweep


# COMMAND
def register(subparsers):
    parser = subparsers.add_parser("sweep", help="sweep a kit transistor in ngspice over the voltage box")
    parser.add_argument("device", help="kit device or short name (nfet_01v8, pfet_01v8_hvt, pfet_01v8)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lengths", default="kit-bins", choices=["kit-bins"],
                        help="lengths to sweep: the kit's length bins plus 0.30 um")
    parser.add_argument("--netlists", help="folder of the C netlists whose transistor widths are swept "
                                           f"(default: {NETLISTS} under the project root)")
    parser.add_argument("--geometry", help="L,W in um: sweep one cell geometry, with the cell box stepped finely")
    parser.set_defaults(func=command)


def command(args):
    def log(text):
        print(f"sweep {args.device} {args.corner}: {text}", flush=True)

    start = time.perf_counter()
    geometry = parse_geometry(args.geometry) if args.geometry else None
    sweep = load_sweep(args.device, args.corner, log=log, netlists=args.netlists, geometry=geometry)
    figures = sweep.figures
    rows = [
        ("device", sweep.device),
        ("temperature", f"{sweep.temp:g} C"),
        ("Vdd", f"{sweep.vdd:g} V"),
        ("lengths (um)", " ".join(number(v) for v in sweep.axes["l"])),
        ("widths (um)", " ".join(number(v) for v in sweep.axes["w"])),
        ("Vbs (V)", " ".join(number(v) for v in sweep.axes["vbs"])),
        ("Vgs points", f"{len(sweep.axes['vgs'])} from {number(sweep.axes['vgs'][0])} to "
                       f"{number(sweep.axes['vgs'][-1])} V"),
        ("Vds (V)", " ".join(number(v) for v in sweep.axes["vds"])),
        ("training points", f"{sweep.ids.size} ({sweep.ids[0, 0].size} a geometry)"),
        ("held-out points", " ".join(f"{region} {int((sweep.heldout['region'] == region).sum())}"
                                     for region in ("midpoint", "geometry", "extended"))),
        ("largest |ids|", f"{figures['largest']:.4g} A"),
        ("smallest conducting ids", f"{figures['smallest']:.4g} A, {figures['nonpositive']} points at or below 0"),
        ("largest junction current", f"{sweep.junction_max:.4g} A, {figures['junction_where']}"),
        ("terminal check", f"{figures['terminal_points']} device points, worst {figures['terminal_worst']:.3g} A "
                           f"({figures['terminal_ratio']:.3f} of the allowed)"),
        ("ngspice run", f"{figures['ngspice_seconds']} s"),
        ("deck hash", sweep.deck_hash),
        ("plain copy", str(plain_path(sweep.device, sweep.corner, geometry=geometry))),
        ("wall time", f"{time.perf_counter() - start:.1f} s"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")
    sys.stdout.flush()
    return 0
