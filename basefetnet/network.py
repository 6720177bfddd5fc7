import json
import zipfile
from pathlib import Path

import numpy as np

from . import features

FORMAT = 2   # model file layout
CHUNK = 4096   # rows per block of the fit's passes
WIDTH_MATCH = 1e-6   # um, within which a width or length is the trained one
START_OUTPUT = 0.3   # of the usual spread, for the output layer's raw weights at a seeded start


class ModelError(Exception):
    pass


# NETWORK

class Network:
    """A tanh MLP whose output rises with every positive-group input and falls with every negative one.

    Weights leaving a positive or negative input are squared and carry the sign of the group.
    Every later layer, the linear output layer included, uses squared weights, so any weights
    keep the monotonic directions. The output is output_offset + output_scale * (last layer).
    """

    def __init__(self, widths, groups, output_offset=0.0, output_scale=1.0):
        self.widths = tuple(int(n) for n in widths)
        self.groups = np.asarray(groups, dtype=int)
        if len(self.widths) < 2 or min(self.widths) < 1 or self.widths[-1] != 1:
            raise ModelError(f"layer widths {self.widths} must end in one output")
        if self.groups.shape != (self.widths[0],) or not np.all(np.isin(self.groups, (-1, 0, 1))):
            raise ModelError(f"input groups {self.groups.tolist()} do not match {self.widths[0]} inputs")
        if not (np.isfinite(output_scale) and output_scale > 0 and np.isfinite(output_offset)):
            raise ModelError("the output scale must be positive and finite")
        self.output_offset = float(output_offset)
        self.output_scale = float(output_scale)
        self.shapes = [(self.widths[i], self.widths[i + 1]) for i in range(len(self.widths) - 1)]
        self.size = sum(a * b + b for a, b in self.shapes)

        # Sign and squaring of the first layer, row by row
        self.first_sign = np.where(self.groups == 0, 1.0, self.groups.astype(float))[:, None]
        self.first_square = (self.groups != 0)[:, None]

    @property
    def hidden(self):
        return self.widths[1:-1]

    def multiply_adds(self):
        return sum(a * b for a, b in self.shapes)

    def initial(self, seed):
        """Seeded random start.

        The output layer starts with small weights, so the first outputs stay near the output
        offset. With the usual spread, a narrow network can start with currents thousands of
        times too large, and L-BFGS-B then stops in its first line search.
        """
        rng = np.random.default_rng(seed)
        parts = []
        for index, (fan_in, fan_out) in enumerate(self.shapes):
            if index == 0:
                weights = rng.normal(0.0, 1.0, (fan_in, fan_out))
                biases = rng.uniform(-1.0, 1.0, fan_out)
            else:
                spread = START_OUTPUT if index == len(self.shapes) - 1 else 1.0
                weights = rng.normal(0.0, spread / np.sqrt(fan_in), (fan_in, fan_out))
                biases = np.zeros(fan_out)
            parts += [weights.ravel(), biases]
        return np.concatenate(parts)

    def unpack(self, theta):
        theta = np.asarray(theta, dtype=float)
        if theta.shape != (self.size,):
            raise ModelError(f"expected {self.size} parameters for widths {self.widths}, got {theta.shape}")
        layers = []
        start = 0
        for fan_in, fan_out in self.shapes:
            weights = theta[start:start + fan_in * fan_out].reshape(fan_in, fan_out)
            start += fan_in * fan_out
            biases = theta[start:start + fan_out]
            start += fan_out
            layers.append((weights, biases))
        return layers

    def effective(self, theta):
        """Effective weights and their derivatives with respect to the raw weights, per layer."""
        result = []
        for index, (weights, biases) in enumerate(self.unpack(theta)):
            if index == 0:
                value = np.where(self.first_square, self.first_sign * weights ** 2, weights)
                slope = np.where(self.first_square, 2.0 * self.first_sign * weights, 1.0)
            else:
                value = weights ** 2
                slope = 2.0 * weights
            result.append((value, slope, biases))
        return result

    # PASSES
    def forward(self, theta, x):
        """Output y (N,) and the cache that the backward passes need.

        The passes run in the precision of x, so the fit can use float32 and the model float64.
        """
        x = np.asarray(x)
        if x.dtype not in (np.float32, np.float64):
            x = x.astype(float)
        if x.ndim != 2 or x.shape[1] != self.widths[0]:
            raise ModelError(f"network input must be (N, {self.widths[0]}), got {x.shape}")
        layers = [(value.astype(x.dtype), slope, biases) for value, slope, biases in self.effective(theta)]
        activations = [x]
        for value, _, biases in layers[:-1]:
            z = activations[-1] @ value
            z += biases.astype(x.dtype)
            activations.append(np.tanh(z, out=z))
        value, _, biases = layers[-1]
        out = (activations[-1] @ value[:, 0]).astype(float)
        y = self.output_offset + self.output_scale * (out + biases[0])
        return y, (layers, activations)

    def predict(self, theta, x, chunk=CHUNK, pool=None):
        """Output y (N,) only, in row blocks that stay in cache, spread over the pool's threads if given."""
        starts = range(0, max(len(x), 1), chunk)

        def block(start):
            return self.forward(theta, x[start:start + chunk])[0]

        return np.concatenate(list(pool.map(block, starts)) if pool else [block(start) for start in starts])

    def forward_blocks(self, theta, x, chunk=CHUNK, pool=None):
        """Output y (N,) and each row block's cache, for one backward_blocks call after it."""
        starts = range(0, max(len(x), 1), chunk)

        def block(start):
            return self.forward(theta, x[start:start + chunk])

        results = list(pool.map(block, starts)) if pool else [block(start) for start in starts]
        return np.concatenate([y for y, _ in results]), [cache for _, cache in results]

    def backward_blocks(self, caches, upstream, chunk=CHUNK, pool=None):
        """Gradient from the caches of forward_blocks, summed in block order like gradient."""
        def block(index):
            return self.backward(caches[index], upstream[index * chunk:(index + 1) * chunk])

        total = np.zeros(self.size)
        for part in (pool.map(block, range(len(caches))) if pool else map(block, range(len(caches)))):
            total += part
        return total

    def gradient(self, theta, x, upstream, chunk=CHUNK, pool=None):
        """Gradient of a loss given dL/dy (N,), with the forward pass repeated block by block.

        Recomputing each block is cheaper than keeping every activation, because a block's
        activations stay in cache between the two passes. Blocks run on the pool's threads if
        given, and their sums are added in block order, so the result does not depend on the
        thread count.
        """
        starts = range(0, len(x), chunk)

        def block(start):
            _, cache = self.forward(theta, x[start:start + chunk])
            return self.backward(cache, upstream[start:start + chunk])

        total = np.zeros(self.size)
        for part in (pool.map(block, starts) if pool else map(block, starts)):
            total += part
        return total

    @staticmethod
    def _tanh_slope(activation, out=None):
        slope = np.multiply(activation, activation, out=out)
        return np.subtract(1.0, slope, out=slope)

    def backward(self, cache, upstream):
        """Gradient of a loss with respect to the parameters, given dL/dy (N,).

        The hidden activations of the cache are overwritten to save memory traffic, so a cache
        serves one backward pass and no input Jacobian after it.
        """
        layers, activations = cache
        dtype = activations[0].dtype
        scaled = self.output_scale * np.asarray(upstream, dtype=float)
        scaled_low = scaled.astype(dtype)
        parts = [None] * (2 * len(layers))

        # Output layer
        last = len(layers) - 1
        parts[2 * last] = (activations[last].T @ scaled_low).astype(float)[:, None] * layers[last][1]
        parts[2 * last + 1] = np.array([scaled.sum()])

        # Hidden layers, last to first
        ones = np.ones(len(scaled), dtype=dtype)
        local = np.multiply.outer(scaled_low, layers[last][0][:, 0])
        for index in range(last - 1, -1, -1):
            local *= self._tanh_slope(activations[index + 1], out=activations[index + 1])
            parts[2 * index] = (activations[index].T @ local).astype(float) * layers[index][1]
            parts[2 * index + 1] = (ones @ local).astype(float)
            if index:
                local = local @ layers[index][0].T
        return np.concatenate([part.ravel() for part in parts])

    def input_jacobian(self, cache):
        """dy/dx (N, n_in)."""
        layers, activations = cache
        n = activations[0].shape[0]
        gradient = np.multiply.outer(np.full(n, self.output_scale, dtype=activations[0].dtype), layers[-1][0][:, 0])
        for index in range(len(layers) - 2, -1, -1):
            gradient *= self._tanh_slope(activations[index + 1])
            gradient = gradient @ layers[index][0].T
        return gradient.astype(float)


