from pathlib import Path

from . import cache, kit, network, pending, sweep


class ProvenanceError(Exception):
    pass


ERRORS = (ProvenanceError, network.ModelError)


CONVERGED = 0.005           # largest fall of a refinement's loss over its last tenth


def current_hash(device, corner, netlists=None, geometry=None):
    """Hash of the sweep deck that the current code writes for a device and corner, or for one cell geometry."""
    return cache.key(sweep.deck_text(device, corner, netlists=netlists, geometry=geometry))


def convergence_key(model):
    return f"models:convergence:{kit.device_short(model.device)}:{network.geometry_name(*model.geometry)}"


def fall_text(tenth):
    return f"{100 * tenth['fall']:.3g}% over evaluations {tenth['from']} to {tenth['to']}"


def convergence_problems(models, rows):
    """Refinements whose loss still fell by CONVERGED or more over the last tenth without a pending
    row that carries the fall, and rows for refinements that converged or do not exist."""
    problems = []
    expected = set()
    for path, model in models:
        if model.geometry is None:
            continue
        tenth = model.figures.get("last_tenth")
        if not isinstance(tenth, dict) or "fall" not in tenth:
            problems.append(f"{path}: the model records no loss fall over its last tenth")
            continue
        key = convergence_key(model)
        expected.add(key)
        if tenth["fall"] < CONVERGED:
            if key in rows:
                problems.append(f"{key}: {path} converged ({fall_text(tenth)}); remove the row")
        elif key not in rows:
            problems.append(f"{key}: the loss of {path} fell {fall_text(tenth)}, not below "
                            f"{100 * CONVERGED:g}%, and the pending list has no row")
        elif fall_text(tenth) not in rows[key]:
            problems.append(f"{key}: the row does not carry the measured fall {fall_text(tenth)!r}")
    for key in sorted(rows):
        if key.startswith("models:convergence:") and key.count(":") == 3 and key not in expected:
            problems.append(f"{key}: no checked network has this geometry; remove the row")
    return problems


def check(paths, netlists=None):
    """(path, device, recorded hash, current hash) for every model file; a garbled file raises."""
    if not paths:
        raise ProvenanceError("no model file given")
    rows = []
    for path in paths:
        model = network.load_model(path)
        if not model.deck_hash:
            raise ProvenanceError(f"model file {path} records no sweep deck hash")
        rows.append((str(path), model.device, model.deck_hash,
                     current_hash(model.device, model.corner, netlists, model.geometry)))
    return rows


def figure_row(label, entry):
    above = (f"{entry['above']} | {100 * entry['worst_relative']:.3g} | {100 * entry['median_relative']:.3g}"
             if "worst_relative" in entry else f"{entry['above']} | | ")
    below = (f"{entry['below']} | {entry['worst_decades']:.3g} | {entry['median_decades']:.3g}"
             if "worst_decades" in entry else f"{entry['below']} | | ")
    return f"| {label} | {above} | {below} |"


