import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import NamedTuple

import joblib
import numpy as np
from scipy.interpolate import CubicSpline

from . import box, cache, network, ngspice
from .kit import DEVICES, Kit, device_from_short

TEMPLATE = Path(__file__).parent / "decks" / "charge.sp"
FORMAT = 1                  # layout of the cached arrays, part of every deck
STEPS = (0.05, 0.2, 0.035)  # target grid steps of Vgx, Vbx and the mapped Vds in volts
SPREAD = 0.4                # volts; the Vds axis is uniform in SPREAD * asinh(Vds / SPREAD)
LINE_STEP = 0.02            # target step of the overlap and junction sweeps in volts
JUNCTION_GMIN = 1e-15       # siemens, in the junction sweeps
GIDL_GATE_STEP = 0.05       # volts, GIDL table along the gate
GIDL_BODY_STEP = 0.1        # volts, GIDL table along the body
TERMINALS = ("d", "g", "s", "b")
CHECK_POINT = (0.21, 0.77, 0.08, -0.11)     # vd, vg, vs, vb as fractions of Vdd, nfet sense
TOLERANCE = 0.02
SHARE = 0.005       # the charge function's share of the delay error budget


class ChargeError(Exception):
    pass


ERRORS = (ChargeError,)


class Geometry(NamedTuple):
    w: float        # um
    l: float        # um
    ad: float       # um^2
    as_: float      # um^2
    pd: float       # um
    ps: float       # um


# GRIDS
def uniform(low, high, step):
    """Uniform axis from low to high whose step is at most `step`."""
    count = max(1, math.ceil((high - low) / step - 1e-9))
    return np.linspace(low, high, count + 1)


def spread(vds):
    """The mapped Vds axis and its derivative; nodes crowd near Vds = 0, where BSIM4 has a kink."""
    vds = np.asarray(vds, dtype=float)
    return SPREAD * np.arcsinh(vds / SPREAD), 1 / np.sqrt(1 + (vds / SPREAD) ** 2)


def unspread(mapped):
    return SPREAD * np.sinh(np.asarray(mapped, dtype=float) / SPREAD)


def table_axes(vdd, steps=STEPS):
    """Vgx, Vbx and Vds nodes of the midpoint table, covering the box for either orientation.

    With the midpoint at zero the low terminal sits at -|Vds|/2, so the box needs
    Vgx from -1.5 T to T and Vbx from -1.5 T to 0.5 V, where T = Vdd + 0.5 V.
    Vds runs from -T to T, uniform in its mapped form, with a node at Vds = 0.
    """
    bounds = box.limits(vdd)
    top = bounds["vds"][1]
    half = unspread(uniform(0.0, spread(top)[0], steps[2]))
    return (uniform(bounds["vgs"][0] - top / 2, bounds["vgs"][1], steps[0]),
            uniform(bounds["vbs"][0] - top / 2, bounds["vbs"][1], steps[1]),
            np.concatenate([-half[:0:-1], half]))


def gate_axis(vdd, step=LINE_STEP):
    """Gate sweep for the overlap charges; Vgb reaches further than Vgs and Vgd."""
    vgx, vbx, vds = table_axes(vdd)
    top = vds[-1]
    return uniform(vgx[0] - top / 2, vgx[-1] - vbx[0], step)


def junction_axis(vdd, step=LINE_STEP):
    """Body sweep for the junctions: reverse to twice the box top, forward to its margin."""
    bounds = box.limits(vdd)
    return uniform(bounds["vbs"][0] - bounds["vds"][1], bounds["vbs"][1], step)


def centres(axes):
    """Centres of the table's cells, the Vds axis taken in its mapped form."""
    vgx, vbx, vds = axes
    middle = lambda axis: (axis[:-1] + axis[1:]) / 2
    return middle(vgx), middle(vbx), unspread(middle(spread(vds)[0]))


# INTERPOLATION


def cubic_weights(t):
    """Weights and their t-derivatives of the four nodes around a point of a uniform grid.

    This is cubic Hermite interpolation with central-difference slopes (Catmull-Rom), written
    as a convolution over the nodes i-1 to i+2, so the interpolant and its first derivatives are
    continuous.
    """
    t2 = t * t
    t3 = t2 * t
    weights = np.empty(t.shape + (4,))
    weights[..., 0] = -0.5 * t + t2 - 0.5 * t3
    weights[..., 1] = 1.0 - 2.5 * t2 + 1.5 * t3
    weights[..., 2] = 0.5 * t + 2.0 * t2 - 1.5 * t3
    weights[..., 3] = -0.5 * t2 + 0.5 * t3
    slopes = np.empty(t.shape + (4,))
    slopes[..., 0] = -0.5 + 2.0 * t - 1.5 * t2
    slopes[..., 1] = -5.0 * t + 4.5 * t2
    slopes[..., 2] = 0.5 + 4.0 * t - 4.5 * t2
    slopes[..., 3] = -t + 1.5 * t2
    return weights, slopes


def pad(values, axis):
    """Add one ghost node at each end by quadratic extrapolation.

    The ghost makes the end slope the second-order one-sided difference, so the last
    interval keeps the accuracy of the interior.
    """
    values = np.moveaxis(values, axis, 0)
    low = 3 * values[0] - 3 * values[1] + values[2]
    high = 3 * values[-1] - 3 * values[-2] + values[-3]
    return np.moveaxis(np.concatenate([low[None], values, high[None]]), 0, axis)


def locate(axis, value):
    """Cell index and fraction of each value on a uniform axis; the end cells extend."""
    step = (axis[-1] - axis[0]) / (len(axis) - 1)
    position = (value - axis[0]) / step
    index = np.minimum(np.maximum(np.floor(position).astype(np.int64), 0), len(axis) - 2)
    return index, position - index, step


def gridded(axes, values):
    """Uniform axes and the values (count, *axes) on them, checked to fit."""
    axes = tuple(np.asarray(axis, dtype=float) for axis in axes)
    values = np.asarray(values, dtype=float)
    shape = tuple(len(axis) for axis in axes)
    if values.shape[1:] != shape or min(shape) < 3:
        raise ChargeError(f"table of shape {values.shape} does not fit axes of {shape} points")
    for axis in axes:
        if not np.allclose(np.diff(axis), (axis[-1] - axis[0]) / (len(axis) - 1), rtol=1e-6, atol=1e-9):
            raise ChargeError("table axis is not uniform")
    return axes, values


def same_grid(tables):
    """The first of several tables that are to be joined, once each shares its axes and shape."""
    first = tables[0]
    for table in tables[1:]:
        if table.flat.shape != first.flat.shape or not all(np.array_equal(a, b) for a, b in
                                                          zip(table.axes, first.axes)):
            raise ChargeError("tables joined into one must share their axes and shape")
    return first


def plane_weights(wx, sx, hx, wy, sy, hy):
    """Weights (N, 3, 16) of the 16 nodes around each point of a plane, for the value and the slopes
    along x and y."""
    count = len(wx)
    first = np.empty((count, 3, 4))
    first[:, 0], first[:, 1], first[:, 2] = wx, sx / hx, wx
    second = np.empty((count, 3, 4))
    second[:, 0], second[:, 1], second[:, 2] = wy, wy, sy / hy
    return (first[:, :, :, None] * second[:, :, None, :]).reshape(count, 3, 16)