# MODEL

def matches(trained, value):
    """Whether a value (um) is one of the trained values, to WIDTH_MATCH."""
    return bool(np.any(np.abs(np.asarray(trained, dtype=float) - float(value)) <= WIDTH_MATCH))


class Model:
    """A fitted network with its input scaling, for one device and corner."""

    def __init__(self, network, theta, scaling, polarity, device, corner, seed=0, deck_hash="",
                 command="", figures=None, lengths=(), widths=(), start=None, start_source=""):
        self.network = network
        self.theta = np.asarray(theta, dtype=float)
        network.unpack(self.theta)
        self.scaling = scaling
        if polarity not in (1, -1):
            raise ModelError(f"polarity must be 1 or -1, got {polarity}")
        self.polarity = int(polarity)
        self.device = str(device)
        self.corner = str(corner)
        self.seed = int(seed)
        self.deck_hash = str(deck_hash)
        self.command = str(command)
        self.figures = figures or {}
        self.lengths = np.asarray(lengths, dtype=float)     # um, trained
        self.widths = np.asarray(widths, dtype=float)       # um, trained; the model is valid at these only
        if self.lengths.ndim != 1 or self.widths.ndim != 1 or not (np.all(self.lengths > 0)
                                                                  and np.all(self.widths > 0)):
            raise ModelError("trained lengths and widths must be lists of positive values")
        self.start = None if start is None else np.asarray(start, dtype=float)    # a refinement's first parameters
        if self.start is not None:
            network.unpack(self.start)
        self.start_source = str(start_source)      # the network and file hash the refinement started from

    @property
    def geometry(self):
        """(L, W) in um of a cell-geometry network, None for a device network."""
        if self.start is None or len(self.lengths) != 1 or len(self.widths) != 1:
            return None
        return float(self.lengths[0]), float(self.widths[0])

    def trained_geometry(self, width, length):
        """Whether a finger of this width and length (um) is one the network was trained at."""
        return matches(self.widths, width) and matches(self.lengths, length)

    def trained_width(self, width):
        """Whether a width (um) is one the network was trained at."""
        return matches(self.widths, width)

    def current(self, vd, vg, vs, vb, w, l):
        """Current into the drain (A) and its Jacobian d ids / d(vd, vg, vs, vb) of shape (4, N).

        Arguments broadcast to a common shape; w and l are in um.
        """
        x, vds, width, dx = features.features(vd, vg, vs, vb, w, l, self.polarity, self.scaling, jacobian=True)
        y, cache = self.network.forward(self.theta, x)
        dy = self.network.input_jacobian(cache)
        conductance = width * np.exp(y)
        ids = self.polarity * vds * conductance

        # Vds is polarity * (vd - vs), so polarity squared leaves the first term plain
        dy_dv = np.einsum("nf,nfk->nk", dy, dx)
        jac = ids[:, None] * dy_dv
        jac[:, 0] += conductance
        jac[:, 2] -= conductance
        return ids, jac.T.copy()

    # FILE
    def arrays(self):
        layers = self.network.unpack(self.theta)
        result = {
            "format": np.array(FORMAT),
            "widths": np.array(self.network.widths),
            "groups": self.network.groups,
            "output_offset": np.array(self.network.output_offset),
            "output_scale": np.array(self.network.output_scale),
            "polarity": np.array(self.polarity),
            "device": np.array(self.device),
            "corner": np.array(self.corner),
            "seed": np.array(self.seed),
            "deck_hash": np.array(self.deck_hash),
            "command": np.array(self.command),
            "figures": np.array(json.dumps(self.figures, sort_keys=True)),
            "trained_lengths": self.lengths,
            "trained_widths": self.widths,
        }
        if self.start is not None:
            result["start_theta"] = self.start
            result["start_source"] = np.array(self.start_source)
        result.update(self.scaling.arrays())
        for index, (weights, biases) in enumerate(layers):
            result[f"weights_{index}"] = weights.copy()
            result[f"biases_{index}"] = biases.copy()
        return result

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial.npz")
        np.savez(partial, **self.arrays())
        partial.replace(path)
        return path


