import concurrent.futures
import contextlib
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.special

from . import features, kit, network

# Loss weights of the log, linear, gate-slope and drain-slope terms, and of the Vds penalty
TERMS = {"log": 1.0, "linear": 1.0, "gate": 1.0, "drain": 1.0, "penalty": 1.0}

CELL_LENGTH = 0.15          # um, the length every cell uses
WEIGHTED_LENGTHS = (0.15, 0.30)   # um, the cells' length and the doubled device of the length fault
LENGTH_WEIGHT = 1.0         # of every point at a weighted length; more left L = 0.18 um past the gross-error gate
OFF_FRACTION = 1.0          # the loss floor as a share of the smallest off-state current per square
FLOOR = 1e-9                # A per square, below which figures are counted in decades
THRESHOLD_CURRENT = 1e-7    # A per square, constant-current threshold
THRESHOLD_VDS = 0.05        # V
PRECISION = np.float32      # of the network passes inside the fit; the model runs in float64
CEILING_MARGIN = 12.0       # ln units above the largest target where the fit's current saturates
HISTORY_STEP = 100          # evaluations between recorded losses
MEMORY = 20                 # correction pairs that L-BFGS-B keeps
VALIDATION_FRACTION = 0.1
SPLIT_SEED = 7              # fixed for every fit, so the split never moves
MODELS = Path("models")


class FitError(Exception):
    pass


ERRORS = (FitError, network.ModelError, features.FeatureError)


# DATA

@dataclass
class Grid:
    """The training grid in the nfet sense, as planes of (l, w, vbs) with a Vgs by Vds grid each."""
    lengths: np.ndarray
    widths: np.ndarray
    vbs: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    ids: np.ndarray          # (n_l, n_w, n_vbs, n_vgs, n_vds)
    vdd: float               # V, nominal supply of the sweep

    @property
    def shape(self):
        return self.ids.shape

    def plane_index(self):
        """(l, w, vbs) indices of every plane, in the order of ids.reshape(-1, n_vgs, n_vds)."""
        n_l, n_w, n_vbs = self.shape[:3]
        return np.stack(np.meshgrid(np.arange(n_l), np.arange(n_w), np.arange(n_vbs), indexing="ij"), -1).reshape(-1, 3)


def nfet_grid(sweep):
    """The sweep's training grid with every voltage and the current in the nfet sense, axes ascending."""
    polarity = int(sweep.polarity)
    axes = sweep.axes
    for name in ("l", "w", "vbs", "vgs", "vds"):
        if name not in axes:
            raise FitError(f"sweep of {sweep.device} has no axis {name!r}")
    values = [np.asarray(axes[name], dtype=float) for name in ("l", "w")]
    values += [polarity * np.asarray(axes[name], dtype=float) for name in ("vbs", "vgs", "vds")]
    ids = polarity * np.asarray(sweep.ids, dtype=float)
    expected = tuple(len(v) for v in values)
    if ids.shape != expected:
        raise FitError(f"sweep of {sweep.device}: ids has shape {ids.shape}, axes give {expected}")
    bad = np.argwhere(~np.isfinite(ids))
    if len(bad):
        point = ", ".join(f"{name}={values[k][i]:g}" for k, (name, i) in enumerate(zip(("l", "w", "vbs", "vgs", "vds"), bad[0])))
        raise FitError(f"sweep of {sweep.device}: {len(bad)} points are not finite, the first at {point}")
    for axis, value in enumerate(values):
        order = np.argsort(value)
        if np.any(np.diff(value[order]) <= 0):
            raise FitError(f"sweep of {sweep.device}: axis {('l', 'w', 'vbs', 'vgs', 'vds')[axis]} repeats a value")
        values[axis] = value[order]
        ids = np.take(ids, order, axis=axis)
    if values[4][0] < 0:
        raise FitError(f"sweep of {sweep.device}: Vds reaches {values[4][0]:g} V against the device's polarity")
    return Grid(*values, ids, float(sweep.vdd))


def nfet_heldout(sweep):
    polarity = int(sweep.polarity)
    points = {}
    for name in ("l", "w", "vbs", "vgs", "vds", "ids", "vth", "region"):
        if name not in sweep.heldout:
            raise FitError(f"held-out points of {sweep.device} have no {name!r}")
        points[name] = np.asarray(sweep.heldout[name])
    for name in ("vbs", "vgs", "vds", "ids"):
        points[name] = polarity * points[name].astype(float)
    if not np.all(np.isfinite(points["ids"])):
        raise FitError(f"held-out points of {sweep.device}: {np.sum(~np.isfinite(points['ids']))} are not finite")
    return points


