import concurrent.futures
import hashlib
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import box, fit, kit, network

# The log term alone, as in the configuration that the review probe measured
LOG_ONLY = {"log": 1.0, "linear": 0.0, "gate": 0.0, "drain": 0.0, "penalty": 0.0}
FIVE_TERMS = {"log": 1.0, "linear": 0.2, "gate": 0.2, "drain": 0.2, "penalty": 10.0}
OUTSIDE_WEIGHT = 0.1        # of a point of the whole box outside the cell box, where it is trained at all
TIMING_CURRENT = 1e-7       # A per square of foundry current, from which a point carries TIMING_WEIGHT
TIMING_WEIGHT = 10.0
OFF_WEIGHT = 10.0           # of a point with Vgs <= 0, where the cells' leakage is set
TIMING_MEMORY = 100         # correction pairs of L-BFGS-B in the timing configuration
PRECISION = np.float64      # of the refinement's network passes
CHECKPOINT_EVERY = 1000
MODELS = Path("models")
CHECKPOINTS = Path("build/refine/checkpoints")


class RefineError(Exception):
    pass


ERRORS = (RefineError, fit.FitError, network.ModelError)


@dataclass(frozen=True)
class Config:
    name: str
    terms: dict
    outside: float          # weight of the whole box outside the cell box; 0 leaves it out of the loss
    timing: float = 1.0     # weight factor of a point whose foundry current reaches TIMING_CURRENT per square
    off: float = 1.0        # weight factor of a point with Vgs <= 0
    memory: int = fit.MEMORY

    def record(self):
        return {"name": self.name, "terms": dict(self.terms), "outside_weight": self.outside,
                "timing_weight": self.timing, "timing_current": TIMING_CURRENT, "off_weight": self.off,
                "memory": self.memory}


CONFIGS = {
    "cell-box": Config("cell-box", LOG_ONLY, 0.0),
    "whole-box-tenth": Config("whole-box-tenth", LOG_ONLY, OUTSIDE_WEIGHT),
    "five-term": Config("five-term", FIVE_TERMS, 0.0),
    "timing": Config("timing", LOG_ONLY, OUTSIDE_WEIGHT, TIMING_WEIGHT, OFF_WEIGHT, TIMING_MEMORY),
}


def config_from_record(record):
    """The configuration a refined network records, checked against the known ones."""
    try:
        config = CONFIGS[record["name"]]
        stored = Config(record["name"], {k: float(v) for k, v in record["terms"].items()},
                        float(record["outside_weight"]), float(record["timing_weight"]), float(record["off_weight"]),
                        int(record["memory"]))
        if float(record["timing_current"]) != TIMING_CURRENT:
            raise ValueError(f"timing current {record['timing_current']!r} A per square, not {TIMING_CURRENT!r}")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise RefineError(f"the refinement configuration {record!r} cannot be read ({error})") from None
    if stored != config:
        raise RefineError(f"the recorded configuration {record!r} differs from the current {config.name!r}, "
                          f"{config.record()!r}")
    return config


# GRID

def cell_mask(grid):
    """Grid points inside the cell box, shape of grid.ids."""
    _, _, vbs, vgs, vds = np.meshgrid(grid.lengths, grid.widths, grid.vbs, grid.vgs, grid.vds, indexing="ij")
    return box.in_cell(vgs, vds, vbs, grid.vdd)


def cropped(grid):
    """The grid cut to the cell box, which is a box in Vgs, Vds and Vbs."""
    cell = box.cell_limits(grid.vdd)
    keep = {}
    for name in ("vbs", "vgs", "vds"):
        values = getattr(grid, name)
        low, high = cell[name]
        keep[name] = np.flatnonzero((values >= low - 1e-9) & (values <= high + 1e-9))
        if len(keep[name]) < 2:
            raise RefineError(f"the sweep holds fewer than two {name} values inside the cell box")
    ids = grid.ids[:, :, keep["vbs"]][:, :, :, keep["vgs"]][:, :, :, :, keep["vds"]]
    return fit.Grid(grid.lengths, grid.widths, grid.vbs[keep["vbs"]], grid.vgs[keep["vgs"]], grid.vds[keep["vds"]],
                    ids, grid.vdd)


def timing_points(grid):
    """Grid points whose foundry current reaches TIMING_CURRENT per square, shape of grid.ids."""
    squares = grid.widths[None, :, None, None, None] / grid.lengths[:, None, None, None, None]
    return grid.ids >= TIMING_CURRENT * squares


def off_points(grid):
    """Grid points with Vgs <= 0 (nfet sense), shape of grid.ids."""
    return np.broadcast_to(grid.vgs[None, None, None, :, None] <= 0.0, grid.ids.shape)


