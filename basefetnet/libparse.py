import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)   # simple and complex attributes, last one wins
    complex: list = field(default_factory=list)       # (name, [values]) in file order
    groups: list = field(default_factory=list)
    line: int = 0

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"expected one {kind}({name or ''}) in {self.kind}({self.name}) at line {self.line}, found {len(found)}")
        return found[0]


TOKEN = re.compile(r'''
    (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<cont>\\\s*\n)
  | (?P<newline>\n)
  | (?P<space>[ \t\r]+)
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)
''', re.S | re.X)


def tokenize(text, source="<text>"):
    line = 1
    pos = 0
    tokens = []
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match:
            raise LibertyError(f"{source}:{line}: cannot read {text[pos:pos + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            tokens.append(("word", value[1:-1], line))
        elif kind in ("punct", "word"):
            tokens.append((kind if kind == "word" else value, value, line))
        line += value.count("\n")
        pos = match.end()
    return tokens


def parse(text, source="<text>"):
    """Parse Liberty text into nested groups. Returns the top group."""
    tokens = tokenize(text, source)
    index = 0

    def expect(kind):
        nonlocal index
        if index >= len(tokens) or tokens[index][0] != kind:
            got = tokens[index] if index < len(tokens) else ("end", "end of file", tokens[-1][2] if tokens else 0)
            raise LibertyError(f"{source}:{got[2]}: expected {kind!r}, found {got[1]!r}")
        index += 1
        return tokens[index - 1]

    def arguments():
        nonlocal index
        expect("(")
        values = []
        while tokens[index][0] != ")":
            if tokens[index][0] == ",":
                index += 1
                continue
            values.append(expect("word")[1])
        expect(")")
        return values

    def group_body(group):
        nonlocal index
        while True:
            if index >= len(tokens):
                raise LibertyError(f"{source}: group {group.kind}({group.name}) from line {group.line} is not closed")
            kind, value, line = tokens[index]
            if kind == "}":
                index += 1
                return
            if kind == ";":
                index += 1
                continue
            name = expect("word")[1]
            if tokens[index][0] == ":":
                index += 1
                parts = []
                while tokens[index][0] not in (";", "}"):
                    if tokens[index][2] != line:
                        raise LibertyError(f"{source}:{line}: attribute {name} has no closing ';'")
                    parts.append(tokens[index][1])
                    index += 1
                group.attributes[name] = " ".join(parts)
            elif tokens[index][0] == "(":
                args = arguments()
                if index < len(tokens) and tokens[index][0] == "{":
                    index += 1
                    child = Group(name, ",".join(args), line=line)
                    group.groups.append(child)
                    group_body(child)
                else:
                    group.complex.append((name, args))
                    group.attributes[name] = args
            else:
                raise LibertyError(f"{source}:{line}: cannot read the statement starting {name!r}")

    top = Group("file", source)
    while index < len(tokens):
        kind, value, line = tokens[index]
        if kind == ";":
            index += 1
            continue
        name = expect("word")[1]
        args = arguments()
        expect("{")
        child = Group(name, ",".join(args), line=line)
        top.groups.append(child)
        group_body(child)
    return top


def numbers(text):
    return [float(v) for v in text.replace("\\", " ").replace(",", " ").split()]


def table(group):
    """Return (index_1, index_2, values) of a lookup table group as lists of floats."""
    index_1 = numbers(group.attributes["index_1"][0]) if "index_1" in group.attributes else []
    index_2 = numbers(group.attributes["index_2"][0]) if "index_2" in group.attributes else []
    rows = [numbers(row) for row in group.attributes["values"]]
    return index_1, index_2, rows