def grid_inputs(grid, scaling):
    """Scaled features of every grid point, shape (n_l, n_w, n_vbs, n_vgs, n_vds, 5)."""
    l, w, vbs, vgs, vds = np.meshgrid(grid.lengths, grid.widths, grid.vbs, grid.vgs, grid.vds, indexing="ij")
    x, _, _ = features.features(vds, vgs, 0.0, vbs, w, l, 1, scaling)
    return x.reshape(grid.shape + (len(features.NAMES),))


def scaling_of(grid):
    return features.Scaling.from_ranges((grid.vgs[0], grid.vgs[-1]), (grid.vds[0], grid.vds[-1]),
                                        (grid.vbs[0], grid.vbs[-1]), grid.lengths, grid.widths)


def validation_mask(shape):
    """Fixed validation points of the training grid, the same for every fit of a grid shape."""
    rng = np.random.default_rng(SPLIT_SEED)
    return rng.random(shape) < VALIDATION_FRACTION


def weighted_planes(grid):
    """Planes at the weighted lengths."""
    planes = grid.plane_index()
    return np.isin(np.round(grid.lengths[planes[:, 0]], 6), np.round(WEIGHTED_LENGTHS, 6))


def subsample_planes(grid, count, seed):
    """Indices of whole (l, w, vbs) planes that hold about count points, at least one.

    The planes at the weighted lengths come first, and seeded random planes fill the rest.
    """
    planes = grid.plane_index()
    per_plane = grid.shape[3] * grid.shape[4]
    if count is None:
        return np.arange(len(planes))
    if count < per_plane:
        raise FitError(f"--subsample {count} is below one plane of {per_plane} points")
    rng = np.random.default_rng(seed)
    order = rng.permutation(len(planes))
    first = weighted_planes(grid)[order]
    order = np.concatenate([order[first], order[~first]])
    return np.sort(order[:min(len(planes), count // per_plane)])


def loss_floor(grid):
    """Current per square below which the log term weighs little, and the off-state current it comes from.

    The floor is OFF_FRACTION of the smallest off-state channel current per square of the
    cells' geometries (the cells' length at every trained width, Vgs = Vbs = 0, Vds = Vdd).
    """
    length = np.flatnonzero(np.isclose(grid.lengths, CELL_LENGTH))
    body = np.flatnonzero(np.isclose(grid.vbs, 0.0))
    gate = np.flatnonzero(np.isclose(grid.vgs, 0.0))
    drain = np.flatnonzero(np.isclose(grid.vds, grid.vdd))
    for name, found in (("L = 0.15 um", length), ("Vbs = 0", body), ("Vgs = 0", gate), ("Vds = Vdd", drain)):
        if len(found) != 1:
            raise FitError(f"the sweep has no {name}, where the loss floor is taken")
    off = grid.ids[length[0], :, body[0], gate[0], drain[0]] * grid.lengths[length[0]] / grid.widths
    if np.any(off <= 0):
        raise FitError("an off-state channel current of the sweep is not positive; the loss floor cannot be taken")
    return OFF_FRACTION * float(off.min()), float(off.min())


# LOSS

class Loss:
    """The fit's loss on whole planes of the training grid, with its exact gradient.

    Each of the four terms is a weighted RMSE over training points. They compare ln(Ids + F)
    where the data is positive at Vds > 0, with F the loss floor times W/L, Ids over the largest
    |Ids| of its geometry, and the grid differences of Ids along Vgs and along Vds over the
    largest such difference of the data in the geometry. The penalty is the weighted RMSE of the
    network's negative differences along Vds, over the largest |Ids| of the geometry per volt.

    The floor F makes the log term fade smoothly below the currents that a cell figure can
    show, so the far tail of the box, where BSIM4 flattens out near 1e-38 A, cannot outweigh
    the bias points that matter.
    """

    def __init__(self, net, grid, scaling, planes, train, terms=None, precision=PRECISION, pool=None,
                 point_weight=None, floor=None):
        self.net = net
        self.pool = pool
        self.terms = dict(TERMS if terms is None else terms)
        n_l, n_w, n_vbs, n_vgs, n_vds = grid.shape
        index = grid.plane_index()[planes]
        shape = (len(planes), n_vgs, n_vds)
        self.shape = shape

        self.x = grid_inputs(grid, scaling).reshape(-1, n_vgs, n_vds, len(features.NAMES))[planes]
        self.x = np.ascontiguousarray(self.x.reshape(-1, len(features.NAMES)), dtype=precision)
        ids = grid.ids.reshape(-1, n_vgs, n_vds)[planes]
        train = train.reshape(-1, n_vgs, n_vds)[planes]
        self.ids = ids
        self.vds = np.broadcast_to(grid.vds, shape)
        self.width = np.broadcast_to(grid.widths[index[:, 1]][:, None, None], shape)
        self.factor = self.vds * self.width

        # Point weights
        weight = np.where(weighted_planes(grid)[planes], LENGTH_WEIGHT, 1.0)
        weight = np.broadcast_to(weight[:, None, None], shape)
        if point_weight is not None:
            point_weight = np.asarray(point_weight, dtype=float)
            if point_weight.shape != grid.shape or np.any(point_weight < 0):
                raise FitError(f"point weights of shape {point_weight.shape} do not fit the grid {grid.shape} "
                               f"or are negative")
            weight = weight * point_weight.reshape(-1, n_vgs, n_vds)[planes]

        # Scales per geometry
        geometry = index[:, 0] * n_w + index[:, 1]
        full = grid.ids.reshape(n_l * n_w, -1, n_vgs, n_vds)
        gate_slope = np.diff(full, axis=2) / np.diff(grid.vgs)[None, None, :, None]
        drain_slope = np.diff(full, axis=3) / np.diff(grid.vds)[None, None, None, :]
        self.current_scale = np.abs(full).reshape(n_l * n_w, -1).max(axis=1)[geometry][:, None, None]
        self.gate_scale = np.abs(gate_slope).reshape(n_l * n_w, -1).max(axis=1)[geometry][:, None, None]
        self.drain_scale = np.abs(drain_slope).reshape(n_l * n_w, -1).max(axis=1)[geometry][:, None, None]
        for name, scale in (("current", self.current_scale), ("Vgs slope", self.gate_scale),
                            ("Vds slope", self.drain_scale)):
            if np.any(scale <= 0):
                raise FitError(f"a geometry of the sweep has no {name}; it cannot be scaled")

        # Terms and their point weights
        positive = train & (self.vds > 0) & (ids > 0)
        if not positive.any():
            raise FitError("no training point has a positive current at Vds > 0")
        lengths = grid.lengths[index[:, 0]][:, None, None]
        if floor is None:
            self.floor, self.off_current = loss_floor(grid)
        elif floor > 0:
            self.floor, self.off_current = float(floor), None
        else:
            raise FitError(f"the loss floor {floor!r} is not positive")
        self.floor_current = np.broadcast_to(self.floor * self.width / lengths, shape)
        self.log_weight = np.where(positive, weight, 0.0)
        self.target = np.zeros(shape)
        self.target[positive] = np.log(ids[positive] + self.floor_current[positive])
        self.outputs = np.log(ids[positive] / self.factor[positive])     # ln(Ids / (Vds W)) of the data
        self.linear_weight = np.where(train, weight, 0.0)
        self.gate_step = np.diff(grid.vgs)[None, :, None]
        self.drain_step = np.diff(grid.vds)[None, None, :]
        self.gate_weight = np.where(train[:, 1:, :] & train[:, :-1, :], weight[:, 1:, :], 0.0)
        self.drain_weight = np.where(train[:, :, 1:] & train[:, :, :-1], weight[:, :, 1:], 0.0)
        self.ceiling = self.outputs.max() + CEILING_MARGIN
        self.positive = positive
        self.gate_data = np.diff(ids, axis=1) / self.gate_step
        self.drain_data = np.diff(ids, axis=2) / self.drain_step
        self.evaluations = 0
        self.history = []           # (evaluation, loss) every HISTORY_STEP evaluations
        self.monitor = None         # called with the parameters every HISTORY_STEP evaluations
        self.monitored = []         # (evaluation, the monitor's value)
        self.progress = None
        self.best = (np.inf, None)  # lowest loss so far and its parameters
        self.checkpoint = None      # called with (evaluations, loss, parameters) every checkpoint_every
        self.checkpoint_every = 1

    def output_range(self):
        values = self.outputs
        return (values.max() + values.min()) / 2, max((values.max() - values.min()) / 2, 1.0)

    @staticmethod
    def _rmse(residual, weight):
        """Weighted RMSE and its derivative with respect to the residual."""
        total = weight.sum()
        if total == 0:
            return 0.0, np.zeros_like(residual)
        value = np.sqrt((weight * residual ** 2).sum() / total)
        if value == 0:
            return 0.0, np.zeros_like(residual)
        return value, weight * residual / (total * value)

    def parts(self, theta, caches=None):
        """The loss, every term's value, and dLoss/dy of the whole loss.

        With a list for caches, the network's block caches are put in it for the gradient.
        """
        if caches is None:
            y = self.net.predict(theta, self.x, pool=self.pool)
        else:
            y, kept = self.net.forward_blocks(theta, self.x, pool=self.pool)
            caches.extend(kept)
        y = y.reshape(self.shape)

        # A soft ceiling keeps exp(y) finite during wild line-search steps; it moves a
        # current at the largest target by exp(-CEILING_MARGIN) relative, which is negligible
        gap = self.ceiling - y
        ids = self.factor * np.exp(self.ceiling - np.logaddexp(0.0, gap))
        ceiling_slope = scipy.special.expit(gap)
        terms = self.terms
        values = {}

        shifted = ids + self.floor_current
        values["log"], d_log = self._rmse(np.log(shifted) - self.target, self.log_weight)

        values["linear"], d_ids = self._rmse((ids - self.ids) / self.current_scale, self.linear_weight)
        d_ids = terms["linear"] * d_ids / self.current_scale + terms["log"] * d_log / shifted

        gate = np.diff(ids, axis=1) / self.gate_step
        values["gate"], d_gate = self._rmse((gate - self.gate_data) / self.gate_scale, self.gate_weight)
        d_gate = terms["gate"] * d_gate / self.gate_scale / self.gate_step

        drain = np.diff(ids, axis=2) / self.drain_step
        values["drain"], d_drain = self._rmse((drain - self.drain_data) / self.drain_scale, self.drain_weight)
        d_drain = terms["drain"] * d_drain / self.drain_scale

        falling = np.minimum(drain, 0.0) / self.current_scale
        values["penalty"], d_falling = self._rmse(falling, self.drain_weight)
        d_drain = (d_drain + terms["penalty"] * d_falling / self.current_scale) / self.drain_step

        # Differences back onto the grid points
        d_ids[:, 1:, :] += d_gate
        d_ids[:, :-1, :] -= d_gate
        d_ids[:, :, 1:] += d_drain
        d_ids[:, :, :-1] -= d_drain
        d_y = d_ids * ids * ceiling_slope
        loss = sum(terms[name] * values[name] for name in values)
        return loss, values, d_y.reshape(-1)

    def __call__(self, theta):
        self.evaluations += 1
        caches = []
        loss, _, d_y = self.parts(theta, caches)
        if loss < self.best[0]:
            self.best = (float(loss), np.array(theta, dtype=float))
        if self.evaluations % HISTORY_STEP == 0:
            self.history.append((self.evaluations, float(loss)))
            if self.monitor:
                self.monitored.append((self.evaluations, float(self.monitor(theta))))
            if self.progress:
                self.progress(self.evaluations, loss)
        if self.checkpoint and self.evaluations % self.checkpoint_every == 0:
            self.checkpoint(self.evaluations, *self.best)
        return loss, self.net.backward_blocks(caches, d_y, pool=self.pool)


# FIGURES

def relative_figures(model_ids, data_ids, floor):
    """Relative error above the floor and error in decades below it.

    Points are passed in the nfet sense and without Vds = 0. A point where the data is not
    positive is counted and reported, not compared.
    """
    model_ids = np.asarray(model_ids, dtype=float)
    data_ids = np.asarray(data_ids, dtype=float)
    floor = np.broadcast_to(np.asarray(floor, dtype=float), data_ids.shape)
    usable = data_ids > 0
    above = usable & (data_ids >= floor)
    below = usable & (data_ids < floor)
    result = {"points": int(data_ids.size), "data_not_positive": int((~usable).sum()),
              "above": int(above.sum()), "below": int(below.sum())}
    if above.any():
        ratio = model_ids[above] / data_ids[above]
        relative = np.abs(ratio - 1.0)
        result["worst_relative"] = float(relative.max())
        result["median_relative"] = float(np.median(relative))
        result["outside_factor_two"] = int(np.sum((ratio > 2.0) | (ratio < 0.5)))
    if below.any():
        with np.errstate(divide="ignore", invalid="ignore"):
            decades = np.abs(np.log10(np.where(model_ids[below] > 0, model_ids[below], np.nan) / data_ids[below]))
        decades = np.where(np.isfinite(decades), decades, np.inf)
        result["worst_decades"] = float(decades.max())
        result["median_decades"] = float(np.median(decades))
    return result


def heldout_figures(model, points):
    """Held-out figures per length and per region; points are in the nfet sense."""
    nonzero = points["vds"] != 0
    keep = {name: value[nonzero] for name, value in points.items()}
    ids, _ = model_nfet_current(model, keep["vgs"], keep["vds"], keep["vbs"], keep["w"], keep["l"])
    floor = FLOOR * keep["w"] / keep["l"]
    result = {"all": relative_figures(ids, keep["ids"], floor), "length": {}, "region": {}}
    for length in np.unique(keep["l"]):
        chosen = keep["l"] == length
        result["length"][f"{length:g}"] = relative_figures(ids[chosen], keep["ids"][chosen], floor[chosen])
    for region in np.unique(keep["region"]):
        chosen = keep["region"] == region
        result["region"][str(region)] = relative_figures(ids[chosen], keep["ids"][chosen], floor[chosen])
    return result


def model_nfet_current(model, vgs, vds, vbs, w, l):
    """The model's channel current in the nfet sense at source 0 V."""
    p = model.polarity
    ids, jac = model.current(p * np.asarray(vds), p * np.asarray(vgs), 0.0, p * np.asarray(vbs), w, l)
    return p * ids, jac


def threshold(vgs, ids_at_low_vds, current):
    """Constant-current threshold of one Vgs sweep at its first crossing.

    The crossing is interpolated in ln Ids, or in Ids when the point below carries no positive current.
    """
    above = np.nonzero(ids_at_low_vds >= current)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"the Vgs sweep never crosses the threshold current {current:.3g} A from below")
    k = above[0]
    low, high, target = ids_at_low_vds[k - 1], ids_at_low_vds[k], current
    if low > 0:
        low, high, target = np.log(low), np.log(high), np.log(target)
    return vgs[k - 1] + (target - low) / (high - low) * (vgs[k] - vgs[k - 1])


def grid_figures(model, grid, mask, length=None, widths=None, above_threshold=False):
    """Relative figures on chosen grid points (mask of the grid's shape), optionally only above threshold."""
    n_l, n_w, n_vbs, n_vgs, n_vds = grid.shape
    chosen = mask & (grid.vds > 0)
    if length is not None:
        chosen &= np.isclose(grid.lengths, length)[:, None, None, None, None]
    if widths is not None:
        chosen &= np.isin(np.round(grid.widths, 6), np.round(widths, 6))[None, :, None, None, None]
    if above_threshold:
        column = int(np.argmin(np.where(grid.vds > 0, np.abs(grid.vds - THRESHOLD_VDS), np.inf)))
        over = np.zeros(grid.shape, dtype=bool)
        for i, j, k in grid.plane_index():
            if not chosen[i, j, k].any():
                continue
            current = THRESHOLD_CURRENT * grid.widths[j] / grid.lengths[i]
            vth = threshold(grid.vgs, grid.ids[i, j, k, :, column], current)
            over[i, j, k] = (grid.vgs > vth)[:, None]
        chosen &= over
    if not chosen.any():
        raise FitError("no grid point matches the requested figures")
    l, w, vbs, vgs, vds = np.meshgrid(grid.lengths, grid.widths, grid.vbs, grid.vgs, grid.vds, indexing="ij")
    ids, _ = model_nfet_current(model, vgs[chosen], vds[chosen], vbs[chosen], w[chosen], l[chosen])
    return relative_figures(ids, grid.ids[chosen], FLOOR * w[chosen] / l[chosen])


# FIT

def last_tenth(history, evaluations):
    """Relative fall of the recorded loss over the last tenth of the evaluations, or None when too short."""
    start = [(count, value) for count, value in history if count >= 0.9 * evaluations]
    if len(start) < 2:
        return None
    (first, before), (last, after) = start[0], start[-1]
    return {"from": first, "to": last, "before": before, "after": after, "fall": (before - after) / before}


def build(grid, hidden, seed, transfer=None):
    """Network, start parameters and scaling, from a seeded start or from a transfer source."""
    if transfer is not None:
        if tuple(transfer.network.hidden) != tuple(hidden):
            raise FitError(f"transfer source has hidden widths {list(transfer.network.hidden)}, "
                           f"the fit asks for {list(hidden)}")
        return transfer.network, transfer.theta.copy(), transfer.scaling
    scaling = scaling_of(grid)
    widths = (len(features.NAMES),) + tuple(hidden) + (1,)
    return network.Network(widths, features.GROUPS), None, scaling


def centred(net, theta, loss):
    """Parameters with the output bias moved so the mean output meets the mean of ln(Ids / (Vds W))."""
    y = net.predict(theta, loss.x, pool=loss.pool).reshape(loss.shape)[loss.positive]
    theta = np.array(theta, dtype=float)
    theta[-1] += (loss.outputs.mean() - y.mean()) / net.output_scale
    return theta


def thread_pool(threads):
    """The pool whose threads share each loss evaluation, or no pool for one thread."""
    return concurrent.futures.ThreadPoolExecutor(threads) if threads > 1 else contextlib.nullcontext()


def minimize(loss, theta, evaluations, memory=MEMORY):
    """L-BFGS-B until the evaluation count is spent, restarted with fresh memory when it stalls.

    L-BFGS-B can stop far from a minimum when one step brings no decrease at all. A restart
    from the same point clears its memory, and the fit ends when a restart gains nothing.
    Returns the parameters and the stop message of every run.
    """
    stops = []
    best = np.inf
    while loss.evaluations < evaluations:
        remaining = evaluations - loss.evaluations
        result = scipy.optimize.minimize(loss, theta, jac=True, method="L-BFGS-B",
                                         options={"maxfun": remaining, "maxiter": remaining,
                                                  "ftol": 0.0, "gtol": 0.0, "maxcor": memory})
        stops.append(f"{loss.evaluations}: {result.message}")
        if not np.all(np.isfinite(result.x)) or not np.isfinite(result.fun):
            raise FitError(f"the fit reached weights that are not finite after {loss.evaluations} evaluations")
        if result.fun >= best:
            break
        theta, best = result.x, result.fun
    return theta, stops


def train(sweep, hidden=(32, 32), evaluations=2000, seed=1, subsample=None, transfer=None, terms=None,
          command="", progress=None, precision=PRECISION, threads=1,
          checkpoint=None, checkpoint_every=1000):
    """Fit a network to a sweep and return the model with its figures.

    With a checkpoint path, the parameters of the lowest loss so far are written there every
    checkpoint_every evaluations, so a long fit can be looked at while it runs.
    """
    if threads < 1:
        raise FitError("--threads must be at least 1")
    if checkpoint_every < 1:
        raise FitError("--checkpoint-every must be at least 1")
    grid = nfet_grid(sweep)
    points = nfet_heldout(sweep)
    net, theta, scaling = build(grid, hidden, seed, transfer)
    validation = validation_mask(grid.shape)
    planes = subsample_planes(grid, subsample, seed)
    with thread_pool(threads) as pool:
        loss = Loss(net, grid, scaling, planes, ~validation, terms, precision, pool)
        check = Loss(net, grid, scaling, np.arange(len(grid.plane_index())), validation, terms, precision, pool)
        if theta is None:
            offset, scale = loss.output_range()
            net = network.Network(net.widths, net.groups, offset, scale)
            loss.net = check.net = net
            theta = centred(net, net.initial(seed), loss)
        loss.monitor = lambda parameters: check.parts(parameters)[0]

        def model_of(parameters, text, figures=None):
            return network.Model(loss.net, parameters, scaling, int(sweep.polarity), sweep.device, sweep.corner,
                                 seed=seed, deck_hash=sweep.deck_hash, command=text, figures=figures,
                                 lengths=grid.lengths, widths=grid.widths)

        loss.progress = progress
        if checkpoint:
            def save(evaluations, value, parameters):
                model_of(parameters, f"{command} (checkpoint)",
                         {"checkpoint": evaluations, "loss": value, "history": loss.history}).save(checkpoint)

            loss.checkpoint, loss.checkpoint_every = save, checkpoint_every
        started = time.perf_counter()
        theta, stops = minimize(loss, theta, evaluations)
        seconds = time.perf_counter() - started
        final, values, _ = loss.parts(theta)
        validation_loss = check.parts(theta)[0]

    model = model_of(theta, command)
    figures = {
        "loss": float(final),
        "terms": {name: float(value) for name, value in values.items()},
        "evaluations": int(loss.evaluations),
        "history": loss.history,
        "validation_loss": float(validation_loss),
        "transfer_source": kit.device_short(transfer.device) if transfer is not None else None,
        "transfer_evaluations": transfer.figures.get("evaluations") if transfer is not None else None,
        "validation_history": loss.monitored,
        "stops": stops,
        "seconds": round(seconds, 1),
        "threads": threads,
        "training_points": int(loss.linear_weight.astype(bool).sum()),
        "multiply_adds": net.multiply_adds(),
        "loss_floor": loss.floor,
        "off_current": loss.off_current,
    }
    figures["last_tenth"] = last_tenth(loss.history, loss.evaluations)
    every = np.ones(grid.shape, dtype=bool)
    figures["training"] = grid_figures(model, grid, ~validation)
    figures["validation"] = grid_figures(model, grid, validation)
    figures["cells"] = grid_figures(model, grid, every, CELL_LENGTH, grid.widths, above_threshold=True)
    figures["cells_per_width"] = {f"{w:g}": grid_figures(model, grid, every, CELL_LENGTH, [w], above_threshold=True)
                                  for w in grid.widths}
    figures["heldout"] = heldout_figures(model, points)
    model.figures = figures
    return model


# COMMAND

def read_sweep(device, corner):
    from . import sweep
    return sweep.load_sweep(device, corner)


def resolve_model(name):
    path = Path(name)
    if path.suffix == ".npz" or path.exists():
        return path
    return MODELS / f"{kit.device_short(kit.device_from_short(name))}.npz"


def parse_hidden(text):
    try:
        widths = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise FitError(f"--hidden {text!r} is not a comma-separated list of widths") from None
    if not widths or min(widths) < 1:
        raise FitError(f"--hidden {text!r} needs positive widths")
    return widths


def parse_terms(text):
    """Loss term weights from NAME=VALUE pairs; names not given keep their defaults."""
    terms = dict(TERMS)
    for part in text.split(","):
        name, _, value = part.partition("=")
        if name not in TERMS:
            raise FitError(f"--terms names an unknown term {name!r}; known: {', '.join(TERMS)}")
        try:
            terms[name] = float(value)
        except ValueError:
            raise FitError(f"--terms {part!r} needs NAME=NUMBER") from None
        if terms[name] < 0:
            raise FitError(f"--terms {part!r} is negative")
    return terms


def print_figures(figures, stream=None):
    stream = stream or sys.stdout

    def line(label, entry):
        above = (f"{entry['above']:7d} {100 * entry['worst_relative']:8.2f} {100 * entry['median_relative']:8.3f}"
                 if "worst_relative" in entry else f"{entry['above']:7d} {'-':>8} {'-':>8}")
        below = (f"{entry['below']:7d} {entry['worst_decades']:8.3f} {entry['median_decades']:8.4f}"
                 if "worst_decades" in entry else f"{entry['below']:7d} {'-':>8} {'-':>8}")
        print(f"{label:<24} {above}   {below}", file=stream)

    print(f"loss {figures['loss']:.5g} after {figures['evaluations']} evaluations in {figures['seconds']} s "
          f"({', '.join(f'{k} {v:.4g}' for k, v in figures['terms'].items())})", file=stream)
    tenth = figures.get("last_tenth")
    if tenth:
        print(f"loss fell {100 * tenth['fall']:.2f}% over the last tenth of the evaluations "
              f"({tenth['before']:.5g} at {tenth['from']}, {tenth['after']:.5g} at {tenth['to']})", file=stream)
    print(f"{'points':<24} {'above':>7} {'worst %':>8} {'median %':>8}   {'below':>7} {'worst dec':>8} "
          f"{'median dec':>8}", file=stream)
    line("training", figures["training"])
    line("validation", figures["validation"])
    line("cells, above threshold", figures["cells"])
    for width, entry in figures["cells_per_width"].items():
        line(f"  W = {width} um", entry)
    line("held-out", figures["heldout"]["all"])
    for length, entry in figures["heldout"]["length"].items():
        line(f"  L = {length} um", entry)
    for region, entry in figures["heldout"]["region"].items():
        line(f"  {region}", entry)
    missing = figures["heldout"]["all"]["data_not_positive"]
    if missing:
        print(f"{missing} held-out points at Vds > 0 have a data current that is not positive", file=stream)


def command(args):
    device = kit.device_from_short(args.device)
    short = kit.device_short(device)
    transfer = None
    if args.transfer_from:
        transfer = network.load_model(resolve_model(args.transfer_from))
    if args.hidden and args.hidden_from:
        raise FitError("give --hidden or --hidden-from, not both")
    if args.hidden:
        hidden = parse_hidden(args.hidden)
    elif args.hidden_from:
        hidden = tuple(network.load_model(resolve_model(args.hidden_from)).network.hidden)
    else:
        hidden = tuple(transfer.network.hidden) if transfer else (32, 32)
    if args.evaluations < 1:
        raise FitError("--evaluations must be at least 1")
    sweep = read_sweep(device, args.corner)
    out = Path(args.out) if args.out else MODELS / f"{short}.npz"
    words = ["basefetnet", "fit", short, "--corner", args.corner, "--hidden", ",".join(map(str, hidden)),
             "--evaluations", str(args.evaluations), "--seed", str(args.seed)]
    if args.transfer_from:
        words += ["--transfer-from", args.transfer_from]
    if args.subsample:
        words += ["--subsample", str(args.subsample)]
    if args.terms is not None:
        words += ["--terms", args.terms]
    terms = parse_terms(args.terms) if args.terms else None
    if args.precision != 32:
        words += ["--precision", str(args.precision)]
    words += ["--out", str(out)]
    text = " ".join(shlex.quote(word) for word in words)

    def progress(count, value):
        print(f"evaluation {count}: loss {value:.5g}", flush=True)

    model = train(sweep, hidden, args.evaluations, args.seed, args.subsample, transfer, terms=terms, command=text,
                  progress=progress if args.progress else None,
                  precision=np.float64 if args.precision == 64 else np.float32, threads=args.threads,
                  checkpoint=args.checkpoint, checkpoint_every=args.checkpoint_every)
    model.save(out)
    print_figures(model.figures)
    print(f"wrote {out}")
    return 0


# CI REFIT

def refit_problems(refit, committed):
    """Ways in which a refit differs from the committed network in device, corner, shape or seed."""
    problems = []
    for what, ours, theirs in (("device", refit.device, committed.device), ("corner", refit.corner, committed.corner),
                               ("hidden widths", list(refit.network.hidden), list(committed.network.hidden)),
                               ("seed", refit.seed, committed.seed)):
        if ours != theirs:
            problems.append(f"{what} {ours} against the committed {theirs}")
    if committed.geometry is not None:
        problems.append("the committed file is a cell-geometry network, which CI reruns instead of refitting")
    return problems


def figure_rows(figures):
    rows = [("held-out, every point", figures["all"])]
    rows += [(f"  L = {length} um", entry) for length, entry in figures["length"].items()]
    rows += [(f"  {region}", entry) for region, entry in figures["region"].items()]
    return rows


def figure_cells(entry):
    if "worst_relative" not in entry:
        return f"{'-':>8} {'-':>8} {'-':>7}"
    return (f"{100 * entry['median_relative']:8.3f} {100 * entry['worst_relative']:8.2f} "
            f"{entry['outside_factor_two']:7d}")


def refit_command(args):
    refit = network.load_model(args.refit)
    committed = network.load_model(args.committed)
    problems = refit_problems(refit, committed)
    if problems:
        raise FitError(f"{args.refit} is not a refit of {args.committed}: " + "; ".join(problems))
    sweep = read_sweep(committed.device, committed.corner)
    if refit.deck_hash != sweep.deck_hash:
        raise FitError(f"{args.refit} was fitted on sweep deck {refit.deck_hash[:16]}, the current deck is "
                       f"{sweep.deck_hash[:16]}")
    points = nfet_heldout(sweep)
    ours, theirs = heldout_figures(refit, points), heldout_figures(committed, points)

    figures = refit.figures
    source = figures.get("transfer_source") or "a seeded start"
    print(f"refit {args.refit}: {figures.get('evaluations')} evaluations on {figures.get('training_points')} "
          f"training points from {source}, loss {figures.get('loss', float('nan')):.5g}")
    print(f"committed {args.committed}: {committed.figures.get('evaluations')} evaluations, "
          f"loss {committed.figures.get('loss', float('nan')):.5g}")
    print(f"held-out points above {FLOOR:g} A per square: median and worst error in %, and the count outside a "
          f"factor of 2")
    print(f"{'':<24} {'refit':>25}   {'committed':>25}")
    print(f"{'points':<24} {'median':>8} {'worst':>8} {'x2':>7}   {'median':>8} {'worst':>8} {'x2':>7}")
    for (label, entry), (_, other) in zip(figure_rows(ours), figure_rows(theirs)):
        print(f"{label:<24} {figure_cells(entry)}   {figure_cells(other)}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("refit-figures",
                                   help="held-out figures of a CI refit beside the committed network's, never gated")
    parser.add_argument("refit", help="model file of the refit, e.g. build/refit/nfet_01v8.npz")
    parser.add_argument("--committed", required=True, help="the committed device network, e.g. models/nfet_01v8.npz")
    parser.set_defaults(func=refit_command)

    parser = subparsers.add_parser("fit", help="fit a network to a device sweep")
    parser.add_argument("device", help="device name, long or short (nfet_01v8)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--transfer-from", help="model file or device whose weights start the fit")
    parser.add_argument("--hidden", help="hidden layer widths, e.g. 32,32")
    parser.add_argument("--hidden-from", help="model file or device whose hidden layer widths the fit takes")
    parser.add_argument("--evaluations", type=int, default=2000, help="loss evaluations of L-BFGS-B")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--subsample", type=int, help="train on seeded whole bias planes of about this many points")
    parser.add_argument("--out", help="model file (default models/SHORT.npz)")
    parser.add_argument("--progress", action="store_true", help="print the loss every 100 evaluations")
    parser.add_argument("--terms", help="loss term weights, e.g. log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10")
    parser.add_argument("--precision", type=int, choices=(32, 64), default=32,
                        help="float width of the network passes inside the fit")
    parser.add_argument("--checkpoint", help="model file that holds the best parameters so far while the fit runs")
    parser.add_argument("--checkpoint-every", type=int, default=1000, help="evaluations between checkpoints")
    parser.add_argument("--threads", type=int, default=1,
                        help="threads that share each loss evaluation, each running numpy with one BLAS thread")
    parser.set_defaults(func=command)
