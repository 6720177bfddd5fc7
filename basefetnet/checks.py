import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import box, fit, kit, network, pending
from .files import write_or_print

FLOOR = fit.FLOOR           # A per square, relative errors above and decades below
FACTOR = 2.0                # gross-error bound of a trained geometry above the floor
MODERATE = (-0.45, 0.2)     # V of Vgs - vth in the nfet sense, the moderate-inversion band
BANDS = (("above -0.3 V", -0.3, np.inf), ("-0.3 to -0.9 V", -0.9, -0.3), ("below -0.9 V", -np.inf, -0.9))
REGIONS = ("subthreshold", "moderate", "strong")
PERCENT_EDGES = (0.0, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)   # each bin holds its lower edge
DECADE_EDGES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
MATCH = network.WIDTH_MATCH   # um, to match a length or width
WORST_LISTED = 5            # gross errors printed
LOW_VDS = 0.12              # V, below which a cell-box figure is also taken on its own
OFF_GATE = (box.CELL_GATE_LOW, 0.0)   # V of Vgs, nfet sense, the off-state class, both edges included
SLACK = 1e-9                # V, as the cell box's own edges
GEOMETRY_SEGMENT = re.compile(r"^L[0-9.]+_W[0-9.]+$")    # the key segment of a cell-geometry network


class CheckError(Exception):
    pass


ERRORS = (CheckError, network.ModelError, fit.FitError)


@dataclass(frozen=True)
class Target:
    name: str
    length: float
    region: str             # a region, or "below" for decades between the loss floor and FLOOR
    statistic: str          # median or worst
    bound: float            # relative, or decades for "below"

    def text(self):
        if self.region == "below":
            return f"L = {self.length:g} um, {self.statistic} decades below the floor, at most {self.bound:g}"
        return (f"L = {self.length:g} um, {self.region} inversion, {self.statistic} {100 * self.bound:g}% "
                f"at every cell width")


TARGETS = (
    Target("l0.15-moderate-median", 0.15, "moderate", "median", 0.005),
    Target("l0.15-moderate-worst", 0.15, "moderate", "worst", 0.02),
    Target("l0.15-strong-median", 0.15, "strong", "median", 0.003),
    Target("l0.15-strong-worst", 0.15, "strong", "worst", 0.01),
    Target("l0.15-below-worst", 0.15, "below", "worst", 0.05),
    Target("l0.3-moderate-median", 0.30, "moderate", "median", 0.01),
    Target("l0.3-moderate-worst", 0.30, "moderate", "worst", 0.05),
)


# CLASSES OF POINTS

def region_of(vgs, vth):
    """Region of each point by the foundry threshold, both in the nfet sense."""
    overdrive = np.asarray(vgs, dtype=float) - np.asarray(vth, dtype=float)
    return np.where(overdrive < MODERATE[0], "subthreshold", np.where(overdrive > MODERATE[1], "strong", "moderate"))


def band_of(vbs):
    """Vbs band of each point, nfet sense. A point on -0.3 V or -0.9 V belongs to the middle band."""
    vbs = np.asarray(vbs, dtype=float)
    labels = np.full(vbs.shape, BANDS[1][0], dtype=object)
    labels[vbs > BANDS[0][1]] = BANDS[0][0]
    labels[vbs < BANDS[2][2]] = BANDS[2][0]
    return labels.astype(str)


def member(values, chosen):
    values = np.asarray(values, dtype=float)
    return np.any(np.abs(values[:, None] - np.asarray(chosen, dtype=float)[None, :]) <= MATCH, axis=1)


# FIGURES

def compare(model_ids, data_ids):
    """Ratio of model to data, relative error and error in decades (inf where the model is not positive)."""
    model_ids = np.asarray(model_ids, dtype=float)
    data_ids = np.asarray(data_ids, dtype=float)
    ratio = model_ids / data_ids
    with np.errstate(divide="ignore", invalid="ignore"):
        decades = np.where(ratio > 0, np.abs(np.log10(np.where(ratio > 0, ratio, 1.0))), np.inf)
    return ratio, np.abs(ratio - 1.0), decades


def summary(values):
    """Count, median, 95th percentile and largest of a set of errors; None figures when empty."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        return {"count": 0, "median": None, "p95": None, "worst": None}
    return {"count": int(values.size), "median": float(np.median(values)),
            "p95": float(np.percentile(values, 95)), "worst": float(values.max())}


def histogram(values, edges):
    """Counts per bin, each bin holding its lower edge, the last bin open upward."""
    values = np.asarray(values, dtype=float)
    index = np.searchsorted(np.asarray(edges, dtype=float), values, side="right") - 1
    return [int(np.sum(index == k)) for k in range(len(edges))]


@dataclass
class Points:
    """Held-out points at Vds > 0 in the nfet sense, with the model's error at each."""
    l: np.ndarray
    w: np.ndarray
    vbs: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    data: np.ndarray
    model: np.ndarray
    ratio: np.ndarray
    relative: np.ndarray
    decades: np.ndarray
    region: np.ndarray
    band: np.ndarray
    trained: np.ndarray        # at a trained length (every width is trained)
    cell: np.ndarray           # at a width that the device has in a cell
    above: np.ndarray          # data at or above FLOOR per square
    counted: np.ndarray        # data at or above the loss floor per square

    def where(self, k):
        return (f"L = {self.l[k]:g} um, W = {self.w[k]:g} um, Vgs = {self.vgs[k]:.4g} V, Vds = {self.vds[k]:.4g} V, "
                f"Vbs = {self.vbs[k]:.4g} V (nfet sense): model {self.model[k]:.4e} A, ngspice {self.data[k]:.4e} A")


def evaluate(model, heldout, loss_floor, cell_widths=None):
    """The model against the held-out points of its sweep; heldout is in the nfet sense.

    cell_widths are the widths that the device has in the cells, where the figures to reach
    are measured; without them every trained width counts.
    """
    keep = np.asarray(heldout["vds"], dtype=float) != 0
    take = {name: np.asarray(value)[keep] for name, value in heldout.items()}
    if not len(take["ids"]):
        raise CheckError("the sweep has no held-out point at Vds > 0")
    bad = np.flatnonzero(~(take["ids"] > 0))
    if len(bad):
        k = bad[0]
        raise CheckError(f"{len(bad)} held-out currents are not positive, the first {take['ids'][k]:.4g} A at "
                         f"L = {take['l'][k]:g} um, W = {take['w'][k]:g} um, Vgs = {take['vgs'][k]:.4g} V, "
                         f"Vds = {take['vds'][k]:.4g} V, Vbs = {take['vbs'][k]:.4g} V")
    untrained = sorted({float(w) for w in take["w"] if not model.trained_width(w)})
    if untrained:
        raise CheckError(f"the held-out grid holds the width {untrained[0]:g} um, at which the model was not trained "
                         f"(trained: {', '.join(f'{w:g}' for w in model.widths)} um); fit it on the current sweep")
    ids, _ = fit.model_nfet_current(model, take["vgs"], take["vds"], take["vbs"], take["w"], take["l"])
    ratio, relative, decades = compare(ids, take["ids"])
    squares = take["w"] / take["l"]
    return Points(l=take["l"].astype(float), w=take["w"].astype(float), vbs=take["vbs"], vgs=take["vgs"],
                  vds=take["vds"], data=take["ids"], model=ids, ratio=ratio, relative=relative, decades=decades,
                  region=region_of(take["vgs"], take["vth"]), band=band_of(take["vbs"]),
                  trained=member(take["l"], model.lengths),
                  cell=member(take["w"], model.widths if cell_widths is None else cell_widths),
                  above=take["ids"] >= FLOOR * squares,
                  counted=take["ids"] >= loss_floor * squares)


def gross_errors(points):
    """Indices of trained-geometry points above the floor off by more than FACTOR, worst first."""
    chosen = np.flatnonzero(points.trained & points.above & ((points.ratio > FACTOR) | (points.ratio < 1 / FACTOR)))
    severity = np.abs(np.log(np.where(points.ratio[chosen] > 0, points.ratio[chosen], 1e-300)))
    return chosen[np.argsort(-severity, kind="stable")]


def measure(points, target):
    """A target's figure at its length, the largest over the cell widths, and the width where it lies."""
    at_length = points.trained & points.cell & member(points.l, [target.length])
    if not at_length.any():
        raise CheckError(f"no held-out point at L = {target.length:g} um, where a figure is to be reached")
    worst_value, worst_width = None, None
    for width in np.unique(points.w[at_length]):
        chosen = at_length & member(points.w, [width])
        if target.region == "below":
            values = points.decades[chosen & ~points.above & points.counted]
        else:
            values = points.relative[chosen & points.above & (points.region == target.region)]
        if not len(values):
            raise CheckError(f"no held-out point for the figure {target.name} at W = {width:g} um")
        value = float(np.median(values) if target.statistic == "median" else values.max())
        if worst_value is None or value > worst_value:
            worst_value, worst_width = value, float(width)
    return worst_value, worst_width


