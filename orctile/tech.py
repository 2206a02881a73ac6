"""Layers, design-rule values and device limits of ihp-sg13g2, read from the kit's files at run time.

Rule values come from the PCell library's sg13g2_tech.json; layer numbers from the kit's KLayout layer
properties (sg13g2.lyp). Rules are looked up by their name in "SG13G2 Open Source Layout Rules" (M1.b, Mn.a,
TV1.d, MIM.c, Gat.a3 ...). Nothing here is retyped from the kit.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPS = "libs.tech/klayout/tech/sg13g2.lyp"
SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class KitError(RuntimeError):
    """The kit, or one of its files, is not where or what it must be."""


def kit_root(kit: str = KIT, pdk_root: str | None = None) -> Path:
    """Folder of the kit under PDK_ROOT; raises KitError naming what is missing."""
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: Orctile is drawn for {KIT} only")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds " + KIT)
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} is missing (PDK_ROOT={root})")
    return path


def _need(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def _rule_key(name: str) -> str:
    """'M1.b' -> 'M1_b', 'MIM.c' -> 'Mim_c', 'Gat.a3' -> 'Gat_a3' (the JSON's spelling)."""
    return name.replace(".", "_")


@dataclass
class Tech:
    kit: str = KIT
    pdk_root: str | None = None
    rules: dict = field(init=False, repr=False)
    layers: dict = field(init=False, repr=False)

    def __post_init__(self):
        root = kit_root(self.kit, self.pdk_root)
        try:
            self.rules = json.loads(_need(root / TECH_JSON).read_text())["techParams"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as err:
            raise KitError(f"kit file {root / TECH_JSON} has no readable techParams: {err}") from err
        text = _need(root / LAYER_PROPS).read_text()
        self.layers = {}
        for m in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>", text):
            self.layers[m.group(1)] = (int(m.group(2)), int(m.group(3)))
        if "Activ.drawing" not in self.layers:
            raise KitError(f"kit file {root / LAYER_PROPS} names no layers")
        self.lower = {k.lower(): k for k in self.rules}

    def rule(self, name: str) -> float:
        """Value in um (or um2) of a rule named as in the layout rules, e.g. rule('M1.b') -> 0.18."""
        key = _rule_key(name)
        if key not in self.rules:
            key = self.lower.get(key.lower(), key)
        if key not in self.rules:
            raise KitError(f"rule '{name}' is not in the kit's {Path(TECH_JSON).name}")
        value = self.rules[key]
        if not isinstance(value, (int, float)):
            raise KitError(f"rule '{name}' is not a number in the kit's files: {value!r}")
        return float(value)

    def limit(self, name: str) -> float:
        """A device limit of the PCell library in SI units, e.g. limit('nmosHV_minL') -> 4.5e-7."""
        if name not in self.rules:
            raise KitError(f"device limit '{name}' is not in the kit's {Path(TECH_JSON).name}")
        text = str(self.rules[name])
        m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
        if not m:
            raise KitError(f"device limit '{name}' is not a length: {text!r}")
        return float(m.group(1)) * SI_SUFFIX.get(m.group(2), 1.0)

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        """(layer, datatype) of a kit layer, e.g. layer('Metal1', 'text') -> (8, 25)."""
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer '{key}' is not in the kit's {Path(LAYER_PROPS).name}")
        return self.layers[key]

    @property
    def grid(self) -> float:
        return self.rule("grid")

    def snap(self, x: float, up: bool = True) -> float:
        """Round a length in um onto the manufacturing grid (up by default, so a minimum stays met)."""
        g = self.grid
        n = x / g
        n = int(-(-n // 1)) if up else int(n // 1)
        if abs(x / g - round(x / g)) < 1e-6:
            n = round(x / g)
        return round(n * g, 6)


@lru_cache(maxsize=None)
def tech() -> Tech:
    """The kit as found under PDK_ROOT (cached)."""
    return Tech()
