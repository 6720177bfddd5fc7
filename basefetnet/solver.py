from dataclasses import dataclass, field

import numpy as np
import scipy.sparse

from . import box, netlist
from .netlist import GROUND, Capacitor, Resistor, Source


class SolverError(Exception):
    pass


class MeasureError(Exception):
    pass


ERRORS = (netlist.NetlistError, SolverError, MeasureError)

OPTIONS = {
    "reltol": 1e-3,         # relative tolerance of the truncation error of the charges and of Newton updates
    "abstol": 1e-12,        # amperes, absolute tolerance of node charge currents and of source currents
    "vntol": 1e-6,          # volts, absolute tolerance of Newton updates of node voltages
    "chgtol": 1e-20,        # coulombs, absolute tolerance of the truncation error of a node charge in one step
    "trtol": 1.0,           # factor on the truncation error tolerance
    "max_newton": 20,       # Newton iterations in one time step before the step is cut
    "max_newton_dc": 100,   # Newton iterations of the DC operating point
    "max_steps": 20000,     # step attempts of one point, accepted or rejected
    "max_dv": 0.5,          # volts, largest node voltage change in one Newton iteration
    # A node left floating between off devices sits where its leakage balances, and a larger gmin
    # pulls it towards ground, which moves the charge that its next edge draws
    "gmin": 1e-15,          # siemens to ground from every node not on a voltage source, in DC and transient
    # ngspice's default gmin, which BSIM4 adds across each drain and source junction (ibd and ibs
    # carry gmin times the junction voltage). A node that floats between off devices settles where
    # these conductances balance its leakage, so ngspice's runs at its defaults put it there
    "junction_gmin": 1e-12,  # siemens across each drain-body and source-body junction, with the junction currents
    "min_step": 1e-18,      # seconds, a point whose step falls below this fails
    "first_step": 1e-3,     # first step after a breakpoint, as a fraction of the time to the next one
    "restart_step": 0.1,    # first step after a breakpoint, as a fraction of the step that would have followed
    "step_dv": 0.02,        # volts, largest node voltage change a step may grow to
    "settle_taus": 2.0,     # time constants a settling point runs on once inside its band
}


def register(subparsers):
    """The solver adds no command of its own."""


class Names(dict):
    """A dict of waveforms whose keys are looked up case-insensitively."""

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return super().__contains__(name.lower())

    def get(self, name, default=None):
        return super().get(name.lower(), default)


@dataclass(frozen=True)
class Settle:
    """Ends a point once `node` has come within `band` volts of `target`, after time `after` and
    after the point's last source corner, plus the solver's count of the node's time constants,
    each estimated from the last step."""
    node: str
    target: float
    band: float
    after: float


@dataclass
class Result:
    """One point of a batch.

    A failed point keeps what was computed up to its failure, so that the failure can
    be inspected, and must not be measured.
    """
    point: int
    ok: bool
    reason: str = None
    time: np.ndarray = None
    v: Names = field(default_factory=Names)         # probe voltages, volts
    i: Names = field(default_factory=Names)         # supply currents into the + terminal, amperes
    charge: Names = field(default_factory=Names)    # running integral of each supply current, coulombs
    dc: Names = field(default_factory=Names)        # node voltages of the converged operating point at t = 0
    breaks: np.ndarray = None   # source corners, where slopes may jump
    steps: int = 0          # accepted steps
    rejected: int = 0       # rejected step attempts
    newton: int = 0         # Newton iterations, DC included
    dc_newton: int = 0      # Newton iterations of the DC operating point


# DEVICE UNITS
# Devices are merged twice. A channel unit is every device of one (device, W, L) on the same four
# nodes, and carries the channel current and the channel and overlap charges. A junction unit is
# every device of one full geometry on the same nodes, and carries the junction charges and
# currents. Each model is evaluated once for all of its units, vectorised over units and points.
class Placement:
    """Units on four terminals, each with the sum of its multipliers, and the sparse maps that place
    their values into the stacked residuals and Jacobians. The maps are kept transposed, so that a
    product costs what the units touch, not the square of the netlist's nodes."""

    def __init__(self, terminals, multipliers, size):
        self.terminals = np.array(terminals, dtype=int).reshape(-1, 4)
        self.multiplier = np.asarray(multipliers, dtype=float)
        count = len(self.terminals)
        maps = {name: ([], [], []) for name in ("incidence", "current", "placement", "charge")}

        def put(name, row, column, value):
            maps[name][0].append(row)
            maps[name][1].append(column)
            maps[name][2].append(value)

        for u, (nodes, multiplier) in enumerate(zip(self.terminals.tolist(), self.multiplier)):
            drain, source = nodes[0], nodes[2]
            put("incidence", drain, u, multiplier)               # channel current into d, out of s
            put("incidence", source, u, -multiplier)
            for k, row in enumerate(nodes):
                put("current", drain * size + row, k * count + u, multiplier)
                put("current", source * size + row, k * count + u, -multiplier)
                put("placement", row, k * count + u, multiplier)     # terminal values onto their nodes
                for j, column in enumerate(nodes):
                    put("charge", row * size + column, (k * 4 + j) * count + u, multiplier)
        shapes = {"incidence": (size, count), "current": (size * size, 4 * count),
                  "placement": (size, 4 * count), "charge": (size * size, 16 * count)}
        for name, (rows, columns, values) in maps.items():
            setattr(self, name, scipy.sparse.coo_matrix((values, (rows, columns)), shape=shapes[name]).tocsr())

    def __len__(self):
        return len(self.terminals)

    def voltages(self, x):
        """Terminal voltages (4, P, U) of every unit at the states x (P, N + 1)."""
        return x[:, self.terminals].transpose(2, 0, 1)

    @staticmethod
    def product(matrix, values):
        """Rows of values (P, K) taken through a transposed map (columns, K), as (P, columns)."""
        return np.asarray(matrix @ values.T).T

    def currents(self, ids, jac):
        """Channel currents (P, U) and their slopes (4, P, U) as node sums (P, N + 1) and (P, (N + 1)^2)."""
        count = ids.shape[0]
        return self.product(self.incidence, ids), self.product(self.current, jac.transpose(1, 0, 2).reshape(count, -1))

    def place(self, values, slopes=None):
        """Terminal values (4, P, U) and their slopes (4, 4, P, U) as node sums (P, N + 1) and (P, (N + 1)^2)."""
        count = values.shape[1]
        placed = self.product(self.placement, values.transpose(1, 0, 2).reshape(count, -1))
        if slopes is None:
            return placed, None
        return placed, self.product(self.charge, slopes.transpose(2, 0, 1, 3).reshape(count, -1))


