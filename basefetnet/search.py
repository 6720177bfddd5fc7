import concurrent.futures
import math
import shlex
import time
from pathlib import Path

import numpy as np

from . import checks, features, fit, kit, network
from .files import write_or_print

# EQUATION 8
BASE = 4.0              # base factor b
SCALE = 4.0             # scale factor s
SPREAD = 0.2            # of the centre N, the half range of layer one
MINIMUM = 8.0           # least half range of layer one (N_min)
FIRST_WIDTHS = 2        # layer-one widths spread evenly over its range, each with both ends of layer two's
DECIMALS = 9            # an input's values that agree to this many decimals count as one sample
FACTOR = 2.0            # a validation point above 1 nA per square off by more than this misses the bar

FOLDER = Path("build/search")


class SearchError(Exception):
    pass


ERRORS = (SearchError,)


# RANGE

def log_inputs(grid, scaling):
    """Network inputs and ln(Ids/Vds) at the training points with a positive current at Vds > 0."""
    x = fit.grid_inputs(grid, scaling)
    vds = np.broadcast_to(grid.vds, grid.shape)
    chosen = ~fit.validation_mask(grid.shape) & (vds > 0) & (grid.ids > 0)
    if not chosen.any():
        raise SearchError("no training point has a positive current at Vds > 0")
    return x[chosen], np.log(grid.ids[chosen] / vds[chosen])


def sample_counts(x):
    """Distinct values of each input column."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 2 or len(x) == 0:
        raise SearchError(f"inputs must be a non-empty (points, inputs) array, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SearchError("an input value is not finite")
    return np.array([len(np.unique(np.round(column, DECIMALS))) for column in x.T])


def correlations(x, y):
    """Pearson correlation of each input column with y; an input that takes one value has none and counts 0."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or y.shape != (len(x),):
        raise SearchError(f"inputs {x.shape} and outputs {y.shape} do not pair up")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SearchError("an input or output value is not finite")
    if np.ptp(y) == 0:
        raise SearchError("the output takes one value; no input can correlate with it")
    result = []
    for column in x.T:
        if np.ptp(column) == 0:
            result.append(0.0)
        else:
            result.append(float(np.corrcoef(column, y)[0, 1]))
    return np.array(result)


def centre(counts, correlation, base=BASE, scale=SCALE):
    """N of Equation 8, the sum over inputs of log_b(n_i + b) exp(|corr_i| / s)."""
    counts = np.asarray(counts, dtype=float)
    correlation = np.asarray(correlation, dtype=float)
    if counts.shape != correlation.shape or counts.ndim != 1 or len(counts) == 0:
        raise SearchError("every input needs one sample count and one correlation")
    if np.any(counts < 1) or np.any(np.abs(correlation) > 1) or not np.all(np.isfinite(correlation)):
        raise SearchError("sample counts must be at least 1 and correlations within [-1, 1]")
    return float(np.sum(np.log(counts + base) / np.log(base) * np.exp(np.abs(correlation) / scale)))


def search_range(n):
    """Hidden widths of layer one, N +- max(0.2 N, N_min), and of layer two at half of it, as whole neurons."""
    half = max(SPREAD * n, MINIMUM)
    low, high = n - half, n + half
    first = (max(1, math.ceil(low)), max(1, math.floor(high)))
    second = (max(1, math.ceil(low / 2)), max(1, math.floor(high / 2)))
    return {"centre": n, "half": half, "first": first, "second": second}


def candidates(ranges, count=FIRST_WIDTHS):
    """Hidden widths to train: count layer-one widths spread over its range, each with both ends of layer two's."""
    low, high = ranges["first"]
    firsts = sorted({int(round(v)) for v in np.linspace(low, high, count)})
    seconds = sorted(set(ranges["second"]))
    return [(a, b) for a in firsts for b in seconds]


def ladder(ranges, limit):
    """Candidates past the range, k times the top of both layers' ranges for k = 2, 3, ... within the cost limit."""
    top = (ranges["first"][1], ranges["second"][1])
    shapes = []
    k = 2
    while cost((k * top[0], k * top[1])) <= limit:
        shapes.append((k * top[0], k * top[1]))
        k += 1
    return shapes


