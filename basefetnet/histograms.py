import csv
import json
import math
import os
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .files import write_atomic

DEFAULT_REPORT = "reports/histograms.md"
DEFAULT_PLOTS = "build/histograms"
KINDS = ("delay rise", "delay fall", "slew rise", "slew fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
BETWEEN = "between"
EDGES = (-20.0, -10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0, 20.0)   # percent, each bin holds its lower edge
ITEM = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/(?P<edge>rise|fall)"
                  r"(?P<between>/between)?(?P<bend>/bend\d+)?")


class HistogramError(Exception):
    pass


ERRORS = (HistogramError,)


@dataclass(frozen=True)
class Error:
    where: str           # item name or arc and csv index
    ps: float            # signed, ours less theirs
    percent: float       # signed, of |theirs|


@dataclass
class Group:
    cell: str
    corner: str
    label: str
    errors: list

    def median_ps(self):
        return float(np.median([e.ps for e in self.errors]))

    def median_percent(self):
        return float(np.median([e.percent for e in self.errors]))

    def worst(self):
        return worst(self.errors)

    def counts(self):
        return histogram([e.percent for e in self.errors])


def worst(errors):
    """The error of largest |percent|; ties go to the first place by name, so input order never matters."""
    if not errors:
        raise HistogramError("no errors to pick the worst from")
    return max(sorted(errors, key=lambda e: e.where), key=lambda e: (abs(e.percent), abs(e.ps)))


def histogram(percents):
    counts = [0] * (len(EDGES) + 1)
    for value in percents:
        counts[int(np.searchsorted(EDGES, value, side="right"))] += 1
    return counts


def bin_labels():
    labels = [f"below {EDGES[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(EDGES, EDGES[1:])]
    return labels + [f"{EDGES[-1]:g} and above"]


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HistogramError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise HistogramError(f"{what} is {value!r}, not a finite number")
    return float(value)


def signed(where, ours, theirs, what):
    if theirs == 0:
        raise HistogramError(f"{what} is zero, so the error has no percent")
    return Error(where, ours - theirs, 100 * (ours - theirs) / abs(theirs))


# SIGNOFF'S REPORT

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path}: no report of signoff run")
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path}: garbled JSON ({error})")
    if not isinstance(report, dict):
        raise HistogramError(f"{path}: not a report of signoff run (the JSON is not an object)")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str):
            raise HistogramError(f"{path}: no {key} of signoff")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise HistogramError(f"{path}: no checks section")
    arcs = checks.get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise HistogramError(f"{path}: no arcs check with items")
    return report


def is_timing(item):
    parts = str(item.get("name", "")).split("/")
    return "table_ps" in item or "ngspice_ps" in item or (len(parts) > 2 and parts[2] in ("delay", "slew"))


def timing_errors(report, path):
    """[(cell, corner, kind, between, Error)] for every delay and slew item of the arcs check."""
    found = []
    for item in report["checks"]["arcs"]["items"]:
        if not isinstance(item, dict):
            raise HistogramError(f"{path}: arcs item {item!r} is not an object")
        if not is_timing(item):
            continue
        name = item.get("name")
        match = ITEM.fullmatch(name) if isinstance(name, str) else None
        if not match:
            raise HistogramError(f"{path}: timing item name {name!r} cannot be parsed")
        if "table_ps" not in item:
            raise HistogramError(f"{path}: {name} has no table_ps")
        table = finite(item["table_ps"], f"{path}: table_ps of {name}")
        values = item.get("ngspice_ps")
        if not isinstance(values, list) or not values:
            raise HistogramError(f"{path}: ngspice_ps of {name} is {values!r}, not a list of values")
        slowest = max(finite(value, f"{path}: a ngspice_ps value of {name}") for value in values)
        error = signed(name, table, slowest, f"{path}: the slowest ngspice_ps of {name}")
        kind = f"{match['kind']} {match['edge']}"
        found.append((match["cell"], match["corner"], kind, bool(match["between"]), error))
    if not found:
        raise HistogramError(f"{path}: the arcs check has no delay or slew item")
    return found


def signoff_groups(entries):
    groups = {}
    for cell, corner, kind, between, error in entries:
        for label in [kind] + [BETWEEN] * between:
            groups.setdefault((cell, corner, label), Group(cell, corner, label, [])).errors.append(error)
    order = {label: k for k, label in enumerate(KINDS + (BETWEEN,))}
    return [groups[key] for key in sorted(groups, key=lambda key: (key[0], key[1], order[key[2]]))]


