"""Imports between the package's modules run one way: no module imports, at any depth and from
any place in its text (function bodies too), a module that imports it back."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "basefetnet"


def imported_modules(path, names, package="basefetnet"):
    """Modules of the package that one module's text imports, found with ast (nothing is run)."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 or node.module == package:
                target = node.module if node.level == 1 else None
            elif node.module and node.module.startswith(package + "."):
                target = node.module[len(package) + 1:]
            else:
                continue
            if target:
                found.add(target.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + "."))
    return found & names


def import_graph(folder, package="basefetnet"):
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise FileNotFoundError(f"no modules in {folder}")
    names = {path.stem for path in paths}
    return {path.stem: imported_modules(path, names, package) for path in paths}


def loops(graph):
    """Every group of modules that import one another (strongly connected, or a module importing
    itself), each sorted, by Tarjan's algorithm."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(name):
        index[name] = low[name] = len(index)
        stack.append(name)
        on_stack.add(name)
        for other in sorted(graph[name]):
            if other not in index:
                visit(other)
                low[name] = min(low[name], low[other])
            elif other in on_stack:
                low[name] = min(low[name], index[other])
        if low[name] == index[name]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == name:
                    break
            if len(group) > 1 or name in graph[name]:
                found.append(sorted(group))

    for name in sorted(graph):
        if name not in index:
            visit(name)
    return sorted(found)


def test_package_imports_run_one_way():
    found = loops(import_graph(PACKAGE))
    assert not found, "import loops: " + "; ".join(" <-> ".join(group) for group in found)


def write_package(folder, texts):
    folder.mkdir()
    for name, text in texts.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_loop_through_a_function_body_is_found(tmp_path):
    folder = write_package(tmp_path / "basefetnet", {
        "pending": "def command():\n    from .characterize import read_cells\n",
        "characterize": "from . import kit, pending\n",
        "kit": "import os\n",
        "proof": "from basefetnet.characterize import x\nimport basefetnet.kit\n"})
    graph = import_graph(folder)
    assert graph == {"pending": {"characterize"}, "characterize": {"kit", "pending"}, "kit": set(),
                     "proof": {"characterize", "kit"}}
    assert loops(graph) == [["characterize", "pending"]]


def test_longer_loop_and_self_import_are_named_and_one_way_passes(tmp_path):
    assert loops({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"d"}, "e": set()}) == [["a", "b", "c"], ["d"]]
    assert loops({"c": {"b"}, "b": {"a"}, "a": set()}) == []
    assert loops({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_garbled_or_missing_package_fails(tmp_path):
    folder = write_package(tmp_path / "basefetnet", {"pending": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        import_graph(folder)
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "nothing")
