import numpy as np

MARGIN = 0.5   # volts past the rails that coupling and overshoot can reach
CELL_MARGIN = 0.1       # V past the rails that the cell box reaches
CELL_GATE_LOW = -0.3    # V, nfet sense, the lowest gate bias of the cell box


def limits(vdd):
    """The voltage box of sweeps, charge tables and the solver, in the nfet sense.

    Vds is taken with the drain as the higher terminal. Vgs and Vbs reach -(Vdd + 0.5 V),
    so that an off pass gate with both sides high stays inside.
    """
    top = vdd + MARGIN
    return {"vgs": (-top, top), "vds": (0.0, top), "vbs": (-top, MARGIN)}


def oriented(vd, vg, vs, vb, polarity):
    """Terminal voltages in the nfet sense with the drain as the higher terminal."""
    vd, vg, vs, vb = (polarity * np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))
    high = np.maximum(vd, vs)
    low = np.minimum(vd, vs)
    return vg - low, high - low, vb - low


def within(bounds, vgs, vds, vbs, slack):
    """Whether nfet-sense bias points lie inside bounds (as limits gives them), edges included."""
    ok = np.ones(np.broadcast(vgs, vds, vbs).shape, dtype=bool)
    for name, value in (("vgs", vgs), ("vds", vds), ("vbs", vbs)):
        low, high = bounds[name]
        value = np.asarray(value, dtype=float)
        ok &= (value >= low - slack) & (value <= high + slack)
    return ok


def inside(vd, vg, vs, vb, polarity, vdd, slack=1e-9):
    return within(limits(vdd), *oriented(vd, vg, vs, vb, polarity), slack)


def cell_limits(vdd):
    """The cell box in the nfet sense with the drain high: every bias a cell's devices reach at a
    timing or leakage point, except the overshoot tails and the off pass-gate corner."""
    return {"vgs": (CELL_GATE_LOW, vdd + CELL_MARGIN), "vds": (0.0, vdd + CELL_MARGIN),
            "vbs": (-(vdd + CELL_MARGIN), CELL_MARGIN)}


def in_cell(vgs, vds, vbs, vdd, slack=1e-9):
    """Whether nfet-sense bias points (drain high) lie in the cell box, its edges included."""
    return within(cell_limits(vdd), vgs, vds, vbs, slack)