def kit_figures(report, corner, path):
    """{kind: percent} of signoff's kit_median_error figures for the corner."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise HistogramError(f"{path}: no figures section")
    prefix, found = f"kit_median_error_{corner}_", {}
    for name, value in figures.items():
        if name.startswith(prefix) and name.endswith("_pct"):
            if isinstance(value, dict):
                value = value.get("value")
            found[name[len(prefix):-len("_pct")]] = finite(value, f"{path}: figure {name}")
    if not found:
        raise HistogramError(f"{path}: no {prefix}*_pct figure for corner {corner}")
    return found


# THE KIT'S TABLES

def reference_files(report_path, reference=None):
    """[(corner, csv path)] from a csv, a folder, or models/ beside the report."""
    place = Path(reference) if reference else Path(report_path).parent / "models"
    if place.is_file():
        paths = [place]
    elif place.is_dir():
        paths = sorted(place.glob("reference.*.csv"))
        if not paths:
            raise HistogramError(f"{place}: no reference.CORNER.csv of signoff run")
    else:
        raise HistogramError(f"{place}: no reference csv of signoff run")
    found = []
    for path in paths:
        match = re.fullmatch(r"reference\.(.+)\.csv", path.name)
        if not match:
            raise HistogramError(f"{path}: a reference csv is named reference.CORNER.csv, so the corner is unknown")
        found.append((match[1], path))
    return found


def read_reference(path):
    """[(cell, table, Error)] of own_ps less kit_ps, one a row."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise HistogramError(f"{path}: unreadable reference csv ({error})")
    if not rows:
        raise HistogramError(f"{path}: empty file, no header")
    header = rows[0]
    if missing := [name for name in COLUMNS if name not in header]:
        raise HistogramError(f"{path}: no column {', '.join(missing)}")
    column = {name: header.index(name) for name in COLUMNS}
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise HistogramError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        field = {name: row[column[name]] for name in COLUMNS}
        values = []
        for name in ("own_ps", "kit_ps"):
            try:
                values.append(float(field[name]))
            except ValueError:
                raise HistogramError(f"{path}:{number}: {name} {field[name]!r} is not a number")
            if not math.isfinite(values[-1]):
                raise HistogramError(f"{path}:{number}: {name} {field[name]!r} is not a finite number")
        table = field["table"] if field["table"] in TABLES else f"{field['timing_type']} {field['table']}"
        where = f"{field['arc']} at index {field['index']}"
        found.append((field["cell"], table, signed(where, *values, f"{path}:{number}: kit_ps")))
    if not found:
        raise HistogramError(f"{path}: no rows")
    return found


def kit_groups(corner, entries):
    groups = {}
    for cell, table, error in entries:
        groups.setdefault((cell, table), Group(cell, corner, table, [])).errors.append(error)
    order = {table: k for k, table in enumerate(TABLES)}
    return [groups[key] for key in sorted(groups, key=lambda key: (key[0], order.get(key[1], len(TABLES)), key[1]))]


# REPORT

def number(value, digits=3):
    return f"{value:+.{digits}g}"


