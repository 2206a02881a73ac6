"""Command bench caparray: the integrator's capacitor array from its extracted netlist (architecture sections 5.3,
6 and 7).

    python -m orctile.measure.caparray     (signoff sets SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR)

Reads the flat cap_array subcircuit in $SIGNOFF_NETLIST (cap_cmim instances, C and R elements), checks each group's
cap_cmim count and size against the drawn cell (orctile.design.sizing.integrator_arrays, the generator that
orctile.cli draws as cap_array), then measures each group's top-to-bottom transcapacitance with ngspice at 1 MHz
under $SIGNOFF_HEADER, in $SIGNOFF_DIR: every port held by a 0 V source, one group's BOT driven with AC 1 V,
C = Im(I_TOP)/(2 pi f), so that wiring from either plate to other nets is left out.
Prints `name = number` lines: c_<group>_ff, the C_S(4)/C_F and C_I/C_S(4) errors against the drawn ratios, and the
trim steps C_S(k) - C_S(k-1) in % of C_S(4). Any fault in the input or the run exits 1 with a message.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from orctile import spice
from orctile.design.sizing import SUBUNITS_PER_UNIT, TRIM_CODES, TRIM_NOMINAL, integrator_arrays
from orctile.primitives.cap_array import DUMMY
from orctile.tech import KIT, KitError, tech

COMMAND = "python -m orctile.measure.caparray"
CELL = "cap_array"
MODEL = "cap_cmim"
FREQ_HZ = 1e6  # the capacitance benches' frequency (cmim_unit_c)
CS, CF, CI = "CS", "CF", "CI"  # main-array groups of C_S's whole units, C_F and C_I (sizing.array_groups)
CS_FIXED = "CSF"  # C_S's fixed sub-units (sizing.TRIM_GROUPS)
TRIM_BITS = ("CT0", "CT1", "CT2")  # TRIM[0], TRIM[1], TRIM[2] (sizing.TRIM_GROUPS)
SUBUNIT_GROUPS = (CS_FIXED, *TRIM_BITS)  # groups drawn in sub-units of C_u/8 (architecture 5.3)
NGSPICE_TIMEOUT_S = 300
DECK = "caparray.sp"
LOG = "caparray.log"

Size = tuple[float, float]  # (w, l) in um


class BenchError(RuntimeError):
    """An input the bench can't use, or a run that did not give every figure."""


@dataclass(frozen=True)
class Drawn:
    """What the layout draws: per group (port order) its unit count and unit size, and dummies per unit size."""
    groups: dict[str, tuple[int, Size]]
    dummies: dict[Size, int]

    @property
    def ports(self) -> list[str]:
        return [p for g in self.groups for p in (f"{g}_TOP", f"{g}_BOT")] + [DUMMY]

    def units(self) -> dict[str, float]:
        """Drawn capacitance per group in main-array units: sub-unit groups count 1/SUBUNITS_PER_UNIT each."""
        return {g: n / SUBUNITS_PER_UNIT if g in SUBUNIT_GROUPS else float(n) for g, (n, _) in self.groups.items()}


def drawn_cell() -> Drawn:
    """Counts and unit sizes of the integrator's cap_array, from its generator (the cell orctile.cli draws)."""
    gen = integrator_arrays()
    groups: dict[str, tuple[int, Size]] = {}
    dummies: dict[Size, int] = {}
    for array in (gen.main, gen.trim):
        n = array.units()
        size = (array.unit.w, array.unit.l)
        groups.update({g: (n[g], size) for g in array.groups})
        dummies[size] = dummies.get(size, 0) + n[DUMMY]
    return Drawn(groups, dummies)


# ------------------------------------------------------------------------------------------------- the netlist

@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bot: str
    size: Size
    m: int


@dataclass(frozen=True)
class Netlist:
    ports: list[str]
    mims: list[Mim]
    caps: dict[str, tuple[str, str, float]]  # C elements: name -> (net, net, farad)
    resistors: dict[str, tuple[str, str, float]]  # R elements: name -> (net, net, ohm)


