import ast
from pathlib import Path

MODEL = Path(__file__).resolve().parent.parent / "model"


def imports(path):
    """Every module that a file imports, at its top or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = "model." if node.level else ""
            module = base + (node.module or "")
            names.add(module)
            if node.module is None or module == "model":
                names |= {f"model.{alias.name}" for alias in node.names}
    return names


def model_graph():
    modules = {f"model.{path.stem}": path for path in MODEL.glob("*.py") if path.stem != "__init__"}
    return {name: {other for other in imports(path) if other in modules and other != name}
            for name, path in modules.items()}


def test_model_never_imports_a_bench():
    for path in MODEL.glob("*.py"):
        assert not [name for name in imports(path) if name.split(".")[0] == "benches"], path


def test_model_imports_hold_no_circle():
    graph = model_graph()
    done, stack = set(), []

    def visit(name):
        assert name not in stack, " -> ".join(stack + [name])
        if name in done:
            return
        stack.append(name)
        for other in graph[name]:
            visit(other)
        stack.pop()
        done.add(name)

    for name in graph:
        visit(name)


def test_circle_is_found(monkeypatch, tmp_path):
    (tmp_path / "first.py").write_text("from .second import thing\n")
    (tmp_path / "second.py").write_text("def thing():\n    from .first import other\n")
    monkeypatch.setattr(__import__(__name__), "MODEL", tmp_path)
    try:
        test_model_imports_hold_no_circle()
    except AssertionError as error:
        assert "model.first" in str(error)
    else:
        raise AssertionError("the circle first -> second -> first was not found")