def figures(points):
    """Every figure of the report: per length, per region and band, per width, histograms, targets."""
    result = {"length": {}, "region_band": {}, "width": {}, "histogram": {}, "targets": []}
    for length in np.unique(points.l):
        chosen = member(points.l, [length])
        result["length"][float(length)] = {
            "trained": bool(points.trained[chosen].all()),
            "above": summary(points.relative[chosen & points.above]),
            "below": summary(points.decades[chosen & ~points.above & points.counted]),
            "under_loss_floor": summary(points.decades[chosen & ~points.counted]),
        }
    scopes = [("trained lengths", points.trained)]
    scopes += [(f"L = {length:g} um", points.trained & member(points.l, [length])) for length in (0.15, 0.30)]
    for scope, chosen in scopes:
        rows = {}
        for region in REGIONS:
            in_region = chosen & points.above & (points.region == region)
            rows[region] = {"all": summary(points.relative[in_region])}
            for band, *_ in BANDS:
                rows[region][band] = summary(points.relative[in_region & (points.band == band)])
        below = chosen & ~points.above & points.counted
        rows["below the floor"] = {"all": summary(points.decades[below])}
        for band, *_ in BANDS:
            rows["below the floor"][band] = summary(points.decades[below & (points.band == band)])
        result["region_band"][scope] = rows
    short = points.trained & member(points.l, [0.15])
    for width in np.unique(points.w[short]):
        chosen = short & member(points.w, [width])
        result["width"][float(width)] = {region: summary(points.relative[chosen & points.above &
                                                                          (points.region == region)])
                                         for region in REGIONS}
    for region in REGIONS:
        result["histogram"][region] = histogram(100 * points.relative[points.trained & points.above &
                                                                       (points.region == region)], PERCENT_EDGES)
    result["histogram"]["below the floor"] = histogram(points.decades[points.trained & ~points.above &
                                                                      points.counted], DECADE_EDGES)
    for target in TARGETS:
        value, width = measure(points, target)
        result["targets"].append({"target": target, "value": value, "width": width, "met": value <= target.bound})
    return result


# PENDING ROWS

def row_key(device, target):
    return f"models:heldout:{kit.device_short(device)}:{target.name}"


def pending_problems(rows, device, results):
    """Missed figures without a row, and rows under this device's prefix that name no missed figure."""
    problems = []
    missed = {row_key(device, entry["target"]) for entry in results if not entry["met"]}
    for entry in results:
        key = row_key(device, entry["target"])
        if entry["met"]:
            continue
        if key not in rows:
            problems.append(f"{key}: the figure is missed ({value_text(entry)}) and has no row in the pending list")
        elif value_text(entry) not in rows[key]:
            problems.append(f"{key}: the row does not carry the measured value {value_text(entry)!r}")
    prefix = row_key(device, Target("", 0, "", "", 0))
    for key in sorted(rows):
        if key.startswith(prefix) and not geometry_row(key[len(prefix):]) and key not in missed:
            problems.append(f"{key}: the row names no missed figure; remove it")
    return problems


def geometry_row(rest):
    """Whether the part of a key after the device prefix names a cell-geometry network's figure."""
    head, colon, _ = rest.partition(":")
    return bool(colon) and bool(GEOMETRY_SEGMENT.match(head))


# TEXT

def value_text(entry):
    target = entry["target"]
    if target.region == "below":
        return f"{entry['value']:.3g} decades at W = {entry['width']:g} um"
    return f"{100 * entry['value']:.3g}% at W = {entry['width']:g} um"


def percent(value):
    return "" if value is None else f"{100 * value:.3g}"


def decades(value):
    return "" if value is None else f"{value:.3g}"


