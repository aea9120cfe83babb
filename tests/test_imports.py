import ast
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "oshen_tile"


def imports(root):
    """Modules of the package under root that each of its modules imports, by dotted name."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                targets.add(node.module)
                targets |= {f"{node.module}.{alias.name}" for alias in node.names}
        found[name] = {target for target in targets if target.split(".")[0] == root.name and target != name}
    return {name: {target for target in targets if target in found} for name, targets in found.items()}


def loop(graph):
    """One import loop as a list of modules, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state and (found := visit(target, path + [target])):
                return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state and (found := visit(name, [name])):
            return found
    return None


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# PACKAGE

def test_package_has_no_import_loop():
    assert loop(imports(PACKAGE)) is None


def test_cells_import_no_study():
    graph = imports(PACKAGE)
    bad = {name: sorted(target for target in targets if target.startswith("oshen_tile.studies"))
           for name, targets in graph.items() if name.startswith("oshen_tile.cells")}
    assert not {name: targets for name, targets in bad.items() if targets}


def test_templates_import_no_cell():
    graph = imports(PACKAGE)
    assert not [name for name, targets in graph.items()
                if name.startswith("oshen_tile.templates") and any(t.startswith("oshen_tile.cells") for t in targets)]


def foreign(root, package):
    """Imports of the modules under package that are neither the standard library nor that package."""
    found = {}
    for path in sorted((root / package.replace(".", "/")).rglob("*.py")):
        names = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                names.add(node.module or "")
        bad = {name for name in names
               if name.split(".")[0] not in sys.stdlib_module_names and not name.startswith(package)}
        if bad:
            found[path.name] = sorted(bad)
    return found


def test_bench_scripts_need_only_the_standard_library():
    # signoff runs the post scripts with the machine's python3, outside the project's venv
    assert foreign(PACKAGE.parent, "oshen_tile.benches") == {}
    assert (PACKAGE / "__init__.py").read_text().strip() == ""


def test_foreign_import_in_a_bench_script_is_found(tmp_path):
    write(tmp_path / "pkg", {"__init__.py": "", "benches/__init__.py": "import os\n",
                             "benches/snm.py": "import numpy as np\nfrom pkg.benches import x\n"})
    assert foreign(tmp_path, "pkg.benches") == {"snm.py": ["numpy"]}


# THE SEARCH ITSELF

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_module_loop_is_found(tmp_path, order):
    first, second = order
    write(tmp_path / "pkg", {
        "__init__.py": "",
        f"{first}.py": f"from pkg import {second}\n",
        f"{second}.py": f"import pkg.{first}\n",
    })
    assert sorted(set(loop(imports(tmp_path / "pkg")))) == ["pkg.a", "pkg.b"]


def test_loop_through_a_package_is_found(tmp_path):
    write(tmp_path / "pkg", {
        "__init__.py": "",
        "templates/__init__.py": "",
        "templates/variants.py": "from pkg.cells import library\n",
        "cells/__init__.py": "",
        "cells/library.py": "from pkg.cells import bitcell\n",
        "cells/bitcell.py": "from pkg.templates.variants import device\n",
    })
    assert set(loop(imports(tmp_path / "pkg"))) == {"pkg.templates.variants", "pkg.cells.library", "pkg.cells.bitcell"}


def test_chain_without_loop_passes(tmp_path):
    write(tmp_path / "pkg", {"__init__.py": "", "a.py": "import pkg.b\n", "b.py": "import os\n"})
    assert loop(imports(tmp_path / "pkg")) is None


def test_garbled_module_fails(tmp_path):
    write(tmp_path / "pkg", {"__init__.py": "", "a.py": "from pkg import (\n"})
    with pytest.raises(SyntaxError):
        imports(tmp_path / "pkg")
