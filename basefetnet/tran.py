import os
import re
import sys
from pathlib import Path

import numpy as np

from . import charge, characterize, netlist, network, ngspice, reference, solver
from . import kit as kitmodule


class TranError(Exception):
    pass


ERRORS = (TranError, netlist.NetlistError, solver.SolverError, network.ModelError, charge.ChargeError)

PRECISION = 5               # digits after the point of a WHEN result, ngspice's default
RUN_ROOT = Path("build/tran")
RAW_NAME = "tran.raw"
OUT_OF_INTERVAL = "out of interval"

# ngspice's stderr lines for a measurement it could not make, which ngspice.run must let through
MEASURE_FAILED = re.compile(r"^Error: measure  (\S+)  (\w+)\((\w+)\) : (.*)$")
FAILED_LINE = re.compile(r"^ (\.meas\S*\s.*) failed!$", re.I)
RESULT_LINE = re.compile(r"^([^\s=]+)\s*=\s+\S.*$")


# MEASUREMENT TEXT
def trig_targ_line(name, trig, targ):
    return f"{name:<20}=  {targ - trig:e} targ=  {targ:e} trig=  {trig:e}"


def when_line(name, moment):
    return f"{name:<20}=   {moment:.{PRECISION}e}"


def failure_lines(name, function, part, reason, line):
    """ngspice's two lines for a measurement that failed, without the blank lines around them."""
    return [f"Error: measure  {name}  {function}({part}) : {reason}", f" {line} failed!"]


def deck_lines(path):
    """Each logical line of a deck by its place (file:line), as ngspice echoes it: lower case,
    continuations joined and runs of blanks closed up. Unlike ngspice, which echoes the value of
    a {braced expression}, the expression is kept as written."""
    path = Path(path)
    _, lines = netlist.logical_lines(path.read_text(), str(path), path.parent)
    return {line.where(): " ".join(line.text.split()).lower() for line in lines}


def report(outcomes):
    """Print results on stdout and failures on stderr as ngspice does, and return 1 when any failed."""
    status = 0
    for kind, lines in outcomes:
        if kind == "result":
            print(lines[0])
        else:
            print("\n" + "\n".join(lines) + "\n", file=sys.stderr)
            status = 1
    sys.stdout.flush()
    return status


# NETWORK
def max_step(tran):
    """The largest time step. Without TMAX, ngspice takes TSTEP or a fiftieth of the run, whichever is smaller."""
    if tran.max_step:
        return tran.max_step
    return min(tran.step, (tran.stop - tran.start) / 50)


def probes_of(circuit):
    found = []
    for measurement in circuit.measures:
        for part in (measurement.trig, measurement.targ):
            if part is not None and part.node not in found:
                found.append(part.node)
    return found


def outcome(result, measurement, text):
    """("result", [line]) or ("failed", ngspice's failure lines) of one measurement of a solver result.

    A failed point has no waveform to measure, so each of its measurements fails with the
    solver's reason where ngspice would say "out of interval".
    """
    if measurement.targ is None:
        parts, function = [("WHEN", measurement.trig)], "when"
    else:
        parts, function = [("TRIG", measurement.trig), ("TARG", measurement.targ)], "trig"
    if not result.ok:
        return "failed", failure_lines(measurement.name, function, parts[0][0], result.reason, text)

    moments = []
    for label, part in parts:
        if part.node not in result.v:
            raise TranError(f"{measurement.where}: node {part.node} was not probed")
        single = netlist.Measure(measurement.name, measurement.analysis, part, None, measurement.where)
        try:
            moments.append(solver.measure(result, single))
        except solver.MeasureError:
            return "failed", failure_lines(measurement.name, function, label, OUT_OF_INTERVAL, text)
    if len(moments) == 1:
        return "result", [when_line(measurement.name, moments[0])]
    return "result", [trig_targ_line(measurement.name, *moments)]


def run_network(path, circuit, args):
    tran = circuit.tran
    if tran.start:
        raise TranError(f"{path}: the solver records from time zero, so a .tran start time "
                        f"({tran.start:g} s) is not supported")
    vdd = kitmodule.Kit(args.kit).header(args.corner).nom_voltage
    currents, charges = characterize.Models(Path(args.models), args.corner, args.kit).build(circuit)
    transient = solver.Transient(circuit, currents, charges, vdd)
    probes = probes_of(circuit)
    result = transient.run(tran.stop, [{}], probes, [], initial=[dict(circuit.ic)], tstep_max=max_step(tran))[0]
    texts = deck_lines(path)
    outcomes = [outcome(result, measurement, texts[measurement.where]) for measurement in circuit.measures]
    waves = {node: (result.time, result.v[node]) for node in probes}
    return outcomes, waves