def report(paths, command_line):
    """A short report of the committed networks, from the figures their fits recorded."""
    lines = ["# Committed networks", "",
             "Each network was fitted by the command it records. The figures below were computed by that fit "
             "on the sweep it names, in the nfet sense. Relative errors are taken where the foundry current "
             "is above 1 nA per square (W/L), and errors in decades below it. The cell rows hold L = 0.15 um "
             "at every trained width above threshold. Held-out points come only from the held-out grid.", ""]
    for path in paths:
        model = network.load_model(path)
        figures = model.figures
        where = "" if model.geometry is None else f" at L = {model.geometry[0]:g} um, W = {model.geometry[1]:g} um"
        lines += [f"## {model.device}{where}", "", f"File `{path}`, hidden widths {list(model.network.hidden)}, "
                  f"sweep deck {model.deck_hash[:16]}, made by", "", f"    {model.command}", ""]
        if not figures:
            lines += ["The file records no figures.", ""]
            continue
        tenth = figures.get("last_tenth")
        if "loss" in figures and "evaluations" in figures:
            fall = (f", after a fall of {100 * tenth['fall']:.2f}% over the last tenth ({tenth['before']:.5g} at "
                    f"evaluation {tenth['from']})" if tenth else "")
            lines += [f"The last stage ended at a loss of {figures['loss']:.5g} after {figures['evaluations']} "
                      f"evaluations{fall}.", ""]
        if model.geometry is not None:
            config = figures.get("config", {})
            lines += [f"A cell-geometry network at L = {model.geometry[0]:g} um, W = {model.geometry[1]:g} um, refined "
                      f"from `{model.start_source}` with the {config.get('name')} configuration (loss terms "
                      f"{config.get('terms')}, points outside the cell box at weight {config.get('outside_weight')}, "
                      f"points of at least {config.get('timing_current')} A per square at {config.get('timing_weight')} "
                      f"times their weight, points with Vgs <= 0 at {config.get('off_weight')} times their weight, "
                      f"L-BFGS-B memory {config.get('memory')}) "
                      f"and a floor of {figures.get('loss_floor', float('nan')):.3g} A per square, on "
                      f"{figures.get('log_points')} points. Its held-out figures are in its heldout report.", ""]
            continue
        lines += ["| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |",
                  "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
        for label, key in (("training", "training"), ("validation", "validation"), ("cells", "cells")):
            if key in figures:
                lines.append(figure_row(label, figures[key]))
        for width, entry in figures.get("cells_per_width", {}).items():
            lines.append(figure_row(f"cells, W = {width} um", entry))
        heldout = figures.get("heldout", {})
        if "all" in heldout:
            lines.append(figure_row("held-out", heldout["all"]))
        for length, entry in heldout.get("length", {}).items():
            lines.append(figure_row(f"held-out, L = {length} um", entry))
        for region, entry in heldout.get("region", {}).items():
            lines.append(figure_row(f"held-out, {region}", entry))
        lines.append("")
    lines += [f"Made by `{command_line}`.", ""]
    return "\n".join(lines)


def command(args):
    if args.report:
        paths = [Path(path) for path in args.models]
        words = ["basefetnet", "check-models", *args.models, "--report", args.report]
        Path(args.report).write_text(report(paths, " ".join(words)))
        print(f"wrote {args.report}")
    rows = check([Path(path) for path in args.models], args.netlists)
    stale = 0
    for path, device, recorded, current in rows:
        same = recorded == current
        stale += not same
        print(f"{'ok' if same else 'STALE'} {path}: {device} fitted on sweep deck {recorded[:16]}, "
              f"current deck {current[:16]}")
    if stale:
        print(f"{stale} committed networks were fitted on another sweep deck; run make models")
    problems = []
    if args.cell_geometries:
        for device, length, width in sweep.cell_geometries(args.netlists):
            path = network.geometry_path(args.cell_geometries, device, length, width)
            if not path.is_file():
                problems.append(f"{path}: {kit.device_short(device)} at L = {length:g} um, W = {width:g} um is used "
                                f"by a cell or fault and has no cell-geometry network; run make geometries")
            elif str(path) not in {str(Path(p)) for p in args.models}:
                problems.append(f"{path} was not among the checked networks")
        for problem in problems:
            print(f"missing: {problem}")
    if args.pending:
        models = [(path, network.load_model(path)) for path in args.models]
        found = convergence_problems(models, pending.read_rows(args.pending))
        for problem in found:
            print(f"pending: {problem}")
        problems += found
    return 1 if stale or problems else 0


def register(subparsers):
    parser = subparsers.add_parser("check-models", help="compare each network's sweep deck hash with the current deck")
    parser.add_argument("models", nargs="+")
    parser.add_argument("--report", help="also write a short report of the networks' recorded figures")
    parser.add_argument("--cell-geometries", help="models folder that must hold a network for every cell geometry "
                                                  "of the C netlists and the faults")
    parser.add_argument("--pending", help="pending list that must name every refinement whose loss still fell by "
                                          f"{100 * CONVERGED:g}% or more over its last tenth, and no other")
    parser.add_argument("--netlists", help="folder of the C netlists whose widths the sweep holds "
                                           f"(default: {sweep.NETLISTS} under the project root)")
    parser.set_defaults(func=command)