def load_model(path):
    """Read a model file; a missing, garbled or incomplete file raises ModelError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} not found")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise ModelError(f"model file {path} cannot be read: {error}") from None

    def take(name):
        if name not in arrays:
            raise ModelError(f"model file {path} has no {name!r}")
        return arrays[name]

    try:
        if int(take("format")) != FORMAT:
            raise ModelError(f"model file {path} has format {int(take('format'))}, expected {FORMAT}")
        widths = [int(n) for n in take("widths")]
        network = Network(widths, take("groups"), float(take("output_offset")), float(take("output_scale")))
        if network.widths[0] != len(features.NAMES) or not np.array_equal(network.groups, features.GROUPS):
            raise ModelError(f"model file {path} does not have the inputs {', '.join(features.NAMES)}")
        parts = []
        for index, (fan_in, fan_out) in enumerate(network.shapes):
            weights = take(f"weights_{index}")
            biases = take(f"biases_{index}")
            if weights.shape != (fan_in, fan_out) or biases.shape != (fan_out,):
                raise ModelError(f"model file {path}: layer {index} has shape {weights.shape}, "
                                 f"expected {(fan_in, fan_out)}")
            parts += [weights.ravel(), biases]
        theta = np.concatenate(parts).astype(float)
        if not np.all(np.isfinite(theta)):
            raise ModelError(f"model file {path} holds weights that are not finite")
        scaling = features.Scaling(take("input_offset"), take("input_scale"), float(take("vds_corner")))
        start = arrays.get("start_theta")
        if start is not None and (start.shape != theta.shape or not np.all(np.isfinite(start))):
            raise ModelError(f"model file {path} holds start parameters of shape {start.shape} or not finite")
        return Model(network, theta, scaling, int(take("polarity")), str(take("device")), str(take("corner")),
                     seed=int(take("seed")), deck_hash=str(take("deck_hash")), command=str(take("command")),
                     figures=json.loads(str(take("figures"))), lengths=take("trained_lengths"),
                     widths=take("trained_widths"), start=start,
                     start_source=str(arrays["start_source"]) if "start_source" in arrays else "")
    except (features.FeatureError, TypeError, ValueError) as error:
        raise ModelError(f"model file {path} is garbled: {error}") from None


# CELL-GEOMETRY NETWORKS

def geometry_name(length, width):
    return f"L{float(length):g}_W{float(width):g}"


def geometry_path(folder, device, length, width):
    """File of the cell-geometry network of a device at one length and width (um)."""
    from .kit import device_from_short, device_short
    return Path(folder) / device_short(device_from_short(device)) / f"{geometry_name(length, width)}.npz"


def load_geometry_model(path, device=None, length=None, width=None):
    """Read a cell-geometry network; a device network or one of another geometry raises ModelError."""
    model = load_model(path)
    if model.geometry is None:
        raise ModelError(f"model file {path} is not a cell-geometry network: it holds no start parameters "
                         f"or more than one length and width")
    if device is not None and model.device != device:
        raise ModelError(f"model file {path} holds {model.device}, not {device}")
    if length is not None and not model.trained_geometry(width, length):
        raise ModelError(f"model file {path} holds L = {model.geometry[0]:g} um, W = {model.geometry[1]:g} um, "
                         f"not L = {length:g} um, W = {width:g} um")
    return model
