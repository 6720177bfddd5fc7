import numpy as np

MARGIN = 0.5   # volts past the rails that coupling and overshoot can reach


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


def inside(vd, vg, vs, vb, polarity, vdd, slack=1e-9):
    bounds = limits(vdd)
    vgs, vds, vbs = oriented(vd, vg, vs, vb, polarity)
    ok = np.ones(np.shape(vgs), dtype=bool)
    for name, value in (("vgs", vgs), ("vds", vds), ("vbs", vbs)):
        low, high = bounds[name]
        ok &= (value >= low - slack) & (value <= high + slack)
    return ok