def source_floor(source, factor):
    floor = source.figures.get("loss_floor")
    if not isinstance(floor, (int, float)) or not floor > 0:
        raise RefineError(f"the device network of {source.device} records no loss floor")
    return float(floor) * factor


def make_loss(sweep, source, config, floor, pool=None):
    """The refinement's loss on one geometry's sweep, in float64, with every grid point trained.

    A thread pool shares each evaluation and never changes its result.
    """
    grid = fit.nfet_grid(sweep)
    if grid.shape[:2] != (1, 1):
        raise RefineError(f"the sweep of {sweep.device} holds {grid.shape[0]} lengths and {grid.shape[1]} widths; "
                          f"a refinement takes the sweep of one cell geometry")
    if config.outside == 0:
        grid = cropped(grid)
        weight = np.ones(grid.shape)
    else:
        weight = np.where(cell_mask(grid), 1.0, config.outside)
    weight = weight * np.where(timing_points(grid), config.timing, 1.0) * np.where(off_points(grid), config.off, 1.0)
    planes = np.arange(len(grid.plane_index()))
    train = np.ones(grid.shape, dtype=bool)
    return fit.Loss(source.network, grid, source.scaling, planes, train, config.terms, PRECISION, pool=pool,
                    point_weight=weight, floor=floor)


# REFINEMENT

def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def refine(sweep, source, source_path, config, evaluations, floor_factor=1.0, command="", progress=None,
           checkpoint=None, threads=1):
    """Refine a device network on one geometry's sweep; returns the cell-geometry network."""
    if evaluations < 1:
        raise RefineError("--evaluations must be at least 1")
    if source.device != sweep.device or source.corner != sweep.corner:
        raise RefineError(f"the device network holds {source.device} at {source.corner}, the sweep "
                          f"{sweep.device} at {sweep.corner}")
    if source.geometry is not None:
        raise RefineError(f"{source_path} is a cell-geometry network; a refinement starts from a device network")
    length, width = float(sweep.axes["l"][0]), float(sweep.axes["w"][0])
    if not source.trained_geometry(width, length):
        raise RefineError(f"the device network {source_path} was not trained at L = {length:g} um, W = {width:g} um; "
                          f"a new width or length joins the device sweep and fit first (make models)")
    floor = source_floor(source, floor_factor)
    if threads < 1:
        raise RefineError("--threads must be at least 1")
    start = source.theta.copy()
    started_from = f"{source_path} sha256 {file_digest(source_path)}"

    def model_of(parameters, text, figures):
        return network.Model(source.network, parameters, source.scaling, source.polarity, sweep.device, sweep.corner,
                             seed=source.seed, deck_hash=sweep.deck_hash, command=text, figures=figures,
                             lengths=[length], widths=[width], start=start, start_source=started_from)

    with fit.thread_pool(threads) as pool:
        loss = make_loss(sweep, source, config, floor, pool)
        loss.progress = progress
        if checkpoint:
            def save(count, value, parameters):
                model_of(parameters, f"{command} (checkpoint)", {"checkpoint": count, "loss": value,
                                                                "history": loss.history}).save(checkpoint)

            loss.checkpoint, loss.checkpoint_every = save, CHECKPOINT_EVERY
        began = time.perf_counter()
        theta, stops = fit.minimize(loss, start, evaluations, config.memory)
        seconds = time.perf_counter() - began
        final, values, _ = loss.parts(theta)
    points = int((loss.log_weight > 0).sum())
    figures = {
        "loss": float(final),
        "terms": {name: float(value) for name, value in values.items()},
        "evaluations": int(loss.evaluations),
        "history": loss.history,
        "last_tenth": fit.last_tenth(loss.history, loss.evaluations),
        "stops": stops,
        "seconds": round(seconds, 1),
        "threads": threads,
        "config": config.record(),
        "precision": 64,
        "loss_floor": floor,
        "floor_factor": floor_factor,
        "device_loss_floor": source_floor(source, 1.0),
        "training_points": int(np.count_nonzero(loss.linear_weight)),
        "log_points": points,
        "cost": int(loss.x.shape[0]) * source.network.multiply_adds(),
    }
    return model_of(theta, command, figures)


# RERUN

