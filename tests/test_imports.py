"""Module imports of the package"""

import ast
from pathlib import Path

import pytest

from sizer import netlist, sizing, topology
from sizer.layout import placement, rsp14t

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "sizer"


def module_name(path):
    return ".".join(path.relative_to(ROOT).with_suffix("").parts).removesuffix(".__init__")


def imports_of(path):
    """Every sizer module that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("sizer")}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("sizer"):
            found.add(node.module)
            # "from sizer import devices" names a module, not a name in sizer/__init__.py
            found |= {f"{node.module}.{alias.name}" for alias in node.names
                      if (PACKAGE.parent / node.module.replace(".", "/") / f"{alias.name}.py").is_file()}
    return found


def import_graph():
    modules = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: imports_of(path) & set(modules) - {name} for name, path in modules.items()}


def find_circle(graph):
    """Return one import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                circle = visit(other, trail + [other])
                if circle:
                    return circle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            circle = visit(name, [name])
            if circle:
                return circle
    return None


def test_package_has_no_import_circle():
    print("reading the imports of every module under sizer/")
    graph = import_graph()
    assert "sizer.topology" in graph and graph["sizer.sizing"]
    assert find_circle(graph) is None, " -> ".join(find_circle(graph))


@pytest.mark.parametrize("graph, circle", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
], ids=["two", "behind_a_third", "none"])
def test_circle_finder(graph, circle):
    assert find_circle(graph) == circle


@pytest.mark.parametrize("module", [sizing, netlist, rsp14t, placement],
                         ids=["loader", "writer", "generator", "placement"])
def test_one_connection_table(module):
    assert module.CONNECTIONS is topology.CONNECTIONS