def report(model, path, points, results, gross, loss_floor, command_line, in_cells=True):
    short = kit.device_short(model.device)
    lines = [f"# Held-out figures of {short}", "",
             f"The network `{path}` ({model.device}, corner {model.corner}, hidden widths "
             f"{list(model.network.hidden)}) against ngspice with the foundry models on the held-out grid of its "
             f"sweep. Relative errors are taken where the foundry current is at least {FLOOR:g} A per square (W/L), "
             f"and errors in decades below it down to the fit's loss floor of {loss_floor:.3g} A per square. "
             f"Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice "
             f"reports at each point (moderate inversion is {MODERATE[0]:g} V <= Vgs - vth <= {MODERATE[1]:g} V, "
             f"nfet sense). Points at Vds = 0 carry no current in either model and are left out.", "",
             "## Per length", "",
             "| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | "
             "under loss floor | median dec |",
             "| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for length, entry in results["length"].items():
        above, below, under = entry["above"], entry["below"], entry["under_loss_floor"]
        lines.append(f"| {length:g} | {'yes' if entry['trained'] else 'no, reported only'} | {above['count']} | "
                     f"{percent(above['median'])} | {percent(above['p95'])} | {percent(above['worst'])} | "
                     f"{below['count']} | {decades(below['median'])} | {decades(below['worst'])} | "
                     f"{under['count']} | {decades(under['median'])} |")
    lines += ["", "## Per region and Vbs band", "",
              "Each cell gives the median, 95th percentile and worst relative error in percent (decades for the "
              "points below the floor) and the point count.", ""]
    header = "| Scope | Region | all | " + " | ".join(band for band, *_ in BANDS) + " |"
    lines += [header, "| --- | --- | " + " | ".join("---" for _ in range(len(BANDS) + 1)) + " |"]
    for scope, rows in results["region_band"].items():
        for region, cells in rows.items():
            form = decades if region == "below the floor" else percent
            text = [f"{form(c['median'])} / {form(c['p95'])} / {form(c['worst'])} ({c['count']})" if c["count"]
                    else "(0)" for c in cells.values()]
            lines.append(f"| {scope} | {region} | " + " | ".join(text) + " |")
    cells = sorted({float(w) for w in points.w[points.cell]})
    lines += ["", "## Per width at L = 0.15 um", "",
              f"The figures to reach are measured at the widths that {short} has in the cells "
              f"({', '.join(f'{w:g}' for w in cells)} um). The other widths are trained and reported.", "",
              "| W (um) | in a cell | " + " | ".join(f"{region} median % | worst %" for region in REGIONS) + " |",
              "| ---: | --- | " + " | ".join("---: | ---:" for _ in REGIONS) + " |"]
    for width, rows in results["width"].items():
        used = "yes" if any(abs(width - w) <= MATCH for w in cells) else "no"
        lines.append(f"| {width:g} | {used} | " + " | ".join(f"{percent(rows[r]['median'])} | "
                                                              f"{percent(rows[r]['worst'])}" for r in REGIONS) + " |")
    lines += ["", "## Histograms over the trained lengths", "",
              "| Relative error (%) | " + " | ".join(REGIONS) + " |", "| --- | " + " | ".join("---:" for _ in REGIONS)
              + " |"]
    for k, edge in enumerate(PERCENT_EDGES):
        label = f"{edge:g} to {PERCENT_EDGES[k + 1]:g}" if k + 1 < len(PERCENT_EDGES) else f"{edge:g} and above"
        lines.append(f"| {label} | " + " | ".join(str(results["histogram"][r][k]) for r in REGIONS) + " |")
    lines += ["", "| Error below the floor (decades) | points |", "| --- | ---: |"]
    for k, edge in enumerate(DECADE_EDGES):
        label = f"{edge:g} to {DECADE_EDGES[k + 1]:g}" if k + 1 < len(DECADE_EDGES) else f"{edge:g} and above"
        lines.append(f"| {label} | {results['histogram']['below the floor'][k]} |")
    lines += ["", "## Figures to reach", "",
              "A missed figure stands in `signoff/pending` under the key given here."]
    if not in_cells:
        lines[-1] += " No cell uses this device, so every trained width counts as a cell width."
    lines += ["",
              "| Key | Figure | Measured (largest over the cell widths) | Met |", "| --- | --- | --- | --- |"]
    for entry in results["targets"]:
        lines.append(f"| `{row_key(model.device, entry['target'])}` | {entry['target'].text()} | "
                     f"{value_text(entry)} | {'yes' if entry['met'] else 'no'} |")
    lines += ["", "## Gross-error gate", "",
              f"Every held-out point of a trained geometry at or above the floor must lie within a factor of "
              f"{FACTOR:g} of ngspice. {len(gross)} of {int((points.trained & points.above).sum())} such points "
              f"do not.", ""]
    for k in gross[:WORST_LISTED]:
        lines.append(f"- {points.where(k)}")
    lines += ["", f"Made by `{command_line}`.", ""]
    return "\n".join(lines)


def plot(points, short, folder):
    """Histograms of the relative error per region and of the decades below the floor, as one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, len(REGIONS) + 1, figsize=(16, 3.6))
    bins = np.logspace(-4, 1, 51)
    for axis, region in zip(axes, REGIONS):
        values = points.relative[points.trained & points.above & (points.region == region)]
        axis.hist(np.clip(values, bins[0], bins[-1]), bins=bins)
        axis.set_xscale("log")
        axis.set_title(f"{short}, {region}")
        axis.set_xlabel("relative error")
    values = points.decades[points.trained & ~points.above & points.counted]
    axes[-1].hist(np.clip(values, 1e-5, 10), bins=np.logspace(-5, 1, 49))
    axes[-1].set_xscale("log")
    axes[-1].set_title(f"{short}, below the floor")
    axes[-1].set_xlabel("decades")
    figure.tight_layout()
    target = folder / f"heldout_{short}.png"
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target


# CELL-GEOMETRY NETWORKS

CLASSES = REGIONS + ("off-state",)
CLASS_TEXT = {"subthreshold": "subthreshold", "moderate": "moderate inversion", "strong": "strong inversion",
              "off-state": "off-state current", "below the floor": "below the floor"}


@dataclass(frozen=True)
class CellTarget:
    name: str
    region: str             # moderate, strong or off-state
    statistic: str          # median or worst
    bound: float            # relative
    low_vds: bool           # taken over the points below LOW_VDS alone

    def text(self):
        scope = f"inside the cell box at Vds below {LOW_VDS:g} V" if self.low_vds else "inside the cell box"
        return f"{scope}, {CLASS_TEXT[self.region]}, {self.statistic} {100 * self.bound:g}%"


CELL_BOUNDS = (("moderate", 0.005, 0.02), ("strong", 0.003, 0.01), ("off-state", 0.02, 0.05))
CELL_CLASSES = tuple(region for region, *_ in CELL_BOUNDS)
CELL_TARGETS = tuple(CellTarget(f"{'low-vds-' if low else ''}{region}-{statistic}", region, statistic, bound, low)
                     for low in (False, True) for region, median, worst in CELL_BOUNDS
                     for statistic, bound in (("median", median), ("worst", worst)))


def off_gate(vgs):
    vgs = np.asarray(vgs, dtype=float)
    return (vgs >= OFF_GATE[0] - SLACK) & (vgs <= OFF_GATE[1] + SLACK)


def cell_classes(points, vdd):
    """Masks of the cell box, of Vds below LOW_VDS and of every class of point, nfet sense.

    The points must come from evaluate with the network's floor F as the loss floor, since the
    off-state class takes the points at or above F per square.
    """
    classes = {"inside": box.in_cell(points.vgs, points.vds, points.vbs, vdd),
               "low": np.asarray(points.vds, dtype=float) < LOW_VDS}
    for region in REGIONS:
        classes[region] = points.trained & points.above & (points.region == region)
    classes["off-state"] = points.trained & off_gate(points.vgs) & points.counted
    classes["below the floor"] = points.trained & ~points.above & points.counted
    return classes


def measure_cell(points, classes, target, relative=None):
    """A cell-box figure over its class, with the point count and the index of the worst point."""
    chosen = classes["inside"] & classes[target.region]
    if target.low_vds:
        chosen &= classes["low"]
    index = np.flatnonzero(chosen)
    if not len(index):
        return {"target": target, "value": None, "count": 0, "index": None, "met": False}
    values = (points.relative if relative is None else np.asarray(relative, dtype=float))[index]
    if target.statistic == "median":
        value, worst = float(np.median(values)), None
    else:
        worst = int(index[np.argmax(values)])
        value = float(values.max())
    return {"target": target, "value": value, "count": int(len(index)), "index": worst,
            "met": bool(value <= target.bound)}


def cell_table(points, classes, scope):
    """Errors per class in one part of the box, over all points, below LOW_VDS and per Vbs band."""
    rows = {}
    for name in CLASSES + ("below the floor",):
        values = points.decades if name == "below the floor" else points.relative
        chosen = scope & classes[name]
        rows[name] = {"all": summary(values[chosen]), "low": summary(values[chosen & classes["low"]])}
        for band, *_ in BANDS:
            rows[name][band] = summary(values[chosen & (points.band == band)])
    return rows


def cell_figures(points, classes, compared=None):
    """Tables inside and outside the cell box, the figures to reach, and the compared network's."""
    result = {"inside": cell_table(points, classes, classes["inside"]),
              "outside": cell_table(points, classes, ~classes["inside"]),
              "targets": [measure_cell(points, classes, target) for target in CELL_TARGETS],
              "compared": None}
    if compared is not None:
        result["compared"] = [measure_cell(points, classes, target, compared.relative) for target in CELL_TARGETS]
    return result


def geometry_key(device, geometry, target):
    return f"models:heldout:{kit.device_short(device)}:{network.geometry_name(*geometry)}:{target.name}"


def cell_value_text(entry):
    """A figure's measured value; a class without a held-out point is a figure that cannot be met."""
    if entry["value"] is None:
        return "no held-out point in the class"
    return f"{100 * entry['value']:.3g}% over {entry['count']} points"


def compared_text(entry):
    """A compared network's figure, which is reported and never gated."""
    return f"{cell_value_text(entry)} ({'met' if entry['met'] else 'missed'})"


def carries(reason, text):
    """Whether a row's reason holds the value text as a whole number, so '0.8%' is not found in '10.8%'."""
    return re.search(r"(?<![0-9.])" + re.escape(text), reason) is not None


def geometry_pending_problems(rows, device, geometry, results):
    """Missed cell-box figures without a row, and rows under this geometry's prefix that name none."""
    problems = []
    missed = set()
    for entry in results:
        if entry["met"]:
            continue
        key = geometry_key(device, geometry, entry["target"])
        missed.add(key)
        if key not in rows:
            problems.append(f"{key}: the figure is missed ({cell_value_text(entry)}) and has no row in the "
                            f"pending list")
        elif not carries(rows[key], cell_value_text(entry)):
            problems.append(f"{key}: the row does not carry the measured value {cell_value_text(entry)!r}")
    prefix = geometry_key(device, geometry, CellTarget("", "", "", 0, False))
    for key in sorted(rows):
        if key.startswith(prefix) and key not in missed:
            problems.append(f"{key}: the row names no missed figure; remove it")
    return problems


def cell_row(entry):
    return " | ".join(percent(entry[column]) for column in ("median", "p95", "worst")) + f" | {entry['count']}"


def geometry_report(model, path, points, classes, results, gross, floor, vdd, command_line, compared=None):
    short = kit.device_short(model.device)
    length, width = model.geometry
    limits = box.cell_limits(vdd)
    inside = classes["inside"]
    lines = [f"# Held-out figures of {short} at L = {length:g} um, W = {width:g} um", "",
             f"The cell-geometry network `{path}` ({model.device}, corner {model.corner}, hidden widths "
             f"{list(model.network.hidden)}) against ngspice with the foundry models on the held-out grid of its "
             f"own geometry sweep. The grid holds {len(points.data)} points at Vds > 0, of which "
             f"{int(inside.sum())} lie inside the cell box (Vgs from {limits['vgs'][0]:g} to {limits['vgs'][1]:g} V, "
             f"Vds from {limits['vds'][0]:g} to {limits['vds'][1]:g} V and Vbs from {limits['vbs'][0]:g} to "
             f"{limits['vbs'][1]:g} V, nfet sense with the drain high). Points at Vds = 0 carry no current in "
             f"either model and are left out.", "",
             f"Relative errors are taken where the foundry current is at least {FLOOR:g} A per square (W/L), and "
             f"errors in decades below it down to the network's floor F of {floor:.3g} A per square. Regions follow "
             f"the foundry threshold vth that ngspice reports at each point (moderate inversion is "
             f"{MODERATE[0]:g} V <= Vgs - vth <= {MODERATE[1]:g} V). The off-state class holds the points with Vgs "
             f"from {OFF_GATE[0]:g} V to {OFF_GATE[1]:g} V and a foundry current of at least F per square, with "
             f"its relative error. Each figure is also taken over the points below Vds = {LOW_VDS:g} V alone.", ""]
    for title, part in (("Inside the cell box", "inside"), ("Outside the cell box", "outside")):
        lines += [f"## {title}", "",
                  "Each cell gives the median, 95th percentile and worst relative error in percent (decades for "
                  "the points below the floor) and the point count.", "",
                  f"| Class | all | Vds below {LOW_VDS:g} V | " + " | ".join(band for band, *_ in BANDS) + " |",
                  "| --- | " + " | ".join("---" for _ in range(len(BANDS) + 2)) + " |"]
        for name, cells in results[part].items():
            form = decades if name == "below the floor" else percent
            text = [f"{form(c['median'])} / {form(c['p95'])} / {form(c['worst'])} ({c['count']})" if c["count"]
                    else "(0)" for c in cells.values()]
            lines.append(f"| {CLASS_TEXT[name]} | " + " | ".join(text) + " |")
        lines.append("")
    lines += ["## Figures to reach", "",
              "The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key "
              "given here, with the measured value as this table prints it."]
    header = "| Key | Figure | Measured | Met |"
    rule = "| --- | --- | --- | --- |"
    if compared is not None:
        lines[-1] += (f" The network `{compared[0]}` is measured on the same points beside it and is never "
                      f"gated.")
        header += f" `{compared[0]}` |"
        rule += " --- |"
    lines += ["", header, rule]
    for k, entry in enumerate(results["targets"]):
        row = (f"| `{geometry_key(model.device, model.geometry, entry['target'])}` | {entry['target'].text()} | "
               f"{cell_value_text(entry)} | {'yes' if entry['met'] else 'no'} |")
        if compared is not None:
            row += f" {compared_text(results['compared'][k])} |"
        lines.append(row)
    lines += ["", "The worst point of each worst figure:", ""]
    for entry in results["targets"]:
        if entry["index"] is not None:
            lines.append(f"- {entry['target'].name}: {100 * entry['value']:.3g}% at {points.where(entry['index'])}")
    gated = points.trained & points.above
    lines += ["", "## Gross-error gate", "",
              f"Every held-out point of a trained geometry at or above {FLOOR:g} A per square, inside the cell box "
              f"and outside it, must lie within a factor of {FACTOR:g} of ngspice. {len(gross)} of "
              f"{int(gated.sum())} such points do not, {int(inside[gross].sum())} of "
              f"{int((gated & inside).sum())} inside the cell box and {int((~inside)[gross].sum())} of "
              f"{int((gated & ~inside).sum())} outside it."]
    if compared is not None:
        lines[-1] += (f" The network `{compared[0]}` has {compared[1]} such points on the same grid, which are "
                      f"reported and not gated.")
    if len(gross):
        lines += [""] + [f"- {points.where(k)}" for k in gross[:WORST_LISTED]]
    lines += ["", f"Made by `{command_line}`.", ""]
    return "\n".join(lines)


def geometry_plot(points, classes, short, geometry, folder):
    """Histograms of the relative error per gated class inside the cell box, and of every region outside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = network.geometry_name(*geometry)
    shown = [f"{region} in the cell box" for region in CELL_CLASSES] + ["outside the cell box"]
    figure, axes = plt.subplots(1, len(shown), figsize=(16, 3.8))
    bins = np.logspace(-5, 1, 55)
    outside = ~classes["inside"] & (classes["subthreshold"] | classes["moderate"] | classes["strong"])
    masks = [classes["inside"] & classes[region] for region in CELL_CLASSES] + [outside]
    for axis, title, chosen in zip(axes, shown, masks):
        axis.hist(np.clip(points.relative[chosen], bins[0], bins[-1]), bins=bins)
        axis.set_xscale("log")
        axis.set_title(title)
        axis.set_xlabel("relative error")
    figure.suptitle(f"{short} at L = {geometry[0]:g} um, W = {geometry[1]:g} um")
    figure.tight_layout()
    target = folder / f"heldout_{short}_{name}.png"
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target


def geometry_floor(model, path):
    """The floor F (A per square) that a cell-geometry network was fitted with."""
    value = model.figures.get("loss_floor")
    try:
        floor = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"model file {path} holds no figure 'loss_floor' (found {value!r}), the floor F of the "
                         f"off-state figure") from None
    if not (np.isfinite(floor) and floor > 0):
        raise CheckError(f"model file {path} holds the loss floor {floor!r}, which is not a positive current")
    return floor


def load_geometry_points(model, path, netlists=None, compare=None):
    """The cell-geometry network, and the compared network if any, on its own geometry's held-out grid."""
    from . import sweep

    floor = geometry_floor(model, path)
    length, width = model.geometry
    data = sweep.load_sweep(model.device, model.corner, netlists=netlists, geometry=model.geometry)
    for axis, value in (("l", length), ("w", width)):
        swept = np.asarray(data.axes[axis], dtype=float)
        if len(swept) != 1 or abs(swept[0] - value) > MATCH:
            raise CheckError(f"the geometry sweep of {path} has {axis.upper()} = "
                             f"{', '.join(f'{v:g}' for v in swept)} um, not {value:g} um")
    if data.deck_hash != model.deck_hash:
        print(f"note: {path} was refined on sweep deck {model.deck_hash[:16]}, the current deck is "
              f"{data.deck_hash[:16]}", flush=True)
    vdd = float(data.vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise CheckError(f"the geometry sweep of {path} has the supply {vdd!r} V")
    heldout = fit.nfet_heldout(data)
    elsewhere = ~(member(heldout["l"], [length]) & member(heldout["w"], [width]))
    if elsewhere.any():
        k = int(np.flatnonzero(elsewhere)[0])
        raise CheckError(f"the geometry sweep of {path} holds {int(elsewhere.sum())} held-out points at another "
                         f"geometry, the first at L = {heldout['l'][k]:g} um, W = {heldout['w'][k]:g} um")
    points = evaluate(model, heldout, floor, cell_widths=[width])

    compared = None
    if compare:
        other = network.load_model(compare)
        if other.device != model.device:
            raise CheckError(f"the compared network {compare} holds {other.device}, not {model.device}")
        if not other.trained_geometry(width, length):
            raise CheckError(f"the compared network {compare} was not trained at L = {length:g} um, "
                             f"W = {width:g} um")
        compared = evaluate(other, heldout, floor, cell_widths=[width])
    return points, compared, floor, vdd


def geometry_command(args, model):
    points, compared, floor, vdd = load_geometry_points(model, args.model, args.netlists, args.compare)
    classes = cell_classes(points, vdd)
    results = cell_figures(points, classes, compared)
    gross = gross_errors(points)
    short = kit.device_short(model.device)
    beside = None if compared is None else (args.compare, len(gross_errors(compared)))
    text = geometry_report(model, args.model, points, classes, results, gross, floor, vdd, command_line(args),
                           beside)
    write_or_print(args.report, text)
    if args.plots:
        print(f"wrote {geometry_plot(points, classes, short, model.geometry, args.plots)}")

    failed = False
    for k, entry in enumerate(results["targets"]):
        line = (f"{'met' if entry['met'] else 'MISSED'} {geometry_key(model.device, model.geometry, entry['target'])}: "
                f"{entry['target'].text()}; measured {cell_value_text(entry)}")
        if compared is not None:
            line += f"; {args.compare} {compared_text(results['compared'][k])}"
        print(line)
    if args.pending:
        problems = geometry_pending_problems(pending.read_rows(args.pending), model.device, model.geometry,
                                             results["targets"])
        for problem in problems:
            print(f"pending: {problem}")
        failed |= bool(problems)
    if len(gross):
        inside = int(classes["inside"][gross].sum())
        print(f"gross error: {len(gross)} held-out points of trained geometries above {FLOOR:g} A per square are "
              f"off by more than a factor of {FACTOR:g} ({inside} inside the cell box); the worst at "
              f"{points.where(gross[0])}")
        failed = True
    sys.stdout.flush()
    return 1 if failed else 0


# GUMMEL

GUMMEL_STEP = 0.005             # V between the points of the Vx sweep
GUMMEL_POINTS = 100             # steps on each side of zero, so Vx runs from -0.5 V to +0.5 V
# Each D1 sample carries the network's rounding, a few 1e-15 of D1, which the one-sided slope
# amplifies by 1/SIDE_STEP, while the fit's truncation grows as SIDE_STEP^5. 1 mV balances the two.
SIDE_STEP = 1e-3                # V between the one-sided samples of D1
SIDE_POINTS = 6                 # samples on each side of Vx = 0
SYMMETRY_BOUND = 1e-9           # of the largest |Ids| of a sweep
JUMP_BOUND = 1e-6               # of the largest |D1| or |D2| of a sweep
GATE_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)    # of Vdd, for Vgx
BODY_FRACTIONS = (0.0, -0.5)    # of Vdd, for Vbx
ON_PAIR = GATE_FRACTIONS.index(1.0)     # Vgx = Vdd, Vbx = 0 among the bias pairs
GUMMEL_FIGURES = (
    ("symmetry", "symmetry error", SYMMETRY_BOUND,
     "odd symmetry: Ids(Vx) + Ids(-Vx) reaches {} of the largest current"),
    ("d1_jump", "D1 jump at Vx = 0", JUMP_BOUND, "derivative jump: D1 jumps by {} of its largest value"),
    ("d2_jump", "D2 jump at Vx = 0", JUMP_BOUND, "derivative jump: D2 jumps by {} of its largest value"),
)


def bias_pairs(vdd):
    """(Vgx, Vbx) of every sweep in V, nfet sense."""
    return [(gate * vdd, body * vdd) for body in BODY_FRACTIONS for gate in GATE_FRACTIONS]


def gummel_sweep():
    """Vx of the sweep as integers times the step, so the point at -x is exactly the negation of x."""
    return np.arange(-GUMMEL_POINTS, GUMMEL_POINTS + 1) * GUMMEL_STEP


def side_weights(count=SIDE_POINTS):
    """Weights that take samples at 1..count steps from zero to the value and the slope (per step) at zero
    of the polynomial through them."""
    nodes = range(1, count + 1)
    value, slope = [], []
    for k in nodes:
        others = [j for j in nodes if j != k]
        denominator = int(np.prod([k - j for j in others]))
        value.append(int(np.prod([-j for j in others])) / denominator)
        slope.append(sum(int(np.prod([-j for j in others if j != i])) for i in others) / denominator)
    return np.array(value), np.array(slope)


def one_sided(samples, step):
    """Value and slope at zero from samples at 1..K steps away, step being signed.

    The weights act on the differences to the nearest sample, so equal samples give exactly
    their value and a slope of exactly zero.
    """
    value_weights, slope_weights = side_weights(len(samples))
    offsets = samples - samples[0]
    return samples[0] + value_weights @ offsets, (slope_weights @ offsets) / step


def relative_to(difference, largest):
    if largest == 0:
        return 0.0 if difference == 0 else np.inf
    return float(difference / largest)


def gummel_figures(current, where):
    """Figures of one sweep, from current(vx) -> (ids, d1) in the nfet sense with d1 = dIds/dVx."""
    vx = gummel_sweep()
    side = np.arange(1, SIDE_POINTS + 1) * SIDE_STEP
    points = np.concatenate([vx, side, -side])
    ids, d1 = (np.asarray(part, dtype=float) for part in current(points))
    if ids.shape != points.shape or d1.shape != points.shape:
        raise CheckError(f"the current at {where} has the shapes {ids.shape} and {d1.shape}, expected "
                         f"{points.shape}")
    bad = np.flatnonzero(~(np.isfinite(ids) & np.isfinite(d1)))
    if len(bad):
        k = bad[0]
        raise CheckError(f"the current is not finite at {where}, Vx = {points[k]:.4g} V: Ids = {ids[k]!r} A, "
                         f"dIds/dVx = {d1[k]!r} S")

    count = len(vx)
    sweep_ids, sweep_d1 = ids[:count], d1[:count]
    d1_right, d2_right = one_sided(d1[count:count + SIDE_POINTS], SIDE_STEP)
    d1_left, d2_left = one_sided(d1[count + SIDE_POINTS:], -SIDE_STEP)
    d2 = (sweep_d1[2:] - sweep_d1[:-2]) / (2 * GUMMEL_STEP)
    largest_d1 = max(np.abs(d1).max(), abs(d1_right), abs(d1_left))
    largest_d2 = max(np.abs(d2).max(), abs(d2_right), abs(d2_left))
    result = {"symmetry": relative_to(np.abs(sweep_ids + sweep_ids[::-1]).max(), np.abs(sweep_ids).max()),
              "d1_jump": relative_to(abs(d1_right - d1_left), largest_d1),
              "d2_jump": relative_to(abs(d2_right - d2_left), largest_d2),
              "d1_zero": float(sweep_d1[GUMMEL_POINTS]),
              "d1_sides": (float(d1_left), float(d1_right)), "d2_sides": (float(d2_left), float(d2_right)),
              "vx": vx, "ids": sweep_ids, "d1": sweep_d1, "d2": d2}
    for name, title, *_ in GUMMEL_FIGURES:
        if np.isnan(result[name]):
            raise CheckError(f"the {title} at {where} cannot be computed, the current overflows")
    return result


def model_current(model, vgx, vbx, width, length):
    """current(vx) of a network at one bias pair and geometry, in the nfet sense, for gummel_figures."""
    sense = model.polarity

    def current(vx):
        half = sense * np.asarray(vx, dtype=float) / 2
        ids, jac = model.current(half, sense * vgx, -half, sense * vbx, width, length)
        return sense * ids, 0.5 * (jac[0] - jac[2])

    return current


def model_currents(model, vdd):
    """Every trained geometry of a network with the current of each bias pair."""
    return [((float(length), float(width)),
             [(pair, model_current(model, *pair, float(width), float(length))) for pair in bias_pairs(vdd)])
            for length in model.lengths for width in model.widths]


def pair_text(pair):
    return f"Vgx = {pair[0]:g} V, Vbx = {pair[1]:g} V"


def place_text(geometry, pair):
    return f"L = {geometry[0]:g} um, W = {geometry[1]:g} um, {pair_text(pair)}"


def severity(sweep):
    """The largest ratio of a sweep's figures to their bounds."""
    return max(sweep[name] / bound for name, _, bound, _ in GUMMEL_FIGURES)


def greatest(values):
    """Index of the greatest value, the first of equal ones."""
    best = 0
    for k, value in enumerate(values):
        if value > values[best]:
            best = k
    return best


def gummel_measure(geometries):
    """Figures per geometry from [((L, W), [((Vgx, Vbx), current), ...]), ...], with the worst bias pair
    of each figure and the pair of the largest figure against its bound."""
    results = []
    for geometry, currents in geometries:
        pairs = [pair for pair, _ in currents]
        sweeps = [gummel_figures(current, place_text(geometry, pair)) for pair, current in currents]
        worst = {name: greatest([sweep[name] for sweep in sweeps]) for name, *_ in GUMMEL_FIGURES}
        results.append({"geometry": geometry, "pairs": pairs, "sweeps": sweeps, "worst": worst,
                        "worst_pair": greatest([severity(sweep) for sweep in sweeps])})
    return results


def figure_of(entry, name):
    return entry["sweeps"][entry["worst"][name]][name]


def worst_geometry(results, name=None):
    """Index of the geometry with the greatest figure, or with the greatest figure against its bound."""
    if name is None:
        return greatest([severity(entry["sweeps"][entry["worst_pair"]]) for entry in results])
    return greatest([figure_of(entry, name) for entry in results])


def gummel_summary(results):
    """One printed line per figure, with its worst value and bound, and D1(0) at the worst pair."""
    lines = []
    for name, title, bound, _ in GUMMEL_FIGURES:
        entry = results[worst_geometry(results, name)]
        value = figure_of(entry, name)
        lines.append(f"{'met' if value < bound else 'MISSED'} {title}: worst {value:.3g} at "
                     f"{place_text(entry['geometry'], entry['pairs'][entry['worst'][name]])}, bound below {bound:g}")
    entry = results[worst_geometry(results)]
    pair = entry["worst_pair"]
    lines.append(f"D1(0) = {entry['sweeps'][pair]['d1_zero']:.6e} S at the worst bias pair, "
                 f"{place_text(entry['geometry'], entry['pairs'][pair])}")
    return lines


def gummel_failures(results):
    """A line for each figure past its bound, at its worst geometry and bias pair."""
    lines = []
    for name, _, bound, failure in GUMMEL_FIGURES:
        failing = [entry for entry in results if not figure_of(entry, name) < bound]
        if failing:
            entry = failing[worst_geometry(failing, name)]
            lines.append(failure.format(f"{figure_of(entry, name):.3g}") + f", bound below {bound:g}, at "
                         f"{place_text(entry['geometry'], entry['pairs'][entry['worst'][name]])} "
                         f"({len(failing)} of {len(results)} geometries fail)")
    return lines


def gummel_report(model, path, vdd, results, command_line):
    short = kit.device_short(model.device)
    lines = [f"# Gummel symmetry of {short}", "",
             f"The network `{path}` ({model.device}, corner {model.corner}) is swept in Vx from "
             f"{-GUMMEL_POINTS * GUMMEL_STEP:g} V to {GUMMEL_POINTS * GUMMEL_STEP:g} V in {1e3 * GUMMEL_STEP:g} mV "
             f"steps, with Vd = Vx/2, Vs = -Vx/2 and the gate and body held at Vgx and Vbx against the channel "
             f"midpoint. Every trained geometry is swept at each pair of Vgx in "
             f"{{{', '.join(f'{g:g}' for g in GATE_FRACTIONS)}}} Vdd and Vbx in "
             f"{{{', '.join(f'{b:g}' for b in BODY_FRACTIONS)}}} Vdd, with Vdd = {vdd:g} V from the corner's "
             f"Liberty header. Voltages and currents are in the nfet sense.", "",
             f"D1 is dIds/dVx from the network's analytic Jacobian. Its one-sided limits at Vx = 0 come from "
             f"{SIDE_POINTS} samples on each side, {1e3 * SIDE_STEP:g} mV apart, through which a polynomial is "
             f"evaluated and differentiated at zero. That gives D1(0+), D1(0-), D2(0+) and D2(0-). D2 over the "
             f"sweep is taken by central differences of D1.", "",
             "| Figure | Definition | Bound |", "| --- | --- | --- |",
             f"| symmetry error | largest magnitude of Ids(Vx) + Ids(-Vx) over the largest magnitude of Ids | "
             f"below {SYMMETRY_BOUND:g} |",
             f"| D1 jump | magnitude of D1(0+) - D1(0-) over the largest magnitude of D1 | below {JUMP_BOUND:g} |",
             f"| D2 jump | magnitude of D2(0+) - D2(0-) over the largest magnitude of D2 | below {JUMP_BOUND:g} |",
             "",
             "## Per geometry", "",
             "Each figure is the worst over the bias pairs, given with the pair (Vgx, Vbx in V) where it lies. "
             "The worst pair of a geometry is the one whose largest figure stands highest against its bound, "
             "and D1(0) is the conductance at Vds = 0 there.", "",
             "| L (um) | W (um) | symmetry error | at | D1 jump | at | D2 jump | at | worst pair | D1(0) (S) | met |",
             "| ---: | ---: | ---: | --- | ---: | --- | ---: | --- | --- | ---: | --- |"]
    for entry in results:
        cells = []
        for name, *_ in GUMMEL_FIGURES:
            pair = entry["pairs"][entry["worst"][name]]
            cells += [f"{figure_of(entry, name):.3g}", f"{pair[0]:g}, {pair[1]:g}"]
        pair = entry["worst_pair"]
        met = all(figure_of(entry, name) < bound for name, _, bound, _ in GUMMEL_FIGURES)
        lines.append(f"| {entry['geometry'][0]:g} | {entry['geometry'][1]:g} | " + " | ".join(cells) +
                     f" | {entry['pairs'][pair][0]:g}, {entry['pairs'][pair][1]:g} | "
                     f"{entry['sweeps'][pair]['d1_zero']:.6e} | {'yes' if met else 'no'} |")
    failures = gummel_failures(results)
    lines += ["", "## Result", ""]
    lines += [f"- {line}" for line in gummel_summary(results) + failures]
    if not failures:
        lines += ["", "Every figure of every geometry is below its bound."]
    lines += ["", f"Made by `{command_line}`.", ""]
    return "\n".join(lines)


def gummel_plot(results, title, name, folder):
    """Ids, D1 and D2 against Vx at the worst pair of the worst geometry and at its on-state pair."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = results[worst_geometry(results)]
    shown = [entry["worst_pair"]] + ([ON_PAIR] if ON_PAIR != entry["worst_pair"] and ON_PAIR < len(entry["pairs"])
                                     else [])
    figure, axes = plt.subplots(1, 3, figsize=(14, 3.8))
    for k in shown:
        sweep = entry["sweeps"][k]
        label = ("worst, " if k == entry["worst_pair"] else "") + pair_text(entry["pairs"][k])
        axes[0].plot(sweep["vx"], sweep["ids"], label=label)
        axes[1].plot(sweep["vx"], sweep["d1"], label=label)
        axes[2].plot(sweep["vx"][1:-1], sweep["d2"], label=label)
    for axis, quantity in zip(axes, ("Ids (A)", "D1 = dIds/dVx (S)", "D2 = d2Ids/dVx2 (A/V^2)")):
        axis.set_xlabel("Vx (V)")
        axis.set_ylabel(quantity)
        axis.legend(fontsize=7)
    figure.suptitle(f"{title} at L = {entry['geometry'][0]:g} um, W = {entry['geometry'][1]:g} um")
    figure.tight_layout()
    target = folder / f"gummel_{name}.png"
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target


def gummel_command_line(args):
    words = ["basefetnet", "gummel", args.model]
    for option in ("report", "plots"):
        if getattr(args, option, None):
            words += [f"--{option}", getattr(args, option)]
    return " ".join(shlex.quote(w) for w in words)


def gummel_command(args):
    model = network.load_model(args.model)
    vdd = float(kit.Kit().header(model.corner).nom_voltage)
    if not (np.isfinite(vdd) and vdd > 0):
        raise CheckError(f"the Liberty header of corner {model.corner} gives the supply {vdd!r} V")
    try:
        results = gummel_measure(model_currents(model, vdd))
    except CheckError as error:
        raise CheckError(f"{args.model}: {error}") from None

    short = kit.device_short(model.device)
    name = short if model.geometry is None else f"{short}_{network.geometry_name(*model.geometry)}"
    write_or_print(args.report, gummel_report(model, args.model, vdd, results, gummel_command_line(args)))
    print(f"wrote {gummel_plot(results, short, name, args.plots)}")
    failures = gummel_failures(results)
    for line in gummel_summary(results) + failures:
        print(line)
    sys.stdout.flush()
    return 1 if failures else 0


def register_gummel(subparsers):
    parser = subparsers.add_parser("gummel", help="odd symmetry of a network's current in Vds and the jumps of its "
                                                  "derivatives at Vds = 0")
    parser.add_argument("model", help="model file, e.g. models/nfet_01v8.npz or models/nfet_01v8/L0.15_W0.65.npz")
    parser.add_argument("--report", help="write the report here instead of printing it")
    parser.add_argument("--plots", default="build/gummel", help="folder for the plot (default: build/gummel)")
    parser.set_defaults(func=gummel_command)


# MONOTONIC

DENSE_STEPS = 4             # intervals of the dense grid in every interval of the sweep's voltage axes
LENGTH_STEPS = 3            # lengths taken between neighbouring sweep lengths, evenly spaced in ln L
SIGN_FRACTION = 0.01        # of the larger foundry current, up to which a length pair's sign is not compared
LENGTH_APART = 0.1          # a length pair is compared only inside one kit bin and this far apart, relative
MONOTONIC_CHUNK = 65536     # points per model evaluation
FIRST_LISTED = 5            # violating points listed per count
LOW_VDS_TEXT = (f"Vds below {LOW_VDS:g} V", f"Vds at or above {LOW_VDS:g} V")
FLOOR_TEXT = (f"Ids below {FLOOR:g} A per square", f"Ids at or above {FLOOR:g} A per square")


class Tally:
    """Violations of one kind and the points where they were looked for, per row (a length or a pair of
    lengths), width, Vbs band, side of LOW_VDS and side of FLOOR (0 below, 1 at or above)."""

    def __init__(self, rows, widths):
        self.bad = np.zeros((rows, widths, len(BANDS), 2, 2), dtype=np.int64)
        self.total = np.zeros_like(self.bad)
        self.zero = 0               # violations where the derivative is exactly zero
        self.skipped = 0            # points not compared, for the length count
        self.pairs = {}             # row of each length pair that is not compared, and why
        self.first = []             # the first violating points in grid order, as texts
        self.first_above = []       # the same at or above FLOOR

    def add(self, row, width, part, violated, slope, texts):
        """One block of points in grid order.

        part is 4 * band + 2 * side of LOW_VDS + side of FLOOR for each point, violated a mask, slope
        the derivative, and texts(k) describes the k-th point.
        """
        cells = (len(BANDS), 2, 2)
        self.total[row, width] += np.bincount(part, minlength=np.prod(cells)).reshape(cells)
        self.bad[row, width] += np.bincount(part[violated], minlength=np.prod(cells)).reshape(cells)
        self.zero += int(np.sum(slope[violated] == 0))
        for listed, chosen in ((self.first, violated), (self.first_above, violated & (part % 2 == 1))):
            listed += [texts(k) for k in np.flatnonzero(chosen)[:FIRST_LISTED - len(listed)]]

    def text(self, chosen=(Ellipsis,)):
        return f"{int(self.bad[chosen].sum())} of {int(self.total[chosen].sum())} points"


def in_bounds(values, bounds):
    return (values >= bounds[0] - SLACK) & (values <= bounds[1] + SLACK)


def dense_axis(values, bounds):
    """A sweep axis with evenly spaced values inserted between neighbours, the values outside bounds left out."""
    values = np.asarray(values, dtype=float)
    parts = [np.linspace(low, high, DENSE_STEPS + 1)[:-1] for low, high in zip(values[:-1], values[1:])]
    dense = np.concatenate(parts + [values[-1:]])
    return dense[in_bounds(dense, bounds)]


def lengths_between(low, high):
    """LENGTH_STEPS lengths strictly between two lengths, evenly spaced in ln L."""
    share = np.arange(1, LENGTH_STEPS + 1) / (LENGTH_STEPS + 1)
    return np.exp(np.log(low) + share * np.log(high / low))


def band_index(vbs):
    labels = band_of(vbs)
    names = [band for band, *_ in BANDS]
    return np.array([names.index(label) for label in labels], dtype=np.int64)


def monotonic_grid(model, path, netlists=None):
    """The training grid of the network's own sweep in the nfet sense, every geometry of it trained."""
    from . import sweep

    data = sweep.load_sweep(model.device, model.corner, netlists=netlists, geometry=model.geometry)
    if data.deck_hash != model.deck_hash:
        print(f"note: {path} was trained on sweep deck {model.deck_hash[:16]}, the current deck is "
              f"{data.deck_hash[:16]}", flush=True)
    grid = fit.nfet_grid(data)
    if not (np.isfinite(grid.vdd) and grid.vdd > 0):
        raise CheckError(f"the sweep of {path} has the supply {grid.vdd!r} V")
    for length in grid.lengths:
        for width in grid.widths:
            if not model.trained_geometry(width, length):
                raise CheckError(f"the sweep of {path} holds L = {length:g} um, W = {width:g} um, at which the "
                                 f"network was not trained (lengths {', '.join(f'{v:g}' for v in model.lengths)} "
                                 f"um, widths {', '.join(f'{v:g}' for v in model.widths)} um)")
    return grid


def dense_axes(grid):
    limits = box.limits(grid.vdd)
    axes = {name: dense_axis(getattr(grid, name), limits[name]) for name in ("vgs", "vds", "vbs")}
    for name, values in axes.items():
        if not len(values):
            raise CheckError(f"the sweep's {name} axis has no value inside the voltage box "
                             f"({limits[name][0]:g} to {limits[name][1]:g} V)")
    return axes


def bias_text(length, width, vgs, vds, vbs):
    return (f"L = {length:.4g} um, W = {width:g} um, Vgs = {vgs:.4g} V, Vds = {vds:.4g} V, Vbs = {vbs:.4g} V "
            f"(nfet sense)")


def voltage_counts(model, grid, axes):
    """Points where dIds/dVgs <= 0 at Vds > 0, and where dIds/dVds <= 0, on the dense grid."""
    vgs, vds, vbs = axes["vgs"], axes["vds"], axes["vbs"]
    shape = (len(vbs), len(vgs), len(vds))
    size = int(np.prod(shape))
    band = band_index(vbs)
    side = (vds >= LOW_VDS).astype(np.int64)
    floor = FLOOR * grid.widths[None, :] / grid.lengths[:, None]
    tallies = {kind: Tally(len(grid.lengths), len(grid.widths)) for kind in ("vgs", "vds")}
    for row, length in enumerate(grid.lengths):
        for column, width in enumerate(grid.widths):
            for start in range(0, size, MONOTONIC_CHUNK):
                b, g, d = np.unravel_index(np.arange(start, min(start + MONOTONIC_CHUNK, size)), shape)
                ids, jac = fit.model_nfet_current(model, vgs[g], vds[d], vbs[b], width, length)
                part = 4 * band[b] + 2 * side[d] + (ids >= floor[row, column])
                for kind, derivative, chosen, name in (("vgs", jac[1], np.flatnonzero(vds[d] > 0), "dIds/dVgs"),
                                                       ("vds", jac[0], np.arange(len(d)), "dIds/dVds")):
                    slope = derivative[chosen]

                    def texts(k):
                        i = chosen[k]
                        return (f"{bias_text(length, width, vgs[g[i]], vds[d[i]], vbs[b[i]])}: {name} = "
                                f"{slope[k]:.4g} S, Ids = {ids[i]:.4g} A")

                    tallies[kind].add(row, column, part[chosen], ~(slope > 0), slope, texts)
    return tallies


def length_slope(model, vgs, vds, vbs, width, length):
    """dIds/dL (A per um) and Ids in the nfet sense at source 0 V, through the network's ln L input."""
    from . import features

    ids, _ = fit.model_nfet_current(model, vgs, vds, vbs, width, length)
    p = model.polarity
    x, _, _ = features.features(p * np.asarray(vds), p * np.asarray(vgs), 0.0, p * np.asarray(vbs), width, length,
                                p, model.scaling)
    _, cache = model.network.forward(model.theta, x)
    column = features.NAMES.index("lnl")
    return ids * model.network.input_jacobian(cache)[:, column] * model.scaling.scale[column] / length, ids


def bin_of(length, bins):
    """Index of the kit length bin (by lower edges in um) that holds a length."""
    return int(np.searchsorted(np.asarray(bins, dtype=float), length + MATCH, side="right")) - 1


def pair_reason(shorter, longer, bins):
    """Why a pair of neighbouring sweep lengths is not compared, or None when it is.

    The kit's current steps at every bin edge and its slope in L changes sign inside a bin, so
    only lengths of one bin that lie more than LENGTH_APART apart are compared.
    """
    if bin_of(shorter, bins) != bin_of(longer, bins):
        return "the lengths lie in different kit bins"
    if longer <= shorter * (1 + LENGTH_APART):
        return f"the lengths lie within {100 * LENGTH_APART:g}% of each other"
    return None


def length_counts(model, grid, bins):
    """Dense-length points where the sign of dIds/dL differs from the foundry sweep's between two lengths
    of one kit bin (bins are the lower edges in um)."""
    limits = box.limits(grid.vdd)
    kept = [in_bounds(grid.vbs, limits["vbs"]), in_bounds(grid.vgs, limits["vgs"]),
            in_bounds(grid.vds, limits["vds"]) & (grid.vds > 0)]
    chosen = np.ix_(*kept)
    vbs, vgs, vds = (values[chosen].ravel() for values in np.meshgrid(grid.vbs, grid.vgs, grid.vds, indexing="ij"))
    part = 4 * band_index(vbs) + 2 * (vds >= LOW_VDS)
    tally = Tally(len(grid.lengths) - 1, len(grid.widths))
    for row, (shorter, longer) in enumerate(zip(grid.lengths[:-1], grid.lengths[1:])):
        reason = pair_reason(shorter, longer, bins)
        if reason is not None:
            tally.pairs[row] = reason
            continue
        for length in lengths_between(shorter, longer):
            for column, width in enumerate(grid.widths):
                before = grid.ids[row, column][chosen].ravel()
                after = grid.ids[row + 1, column][chosen].ravel()
                compared = np.abs(after - before) > SIGN_FRACTION * np.maximum(np.abs(before), np.abs(after))
                tally.skipped += int(np.sum(~compared))
                index = np.flatnonzero(compared)
                slope, ids = length_slope(model, vgs[index], vds[index], vbs[index], width, length)

                def texts(k):
                    i = index[k]
                    return (f"{bias_text(length, width, vgs[i], vds[i], vbs[i])}: dIds/dL = {slope[k]:.4g} A/um, "
                            f"Ids = {ids[k]:.4g} A; ngspice {before[i]:.4g} A at L = {shorter:g} um and "
                            f"{after[i]:.4g} A at L = {longer:g} um")

                violated = ~(np.sign(slope) == np.sign(after - before)[index])
                above = ids >= FLOOR * width / length
                tally.add(row, column, part[index] + above, violated, slope, texts)
    if not tally.total.sum():
        raise CheckError(f"no pair of neighbouring sweep lengths of one kit bin, more than "
                         f"{100 * LENGTH_APART:g}% apart, has foundry currents that differ by more than "
                         f"{100 * SIGN_FRACTION:g}% at any bias point, so the length count compares nothing")
    return tally


def monotonic_counts(model, grid, bins):
    axes = dense_axes(grid)
    tallies = voltage_counts(model, grid, axes)
    tallies["length"] = length_counts(model, grid, bins) if model.geometry is None else None
    return axes, tallies


# MONOTONIC PENDING ROWS

def monotonic_key(model, kind):
    words = ["models", "monotonic", kit.device_short(model.device)]
    if model.geometry is not None:
        words.append(network.geometry_name(*model.geometry))
    return ":".join(words + [kind])


def monotonic_pending_problems(rows, model, tallies):
    """Non-zero Vds and length counts without a row carrying them, and this network's rows that stand for none."""
    problems = []
    counted = set()
    for kind in ("vds", "length"):
        tally = tallies.get(kind)
        key = monotonic_key(model, kind)
        if tally is None or not tally.bad.sum():
            continue
        counted.add(key)
        if key not in rows:
            problems.append(f"{key}: the {kind} count is {tally.text()} and has no row in the pending list")
        elif not carries(rows[key], tally.text()):
            problems.append(f"{key}: the row does not carry the measured count {tally.text()!r}")
    prefix = monotonic_key(model, "")
    for key in sorted(rows):
        kind = key[len(prefix):]
        if not key.startswith(prefix) or key in counted or (model.geometry is None and geometry_row(kind)):
            continue
        if kind == "vgs":
            problems.append(f"{key}: a Vgs violation fails the command and never stands in the pending list; "
                            f"remove it")
        elif tallies.get(kind) is not None:
            problems.append(f"{key}: the {kind} count is {tallies[kind].text()}, so the row stands for nothing; "
                            f"remove it")
        else:
            problems.append(f"{key}: the row names no count of this network; remove it")
    return problems


# MONOTONIC REPORT

MONOTONIC_TEXT = {"vgs": ("Vgs", "dIds/dVgs <= 0 at Vds > 0", "must be zero"),
                  "vds": ("Vds", "dIds/dVds <= 0, Vds = 0 included", "counted"),
                  "length": ("Length", "sign of dIds/dL differs from the foundry sweep's", "counted")}


def monotonic_command_line(args):
    words = ["basefetnet", "monotonic", args.model]
    for option in ("netlists", "pending", "report"):
        if getattr(args, option, None):
            words += [f"--{option}", getattr(args, option)]
    return " ".join(shlex.quote(w) for w in words)


def monotonic_report(model, path, grid, axes, tallies, command_line, bins=()):
    short = kit.device_short(model.device)
    limits = box.limits(grid.vdd)
    sizes = ", ".join(f"{name.capitalize()} {len(getattr(grid, name))} to {len(axes[name])} values"
                      for name in ("vgs", "vds", "vbs"))
    title = f"# Monotonic counts of {short}"
    source = "the training grid of its sweep"
    if model.geometry is not None:
        title += f" at L = {model.geometry[0]:g} um, W = {model.geometry[1]:g} um"
        source = "the training grid of its own geometry sweep"
    points = len(grid.lengths) * len(grid.widths) * len(axes["vgs"]) * len(axes["vds"]) * len(axes["vbs"])
    lines = [title, "",
             f"The network `{path}` ({model.device}, corner {model.corner}, hidden widths "
             f"{list(model.network.hidden)}) is evaluated on a grid {DENSE_STEPS} times denser than {source}, in the "
             f"nfet sense with the source at 0 V. Each voltage axis of the sweep has {DENSE_STEPS - 1} evenly spaced "
             f"values inserted between neighbours and is kept inside the voltage box (Vgs from {limits['vgs'][0]:g} "
             f"to {limits['vgs'][1]:g} V, Vds from {limits['vds'][0]:g} to {limits['vds'][1]:g} V, Vbs from "
             f"{limits['vbs'][0]:g} to {limits['vbs'][1]:g} V). This takes {sizes}. The grid is taken at every "
             f"trained length ({', '.join(f'{v:g}' for v in grid.lengths)} um) and width "
             f"({', '.join(f'{v:g}' for v in grid.widths)} um), {points} points in all. The derivatives are the "
             f"analytic Jacobian of the model.", ""]
    if tallies["length"] is not None:
        lines += [f"A pair of neighbouring sweep lengths is compared only when both lie in one of the kit's length "
                  f"bins ({', '.join(f'{v:g}' for v in bins)} um at their lower edges) and more than "
                  f"{100 * LENGTH_APART:g}% apart, because the kit's current steps at each bin edge. For each such "
                  f"pair, the foundry sign of dIds/dL is the sign of "
                  f"I(longer) - I(shorter) at every bias point of the sweep with Vds > 0 and every trained width. "
                  f"Where the two currents differ by no more than {100 * SIGN_FRACTION:g}% of the larger, the "
                  f"sign is not compared. The model's dIds/dL is taken from the network's ln L input at "
                  f"{LENGTH_STEPS} lengths evenly spaced in ln L strictly between the two, and "
                  f"{tallies['length'].skipped} points at those lengths were not compared.", ""]
    lines += ["| Count | Violation | Points | Exactly zero | Rule | Pending key |",
              "| --- | --- | ---: | ---: | --- | --- |"]
    for kind, (name, violation, rule) in MONOTONIC_TEXT.items():
        tally = tallies[kind]
        if tally is None:
            lines.append(f"| {name} | {violation} | not applicable, a cell-geometry network has one trained "
                         f"length | | | |")
            continue
        key = "" if kind == "vgs" else f"`{monotonic_key(model, kind)}`"
        lines.append(f"| {name} | {violation} | {tally.text()} | {tally.zero} | {rule} | {key} |")
    lines += ["", "A non-zero Vgs count fails the command. A non-zero Vds or length count stands in "
              "`signoff/pending` under its key, with the count as this table prints it.", ""]

    kinds = [kind for kind in MONOTONIC_TEXT if tallies[kind] is not None]
    header = "| " + " | ".join(MONOTONIC_TEXT[kind][0] for kind in kinds) + " |"
    rule = " | ".join("---:" for _ in kinds) + " |"
    lines += ["## Per region", "", "| Part | " + header[2:], "| --- | " + rule]
    parts = [(text, (Ellipsis, side, slice(None))) for side, text in enumerate(LOW_VDS_TEXT)]
    parts += [(f"Vbs {band}", (slice(None), slice(None), k)) for k, (band, *_) in enumerate(BANDS)]
    parts += [(text, (Ellipsis, above)) for above, text in enumerate(FLOOR_TEXT)]
    for text, chosen in parts:
        lines.append(f"| {text} | " + " | ".join(tallies[kind].text(chosen) for kind in kinds) + " |")
    if len(grid.lengths) > 1:
        lines += ["", "## Per length", "", "| L (um) | Vgs | Vds |", "| ---: | ---: | ---: |"]
        for row, length in enumerate(grid.lengths):
            lines.append(f"| {length:g} | {tallies['vgs'].text((row,))} | {tallies['vds'].text((row,))} |")
    if tallies["length"] is not None:
        lines += ["", "| Lengths (um) | Length |", "| --- | ---: |"]
        for row, (shorter, longer) in enumerate(zip(grid.lengths[:-1], grid.lengths[1:])):
            lines.append(f"| {shorter:g} to {longer:g} | "
                         f"{tallies['length'].pairs.get(row, tallies['length'].text((row,)))} |")
    if len(grid.widths) > 1:
        lines += ["", "## Per width", "", "| W (um) | " + header[2:], "| ---: | " + rule]
        for column, width in enumerate(grid.widths):
            lines.append(f"| {width:g} | " + " | ".join(tallies[kind].text((slice(None), column))
                                                        for kind in kinds) + " |")
    lines += ["", "## First violating points", "",
              f"Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid "
              f"and then where the model's Ids is at least {FLOOR:g} A per square."]
    for kind in kinds:
        for listed, scope in ((tallies[kind].first, ""), (tallies[kind].first_above, f", Ids at or above {FLOOR:g} "
                                                                                       f"A per square")):
            lines += ["", f"{MONOTONIC_TEXT[kind][0]}{scope}:", ""]
            lines += [f"- {text}" for text in listed] or ["- none"]
    lines += ["", f"Made by `{command_line}`.", ""]
    return "\n".join(lines)


def monotonic_command(args):
    model = network.load_model(args.model)
    grid = monotonic_grid(model, args.model, args.netlists)
    bins = kit.Kit().length_bins(model.device)
    axes, tallies = monotonic_counts(model, grid, bins)
    text = monotonic_report(model, args.model, grid, axes, tallies, monotonic_command_line(args), bins)
    write_or_print(args.report, text)

    failed = False
    for kind, (name, violation, _) in MONOTONIC_TEXT.items():
        tally = tallies[kind]
        if tally is None:
            print(f"{kind}: not applicable, a cell-geometry network has one trained length")
        else:
            line = f"{kind}: {tally.text()} with {violation} ({tally.zero} exactly zero)"
            print(line if kind == "vgs" else f"{line}, {monotonic_key(model, kind)}")
    if args.pending:
        problems = monotonic_pending_problems(pending.read_rows(args.pending), model, tallies)
        for problem in problems:
            print(f"pending: {problem}")
        failed |= bool(problems)
    if tallies["vgs"].bad.sum():
        print(f"monotonic: {tallies['vgs'].text()} with Vds > 0 have dIds/dVgs <= 0 "
              f"({tallies['vgs'].zero} exactly zero); the first at {tallies['vgs'].first[0]}")
        failed = True
    sys.stdout.flush()
    return 1 if failed else 0


def register_monotonic(subparsers):
    parser = subparsers.add_parser("monotonic", help="count the points where a network's current falls with Vgs "
                                                     "or Vds, or leaves the foundry sweep's sign of dIds/dL")
    parser.add_argument("model", help="model file, e.g. models/nfet_01v8.npz or models/nfet_01v8/L0.15_W0.65.npz")
    parser.add_argument("--report", help="write the report here instead of printing it")
    parser.add_argument("--pending", help="pending list that must carry every non-zero Vds and length count "
                                          "and no other of this network")
    parser.add_argument("--netlists", help="folder of the C netlists whose widths the sweep holds "
                                           "(default: netlists/c under the project root)")
    parser.set_defaults(func=monotonic_command)


# COMMAND

def load_points(path, netlists=None, model=None):
    from . import sweep

    if model is None:
        model = network.load_model(path)
    data = sweep.load_sweep(model.device, model.corner, netlists=netlists)
    if data.deck_hash != model.deck_hash:
        print(f"note: {path} was fitted on sweep deck {model.deck_hash[:16]}, the current deck is "
              f"{data.deck_hash[:16]}", flush=True)
    try:
        cell_widths = sweep.netlist_widths(netlists, model.device)
    except sweep.SweepError:
        cell_widths = None
        print(f"note: no cell uses {model.device}, so its figures are measured at every trained width", flush=True)
    loss_floor, _ = fit.loss_floor(fit.nfet_grid(data))
    points = evaluate(model, fit.nfet_heldout(data), loss_floor, cell_widths)
    return model, points, loss_floor, cell_widths is not None


def command_line(args):
    words = ["basefetnet", "heldout", args.model]
    for option in ("netlists", "pending", "report", "compare"):
        if getattr(args, option, None):
            words += [f"--{option}", getattr(args, option)]
    return " ".join(shlex.quote(w) for w in words)


def command(args):
    model = network.load_model(args.model)
    if model.geometry is not None:
        return geometry_command(args, model)
    if getattr(args, "compare", None):
        raise CheckError(f"{args.model} is a device network; --compare takes a cell-geometry network's held-out "
                         f"points and applies only to one")

    model, points, loss_floor, in_cells = load_points(args.model, args.netlists, model)
    results = figures(points)
    gross = gross_errors(points)
    short = kit.device_short(model.device)
    text = report(model, args.model, points, results, gross, loss_floor, command_line(args), in_cells)
    write_or_print(args.report, text)
    if args.plots:
        print(f"wrote {plot(points, short, args.plots)}")

    failed = False
    for entry in results["targets"]:
        print(f"{'met' if entry['met'] else 'MISSED'} {row_key(model.device, entry['target'])}: "
              f"{entry['target'].text()}; measured {value_text(entry)}")
    if args.pending:
        problems = pending_problems(pending.read_rows(args.pending), model.device, results["targets"])
        for problem in problems:
            print(f"pending: {problem}")
        failed |= bool(problems)
    if len(gross):
        print(f"gross error: {len(gross)} held-out points of trained geometries above {FLOOR:g} A per square are "
              f"off by more than a factor of {FACTOR:g}; the worst at {points.where(gross[0])}")
        failed = True
    sys.stdout.flush()
    return 1 if failed else 0


def register(subparsers):
    parser = subparsers.add_parser("heldout", help="error histograms of a network on the held-out grid of its sweep")
    parser.add_argument("model", help="model file, e.g. models/nfet_01v8.npz or models/nfet_01v8/L0.15_W0.65.npz")
    parser.add_argument("--report", help="write the report here instead of printing it")
    parser.add_argument("--plots", help="folder for the histogram plot")
    parser.add_argument("--pending", help="pending list that must name every missed figure and no other")
    parser.add_argument("--netlists", help="folder of the C netlists whose widths the sweep holds "
                                           "(default: netlists/c under the project root)")
    parser.add_argument("--compare", metavar="DEVICE_MODEL",
                        help="with a cell-geometry network, another network (the device network) measured on the "
                             "same held-out points and reported beside it, never gated")
    parser.set_defaults(func=command)
    register_gummel(subparsers)
    register_monotonic(subparsers)