class CubicTable:
    """C1 tensor-product cubic interpolation of several values on a uniform 3-D grid.

    Each axis weighs its four nearest nodes as cubic_weights gives, and one ghost node at each end
    is extrapolated quadratically. The result is a piecewise tricubic of the node
    values, which a SPICE expression can reproduce exactly.
    """

    def __init__(self, axes, values):
        self.axes, values = gridded(axes, values)
        padded = values
        for axis in (1, 2, 3):
            padded = pad(padded, axis)
        self.count = values.shape[0]
        self.strides = (padded.shape[2] * padded.shape[3], padded.shape[3])
        self.flat = np.ascontiguousarray(padded.reshape(self.count, -1).T)
        a, b, c = np.meshgrid(np.arange(4), np.arange(4), np.arange(4), indexing="ij")
        self.offsets = (a * self.strides[0] + b * self.strides[1] + c).ravel()

    @classmethod
    def joined(cls, tables):
        """Tables of the same axes as one, whose evaluate takes each point's table by a base row."""
        first = same_grid(tables)
        joined = cls.__new__(cls)
        joined.axes, joined.count, joined.strides, joined.offsets = first.axes, first.count, first.strides, first.offsets
        joined.flat = np.concatenate([table.flat for table in tables])
        joined.bases = np.arange(len(tables)) * len(first.flat)
        return joined

    def evaluate(self, x, y, z, base=0):
        """Values (count, N) and gradient (count, 3, N) at points given by three arrays; `base` gives
        the first row of each point's table in a joined table."""
        x, y, z = (np.atleast_1d(np.asarray(v, dtype=float)) for v in (x, y, z))
        (i, tx, hx), (j, ty, hy), (k, tz, hz) = (locate(axis, v) for axis, v in zip(self.axes, (x, y, z)))
        wx, sx = cubic_weights(tx)
        wy, sy = cubic_weights(ty)
        wz, sz = cubic_weights(tz)
        block = self.flat[(base + i * self.strides[0] + j * self.strides[1] + k)[:, None] + self.offsets]

        # Weights of the 64 nodes for the value and the slopes along x, y and z
        count = len(x)
        plane = np.empty((count, 4, 16))
        plane[:, :3] = plane_weights(wx, sx, hx, wy, sy, hy)
        plane[:, 3] = plane[:, 0]
        third = np.empty((count, 4, 4))
        third[:, :3] = wz[:, None]
        third[:, 3] = sz / hz
        weights = (plane[:, :, :, None] * third[:, :, None, :]).reshape(count, 4, 64)
        result = np.matmul(weights, block)
        return result[:, 0].T, result[:, 1:].transpose(2, 1, 0)


def hermite(axis, values, slopes, v, rows=None):
    """Cubic Hermite interpolation on a uniform axis from node values and node slopes.

    values and slopes are (n,) for one line, or (G, n) for a set of lines with `rows` giving the
    line of each sample.
    """
    v = np.asarray(v, dtype=float)
    k, t, h = locate(axis, v)
    if rows is None:
        left, right, slope_left, slope_right = values[k], values[k + 1], slopes[k], slopes[k + 1]
    else:
        left, right = values[rows, k], values[rows, k + 1]
        slope_left, slope_right = slopes[rows, k], slopes[rows, k + 1]
    t2 = t * t
    t3 = t2 * t
    value = ((2 * t3 - 3 * t2 + 1) * left + (t3 - 2 * t2 + t) * h * slope_left
             + (3 * t2 - 2 * t3) * right + (t3 - t2) * h * slope_right)
    slope = ((6 * t2 - 6 * t) / h * left + (3 * t2 - 4 * t + 1) * slope_left
             + (6 * t - 6 * t2) / h * right + (3 * t2 - 2 * t) * slope_right)
    return value, slope


class HermiteLine:
    """Cubic Hermite interpolation of a charge on a uniform axis with exact slopes.

    The charge at the nodes is the integral of the sampled capacitance, taken with a
    cubic spline and set to zero at 0 V. The slopes are the sampled capacitance itself.
    """

    def __init__(self, axis, capacitance):
        self.axis = np.asarray(axis, dtype=float)
        self.slope = np.asarray(capacitance, dtype=float)
        if self.axis.shape != self.slope.shape or len(self.axis) < 4:
            raise ChargeError(f"line of {self.axis.shape} voltages and {self.slope.shape} capacitances")
        primitive = CubicSpline(self.axis, self.slope).antiderivative()
        self.values = primitive(self.axis) - primitive(0.0)

    def evaluate(self, v):
        return hermite(self.axis, self.values, self.slope, v)


class CurrentLine:
    """Cubic Hermite interpolation of a junction current on a uniform axis.

    The slopes at the nodes are those of a cubic spline through the sampled currents, so
    the current and its conductance are continuous.
    """

    def __init__(self, axis, current):
        self.axis = np.asarray(axis, dtype=float)
        self.values = np.asarray(current, dtype=float)
        if self.axis.shape != self.values.shape or len(self.axis) < 4:
            raise ChargeError(f"line of {self.axis.shape} voltages and {self.values.shape} currents")
        self.slope = CubicSpline(self.axis, self.values).derivative()(self.axis)

    def evaluate(self, v):
        return hermite(self.axis, self.values, self.slope, v)


class LineSet:
    """Lines of one kind that share an axis, evaluated in one pass with a line for each sample."""

    def __init__(self, lines):
        self.axis = lines[0].axis
        for line in lines[1:]:
            if line.axis.shape != self.axis.shape or not np.array_equal(line.axis, self.axis):
                raise ChargeError("lines evaluated together must share one axis")
        self.values = np.stack([line.values for line in lines])
        self.slope = np.stack([line.slope for line in lines])

    def evaluate(self, v, rows):
        return hermite(self.axis, self.values, self.slope, v, rows)


class BicubicTable:
    """C1 tensor-product cubic interpolation of several values on a uniform 2-D grid, the same
    interpolant as CubicTable in two axes."""

    def __init__(self, axes, values):
        self.axes, values = gridded(axes, values)
        padded = pad(pad(values, 1), 2)
        self.count = values.shape[0]
        self.stride = padded.shape[2]
        self.flat = np.ascontiguousarray(padded.reshape(self.count, -1))
        a, b = np.meshgrid(np.arange(4), np.arange(4), indexing="ij")
        self.offsets = (a * self.stride + b).ravel()

    @classmethod
    def joined(cls, tables):
        """Tables of the same axes as one, whose value sets follow each other in table order."""
        first = same_grid(tables)
        joined = cls.__new__(cls)
        joined.axes, joined.stride, joined.offsets = first.axes, first.stride, first.offsets
        joined.flat = np.concatenate([table.flat for table in tables])
        joined.count = len(joined.flat)
        return joined

    def evaluate(self, x, y, which):
        """Value (N,) and gradient (2, N) of value set which[k] at each point (x[k], y[k])."""
        x, y = (np.atleast_1d(np.asarray(v, dtype=float)) for v in (x, y))
        (i, tx, hx), (j, ty, hy) = (locate(axis, v) for axis, v in zip(self.axes, (x, y)))
        wx, sx = cubic_weights(tx)
        wy, sy = cubic_weights(ty)
        block = self.flat[np.asarray(which)[:, None], (i * self.stride + j)[:, None] + self.offsets]
        result = np.matmul(plane_weights(wx, sx, hx, wy, sy, hy), block[:, :, None])[:, :, 0]
        return result[:, 0], result[:, 1:].T


