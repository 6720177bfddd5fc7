import time as clock
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from basefetnet import characterize, measure, network, ngspice, pending, reference, sweep
from basefetnet.netlist import GROUND
from basefetnet import kit as kitmodule

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "current_share"
CELLS = pending.read_cells(ROOT / "cells.txt")
CORNER = "tt"
OUTPUT_EDGES = ("rise", "fall")

SHARE = 0.02            # the drain current's part of the 5% delay bound
FLOOR = 1e-9            # amperes per square; below it the error is given in decades
RESOLUTION = 1e-3       # volts; visited points are rounded to this before they are counted
POINT_LIMIT = 2000      # distinct points of one device geometry that go to ngspice
BIAS_TOLERANCE = 1e-6   # volts between an asked and a printed terminal voltage
TERMINALS = ("d", "g", "s", "b")


class ShareError(Exception):
    pass


# ERROR FIGURES

def error_figures(model_current, foundry_current, squares, floor=FLOOR):
    """Error of the network's current against the foundry's at a set of points.

    Above the floor (foundry current over W/L) the error is relative to the foundry current.
    At or below it, the error is the distance in decades where both currents are nonzero and
    of one sign; the other points there are only counted. Missing, non-finite or mismatched
    inputs raise, and so does a set with no point above the floor, which would prove nothing.
    """
    arrays = []
    for name, values in (("network current", model_current), ("foundry current", foundry_current),
                         ("squares", squares)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise ShareError(f"{name} must be a non-empty list of numbers, got shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise ShareError(f"{name} holds a value that is not finite")
        arrays.append(values)
    model_current, foundry_current, squares = arrays
    if not (len(model_current) == len(foundry_current) == len(squares)):
        raise ShareError(f"{len(model_current)} network currents, {len(foundry_current)} foundry currents "
                         f"and {len(squares)} square counts do not match")
    if np.any(squares <= 0):
        raise ShareError("a square count W/L is not positive")

    above = np.abs(foundry_current) / squares > floor
    if not above.any():
        raise ShareError(f"no point carries more than {floor:g} A per square")
    rows = np.flatnonzero(above)
    relative = (model_current[rows] - foundry_current[rows]) / np.abs(foundry_current[rows])
    worst = int(np.argmax(np.abs(relative)))
    figures = {"count": len(rows), "median": float(np.median(np.abs(relative))),
               "p95": float(np.percentile(np.abs(relative), 95)), "worst": float(relative[worst]),
               "worst_index": int(rows[worst]), "within": int((np.abs(relative) <= SHARE).sum()),
               "below": int((~above).sum()), "opposite": 0, "decades_median": None, "decades_p95": None,
               "decades_worst": None, "decades_index": None}

    low = np.flatnonzero(~above)
    same = (model_current[low] * foundry_current[low]) > 0
    figures["opposite"] = int((~same).sum())
    low = low[same]
    if len(low):
        decades = np.abs(np.log10(np.abs(model_current[low]) / np.abs(foundry_current[low])))
        farthest = int(np.argmax(decades))
        figures.update(decades_median=float(np.median(decades)), decades_p95=float(np.percentile(decades, 95)),
                       decades_worst=float(decades[farthest]), decades_index=int(low[farthest]))
    return figures


def share_holds(figures):
    return figures["within"] == figures["count"]


# POINTS THE CELL VISITS

def grid_points(slews, loads):
    """Smallest, middle and largest slew at the middle load, and the middle slew at the end loads."""
    s, c = len(slews) // 2, len(loads) // 2
    return [(slews[0], loads[c]), (slews[s], loads[c]), (slews[-1], loads[c]),
            (slews[s], loads[0]), (slews[s], loads[-1])]


def arc_points(groups, grids):
    """(group, side, output edge, slew, load) of every arc group, side state and output edge at the
    grid points of that arc's kit grid (grids maps (related, output) to kit_grids' answer)."""
    found = []
    for group in groups:
        arc = (group.related, group.output)
        if arc not in grids:
            raise ShareError(f"no kit grid for {group.name}")
        if not group.sides:
            raise ShareError(f"{group.name} has no side state")
        for side in group.sides:
            for output_edge in OUTPUT_EDGES:
                if output_edge not in grids[arc]:
                    raise ShareError(f"no kit grid for the {output_edge} of {group.name}")
                found += [(group, side, output_edge, slew, load)
                          for slew, load in grid_points(*grids[arc][output_edge])]
    return found


def transients(sim, items):
    """Solver results of (edge, slew, load) items of one bench with every node probed, run as
    characterisation runs them: one batch, each point ending once its output has settled."""
    bench = items[0][0].bench
    sources = sorted({bench.source(pin) for pin in bench.power_pins}
                     | {bench.source(edge.group.related) for edge, _, _ in items})
    tstop = [edge.ramp(slew) + characterize.SETTLE_LIMIT for edge, slew, _ in items]
    batch = [edge.overrides(slew, load) for edge, slew, load in items]
    initial = [characterize.start_state(sim, edge.logic, edge.vectors()[0]) for edge, _, _ in items]
    settle = [characterize.settle_of(edge, slew) for edge, slew, _ in items]
    results = sim.run(tstop, batch, list(sim.nodes), sources, initial=initial, settle=settle)
    for (edge, slew, load), result in zip(items, results):
        label = (f"{edge.group.name}, {edge.when()}, {edge.output_edge} at slew {slew * 1e12:.4g} ps, "
                 f"load {load * 1e15:.4g} fF")
        if not result.ok:
            raise ShareError(f"{label}: solver failed: {result.reason}")
        try:
            edge.measure(result, slew, load)
        except measure.MeasureError as error:
            raise ShareError(f"{label}: {error}")
    return results


def terminal_voltages(runs):
    """Rounded terminal voltages (N, 4) of every time step, keyed by (device, w, l), over the
    (circuit, results) of every bench."""
    found = {}
    for circuit, results in runs:
        for device in circuit.devices:
            w, l = device.finger()[0][:2]
            rows = []
            for result in results:
                columns = [np.zeros(len(result.time)) if node == GROUND else result.v[node]
                           for node in device.nodes]
                rows.append(np.stack(columns, axis=1))
            found.setdefault((device.model, w, l), []).extend(rows)
    if not found:
        raise ShareError("no device was run")
    return {key: np.round(np.concatenate(rows) / RESOLUTION) * RESOLUTION for key, rows in sorted(found.items())}


def oriented(points, polarity):
    """Points with the drain as the higher terminal in the nfet sense, as the sweep has them.

    The network is odd in Vds by construction and BSIM4 swaps its terminals in reverse mode,
    so a swapped point carries the same error and is counted once.
    """
    points = np.array(points, dtype=float)
    swap = polarity * (points[:, 0] - points[:, 2]) < 0
    points[swap, 0], points[swap, 2] = points[swap, 2], points[swap, 0]
    return points


def distinct(points, limit=POINT_LIMIT):
    """Sorted distinct points, thinned to at most `limit` evenly spaced ones."""
    points = np.unique(np.round(np.asarray(points, dtype=float), 6) + 0.0, axis=0)
    if len(points) <= limit:
        return points, len(points)
    chosen = np.unique(np.round(np.linspace(0, len(points) - 1, limit)).astype(int))
    return points[chosen], len(points)


# FOUNDRY CURRENTS

def instance(k):
    return f"xp{k}"


def vector_names(groups):
    names = []
    for k, (device, _, _) in enumerate(groups):
        names += [f"v({terminal}{k})" for terminal in TERMINALS] + [f"@m.{instance(k)}.m{device}[id]"]
    return names


def foundry_deck(groups, kit, corner):
    """One DC sweep of an index source, each geometry's four terminals driven by pwl B-sources of it.

    A geometry with fewer points than the longest holds its last point, whose rows are dropped.
    """
    header = kit.header(corner)
    lines = ["* drain current at the points a cell visits", *kit.fet_model_lines(corner),
             f".temp {sweep.number(header.nom_temperature)}", "vindex index 0 0"]
    for k, ((device, w, l), points) in enumerate(groups.items()):
        for column, terminal in enumerate(TERMINALS):
            pairs = [f"{row}, {sweep.number(v)}" for row, v in enumerate(points[:, column])]
            lines.append(f"b{terminal}{k} {terminal}{k} 0 v = pwl(v(index),")
            lines += ["+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")")
                      for start in range(0, len(pairs), 8)]
        area = sweep.number(sweep.DIFFUSION * w)
        perimeter = sweep.number(2 * (w + sweep.DIFFUSION))
        lines.append(f"{instance(k)} d{k} g{k} s{k} b{k} {device} l={sweep.number(l)} w={sweep.number(w)} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    names = vector_names(list(groups))
    last = max(len(points) for points in groups.values()) - 1
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              *["save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)],
              f"dc vindex 0 {last} 1", "wrdata points.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_foundry(path, groups):
    """Channel currents into the drain, in the device's own sign, checked against the asked bias."""
    names = vector_names(list(groups))
    try:
        blocks = sweep.read_blocks(path, names)
    except sweep.SweepError as error:
        raise ShareError(str(error)) from None
    rows = max(len(points) for points in groups.values())
    if len(blocks) != 1 or len(blocks[0]) != rows:
        raise ShareError(f"{path}: {[len(b) for b in blocks]} rows where one sweep of {rows} was expected")
    block = blocks[0]
    if not np.all(np.isfinite(block)):
        raise ShareError(f"{path}: a value is not finite")
    currents = {}
    for k, (key, points) in enumerate(groups.items()):
        columns = block[:len(points), 5 * k:5 * k + 5]
        wrong = np.abs(columns[:, :4] - points) > BIAS_TOLERANCE
        if wrong.any():
            row = int(np.argwhere(wrong.any(axis=1))[0, 0])
            raise ShareError(f"{path}: {key[0]} row {row} was run at {columns[row, :4].tolist()} "
                             f"instead of {points[row].tolist()}")

        # BSIM4 gives id in the nfet sense
        currents[key] = kitmodule.DEVICES[key[0]]["polarity"] * columns[:, 4]
    return currents


# REPORT

def bias_text(point):
    return ", ".join(f"V{terminal} {value:.3f}" for terminal, value in zip(TERMINALS, point))


def table_text(rows):
    lines = [f"{'device':<14} {'W/L um':<10} {'visited':>7} {'sent':>5} {'above':>5} {'median':>7} {'p95':>7} "
             f"{'worst':>8}  {'below':>5} {'dec med':>7} {'dec p95':>7} {'dec max':>7} {'0/sign':>6}"]
    where = []
    for (device, w, l), visited, figures, points in rows:
        short = kitmodule.device_short(device)

        def decades(name):
            value = figures[name]
            return "-" if value is None else f"{value:.3f}"

        lines.append(f"{short:<14} {f'{w:g}/{l:g}':<10} {visited:>7} {len(points):>5} {figures['count']:>5} "
                     f"{100 * figures['median']:>6.2f}% {100 * figures['p95']:>6.2f}% "
                     f"{100 * figures['worst']:>+7.2f}%  {figures['below']:>5} {decades('decades_median'):>7} "
                     f"{decades('decades_p95'):>7} {decades('decades_worst'):>7} {figures['opposite']:>6}")
        where.append(f"{short} worst above the floor at {bias_text(points[figures['worst_index']])}")
        if figures["decades_index"] is not None:
            where.append(f"{short} worst below the floor at {bias_text(points[figures['decades_index']])}")
    return "\n".join(lines + where)


def short_cell(cell):
    return cell.split("__")[-1]


def volts_text(value):
    return "0" if round(value, 3) == 0 else f"{value:.3f} V"


def listed_text(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def device_names(keys):
    """Short device names, each with its W/L where a device has more than one geometry."""
    shorts = [kitmodule.device_short(device) for device, _, _ in keys]
    return [short if shorts.count(short) == 1 else f"{short} {w:g}/{l:g}"
            for short, (_, w, l) in zip(shorts, keys)]


def reason_text(cell, transients, rows):
    """The xfail reason of a cell whose share is missed, from its rows of table_text."""
    if not rows:
        raise ShareError(f"{cell}: no device figures")
    names = device_names([key for key, _, _, _ in rows])
    counts = [f"{figures['count'] - figures['within']} of {figures['count']} {name} points"
              for name, (_, _, figures, _) in zip(names, rows)]
    medians = [f"{100 * figures['median']:.2f}%" for _, _, figures, _ in rows]
    tails = [f"{100 * figures['p95']:.2f}%" for _, _, figures, _ in rows]
    worst = []
    for name, (_, _, figures, points) in zip(names, rows):
        bias = ", ".join(f"V{terminal} {volts_text(value)}"
                         for terminal, value in zip(TERMINALS, points[figures["worst_index"]]))
        worst.append(f"{100 * figures['worst']:+.2f}% ({name} at {bias})")
    return (f"budget:drain-current in signoff/pending: at up to {POINT_LIMIT} points a device that "
            f"{short_cell(cell)} visits in {transients} transients, with the cell-geometry networks, "
            f"{listed_text(counts)} above {FLOOR * 1e9:g} nA per square are past {SHARE:.0%}; "
            f"median {listed_text(medians)}, 95th percentile {listed_text(tails)}, worst {listed_text(worst)}")


def cell_cases(cells, missed):
    """One case a listed cell, a strict xfail with its recorded reason where the share is missed."""
    unknown = sorted(set(missed) - set(cells))
    if unknown:
        raise ShareError(f"a share is recorded as missed for {', '.join(unknown)}, which the cell list "
                         "does not name")
    return [pytest.param(cell, id=short_cell(cell),
                         marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=missed[cell])]
                         if cell in missed else [])
            for cell in cells]


# TESTS

MISSED = {
    "sky130_fd_sc_hd__clkinv_8": (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that clkinv_8 visits in 10 transi"
        "ents, with the cell-geometry networks, 176 of 1396 nfet_01v8 points and 144 of 1437 pfet_01v8_hvt points"
        " above 1 nA per square are past 2%; median 0.72% and 0.48%, 95th percentile 5.26% and 3.57%, worst +6.72"
        "% (nfet_01v8 at Vd 1.843 V, Vg 0.509 V, Vs 0, Vb 0) and +14.33% (pfet_01v8_hvt at Vd 1.800 V, Vg 1.052 V"
        ", Vs 1.803 V, Vb 1.800 V)"),
    "sky130_fd_sc_hd__nor3_4": (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that nor3_4 visits in 30 transien"
        "ts, with the cell-geometry networks, 221 of 1183 nfet_01v8 points and 100 of 1518 pfet_01v8_hvt points a"
        "bove 1 nA per square are past 2%; median 0.73% and 0.40%, 95th percentile 3.98% and 2.38%, worst -6.77% "
        "(nfet_01v8 at Vd 0, Vg 0.694 V, Vs -0.014 V, Vb 0) and +17.96% (pfet_01v8_hvt at Vd 1.800 V, Vg 1.108 V,"
        " Vs 1.812 V, Vb 1.800 V)"),
    "sky130_fd_sc_hd__o21ai_2": (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that o21ai_2 visits in 50 transie"
        "nts, with the cell-geometry networks, 133 of 1385 nfet_01v8 points and 119 of 1189 pfet_01v8_hvt points "
        "above 1 nA per square are past 2%; median 0.81% and 0.50%, 95th percentile 3.30% and 3.01%, worst -6.67%"
        " (nfet_01v8 at Vd 0, Vg 0.700 V, Vs -0.010 V, Vb 0) and +19.97% (pfet_01v8_hvt at Vd 1.794 V, Vg 1.106 V"
        ", Vs 1.800 V, Vb 1.800 V)"),
    "sky130_fd_sc_hd__a2bb2oi_1": (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that a2bb2oi_1 visits in 120 tran"
        "sients, with the cell-geometry networks, 136 of 1099 nfet_01v8 points and 91 of 1452 pfet_01v8_hvt point"
        "s above 1 nA per square are past 2%; median 0.79% and 0.39%, 95th percentile 3.39% and 2.34%, worst -6.7"
        "3% (nfet_01v8 at Vd 0, Vg 0.682 V, Vs -0.014 V, Vb 0) and +20.41% (pfet_01v8_hvt at Vd 1.799 V, Vg 1.141"
        " V, Vs 1.810 V, Vb 1.800 V)"),
    "sky130_fd_sc_hd__mux2i_1": (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that mux2i_1 visits in 60 transie"
        "nts, with the cell-geometry networks, 116 of 1121 nfet_01v8 points and 116 of 1113 pfet_01v8_hvt points "
        "above 1 nA per square are past 2%; median 0.86% and 0.49%, 95th percentile 3.35% and 2.87%, worst -6.82%"
        " (nfet_01v8 at Vd -0.006 V, Vg 0.694 V, Vs -0.025 V, Vb 0) and +19.84% (pfet_01v8_hvt at Vd 1.800 V, Vg "
        "1.136 V, Vs 1.812 V, Vb 1.800 V)"),
}


def measure_cell(cell, folder):
    """Transients of every arc, side state and output edge of a cell at its grid points, and the
    figures of each device geometry: (transients, rows of table_text, seconds by step)."""
    began = clock.perf_counter()
    kit = kitmodule.Kit()
    header = kit.header(CORNER)
    vdd = header.nom_voltage
    netlist = ROOT / "netlists" / "c" / f"{cell}.spice"
    models = characterize.Models(folder=ROOT / "models", corner=CORNER)
    logic = reference.logic(netlist, cell, CORNER, kit=kit, folder=folder / "logic")
    groups = characterize.groups_of(logic)

    # Transients, one batch a bench
    seconds = {"charge tables": clock.perf_counter()}
    characterize.prepare(kit, CORNER, cell, netlist, logic, models)
    seconds["charge tables"] = clock.perf_counter() - seconds["charge tables"]
    leakage = characterize.leakage_states(kit, CORNER, cell, netlist, logic, models, vdd)
    grids = {(group.related, group.output): characterize.kit_grids(kit, CORNER, cell, group.related, group.output,
                                                                   header)
             for group in groups}
    benches = {output: characterize.bench_for(kit, CORNER, cell, netlist, logic, output)
               for output in sorted({group.output for group in groups})}
    items = {output: [] for output in benches}
    for group, side, output_edge, slew, load in arc_points(groups, grids):
        edge = characterize.Edge(benches[group.output], group, side, output_edge, header, vdd, leakage, logic)
        items[group.output].append((edge, slew, load))
    seconds["solver"] = clock.perf_counter()
    runs = []
    for output, bench in benches.items():
        circuit, sim = characterize.simulator(bench, models, vdd)
        runs.append((circuit, transients(sim, items[output])))
    seconds["solver"] = clock.perf_counter() - seconds["solver"]

    # Foundry currents at the distinct points
    visited, devices = {}, {}
    for key, points in terminal_voltages(runs).items():
        polarity = kitmodule.DEVICES[key[0]]["polarity"]
        devices[key], visited[key] = distinct(oriented(points, polarity))
    ngspice.run(foundry_deck(devices, kit, CORNER), folder / "foundry", name="points.sp")
    foundry = read_foundry(folder / "foundry" / "points.txt", devices)

    # Network currents and figures
    rows = []
    for key, points in devices.items():
        device, w, l = key
        model = network.load_geometry_model(network.geometry_path(ROOT / "models", device, l, w), device, l, w)
        current, _ = model.current(*points.T, w, l)
        rows.append((key, visited[key], error_figures(current, foundry[key], np.full(len(points), w / l)), points))
    seconds["total"] = clock.perf_counter() - began
    return sum(len(results) for _, results in runs), rows, seconds


@pytest.mark.parametrize("cell", cell_cases(CELLS, MISSED))
def test_drain_current_share_holds_at_the_biases_a_cell_visits(cell, tmp_path):
    count, rows, seconds = measure_cell(cell, tmp_path)
    print(f"\n{cell}: drain current at {count} transients; "
          + ", ".join(f"{step} {value:.1f} s" for step, value in seconds.items()))
    print(table_text(rows))
    print(reason_text(cell, count, rows))

    names = device_names([key for key, _, _, _ in rows])
    missed = [f"{name} {figures['count'] - figures['within']} of {figures['count']}"
              for name, (_, _, figures, _) in zip(names, rows) if not share_holds(figures)]
    assert not missed, f"points past {SHARE:.0%} above {FLOOR:g} A per square: {', '.join(missed)}"


def test_error_figures_judge_a_point_just_past_and_just_inside_the_share():
    squares = np.full(2, 2.0)
    inside = error_figures([1.0199e-6, 1e-6], [1e-6, 1e-6], squares)
    past = error_figures([1.0201e-6, 1e-6], [1e-6, 1e-6], squares)
    assert share_holds(inside) and inside["worst"] == pytest.approx(0.0199)
    assert not share_holds(past) and past["worst"] == pytest.approx(0.0201)
    assert past["within"] == 1 and past["count"] == 2


@pytest.mark.parametrize("model, worst, index", [
    ([1.03e-6, 0.99e-6, -2.02e-6], 0.03, 0),
    ([1.01e-6, 0.97e-6, -2.02e-6], -0.03, 1),
    ([1.01e-6, 0.99e-6, -2.1e-6], -0.05, 2),
])
def test_error_figures_pick_the_worst_in_any_order(model, worst, index):
    figures = error_figures(model, [1e-6, 1e-6, -2e-6], [1.0, 1.0, 1.0])
    assert figures["worst"] == pytest.approx(worst)
    assert figures["worst_index"] == index


def test_error_figures_count_a_point_just_below_the_floor_in_decades():
    squares = [2.8, 2.8, 2.8, 2.8]
    foundry = [2.8e-6, 2.7999e-9, 2.8001e-9, 1e-12]
    model = [2.8e-6, 2.7999e-8, 2.8001e-8, -1e-12]
    figures = error_figures(model, foundry, squares)
    assert figures["count"] == 2 and figures["below"] == 2
    assert figures["worst"] == pytest.approx(9.0) and figures["worst_index"] == 2
    assert figures["decades_worst"] == pytest.approx(1.0) and figures["decades_index"] == 1
    assert figures["opposite"] == 1


@pytest.mark.parametrize("model, foundry, squares, message", [
    ([1e-6], [1e-6, 2e-6], [1.0, 1.0], "do not match"),
    ([np.nan], [1e-6], [1.0], "not finite"),
    ([], [], [], "non-empty"),
    ([1e-6], [1e-6], [0.0], "not positive"),
    ([1e-12], [1e-12], [1.0], "no point carries"),
])
def test_error_figures_refuse_missing_or_garbled_input(model, foundry, squares, message):
    with pytest.raises(ShareError, match=message):
        error_figures(model, foundry, squares)


def test_grid_points_take_the_ends_and_middles_of_the_kit_grid():
    points = grid_points([1.0, 2.0, 3.0, 4.0, 5.0], [10.0, 20.0, 30.0])
    assert points == [(1.0, 20.0), (3.0, 20.0), (5.0, 20.0), (3.0, 10.0), (3.0, 30.0)]


def test_arc_points_take_every_side_state_and_edge_of_each_arc():
    groups = [characterize.Group("A", "Y", "negative_unate", [{"B": 0}, {"B": 1}]),
              characterize.Group("B", "Y", "negative_unate", [{"A": 0}])]
    grids = {("A", "Y"): {"rise": ([1.0, 2.0, 3.0], [10.0, 20.0, 30.0]), "fall": ([4.0, 5.0, 6.0], [40.0, 50.0, 60.0])},
             ("B", "Y"): {"rise": ([7.0, 8.0], [70.0, 80.0]), "fall": ([9.0, 11.0], [90.0, 110.0])}}
    points = arc_points(groups, grids)
    assert len(points) == 3 * 2 * 5
    assert [(group.related, side, edge) for group, side, edge, _, _ in points[::5]] == [
        ("A", {"B": 0}, "rise"), ("A", {"B": 0}, "fall"), ("A", {"B": 1}, "rise"), ("A", {"B": 1}, "fall"),
        ("B", {"A": 0}, "rise"), ("B", {"A": 0}, "fall")]
    assert [(slew, load) for _, _, _, slew, load in points[5:10]] == grid_points(*grids["A", "Y"]["fall"])
    assert [(slew, load) for _, _, _, slew, load in points[25:]] == grid_points(*grids["B", "Y"]["fall"])


def test_arc_points_refuse_a_missing_grid_or_side_state():
    group = characterize.Group("A", "Y", "negative_unate", [{}])
    grid = ([1.0, 2.0], [10.0, 20.0])
    with pytest.raises(ShareError, match="no kit grid for A->Y"):
        arc_points([group], {("B", "Y"): {"rise": grid, "fall": grid}})
    with pytest.raises(ShareError, match="no kit grid for the fall"):
        arc_points([group], {("A", "Y"): {"rise": grid}})
    with pytest.raises(ShareError, match="no side state"):
        arc_points([characterize.Group("A", "Y", "negative_unate", [])], {("A", "Y"): {"rise": grid, "fall": grid}})


def fake_run(nodes, voltages):
    device = SimpleNamespace(model="sky130_fd_pr__nfet_01v8", nodes=nodes,
                             finger=lambda: ((0.65, 0.15, 0.0, 0.0, 0.0, 0.0), 1))
    result = SimpleNamespace(time=np.arange(len(voltages)), v={node: np.array(column) for node, column in
                                                                 zip(("y", "a", "x"), zip(*voltages))})
    return SimpleNamespace(devices=[device]), [result]


def test_terminal_voltages_join_every_bench_of_a_geometry():
    first = fake_run(["y", "a", GROUND, GROUND], [(1.80004, 0.0, 0.0), (0.9, 1.8, 0.0)])
    second = fake_run(["y", "a", "x", GROUND], [(1.2, 0.6, 0.30049)])
    found = terminal_voltages([first, second])
    assert list(found) == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15)]
    assert found["sky130_fd_pr__nfet_01v8", 0.65, 0.15] == pytest.approx(
        np.array([[1.8, 0.0, 0.0, 0.0], [0.9, 1.8, 0.0, 0.0], [1.2, 0.6, 0.3, 0.0]]))
    with pytest.raises(ShareError, match="no device"):
        terminal_voltages([])


