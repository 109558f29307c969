"""model/ is the model and imports no bench; its modules form no import circle (benches/ import the
model, and model/run.py, the entry, imports the benches)."""

import ast
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
ENTRY = "run"
MODULES = sorted(p.stem for p in MODEL.glob("*.py") if p.stem != ENTRY)
BENCHES = sorted(p.stem for p in (ROOT / "benches").glob("*.py"))


def local_imports(path, names):
    """The modules of `names` that the file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.add(node.module.split(".")[0])
    return found & set(names)


def circle(graph):
    """One import circle of graph {module: imported modules}, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for nxt in sorted(graph[node]):
            if state.get(nxt) == "open":
                return path[path.index(nxt):] + [nxt]
            if nxt not in state and (found := visit(nxt, path + [nxt])):
                return found
        state[node] = "done"
        return None

    for start in sorted(graph):
        if start not in state and (found := visit(start, [start])):
            return found
    return None


def test_the_model_imports_no_bench():
    for name in MODULES:
        assert not local_imports(MODEL / f"{name}.py", BENCHES + [ENTRY]), \
            f"model/{name}.py imports a bench or the entry"


def test_no_import_circle_in_the_model():
    graph = {name: local_imports(MODEL / f"{name}.py", MODULES) for name in MODULES}
    assert circle(graph) is None, f"import circle: {' -> '.join(circle(graph))}"


def test_circle_finder_sees_a_circle():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


@pytest.mark.parametrize("name", MODULES)
def test_each_model_module_imports_alone(name):
    # A fresh interpreter imports the module by itself; no bench may come in with it.
    code = (f"import sys; sys.path.insert(0, {str(MODEL)!r}); import {name}; "
            f"benches = {BENCHES!r}; loaded = [b for b in benches if b in sys.modules]; "
            f"sys.exit('benches imported: ' + ' '.join(loaded) if loaded else 0)")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
