import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def modules(root, package):
    """Dotted name of every module of a package, by its file."""
    found = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imported(name, path, known):
    """The modules of the package that one module imports, at its top or inside a function.
    A file that does not parse fails."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            if node.level:
                base = ".".join(part for part in (base, node.module) if part)
            else:
                base = node.module
            # from a package, a name is either one of its modules or defined in it
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base
                       for alias in node.names]
        else:
            continue
        found.update(target for target in targets if target in known and target != name)
    return found


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for after in sorted(graph[node]):
            if state.get(after) == "open":
                return trail[trail.index(after):] + [after]
            if after not in state:
                found = visit(after, trail + [after])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def graph_of(root, package):
    known = modules(root, package)
    return {name: imported(name, path, known) for name, path in known.items()}


def test_hasmo_has_no_import_cycle():
    graph = graph_of(ROOT, "hasmo")
    assert "hasmo.sizing.design" in graph["hasmo.sizing.size"]
    assert "hasmo.sizing.nodal" in graph["hasmo.sizing.model"]
    found = cycle(graph)
    assert found is None, "import cycle: " + " -> ".join(found)


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_cycle_through_a_function_level_import_is_found(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "", "pkg/low.py": "def f():\n    from . import high\n",
                     "pkg/high.py": "from .low import f\n", "pkg/side.py": "import pkg.low\n"})
    graph = graph_of(tmp_path, "pkg")
    assert graph["pkg.high"] == {"pkg.low"} and graph["pkg.side"] == {"pkg.low"}
    assert cycle(graph) == ["pkg.high", "pkg.low", "pkg.high"]


def test_cycle_across_packages_is_found(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "", "pkg/a/__init__.py": "", "pkg/b/__init__.py": "",
                     "pkg/a/one.py": "from ..b.two import name\n",
                     "pkg/b/two.py": "from ..a import one\nname = 1\n"})
    assert cycle(graph_of(tmp_path, "pkg")) == ["pkg.a.one", "pkg.b.two", "pkg.a.one"]


def test_module_that_does_not_parse_fails(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "", "pkg/broken.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph_of(tmp_path, "pkg")