def meets_bar(result):
    """No validation point at or above 1 nA per square is off by more than a factor of 2."""
    return result["validation"].get("outside_factor_two", 0) == 0 and result["validation"]["above"] > 0


def cost(hidden):
    """Multiply-adds of one network evaluation."""
    return network.Network((len(features.NAMES),) + tuple(hidden) + (1,), features.GROUPS).multiply_adds()


def choose(results, limit):
    """The candidate within the cost limit with the lowest validation loss among those that meet the accuracy
    bar, or among all when none meets it; the cheaper on a tie, then the narrower."""
    eligible = [r for r in results
                if r.get("validation_loss") is not None and np.isfinite(r["validation_loss"]) and r["cost"] <= limit]
    if not eligible:
        raise SearchError(f"no trained candidate is within the cost limit of {limit} multiply-adds")
    meeting = [r for r in eligible if meets_bar(r)]
    return min(meeting or eligible, key=lambda r: (r["validation_loss"], r["cost"], tuple(r["hidden"])))


def plan(grid, scaling):
    """The inputs' counts and correlations, N and the ranges of one grid."""
    x, y = log_inputs(grid, scaling)
    counts = sample_counts(x)
    correlation = correlations(x, y)
    n = centre(counts, correlation)
    return {"counts": counts.tolist(), "correlations": correlation.tolist(), **search_range(n)}


# CANDIDATES

def name_of(hidden):
    return "x".join(str(n) for n in hidden)


def candidate_path(folder, short, hidden):
    return Path(folder) / short / f"hidden_{name_of(hidden)}.npz"


def train_candidate(device, corner, hidden, evaluations, seed, transfer_path, out, command, threads, terms):
    """One candidate fit in its own process; returns the path of its model file."""
    sweep = fit.read_sweep(device, corner)
    transfer = network.load_model(transfer_path) if transfer_path else None
    label = name_of(hidden)

    def progress(count, value):
        print(f"candidate {label}: evaluation {count}: loss {value:.5g}", flush=True)

    model = fit.train(sweep, hidden, evaluations, seed, transfer=transfer, terms=terms,
                      command=f"{command} (candidate {label})", progress=progress, threads=threads)
    model.save(out)
    figures = model.figures
    print(f"candidate {label}: loss {figures['loss']:.5g}, validation loss {figures['validation_loss']:.5g} "
          f"after {figures['evaluations']} evaluations in {figures['seconds']} s", flush=True)
    return str(out)


def summarise(path, hidden, grid_points, cell_widths):
    """Validation and held-out figures of a trained candidate."""
    model = network.load_model(path)
    figures = model.figures
    points = checks.evaluate(model, grid_points["heldout"], grid_points["floor"], cell_widths)
    results = checks.figures(points)
    gross = checks.gross_errors(points)
    return {
        "hidden": list(hidden),
        "cost": cost(hidden),
        "path": str(path),
        "evaluations": figures["evaluations"],
        "seconds": figures["seconds"],
        "loss": figures["loss"],
        "validation_loss": figures["validation_loss"],
        "validation": figures["validation"],
        "heldout": {region: row["all"] for region, row in results["region_band"]["trained lengths"].items()},
        "short_moderate": next((entry["value"] for entry in results["targets"]
                                if entry["target"].name == "l0.15-moderate-median"), None),
        "targets_met": sum(entry["met"] for entry in results["targets"]),
        "targets": len(results["targets"]),
        "gross": int(len(gross)),
        "last_tenth": figures.get("last_tenth"),
    }


def source_models(folder, source, shapes, corner):
    """The transfer source's candidate file of each shape, each checked to hold that shape at the corner."""
    short = kit.device_short(kit.device_from_short(source))
    if not (Path(folder) / short).is_dir():
        raise SearchError(f"transfer source {short} has no search folder {Path(folder) / short}; run its search first")
    paths = {shape: candidate_path(folder, short, shape) for shape in shapes}
    missing = [name_of(shape) for shape, path in paths.items() if not path.is_file()]
    if missing:
        raise SearchError(f"transfer source {short} has no candidate {', '.join(missing)} in {Path(folder) / short}; "
                          "run its search first")
    for shape, path in paths.items():
        model = network.load_model(path)
        if model.corner != corner or tuple(model.network.hidden) != shape:
            raise SearchError(f"transfer source {path} is a {model.corner} network of hidden widths "
                              f"{list(model.network.hidden)}; the search needs {corner} and {list(shape)}")
    return paths


