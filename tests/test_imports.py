"""Imports run down only (architecture section 3): each module of orctile, parsed with ast, imports from its own
layer or lower ones, and no orctile modules import each other in a circle.

Layers, lowest first: tech (orctile.tech, orctile.spice and the package's __init__), devices, primitives and route
(one layer), blocks, design, measure and checks (the project's own layout check beside the measures), views (reports
and pictures that consume everything below), cli (with __main__). A name that two layers share lives in the lower
one. Every import counts: at module level and inside functions, `import x` and `from x import y`, absolute and
relative. An import through importlib or __import__ is refused, since this check can't read it; a module that does
not parse, or that lies in no layer, fails the check.
"""
from __future__ import annotations

import ast
from collections import deque
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = "orctile"
LAYERS = (  # lowest first: (layer, the modules and subpackages in it)
    ("tech", ("orctile", "orctile.tech", "orctile.spice")),
    ("devices", ("orctile.devices",)),
    ("primitives and route", ("orctile.primitives", "orctile.route")),
    ("blocks", ("orctile.blocks",)),
    ("design", ("orctile.design",)),
    ("measure and checks", ("orctile.measure", "orctile.checks")),
    ("views", ("orctile.views",)),
    ("cli", ("orctile.cli", "orctile.__main__")),
)


def layer_of(name: str) -> int | None:
    """Rank of a module's layer (0 lowest), or None when it lies in none; the package's __init__ only by its name."""
    for rank, (_, names) in enumerate(LAYERS):
        if any(name == n or (n != PACKAGE and name.startswith(n + ".")) for n in names):
            return rank
    return None


def modules_of(package_dir: Path) -> dict[str, tuple[Path, bool]]:
    """Dotted name -> (file, is a package's __init__) of every .py file under package_dir."""
    out = {}
    for path in sorted(package_dir.rglob("*.py")):
        parts = list(path.relative_to(package_dir.parent).with_suffix("").parts)
        is_init = parts[-1] == "__init__"
        out[".".join(parts[:-1] if is_init else parts)] = (path, is_init)
    return out


def imports_of(name: str, is_init: bool, tree: ast.Module, known: set[str]) -> tuple[list[tuple[int, str]], list[str]]:
    """(line, imported module) of every import in a module's tree, and the faults met on the way: a relative import
    past the package's root, a dynamic import. `from x import y` imports x.y when that is a module, else x."""
    found, faults = [], []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                here = name.split(".") if is_init else name.split(".")[:-1]
                if node.level > len(here):
                    faults.append(f"{name} line {node.lineno}: relative import past the package's root")
                    continue
                base = ".".join(here[:len(here) - node.level + 1] + ([node.module] if node.module else []))
            found += [(node.lineno, f"{base}.{a.name}" if f"{base}.{a.name}" in known else base) for a in node.names]
        elif isinstance(node, ast.Call):
            f = node.func
            called = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else ""
            if called in ("__import__", "import_module"):
                faults.append(f"{name} line {node.lineno}: {called}() imports what this check can't read")
    return found, faults


def cycle_through(start: str, edges: dict[str, dict[str, int]]) -> list[str]:
    """The shortest import path from start back to start ([] when there is none), as 'module (line n)' steps."""
    came: dict[str, str] = {}
    todo = deque([start])
    while todo:
        node = todo.popleft()
        for nxt in edges.get(node, {}):
            if nxt == start:
                path = [node]
                while path[-1] != start:
                    path.append(came[path[-1]])
                path.reverse()
                hops = list(zip(path, path[1:] + [start]))
                return [f"{a} (line {edges[a][b]})" for a, b in hops] + [start]
            if nxt not in came:
                came[nxt] = node
                todo.append(nxt)
    return []


