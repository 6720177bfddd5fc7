import numpy as np

THERMAL = 0.025693    # volts at 25 C

# ANALYTIC TRANSISTORS
# Bulk-referenced EKV-style channel current, odd in Vds and smooth everywhere
PARAMETERS = {
    "sky130_fd_pr__nfet_01v8": {"polarity": 1, "vt0": 0.45, "slope": 1.3, "specific": 3.5e-7},
    "sky130_fd_pr__pfet_01v8": {"polarity": -1, "vt0": 0.55, "slope": 1.3, "specific": 1.2e-7},
    "sky130_fd_pr__pfet_01v8_hvt": {"polarity": -1, "vt0": 0.65, "slope": 1.3, "specific": 1.2e-7},
}


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


class EkvCurrent:
    def __init__(self, polarity, vt0, slope, specific):
        self.polarity = polarity
        self.vt0 = vt0
        self.slope = slope
        self.specific = specific     # amperes per square
        self.calls = 0

    def current(self, vd, vg, vs, vb, w, l):
        self.calls += 1
        p = self.polarity
        vd, vg, vs, vb, w, l = (np.asarray(v, dtype=float) for v in (vd, vg, vs, vb, w, l))
        scale = 2.0 * THERMAL
        pinch = (p * (vg - vb) - self.vt0) / self.slope
        forward = (pinch - p * (vs - vb)) / scale
        reverse = (pinch - p * (vd - vb)) / scale
        strength = self.specific * w / l
        f, r = softplus(forward), softplus(reverse)
        ids = p * strength * (f * f - r * r)
        d_forward = 2.0 * strength * f * sigmoid(forward) / scale
        d_reverse = -2.0 * strength * r * sigmoid(reverse) / scale
        jac = np.empty((4,) + ids.shape)
        jac[0] = -d_reverse
        jac[1] = (d_forward + d_reverse) / self.slope
        jac[2] = -d_forward
        jac[3] = -(jac[0] + jac[1] + jac[2])
        return ids, jac

    def spice(self, name):
        """The same current as an ngspice subcircuit with a B-source, geometry in um."""
        p = self.polarity
        sign = "" if p > 0 else "-"

        def across(a, b):
            return f"v({a},{b})" if p > 0 else f"v({b},{a})"

        pinch = f"(({across('g', 'b')}-{self.vt0})/{self.slope})"

        def softplus_text(argument):
            return f"(max({argument},0)+ln(1+exp(-abs({argument}))))"

        forward = softplus_text(f"({pinch}-{across('s', 'b')})/{2 * THERMAL}")
        reverse = softplus_text(f"({pinch}-{across('d', 'b')})/{2 * THERMAL}")
        return (f".subckt {name} d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0\n"
                f"bchannel d s i={{{sign}{self.specific}*w/l}}*({forward}*{forward}-{reverse}*{reverse})\n")


def currents():
    return {name: EkvCurrent(**values) for name, values in PARAMETERS.items()}


# CURRENT LOOKUPS
class ByDevice:
    """The solver's current lookup with one stand-in model a device, whatever the geometry."""

    def __init__(self, models):
        self.models = dict(models)
        self.requests = []

    def get(self, device, w, l):
        self.requests.append((device, w, l))
        return self.models[device]


class ByGeometry:
    """The solver's current lookup with one model a (device, W, L); any other geometry is refused."""

    def __init__(self, models):
        self.models = dict(models)
        self.requests = []

    def get(self, device, w, l):
        self.requests.append((device, w, l))
        for (name, width, length), model in self.models.items():
            if name == device and abs(width - w) <= 1e-6 and abs(length - l) <= 1e-6:
                return model
        raise LookupError("no network at this geometry")


# ANALYTIC CHARGES
class LinearCharge:
    def __init__(self, cgs, cgd, cdb, csb):
        self.values = (cgs, cgd, cdb, csb)
        matrix = np.zeros((4, 4))
        for (a, b), c in zip(((1, 2), (1, 0), (0, 3), (2, 3)), self.values):
            matrix[a, a] += c
            matrix[b, b] += c
            matrix[a, b] -= c
            matrix[b, a] -= c
        self.matrix = matrix

    def evaluate(self, vd, vg, vs, vb):
        voltages = np.stack([np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)])
        q = self.matrix @ voltages
        dq = np.broadcast_to(self.matrix[:, :, None], (4, 4, voltages.shape[1])).copy()
        return q, dq


