from pathlib import Path

from . import cache, network, sweep


class ProvenanceError(Exception):
    pass


ERRORS = (ProvenanceError, network.ModelError)


def current_hash(device, corner, netlists=None):
    """Hash of the sweep deck that the current code writes for a device and corner."""
    return cache.key(sweep.deck_text(device, corner, netlists=netlists))


def check(paths, netlists=None):
    """(path, device, recorded hash, current hash) for every model file; a garbled file raises."""
    if not paths:
        raise ProvenanceError("no model file given")
    rows = []
    for path in paths:
        model = network.load_model(path)
        if not model.deck_hash:
            raise ProvenanceError(f"model file {path} records no sweep deck hash")
        rows.append((str(path), model.device, model.deck_hash, current_hash(model.device, model.corner, netlists)))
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
        lines += [f"## {model.device}", "", f"File `{path}`, hidden widths {list(model.network.hidden)}, "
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
    return 1 if stale else 0


def register(subparsers):
    parser = subparsers.add_parser("check-models", help="compare each network's sweep deck hash with the current deck")
    parser.add_argument("models", nargs="+")
    parser.add_argument("--report", help="also write a short report of the networks' recorded figures")
    parser.add_argument("--netlists", help="folder of the C netlists whose widths the sweep holds "
                                           f"(default: {sweep.NETLISTS} under the project root)")
    parser.set_defaults(func=command)