def rerun(model, sweep, evaluations, threads=1):
    """The first evaluations of a refinement again, from the start parameters its file holds.

    Returns (stored, rerun) loss histories over those evaluations.
    """
    if model.geometry is None:
        raise RefineError("the model file is not a cell-geometry network with start parameters")
    figures = model.figures
    for name in ("config", "loss_floor", "history", "evaluations"):
        if name not in figures:
            raise RefineError(f"the model file records no {name!r}")
    if figures.get("precision") != 64:
        raise RefineError(f"the model file records passes in precision {figures.get('precision')!r}, not 64")
    if sweep.deck_hash != model.deck_hash:
        raise RefineError(f"the model was refined on sweep deck {model.deck_hash[:16]}, the current deck is "
                          f"{sweep.deck_hash[:16]}")
    if evaluations > figures["evaluations"]:
        raise RefineError(f"the file records {figures['evaluations']} evaluations, fewer than the {evaluations} asked")
    stored = [(int(count), float(value)) for count, value in figures["history"] if count <= evaluations]
    if len(stored) < evaluations // fit.HISTORY_STEP:
        raise RefineError(f"the file's loss history holds {len(stored)} entries up to evaluation {evaluations}, "
                          f"expected {evaluations // fit.HISTORY_STEP}")
    config = config_from_record(figures["config"])
    source = network.Model(model.network, model.start, model.scaling, model.polarity, model.device, model.corner)
    if threads < 1:
        raise RefineError("--threads must be at least 1")
    with fit.thread_pool(threads) as pool:
        loss = make_loss(sweep, source, config, float(figures["loss_floor"]), pool)
        fit.minimize(loss, model.start.copy(), evaluations, config.memory)
    return stored, [(int(count), float(value)) for count, value in loss.history if count <= evaluations]


def history_mismatches(stored, again):
    """Entries where two loss histories differ, as text; empty when they match exactly."""
    problems = []
    if [count for count, _ in stored] != [count for count, _ in again]:
        problems.append(f"the histories are recorded at evaluations {[c for c, _ in stored]} and "
                        f"{[c for c, _ in again]}")
        return problems
    for (count, before), (_, after) in zip(stored, again):
        if before != after:
            problems.append(f"evaluation {count}: stored loss {before!r}, rerun {after!r} "
                            f"(relative {abs(after - before) / abs(before):.3g})")
    return problems


# COMMAND

def output_path(folder, device, length, width):
    return network.geometry_path(folder, device, length, width)


def checkpoint_path(out):
    """Where a refinement keeps its best parameters while it runs, never beside the committed networks."""
    out = Path(out).resolve()
    return CHECKPOINTS / out.parent.parent.name / out.parent.name / out.name


def refine_one(job):
    """One refinement in a worker: its sweep, its fit and its file. Returns a line of text."""
    from . import sweep as sweeps
    device, geometry, out, options = job
    short = kit.device_short(device)
    label = f"{short} L={geometry[0]:g} W={geometry[1]:g}"
    data = sweeps.load_sweep(device, options["corner"], geometry=geometry, netlists=options["netlists"])
    source_path = Path(options["source_folder"]) / f"{short}.npz"
    source = network.load_model(source_path)
    words = ["basefetnet", "refine", short, "--geometry", f"{geometry[0]:g},{geometry[1]:g}", "--corner",
             options["corner"], "--config", options["config"], "--evaluations", str(options["evaluations"]),
             "--source-folder", str(options["source_folder"]), "--out", str(out)]
    if options["floor_factor"] != 1.0:
        words += ["--floor-factor", f"{options['floor_factor']:g}"]

    def progress(count, value):
        if count % options["progress_every"] == 0:
            print(f"{label}: evaluation {count}: loss {value:.6g}", flush=True)

    model = refine(data, source, source_path, CONFIGS[options["config"]], options["evaluations"],
                   options["floor_factor"], shlex.join(words), progress, threads=options["threads"],
                   checkpoint=checkpoint_path(out) if options["checkpoint"] else None)
    model.save(out)
    tenth = model.figures["last_tenth"]
    fall = f", fall over the last tenth {100 * tenth['fall']:.3f}%" if tenth else ""
    return (f"{label}: loss {model.figures['loss']:.6g} after {model.figures['evaluations']} evaluations in "
            f"{model.figures['seconds']} s{fall}; wrote {out}")