class GidlTable:
    """GIDL and GISL currents (nfet sense) as C1 functions of the gate and body voltages
    against the drain, or against the source."""

    def __init__(self, gate, body, igidl, igisl):
        values = np.stack([igidl, igisl])
        self.empty = not np.any(values)
        self.table = BicubicTable((gate, body), values)

    def evaluate(self, gate, body, which):
        """GIDL (which 0) or GISL (which 1) at each point: values (N,) and slopes (2, N) along gate and body."""
        gate = np.atleast_1d(np.asarray(gate, dtype=float))
        return self.table.evaluate(gate, body, np.broadcast_to(which, gate.shape))


# DECKS
def number(value):
    return format(float(value), ".12g")


def instance(device):
    """The BSIM4 instance inside the kit's subcircuit, as ngspice names it."""
    return f"m.xm1.m{device}"


def render(kind, device, geometry, models, temperature, sweeps, template=TEMPLATE):
    """Fill the deck template; a template with a missing or unknown field fails."""
    path = Path(template)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChargeError(f"{path}: cannot read the deck template: {error}")
    fields = {"kind": kind, "device": device, "format": FORMAT, "models": "\n".join(models),
              "temperature": number(temperature), "sweeps": "\n".join(sweeps), "spread": number(SPREAD),
              "w": number(geometry.w), "l": number(geometry.l), "ad": number(geometry.ad),
              "as": number(geometry.as_), "pd": number(geometry.pd), "ps": number(geometry.ps)}
    lines = text.splitlines()
    used = set()
    for row, line in enumerate(lines, 1):
        for match in Template.pattern.finditer(line):
            name = match.group("named") or match.group("braced")
            if match.group("invalid") is not None or (name and name not in fields):
                raise ChargeError(f"{path}, line {row}: garbled deck template: {line.strip()!r}")
            used.add(name)
    missing = sorted(set(fields) - used)
    if missing:
        raise ChargeError(f"{path}: garbled deck template: no field {', '.join(missing)}")
    return Template(text).substitute(fields)


def dc_sweep(source, axis, polarity):
    """A .dc range over a uniform nfet-sense axis, with a stop a little past the last point."""
    start, stop = polarity * axis[0], polarity * axis[-1]
    step = (stop - start) / (len(axis) - 1)
    return f"{source} {number(start)} {number(stop + step * 1e-3)} {number(step)}"


def plane_sweeps(device, axes, polarity):
    """Control lines of the 3-D sweep: Vds and Vgx by .dc, one plane per Vbx."""
    vgx, vbx, vds = axes
    name = instance(device)
    vectors = "v(d) v(g) v(s) v(b) " + " ".join(f"@{name}[{q}]" for q in PLANE)
    lines = [f"save {vectors}"]
    for k, value in enumerate(vbx):
        lines += [f"alter vb dc = {number(polarity * value)}",
                  f"dc {dc_sweep('vsweep', spread(vds)[0], polarity)} {dc_sweep('vg', vgx, polarity)}",
                  f"wrdata plane_{k:03d}.txt {vectors}",
                  "destroy all"]
    return lines


def gate_sweeps(device, axis, polarity):
    name = instance(device)
    vectors = "v(d) v(g) v(s) v(b) " + " ".join(f"@{name}[{c}]" for c in ("cgso", "cgdo", "cgbo"))
    return [f"save {vectors}", "alter vb dc = 0", "alter vsweep dc = 0", "alter vg dc = 0",
            f"dc {dc_sweep('vg', axis, polarity)}", f"wrdata gate.txt {vectors}", "destroy all"]


def gidl_axes(vdd):
    """Gate and body axes of the GIDL sweep with drain and source at 0 V, nfet sense.

    GIDL depends on Vdg and Vdb alone, so with the drain at 0 V the gate runs down to
    -(Vdgmax) and the body down to -(Vdbmax) of the box in either orientation.
    """
    bounds = box.limits(vdd)
    top = bounds["vds"][1]
    return uniform(bounds["vgs"][0] - top, bounds["vgs"][1], GIDL_GATE_STEP), \
        uniform(bounds["vbs"][0] - top, bounds["vbs"][1], GIDL_BODY_STEP)


def junction_sweeps(device, axis, polarity):
    """Junction capacitances and currents along the body voltage.

    BSIM4 adds gmin times the junction voltage to ibd and ibs, which at ngspice's default
    would outweigh the reverse leakage of a small junction, so these sweeps run at 1e-15 S.
    """
    name = instance(device)
    vectors = "v(d) v(g) v(s) v(b) " + " ".join(f"@{name}[{c}]" for c in ("capbd", "capbs", "ibd", "ibs"))
    lines = [f"save {vectors}", f"option gmin={number(JUNCTION_GMIN)}", "alter vb dc = 0", "alter vsweep dc = 0",
             "alter vg dc = 0", f"dc {dc_sweep('vb', axis, polarity)}", f"wrdata junction.txt {vectors}",
             "destroy all"]
    return lines


def gidl_sweeps(device, axes, polarity):
    """GIDL and GISL currents over gate and body with drain and source both at 0 V."""
    name = instance(device)
    gate, body = axes
    vectors = "v(d) v(g) v(s) v(b) " + " ".join(f"@{name}[{c}]" for c in ("igidl", "igisl"))
    return [f"save {vectors}", f"option gmin={number(JUNCTION_GMIN)}", "alter vsweep dc = 0",
            f"dc {dc_sweep('vg', gate, polarity)} {dc_sweep('vb', body, polarity)}", f"wrdata gidl.txt {vectors}",
            "destroy all"]


PLANE = ("qd", "qg", "qs", "qb", "vgs", "vds", "vbs")


# OUTPUT
def read_columns(path, count):
    """Data columns of a wrdata file, the scale column left out."""
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"{path}: ngspice wrote no output file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ChargeError(f"{path}: cannot read ngspice output: {error}")
    if data.shape[1] != count + 1:
        raise ChargeError(f"{path}: {data.shape[1]} columns, expected {count + 1}")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ChargeError(f"{path}: row {row + 2} is not a number: {data[row].tolist()}")
    return data[:, 1:].T


def read_gidl(path, gate, body, polarity):
    """GIDL and GISL currents (nfet sense) as two (gate, body) grids from a 2-D .dc sweep."""
    data = read_columns(path, 6)
    volts = polarity * data[:4]
    expected = np.zeros((4, len(gate) * len(body)))
    expected[1] = np.tile(gate, len(body))
    expected[3] = np.repeat(body, len(gate))
    expect_grid(path, volts, expected)
    return tuple(row.reshape(len(body), len(gate)).T for row in data[4:6])


def expect_grid(path, measured, expected):
    """Fail on a missing, extra or misplaced point of a sweep, naming the first one."""
    if measured.shape != expected.shape:
        raise ChargeError(f"{path}: {measured.shape[-1]} points, expected {expected.shape[-1]}; "
                          "ngspice stopped the sweep early")
    bad = np.argwhere(np.abs(measured - expected) > 1e-6)
    if len(bad):
        index = tuple(bad[0])
        raise ChargeError(f"{path}: point {index[1]} is at {measured[index]:.6g} V, expected {expected[index]:.6g} V")


def read_planes(folder, axes, polarity):
    """Asked values on the 3-D grid, in the nfet sense, as (7, Vgx, Vbx, Vds).

    The rows are the charges qd, qg, qs and qb, then the internal vgs, vds and vbs.
    BSIM4 reports all of them in the nfet sense, for a pfet too.
    """
    vgx, vbx, vds = axes
    values = np.empty((len(PLANE), len(vgx), len(vbx), len(vds)))
    grid_x, grid_z = np.meshgrid(vgx, vds, indexing="ij")
    for k, value in enumerate(vbx):
        path = Path(folder) / f"plane_{k:03d}.txt"
        data = read_columns(path, 4 + len(PLANE))
        volts = polarity * data[:4]
        expected = np.stack([grid_z / 2, grid_x, -grid_z / 2, np.full_like(grid_x, value)]).reshape(4, -1)
        expect_grid(path, volts, expected)
        values[:, :, k, :] = data[4:].reshape(len(PLANE), len(vgx), len(vds))
    return values


