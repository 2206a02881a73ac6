"""The supply bench as a command bench: benches/supply.sp on the extracted integrator with its parallel fingers merged
(architecture section 6; design review DR8; orctile.measure.fingers).

    python -m orctile.measure.supply      (a signoff command bench, cell sc_integrator: once per corner, at 3.3 V)

The deck is benches/supply.sp (its simulator settings are orctile.design.simulator's for "supply", which a test
holds it to) with signoff's header ($SIGNOFF_HEADER) and the merged cells in place of signoff's own copies. As a deck
bench on Magic's netlist, with every finger its own device, a run cost 2.2 s a simulated us against 0.81 merged
(docs/budget.md); the merged device is the fingers' parallel connection (tests/test_fingers.py).

Prints idd_ua and ibias_ua as `name = number` lines. Exits 1, printing no figure, when the run fails or prints
neither or a figure that is not a number.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from orctile.design import trim
from orctile.measure import fingers

DECK = Path(__file__).resolve().parents[2] / "benches" / "supply.sp"
FIGURES = ("idd_ua", "ibias_ua")
PRINT_RE = re.compile(r"^(idd_ua|ibias_ua)\s*=\s*(\S+)\s*$")


class SupplyError(RuntimeError):
    """The supply deck's run failed or printed no figure."""


def deck(header: Path, netlist: Path, source: Path = DECK) -> str:
    """benches/supply.sp with the header and the cells included after its title line."""
    try:
        lines = source.read_text().splitlines()
    except OSError as e:
        raise SupplyError(f"no supply deck: {e.strerror}") from None
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def read(log: str) -> dict[str, float]:
    """The deck's figures; fails on a figure missing, printed twice or not a finite number."""
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = PRINT_RE.match(line.strip())
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise SupplyError(f"{line.strip()} is not a number") from None
        if m.group(1) in out or not math.isfinite(value):
            raise SupplyError(f"{m.group(1)} printed twice or not finite")
        out[m.group(1)] = value
    missing = [f for f in FIGURES if f not in out]
    if missing:
        raise SupplyError(f"the run printed no {', '.join(missing)}")
    return out


def main() -> int:
    try:
        env = fingers.bench_env(trim.command_env())
        log = trim.run(deck(env.header, env.netlist), env.run_dir, env.spiceinit, "supply")
        figures = read(log)
    except (trim.TrimError, SupplyError, fingers.FingerError) as e:
        print(f"supply: {e}", file=sys.stderr)
        return 1
    print("\n".join(f"{k} = {v:.7g}" for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