def threads_of(shape, shapes, jobs):
    """Threads of a candidate, its share of the cores in proportion to its cost, at least one."""
    return max(1, math.floor(jobs * cost(shape) / sum(cost(s) for s in shapes)))


def shapes_of(ranges, limit):
    """Candidates inside the range within the cost limit, those above it, and the ladder past the range."""
    inside = candidates(ranges)
    skipped = {shape: f"{cost(shape)} multiply-adds, above the limit" for shape in inside if cost(shape) > limit}
    return [shape for shape in inside if shape not in skipped] + ladder(ranges, limit), skipped


def run(device, corner, evaluations, seed, limit, jobs, folder, source, command, terms=None):
    """Train every candidate in parallel and return the plan, the summaries and the choice.

    With a transfer source the candidates are the source's own, worked out from the source's
    sweep by the same rule, and each starts from the source's candidate of its shape.
    """
    sweep = fit.read_sweep(device, corner)
    grid = fit.nfet_grid(sweep)
    short = kit.device_short(device)
    ranges = plan(grid, fit.scaling_of(grid))
    if source is None:
        shapes, skipped = shapes_of(ranges, limit)
        sources = {shape: None for shape in shapes}
    else:
        source_grid = fit.nfet_grid(fit.read_sweep(kit.device_from_short(source), corner))
        shapes, skipped = shapes_of(plan(source_grid, fit.scaling_of(source_grid)), limit)
        sources = source_models(folder, source, shapes, corner)
    if not shapes:
        raise SearchError(f"no candidate of {short} is within the cost limit of {limit} multiply-adds")
    print(f"{short}: N = {ranges['centre']:.3f}, layer one {ranges['first'][0]} to {ranges['first'][1]}, "
          f"layer two {ranges['second'][0]} to {ranges['second'][1]}; training "
          f"{', '.join(name_of(s) for s in shapes)} on {jobs} cores", flush=True)

    # Training, one process a candidate, the dearest first
    (Path(folder) / short).mkdir(parents=True, exist_ok=True)
    order = sorted(shapes, key=lambda shape: -cost(shape))
    with concurrent.futures.ProcessPoolExecutor(len(shapes)) as pool:
        futures = {shape: pool.submit(train_candidate, device, corner, shape, evaluations, seed, sources[shape],
                                      candidate_path(folder, short, shape), command,
                                      threads_of(shape, shapes, jobs), terms)
                   for shape in order}
        paths = {shape: future.result() for shape, future in futures.items()}

    # Figures of every candidate on the held-out grid
    loss_floor, _ = fit.loss_floor(grid)
    grid_points = {"heldout": fit.nfet_heldout(sweep), "floor": loss_floor}
    cell_widths = cell_widths_of(device)
    first, second = ranges["first"], ranges["second"]
    results = []
    for shape in shapes:
        result = summarise(paths[shape], shape, grid_points, cell_widths)
        result["inside"] = first[0] <= shape[0] <= first[1] and second[0] <= shape[1] <= second[1]
        result["start"] = f"transfer from {kit.device_short(kit.device_from_short(source))}" if source else "seeded"
        results.append(result)
    best = choose(results, limit)
    return {"device": device, "ranges": ranges, "shapes": shapes, "skipped": skipped, "results": results,
            "choice": best, "limit": limit, "evaluations": evaluations, "seed": seed, "source": source}


def cell_widths_of(device):
    from . import sweep

    try:
        return sweep.netlist_widths(None, device)
    except sweep.SweepError:
        return None


# REPORT

def percent(value):
    return "-" if value is None else f"{100 * value:.2f}%"