def read_line(path, axis, polarity, terminal, count):
    data = read_columns(path, 4 + count)
    volts = polarity * data[:4]
    expected = np.zeros((4, len(axis)))
    expected[terminal] = axis
    expect_grid(path, volts, expected)
    return data[4:]


# TABLES
def overlaps(raw):
    """Overlap charges of the source, drain and body sides as functions of Vgs, Vgd and Vgb."""
    return tuple(HermiteLine(raw["gate"], raw[name]) for name in ("cgso", "cgdo", "cgbo"))


def channel_values(charges, internal, grid, lines):
    """Table values (5, ...) from the asked values of a sweep: d, g, s charges, then drops.

    BSIM4 reports the intrinsic charges of the terminal that acts as drain under "qd",
    so the drain and source values are exchanged where Vds is negative. The overlap
    charges are added at the internal voltages behind the series resistances, as BSIM4
    does. The last two rows are the drops across the drain and source resistances
    (terminal less internal node, nfet sense), which put the junctions on the internal
    nodes too.
    """
    vgx, vbx, vds = grid
    vgs, vds_inside, vbs = internal
    reverse = vds < 0
    drain = np.where(reverse, charges[2], charges[0])
    source = np.where(reverse, charges[0], charges[2])
    overlap_source = lines[0].evaluate(vgs)[0]
    overlap_drain = lines[1].evaluate(vgs - vds_inside)[0]
    overlap_body = lines[2].evaluate(vgs - vbs)[0]
    source_drop = vgs - vgx - vds / 2
    drain_drop = vds / 2 - vgx + vgs - vds_inside
    return np.stack([drain - overlap_drain, charges[1] + overlap_source + overlap_drain + overlap_body,
                     source - overlap_source, drain_drop, source_drop])


def conserved(charges, axes):
    scale = np.max(np.abs(charges))
    residue = np.abs(charges.sum(axis=0))
    if residue.max() > 1e-6 * scale:
        index = np.unravel_index(np.argmax(residue), residue.shape)
        volts = ", ".join(f"{name}={axis[i]:.4g}" for name, axis, i in zip(("Vgx", "Vbx", "Vds"), axes, index))
        raise ChargeError(f"asked charges do not sum to zero at {volts}")


class ChannelTable:
    """Charges of d, g, s and the two drops over Vgx, Vbx and Vds, cubic in Vgx, Vbx and the mapped Vds."""

    def __init__(self, axes, values):
        vgx, vbx, vds = axes
        self.axes = tuple(axes)
        self.cubic = CubicTable((vgx, vbx, spread(vds)[0]), values)

    @classmethod
    def joined(cls, tables):
        """Tables of the same axes as one, whose evaluate takes each point's table by a base row."""
        joined = cls.__new__(cls)
        joined.axes = tables[0].axes
        joined.cubic = CubicTable.joined([table.cubic for table in tables])
        return joined

    def evaluate(self, vgx, vbx, vds, base=0):
        """Values (5, N) and gradient (5, 3, N) with respect to Vgx, Vbx and Vds; `base` as CubicTable's."""
        mapped, slope = spread(vds)
        value, gradient = self.cubic.evaluate(vgx, vbx, mapped, base)
        gradient[:, 2] *= slope
        return value, gradient


def intrinsic_table(raw):
    """Intrinsic and overlap charges of d, g and s and the drops on the midpoint grid, in the nfet sense."""
    axes = (raw["vgx"], raw["vbx"], raw["vds"])
    conserved(raw["charges"], axes)
    grid = np.meshgrid(*axes, indexing="ij")
    return ChannelTable(axes, channel_values(raw["charges"], raw["internal"], grid, overlaps(raw)))


class ChargeModel:
    """Terminal charges of one device geometry: the midpoint table plus two junctions.

    The table holds the intrinsic and overlap charges of d, g and s in the nfet sense
    over Vgx, Vbx and Vds. The body takes the negative of their sum, so charge is
    conserved. The drain junction charge is a function of the body to internal drain
    voltage alone and belongs to the drain, and likewise for the source, so exchanging
    drain and source never moves junction charge between terminals.
    """

    def __init__(self, device, geometry, vdd, table, drain, source, drain_current=None, source_current=None,
                 gidl=None):
        self.device = device
        self.polarity = DEVICES[device]["polarity"]
        self.geometry = geometry
        self.vdd = vdd
        self.table = table
        self.drain = drain
        self.source = source
        self.drain_current = drain_current
        self.source_current = source_current
        self.gidl = gidl

    def junction_currents(self, vd, vg, vs, vb):
        """Junction diode and GIDL currents i (4, N) into d, g, s, b in amperes and di (4, 4, N) = di_i/dv_j.

        They are taken at the terminal voltages. The series-resistance drop that the charges
        see is left out here, because these currents are picoamperes except while an output
        overshoots a rail. GIDL flows from the drain to the body and depends on Vdg and Vdb
        alone, GISL likewise on the source side.
        """
        vd, vg, vs, vb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(v, dtype=float)) for v in (vd, vg, vs, vb)))
        return self.batch().junction_currents(np.zeros(len(vd), dtype=int), vd, vg, vs, vb)

    def inside(self, vd, vg, vs, vb):
        return box.inside(vd, vg, vs, vb, self.polarity, self.vdd)

    def evaluate(self, vd, vg, vs, vb):
        """Charges q (4, N) on d, g, s, b in coulombs and dq (4, 4, N) = dq_i/dv_j."""
        vd, vg, vs, vb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(v, dtype=float)) for v in (vd, vg, vs, vb)))
        return self.batch().evaluate(np.zeros(len(vd), dtype=int), vd, vg, vs, vb)

    def batch(self):
        if getattr(self, "_batch", None) is None:
            self._batch = ChargeBatch([self])
        return self._batch

    @classmethod
    def batch_of(cls, models):
        return ChargeBatch(models)


