"""orctile/primitives/logic.py: the truth table of each gate in ngspice from its generated netlist (kit HV models, tt),
the devices each drive strength draws against its netlist, labelled ports on metal, every gate in a closed ring of
its tap type (the project's layout check), and parameters that must be refused."""
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from orctile.checks.layout_check import Gds, check_guard_ring
from orctile.devices.draw import new_layout
from orctile.primitives.logic import Inverter, Logic, Nand2, Nor2
from orctile.route.router import pins_of
from orctile.tech import KIT, kit_root, tech

FUNCTION = {"inv": lambda a, b: not a, "nand2": lambda a, b: not (a and b), "nor2": lambda a, b: not (a or b)}
VDD = 3.3


def gate_of(kind: str, drive: int) -> Logic:
    return Logic(kind, 1.0, 2.0, 0.45, 0.40, drive, f"{kind}_x{drive}")


def run_op(tmp_path: Path, gate: Logic) -> dict[str, float]:
    """One copy of the gate per input pattern, ngspice op under the kit's typical HV models; V(Y) of each."""
    patterns = list(itertools.product((0, 1), repeat=len(gate.inputs)))
    lines = [f"{gate.name} truth table", f".lib {kit_root() / 'libs.tech/ngspice/models/cornerMOShv.lib'} mos_tt",
             gate.spice(), f"Vdd vdd 0 {VDD}", "Vss vss 0 0", "Vhi hi 0 3.3", "Vlo lo 0 0"]
    for p in patterns:
        tag = "".join(map(str, p))
        ins = ["hi" if bit else "lo" for bit in p]
        lines.append(f"X{tag} {' '.join(ins)} y{tag} vdd vss {gate.name}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(y{''.join(map(str, p))})" for p in patterns] + [".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=dict(os.environ, PDK=KIT),
                         capture_output=True, text=True, timeout=60)
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\(y(\d+)\) = (\S+)", run.stdout, re.M)}
    assert len(got) == len(patterns), run.stdout[-2000:] + run.stderr[-2000:]
    return got


@pytest.mark.parametrize("kind", ["inv", "nand2", "nor2"])
@pytest.mark.parametrize("drive", [1, 2, 3])
def test_truth_table_in_ngspice(tmp_path, kind, drive):
    gate = gate_of(kind, drive)
    for tag, v in run_op(tmp_path, gate).items():
        bits = [c == "1" for c in tag] + [False]
        want = FUNCTION[kind](bits[0], bits[1])
        assert (v > 0.9 * VDD) if want else (v < 0.1 * VDD), f"{kind} drive {drive} inputs {tag}: Y = {v:.3f} V"


def device_widths(spice: str) -> dict[tuple[str, str], float]:
    """Total width in um per (model, gate net) from the netlist."""
    out = {}
    for line in spice.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("XM"):
            w = float(re.search(r"w=([\d.]+)u", line).group(1))
            out[(tok[5], tok[2])] = out.get((tok[5], tok[2]), 0.0) + w
    return out


@pytest.mark.parametrize("kind, per_input", [("inv", {"nmos": 1, "pmos": 2}), ("nand2", {"nmos": 1, "pmos": 2}),
                                             ("nor2", {"nmos": 1, "pmos": 2})])
@pytest.mark.parametrize("drive", [1, 2, 3])
def test_drive_multiplies_every_device(kind, per_input, drive):
    w = device_widths(gate_of(kind, drive).spice())
    for inp in ["A"] + ([] if kind == "inv" else ["B"]):
        assert w[("sg13_hv_nmos", inp)] == pytest.approx(per_input["nmos"] * drive)
        assert w[("sg13_hv_pmos", inp)] == pytest.approx(per_input["pmos"] * drive)


def gate_fingers(cell: kdb.Cell) -> dict[str, int]:
    """Gate fingers drawn (GatPoly over Activ), split by n-well: PMOS inside, NMOS outside."""
    layout = cell.layout()
    reg = {n: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech().layer(n)))).merged()
           for n in ("GatPoly", "Activ", "NWell")}
    gates = reg["GatPoly"] & reg["Activ"]
    pmos = gates.inside(reg["NWell"])
    return {"pmos": pmos.count(), "nmos": (gates - pmos).count()}


@pytest.mark.parametrize("kind", ["inv", "nand2", "nor2"])
@pytest.mark.parametrize("drive", [1, 3])
def test_layout_draws_the_netlists_fingers(kind, drive):
    gate = gate_of(kind, drive)
    layout = new_layout()  # kept referenced: the cell lives in it
    cell = gate.cell(layout)
    ng = {"nmos": 0, "pmos": 0}
    for line in gate.spice().splitlines():
        if line.startswith("XM"):
            ng["nmos" if "nmos" in line else "pmos"] += int(re.search(r"ng=(\d+)", line).group(1))
    assert gate_fingers(cell) == ng


@pytest.mark.parametrize("kind", ["inv", "nand2", "nor2"])
def test_ports_are_labelled_on_metal(kind):
    gate = gate_of(kind, 2)
    layout = new_layout()
    parent = layout.create_cell("parent")
    inst = parent.insert(kdb.CellInstArray(gate.cell(layout).cell_index(), kdb.Trans()))
    pins = {p.name.split(".")[1]: p for p in pins_of(parent, inst, {p: p for p in gate.ports}, "g")}
    assert set(pins) == set(gate.ports)
    for port in gate.inputs + ["Y"]:
        assert pins[port].layer == "Metal3"
    assert pins["VDD"].layer == pins["VSS"].layer == "Metal1"


@pytest.mark.parametrize("kind", ["inv", "nand2", "nor2"])
def test_every_gate_in_a_closed_ring_of_its_type(tmp_path, kind):
    gate = gate_of(kind, 2)
    layout = new_layout()
    gate.cell(layout)
    layout.write(str(tmp_path / "g.gds"))
    ok, text = check_guard_ring(Gds(tmp_path / "g.gds", gate.name))
    assert ok, text


def test_named_constructors_and_default_names():
    assert Inverter(drive=2).name == "inv_x2"
    assert Nand2().kind == "nand2" and Nor2().kind == "nor2"
    assert Nor2().ports == ["A", "B", "Y", "VDD", "VSS"] and Inverter().ports == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("kwargs, says", [
    (dict(kind="xor2"), "not one of"),
    (dict(kind="inv", drive=0), "drive"),
    (dict(kind="inv", drive=1.5), "drive"),
    (dict(kind="nand2", w_n_um=0.2), "outside the kit"),
    (dict(kind="nor2", l_p_um=0.3), "outside the kit"),
])
def test_bad_parameters_are_refused(kwargs, says):
    with pytest.raises(ValueError, match=says):
        Logic(**kwargs)
