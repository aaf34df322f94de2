import ast
import pathlib
import shutil

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "morkey"


class UnreadableModule(ValueError):
    """A module of the package that does not parse."""


# WALKER

def package_modules(folder, package):
    """Every module of a package folder, by its dotted name."""
    modules = {}
    for path in sorted(pathlib.Path(folder).rglob("*.py")):
        parts = path.relative_to(folder).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        modules[".".join((package, *parts))] = path
    return modules


def _within(name, modules):
    """The longest leading part of a dotted name that is a module of the package, or None."""
    parts = name.split(".")
    for end in range(len(parts), 0, -1):
        candidate = ".".join(parts[:end])
        if candidate in modules:
            return candidate
    return None


def module_imports(name, path, modules):
    """The package's modules that one module imports, at its top level or inside a function."""
    try:
        tree = ast.parse(pathlib.Path(path).read_text(), filename=str(path))
    except (SyntaxError, ValueError, OSError) as error:
        raise UnreadableModule(f"{path} does not parse ({error})") from None
    own_package = name if pathlib.Path(path).name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = own_package.split(".")
                parent = parent[:len(parent) - (node.level - 1)]
                base = ".".join([*parent, base] if base else parent)
            # a name imported from a package may be a module of its own
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base for alias in node.names]
        else:
            continue
        within = (_within(target, modules) for target in targets)
        found.update(target for target in within if target and target != name)
    return found


def import_graph(folder, package):
    modules = package_modules(folder, package)
    return {name: module_imports(name, path, modules) for name, path in modules.items()}


def circles(graph):
    """Each import circle that a depth-first walk meets, as the list of its modules with the
    first repeated at the end, started at its smallest name."""
    found = set()
    state = {}

    def visit(name, path):
        state[name] = "open"
        path.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                loop = path[path.index(target):]
                start = loop.index(min(loop))
                loop = loop[start:] + loop[:start]
                found.add(tuple(loop + loop[:1]))
            elif target not in state:
                visit(target, path)
        path.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [])
    return sorted(list(loop) for loop in found)


def write_package(folder, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# THE MORKEY PACKAGE

def test_the_morkey_package_has_no_import_circle():
    graph = import_graph(PACKAGE, "morkey")
    found = circles(graph)
    assert not found, "import circles: " + "; ".join(" -> ".join(loop) for loop in found)
    # the walker read the real package: the model and the regeneration noise share the matched cell
    assert {"morkey.matched_cell", "morkey.regeneration"} <= graph["morkey.model"]
    assert "morkey.matched_cell" in graph["morkey.regeneration"]
    assert "morkey.model" not in graph["morkey.regeneration"]


def test_an_import_inside_a_function_of_a_copy_of_morkey_is_caught(tmp_path):
    copy = tmp_path / "morkey"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    regeneration = copy / "regeneration.py"
    # deliberate test bug: the regeneration command line takes the column from the model again
    regeneration.write_text(regeneration.read_text().replace(
        "def column_figures(header_lines, netlist_path, netlist_text, folder):\n",
        "def column_figures(header_lines, netlist_path, netlist_text, folder):\n    from morkey import model\n"))
    assert ["morkey.model", "morkey.regeneration", "morkey.model"] in circles(import_graph(copy, "morkey"))


# WALKER ON MADE-UP PACKAGES

def test_a_circle_through_a_function_and_a_relative_import_is_named(tmp_path):
    folder = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "alpha.py": "import numpy\nfrom pkg import beta\n",
        "beta.py": "def late():\n    from .gamma import value\n    return value\n",
        "gamma.py": "import pkg.alpha\nvalue = 1\n",
    })
    graph = import_graph(folder, "pkg")
    assert graph == {"pkg": set(), "pkg.alpha": {"pkg.beta"}, "pkg.beta": {"pkg.gamma"}, "pkg.gamma": {"pkg.alpha"}}
    assert circles(graph) == [["pkg.alpha", "pkg.beta", "pkg.gamma", "pkg.alpha"]]


def test_a_package_without_a_circle_passes(tmp_path):
    folder = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "alpha.py": "from pkg.beta import value\nfrom pkg import gamma\n",
        "beta.py": "from . import gamma\nvalue = gamma.value\n",
        "gamma.py": "import os\nvalue = 1\n",
    })
    graph = import_graph(folder, "pkg")
    assert graph["pkg.alpha"] == {"pkg.beta", "pkg.gamma"} and graph["pkg.beta"] == {"pkg.gamma"}
    assert circles(graph) == []


def test_a_module_that_does_not_parse_fails(tmp_path):
    folder = write_package(tmp_path / "pkg", {"__init__.py": "", "alpha.py": "def broken(:\n    pass\n"})
    with pytest.raises(UnreadableModule, match="alpha.py"):
        import_graph(folder, "pkg")