class LinearCharges:
    """Gate, overlap and junction capacitances from the geometry in um and um^2."""

    def __init__(self, oxide=8.5e-15, overlap=0.25e-15, area=1.0e-15, perimeter=0.1e-15):
        self.oxide = oxide            # F/um^2
        self.overlap = overlap        # F/um
        self.area = area              # F/um^2
        self.perimeter = perimeter    # F/um
        self.requests = []

    def capacitances(self, w, l, ad, as_, pd, ps):
        gate = 0.5 * self.oxide * w * l + self.overlap * w
        return gate, gate, self.area * ad + self.perimeter * pd, self.area * as_ + self.perimeter * ps

    def get(self, device, w, l, ad, as_, pd, ps):
        self.requests.append((device, w, l, ad, as_, pd, ps))
        return LinearCharge(*self.capacitances(w, l, ad, as_, pd, ps))

    def spice(self):
        """Capacitor lines for the body of a device subcircuit of parameters w l ad as pd ps."""
        gate = f"{{0.5*{self.oxide}*w*l+{self.overlap}*w}}"
        return (f"cgs g s {gate}\ncgd g d {gate}\n"
                f"cdb d b {{{self.area}*ad+{self.perimeter}*pd}}\n"
                f"csb s b {{{self.area}*as+{self.perimeter}*ps}}\n")


class BoxedCharge(LinearCharge):
    """A linear charge that, like the charge tables, refuses any bias outside the voltage box."""

    def __init__(self, polarity, vdd, *values):
        super().__init__(*values)
        self.polarity = polarity
        self.vdd = vdd

    def evaluate(self, vd, vg, vs, vb):
        from basefetnet import box
        if not np.all(box.inside(vd, vg, vs, vb, self.polarity, self.vdd)):
            raise ValueError("charge evaluated outside the voltage box")
        return super().evaluate(vd, vg, vs, vb)


class BoxedCharges(LinearCharges):
    def __init__(self, vdd, **kwargs):
        super().__init__(**kwargs)
        self.vdd = vdd

    def get(self, device, w, l, ad, as_, pd, ps):
        self.requests.append((device, w, l, ad, as_, pd, ps))
        polarity = PARAMETERS[device]["polarity"]
        return BoxedCharge(polarity, self.vdd, *self.capacitances(w, l, ad, as_, pd, ps))


class MissingCharges(LinearCharges):
    def get(self, device, w, l, ad, as_, pd, ps):
        if l > 0.2:
            raise KeyError(f"no charge table for {device} at l={l}")
        return super().get(device, w, l, ad, as_, pd, ps)


# SPECIAL MODELS
class NoCurrent:
    """A device that carries no channel current, of either polarity."""

    def __init__(self, polarity=1):
        self.polarity = polarity

    def current(self, vd, vg, vs, vb, w, l):
        vd = np.asarray(vd, dtype=float)
        return np.zeros_like(vd), np.zeros((4,) + vd.shape)


class JunctionCharge:
    """Charge C0 (u + a u^2) on the drain against the body, u = Vd - Vb, nothing on gate and source."""

    def __init__(self, c0, a):
        self.c0 = c0
        self.a = a

    def evaluate(self, vd, vg, vs, vb):
        u = np.asarray(vd, dtype=float) - np.asarray(vb, dtype=float)
        q = np.zeros((4,) + u.shape)
        q[0] = self.c0 * (u + self.a * u * u)
        q[3] = -q[0]
        slope = self.c0 * (1.0 + 2.0 * self.a * u)
        dq = np.zeros((4, 4) + u.shape)
        dq[0, 0] = dq[3, 3] = slope
        dq[0, 3] = dq[3, 0] = -slope
        return q, dq


class Junctions:
    def __init__(self, c0, a):
        self.model = JunctionCharge(c0, a)

    def get(self, device, w, l, ad, as_, pd, ps):
        return self.model


class CubeRootCurrent:
    """Drain current I0 cbrt(Vds) with its exact derivative, on which Newton diverges."""
    polarity = 1

    def __init__(self, scale):
        self.scale = scale

    def current(self, vd, vg, vs, vb, w, l):
        vds = np.asarray(vd, dtype=float) - np.asarray(vs, dtype=float)
        ids = self.scale * np.cbrt(vds)
        slope = self.scale / (3.0 * np.maximum(np.abs(vds), 1e-30) ** (2.0 / 3.0))
        jac = np.zeros((4,) + vds.shape)
        jac[0] = slope
        jac[2] = -slope
        return ids, jac


class BrokenAbove:
    """A resistor-like current that turns NaN above a drain voltage."""
    polarity = 1

    def __init__(self, conductance, limit):
        self.conductance = conductance
        self.limit = limit

    def current(self, vd, vg, vs, vb, w, l):
        vd, vs = np.asarray(vd, dtype=float), np.asarray(vs, dtype=float)
        ids = np.where(vd > self.limit, np.nan, self.conductance * (vd - vs))
        jac = np.zeros((4,) + vd.shape)
        jac[0] = self.conductance
        jac[2] = -self.conductance
        return ids, jac
