"""lf.offset_mv with and without the mirror switch on the op-amp's non-inverting input (architecture section 5.7).

Runs orctile.design.trim's deck (the lf bench's own) on the integrator's schematic at tt, slow_hot and fast_cold with
the kit's plain corner models (no mismatch, no extraction), once as drawn and once on a bench-only copy of
cells/sc_integrator.spice whose mirror switch XSMREF is left out and INP tied to VREF, and prints the offsets at both
loads and the gains. Run: python benches/study/mirror_offset.py [corner ...]  (one ngspice run a corner and copy)
"""
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orctile.design import gmid, trim
from orctile.measure import lf
from orctile.tech import kit_root
from orctile.views import opamp_report

ROOT = Path(__file__).resolve().parents[2]
CELLS = (ROOT / "cells/clockgen.spice", ROOT / "cells/opamp_miller.spice", ROOT / "netlists/tgate.spice",
         ROOT / "netlists/cap_array.spice", ROOT / "netlists/trim_switch.spice")
MIRROR = "XSMREF INP VREF PHIP PHIPB VDD VSS tgate"


def without_mirror(text: str) -> str:
    if MIRROR not in text:
        raise SystemExit(f"the schematic has no line '{MIRROR}'")
    return text.replace(MIRROR, "VMIRROR INP VREF 0")  # INP held at VREF, C_C with both plates on it


def run(corner_name: str, copy: str) -> tuple[str, str, lf.Figures]:
    corner = next(c for c in gmid.corners() if c.name == corner_name)
    schematic = (ROOT / "cells/sc_integrator.spice").read_text()
    cells = [p.read_text() for p in CELLS] + [schematic if copy == "drawn" else without_mirror(schematic)]
    work = Path(tempfile.mkdtemp(prefix=f"mirror_{corner_name}_{copy}_"))
    (work / "header.spice").write_text("\n".join(opamp_report.header(corner, ())) + "\n")
    log = trim.run(trim.deck(work / "header.spice", None, cell_lines=cells), work,
                   kit_root() / "libs.tech/ngspice/.spiceinit")
    return corner_name, copy, lf.figures(trim.read(log), 2.5, 25.0)


def main(corners: list[str]) -> None:
    jobs = [(c, copy) for c in corners for copy in ("drawn", "no_mirror")]
    with ThreadPoolExecutor(len(jobs)) as pool:
        for corner, copy, f in pool.map(lambda j: run(*j), jobs):
            print(f"{corner} {copy}: offset_5p_mv = {f.offset_5p_mv:.2f}, offset_0p_mv = {f.offset_0p_mv:.2f}, "
                  f"gain_5p = {f.gain_5p:.4f}, gain_0p = {f.gain_0p:.4f}, trim_code = {f.trim_code}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "slow_hot", "fast_cold"])
