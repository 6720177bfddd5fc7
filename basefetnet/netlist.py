import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import DEVICES

GROUND = "0"
GROUND_NAMES = ("0", "gnd")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(s|v|f|ohms?|hz)?", re.I)
DEVICE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps", "nf", "m")


class NetlistError(Exception):
    pass


# VALUES
def number(text):
    """A SPICE number such as 1.8, 0.15921f, 1e+06u, 10ns or 2meg, as a float.

    A unit may follow the scale factor (s, v, f, ohm, hz). Any other
    trailing text is an error, unlike SPICE, which would drop it silently.
    """
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"abs": abs, "sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log,
             "log10": math.log10, "min": min, "max": max, "pow": math.pow}
EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpf])?[a-z]*)"
                              r"|(?P<name>[a-z_][a-z0-9_.]*)|(?P<symbol>\*\*|[-+*/^(),]))", re.I)


def evaluate(text, scope):
    """A brace expression of numbers, parameters, + - * / ^ and a few functions."""
    pieces = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"cannot read expression {text!r} at {text[position:]!r}")
        position = match.end()
        if match.group("number"):
            pieces.append(repr(number(match.group("number"))))
        elif match.group("name"):
            pieces.append(match.group("name").lower().replace(".", "__"))
        else:
            pieces.append("**" if match.group("symbol") == "^" else match.group("symbol"))
    try:
        tree = ast.parse(" ".join(pieces), mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read expression {text!r}")
    names = {key.replace(".", "__"): value for key, value in scope.items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return names[node.id]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise ValueError(f"cannot evaluate {text!r}")

    try:
        return walk(tree)
    except (ArithmeticError, TypeError) as error:
        raise ValueError(f"cannot evaluate {text!r}: {error}")


def value(text, scope):
    """A number, a {braced expression} or a parameter name."""
    if text.startswith("{") and text.endswith("}"):
        return evaluate(text[1:-1], scope)
    if text.startswith("'") and text.endswith("'"):
        return evaluate(text[1:-1], scope)
    try:
        return number(text)
    except ValueError:
        if text.lower() in scope:
            return scope[text.lower()]
        raise


# WAVEFORMS
def check_wave(wave):
    """Validate a source waveform tuple and return it with float values.

    ("dc", v), ("pwl", [(t, v), ...]) with strictly rising times from zero or later, or
    ("pulse", v1, v2, td, tr, tf, pw, per) with positive edges (per may be inf).
    """
    if not isinstance(wave, (tuple, list)) or not wave:
        raise ValueError(f"not a waveform: {wave!r}")
    kind = str(wave[0]).lower()
    if kind == "dc" and len(wave) == 2:
        return ("dc", float(wave[1]))
    if kind == "pwl" and len(wave) == 2:
        points = [(float(t), float(v)) for t, v in wave[1]]
        if not points:
            raise ValueError("PWL has no points")
        times = [t for t, _ in points]
        if times[0] < 0 or any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError(f"PWL times must rise strictly from zero or later: {times}")
        return ("pwl", tuple(points))
    if kind == "pulse" and len(wave) == 8:
        v1, v2, td, tr, tf, pw, per = (float(item) for item in wave[1:])
        if td < 0 or tr <= 0 or tf <= 0 or pw < 0:
            raise ValueError(f"PULSE needs td >= 0, tr > 0, tf > 0 and pw >= 0: {wave!r}")
        if per < tr + pw + tf:
            raise ValueError(f"PULSE period {per} is shorter than tr + pw + tf")
        return ("pulse", v1, v2, td, tr, tf, pw, per)
    raise ValueError(f"not a waveform: {wave!r}")


def wave_points(wave, stop):
    """Corners of a waveform up to `stop` as (times, values); the wave is linear between them."""
    kind = wave[0]
    if kind == "dc":
        return [0.0], [wave[1]]
    if kind == "pwl":
        times = [t for t, _ in wave[1]]
        values = [v for _, v in wave[1]]
        if times[0] > 0:
            times.insert(0, 0.0)
            values.insert(0, values[0])
        return times, values
    _, v1, v2, td, tr, tf, pw, per = wave
    times, values = [0.0], [v1]
    start = td
    while start <= stop:
        for offset, level in ((0.0, v1), (tr, v2), (tr + pw, v2), (tr + pw + tf, v1)):
            if start + offset > times[-1]:
                times.append(start + offset)
                values.append(level)
        if not math.isfinite(per):
            break
        start += per
    return times, values


def wave_value(wave, time):
    times, values = wave_points(wave, time)
    return interpolate(time, times, values)


def interpolate(time, times, values):
    if time <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if time <= times[index]:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


# CIRCUIT
@dataclass
class Resistor:
    name: str
    nodes: tuple
    value: float    # ohms
    where: str


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    value: float    # farads
    where: str


@dataclass
class Source:
    name: str
    nodes: tuple    # (plus, minus)
    wave: tuple
    where: str


@dataclass
class Device:
    """A kit transistor with its geometry in um and um^2, as the kit's scale gives it."""
    name: str
    nodes: tuple    # (d, g, s, b)
    model: str
    w: float
    l: float
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0
    nf: float = 1.0
    m: float = 1.0
    where: str = ""

    def finger(self):
        """Geometry of one finger (w, l, ad, as, pd, ps) and the number of fingers in parallel.

        The width and the diffusion areas and perimeters of a device are totals over
        its fingers, so each finger gets 1/nf of them and the device counts nf * m fingers.
        """
        nf = self.nf
        return (self.w / nf, self.l, self.ad / nf, self.as_ / nf, self.pd / nf, self.ps / nf), nf * self.m


@dataclass
class Tran:
    step: float
    stop: float
    start: float = 0.0
    max_step: float = None


@dataclass
class Crossing:
    node: str
    value: float
    edge: str       # rise, fall or cross
    count: object   # 1, 2, ... or "last"
    delay: float = 0.0


@dataclass
class Measure:
    name: str
    analysis: str
    trig: Crossing
    targ: Crossing = None    # None for a WHEN crossing
    where: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list
    where: str


@dataclass
class Circuit:
    title: str
    source: str
    elements: list = field(default_factory=list)
    nodes: list = field(default_factory=list)       # ground left out, in order of first use
    tran: Tran = None
    ic: dict = field(default_factory=dict)
    measures: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    subcircuits: dict = field(default_factory=dict)

    def element(self, name):
        for element in self.elements:
            if element.name == name.lower():
                return element
        raise KeyError(f"{self.source}: no element {name!r}")

    def of_kind(self, kind):
        return [element for element in self.elements if isinstance(element, kind)]

    @property
    def devices(self):
        return self.of_kind(Device)

    @property
    def sources(self):
        return self.of_kind(Source)


# LINES
@dataclass
class Line:
    text: str
    source: str
    number: int

    def where(self):
        return f"{self.source}:{self.number}"

    def error(self, message):
        return NetlistError(f"{self.where()}: {message}: {self.text.strip()[:120]}")


def strip_comment(text):
    match = re.search(r"\s[$;]", text)
    return text[:match.start()] if match else text


def logical_lines(text, source, folder, title=True, seen=()):
    """Lines with continuations joined, comments dropped and .include files read in place."""
    lines = []
    raw = text.splitlines()
    start = 0
    heading = None
    if title:
        heading = raw[0].strip() if raw else ""
        start = 1
    for number, content in enumerate(raw[start:], start + 1):
        stripped = content.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = strip_comment(stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it: {content.strip()}")
            lines[-1].text += " " + stripped[1:]
            continue
        words = stripped.split(None, 1)
        keyword = words[0].lower()
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            line = Line(stripped, source, number)
            if len(words) != 2:
                raise line.error("an .include needs one file name")
            path = Path(words[1].strip().strip("\"'"))
            if not path.is_absolute():
                path = Path(folder) / path
            if not path.is_file():
                raise line.error(f"included file {path} not found")
            if path.resolve() in seen:
                raise line.error(f"{path} includes itself")
            lines.extend(logical_lines(path.read_text(), str(path), path.parent, title=False,
                                       seen=seen + (path.resolve(),))[1])
            continue
        lines.append(Line(stripped, source, number))
    return heading, lines


def tokens(text):
    """Whitespace-separated words, with braces and quotes kept whole and `a = b` joined."""
    words = []
    current = ""
    depth = 0
    quote = False
    for character in text:
        if character == "'" and depth == 0:
            quote = not quote
        elif not quote:
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
        if character.isspace() and depth == 0 and not quote:
            if current:
                words.append(current)
                current = ""
        else:
            current += character
    if depth or quote:
        raise ValueError("unbalanced braces or quotes")
    if current:
        words.append(current)
    joined = []
    index = 0
    while index < len(words):
        word = words[index]
        while index + 1 < len(words) and (word.endswith("=") or words[index + 1].startswith("=")):
            index += 1
            word += words[index]
        joined.append(word)
        index += 1
    return joined


def split_assignment(word):
    name, _, text = word.partition("=")
    if not name or not text:
        raise ValueError(f"expected name=value, found {word!r}")
    return name.lower(), text


def source_words(text):
    """Words of a source specification, with parentheses and commas as separators outside braces."""
    flat = ""
    depth = 0
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        flat += " " if depth == 0 and character in "()," else character
    return tokens(flat)


# PARSER
class Parser:
    def __init__(self, source):
        self.source = source
        self.circuit = None
        self.subcircuits = {}
        self.references = []    # nodes named by .ic and .meas, with their lines

    def parse(self, heading, lines):
        circuit = Circuit(title=heading or "", source=self.source)
        self.circuit = circuit
        top = []
        body = None
        for line in lines:
            keyword = line.text.split()[0].lower()
            if keyword == ".subckt":
                if body is not None:
                    raise line.error("a .subckt inside another .subckt is not supported")
                body = self.subcircuit_header(line)
            elif keyword == ".ends":
                if body is None:
                    raise line.error(".ends without .subckt")
                if body.name in self.subcircuits:
                    raise line.error(f"subcircuit {body.name} is defined twice")
                self.subcircuits[body.name] = body
                body = None
            elif body is not None:
                body.lines.append(line)
            else:
                top.append(line)
        if body is not None:
            raise NetlistError(f"{body.where}: .subckt {body.name} has no .ends")
        circuit.subcircuits = self.subcircuits

        scope = {}
        for line in top:
            if line.text.split()[0].lower() == ".param":
                self.parameters(line, scope)
        circuit.params = dict(scope)
        nodes = {}
        for line in top:
            keyword = line.text.split()[0].lower()
            if keyword == ".param":
                continue
            if keyword == ".tran":
                self.tran(line, scope)
            elif keyword == ".ic":
                self.initial(line, scope)
            elif keyword in (".meas", ".measure"):
                circuit.measures.append(self.measure(line, scope))
            elif keyword.startswith("."):
                raise line.error(f"unsupported command {keyword}")
            else:
                self.element(line, scope, "", {}, nodes, ())
        circuit.nodes = list(nodes)
        for node, line in self.references:
            if node not in nodes:
                raise line.error(f"no node {node}")
        names = set()
        for element in circuit.elements:
            if element.name in names:
                raise NetlistError(f"{element.where}: element {element.name} is defined twice")
            names.add(element.name)
        return circuit

    def subcircuit_header(self, line):
        words = tokens(line.text)
        if len(words) < 2:
            raise line.error(".subckt needs a name")
        ports, defaults = [], {}
        for word in words[2:]:
            if word.lower() == "params:":
                continue
            if "=" in word:
                name, text = split_assignment(word)
                defaults[name] = text
            else:
                if defaults:
                    raise line.error("a port follows a parameter")
                ports.append(word.lower())
        return Subcircuit(words[1].lower(), ports, defaults, [], line.where())

    def parameters(self, line, scope):
        try:
            for word in tokens(line.text)[1:]:
                name, text = split_assignment(word)
                scope[name] = value(text, scope)
        except ValueError as error:
            raise line.error(str(error))

    def number(self, line, text, scope, what):
        try:
            return value(text, scope)
        except ValueError as error:
            raise line.error(f"cannot read {what} {text!r} ({error})")

    def node(self, name, prefix, ports, nodes):
        name = name.lower()
        if name in GROUND_NAMES:
            return GROUND
        if name in ports:
            return ports[name]
        full = prefix + name
        nodes.setdefault(full, None)
        return full

    # ELEMENTS
    def element(self, line, scope, prefix, ports, nodes, stack):
        try:
            words = tokens(line.text)
        except ValueError as error:
            raise line.error(str(error))
        name = prefix + words[0].lower()
        letter = words[0][0].lower()
        where = line.where()
        if letter in "rc":
            if len(words) != 4:
                raise line.error(f"{'resistor' if letter == 'r' else 'capacitor'} needs two nodes and a value")
            amount = self.number(line, words[3], scope, "value")
            a, b = (self.node(word, prefix, ports, nodes) for word in words[1:3])
            if letter == "r":
                if not amount > 0:
                    raise line.error("resistance must be positive")
                self.circuit.elements.append(Resistor(name, (a, b), amount, where))
            else:
                if amount < 0:
                    raise line.error("capacitance must not be negative")
                self.circuit.elements.append(Capacitor(name, (a, b), amount, where))
        elif letter == "v":
            if len(words) < 3:
                raise line.error("voltage source needs two nodes")
            plus, minus = (self.node(word, prefix, ports, nodes) for word in words[1:3])
            wave = self.wave(line, " ".join(words[3:]), scope)
            self.circuit.elements.append(Source(name, (plus, minus), wave, where))
        elif letter == "x":
            self.instance(line, words, scope, prefix, ports, nodes, stack)
        else:
            raise line.error(f"unsupported element {words[0]}")

    def wave(self, line, text, scope):
        words = source_words(text)
        kind = None
        dc = None
        index = 0
        while index < len(words):
            word = words[index].lower()
            if word == "dc":
                if index + 1 >= len(words):
                    raise line.error("DC needs a value")
                dc = self.number(line, words[index + 1], scope, "DC value")
                index += 2
            elif word in ("pwl", "pulse"):
                if kind:
                    raise line.error("a source takes one waveform")
                kind = word
                arguments = []
                index += 1
                while index < len(words) and words[index].lower() not in ("dc", "pwl", "pulse"):
                    arguments.append(self.number(line, words[index], scope, f"{kind.upper()} value"))
                    index += 1
            elif index == 0 and re.match(r"[-+.\d{']", word):
                dc = self.number(line, words[index], scope, "DC value")
                index += 1
            else:
                raise line.error(f"unsupported source word {words[index]!r}")
        try:
            if kind == "pwl":
                if not arguments or len(arguments) % 2:
                    raise ValueError("PWL needs time and value pairs")
                return check_wave(("pwl", list(zip(arguments[0::2], arguments[1::2]))))
            if kind == "pulse":
                if len(arguments) not in (6, 7):
                    raise ValueError("PULSE needs v1 v2 td tr tf pw and an optional period")
                if len(arguments) == 6:
                    arguments.append(math.inf)
                return check_wave(("pulse", *arguments))
        except ValueError as error:
            raise line.error(str(error))
        if dc is None:
            raise line.error("voltage source has no value")
        return ("dc", dc)

    def instance(self, line, words, scope, prefix, ports, nodes, stack):
        name = prefix + words[0].lower()
        positional = [index for index, word in enumerate(words) if index and "=" not in word]
        assignments = [word for word in words[1:] if "=" in word]
        if len(positional) < 2:
            raise line.error("instance needs nodes and a subcircuit name")
        if positional != list(range(1, len(positional) + 1)):
            raise line.error("parameters must follow the subcircuit name")
        positional = [words[index] for index in positional]
        model = positional[-1].lower()
        connections = [self.node(word, prefix, ports, nodes) for word in positional[:-1]]
        given = {}
        for word in assignments:
            try:
                key, text = split_assignment(word)
            except ValueError as error:
                raise line.error(str(error))
            given[key] = self.number(line, text, scope, key)

        if model in DEVICES:
            if len(connections) != 4:
                raise line.error(f"{model} needs four nodes (d g s b)")
            unknown = sorted(set(given) - set(DEVICE_PARAMETERS))
            if unknown:
                raise line.error(f"unknown parameter {unknown[0]} of {model}")
            for key in ("w", "l"):
                if key not in given:
                    raise line.error(f"{model} needs {key}")
            if not (given["w"] > 0 and given["l"] > 0 and given.get("nf", 1) >= 1 and given.get("m", 1) > 0):
                raise line.error("w, l and m must be positive and nf at least 1")
            if any(given.get(key, 0) < 0 for key in ("ad", "as", "pd", "ps")):
                raise line.error("diffusion areas and perimeters must not be negative")
            self.circuit.elements.append(Device(
                name, tuple(connections), model, given["w"], given["l"], given.get("ad", 0.0),
                given.get("as", 0.0), given.get("pd", 0.0), given.get("ps", 0.0), given.get("nf", 1.0),
                given.get("m", 1.0), line.where()))
            return

        if model not in self.subcircuits:
            raise line.error(f"unknown subcircuit {model}")
        if model in stack:
            raise line.error(f"subcircuit {model} instantiates itself")
        definition = self.subcircuits[model]
        if len(connections) != len(definition.ports):
            raise line.error(f"{model} has {len(definition.ports)} ports, instance gives {len(connections)}")
        unknown = sorted(set(given) - set(definition.defaults))
        if unknown:
            raise line.error(f"{model} declares no parameter {unknown[0]}")
        inner = dict(self.circuit.params)
        for key, text in definition.defaults.items():
            if key in given:
                inner[key] = given[key]
            else:
                try:
                    inner[key] = value(text, inner)
                except ValueError as error:
                    raise NetlistError(f"{definition.where}: cannot read parameter {key} ({error})")
        for body_line in definition.lines:
            if body_line.text.split()[0].lower() == ".param":
                self.parameters(body_line, inner)
        mapping = dict(zip(definition.ports, connections))
        for body_line in definition.lines:
            keyword = body_line.text.split()[0].lower()
            if keyword == ".param":
                continue
            if keyword.startswith("."):
                raise body_line.error(f"unsupported command {keyword} inside a subcircuit")
            self.element(body_line, inner, name + ".", mapping, nodes, stack + (model,))

    # CONTROL
    def tran(self, line, scope):
        words = tokens(line.text)[1:]
        if any(word.lower() == "uic" for word in words):
            raise line.error("uic is not supported, the solver starts from a DC operating point")
        if not 2 <= len(words) <= 4:
            raise line.error(".tran needs tstep tstop [tstart [tmax]]")
        numbers = [self.number(line, word, scope, ".tran value") for word in words]
        tran = Tran(*numbers)
        if not (tran.step > 0 and tran.stop > 0 and 0 <= tran.start < tran.stop):
            raise line.error(".tran needs tstep > 0, tstop > 0 and 0 <= tstart < tstop")
        if tran.max_step is not None and not tran.max_step > 0:
            raise line.error(".tran tmax must be positive")
        if self.circuit.tran is not None:
            raise line.error("second .tran")
        self.circuit.tran = tran

    def initial(self, line, scope):
        for word in tokens(line.text)[1:]:
            match = re.fullmatch(r"v\(([^()]+)\)=(.+)", word, re.I)
            if not match:
                raise line.error(f"expected v(node)=value, found {word!r}")
            node = match.group(1).strip().lower()
            if node in GROUND_NAMES:
                raise line.error("ground has no initial condition")
            self.circuit.ic[node] = self.number(line, match.group(2), scope, "initial voltage")
            self.references.append((node, line))

    def measure(self, line, scope):
        words = tokens(line.text)[1:]
        if len(words) < 3:
            raise line.error(".meas needs an analysis, a name and a measurement")
        if words[0].lower() != "tran":
            raise line.error(f"only tran measurements are supported, not {words[0]}")
        name = words[1].lower()
        rest = words[2:]
        keyword = rest[0].lower()
        if keyword == "when":
            match = re.fullmatch(r"v\(([^()]+)\)=(.+)", rest[1] if len(rest) > 1 else "", re.I)
            if not match:
                raise line.error("expected WHEN v(node)=value")
            crossing = self.crossing(line, match.group(1), match.group(2), rest[2:], scope)
            return Measure(name, "tran", crossing, None, line.where())
        if keyword != "trig":
            raise line.error(f"expected TRIG or WHEN, found {rest[0]}")
        lowered = [word.lower() for word in rest]
        if "targ" not in lowered:
            raise line.error("TRIG without TARG")
        split = lowered.index("targ")
        parts = []
        for part in (rest[1:split], rest[split + 1:]):
            signal = re.fullmatch(r"v\(([^()]+)\)", part[0] if part else "", re.I)
            if not signal:
                raise line.error("expected v(node) after TRIG and TARG")
            values = [word for word in part[1:] if word.lower().startswith("val=")]
            if len(values) != 1:
                raise line.error("TRIG and TARG each need one VAL=")
            others = [word for word in part[1:] if not word.lower().startswith("val=")]
            parts.append(self.crossing(line, signal.group(1), values[0][4:], others, scope))
        return Measure(name, "tran", parts[0], parts[1], line.where())

    def crossing(self, line, node, level, words, scope):
        node = node.strip().lower()
        self.references.append((node, line))
        level = self.number(line, level, scope, "level")
        edge, count, delay = None, None, 0.0
        for word in words:
            try:
                key, text = split_assignment(word)
            except ValueError as error:
                raise line.error(str(error))
            if key in ("rise", "fall", "cross"):
                if edge:
                    raise line.error("give one of RISE, FALL and CROSS")
                edge = key
                if text.lower() == "last":
                    count = "last"
                else:
                    count = self.number(line, text, scope, key)
                    if count != int(count) or count < 1:
                        raise line.error(f"{key} count must be a whole number from 1 or LAST")
                    count = int(count)
            elif key == "td":
                delay = self.number(line, text, scope, "TD")
            else:
                raise line.error(f"unsupported measurement word {word!r}")
        if edge is None:
            raise line.error("give one of RISE, FALL and CROSS")
        return Crossing(node, level, edge, count, delay)


def parse(text, source="<text>", folder=None):
    """Read a deck (title line first) into a flat Circuit. `.include` paths are relative to `folder`."""
    heading, lines = logical_lines(text, source, Path(folder) if folder else Path.cwd())
    return Parser(source).parse(heading, lines)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    return parse(path.read_text(), source=str(path), folder=path.parent)


def subckt_ports(path, cell):
    """The ports on a cell's .subckt line in a netlist file, or None when the file has no such line."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    return None


def instance_devices(path, cell, ports):
    """The devices of one instance of a cell's subcircuit, with its netlist file included alone."""
    text = f"* devices of {cell}\n.include {Path(path).resolve()}\nxcell {' '.join(ports)} {cell}\n.end\n"
    return parse(text, source=str(path)).devices