def import_faults(package_dir: Path) -> list[str]:
    """Every module that lies in no layer or does not parse, every import that runs up or names no module of the
    package, every dynamic import, and every import cycle among the package's modules."""
    package = package_dir.name
    modules = modules_of(package_dir)
    if not modules:
        return [f"no modules of {package} under {package_dir}"]
    faults, edges = [], {}
    for name, (path, is_init) in modules.items():
        if layer_of(name) is None:
            faults.append(f"{name} ({path.relative_to(package_dir.parent)}) lies in no layer")
            continue
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, UnicodeDecodeError) as err:
            faults.append(f"{name} does not parse: {err}")
            continue
        found, dynamic = imports_of(name, is_init, tree, set(modules))
        faults += dynamic
        edges[name] = {}
        for line, target in found:
            if target == "importlib" or target.startswith("importlib."):
                faults.append(f"{name} line {line} imports importlib, whose imports this check can't read")
            if target != package and not target.startswith(package + "."):
                continue
            if target not in modules:
                faults.append(f"{name} line {line} imports {target}, which is no module of {package}")
                continue
            low, high = layer_of(name), layer_of(target)
            if high is None:
                continue  # the imported module lies in no layer: already a fault of its own
            if high > low:
                faults.append(f"{name} line {line} imports {target}: layer '{LAYERS[low][0]}' imports "
                              f"'{LAYERS[high][0]}', which lies above it")
            edges[name].setdefault(target, line)
            # importing a.b.c runs a/__init__ and a/b/__init__ first, unless they are this module's own packages
            parts = target.split(".")
            for k in range(1, len(parts)):
                parent = ".".join(parts[:k])
                if parent in modules and not (name == parent or name.startswith(parent + ".")):
                    edges[name].setdefault(parent, line)
    seen: set[frozenset[str]] = set()
    for name in sorted(edges):
        cycle = cycle_through(name, edges)
        members = frozenset(step.split()[0] for step in cycle)
        if cycle and members not in seen:  # each cycle once, named from its first module in sorted order
            seen.add(members)
            faults.append("import cycle: " + " -> ".join(cycle))
    return faults


def test_orctile_imports_run_down_only():
    faults = import_faults(ROOT / PACKAGE)
    assert not faults, "\n".join(faults)


# ------------------------------------------------------------------------------------------------- the checker

def package(tmp_path: Path, files: dict[str, str]) -> Path:
    """A synthetic orctile under tmp_path: each file with its text, every folder on the way with an __init__.py (empty
    unless given)."""
    root = tmp_path / PACKAGE
    for rel in files:
        for folder in (root / rel).relative_to(root).parents:
            (root / folder).mkdir(parents=True, exist_ok=True)
            (root / folder / "__init__.py").touch()
    for rel, text in files.items():
        (root / rel).write_text(text)
    return root


ONE_FILE = ("orctile.tech", "orctile.spice", "orctile.cli", "orctile.__main__")  # the names of LAYERS that are modules


def module_file(name: str) -> str:
    """A file for a name of LAYERS: the module itself, or a module m.py in the subpackage."""
    parts = name.split(".")[1:]
    return "/".join(parts) + ".py" if name in ONE_FILE else "/".join(parts + ["m"]) + ".py"


def dotted(name: str) -> str:
    return f"{PACKAGE}." + module_file(name)[:-3].replace("/", ".")


BOUNDARIES = [(lo, hi) for k in range(len(LAYERS) - 1) for lo in LAYERS[k][1] for hi in LAYERS[k + 1][1]
              if lo != PACKAGE]


@pytest.mark.parametrize("lower, upper", BOUNDARIES)
def test_import_one_layer_down_passes_and_one_layer_up_fails(tmp_path, lower, upper):
    """At each boundary between layers: the upper module imports the lower one cleanly; the lower one importing the
    upper one is named with its line and the imported module."""
    low, up = dotted(lower), dotted(upper)
    down = package(tmp_path / "down", {module_file(upper): f"import {low}\n", module_file(lower): "X = 1\n"})
    assert import_faults(down) == []
    upward = package(tmp_path / "up", {module_file(lower): f"X = 1\nimport {up}\n", module_file(upper): "Y = 1\n"})
    faults = import_faults(upward)
    assert len(faults) == 1 and faults[0].startswith(f"{low} line 2 imports {up}: "), faults