class ModelSet:
    """Charge models of the junction units, one model at a time over its units and points. Each
    model gives a whole device's charge, so the channel units carry none."""

    def __init__(self, models, unit_model, owner, channel_model):
        self.models = models
        self.members = [np.flatnonzero(np.asarray(unit_model, dtype=int) == k) for k in range(len(models))]
        self.has_junctions = any(hasattr(model, "junction_currents") for model in models)

    def charges(self, channel, junction):
        """Charges (4, P, U) and derivatives (4, 4, P, U) of the channel units and of the junction units."""
        q = np.empty(junction.shape)
        dq = np.empty((4,) + junction.shape)
        for model, members in zip(self.models, self.members):
            values, slopes = model.evaluate(*junction[:, :, members].reshape(4, -1))
            q[:, :, members] = np.asarray(values).reshape(4, -1, len(members))
            dq[:, :, :, members] = np.asarray(slopes).reshape(4, 4, -1, len(members))
        return np.zeros(channel.shape), np.zeros((4,) + channel.shape), q, dq

    def junctions(self, v):
        """Junction currents (4, P, U) and their Jacobian (4, 4, P, U); zero for a model without them."""
        i = np.zeros(v.shape)
        di = np.zeros((4,) + v.shape)
        for model, members in zip(self.models, self.members):
            if not hasattr(model, "junction_currents"):
                continue
            values, slopes = model.junction_currents(*v[:, :, members].reshape(4, -1))
            i[:, :, members] = np.asarray(values).reshape(4, -1, len(members))
            di[:, :, :, members] = np.asarray(slopes).reshape(4, 4, -1, len(members))
        return i, di


class BatchSet:
    """Charge models whose class evaluates several of them in one pass (charge.ChargeBatch): the
    channel part on the channel units, the junctions on the junction units."""

    def __init__(self, models, unit_model, owner, channel_model):
        self.batch = type(models[0]).batch_of(models)
        self.unit_model = np.asarray(unit_model, dtype=int)
        self.owner = np.asarray(owner, dtype=int)
        self.channel_model = np.asarray(channel_model, dtype=int)
        self.has_junctions = self.batch.junctions

    def charges(self, channel, junction):
        points = channel.shape[1]
        index = np.broadcast_to(self.channel_model, channel.shape[1:]).ravel()
        q, dq, drops, slopes = self.batch.channel(index, *channel.reshape(4, -1))
        drops = drops.reshape(2, points, -1)[:, :, self.owner].reshape(2, -1)
        slopes = slopes.reshape(2, 4, points, -1)[:, :, :, self.owner].reshape(2, 4, -1)
        index = np.broadcast_to(self.unit_model, junction.shape[1:]).ravel()
        vd, _, vs, vb = junction.reshape(4, -1)
        junction_q, junction_dq = self.batch.junction_charges(index, vd, vs, vb, drops, slopes)
        return (q.reshape(channel.shape), dq.reshape((4,) + channel.shape),
                junction_q.reshape(junction.shape), junction_dq.reshape((4,) + junction.shape))

    def junctions(self, v):
        index = np.broadcast_to(self.unit_model, v.shape[1:]).ravel()
        values, slopes = self.batch.junction_currents(index, *v.reshape(4, -1))
        return values.reshape(v.shape), slopes.reshape((4,) + v.shape)


def junction_conductance(v, conductance):
    """Currents (4, P, U) into d, g, s and b of a conductance across the drain-body and the
    source-body junction of each unit at terminal voltages v (4, P, U), and their Jacobian
    (4, 4, P, U). The same for either polarity, as BSIM4 adds gmin to ibd and ibs."""
    vd, _, vs, vb = v
    current = np.zeros(v.shape)
    current[0] = conductance * (vd - vb)
    current[2] = conductance * (vs - vb)
    current[3] = -current[0] - current[2]
    slope = np.zeros((4,) + v.shape)
    slope[0, 0] = slope[2, 2] = conductance
    slope[0, 3] = slope[2, 3] = slope[3, 0] = slope[3, 2] = -conductance
    slope[3, 3] = 2 * conductance
    return current, slope


def model_set(models, unit_model, owner, channel_model):
    kinds = {type(model) for model in models}
    if len(kinds) == 1 and hasattr(kinds.pop(), "batch_of"):
        return BatchSet(models, unit_model, owner, channel_model)
    return ModelSet(models, unit_model, owner, channel_model)


# SOURCES
def padded(rows):
    width = max(len(row[0]) for row in rows)
    times = np.full((len(rows), width), np.inf)
    values = np.zeros((len(rows), width))
    for p, (row_times, row_values) in enumerate(rows):
        times[p, :len(row_times)] = row_times
        values[p, :len(row_values)] = row_values
        values[p, len(row_values):] = row_values[-1]
    return times, values


def interpolate(times, values, t):
    """Values of piecewise linear rows (P, K) at times t (P,); constant past the last corner."""
    rows = np.arange(len(t))
    last = times.shape[1] - 1
    k = np.clip((times <= t[:, None]).sum(axis=1) - 1, 0, last)
    following = np.minimum(k + 1, last)
    t0, t1 = times[rows, k], times[rows, following]
    v0, v1 = values[rows, k], values[rows, following]
    span = np.where(np.isfinite(t1) & (t1 > t0), t1 - t0, 1.0)
    fraction = np.where(np.isfinite(t1) & (t1 > t0), np.clip((t - t0) / span, 0.0, 1.0), 0.0)
    return v0 + fraction * (v1 - v0)


