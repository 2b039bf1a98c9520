"""Package imports."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "betweenkitsgmc"
CASES = Path(__file__).parent / "cases"


def modules(package_dir: Path) -> dict:
    """Dotted module name -> file, for every module of the package."""
    out = {}
    for f in sorted(package_dir.rglob("*.py")):
        parts = list(f.relative_to(package_dir.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        out[".".join(parts)] = f
    return out


def import_graph(package_dir: Path) -> dict:
    """Module -> the package's modules it imports, function-level imports included."""
    mods = modules(package_dir)
    graph = {}
    for name, f in mods.items():
        is_package = f.name == "__init__.py"
        here = name.split(".") if is_package else name.split(".")[:-1]
        tree = ast.parse(f.read_text(), filename=str(f))
        edges = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                edges.update(a.name for a in node.names if a.name in mods)
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = here[:len(here) - node.level + 1]
                    target = ".".join(base + ([node.module] if node.module else []))
                else:
                    target = node.module or ""
                for a in node.names:
                    sub = f"{target}.{a.name}"
                    if sub in mods:
                        edges.add(sub)
                    elif target in mods:
                        edges.add(target)
        edges.discard(name)
        graph[name] = sorted(edges)
    return graph


def find_circle(graph: dict) -> list:
    """One import circle as [m1, m2, ..., m1], or [] when there is none."""
    state, stack = {}, []

    def visit(m):
        state[m] = "open"
        stack.append(m)
        for n in graph.get(m, ()):
            if state.get(n) == "open":
                return stack[stack.index(n):] + [n]
            if n not in state:
                found = visit(n)
                if found:
                    return found
        stack.pop()
        state[m] = "done"
        return []

    for m in sorted(graph):
        if m not in state:
            found = visit(m)
            if found:
                return found
    return []


def test_finder_sees_a_circle_through_a_function_level_import():
    graph = import_graph(CASES / "import_circle" / "pkg")
    circle = find_circle(graph)
    print("circle case:", " -> ".join(circle))
    assert circle and circle[0] == circle[-1]
    assert set(circle) == {"pkg.a", "pkg.b"}


def test_finder_passes_a_package_that_imports_its_own_modules():
    graph = import_graph(CASES / "import_clean" / "pkg")
    print("clean case:", graph)
    assert graph["pkg"] == ["pkg.base", "pkg.leaf"]
    assert find_circle(graph) == []


def test_finder_fails_on_a_garbled_module(tmp_path):
    pkg = tmp_path / "pkg"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        import_graph(pkg)


def test_no_import_circle_in_the_package():
    graph = import_graph(PACKAGE)
    print(f"{len(graph)} modules")
    assert len(graph) > 15
    circle = find_circle(graph)
    assert not circle, "import circle: " + " -> ".join(circle)


@pytest.mark.parametrize("module", sorted(modules(PACKAGE)))
def test_module_imports_alone(module):
    print("importing", module, "in a fresh interpreter")
    r = subprocess.run([sys.executable, "-c", f"import {module}"], capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, f"{module}: {r.stderr.strip().splitlines()[-1:] or r.stderr}"