def _number(text: str, where: str) -> float:
    try:
        value = spice.number(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not a finite number")
    return value


def _lines(text: str) -> list[tuple[int, str]]:
    """Logical lines with the number of their first line; '+' lines continue the one before."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not out:
                raise BenchError(f"line {no}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            out.append((no, line))
    return out


def _mim(where: str, line: str) -> Mim:
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    first = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    head, params = tokens[:first], tokens[first:]
    if any("=" not in t for t in params) or len(head) < 2:
        raise BenchError(f"{where}: can't read '{line}'")
    if head[-1].lower() != MODEL:
        raise BenchError(f"{where}: unknown model '{head[-1]}' (only {MODEL} belongs in {CELL})")
    if len(head) != 4:
        raise BenchError(f"{where}: {MODEL} takes 2 nets, the line gives {len(head) - 2}")
    values = {}
    for p in params:
        key, _, text = p.partition("=")
        if key.lower() not in ("w", "l", "m"):
            raise BenchError(f"{where}: unknown parameter '{key}' of {MODEL}")
        values[key.lower()] = _number(text, where)
    if "w" not in values or "l" not in values:
        raise BenchError(f"{where}: {MODEL} without w or l")
    m = values.get("m", 1.0)
    if m < 1 or m != int(m):
        raise BenchError(f"{where}: m={m:g} is not a whole number of units")
    return Mim(head[0], head[1].upper(), head[2].upper(), (values["w"] * 1e6, values["l"] * 1e6), int(m))


def read_netlist(text: str, cell: str = CELL) -> Netlist:
    """The subcircuit `cell` of a flat netlist: ports, cap_cmim instances, C and R elements. Any other element,
    model or card inside it, a value that is not a number, or a line outside a subcircuit raises BenchError."""
    ports: list[str] | None = None
    mims: list[Mim] = []
    caps: dict[str, tuple[str, str, float]] = {}
    resistors: dict[str, tuple[str, str, float]] = {}
    inside: str | None = None
    for no, line in _lines(text):
        where = f"line {no}"
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if inside is not None or len(tokens) < 2:
                raise BenchError(f"{where}: a .subckt inside {inside} or without a name")
            inside = tokens[1].lower()
            if inside == cell:
                if ports is not None:
                    raise BenchError(f"{where}: a second {cell} subcircuit")
                ports = [t.upper() for t in tokens[2:]]
            continue
        if card == ".ends":
            if inside is None:
                raise BenchError(f"{where}: .ends with no .subckt")
            inside = None
            continue
        if inside is None:
            if card == ".end":
                continue
            raise BenchError(f"{where}: '{line}' stands outside any subcircuit")
        if inside != cell:
            continue  # another subcircuit's body: not part of the cell
        kind = card[0]
        if kind == "x":
            mims.append(_mim(where, line))
        elif kind in "cr":
            if len(tokens) != 4:
                raise BenchError(f"{where}: '{line}' is not '{kind.upper()}name net net value'")
            value = _number(tokens[3], where)
            if value < 0:
                raise BenchError(f"{where}: negative value in '{line}'")
            (caps if kind == "c" else resistors)[tokens[0]] = (tokens[1].upper(), tokens[2].upper(), value)
        else:
            raise BenchError(f"{where}: unknown element or card '{line}' in {cell}")
    if inside is not None:
        raise BenchError(f"subcircuit {inside} has no .ends")
    if ports is None:
        raise BenchError(f"no {cell} subcircuit in the netlist")
    return Netlist(ports, mims, caps, resistors)


def _same_size(a: Size, b: Size) -> bool:
    tol = tech().grid / 2  # half the manufacturing grid
    return any(abs(a[0] - x) <= tol and abs(a[1] - y) <= tol for x, y in (b, b[::-1]))


def check_devices(net: Netlist, drawn: Drawn) -> None:
    """Every drawn port on the subcircuit; every cap_cmim on one group's TOP/BOT (or DUM/DUM) at its group's unit
    size; each group's and the dummies' unit counts equal to the drawn ones. Raises BenchError naming each fault."""
    faults = [f"port {p} is missing from the {CELL} subcircuit" for p in drawn.ports if p not in net.ports]
    by_net = {(f"{g}_TOP", f"{g}_BOT"): g for g in drawn.groups}
    counted: dict[tuple[str, Size], int] = {}
    for x in net.mims:
        if (x.top, x.bot) == (DUMMY, DUMMY):
            group, sizes = DUMMY, list(drawn.dummies)
        elif (x.top, x.bot) in by_net:
            group = by_net[(x.top, x.bot)]
            sizes = [drawn.groups[group][1]]
        elif (x.bot, x.top) in by_net:
            faults.append(f"{x.name}: {MODEL} of group {by_net[(x.bot, x.top)]} has its plates reversed")
            continue
        else:
            faults.append(f"{x.name}: {MODEL} between {x.top} and {x.bot}, not one group's TOP and BOT")
            continue
        size = next((s for s in sizes if _same_size(x.size, s)), None)
        if size is None:
            drawn_text = " or ".join(f"{w:g} x {l:g}" for w, l in sizes)
            faults.append(f"{x.name}: {MODEL} of {x.size[0]:g} x {x.size[1]:g} um in group {group}, "
                          f"drawn {drawn_text} um")
            continue
        counted[(group, size)] = counted.get((group, size), 0) + x.m
    want = {(g, s): n for g, (n, s) in drawn.groups.items()}
    want.update({(DUMMY, s): n for s, n in drawn.dummies.items()})
    for (group, size), n in want.items():
        got = counted.get((group, size), 0)
        if got != n:
            faults.append(f"group {group}: {got} {MODEL} of {size[0]:g} x {size[1]:g} um extracted, {n} drawn")
    if faults:
        raise BenchError("; ".join(faults))


# ------------------------------------------------------------------------------------------------- simulation

def _vsrc(port: str) -> str:
    return f"V{port}"


def deck(ports: list[str], groups: list[str], header: Path, netlist: Path) -> str:
    """ngspice deck: 0 V on every port, each group's BOT driven alone with AC 1 V, Im(I_TOP)/(2 pi f) printed."""
    lines = [f"* caparray bench, written by {COMMAND}: transcapacitance TOP-BOT of each group of {CELL}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f"{_vsrc(p)} {p} 0 dc 0 ac 0" for p in ports]
    lines += [f"Xdut {' '.join(ports)} {CELL}", ".control", "set num_threads=1", "set numdgt=10"]
    for g in groups:
        bot, top, vec = _vsrc(f"{g}_BOT").lower(), _vsrc(f"{g}_TOP"), f"c_{g.lower()}_ff"
        lines += [f"alter @{bot}[acmag] = 1", f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
                  # current into TOP's source from the plate: +j w C for 1 V on BOT
                  f"let {vec} = imag(i({top})) / (2 * pi * {FREQ_HZ:g}) * 1e15",
                  f"print {vec}", f"alter @{bot}[acmag] = 0"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_capacitances(log: str, groups: list[str]) -> dict[str, float]:
    """c_<group>_ff from ngspice's output, each printed once, finite and positive; any error line raises."""
    errors = [l.strip() for l in log.splitlines() if re.match(r"\s*(error|warning from checkvalid)", l, re.I)]
    if errors:
        raise BenchError("ngspice: " + "; ".join(errors[:5]))
    out = {}
    for g in groups:
        found = re.findall(rf"^c_{g}_ff\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"ngspice printed c_{g.lower()}_ff {len(found)} times, not once")
        c = _number(found[0], f"c_{g.lower()}_ff")
        if not c > 0:
            raise BenchError(f"group {g} reads {c:g} fF, not a positive capacitance")
        out[g] = c
    return out


def simulate(ports: list[str], groups: list[str], header: Path, netlist: Path, workdir: Path) -> dict[str, float]:
    """Write the deck into workdir, run ngspice there (one thread), return each group's capacitance in fF."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / DECK).write_text(deck(ports, groups, header.resolve(), netlist.resolve()))
    env = dict(os.environ, PDK=KIT)  # the kit's .spiceinit reads PDK
    try:
        run = subprocess.run([ngspice, "-b", DECK], cwd=workdir, env=env, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {NGSPICE_TIMEOUT_S} s on {workdir / DECK}") from None
    log = run.stdout + run.stderr
    (workdir / LOG).write_text(log)
    if run.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-5:])
        raise BenchError(f"ngspice exited {run.returncode} on {workdir / DECK}: {tail}")
    return read_capacitances(log, groups)


# ------------------------------------------------------------------------------------------------- figures

def cs_at_code(c: dict[str, float], code: int) -> float:
    """C_S at TRIM[2:0] = code: CS + CSF + the groups of the bits that are 1 (architecture section 5.3)."""
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} is outside 0..7")
    return c[CS] + c[CS_FIXED] + sum(c[g] for bit, g in enumerate(TRIM_BITS) if code >> bit & 1)


def ratio_err_pct(measured: float, drawn: float) -> float:
    """Signed error of a measured ratio against the drawn one, in %."""
    return (measured / drawn - 1) * 100


def trim_steps_pct(c: dict[str, float]) -> list[float]:
    """C_S(k) - C_S(k-1) for k = 1..7, in % of C_S at the nominal code."""
    nominal = cs_at_code(c, TRIM_NOMINAL)
    return [(cs_at_code(c, k) - cs_at_code(c, k - 1)) / nominal * 100 for k in TRIM_CODES[1:]]


def figures(c_ff: dict[str, float], units: dict[str, float]) -> dict[str, float]:
    """The printed figures from measured capacitances (fF) and drawn units per group."""
    out = {f"c_{g.lower()}_ff": v for g, v in c_ff.items()}
    cs, cs_units = cs_at_code(c_ff, TRIM_NOMINAL), cs_at_code(units, TRIM_NOMINAL)
    out["cs_cf_err_pct"] = ratio_err_pct(cs / c_ff[CF], cs_units / units[CF])
    out["ci_cs_err_pct"] = ratio_err_pct(c_ff[CI] / cs, units[CI] / cs_units)
    steps = trim_steps_pct(c_ff)
    out["trim_step_min_pct"] = min(steps)
    out["trim_step_max_pct"] = max(steps)
    out["trim_monotonic"] = 1 if all(s > 0 for s in steps) else 0
    return out


def run(netlist: Path, header: Path, workdir: Path, drawn: Drawn) -> dict[str, float]:
    """The bench: read and check the netlist, simulate each group, return the figures."""
    for what, path in (("netlist", netlist), ("header", header)):
        if not path.is_file():
            raise BenchError(f"the {what} {path} is missing")
    net = read_netlist(netlist.read_text())
    check_devices(net, drawn)
    c_ff = simulate(net.ports, list(drawn.groups), header, netlist, workdir)
    return figures(c_ff, drawn.units())


def _env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return Path(value)


def main() -> int:
    try:
        result = run(_env_path("SIGNOFF_NETLIST"), _env_path("SIGNOFF_HEADER"), _env_path("SIGNOFF_DIR"),
                     drawn_cell())
    except (BenchError, KitError) as err:
        print(f"caparray: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