def summary_table(groups, label, where):
    lines = [f"| Cell | Corner | {label} | Points | Median error (ps) | Median error (%) | Worst error (ps) | "
             f"Worst error (%) | Worst at {where} |",
             "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    for group in groups:
        w = group.worst()
        lines.append(f"| {group.cell} | {group.corner} | {group.label} | {len(group.errors)} | "
                     f"{number(group.median_ps())} | {number(group.median_percent())} | {number(w.ps)} | "
                     f"{number(w.percent)} | {w.where} |")
    return lines + [""]


def histogram_table(groups, label):
    labels = bin_labels()
    lines = [f"| Cell | Corner | {label} | " + " | ".join(labels) + " |",
             "| --- | --- | --- | " + " | ".join(["---:"] * len(labels)) + " |"]
    for group in groups:
        lines.append(f"| {group.cell} | {group.corner} | {group.label} | " + " | ".join(map(str, group.counts())) + " |")
    return lines + [""]


def render(signoff, kit, figures, command, version, verdict):
    items = sum(len(g.errors) for g in signoff if g.label != BETWEEN)
    between = sum(len(g.errors) for g in signoff if g.label == BETWEEN)
    entries = sum(len(g.errors) for g in kit)
    lines = ["# Timing errors of the library", "",
             "These figures are read from the report of `signoff run` and from the kit comparison it writes beside "
             "that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the "
             "error is our table's value less the slowest side state that ngspice gave, in ps and in percent of "
             "that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the "
             "same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in "
             "percent.", "",
             f"The arcs check holds {items} delay and slew items, of which {between} lie between grid points. "
             f"Those are counted in their own kind and again in the row named {BETWEEN}. "
             f"The kit comparison holds {entries} entries.", "",
             "## Against ngspice", ""]
    lines += summary_table(signoff, "Kind", "item")
    lines += ["## Against the kit", ""]
    lines += summary_table(kit, "Table", "arc and index")
    lines += ["Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it "
              "itself. We copy its figure here without a limit of our own.", "",
              "| Corner | Netlists | Median magnitude of error (%) |", "| --- | --- | ---: |"]
    for (corner, kind), value in sorted(figures.items()):
        lines.append(f"| {corner} | {kind} | {value:.4g} |")
    lines += ["", "## Histograms", "",
              "Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.", ""]
    lines += histogram_table(signoff, "Kind")
    lines += histogram_table(kit, "Table")
    lines += [f"Made by `{command}` from the report of `signoff run` {version} (verdict {verdict}).", ""]
    return "\n".join(lines)


# PLOTS

def plot(signoff, kit, folder):
    """One PNG a cell, ngspice's few errors as points beside the kit's many as histograms; returns the paths."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in sorted({g.cell for g in signoff} | {g.cell for g in kit}):
        figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4))

        # Signoff's items, one row a kind
        rows = [g for g in signoff if g.cell == cell and g.label != BETWEEN]
        labels = [g.label if len({r.corner for r in rows}) == 1 else f"{g.label} {g.corner}" for g in rows]
        for y, group in enumerate(rows):
            grid = [e.percent for e in group.errors if not e.where.endswith("/between")]
            between = [e.percent for e in group.errors if e.where.endswith("/between")]
            left.plot(grid, [y] * len(grid), "o", color="C0", label="grid point")
            left.plot(between, [y] * len(between), "o", mfc="none", color="C1", label=BETWEEN)
        left.set_yticks(range(len(rows)), labels)
        left.set_ylim(-0.5, len(rows) - 0.5)
        left.axvline(0, color="grey", linewidth=0.5)
        left.set_xlabel("table less slowest ngspice (%)")
        left.set_title("signoff's arcs items", fontsize=10)
        if rows:
            handles, names = left.get_legend_handles_labels()
            shown = dict(zip(names, handles))
            left.legend(shown.values(), shown.keys(), fontsize=8)

        # The kit's entries, one histogram a table
        tables = [g for g in kit if g.cell == cell]
        values = [e.percent for g in tables for e in g.errors]
        if values:
            low, high = math.floor(min(values + [-1])), math.ceil(max(values + [1]))
            bins = np.linspace(low, high, min(60, 2 * (high - low)) + 1)
            for group in tables:
                label = group.label if len({g.corner for g in tables}) == 1 else f"{group.label} {group.corner}"
                right.hist([e.percent for e in group.errors], bins=bins, histtype="step", label=label)
            right.legend(fontsize=8)
        right.axvline(0, color="grey", linewidth=0.5)
        right.set_xlabel("ours less the kit's (%)")
        right.set_ylabel("entries")
        right.set_title("the kit's tables", fontsize=10)

        figure.suptitle(cell)
        figure.tight_layout()
        path = folder / f"{cell}.png"
        partial = folder / f"{cell}.partial.png"
        figure.savefig(partial, dpi=100)
        plt.close(figure)
        os.replace(partial, path)
        paths.append(path)
    return paths


# COMMAND

def command(args):
    report = read_report(args.report_json)
    signoff = signoff_groups(timing_errors(report, args.report_json))
    kit, figures = [], {}
    for corner, path in reference_files(args.report_json, args.reference):
        kit += kit_groups(corner, read_reference(path))
        figures |= {(corner, kind): value for kind, value in kit_figures(report, corner, args.report_json).items()}

    words = ["basefetnet", "histograms", str(args.report_json)]
    if args.reference:
        words += ["--reference", str(args.reference)]
    if args.report != DEFAULT_REPORT:
        words += ["--report", str(args.report)]
    if args.plots != DEFAULT_PLOTS:
        words += ["--plots", str(args.plots)]
    text = render(signoff, kit, figures, shlex.join(words), report["version"], report["verdict"])
    paths = plot(signoff, kit, args.plots)
    write_atomic(args.report, text)
    print(f"wrote {args.report} and {len(paths)} plot{'' if len(paths) == 1 else 's'} in {args.plots}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("histograms", help="timing-error histograms from the report of signoff run")
    parser.add_argument("report_json", metavar="REPORT_JSON")
    parser.add_argument("--reference", help="reference.CORNER.csv, or a folder of them (default: models/ beside REPORT_JSON)")
    parser.add_argument("--report", default=DEFAULT_REPORT)
    parser.add_argument("--plots", default=DEFAULT_PLOTS)
    parser.set_defaults(func=command)
