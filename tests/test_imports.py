# ---------------------------------------------------------------------------
# test_imports.py   import graph of the benches and the model
# ---------------------------------------------------------------------------

import ast
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDERS = ("benches", "model")


def local_imports():
    """Local modules each bench or model module imports, at any depth in its code."""
    modules = {path.stem: path for folder in FOLDERS for path in (ROOT / folder).glob("*.py")}
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                found.add(node.module.split(".")[0])
        graph[name] = found & modules.keys()
    return graph


def cycle_in(graph):
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail + [name, other]
            if other not in state:
                found = visit(other, trail + [name])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [])
            if found:
                return found
    return None


def test_graph_sees_the_parameter_extraction():
    graph = local_imports()
    assert "el_params" in graph["model"] and "el_params" in graph["ota_limit"]
    assert "el_params" in graph["lock"]


def test_no_module_imports_in_a_circle():
    assert cycle_in(local_imports()) is None


def test_cycle_finder_finds_a_circle():
    assert cycle_in({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]


def test_benches_import_the_extraction_on_their_own():
    # each command bench must find el_params without the test path set-up
    for bench in ("model", "ota_limit", "lock"):
        code = (f"import sys; sys.path.insert(0, 'benches'); import {bench}; "
                f"import el_params; print(el_params.__file__)")
        result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip().endswith("model/el_params.py")