def report(outcome, command):
    short = kit.device_short(outcome["device"])
    ranges = outcome["ranges"]
    lines = [f"# Width search of {short}", "",
             f"Written by `{command}`, which also wrote the network it chose. Do not edit it by hand.", "",
             "The search follows the lead paper (A Physics-Informed Automatic Neural Network Generation Framework "
             "for Emerging Device Modeling, Section 3) in two steps. Equation 8 gives the centre N from the sample "
             "count n and the correlation with ln(Ids/Vds) of each network input, with base and scale factor "
             f"{BASE:g}. The count is the number of distinct values that the input takes on the training points, "
             "and the correlation is taken over those points (Vds > 0, positive current, validation points left "
             "out). A falling dependence counts as much as a rising one, so the magnitude of the correlation is "
             "used.", "",
             "| Input | Samples | Correlation | log_b(n + b) exp(abs(corr) / s) |", "| --- | ---: | ---: | ---: |"]
    for name, count, value in zip(features.NAMES, ranges["counts"], ranges["correlations"]):
        term = math.log(count + BASE, BASE) * math.exp(abs(value) / SCALE)
        lines.append(f"| {name} | {count} | {value:+.4f} | {term:.3f} |")
    inside = [r for r in outcome["results"] if r["inside"]]
    past = [r for r in outcome["results"] if not r["inside"]]
    lines += ["", f"N is {ranges['centre']:.3f}, and the half range max({SPREAD:g} N, {MINIMUM:g}) is "
              f"{ranges['half']:.3f}. Layer one therefore takes {ranges['first'][0]} to {ranges['first'][1]} neurons "
              f"and layer two {ranges['second'][0]} to {ranges['second'][1]}. Nothing gates on the range.", "",
              f"Step two trains {len(inside)} candidates inside the range (both ends of layer one's range, each with "
              "both ends of layer two's) and "
              f"{len(past)} past it, at k times the top of both ranges for k = 2, 3 and so on while the cost stays "
              f"within the limit of {outcome['limit']:,} multiply-adds per evaluation. Every candidate is trained on "
              f"the training points of the whole sweep for {outcome['evaluations']:,} loss evaluations with seed "
              f"{outcome['seed']}."]
    if outcome["source"]:
        source = kit.device_short(kit.device_from_short(outcome["source"]))
        lines[-1] = (f"Step two trains the candidates of {source}, worked out by the same rule from its own sweep, "
                     f"each from the weights of the {source} candidate of the same shape (knowledge transfer). The "
                     "Range column places each against this device's own range. The rule takes both ends of layer "
                     "one's range, each with both ends of layer two's, and past the range k times the top of both "
                     f"ranges for k = 2, 3 and so on while the cost stays within the limit of {outcome['limit']:,} "
                     f"multiply-adds per evaluation. Every candidate is trained on the training points of the whole "
                     f"sweep for {outcome['evaluations']:,} loss evaluations with seed {outcome['seed']}.")
    else:
        lines[-1] += " Each starts from a seeded random start."
    lines += ["", "A candidate meets the accuracy bar when no validation point at or above 1 nA per square is off by "
              f"more than a factor of {FACTOR:g}. The choice is the candidate with the lowest validation loss among "
              "those that meet the bar, or among all of them when none does, the cheaper on a tie. The held-out "
              "figures are reported and never used to choose.", "",
              "| Hidden | Range | Start | Multiply-adds | Evaluations | Training loss | Validation loss "
              "| Validation median | Validation worst | Validation points past 2x | Held-out subthreshold "
              "| Held-out moderate | Held-out strong | L = 0.15 um moderate | Figures met | Gross errors |",
              "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: "
              "| ---: |"]
    for result in sorted(outcome["results"], key=lambda r: (r["cost"], tuple(r["hidden"]))):
        validation, heldout = result["validation"], result["heldout"]
        mark = " (chosen)" if result is outcome["choice"] else ""
        lines.append(f"| {name_of(result['hidden'])}{mark} | {'inside' if result['inside'] else 'past'} | "
                     f"{result['start']} | {result['cost']:,} | {result['evaluations']:,} | "
                     f"{result['loss']:.4f} | {result['validation_loss']:.4f} | "
                     f"{percent(validation.get('median_relative'))} | {percent(validation.get('worst_relative'))} | "
                     f"{validation.get('outside_factor_two', 0)} | "
                     f"{percent(heldout['subthreshold']['median'])} | {percent(heldout['moderate']['median'])} | "
                     f"{percent(heldout['strong']['median'])} | {percent(result['short_moderate'])} | "
                     f"{result['targets_met']} of {result['targets']} | {result['gross']} |")
    lines += ["", "Validation figures are relative errors above 1 nA per square on the fixed validation points of the "
              "training grid. The held-out columns are median relative errors above 1 nA per square over every "
              "held-out point of a trained length in each region, and the L = 0.15 um column is the median in "
              "moderate inversion at the worst cell width. The figures met and the gross errors are those of "
              "`basefetnet heldout` (seven figures to reach, and points off by more than a factor of 2)."]
    if outcome["skipped"]:
        lines += ["", "Candidates inside the range that were not trained:", ""]
        lines += [f"- {name_of(shape)}: {why}" for shape, why in outcome["skipped"].items()]
    choice = outcome["choice"]
    reason = "the lowest validation loss of those that meet the accuracy bar" if meets_bar(choice) else (
        "the lowest validation loss, since no candidate meets the accuracy bar")
    lines += ["", f"The choice is {name_of(choice['hidden'])} ({choice['cost']:,} multiply-adds, validation loss "
              f"{choice['validation_loss']:.4f}), {reason}. It was written to the model file named in the command."]
    tenth = choice.get("last_tenth")
    if tenth:
        lines.append(f"Its loss fell {100 * tenth['fall']:.2f}% over the last tenth of its evaluations "
                     f"({tenth['before']:.4f} at {tenth['from']:,}, {tenth['after']:.4f} at {tenth['to']:,}).")
    return "\n".join(lines) + "\n"


