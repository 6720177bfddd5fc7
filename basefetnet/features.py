import numpy as np

NAMES = ("vgx", "vbx", "ve", "lnl", "lnw")
GROUPS = np.array([1, 1, 0, 0, 0])   # +1 positive, -1 negative, 0 free


class FeatureError(Exception):
    pass


def vds_corner(vds_axis):
    """The corner c of the Vds domain transform, the first quartile of the swept Vds range."""
    vds_axis = np.abs(np.asarray(vds_axis, dtype=float))
    if vds_axis.size < 2 or not np.all(np.isfinite(vds_axis)):
        raise FeatureError("the Vds axis needs at least two finite values")
    span = vds_axis.max() - vds_axis.min()
    if span <= 0:
        raise FeatureError("the Vds axis has no range")
    return vds_axis.min() + 0.25 * span


class Scaling:
    """Fixed map of the raw features onto [-1, 1], and the Vds corner c."""

    def __init__(self, offset, scale, corner):
        self.offset = np.asarray(offset, dtype=float)
        self.scale = np.asarray(scale, dtype=float)
        self.corner = float(corner)
        if self.offset.shape != (len(NAMES),) or self.scale.shape != (len(NAMES),):
            raise FeatureError(f"scaling needs {len(NAMES)} offsets and scales")
        if not (np.all(np.isfinite(self.scale)) and np.all(self.scale > 0) and self.corner > 0):
            raise FeatureError("scaling factors and the Vds corner must be positive")

    @classmethod
    def from_ranges(cls, vgs, vds, vbs, lengths, widths):
        """Scaling that takes the swept box (nfet sense, source at 0 V) onto [-1, 1].

        vgs, vds and vbs are (low, high) pairs; lengths and widths are the swept values in um.
        """
        corner = vds_corner(vds)
        vds_high = max(abs(v) for v in vds)
        vgx = (min(vgs) - vds_high / 2, max(vgs))
        vbx = (min(vbs) - vds_high / 2, max(vbs))
        ve = (0.0, np.sqrt(vds_high ** 2 + corner ** 2) - corner)
        lnl = (np.log(np.min(lengths)), np.log(np.max(lengths)))
        lnw = (np.log(np.min(widths)), np.log(np.max(widths)))
        low = np.array([r[0] for r in (vgx, vbx, ve, lnl, lnw)], dtype=float)
        high = np.array([r[1] for r in (vgx, vbx, ve, lnl, lnw)], dtype=float)

        # A single swept length or width still gets a unit scale
        span = np.where(high > low, high - low, 2.0)
        return cls((low + high) / 2, 2.0 / span, corner)

    def arrays(self):
        return {"input_offset": self.offset, "input_scale": self.scale, "vds_corner": np.array(self.corner)}


def nfet_sense(vd, vg, vs, vb, polarity):
    """Terminal voltages with every voltage negated for a pfet."""
    return tuple(polarity * np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))


def raw(vd, vg, vs, vb, w, l, polarity, corner):
    """Unscaled features (N, 5), Vds in the nfet sense and the width, from terminal voltages."""
    vd, vg, vs, vb = nfet_sense(vd, vg, vs, vb, polarity)
    vd, vg, vs, vb, w, l = np.broadcast_arrays(vd, vg, vs, vb, np.asarray(w, dtype=float), np.asarray(l, dtype=float))
    if np.any(w <= 0) or np.any(l <= 0):
        raise FeatureError("widths and lengths must be positive")
    middle = (vd + vs) / 2
    vds = vd - vs
    ve = np.sqrt(vds ** 2 + corner ** 2) - corner
    x = np.stack([vg - middle, vb - middle, ve, np.log(l), np.log(w)], axis=-1)
    return x.reshape(-1, len(NAMES)), vds.reshape(-1), w.reshape(-1)


def features(vd, vg, vs, vb, w, l, polarity, scaling, jacobian=False):
    """Scaled features x (N, 5), nfet-sense Vds (N,), width (N,) and, on request, dx/dv (N, 5, 4).

    The arguments broadcast against each other, w and l are in um, and v is (vd, vg, vs, vb).
    """
    x, vds, width = raw(vd, vg, vs, vb, w, l, polarity, scaling.corner)
    scaled = (x - scaling.offset) * scaling.scale
    if not jacobian:
        return scaled, vds, width

    # Derivatives in the nfet sense, then the polarity of every terminal
    n = len(vds)
    jac = np.zeros((n, len(NAMES), 4))
    jac[:, 0, :] = (-0.5, 1.0, -0.5, 0.0)
    jac[:, 1, :] = (-0.5, 0.0, -0.5, 1.0)
    slope = vds / np.sqrt(vds ** 2 + scaling.corner ** 2)
    jac[:, 2, 0] = slope
    jac[:, 2, 2] = -slope
    jac *= polarity * scaling.scale[None, :, None]
    return scaled, vds, width, jac