@pytest.mark.parametrize("statement", [
    "import orctile.primitives.guard_ring",
    "from orctile.primitives.guard_ring import GuardRing",
    "from orctile.primitives import guard_ring",
    "from ..primitives.guard_ring import GuardRing",
    "from ..primitives import guard_ring",
    "def ring():\n    from orctile.primitives.guard_ring import GuardRing",
])
def test_each_form_of_an_upward_import_fails(tmp_path, statement):
    """devices importing a primitive, in every form the checker reads, the function-level one included."""
    root = package(tmp_path, {"devices/mos_row.py": f"{statement}\n", "primitives/guard_ring.py": "GuardRing = 1\n"})
    faults = import_faults(root)
    assert len(faults) == 1 and "orctile.devices.mos_row line " in faults[0], faults
    assert "imports orctile.primitives.guard_ring: layer 'devices' imports 'primitives and route'" in faults[0]


def test_same_import_downward_passes(tmp_path):
    root = package(tmp_path, {"primitives/guard_ring.py": "from ..devices.mos_row import MosRow\n",
                              "primitives/diff_pair.py": "from orctile.primitives import guard_ring\n",
                              "route/router.py": "from orctile.primitives.diff_pair import label_pins\n",
                              "devices/mos_row.py": "def f():\n    from orctile import tech\n", "tech.py": ""})
    assert import_faults(root) == []


def test_two_module_cycle_fails(tmp_path):
    root = package(tmp_path, {
        "primitives/diff_pair.py": "from orctile.primitives.guard_ring import GuardRingCell\n",
        "primitives/guard_ring.py": "def cell():\n    from orctile.primitives.diff_pair import label_pins\n"})
    assert import_faults(root) == ["import cycle: orctile.primitives.diff_pair (line 1) -> "
                                   "orctile.primitives.guard_ring (line 2) -> orctile.primitives.diff_pair"]


def test_cycle_through_a_package_init_fails(tmp_path):
    """placement imports orctile.route.via_stack, which runs route's __init__ first; that imports the router, which
    imports placement: a cycle with no upward import in it."""
    root = package(tmp_path, {"route/__init__.py": "from orctile.route.router import route_block\n",
                              "route/router.py": "from orctile.primitives.placement import common_centroid\n",
                              "primitives/placement.py": "from orctile.route.via_stack import ViaStack\n",
                              "route/via_stack.py": "ViaStack = 1\n"})
    assert import_faults(root) == ["import cycle: orctile.primitives.placement (line 1) -> orctile.route (line 1) -> "
                                   "orctile.route.router (line 1) -> orctile.primitives.placement"]


def test_unknown_subpackage_fails(tmp_path):
    root = package(tmp_path, {"extras/thing.py": "X = 1\n", "util.py": "Y = 1\n",
                              "cli.py": "from orctile.extras.thing import X\n"})
    assert sorted(import_faults(root)) == ["orctile.extras (orctile/extras/__init__.py) lies in no layer",
                                           "orctile.extras.thing (orctile/extras/thing.py) lies in no layer",
                                           "orctile.util (orctile/util.py) lies in no layer"]


def test_module_that_does_not_parse_fails(tmp_path):
    root = package(tmp_path, {"devices/broken.py": "def f(:\n    pass\n"})
    faults = import_faults(root)
    assert len(faults) == 1 and faults[0].startswith("orctile.devices.broken does not parse"), faults


def test_import_of_no_module_fails(tmp_path):
    root = package(tmp_path, {"blocks/amp.py": "from orctile.devices.nothing import X\n"})
    assert import_faults(root) == ["orctile.blocks.amp line 1 imports orctile.devices.nothing, which is no module "
                                   "of orctile"]


@pytest.mark.parametrize("text", ["import importlib\n", "x = __import__('orctile.cli')\n",
                                  "from importlib import import_module\nm = import_module('orctile.cli')\n"])
def test_dynamic_import_fails(tmp_path, text):
    faults = import_faults(package(tmp_path, {"devices/draw.py": text}))
    assert faults and all(f.startswith("orctile.devices.draw line ") and "can't read" in f for f in faults), faults


def test_relative_import_past_the_root_fails(tmp_path):
    faults = import_faults(package(tmp_path, {"devices/draw.py": "from ... import tech\n"}))
    assert faults == ["orctile.devices.draw line 1: relative import past the package's root"]


def test_missing_package_fails(tmp_path):
    assert import_faults(tmp_path / PACKAGE) == [f"no modules of orctile under {tmp_path / PACKAGE}"]
