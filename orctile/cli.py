"""`python -m orctile ...`: the entry points that Make calls.

    python -m orctile layouts [--out build/gds]     every cell of CELLS as GDS (build/, never committed)
    python -m orctile netlists [--out netlists]     every cell's SPICE subcircuit (committed, generated)
    python -m orctile list                          the cell names
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from orctile.blocks.opamp_miller import OpampMiller
from orctile.blocks.sc_integrator import Integrator
from orctile.blocks.ota_stage1 import OtaStage1
from orctile.design import sizing
from orctile.devices.draw import new_layout
from orctile.devices.mim import MimUnit
from orctile.devices.mos import Mos
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.primitives.guard_ring import GuardRingCell
from orctile.primitives.logic import Inverter, Nand2, Nor2
from orctile.blocks.clockgen import ClockGen
from orctile.primitives.tgate import Tgate
from orctile.primitives.switch_group import SwitchGroup
from orctile.primitives.trim_switch import TrimSwitch

# The cells signed off by signoff/primitives.toml, with the parameters the integrator uses.
CELLS = {
    "nmos_hv": lambda: Mos("nmos", 4.0, 0.45, 4, "nmos_hv"),  # a few fingers: 4 x 1 um
    "pmos_hv": lambda: Mos("pmos", 8.0, 0.40, 4, "pmos_hv"),  # 4 x 2 um
    "cmim_unit": lambda: MimUnit.for_ff(100.0),  # the integrator's unit C_u (architecture section 5.2)
    "tgate": lambda: Tgate(10.0, 20.0, 0.45, 0.40, 2.5, "tgate"),  # the integrator's switch; docs/primitives.md
    # the integrator's two summing-side switches (C_S's and C_F's top plates to SUM): a quarter of tgate, NMOS one
    # finger 2.5/0.45 um, PMOS two fingers 5/0.40 um; their channel charge, split by the op-amp's output impedance,
    # set the second harmonic at 0 pF (docs/integrator.md)
    "tgate_sum": lambda: Tgate(2.5, 5.0, 0.45, 0.40, 2.5, "tgate_sum"),
    # a trim bit's static SPDT switch (architecture section 5.3): the kit's smallest NMOS 0.3/0.45 and PMOS 0.3/0.40 um
    "trim_switch": lambda: TrimSwitch(name="trim_switch"),
    # two of the integrator's switches on one phase in one pair of guard rings (its switch groups, architecture 5.6)
    "switch_group": lambda: SwitchGroup(2, name="switch_group"),
    # the integrator's capacitors: unit array (C_S whole units, C_F, C_I, C_C) and trim sub-array of C_u/8
    "cap_array": sizing.integrator_arrays,
    # the op-amp's PMOS input pair (docs/opamp.md): 30/1 um a side in three units of two 5 um fingers, common centroid
    "diff_pair": lambda: DiffPair("pmos", 5.0, 1.0, 3, 1, True, "diff_pair"),
    # an NMOS mirror 1:2:4 of units of two 2/2 um fingers (L 2 um for output resistance, kit notes)
    "current_mirror": lambda: CurrentMirror("nmos", 2.0, 2.0, (1, 2, 4), 1, True, "current_mirror"),
    # an HV NMOS in a ptap ring and an HV PMOS in an ntap ring
    "guard_ring": lambda: GuardRingCell(2.0, 0.45, 2, "guard_ring"),
    # the op-amp's first stage, placed and routed (the LVS reference is the hand-written cells/ota_stage1.spice)
    "ota_stage1": OtaStage1,
    # the integrator's op-amp, placed and routed (the LVS reference is the hand-written cells/opamp_miller.spice)
    "opamp_miller": OpampMiller,
    # the clock generator's gates at drive 1: NMOS fingers 1/0.45 um, PMOS fingers 2/0.40 um (docs/clockgen.md)
    "inv_x1": lambda: Inverter(1.0, 2.0, 0.45, 0.40, 1, "inv_x1"),
    "nand2_x1": lambda: Nand2(1.0, 2.0, 0.45, 0.40, 1, "nand2_x1"),
    "nor2_x1": lambda: Nor2(1.0, 2.0, 0.45, 0.40, 1, "nor2_x1"),
    # phi, phi-prime and phi-bar with complements from CLK (signed off by signoff/integrator.toml)
    "clockgen": ClockGen,
    # the integrator: the cells above placed and routed, its phases' switches in groups (orctile.primitives.switch_group;
    # the LVS reference is the hand-written cells/sc_integrator.spice)
    "sc_integrator": lambda: Integrator(sizing.integrator_arrays()),
}


def build(names: list[str]) -> dict:
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        raise SystemExit(f"unknown cell(s): {' '.join(unknown)}; known: {' '.join(CELLS)}")
    return {n: CELLS[n]() for n in names}


def layouts(names: list[str], out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    for name, gen in build(names).items():
        t0 = time.perf_counter()
        layout = new_layout()
        cell = gen.cell(layout)
        if cell.name != name:
            raise SystemExit(f"generator for {name} made a cell named {cell.name}")
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {out / f'{name}.gds'} ({time.perf_counter() - t0:.2f} s)")


def netlists(names: list[str], out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    for name, gen in build(names).items():
        if not hasattr(gen, "spice"):
            continue  # a block whose schematic is written in SPICE in cells/, not generated (its LVS reference)
        text = gen.spice()
        if not text.startswith("* generated by "):
            raise SystemExit(f"netlist of {name} does not name its generator in its first line")
        (out / f"{name}.spice").write_text(text)
        print(f"{name}: {out / f'{name}.spice'}")


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m orctile")
    sub = p.add_subparsers(dest="cmd", required=True)
    for cmd, default in (("layouts", "build/gds"), ("netlists", "netlists")):
        s = sub.add_parser(cmd)
        s.add_argument("cells", nargs="*", default=list(CELLS))
        s.add_argument("--out", type=Path, default=Path(default))
    sub.add_parser("list")
    args = p.parse_args(argv)
    if args.cmd == "list":
        print("\n".join(CELLS))
    elif args.cmd == "layouts":
        layouts(args.cells, args.out)
    else:
        netlists(args.cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
