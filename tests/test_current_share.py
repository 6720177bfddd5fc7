import time as clock
from pathlib import Path

import numpy as np
import pytest

from basefetnet import characterize, measure, network, ngspice, reference, sweep
from basefetnet.netlist import GROUND
from basefetnet import kit as kitmodule

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "current_share"
CELL = "sky130_fd_sc_hd__clkinv_8"
CORNER = "tt"
NETLIST = ROOT / "netlists" / "c" / f"{CELL}.spice"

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


def transients(sim, items, sources):
    """Solver results of (edge, slew, load) items with every node probed, run as characterisation
    runs them: one batch, each point ending once its output has settled."""
    tstop = [edge.ramp(slew) + characterize.SETTLE_LIMIT for edge, slew, _ in items]
    batch = [edge.overrides(slew, load) for edge, slew, load in items]
    initial = [characterize.start_state(sim, edge.logic, edge.vectors()[0]) for edge, _, _ in items]
    settle = [characterize.settle_of(edge, slew) for edge, slew, _ in items]
    results = sim.run(tstop, batch, list(sim.nodes), sources, initial=initial, settle=settle)
    for (edge, slew, load), result in zip(items, results):
        label = f"{edge.output_edge} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
        if not result.ok:
            raise ShareError(f"{label}: solver failed: {result.reason}")
        try:
            edge.measure(result, slew, load)
        except measure.MeasureError as error:
            raise ShareError(f"{label}: {error}")
    return results


def terminal_voltages(circuit, results):
    """Rounded terminal voltages (N, 4) of every time step, keyed by (device, w, l)."""
    found = {}
    for device in circuit.devices:
        w, l = device.finger()[0][:2]
        rows = []
        for result in results:
            columns = [np.zeros(len(result.time)) if node == GROUND else result.v[node]
                       for node in device.nodes]
            rows.append(np.stack(columns, axis=1))
        found.setdefault((device.model, w, l), []).extend(rows)
    return {key: np.round(np.concatenate(rows) / RESOLUTION) * RESOLUTION for key, rows in found.items()}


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


# TESTS

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "budget:drain-current in signoff/pending: at 2000 points a device that clkinv_8 visits in 10 transients, with the "
    "cell-geometry networks, 466 of 1434 nfet_01v8 points and 342 of 1403 pfet_01v8_hvt points above 1 nA per square "
    "are past 2%; median 1.18% and 1.27%, 95th percentile 5.62% and 4.52%, worst -7.98% (nfet_01v8 at Vd 1.203 V, "
    "Vg 0.633 V, Vs 0, Vb 0) and +11.71% (pfet_01v8_hvt at Vd 1.800 V, Vg 1.030 V, Vs 1.803 V, Vb 1.800 V)"))
def test_drain_current_share_holds_at_the_biases_clkinv_8_visits(tmp_path):
    began = clock.perf_counter()
    kit = kitmodule.Kit()
    header = kit.header(CORNER)
    vdd = header.nom_voltage
    models = characterize.Models(folder=ROOT / "models", corner=CORNER)
    logic = reference.logic(NETLIST, CELL, CORNER, kit=kit, folder=tmp_path / "logic")
    [group] = characterize.groups_of(logic)

    # Transients of both output edges
    prepared = clock.perf_counter()
    characterize.prepare(kit, CORNER, CELL, NETLIST, logic, models)
    prepared = clock.perf_counter() - prepared
    leakage = characterize.leakage_states(kit, CORNER, CELL, NETLIST, logic, models, vdd)
    bench = characterize.bench_for(kit, CORNER, CELL, NETLIST, logic, group.output)
    circuit, sim = characterize.simulator(bench, models, vdd)
    grids = characterize.kit_grids(kit, CORNER, CELL, group.related, group.output, header)
    items = []
    for output_edge in ("rise", "fall"):
        edge = characterize.Edge(bench, group, {}, output_edge, header, vdd, leakage, logic)
        items += [(edge, slew, load) for slew, load in grid_points(*grids[output_edge])]
    sources = sorted({bench.source(pin) for pin in bench.power_pins} | {bench.source(group.related)})
    solved = clock.perf_counter()
    results = transients(sim, items, sources)
    solved = clock.perf_counter() - solved

    # Foundry currents at the distinct points
    visited, groups = {}, {}
    for key, points in terminal_voltages(circuit, results).items():
        polarity = kitmodule.DEVICES[key[0]]["polarity"]
        groups[key], visited[key] = distinct(oriented(points, polarity))
    folder = tmp_path / "foundry"
    ngspice.run(foundry_deck(groups, kit, CORNER), folder, name="points.sp")
    foundry = read_foundry(folder / "points.txt", groups)

    # Network currents and figures
    rows = []
    for key, points in groups.items():
        device, w, l = key
        model = network.load_geometry_model(network.geometry_path(ROOT / "models", device, l, w), device, l, w)
        current, _ = model.current(*points.T, w, l)
        rows.append((key, visited[key], error_figures(current, foundry[key], np.full(len(points), w / l)), points))
    print(f"\n{CELL}: drain current at {len(items)} transients, {sum(len(r.time) for r in results)} time steps; "
          f"charge tables {prepared:.1f} s, solver {solved:.1f} s, total {clock.perf_counter() - began:.1f} s")
    print(table_text(rows))

    missed = [f"{kitmodule.device_short(key[0])} {figures['count'] - figures['within']} of {figures['count']}"
              for key, _, figures, _ in rows if not share_holds(figures)]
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
