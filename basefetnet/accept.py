import json
import os
import shlex
from pathlib import Path

import numpy as np

from . import kit as kitmodule
from . import reference
from .files import write_atomic


class AcceptError(Exception):
    pass


ERRORS = (AcceptError,)
REJECTED = ".lib.rejected"


def worst_timing(judged):
    """Text of the timing point of a cell that lies furthest past its bound, with its table and error."""
    worst, text = -1.0, ""
    for entry in judged:
        if entry.kind != "timing":
            continue
        for k in np.flatnonzero(~entry.passed):
            if not np.isfinite(entry.reference[k]):
                return f"{entry.item}: point at slew {entry.points[k][0] * 1e12:.4g} ps failed ({entry.reasons[k]})"
            error = entry.ours[k] - entry.reference[k]
            share = abs(error) / max(reference.BOUND_RELATIVE * abs(entry.reference[k]), reference.BOUND_ABSOLUTE)
            if share > worst:
                worst = share
                text = (f"{entry.item} {100 * error / abs(entry.reference[k]):+.3g}% ({error * 1e12:+.3g} ps) at slew "
                        f"{entry.points[k][0] * 1e12:.4g} ps, load {entry.points[k][1] * 1e15:.4g} fF")
    return text


def summary(judged):
    """One line naming every missed figure of a cell, worst timing point first."""
    missed = [f"{entry.item} misses at {entry.misses} of {len(entry.passed)}" for entry in judged if entry.misses]
    timing = worst_timing(judged)
    return "; ".join(([f"worst {timing}"] if timing else []) + missed)


def accept(cells, corner, out, netlists, jobs, kit, report, command):
    """Judge each cell's library against ngspice at every grid point and set aside those that miss."""
    folder = Path(out) / corner
    judged_all, absent_all, rejected = [], [], {}
    header = sessions_total = seconds_total = None
    sessions_total, seconds_total = 0, 0.0
    for cell in cells:
        library = folder / f"{cell}.lib"
        status_path = folder / f"{cell}.status.json"
        if not status_path.is_file():
            raise AcceptError(f"{status_path}: no status file; run basefetnet lib first")
        status = json.loads(status_path.read_text())
        if not library.is_file():
            if not status.get("left_out"):
                raise AcceptError(f"{library}: missing, and its status file names nothing left out")
            continue
        judged, absent, header, sessions, seconds = reference.compare_library(
            library, [cell], netlists, corner, kit=kit, jobs=jobs)
        judged_all += judged
        absent_all += absent
        sessions_total += sessions
        seconds_total += seconds
        if any(entry.misses for entry in judged) or absent:
            reason = summary(judged) or f"arcs missing from the library: {', '.join(absent)}"
            rejected[cell] = reason
            os.replace(library, library.with_name(library.name.removesuffix(".lib") + REJECTED))
            status.setdefault("left_out", []).append({"item": f"{cell}/{corner}/present",
                                                      "reason": f"against ngspice at every grid point: {reason}"})
            write_atomic(status_path, json.dumps(status, indent=2, sort_keys=True) + "\n")
    if judged_all:
        text = reference.accuracy_report(judged_all, sorted(set(absent_all)), command, folder, netlists, corner,
                                         header, sessions_total, seconds_total, jobs)
        if rejected:
            text += "\n## Left out\n\n" + "\n".join(f"- {cell}: {reason}" for cell, reason in rejected.items()) + "\n"
        write_atomic(report, text)
    return rejected


def command(args):
    from .characterize import read_cells
    kit = kitmodule.Kit(args.kit)
    cells = read_cells(args.cells)
    jobs = args.jobs or os.cpu_count() or 1
    report = args.report or f"reports/accuracy_{args.corner}.md"
    words = ["basefetnet", "accept", "--cells", str(args.cells), "--corner", args.corner]
    if args.netlists != "netlists/c":
        words += ["--netlists", args.netlists]
    rejected = accept(cells, args.corner, args.out, args.netlists, jobs, kit, report, shlex.join(words))
    for cell, reason in rejected.items():
        print(f"left out {cell}: {reason}")
    print(f"{len(cells) - len(rejected)} of {len(cells)} cells within 5% or 2 ps of ngspice at every grid point; "
          f"report in {report}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("accept", help="judge the per-cell libraries against ngspice and set aside misses")
    parser.add_argument("--cells", default="cells.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--netlists", default="netlists/c")
    parser.add_argument("--report", default=None)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=None)
    parser.set_defaults(func=command)