def command(args):
    from . import sweep as sweeps
    if args.config not in CONFIGS:
        raise RefineError(f"--config {args.config!r}: known configurations are {', '.join(CONFIGS)}")
    if args.evaluations < 1:
        raise RefineError("--evaluations must be at least 1")
    if not args.floor_factor > 0:
        raise RefineError("--floor-factor must be positive")
    if args.jobs < 1:
        raise RefineError("--jobs must be at least 1")
    if args.threads < 1:
        raise RefineError("--threads must be at least 1")
    if args.all == bool(args.device):
        raise RefineError("give a DEVICE with --geometry, or --all")
    if args.all:
        jobs = [(device, (length, width)) for device, length, width in sweeps.cell_geometries(args.netlists)]
    else:
        if not args.geometry:
            raise RefineError("--geometry L,W is needed with a DEVICE")
        jobs = [(kit.device_from_short(args.device), sweeps.parse_geometry(args.geometry))]
    if args.out and len(jobs) != 1:
        raise RefineError("--out names one file; use --out-folder with --all")
    options = {"corner": args.corner, "config": args.config, "evaluations": args.evaluations,
               "floor_factor": args.floor_factor, "netlists": args.netlists, "source_folder": args.source_folder,
               "checkpoint": args.checkpoint, "progress_every": args.progress_every, "threads": args.threads}
    work = [(device, geometry, Path(args.out) if args.out else output_path(args.out_folder, device, *geometry), options)
            for device, geometry in jobs]

    # Sweeps first, one at a time, so that no two ngspice runs share a run folder
    for device, geometry in jobs:
        sweeps.load_sweep(device, args.corner, geometry=geometry, netlists=args.netlists,
                          log=lambda text: print(f"sweep: {text}", flush=True))
    workers = min(args.jobs, len(jobs))
    print(f"refining {len(jobs)} cell geometries with {args.config}, {args.evaluations} evaluations each, "
          f"on {workers} workers of {args.threads} thread{'' if args.threads == 1 else 's'}", flush=True)
    began = time.perf_counter()
    if workers == 1:
        lines = [refine_one(job) for job in work]
    else:
        with concurrent.futures.ProcessPoolExecutor(workers) as pool:
            lines = list(pool.map(refine_one, work))
    for line in lines:
        print(line)
    print(f"{len(jobs)} refinements in {time.perf_counter() - began:.0f} s of wall time")
    sys.stdout.flush()
    return 0


def rerun_command(args):
    from . import sweep as sweeps
    model = network.load_geometry_model(args.model)
    data = sweeps.load_sweep(model.device, model.corner, geometry=model.geometry, netlists=args.netlists)
    began = time.perf_counter()
    stored, again = rerun(model, data, args.evaluations, args.threads)
    problems = history_mismatches(stored, again)
    print(f"reran the first {args.evaluations} evaluations of {args.model} in {time.perf_counter() - began:.1f} s; "
          f"{len(stored)} recorded losses compared")
    for problem in problems:
        print(f"MISMATCH {problem}")
    if problems:
        print(f"the rerun of {args.model} does not reproduce its stored loss history")
        return 1
    print(f"the loss history matches at every one of the {len(stored)} recorded evaluations")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("refine", help="refine a device network on the sweep of one cell geometry")
    parser.add_argument("device", nargs="?", help="device name, long or short (nfet_01v8)")
    parser.add_argument("--geometry", help="L,W in um, e.g. 0.15,0.65")
    parser.add_argument("--all", action="store_true", help="every geometry of the C netlists and the faults")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="cell-box", help=f"one of {', '.join(CONFIGS)}")
    parser.add_argument("--evaluations", type=int, default=1000)
    parser.add_argument("--floor-factor", type=float, default=1.0,
                        help="the loss floor as a multiple of the device network's floor F")
    parser.add_argument("--source-folder", default=str(MODELS), help="folder of the device networks")
    parser.add_argument("--out-folder", default=str(MODELS), help="folder under which models/SHORT/L_W.npz go")
    parser.add_argument("--out", help="file for a single refinement")
    parser.add_argument("--netlists", help="folder of the C netlists (default: netlists/c under the project root)")
    parser.add_argument("--jobs", type=int, default=1, help="refinements side by side")
    parser.add_argument("--threads", type=int, default=1, help="threads that share each evaluation of a refinement; "
                                                               "the losses do not depend on the count")
    parser.add_argument("--checkpoint", action="store_true",
                        help=f"write the best parameters every {CHECKPOINT_EVERY} evaluations under {CHECKPOINTS}")
    parser.add_argument("--progress-every", type=int, default=1000, help="evaluations between progress lines")
    parser.set_defaults(func=command)

    again = subparsers.add_parser("rerun", help="rerun a refinement's first evaluations and compare the loss history")
    again.add_argument("model", help="cell-geometry network, e.g. models/nfet_01v8/L0.15_W0.65.npz")
    again.add_argument("--evaluations", type=int, default=1000)
    again.add_argument("--threads", type=int, default=1, help="threads that share each evaluation; the losses "
                                                              "do not depend on the count")
    again.add_argument("--netlists", help="folder of the C netlists (default: netlists/c under the project root)")
    again.set_defaults(func=rerun_command)