# CURRENT MODELS
def current_models(devices, currents):
    """The current model of each (device name, finger W, finger L) of the devices, from
    `currents.get(device, w, l)`, asked once per geometry in the order the devices come.

    A geometry that the lookup refuses raises SolverError naming its instances, the device,
    the geometry and the lookup's own message.
    """
    members = {}
    for device in devices:
        geometry, _ = device.finger()
        members.setdefault((device.model,) + geometry[:2], []).append(device)
    found = {}
    for (name, w, l), group in members.items():
        try:
            found[name, w, l] = currents.get(name, w, l)
        except Exception as error:
            instances = ", ".join(device.name for device in group)
            label = "instance" if len(group) == 1 else "instances"
            raise SolverError(f"{group[0].where}: no current model for {name} at L = {l:g} um, W = {w:g} um "
                              f"({label} {instances}): {error}") from error
    return found


# SOLVER
class Transient:
    """Transient analysis of one netlist for a batch of points stepped together.

    `currents` has `.get(device, w, l)` returning the current model of one finger geometry
    (w and l in um): its `.current(vd, vg, vs, vb, w, l)` gives the drain current (N,) and
    its Jacobian (4, N), and its `.polarity` orients the voltage box. Each (device, W, L)
    evaluates the model of its own geometry once for all its channel units. `charges` has
    `.get(device, w, l, ad, as_, pd, ps)` returning a model whose `.evaluate(vd, vg, vs, vb)`
    gives the terminal charges (4, N) and their derivatives (4, 4, N). A charge model that
    also has `.junction_currents(vd, vg, vs, vb)` adds those terminal currents (4, N) and
    their Jacobian (4, 4, N) to the device's channel current. Charge models whose class has
    `batch_of(models)` (charge.ChargeModel) are evaluated together, the channel tables on
    the channel units and the junctions on the junction units. Every current model is
    fetched before any charge model, so a geometry that has no current model is named, with
    its instances, before any charge table is built or run.
    """

    def __init__(self, circuit, currents, charges, vdd, options=None):
        self.circuit = circuit
        self.vdd = float(vdd)
        self.options = dict(OPTIONS)
        for key, item in (options or {}).items():
            if key not in OPTIONS:
                raise SolverError(f"unknown solver option {key!r}; known: {', '.join(OPTIONS)}")
            self.options[key] = item

        self.nodes = list(circuit.nodes)
        self.sources = circuit.sources
        self.resistors = circuit.of_kind(Resistor)
        self.capacitors = circuit.of_kind(Capacitor)
        self.devices = circuit.devices
        self.index = {node: i for i, node in enumerate(self.nodes)}
        count = len(self.nodes) + len(self.sources)
        self.size = count + 1           # unknowns plus a ground slot that stays at zero
        self.index[GROUND] = count
        self.source_row = {source.name: len(self.nodes) + s for s, source in enumerate(self.sources)}
        self.elements = {element.name: element for element in circuit.elements}

        # Device units
        models = current_models(self.devices, currents)
        merged, polarity = {}, []
        for device in self.devices:
            geometry, multiplier = device.finger()
            polarity.append(models[(device.model,) + geometry[:2]].polarity)
            key = (device.model, tuple(geometry), tuple(self.index[node] for node in device.nodes))
            merged[key] = merged.get(key, 0.0) + multiplier
        junction_keys = list(merged)
        channels = {}
        for key in junction_keys:
            channel = (key[0], key[1][:2], key[2])
            channels[channel] = channels.get(channel, 0.0) + merged[key]
        channel_keys = list(channels)
        self.channel_units = Placement([key[2] for key in channel_keys], [channels[key] for key in channel_keys],
                                       self.size)
        self.junction_units = Placement([key[2] for key in junction_keys], [merged[key] for key in junction_keys],
                                        self.size)
        owner = [channel_keys.index((key[0], key[1][:2], key[2])) for key in junction_keys]

        # Current models, one a (device, W, L), over the channel units
        current_keys = list(dict.fromkeys((key[0],) + key[1] for key in channel_keys))
        self.current_models = [(models[name, w, l], w, l,
                                np.array([u for u, key in enumerate(channel_keys) if (key[0],) + key[1] == (name, w, l)]))
                               for name, w, l in current_keys]

        # Charge models, one a full geometry, fetched after every current model
        charge_keys = list(dict.fromkeys(key[:2] for key in junction_keys))
        charge_models = []
        for name, geometry in charge_keys:
            try:
                charge_models.append(charges.get(name, *geometry))
            except Exception as error:
                names = ", ".join(device.name for device in self.devices
                                  if (device.model, tuple(device.finger()[0])) == (name, geometry))
                raise SolverError(f"no charge model for {name} w={geometry[0]:g} l={geometry[1]:g} "
                                  f"ad={geometry[2]:g} as={geometry[3]:g} pd={geometry[4]:g} ps={geometry[5]:g} "
                                  f"(instances {names}): {error}") from error
        unit_model = [charge_keys.index(key[:2]) for key in junction_keys]
        channel_model = [unit_model[owner.index(c)] for c in range(len(channel_keys))]
        self.charges = model_set(charge_models, unit_model, owner, channel_model)
        self.junctions = self.charges.has_junctions

        # Voltage box of every device
        self.box_nodes = np.array([[self.index[node] for node in device.nodes] for device in self.devices],
                                  dtype=int).reshape(-1, 4)
        self.box_polarity = np.array(polarity, dtype=float)

    # SETUP
    def overrides(self, batch):
        resolved = []
        for p, point in enumerate(batch):
            entry = {}
            for name, item in point.items():
                element = self.elements.get(name.lower())
                if element is None:
                    raise SolverError(f"point {p}: no element {name!r} in {self.circuit.source}")
                if isinstance(element, (Resistor, Capacitor)):
                    try:
                        amount = float(item)
                    except (TypeError, ValueError):
                        raise SolverError(f"point {p}: {name} needs a number, not {item!r}")
                    if not (amount > 0 if isinstance(element, Resistor) else amount >= 0):
                        raise SolverError(f"point {p}: bad value {item!r} for {name}")
                    entry[element.name] = amount
                elif isinstance(element, Source):
                    try:
                        entry[element.name] = netlist.check_wave(item)
                    except ValueError as error:
                        raise SolverError(f"point {p}: {name}: {error}")
                else:
                    raise SolverError(f"point {p}: {name} is a transistor, whose values cannot be overridden")
            resolved.append(entry)
        return resolved

    def linear(self, points):
        batch = len(points)
        size = self.size
        conductance = np.zeros((batch, size, size))
        capacitance = np.zeros((batch, size, size))
        for p, entry in enumerate(points):
            for element, matrix in [(r, conductance) for r in self.resistors] + \
                                   [(c, capacitance) for c in self.capacitors]:
                amount = entry.get(element.name, element.value)
                if isinstance(element, Resistor):
                    amount = 1.0 / amount
                a, b = (self.index[node] for node in element.nodes)
                matrix[p, a, a] += amount
                matrix[p, b, b] += amount
                matrix[p, a, b] -= amount
                matrix[p, b, a] -= amount
        # Nodes on a voltage source get no gmin, which would add to the supply current and leakage
        driven = {self.index[node] for source in self.sources for node in source.nodes}
        diagonal = np.array([i for i in range(len(self.nodes)) if i not in driven], dtype=int)
        conductance[:, diagonal, diagonal] += self.options["gmin"]
        for source in self.sources:
            row = self.source_row[source.name]
            plus, minus = (self.index[node] for node in source.nodes)
            conductance[:, plus, row] += 1.0
            conductance[:, minus, row] -= 1.0
            conductance[:, row, plus] += 1.0
            conductance[:, row, minus] -= 1.0
        conductance[:, -1, :] = 0.0
        conductance[:, :, -1] = 0.0
        capacitance[:, -1, :] = 0.0
        capacitance[:, :, -1] = 0.0
        return conductance, capacitance

    # EVALUATION
    def evaluate(self, x, conductance, capacitance, drive, charge_terms=None):
        """Residual and Jacobian at states x (P, N + 1).

        `drive` holds the source values at the source rows. With `charge_terms` = (a, rest)
        the charge currents a * Q(x) + rest are added, and Q(x) and dQ/dx are returned as well.
        """
        count = len(x)
        residual = np.einsum("pij,pj->pi", conductance, x) - drive
        jacobian = conductance.copy()
        flat = jacobian.reshape(count, -1)
        channel = self.channel_units.voltages(x)            # (4, P, C)
        junction = self.junction_units.voltages(x)          # (4, P, J)
        ids = np.zeros(channel.shape[1:])
        jac = np.zeros(channel.shape)
        for model, w, l, members in self.current_models:
            part = channel[:, :, members].reshape(4, -1)
            values, slopes = model.current(*part, np.full(part.shape[1], w), np.full(part.shape[1], l))
            ids[:, members] = np.asarray(values).reshape(count, -1)
            jac[:, :, members] = np.asarray(slopes).reshape(4, count, -1)
        currents, slopes = self.channel_units.currents(ids, jac)
        residual += currents
        flat += slopes
        if self.junctions:
            values, slopes = self.charges.junctions(junction)
            if self.options["junction_gmin"]:
                gmin_values, gmin_slopes = junction_conductance(junction, self.options["junction_gmin"])
                values, slopes = values + gmin_values, slopes + gmin_slopes
            current, slope = self.junction_units.place(values, slopes)
            residual += current
            flat += slope
        if charge_terms is None:
            return residual, jacobian, None, None
        a, rest = charge_terms
        charge, derivative = self.charges_at(x, capacitance, derivatives=True, voltages=(channel, junction))
        residual += a[:, None] * charge + rest
        jacobian += a[:, None, None] * derivative
        return residual, jacobian, charge, derivative

    def charges_at(self, x, capacitance, derivatives=False, voltages=None):
        """Node charges (P, N + 1) at states x, and their derivatives (P, N + 1, N + 1) if asked."""
        count = len(x)
        charge = np.einsum("pij,pj->pi", capacitance, x)
        derivative = capacitance.copy() if derivatives else None
        if len(self.junction_units):
            if voltages is None:
                voltages = (self.channel_units.voltages(x), self.junction_units.voltages(x))
            channel_q, channel_dq, junction_q, junction_dq = self.charges.charges(*voltages)
            for units, q, dq in ((self.channel_units, channel_q, channel_dq),
                                 (self.junction_units, junction_q, junction_dq)):
                placed, slopes = units.place(q, dq if derivatives else None)
                charge += placed
                if derivatives:
                    derivative.reshape(count, -1)[:] += slopes
        charge[:, -1] = 0.0
        if derivatives:
            derivative[:, -1, :] = 0.0
            derivative[:, :, -1] = 0.0
            return charge, derivative
        return charge

    def solve(self, jacobian, residual):
        """Newton updates (P, N + 1); rows that are singular or not finite come back as NaN."""
        count = self.size - 1
        matrix = jacobian[:, :count, :count]
        right = -residual[:, :count, None]
        update = np.full(residual.shape, np.nan)
        good = np.isfinite(matrix).all(axis=(1, 2)) & np.isfinite(right).all(axis=(1, 2))
        try:
            update[good, :count] = np.linalg.solve(matrix[good], right[good])[:, :, 0]
        except np.linalg.LinAlgError:
            for p in np.flatnonzero(good):
                try:
                    update[p, :count] = np.linalg.solve(matrix[p], right[p])[:, 0]
                except np.linalg.LinAlgError:
                    pass
        update[:, -1] = 0.0
        return update

    def newton_step(self, x, update):
        """Apply updates with the node voltage change limited; return new states and convergence."""
        nodes = len(self.nodes)
        change = np.abs(update[:, :nodes]).max(axis=1, initial=0.0)
        scale = np.minimum(1.0, self.options["max_dv"] / np.maximum(change, 1e-300))
        new = x + scale[:, None] * update
        reltol = self.options["reltol"]
        voltage_ok = np.abs(update[:, :nodes]) <= reltol * np.maximum(np.abs(new[:, :nodes]), np.abs(x[:, :nodes])) \
            + self.options["vntol"]
        current_ok = np.abs(update[:, nodes:-1]) <= reltol * np.maximum(np.abs(new[:, nodes:-1]),
                                                                        np.abs(x[:, nodes:-1])) + self.options["abstol"]
        converged = voltage_ok.all(axis=1) & current_ok.all(axis=1) & (scale == 1.0)
        return new, converged

    def outside(self, x):
        """For states x (P, N + 1), the first device outside the voltage box at each point, or None."""
        if not len(self.devices):
            return [None] * len(x)
        values = x[:, self.box_nodes]       # (P, D, 4)
        vd, vg, vs, vb = (values[:, :, k] for k in range(4))
        ok = box.inside(vd, vg, vs, vb, self.box_polarity[None, :], self.vdd)
        found = [None] * len(x)
        for p in np.flatnonzero(~ok.all(axis=1)):
            d = np.flatnonzero(~ok[p])[0]
            vgs, vds, vbs = box.oriented(vd[p, d], vg[p, d], vs[p, d], vb[p, d], self.box_polarity[d])
            found[p] = (f"{self.devices[d].name} leaves the voltage box (vgs={float(vgs):.3f} V, "
                        f"vds={float(vds):.3f} V, vbs={float(vbs):.3f} V in the nfet sense)")
        return found

    # RUN
    def run(self, tstop, batch, probes, supplies, initial=None, tstep_max=None, settle=None):
        """Simulate every point of `batch` from its DC operating point to `tstop`, one time for
        every point or one a point.

        Each point is a dict of element values by name: a float for a resistor or a
        capacitor, a waveform tuple for a voltage source. `initial` gives one dict per point
        of node start voltages for the DC Newton iteration, over the deck's .ic values.
        `settle` gives one Settle (or None) per point, which ends that point before `tstop`
        once its node has settled. Returns one Result per point. A point that fails has ok
        False and its reason.
        """
        batch = list(batch)
        if not batch:
            raise SolverError("empty batch")
        tstop = np.broadcast_to(np.asarray(tstop, dtype=float), (len(batch),)).copy() \
            if np.ndim(tstop) == 0 or len(tstop) == len(batch) else None
        if tstop is None:
            raise SolverError(f"tstop gives one time a point, but not for {len(batch)} points")
        if not np.all(tstop > 0):
            raise SolverError(f"tstop must be positive, not {tstop.min()}")
        if tstep_max is None:
            tran = self.circuit.tran
            tstep_max = tran.max_step if tran is not None and tran.max_step else tstop.max() / 50
        tstep_max = float(tstep_max)
        if not tstep_max > 0:
            raise SolverError(f"tstep_max must be positive, not {tstep_max}")
        probes = [name.lower() for name in probes]
        for name in probes:
            if name not in self.index and name not in netlist.GROUND_NAMES:
                raise SolverError(f"no node {name!r} in {self.circuit.source}")
        supplies = [name.lower() for name in supplies]
        for name in supplies:
            if name not in self.source_row:
                raise SolverError(f"no voltage source {name!r} in {self.circuit.source}")
        if initial is not None and len(initial) != len(batch):
            raise SolverError(f"initial has {len(initial)} entries for {len(batch)} points")
        if settle is not None:
            if len(settle) != len(batch):
                raise SolverError(f"settle has {len(settle)} entries for {len(batch)} points")
            for p, entry in enumerate(settle):
                if entry is not None and (entry.node.lower() not in self.index or not entry.band > 0):
                    raise SolverError(f"point {p}: cannot settle node {entry.node!r} within {entry.band!r} V")

        points = self.overrides(batch)
        run = _Run(self, points, tstop, tstep_max, probes, supplies, settle)
        run.start(initial)
        run.operating_point()
        while run.active.any():
            run.advance()
        return run.results()


