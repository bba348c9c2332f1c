import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "nimbleswing"


def imports(folder):
    """{module: modules of the same package that it imports}, from the source alone."""
    modules = {path.stem for path in folder.glob("*.py")}
    found = {}
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text(), filename=str(path))
        named = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    named.add(node.module.split(".")[0])
                else:
                    named.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith(folder.name):
                parts = node.module.split(".")
                named.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
            elif isinstance(node, ast.Import):
                named.update(alias.name.split(".")[1] for alias in node.names
                             if alias.name.startswith(folder.name + "."))
        found[path.stem] = sorted(named & modules - {path.stem, "__init__"})
    return found


def circle(graph):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for other in graph.get(module, ()):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    graph = imports(PACKAGE)
    assert "benchmark" in graph["measure"] and "bench" not in graph["measure"]
    assert circle(graph) is None, circle(graph)


def test_a_circle_is_found_in_either_order(tmp_path):
    package = tmp_path / "nimbleswing"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from . import second\n")
    (package / "second.py").write_text("from .third import x\n")
    (package / "third.py").write_text("import nimbleswing.first\nx = 1\n")
    assert sorted(circle(imports(package))[:-1]) == ["first", "second", "third"]
    (package / "third.py").write_text("x = 1\n")
    assert circle(imports(package)) is None
    (package / "first.py").write_text("x = 1\n")
    (package / "third.py").write_text("from nimbleswing import second\n")
    assert circle(imports(package)) == ["second", "third", "second"]


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "nimbleswing"
    package.mkdir()
    (package / "broken.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        imports(package)