# FOUNDRY
def foundry_deck(path, kit, corner, probes):
    """The deck with the corner's FET models and nominal temperature added, its .include paths made
    absolute, and a control block that runs it once and writes the probed nodes."""
    path = Path(path)
    lines = path.read_text().splitlines()
    header = kit.header(corner)
    body = [lines[0] if lines else "", *kit.fet_model_lines(corner), f".temp {header.nom_temperature!r}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            target = Path(line.split(None, 1)[1].strip().strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            line = f'.include "{target.resolve()}"'
        body.append(line)
    saved = " ".join(f"v({node})" for node in probes)
    body += [".control", "set filetype=binary", "run", f"write {RAW_NAME} {saved}", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def ngspice_outcomes(output, circuit, source):
    """The printed line or the failure lines of each measurement of the deck, from ngspice's output."""
    results, failures = {}, {}
    lines = output.splitlines()
    if "Measurements for Transient Analysis" in output:
        start = next(k for k, line in enumerate(lines) if "Measurements for Transient Analysis" in line)
        for line in lines[start + 1:]:
            match = RESULT_LINE.match(line)
            if match:
                results.setdefault(match.group(1), line)
    for k, line in enumerate(lines):
        match = MEASURE_FAILED.match(line)
        if match and k + 1 < len(lines) and FAILED_LINE.match(lines[k + 1]):
            failures.setdefault(match.group(1), [line, lines[k + 1]])

    outcomes = []
    for measurement in circuit.measures:
        if measurement.name in results:
            outcomes.append(("result", [results[measurement.name]]))
        elif measurement.name in failures:
            outcomes.append(("failed", failures[measurement.name]))
        else:
            raise TranError(f"{source}: ngspice printed neither a result nor a failure for .meas "
                            f"{measurement.name} ({measurement.where})")
    return outcomes


def run_foundry(path, circuit, args):
    kit = kitmodule.Kit(args.kit)
    probes = probes_of(circuit)
    deck = foundry_deck(path, kit, args.corner, probes)
    folder = RUN_ROOT / f"worker{os.getpid()}" / Path(path).stem
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW_NAME).unlink(missing_ok=True)
    output = ngspice.run(deck, folder, name="deck.sp", allow=(MEASURE_FAILED.pattern, FAILED_LINE.pattern))
    outcomes = ngspice_outcomes(output, circuit, folder / "deck.sp")
    raw = folder / RAW_NAME
    if not raw.is_file():
        raise ngspice.NgspiceError(f"{folder / 'deck.sp'}: ngspice wrote no {RAW_NAME}")
    data = reference.read_raw(raw)
    waves = {}
    for node in probes:
        if f"v({node})" not in data:
            raise ngspice.NgspiceError(f"{raw}: no v({node})")
        waves[node] = (data["time"], data[f"v({node})"])
    return outcomes, waves


# PLOT
def plot(path, waves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5))
    for node, (time, volts) in waves.items():
        axes.plot(np.asarray(time) * 1e12, volts, label=f"v({node})")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("V")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {path}")


# COMMAND
def command(args):
    path = Path(args.deck)
    circuit = netlist.read(path)
    if circuit.tran is None:
        raise TranError(f"{path}: no .tran line")
    if not circuit.measures:
        raise TranError(f"{path}: no .meas line, so there is nothing to measure")
    if args.model == "nn":
        outcomes, waves = run_network(path, circuit, args)
    else:
        outcomes, waves = run_foundry(path, circuit, args)
    status = report(outcomes)
    if args.plot:
        plot(args.plot, waves, f"{path.name}, {args.model} models, {args.corner}")
    return status


def register(subparsers):
    parser = subparsers.add_parser(
        "tran", help="run a deck with the networks or with ngspice and the foundry models, and print its .meas results")
    parser.add_argument("deck", metavar="DECK")
    parser.add_argument("--model", required=True, choices=("nn", "foundry"),
                        help="nn: our solver with the cell-geometry networks and charge tables; "
                             "foundry: ngspice with the kit's FET models at the corner's temperature")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--models", default="models",
                        help="folder of the networks; devices take the cell-geometry networks DEVICE/L*_W*.npz in it")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--plot", metavar="FILE.png", help="draw the nodes that the .meas lines name")
    parser.set_defaults(func=command)