class ChargeBatch:
    """Charge models of several geometries evaluated together, each sample k with models[index[k]].

    Each distinct channel table is evaluated once for every sample that uses it, the junction
    lines of all the geometries as one set, and each distinct GIDL table once, for the drain
    side and the source side together.
    """

    def __init__(self, models):
        self.models = list(models)
        if not self.models:
            raise ChargeError("a charge batch needs at least one model")
        self.polarity = np.array([model.polarity for model in self.models], dtype=float)
        self.vdd = np.array([model.vdd for model in self.models], dtype=float)
        self.tables, self.table_of = self.distinct([model.table for model in self.models], id)
        self.channel_table = ChannelTable.joined(self.tables)
        # Drain lines first and source lines after them, so both sides take one pass
        self.charge_lines = LineSet([model.drain for model in self.models] + [model.source for model in self.models])
        self.junctions = all(model.drain_current is not None and model.source_current is not None
                             and model.gidl is not None for model in self.models)
        if self.junctions:
            self.current_lines = LineSet([model.drain_current for model in self.models]
                                         + [model.source_current for model in self.models])
            self.gidl, self.gidl_of = self.distinct([model.gidl for model in self.models],
                                                    lambda gidl: gidl.table.flat.tobytes())
            self.gidl_table = BicubicTable.joined([gidl.table for gidl in self.gidl])
            self.gidl_empty = np.array([gidl.empty for gidl in self.gidl])

    @staticmethod
    def distinct(items, key):
        found, order = {}, []
        for item in items:
            order.append(found.setdefault(key(item), (len(found), item))[0])
        return [item for _, item in sorted(found.values(), key=lambda entry: entry[0])], np.array(order, dtype=int)

    def check_box(self, index, vd, vg, vs, vb):
        ok = box.inside(vd, vg, vs, vb, self.polarity[index], self.vdd[index])
        if not ok.all():
            k = int(np.argmin(ok))
            model = self.models[index[k]]
            raise ChargeError(f"{model.device} {describe(model.geometry)}: point {k} (vd={vd[k]:.4g}, vg={vg[k]:.4g}, "
                              f"vs={vs[k]:.4g}, vb={vb[k]:.4g}) is outside the voltage box")

    def channel(self, index, vd, vg, vs, vb):
        """Intrinsic and overlap charges q (4, N) and dq (4, 4, N), and the drops to the internal drain
        and source (2, N) in the nfet sense with their terminal slopes (2, 4, N).

        Only the channel table of each sample's model is used, so this part is the same for every
        geometry of one (device, W, L).
        """
        index = np.asarray(index, dtype=int)
        vd, vg, vs, vb = (np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))
        self.check_box(index, vd, vg, vs, vb)
        p = self.polarity[index]
        ud, ug, us, ub = p * vd, p * vg, p * vs, p * vb
        middle = (ud + us) / 2
        count = len(vd)

        # Every channel table in one pass
        values, gradient = self.channel_table.evaluate(ug - middle, ub - middle, ud - us,
                                                       self.channel_table.cubic.bases[self.table_of[index]])

        # From Vgx, Vbx and Vds to the terminals
        along_x, along_y, along_z = gradient[:, 0], gradient[:, 1], gradient[:, 2]
        terminal = np.stack([-0.5 * along_x - 0.5 * along_y + along_z, along_x,
                             -0.5 * along_x - 0.5 * along_y - along_z, along_y], axis=1)
        q = np.empty((4, count))
        dq = np.empty((4, 4, count))
        q[:3] = values[:3]
        q[3] = -values[:3].sum(axis=0)
        dq[:3] = terminal[:3]
        dq[3] = -terminal[:3].sum(axis=0)
        return p * q, dq, values[3:], terminal[3:]

    def junction_charges(self, index, vd, vs, vb, drops, slopes):
        """Junction charges q (4, N) and dq (4, 4, N) at the internal drain and source, from the drops
        and their slopes that `channel` gave for the same terminals."""
        index = np.asarray(index, dtype=int)
        p = self.polarity[index]
        ud, us, ub = p * np.asarray(vd, dtype=float), p * np.asarray(vs, dtype=float), p * np.asarray(vb, dtype=float)
        count = len(ud)
        both, capacitances = self.charge_lines.evaluate(np.concatenate([ub - ud + drops[0], ub - us + drops[1]]),
                                                        np.concatenate([index, index + len(self.models)]))
        q = np.zeros((4, count))
        dq = np.zeros((4, 4, count))
        for half, side in ((0, 0), (1, 2)):
            charge, capacitance = both[half * count:(half + 1) * count], capacitances[half * count:(half + 1) * count]
            direction = slopes[half].copy()
            direction[side] -= 1
            direction[3] += 1
            q[side] -= charge
            q[3] += charge
            dq[side] -= capacitance * direction
            dq[3] += capacitance * direction
        return p * q, dq

    def evaluate(self, index, vd, vg, vs, vb):
        """Charges q (4, N) on d, g, s, b and dq (4, 4, N) = dq_i/dv_j, as ChargeModel.evaluate."""
        q, dq, drops, slopes = self.channel(index, vd, vg, vs, vb)
        junction_q, junction_dq = self.junction_charges(index, vd, vs, vb, drops, slopes)
        return q + junction_q, dq + junction_dq

    def junction_currents(self, index, vd, vg, vs, vb):
        """Junction diode and GIDL currents (4, N) and their Jacobian (4, 4, N), as ChargeModel.junction_currents."""
        if not self.junctions:
            model = next(model for model in self.models if model.drain_current is None
                         or model.source_current is None or model.gidl is None)
            raise ChargeError(f"{model.device} {describe(model.geometry)}: the model has no junction currents")
        index = np.asarray(index, dtype=int)
        vd, vg, vs, vb = (np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))
        p = self.polarity[index]
        count = len(vd)
        both, slopes = self.current_lines.evaluate(np.concatenate([p * (vb - vd), p * (vb - vs)]),
                                                   np.concatenate([index, index + len(self.models)]))
        drain, source = both[:count], both[count:]
        drain_slope, source_slope = slopes[:count], slopes[count:]
        current = np.stack([-drain, np.zeros(count), -source, drain + source])
        slope = np.zeros((4, 4, count))
        slope[0, 0], slope[0, 3] = drain_slope, -drain_slope
        slope[2, 2], slope[2, 3] = source_slope, -source_slope
        slope[3, 0], slope[3, 2], slope[3, 3] = -drain_slope, -source_slope, drain_slope + source_slope

        # GIDL on the drain side and GISL on the source side, both sides in one pass a table
        ud, ug, us, ub = p * vd, p * vg, p * vs, p * vb
        tables = self.gidl_of[index]
        value = np.zeros(2 * count)
        along = np.zeros((2, 2 * count))
        chosen = np.tile(~self.gidl_empty[tables], 2)
        if chosen.any():
            gate = np.concatenate([ug - ud, ug - us])[chosen]
            body = np.concatenate([ub - ud, ub - us])[chosen]
            which = np.concatenate([2 * tables, 2 * tables + 1])[chosen]
            value[chosen], along[:, chosen] = self.gidl_table.evaluate(gate, body, which)
        for half, side in ((0, 0), (1, 2)):
            part = slice(half * count, (half + 1) * count)
            along_gate, along_body = along[0, part], along[1, part]
            current[side] += value[part]
            current[3] -= value[part]
            for row, sign in ((side, 1.0), (3, -1.0)):
                slope[row, 1] += sign * along_gate
                slope[row, 3] += sign * along_body
                slope[row, side] -= sign * (along_gate + along_body)
        return p * current, slope


def describe(geometry):
    return (f"w={geometry.w:g} l={geometry.l:g} ad={geometry.ad:g} as={geometry.as_:g} "
            f"pd={geometry.pd:g} ps={geometry.ps:g}")


# RUNS
@dataclass
class Job:
    kind: str           # "channel", "junction" or "centres"
    device: str
    polarity: int
    text: str
    digest: str
    folder: Path
    axes: tuple         # the grid the deck sweeps, nfet sense

    @property
    def name(self):
        return f"{self.kind}-{self.digest[:16]}-{os.getpid()}"