# TRANSFER

LEVEL_SHARES = (0.25, 0.5, 1.0)   # of the seeded start's evaluations, where its validation loss sets a level


def reached(history, level):
    """The first recorded evaluation whose validation loss is at or below the level, or None."""
    for count, value in history:
        if value <= level:
            return int(count)
    return None


def transfer_levels(seeded, transferred):
    """Evaluations that each start needs to reach the seeded start's validation loss at its shares of the count."""
    if not seeded or not transferred:
        raise SearchError("both fits need a validation history; fit them with this version of basefetnet")
    total = seeded[-1][0]
    rows = []
    for share in LEVEL_SHARES:
        count, level = min(seeded, key=lambda row: (abs(row[0] - share * total), row[0]))
        rows.append({"share": share, "level": level, "seeded": reached(seeded, level),
                     "transferred": reached(transferred, level)})
    return rows


def transfer_report(seeded, transferred, command):
    rows = transfer_levels(seeded.figures.get("validation_history"), transferred.figures.get("validation_history"))
    short = kit.device_short(seeded.device)
    source = transferred.figures.get("transfer_source", "its transfer source")
    lines = ["# Knowledge transfer", "",
             f"Written by `{command}`. Do not edit it by hand.", "",
             f"We fitted {short} twice at the same hidden widths ({name_of(seeded.network.hidden)}), seed, loss and "
             f"evaluation count, once from a seeded random start and once from the weights of {source} (the lead "
             "paper, A Physics-Informed Automatic Neural Network Generation Framework for Emerging Device Modeling, "
             "Section 2.4). The validation loss of each fit was recorded every "
             f"{fit.HISTORY_STEP} evaluations. The table gives the evaluations that each start needed to reach the "
             "validation loss that the seeded start had reached after a quarter, a half and all of its evaluations.",
             "", "| Level | Validation loss | Seeded start | Transferred | Ratio |", "| --- | ---: | ---: | ---: | ---: |"]
    for row in rows:
        ratio = (f"{row['seeded'] / row['transferred']:.1f}" if row["seeded"] and row["transferred"] else "-")
        transferred_text = (f"{row['transferred']:,}" if row["transferred"]
                            else f"not reached within {transferred.figures['evaluations']:,}")
        lines.append(f"| {100 * row['share']:g}% of the seeded count | {row['level']:.4f} | {row['seeded']:,} | "
                     f"{transferred_text} | {ratio} |")
    lines += ["", f"At the end the seeded start had a validation loss of {seeded.figures['validation_loss']:.4f} and "
              f"the transferred start {transferred.figures['validation_loss']:.4f}, after "
              f"{seeded.figures['evaluations']:,} and {transferred.figures['evaluations']:,} evaluations."]
    spent = transferred.figures.get("transfer_evaluations")
    if spent:
        lines[-1] += (f" The weights that the transferred start began from had taken {spent:,} evaluations of their "
                      f"own, on the sweep of {source}.")
    return "\n".join(lines) + "\n"


