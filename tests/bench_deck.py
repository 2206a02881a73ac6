"""Test helper: a bench deck of benches/ run by ngspice in a test folder, with a header of the kit's model libraries
in place of signoff's and the cells' netlists given as text; the figures it prints as 'name = number'."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from orctile.tech import KIT, kit_root

ROOT = Path(__file__).resolve().parents[1]
NGSPICE_TIMEOUT_S = 60


def run_deck(tmp_path: Path, bench: str, header: list[str], cells: str,
             figure: re.Pattern) -> tuple[dict, str]:
    """Write benches/<bench>.sp with `header` and `cells` after its title line into tmp_path/run.sp and run
    ngspice -b there (one thread, set in the deck; the kit's .spiceinit loads its OSDI models). Returns (figures,
    log): each name that `figure` matches once, its value a float, or None where it is not a number; a name printed
    twice fails the test."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *header, cells, *deck[1:]]) + "\n")
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=dict(os.environ, PDK=KIT),
                         capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    log = run.stdout + run.stderr
    figures: dict = {}
    for name, text in figure.findall(log):
        assert name not in figures, f"{name} printed twice"
        try:
            figures[name] = float(text)
        except ValueError:
            figures[name] = None
    return figures, log