def run(job):
    """Run one deck in its own folder and read its sweeps; nothing is cached here."""
    folder = Path(job.folder) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    ngspice.run(job.text, folder, name=f"{job.kind}.sp")
    if job.kind in ("channel", "centres"):
        vgx, vbx, vds = job.axes[:3]
        values = read_planes(folder, (vgx, vbx, vds), job.polarity)
        raw = {"vgx": vgx, "vbx": vbx, "vds": vds, "charges": values[:4], "internal": values[4:]}
        if job.kind == "channel":
            gate = job.axes[3]
            cgso, cgdo, cgbo = read_line(folder / "gate.txt", gate, job.polarity, 1, 3)
            raw.update(gate=gate, cgso=cgso, cgdo=cgdo, cgbo=cgbo)
    else:
        line = job.axes[0]
        capbd, capbs, ibd, ibs = read_line(folder / "junction.txt", line, job.polarity, 3, 4)
        gate, body = job.axes[1:3]
        igidl, igisl = read_gidl(folder / "gidl.txt", gate, body, job.polarity)
        raw = {"junction": line, "capbd": capbd, "capbs": capbs, "ibd": ibd, "ibs": ibs,
               "gidl_gate": gate, "gidl_body": body, "igidl": igidl, "igisl": igisl}

    # The sweeps are bulky and now held in memory; the deck and its log stay
    for output in folder.glob("*.txt"):
        output.unlink()
    return raw


def build(job, cache_root=None):
    """Run a job and cache its arrays; a failed run raises before anything is stored."""
    if cache_root is not None:
        os.environ["BASEFETNET_CACHE"] = str(cache_root)
    raw = run(job)
    cache.store("charge", job.digest, raw)
    return raw


FIELDS = {"channel": ("vgx", "vbx", "vds", "charges", "internal", "gate", "cgso", "cgdo", "cgbo"),
          "junction": ("junction", "capbd", "capbs", "ibd", "ibs", "gidl_gate", "gidl_body", "igidl", "igisl")}


def load(job):
    """Cached arrays of a job, or None; a garbled entry fails and names its file."""
    path = cache.path("charge", job.digest)
    try:
        raw = cache.load("charge", job.digest)
    except Exception as error:
        raise ChargeError(f"{path}: garbled cache entry ({error}); delete it to rebuild")
    if raw is None:
        return None
    missing = [name for name in FIELDS[job.kind] if name not in raw]
    if missing:
        raise ChargeError(f"{path}: garbled cache entry, no {', '.join(missing)}; delete it to rebuild")
    if job.kind == "channel":
        expected = {"vgx": job.axes[0], "vbx": job.axes[1], "vds": job.axes[2], "gate": job.axes[3]}
        shape = tuple(len(axis) for axis in job.axes[:3])
        lines = ("cgso", "cgdo", "cgbo")
        good = raw["charges"].shape == (4,) + shape and raw["internal"].shape == (3,) + shape
    else:
        expected = {"junction": job.axes[0], "gidl_gate": job.axes[1], "gidl_body": job.axes[2]}
        lines = ("capbd", "capbs", "ibd", "ibs")
        good = all(raw[name].shape == (len(job.axes[1]), len(job.axes[2])) for name in ("igidl", "igisl"))
    for name, axis in expected.items():
        good &= raw[name].shape == axis.shape and np.allclose(raw[name], axis, atol=1e-9)
    for name in lines:
        good &= raw[name].shape == job.axes[0 if job.kind == "junction" else -1].shape
    good = good and all(np.all(np.isfinite(raw[name])) for name in FIELDS[job.kind])
    if not good:
        raise ChargeError(f"{path}: garbled cache entry, arrays do not match the deck's grid; delete it to rebuild")
    return raw


class ChargeLibrary:
    """Charge models of device geometries at one corner, built from cached ngspice decks.

    Every (W, L) gets one deck for its midpoint table and overlap charges. Every full
    geometry gets one small deck for its junctions. Geometry is in the kit's scale
    (um and um^2, as in the netlists). `widths` maps a device to the widths at which it has
    a current model (characterisation gives the widths of the geometries whose cell-geometry
    networks it has read), and a device listed there is refused at any other width.
    """

    def __init__(self, kit=None, corner="tt", folder=None, steps=None, widths=None):
        self.kit = kit if isinstance(kit, Kit) else Kit(kit or "sky130A")
        self.corner = corner
        header = self.kit.header(corner)
        self.vdd = header.nom_voltage
        self.temperature = header.nom_temperature
        self.models = self.kit.fet_model_lines(corner)
        self.folder = Path(folder) if folder else Path("build") / "charge"
        self.axes = table_axes(self.vdd, steps or STEPS)
        self.gate = gate_axis(self.vdd)
        self.junction = junction_axis(self.vdd)
        self.gidl = gidl_axes(self.vdd)
        self.widths = {device_from_short(device): np.asarray(values, dtype=float)
                       for device, values in (widths or {}).items()}
        self._tables = {}
        self._models = {}

    def normalise(self, device, w, l, ad, as_, pd, ps):
        device = device_from_short(device)
        try:
            geometry = Geometry(*(float(value) for value in (w, l, ad, as_, pd, ps)))
        except (TypeError, ValueError):
            raise ChargeError(f"{device}: geometry {(w, l, ad, as_, pd, ps)} is not numeric")
        if not (geometry.w > 0 and geometry.l > 0) or min(geometry[2:]) < 0 or not all(map(math.isfinite, geometry)):
            raise ChargeError(f"{device}: bad geometry {describe(geometry)}; w and l must be positive, "
                              "ad, as, pd and ps not negative")
        return device, geometry

    def refuse_untrained(self, device, geometry):
        """Fail on a width at which the device has no current model."""
        trained = self.widths.get(device)
        if trained is not None and not network.matches(trained, geometry.w):
            values = ", ".join(f"{w:g}" for w in trained)
            listed = f"current models at widths {values} um" if values else "no current model at any width"
            raise ChargeError(f"{device}: no charge model at w={geometry.w:g} um, a width that has no current "
                              f"model ({listed})")

    def jobs(self, device, geometry):
        """The channel deck of (W, L) and the junction deck of the full geometry."""
        polarity = DEVICES[device]["polarity"]
        bare = Geometry(geometry.w, geometry.l, 0.0, 0.0, 0.0, 0.0)
        sweeps = plane_sweeps(device, self.axes, polarity) + gate_sweeps(device, self.gate, polarity)
        channel = render("channel", device, bare, self.models, self.temperature, sweeps)
        junction = render("junction", device, geometry, self.models, self.temperature,
                          junction_sweeps(device, self.junction, polarity)
                          + gidl_sweeps(device, self.gidl, polarity))
        return (Job("channel", device, polarity, channel, cache.key(channel), self.folder, self.axes + (self.gate,)),
                Job("junction", device, polarity, junction, cache.key(junction), self.folder,
                    (self.junction,) + self.gidl))

    def fetch(self, job):
        raw = load(job)
        if raw is None:
            raw = build(job)
        return raw

    def get(self, device, w, l, ad, as_, pd, ps):
        """The charge model of one geometry, from the cache or built now."""
        device, geometry = self.normalise(device, w, l, ad, as_, pd, ps)
        self.refuse_untrained(device, geometry)
        key = (device, geometry)
        if key not in self._models:
            channel, junction = self.jobs(device, geometry)
            if channel.digest not in self._tables:
                self._tables[channel.digest] = intrinsic_table(self.fetch(channel))
            raw = self.fetch(junction)
            self._models[key] = ChargeModel(device, geometry, self.vdd, self._tables[channel.digest],
                                            HermiteLine(raw["junction"], raw["capbd"]),
                                            HermiteLine(raw["junction"], raw["capbs"]),
                                            CurrentLine(raw["junction"], raw["ibd"]),
                                            CurrentLine(raw["junction"], raw["ibs"]),
                                            GidlTable(raw["gidl_gate"], raw["gidl_body"], raw["igidl"], raw["igisl"]))
        return self._models[key]

    def missing(self, geometries):
        """The geometries, as (device, w, l, ad, as_, pd, ps), that have no cached table yet."""
        lacking = []
        for entry in geometries:
            device, geometry = self.normalise(*entry)
            if any(not cache.path("charge", job.digest).is_file() for job in self.jobs(device, geometry)):
                lacking.append((device,) + tuple(geometry))
        return lacking

    def prepare(self, geometries, workers, tolerance=TOLERANCE):
        """Build every missing table, check every geometry at one point, and return the models.

        The builds and then the check decks run over at most `workers` processes, each deck
        in its own run folder. A capacitance miss on any geometry fails, naming all of them.
        A width the library refuses fails before any table is built.
        """
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise ChargeError(f"workers must be a positive whole number, not {workers!r}")
        entries = [self.normalise(*entry) for entry in geometries]
        for device, geometry in entries:
            self.refuse_untrained(device, geometry)

        # Tables
        pending = {}
        for device, geometry in entries:
            for job in self.jobs(device, geometry):
                if not cache.path("charge", job.digest).is_file():
                    pending[job.digest] = job
        root = cache.root().resolve() if min(workers, len(pending)) > 1 else None
        parallel(build, [(job, root) for job in pending.values()], workers)
        models = [self.get(device, *geometry) for device, geometry in entries]

        # One-point checks
        distinct = list({(model.device, model.geometry): model for model in models}.values())
        decks = [check_deck(self, model) for model in distinct]
        folder = self.folder.resolve()
        outputs = parallel(run_check, [(text, folder) for _, text in decks], workers)
        misses = [result for result in (judge(model, point, output, tolerance)
                                        for model, (point, text), output in zip(distinct, decks, outputs))
                  if not result.passed]
        if misses:
            raise ChargeError("charge check: capacitance miss\n" + "\n".join(result.miss() for result in misses))
        return models


