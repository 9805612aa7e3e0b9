# ============================================================================
# test_imports.py    package imports run downward and close no circle
# ============================================================================

import ast
from pathlib import Path

import pytest

SOURCE = Path(__file__).parents[1] / "src"

# Levels of the package, lowest first. A module imports only from lower
# levels, or from its own group where that closes no circle.
LEVELS = (
    (0, "base",      ("nilwatt", "nilwatt.files")),
    (1, "inputs",    ("nilwatt.kit", "nilwatt.design", "nilwatt.spice", "nilwatt.results")),
    (2, "devices",   ("nilwatt.devices",)),
    (2, "layout",    ("nilwatt.layout",)),
    (2, "analysis",  ("nilwatt.analysis",)),
    (3, "equations", ("nilwatt.equations",)),
    (3, "netlist",   ("nilwatt.netlist",)),
    (4, "model",     ("nilwatt.sizing", "nilwatt.sizing.model")),
    (5, "comparator sizing", ("nilwatt.sizing.comparator",)),
    (5, "integrator sizing", ("nilwatt.sizing.integrator",)),
    (6, "compare",   ("nilwatt.compare",)),
    (6, "budget",    ("nilwatt.budget",)),
    (6, "study",     ("nilwatt.study",)),
    (7, "command",   ("nilwatt.cli",)),
    (8, "entry",     ("nilwatt.__main__",)),
)


def module_name(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def place(module: str) -> tuple:
    """(level, group) of the longest prefix that LEVELS names."""
    found = [(len(prefix), level, group) for level, group, prefixes in LEVELS for prefix in prefixes
             if module == prefix or (prefix != "nilwatt" and module.startswith(prefix + "."))]
    if not found:
        if module == "nilwatt":
            return 0, "base"
        raise AssertionError(f"{module} has no level in LEVELS")
    return max(found)[1:]


def imports_of(root: Path) -> dict:
    """{module: {imported module}} within the package, functions' own imports included."""
    modules = {module_name(path, root.parent): path for path in sorted(root.rglob("*.py"))}
    found = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(anchor + ([base] if base else []))
                for alias in node.names:
                    whole = f"{base}.{alias.name}"
                    targets.add(whole if whole in modules else base)
        found[name] = {target for target in targets if target in modules and target != name}
    return found


def breaches(graph: dict) -> list:
    """Imports that run upward, or sideways into another group."""
    found = []
    for module, targets in graph.items():
        level, group = place(module)
        for target in sorted(targets):
            other, other_group = place(target)
            if other > level or (other == level and other_group != group):
                found.append(f"{module} imports {target}")
    return found


def circle(graph: dict) -> list:
    """One circle of imports as a list of modules, or [] where there is none."""
    state, stack = {}, []

    def visit(module):
        state[module] = "open"
        stack.append(module)
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                return stack[stack.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        stack.pop()
        state[module] = "done"
        return []

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return []


# ----------------------------------------------------------------------------
# The package
# ----------------------------------------------------------------------------

def test_package_imports_run_downward():
    graph = imports_of(SOURCE / "nilwatt")
    assert "nilwatt.files" in graph["nilwatt.layout.declaration"]
    assert breaches(graph) == []
    assert circle(graph) == []


# ----------------------------------------------------------------------------
# The checks themselves
# ----------------------------------------------------------------------------

def write(root: Path, files: dict):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_upward_and_sideways_imports_are_found(tmp_path):
    write(tmp_path, {"nilwatt/__init__.py": "", "nilwatt/files.py": "from nilwatt import compare\n",
                     "nilwatt/compare.py": "", "nilwatt/sizing/__init__.py": "",
                     "nilwatt/sizing/integrator.py": "def late():\n    from .comparator import size\n",
                     "nilwatt/sizing/comparator.py": "def size():\n    pass\n"})
    assert breaches(imports_of(tmp_path / "nilwatt")) == ["nilwatt.files imports nilwatt.compare",
                                                           "nilwatt.sizing.integrator imports nilwatt.sizing.comparator"]


@pytest.mark.parametrize("first, second", [("results", "design"), ("design", "results")])
def test_circle_is_found_in_either_order(tmp_path, first, second):
    write(tmp_path, {"nilwatt/__init__.py": "", f"nilwatt/{first}.py": f"import nilwatt.{second}\n",
                     f"nilwatt/{second}.py": f"from nilwatt.{first} import x\n"})
    graph = imports_of(tmp_path / "nilwatt")
    assert breaches(graph) == []
    assert sorted(circle(graph)[:2]) == ["nilwatt.design", "nilwatt.results"]


def test_module_without_a_level_fails(tmp_path):
    write(tmp_path, {"nilwatt/__init__.py": "", "nilwatt/stray.py": "from nilwatt import files\n",
                     "nilwatt/files.py": ""})
    with pytest.raises(AssertionError, match="nilwatt.stray has no level"):
        breaches(imports_of(tmp_path / "nilwatt"))