class _Run:
    """State of one batch: every array has the point as its first axis."""

    def __init__(self, transient, points, tstop, tstep_max, probes, supplies, settle=None):
        self.transient = transient
        self.options = transient.options
        self.tstop = tstop                          # the latest end of each point
        self.stop = tstop.copy()                    # end of each point, moved earlier once it settles
        self.tstep_max = tstep_max
        self.probes = probes
        self.supplies = supplies
        count = self.count = len(points)
        size = self.size = transient.size
        self.conductance, self.capacitance = transient.linear(points)

        # Source corners and breakpoints
        self.corners = []
        breaks = [{end} for end in tstop]
        for source in transient.sources:
            rows = [netlist.wave_points(entry.get(source.name, source.wave), end)
                    for entry, end in zip(points, tstop)]
            self.corners.append(padded(rows))
            for point_breaks, (times, _), end in zip(breaks, rows, tstop):
                point_breaks.update(t for t in times if 0 < t < end)
        self.breakpoints = padded([(sorted(row), sorted(row)) for row in breaks])[0]
        self.source_rows = np.array([transient.source_row[source.name] for source in transient.sources], dtype=int)

        self.x = np.zeros((count, size))
        self.t = np.zeros(count)
        self.h = np.zeros(count)                     # next step to try
        self.charge = np.zeros((count, size))        # node charges at the last accepted point
        self.flow = np.zeros((count, size))          # charge currents dQ/dt at the last accepted point
        self.history_t = np.zeros((count, 3))        # last three accepted times, newest last
        self.history_q = np.zeros((count, 3, size))
        self.segment = np.ones(count, dtype=int)     # accepted points since the last breakpoint, itself included
        self.previous_x = np.zeros((count, size))
        self.previous_h = np.zeros(count)
        self.next_break = np.zeros(count, dtype=int)
        self.steps = np.zeros(count, dtype=int)
        self.rejected = np.zeros(count, dtype=int)
        self.newton = np.zeros(count, dtype=int)
        self.active = np.zeros(count, dtype=bool)
        self.reasons = [None] * count
        self.left_box = [None] * count                  # how a Newton iterate of the last attempt left the box
        self.dc = [None] * count
        self.probe_index = [transient.index.get(name, transient.index[GROUND]) for name in probes]
        self.supply_index = [transient.source_row[name] for name in supplies]
        self.totals = np.zeros((count, len(supplies)))
        self.length = np.zeros(count, dtype=int)     # recorded points
        self.recorded_t = np.zeros((count, 256))
        self.recorded = np.zeros((count, 256, len(probes) + 2 * len(supplies)))

        # Settling ends
        entries = list(settle) if settle is not None else [None] * count
        self.settle_points = np.array([p for p, entry in enumerate(entries) if entry is not None], dtype=int)
        self.settle_node = np.zeros(count, dtype=int)
        self.settle_target = np.zeros(count)
        self.settle_band = np.zeros(count)
        self.settle_after = np.zeros(count)
        self.settled = np.zeros(count, dtype=bool)
        self.settle_side = np.zeros(count)        # sign of the node's distance from its target when it came in
        for p in self.settle_points:
            entry = entries[p]
            self.settle_node[p] = transient.index[entry.node.lower()]
            self.settle_target[p], self.settle_band[p], self.settle_after[p] = entry.target, entry.band, entry.after

    def fail(self, p, reason):
        self.reasons[p] = f"point {p}: {reason}"
        self.active[p] = False

    def drive(self, selected, t):
        drive = np.zeros((len(selected), self.size))
        for row, (times, values) in zip(self.source_rows, self.corners):
            drive[:, row] = interpolate(times[selected], values[selected], t)
        return drive

    def record(self, selected):
        if not len(selected):
            return
        if self.length[selected].max() >= self.recorded_t.shape[1]:
            self.recorded_t = np.concatenate([self.recorded_t, np.zeros_like(self.recorded_t)], axis=1)
            self.recorded = np.concatenate([self.recorded, np.zeros_like(self.recorded)], axis=1)
        columns = self.length[selected]
        self.recorded_t[selected, columns] = self.t[selected]
        self.recorded[selected, columns] = np.concatenate(
            [self.x[selected][:, self.probe_index], self.x[selected][:, self.supply_index], self.totals[selected]],
            axis=1)
        self.length[selected] += 1

    def side(self, distance):
        """The side of the target a node lies on; none within the Newton voltage tolerance, which
        the solver does not resolve."""
        return np.sign(distance) if abs(distance) > self.options["vntol"] else 0.0

    def leaves(self, p, distance, change, h):
        """Whether a node moving away from its target at its present rate leaves its band before
        the point's latest end. A node resting on its target moves by rounding, which this
        never counts as leaving."""
        if h <= 0 or change * distance <= 0:
            return False
        return abs(distance) + abs(change) / h * (self.tstop[p] - self.t[p]) > self.settle_band[p]

    def settle_check(self, points, step):
        """Move the end of each settling point that has come inside its band, and would not leave
        it at its present rate, to the count of time constants after now, the time constant being
        its distance from the target over its rate and at least the last step."""
        chosen = np.isin(points, self.settle_points) & ~self.settled[points]
        chosen &= self.t[points] >= self.settle_after[points]
        for p, h in zip(points[chosen], step[chosen]):
            if self.reasons[p] is not None or self.breakpoints[p, self.next_break[p]] != self.stop[p]:
                continue
            node = self.settle_node[p]
            distance = self.x[p, node] - self.settle_target[p]
            if abs(distance) > self.settle_band[p]:
                continue
            change = self.x[p, node] - self.previous_x[p, node]
            if self.leaves(p, distance, change, h):
                continue                    # look again next step
            tau = abs(distance) * h / abs(change) if change != 0 else 0.0
            end = min(self.stop[p], self.t[p] + self.options["settle_taus"] * max(tau, h))
            self.settled[p] = True
            self.settle_side[p] = self.side(distance)
            self.stop[p] = end
            self.breakpoints[p, self.next_break[p]] = end

    def still_settled(self, p):
        """Whether a point at its settling end is still inside its band, on the side it came in from
        and not leaving it, else its end goes back to its latest one and settling is looked for
        again. A node that ran through its target fast gives a time constant that ends it early.
        A distance within the Newton voltage tolerance has no side, because the solver does not
        resolve it, and a node resting on its target would otherwise flip sides from step to step."""
        node = self.settle_node[p]
        distance = self.x[p, node] - self.settle_target[p]
        change = self.x[p, node] - self.previous_x[p, node]
        side = self.side(distance)
        same_side = side == 0.0 or self.settle_side[p] == 0.0 or side == self.settle_side[p]
        if (abs(distance) <= self.settle_band[p] and same_side
                and not self.leaves(p, distance, change, self.previous_h[p])):
            return True
        self.settled[p] = False
        self.stop[p] = self.tstop[p]
        self.breakpoints[p, self.next_break[p]] = self.tstop[p]
        return False

    def check_box(self, selected):
        for p, problem in zip(selected, self.transient.outside(self.x[selected])):
            if problem:
                when = f"at t={self.t[p]:.6g} s" if self.steps[p] else "at the DC operating point"
                self.fail(p, f"{when} {problem}")

    # OPERATING POINT
    def start(self, initial):
        transient = self.transient
        for p in range(self.count):
            start = dict(transient.circuit.ic)
            if initial is not None and initial[p]:
                start.update({name.lower(): value for name, value in initial[p].items()})
            for name, value in start.items():
                if name not in transient.index or name == GROUND:
                    raise SolverError(f"point {p}: start voltage for unknown node {name!r}")
                self.x[p, transient.index[name]] = float(value)

    def operating_point(self):
        transient = self.transient
        limit = self.options["max_newton_dc"]
        every = np.arange(self.count)
        drive = self.drive(every, np.zeros(self.count))
        pending = np.ones(self.count, dtype=bool)
        for iteration in range(limit):
            selected = np.flatnonzero(pending)
            if not len(selected):
                break
            residual, jacobian, _, _ = transient.evaluate(self.x[selected], self.conductance[selected], None,
                                                          drive[selected])
            update = transient.solve(jacobian, residual)
            self.newton[selected] += 1
            broken = ~np.isfinite(update).all(axis=1)
            for p in selected[broken]:
                self.reasons[p] = f"point {p}: the DC operating point has a singular or non-finite Jacobian " \
                                  f"at Newton iteration {iteration + 1}"
                pending[p] = False
            selected = selected[~broken]
            self.x[selected], converged = transient.newton_step(self.x[selected], update[~broken])
            pending[selected[converged]] = False
        for p in np.flatnonzero(pending):
            self.reasons[p] = f"point {p}: the DC operating point did not converge in {limit} Newton iterations"
        self.dc_newton = self.newton.copy()

        alive = np.array([reason is None for reason in self.reasons])
        selected = np.flatnonzero(alive)
        for p in selected:
            self.dc[p] = Names({node: float(self.x[p, transient.index[node]]) for node in transient.nodes})
        self.active[selected] = True
        self.check_box(selected)
        selected = np.flatnonzero(self.active)
        if len(selected):
            self.charge[selected] = transient.charges_at(self.x[selected], self.capacitance[selected])
        self.history_q[:, -1] = self.charge
        self.previous_x[:] = self.x
        self.h[:] = np.minimum(self.tstep_max, self.options["first_step"] * self.breakpoints[:, 0])
        self.record(selected)

    # TIME STEPS
    def advance(self):
        """One step attempt of every active point."""
        options = self.options
        selected = np.flatnonzero(self.active)
        exhausted = self.steps[selected] + self.rejected[selected] >= options["max_steps"]
        for p in selected[exhausted]:
            self.fail(p, f"ran out of steps ({options['max_steps']} attempts) at t={self.t[p]:.6g} s")
        selected = selected[~exhausted]
        if not len(selected):
            return

        # Step size and method
        t = self.t[selected]
        target = self.breakpoints[selected, self.next_break[selected]]
        remaining = target - t
        step = np.minimum(self.h[selected], self.tstep_max)
        step = np.where(step >= 0.999 * remaining, remaining, step)
        step = np.where((step < remaining) & (remaining - step < 0.25 * step), 0.5 * remaining, step)
        new_t = np.where(step == remaining, target, t + step)
        trapezoidal = self.segment[selected] >= 3
        a = np.where(trapezoidal, 2.0, 1.0) / step
        rest = -a[:, None] * self.charge[selected] - np.where(trapezoidal, 1.0, 0.0)[:, None] * self.flow[selected]

        # Newton iteration from a linear prediction
        ratio = step / np.where(self.previous_h[selected] > 0, self.previous_h[selected], 1.0)
        extrapolate = (self.segment[selected] >= 2)[:, None]
        slope = self.x[selected] - self.previous_x[selected]
        guess = self.x[selected] + np.where(extrapolate, ratio[:, None] * slope, 0.0)
        guess[:, -1] = 0.0
        state, new_charge, done = self.iterate(selected, guess, self.drive(selected, new_t), a, rest)
        current = a[:, None] * new_charge + rest

        # Truncation error of the charges
        error = np.zeros(len(selected))
        order = np.where(trapezoidal, 2, 1)
        checked = done & (self.segment[selected] >= 2)
        if checked.any():
            rows = np.flatnonzero(checked)
            error[rows] = self.truncation(selected[rows], new_t[rows], new_charge[rows], step[rows], order[rows],
                                          current[rows])
        factor = np.where(error > 0, np.clip(0.9 * np.maximum(error, 1e-300) ** (-1.0 / order), 0.2, 2.0), 2.0)
        accept = done & (error <= 1.0)

        # Rejected attempts
        for r in np.flatnonzero(~accept):
            p = selected[r]
            self.rejected[p] += 1
            self.h[p] = step[r] * (min(factor[r], 0.9) if done[r] else 0.125)
            if self.h[p] < options["min_step"]:
                what = ("truncation error stays above tolerance" if done[r] else
                        "Newton iterates leave the voltage box" if self.left_box[p] else
                        "Newton iteration does not converge")
                where = f" ({self.left_box[p]})" if self.left_box[p] and not done[r] else ""
                self.fail(p, f"{what} at t={self.t[p]:.6g} s with the step cut to {self.h[p]:.3g} s{where}")

        # Accepted steps
        rows = np.flatnonzero(accept)
        if not len(rows):
            return
        points = selected[rows]
        old_supply = self.x[points][:, self.supply_index]
        new_supply = state[rows][:, self.supply_index]
        width = step[rows, None]
        self.totals[points] += np.where(trapezoidal[rows, None], 0.5 * width * (old_supply + new_supply),
                                        width * new_supply)
        self.previous_x[points] = self.x[points]
        self.previous_h[points] = step[rows]
        self.x[points] = state[rows]
        self.t[points] = new_t[rows]
        self.charge[points] = new_charge[rows]
        self.flow[points] = current[rows]
        self.history_t[points] = np.concatenate([self.history_t[points, 1:], new_t[rows, None]], axis=1)
        self.history_q[points] = np.concatenate([self.history_q[points, 1:], new_charge[rows, None]], axis=1)
        self.segment[points] += 1
        self.steps[points] += 1

        # Keep voltage changes per step small, so that crossings read between points are exact enough
        nodes = len(self.transient.nodes)
        change = np.abs(self.x[points, :nodes] - self.previous_x[points, :nodes]).max(axis=1, initial=0.0)
        limit = step[rows] * options["step_dv"] / np.maximum(change, 1e-300)
        self.h[points] = np.minimum(step[rows] * factor[rows], np.maximum(limit, step[rows] * 0.5))
        self.record(points)
        self.check_box(points)
        self.settle_check(points, step[rows])
        for p in points:
            if self.reasons[p] is not None or self.t[p] < self.breakpoints[p, self.next_break[p]]:
                continue
            if self.t[p] >= self.stop[p]:
                # A point at its latest time ends whether or not it settled, and its measurement
                # judges the run
                if not self.settled[p] or self.still_settled(p) or self.t[p] >= self.tstop[p]:
                    self.active[p] = False
                continue
            # Restart with backward Euler and a short step, because source slopes change here
            self.next_break[p] += 1
            self.segment[p] = 1
            following = self.breakpoints[p, self.next_break[p]]
            self.h[p] = min(options["restart_step"] * self.h[p], options["first_step"] * (following - self.t[p]))

    def iterate(self, selected, guess, drive, a, rest):
        """Newton iteration of one step; returns states, node charges and which points converged.

        An iterate outside the voltage box stops that point's iteration, because the charge
        tables end at the box, and the step is tried again shorter. A converged state is not
        evaluated again, so one just outside the box is failed by the box check of the
        accepted step.
        """
        transient = self.transient
        state = guess
        charge = np.zeros(guess.shape)
        done = np.zeros(len(selected), dtype=bool)
        broken = np.zeros(len(selected), dtype=bool)
        for p in selected:
            self.left_box[p] = None
        for iteration in range(self.options["max_newton"]):
            work = np.flatnonzero(~done & ~broken)
            if not len(work):
                break
            problems = transient.outside(state[work])
            outside = np.array([problem is not None for problem in problems], dtype=bool)
            for r, problem in zip(work[outside], np.array(problems, dtype=object)[outside]):
                self.left_box[selected[r]] = problem
            broken[work[outside]] = True
            work = work[~outside]
            if not len(work):
                break
            points = selected[work]
            residual, jacobian, charges, slopes = transient.evaluate(
                state[work], self.conductance[points], self.capacitance[points], drive[work], (a[work], rest[work]))
            update = transient.solve(jacobian, residual)
            self.newton[points] += 1
            bad = ~np.isfinite(update).all(axis=1)
            broken[work[bad]] = True
            good = np.flatnonzero(~bad)
            state[work[good]], done[work[good]] = transient.newton_step(state[work[good]], update[good])

            # A converged state is the last one plus its full update, so its charge follows to
            # first order from the last evaluation instead of a further pass over the tables
            final = good[done[work[good]]]
            charge[work[final]] = charges[final] + np.einsum("pij,pj->pi", slopes[final], update[final])
        rows = np.flatnonzero(done)
        if len(rows):
            finite = np.isfinite(charge[rows]).all(axis=1)
            done[rows[~finite]] = False
        return state, charge, done

    def truncation(self, points, new_t, new_charge, step, order, current):
        """Largest ratio of the local truncation error of a node charge to its tolerance.

        The local error of a step is h^2 Q''/2 for backward Euler and h^3 Q'''/12 for the
        trapezoidal rule, with the derivatives from divided differences over the accepted
        points of the segment. The tolerance is the charge that the relative and absolute
        current tolerances allow over the step, plus an absolute charge.
        """
        times = np.concatenate([self.history_t[points], new_t[:, None]], axis=1)
        values = np.concatenate([self.history_q[points], new_charge[:, None, :]], axis=1)
        with np.errstate(invalid="ignore", divide="ignore"):
            first = (values[:, 1:] - values[:, :-1]) / (times[:, 1:] - times[:, :-1])[:, :, None]
            second = (first[:, 1:] - first[:, :-1]) / (times[:, 2:] - times[:, :-2])[:, :, None]
            third = (second[:, 1:] - second[:, :-1]) / (times[:, 3:] - times[:, :-3])[:, :, None]
        h = step[:, None]
        local = np.where(order[:, None] == 2, 0.5 * h ** 3 * np.abs(third[:, -1]), h * h * np.abs(second[:, -1]))
        options = self.options
        scale = np.maximum(np.abs(current), np.abs(self.flow[points]))
        tolerance = options["trtol"] * (h * (options["reltol"] * scale + options["abstol"]) + options["chgtol"])
        return (local / tolerance).max(axis=1)

    def results(self):
        results = []
        probes, supplies = len(self.probes), len(self.supplies)
        for p in range(self.count):
            end = self.length[p]
            rows = self.recorded[p, :end]
            result = Result(point=p, ok=self.reasons[p] is None, reason=self.reasons[p],
                            time=self.recorded_t[p, :end].copy(), dc=self.dc[p] or Names(),
                            steps=int(self.steps[p]), rejected=int(self.rejected[p]), newton=int(self.newton[p]),
                            dc_newton=int(self.dc_newton[p]),
                            breaks=self.breakpoints[p][self.breakpoints[p] < self.stop[p]].copy())
            for k, name in enumerate(self.probes):
                result.v[name] = rows[:, k].copy()
            for k, name in enumerate(self.supplies):
                result.i[name] = rows[:, probes + k].copy()
                result.charge[name] = rows[:, probes + supplies + k].copy()
            results.append(result)
        return results