def transfer_command(args):
    seeded = network.load_model(args.seeded)
    transferred_path = Path(args.transferred)
    if transferred_path.is_dir():
        transferred_path = transferred_path / f"hidden_{name_of(seeded.network.hidden)}.npz"
    transferred = network.load_model(transferred_path)
    if seeded.device != transferred.device:
        raise SearchError(f"{args.seeded} is a {seeded.device} network and {transferred_path} a {transferred.device}")
    if tuple(seeded.network.hidden) != tuple(transferred.network.hidden):
        raise SearchError(f"{args.seeded} has hidden widths {list(seeded.network.hidden)} and {transferred_path} "
                          f"{list(transferred.network.hidden)}; the comparison needs one shape")
    words = ["basefetnet", "transfer-report", "--seeded", args.seeded, "--transferred", args.transferred]
    if args.report:
        words += ["--report", args.report]
    body = transfer_report(seeded, transferred, " ".join(shlex.quote(w) for w in words))
    write_or_print(args.report, body)
    return 0


# COMMAND

def command(args):
    device = kit.device_from_short(args.device)
    short = kit.device_short(device)
    if args.evaluations < 1:
        raise SearchError("--evaluations must be at least 1")
    if args.jobs < 1:
        raise SearchError("--jobs must be at least 1")
    if args.cost_limit < 1:
        raise SearchError("--cost-limit must be at least 1 multiply-add")
    out = Path(args.out) if args.out else fit.MODELS / f"{short}.npz"
    words = ["basefetnet", "search", short, "--corner", args.corner, "--evaluations", str(args.evaluations),
             "--seed", str(args.seed), "--cost-limit", str(args.cost_limit)]
    if args.transfer_from:
        words += ["--transfer-from", args.transfer_from]
    if args.terms is not None:
        words += ["--terms", args.terms]
    words += ["--out", str(out)]
    if args.report:
        words += ["--report", args.report]
    text = " ".join(shlex.quote(word) for word in words)
    started = time.perf_counter()
    terms = fit.parse_terms(args.terms) if args.terms else None
    outcome = run(device, args.corner, args.evaluations, args.seed, args.cost_limit, args.jobs, Path(args.folder),
                  args.transfer_from, text, terms)
    choice = outcome["choice"]
    model = network.load_model(choice["path"])
    model.command = text
    model.figures["search"] = {"hidden": choice["hidden"], "centre": outcome["ranges"]["centre"],
                               "first": list(outcome["ranges"]["first"]),
                               "second": list(outcome["ranges"]["second"]), "limit": outcome["limit"]}
    model.save(out)
    body = report(outcome, text)
    write_or_print(args.report, body)
    print(f"chose {name_of(choice['hidden'])} for {short}; wrote {out} in {time.perf_counter() - started:.0f} s")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("search", help="width search of a device's network (Equation 8, then candidates)")
    parser.add_argument("device", help="device name, long or short (nfet_01v8)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--evaluations", type=int, default=2000, help="loss evaluations of each candidate")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cost-limit", type=int, default=500, help="multiply-adds per evaluation, at most")
    parser.add_argument("--transfer-from", help="device whose candidates of the same shape start each candidate")
    parser.add_argument("--terms", help="loss term weights, as for fit")
    parser.add_argument("--jobs", type=int, default=1,
                        help="candidates trained at once, one process each; a candidate past the range also "
                             "takes threads in proportion to its cost")
    parser.add_argument("--folder", default=str(FOLDER), help="where every candidate's network is kept")
    parser.add_argument("--out", help="model file of the choice (default models/SHORT.npz)")
    parser.add_argument("--report", help="write the report here instead of printing it")
    parser.set_defaults(func=command)

    parser = subparsers.add_parser("transfer-report", help="evaluations to the same validation loss, seeded against "
                                                           "transferred")
    parser.add_argument("--seeded", required=True, help="model file fitted from a seeded random start")
    parser.add_argument("--transferred", required=True,
                        help="model file of the same shape fitted with transfer, or a search folder that holds one")
    parser.add_argument("--report", help="write the report here instead of printing it")
    parser.set_defaults(func=transfer_command)