def parallel(function, arguments, workers):
    """Results of function(*a) for every a, over at most `workers` processes; 1 runs them here."""
    count = min(workers, len(arguments))
    if count > 1:
        return joblib.Parallel(n_jobs=count)(joblib.delayed(function)(*a) for a in arguments)
    return [function(*a) for a in arguments]


# ONE-POINT CHECK
INTRINSIC = {("g", "g"): "cgg", ("g", "d"): "cgd", ("g", "s"): "cgs", ("g", "b"): "cgb",
             ("d", "g"): "cdg", ("d", "d"): "cdd", ("d", "s"): "cds", ("d", "b"): "cdb",
             ("s", "g"): "csg", ("s", "d"): "csd", ("s", "s"): "css", ("s", "b"): "csb",
             ("b", "g"): "cbg", ("b", "d"): "cbd", ("b", "s"): "cbs", ("b", "b"): "cbb"}
OVERLAP = (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"))
JUNCTION = (("b", "d", "capbd"), ("b", "s", "capbs"))
NUDGE = 0.002       # volts, for the internal-node derivatives
FLOOR = 0.1         # fraction of the row's diagonal below which an element is judged absolutely


@dataclass
class Check:
    device: str
    geometry: Geometry
    point: tuple            # vd, vg, vs, vb in volts
    table: np.ndarray       # dq_i/dv_j of the charge model, (4, 4)
    reference: np.ndarray   # the same from BSIM4's reported capacitances
    tolerance: float

    @property
    def errors(self):
        """Error of each element relative to itself, or to a tenth of its row's diagonal if larger."""
        scale = np.maximum(np.abs(self.reference), FLOOR * np.abs(np.diag(self.reference))[:, None])
        return np.abs(self.table - self.reference) / scale

    @property
    def passed(self):
        return bool(np.all(self.errors <= self.tolerance))

    @property
    def worst(self):
        """Name and error of the element furthest off, as ("Cgd", 0.031)."""
        i, j = np.unravel_index(np.argmax(self.errors), self.errors.shape)
        return f"C{TERMINALS[i]}{TERMINALS[j]}", float(self.errors[i, j])

    def miss(self):
        name, error = self.worst
        return (f"{self.device} {describe(self.geometry)}: {name} off by {100 * error:.2f}% "
                f"against {100 * self.tolerance:g}%")

    def report(self):
        lines = [f"{self.device} {describe(self.geometry)}",
                 f"at vd={self.point[0]:.4g} vg={self.point[1]:.4g} vs={self.point[2]:.4g} vb={self.point[3]:.4g} V",
                 f"{'dq/dv':6} {'table (F)':>12} {'BSIM4 (F)':>12} {'error':>8}"]
        for i, row in enumerate(TERMINALS):
            for j, column in enumerate(TERMINALS):
                lines.append(f"C{row}{column:4} {self.table[i, j]:12.4e} {self.reference[i, j]:12.4e} "
                             f"{100 * self.errors[i, j]:7.2f}%")
        lines.append(f"worst {100 * self.errors.max():.2f}% against {100 * self.tolerance:g}%: "
                     + ("pass" if self.passed else "FAIL"))
        return "\n".join(lines)


def check_sweeps(device, point):
    """An operating point with every reported value, then each terminal nudged both ways."""
    name = instance(device)

    def drive(terminal, value):
        if terminal == "d":
            return f"alter vsweep dc = {number(spread(2 * value)[0])}"
        return f"alter v{terminal} dc = {number(value)}"

    lines = ["set numdgt=12", "alter es gain = 0"] + [drive(t, v) for t, v in zip(TERMINALS, point)]
    lines += ["op", "echo point"] + [f"print v({t})" for t in TERMINALS]
    lines += [f"print @{name}[{c}]" for c in list(INTRINSIC.values()) + [c for _, _, c in OVERLAP + JUNCTION]]
    for j, t in enumerate(TERMINALS):
        for sign in (1, -1):
            lines += [drive(t, point[j] + sign * NUDGE), "op", f"echo nudge {t} {sign}"]
            lines += [f"print @{name}[{v}]" for v in ("vgs", "vds", "vbs")]
        lines.append(drive(t, point[j]))
    return lines


def parse_blocks(output):
    """Printed values of a check run, one dictionary per echo marker."""
    blocks = {}
    current = None
    for line in output.splitlines():
        line = line.strip()
        if line == "point" or line.startswith("nudge "):
            current = blocks.setdefault(line, {})
            continue
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        if match and current is not None:
            try:
                current[match.group(1).split("[")[-1].rstrip("]")] = float(match.group(2))
            except ValueError:
                raise ChargeError(f"check deck: cannot read {line!r}")
    return blocks


def reference(output, point, polarity):
    """dq_i/dv_j at the terminals from BSIM4's reported capacitances, (4, 4) in d, g, s, b order.

    BSIM4 reports the intrinsic terms for the terminal acting as drain, and the overlap
    and junction terms apart. All of them are derivatives with respect to the internal
    nodes behind the series resistances, so they are carried to the terminals with the
    internal nodes' own derivatives.
    """
    blocks = parse_blocks(output)
    base = blocks.get("point", {})
    needed = list(INTRINSIC.values()) + [c for _, _, c in OVERLAP + JUNCTION] + [f"v({t})" for t in TERMINALS]
    absent = [name for name in needed if name not in base]
    if absent:
        raise ChargeError(f"check deck: ngspice reported no {', '.join(absent)}")
    measured = np.array([base[f"v({t})"] for t in TERMINALS])
    if np.abs(measured - np.asarray(point)).max() > 1e-6:
        raise ChargeError(f"check deck: terminals at {measured.tolist()} V, expected {list(point)} V")

    reverse = polarity * (point[0] - point[2]) < 0
    frame = {"d": "s", "s": "d"} if reverse else {}
    inner = np.zeros((4, 4))
    for (row, column), name in INTRINSIC.items():
        inner[TERMINALS.index(frame.get(row, row)), TERMINALS.index(frame.get(column, column))] = base[name]
    for first, second, name in OVERLAP + JUNCTION:
        i, j = TERMINALS.index(first), TERMINALS.index(second)
        inner[[i, j], [i, j]] += base[name]
        inner[[i, j], [j, i]] -= base[name]

    # Internal nodes d, g, s, b against the terminals
    jacobian = np.zeros((4, 4))
    for j, t in enumerate(TERMINALS):
        nodes = []
        for sign in (1, -1):
            block = blocks.get(f"nudge {t} {sign}", {})
            if any(v not in block for v in ("vgs", "vds", "vbs")):
                raise ChargeError(f"check deck: ngspice reported no internal voltages with v{t} nudged")
            gate = point[1] + (sign * NUDGE if t == "g" else 0.0)
            source = gate - polarity * block["vgs"]
            nodes.append(np.array([source + polarity * block["vds"], gate, source, source + polarity * block["vbs"]]))
        jacobian[:, j] = (nodes[0] - nodes[1]) / (2 * NUDGE)
    return inner @ jacobian


def check_deck(library, model, point=None):
    """The check point and the deck that prints BSIM4's capacitances there.

    The default point lies off the grid in every axis, with the channel on in its
    linear region and every junction reverse biased, so that every term is present.
    """
    if point is None:
        point = tuple(model.polarity * fraction * library.vdd for fraction in CHECK_POINT)
    point = tuple(float(v) for v in point)
    if not np.all(model.inside(*point)):
        raise ChargeError(f"check point {point} is outside the voltage box")
    text = render("check", model.device, model.geometry, library.models, library.temperature,
                  check_sweeps(model.device, point))
    return point, text


def run_check(text, folder):
    return ngspice.run(text, Path(folder) / f"check-{cache.key(text)[:16]}-{os.getpid()}", name="check.sp")


def judge(model, point, output, tolerance=TOLERANCE):
    """The model's capacitances at the point against those in a check run's output."""
    table = model.evaluate(*([v] for v in point))[1][:, :, 0]
    return Check(model.device, model.geometry, point, table, reference(output, point, model.polarity), tolerance)


def check(library, model, point=None, tolerance=TOLERANCE):
    """Compare the model's capacitances at one point with those BSIM4 reports there."""
    point, text = check_deck(library, model, point)
    return judge(model, point, run_check(text, library.folder), tolerance)


# BETWEEN GRID POINTS
@dataclass
class Between:
    device: str
    w: float
    l: float
    steps: tuple            # grid steps of Vgx, Vbx and the mapped Vds in volts
    count: int              # cell centres inside the box
    largest: np.ndarray     # largest error of each terminal charge in coulombs, d, g, s, b
    span: np.ndarray        # range of each terminal charge over the box in coulombs
    error: np.ndarray       # all errors of the centres, (4, count), in coulombs
    drop: float = 0.0       # largest error of the drain and source drops in volts

    @property
    def worst(self):
        """Largest error of any terminal charge as a fraction of that charge's range."""
        return float(np.max(self.largest / self.span))

    def passed(self, share=SHARE):
        return self.worst <= share

    def report(self):
        lines = [f"{self.device} w={self.w:g} l={self.l:g}: table steps "
                 + ", ".join(f"{name} {step * 1000:.1f} mV" for name, step in zip(("Vgx", "Vbx", "mapped Vds"), self.steps)),
                 f"{self.count} cell centres inside the box against fresh ngspice values",
                 f"{'charge':7} {'largest (C)':>12} {'range (C)':>11} {'largest':>9} {'99th pct':>9}"]
        for i, name in enumerate(TERMINALS):
            share = np.abs(self.error[i]) / self.span[i]
            lines.append(f"Q{name:6} {self.largest[i]:12.3e} {self.span[i]:11.3e} {100 * share.max():8.3f}% "
                         f"{100 * np.percentile(share, 99):8.3f}%")
        lines.append(f"largest error of the drops across the series resistances {1e6 * self.drop:.2f} uV")
        return "\n".join(lines)


def between(library, device, w, l):
    """Error of the midpoint table at the centres of its grid cells against a fresh sweep there."""
    device, geometry = library.normalise(device, w, l, 0, 0, 0, 0)
    channel, _ = library.jobs(device, geometry)
    raw = library.fetch(channel)
    table = intrinsic_table(raw)

    axes = centres(library.axes)
    text = render("centres", device, geometry, library.models, library.temperature,
                  plane_sweeps(device, axes, channel.polarity))
    fresh = run(Job("centres", device, channel.polarity, text, cache.key(text), library.folder, axes))
    conserved(fresh["charges"], axes)
    x, y, z = np.meshgrid(*axes, indexing="ij")
    truth = channel_values(fresh["charges"], fresh["internal"], (x, y, z), overlaps(raw))
    inside = box.inside(z / 2, x, -z / 2, y, 1, library.vdd)
    values = table.evaluate(x[inside], y[inside], z[inside])[0]
    miss = values - truth[:, inside]
    error = np.concatenate([miss[:3], [-miss[:3].sum(axis=0)]])
    drop = np.abs(miss[3:]).max()

    nodes = np.meshgrid(*library.axes, indexing="ij")
    within = box.inside(nodes[2] / 2, nodes[0], -nodes[2] / 2, nodes[1], 1, library.vdd)
    charges = table.evaluate(*(n[within] for n in nodes))[0][:4]
    charges[3] = -charges[:3].sum(axis=0)
    span = charges.max(axis=1) - charges.min(axis=1)
    steps = tuple(float(axis[1] - axis[0]) for axis in library.axes[:2] + (spread(library.axes[2])[0],))
    return Between(device, geometry.w, geometry.l, steps, int(inside.sum()), np.abs(error).max(axis=1), span, error,
                   float(drop))


# COMMAND
def command(args):
    library = ChargeLibrary(args.kit, args.corner)
    model = library.get(args.device, args.w, args.l, args.ad, args.as_, args.pd, args.ps)
    channel, junction = library.jobs(model.device, model.geometry)
    print(f"{model.device} {describe(model.geometry)} at {args.corner}: "
          f"{' x '.join(str(len(axis)) for axis in library.axes)} channel table {channel.digest[:16]}, "
          f"junctions {junction.digest[:16]}")
    status = 0
    if args.check:
        result = check(library, model)
        print(result.report())
        if not result.passed:
            print(f"charge check: capacitance miss above {100 * result.tolerance:g}%")
            status = 1
    if args.between:
        result = between(library, model.device, model.geometry.w, model.geometry.l)
        print(result.report())
        print(f"largest between-point error {100 * result.worst:.3f}% of a charge's range, share {100 * SHARE:g}%")
        if not result.passed():
            print("charge between: between-point error above the charge share")
            status = 1
    return status


def register(subparsers):
    parser = subparsers.add_parser("charge", help="build or load the charge table of one device geometry")
    parser.add_argument("device", help="kit device name, full or short (nfet_01v8)")
    for name, unit in (("w", "um"), ("l", "um"), ("ad", "um^2"), ("as", "um^2"), ("pd", "um"), ("ps", "um")):
        parser.add_argument(f"--{name}", dest="as_" if name == "as" else name, type=float, required=True,
                            help=f"in {unit}, as in the netlists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--check", action="store_true",
                        help="compare the capacitances at one point with BSIM4's, fail above 2%%")
    parser.add_argument("--between", action="store_true",
                        help="measure the table's error at its cell centres against a fresh sweep")
    parser.set_defaults(func=command)