# MEASUREMENTS
def crossings(time, values, level, edge="cross", delay=0.0, breaks=()):
    """Times at which a waveform crosses `level`, from `delay` on.

    Between two samples the waveform is read as the cubic through them and one neighbour on
    each side. Neighbours come only from the same segment between breakpoints (`breaks`),
    where the slope may jump, so near a breakpoint or an end the curve is a quadratic or a line.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    before, after = values[:-1], values[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    chosen = {"rise": rising, "fall": falling, "cross": rising | falling}[edge]
    breaks = np.asarray(sorted(breaks), dtype=float)
    found = []
    for k in np.flatnonzero(chosen):
        low, high = time[k], time[k + 1]
        start = breaks[breaks <= low].max(initial=-np.inf)
        end = breaks[breaks >= high].min(initial=np.inf)
        stencil = [k, k + 1]
        if k > 0 and time[k - 1] >= start:
            stencil.insert(0, k - 1)
        if k + 2 < len(time) and time[k + 2] <= end:
            stencil.append(k + 2)
        span = high - low
        x = (time[stencil] - low) / span
        polynomial = np.polyfit(x, values[stencil], len(stencil) - 1)
        a, b = 0.0, 1.0
        value_a = values[k]
        for _ in range(60):
            middle = 0.5 * (a + b)
            value = np.polyval(polynomial, middle)
            if (value < 0) == (value_a < 0) and value != 0:
                a, value_a = middle, value
            else:
                b = middle
        moment = low + span * 0.5 * (a + b)
        if moment >= delay:
            found.append(float(moment))
    return found


def crossing(time, values, level, edge="cross", count=1, delay=0.0, breaks=()):
    """The count-th crossing (or "last") of `level`, or None when there is no such crossing."""
    found = crossings(time, values, level, edge, delay, breaks)
    if count == "last":
        return found[-1] if found else None
    return found[count - 1] if len(found) >= count else None


def measure(result, measurement):
    """Value of a parsed .meas on one result; raises MeasureError when a crossing is missing."""
    if not result.ok:
        raise MeasureError(f"{measurement.name}: point {result.point} failed ({result.reason})")
    moments = []
    for part in (measurement.trig, measurement.targ):
        if part is None:
            continue
        if part.node not in result.v:
            raise MeasureError(f"{measurement.name}: node {part.node} was not probed")
        moment = crossing(result.time, result.v[part.node], part.value, part.edge, part.count, part.delay,
                          result.breaks)
        if moment is None:
            raise MeasureError(f"{measurement.name}: point {result.point}: v({part.node}) never makes "
                               f"{part.edge} crossing {part.count} of {part.value:g} V")
        moments.append(moment)
    return moments[0] if len(moments) == 1 else moments[1] - moments[0]