def test_device_names_give_the_geometry_only_where_a_device_repeats():
    keys = [("sky130_fd_pr__nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
            ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    assert device_names(keys) == ["nfet_01v8 0.42/0.15", "nfet_01v8 0.65/0.15", "pfet_01v8_hvt"]


def test_reason_text_gives_the_figures_of_each_device():
    squares = np.full(3, 2.0)
    nfet = error_figures([1.0201e-6, 1e-6, 1e-6], [1e-6, 1e-6, 1e-6], squares)
    pfet = error_figures([-0.97e-6, -1e-6, -1e-6], [-1e-6, -1e-6, -1e-6], squares)
    points = np.array([[1.0, 0.6, 0.0004, 0.0], [1.2, 0.7, -0.0006, 0.0], [0.5, 0.5, 0.0, 0.0]])
    rows = [(("sky130_fd_pr__nfet_01v8", 0.42, 0.15), 3, nfet, points),
            (("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), 3, pfet, points[::-1])]
    text = reason_text("sky130_fd_sc_hd__nor3_4", 30, rows)
    assert text == (
        "budget:drain-current in signoff/pending: at up to 2000 points a device that nor3_4 visits in 30 transients, "
        "with the cell-geometry networks, 1 of 3 nfet_01v8 points and 1 of 3 pfet_01v8_hvt points above 1 nA per "
        "square are past 2%; median 0.00% and 0.00%, 95th percentile 1.81% and 2.70%, worst +2.01% (nfet_01v8 at "
        "Vd 1.000 V, Vg 0.600 V, Vs 0, Vb 0) and +3.00% (pfet_01v8_hvt at Vd 0.500 V, Vg 0.500 V, Vs 0, Vb 0)")
    assert "Vs -0.001 V" in reason_text("sky130_fd_sc_hd__nor3_4", 30, [(rows[0][0], 3, nfet, points[1:])])
    with pytest.raises(ShareError, match="no device figures"):
        reason_text("sky130_fd_sc_hd__nor3_4", 30, [])


def test_cell_cases_mark_a_recorded_miss_as_a_strict_xfail():
    cases = cell_cases(["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_4"],
                       {"sky130_fd_sc_hd__nor3_4": "missed"})
    assert [case.id for case in cases] == ["clkinv_8", "nor3_4"]
    assert not cases[0].marks
    [mark] = cases[1].marks
    assert mark.name == "xfail" and mark.kwargs == {"strict": True, "raises": AssertionError, "reason": "missed"}


def test_cell_cases_refuse_a_miss_of_a_cell_not_listed():
    with pytest.raises(ShareError, match="nokit_inv_1, which the cell list does not name"):
        cell_cases(["sky130_fd_sc_hd__clkinv_8"], {"nokit_inv_1": "missed"})


def test_every_listed_cell_has_a_case():
    assert [case.values[0] for case in cell_cases(CELLS, MISSED)] == CELLS


@pytest.mark.parametrize("polarity, point, expected", [
    (1, [0.2, 0.9, 1.1, 0.0], [1.1, 0.9, 0.2, 0.0]),
    (1, [1.1, 0.9, 0.2, 0.0], [1.1, 0.9, 0.2, 0.0]),
    (-1, [1.8, 0.9, 1.1, 1.8], [1.1, 0.9, 1.8, 1.8]),
    (-1, [1.1, 0.9, 1.8, 1.8], [1.1, 0.9, 1.8, 1.8]),
])
def test_points_are_oriented_with_the_drain_as_the_higher_terminal(polarity, point, expected):
    assert oriented([point], polarity).tolist() == [expected]


def test_distinct_points_are_thinned_evenly():
    points = [[0.0, 0.001 * k, 0.0, 0.0] for k in (4, 0, 2, 4, 1, 3)]
    kept, count = distinct(points, limit=3)
    assert count == 5
    assert kept[:, 1].tolist() == [0.0, 0.002, 0.004]
    kept, count = distinct(points, limit=5)
    assert count == 5 and len(kept) == 5


def test_foundry_output_that_is_missing_or_garbled_fails(tmp_path):
    groups = {("sky130_fd_pr__nfet_01v8", 0.42, 0.15): np.array([[1.0, 1.8, 0.0, 0.0], [0.5, 0.9, 0.0, 0.0]])}
    with pytest.raises(ShareError, match="wrote no"):
        read_foundry(tmp_path / "points.txt", groups)
    with pytest.raises(ShareError, match="cannot read a number"):
        read_foundry(CASES / "garbled.txt", groups)
    with pytest.raises(ShareError, match="not finite"):
        read_foundry(CASES / "nan.txt", groups)
    with pytest.raises(ShareError, match="instead of"):
        read_foundry(CASES / "shifted.txt", groups)
    with pytest.raises(ShareError, match="rows where"):
        read_foundry(CASES / "short.txt", groups)
    currents = read_foundry(CASES / "good.txt", groups)
    assert currents[next(iter(groups))] == pytest.approx([1.674e-4, 1.028e-5])
