"""Report of the integrator's op-amp opamp_miller (architecture section 5.4): docs/opamp.md and its Bode plots.

    python -m orctile.views.opamp_report [--signoff DIR] [--plots DIR]      writes docs/opamp.md

The report sets the sizes and predictions of orctile.design.opamp beside ngspice runs of the schematic at each corner
with the kit's plain (no mismatch) models: the operating point of every device, the opamp_ac and loop benches
themselves (benches/, with netlists/ for the tgate and cap_array cells and orctile.measure.loop as the loop's post
script), and a settling run of the loop bench's integrating network; with --signoff it adds the figures of a signoff
run (30 mismatch samples at each corner) and, when that run judged the extracted layout, the layout's figures.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from orctile.blocks.opamp_miller import OpampMiller
from orctile.design import gmid
from orctile.design.opamp import (CELL, IBIAS_UA, LOADS_PF, ROOT, RZ_GM6_STEPS, SCHEMATIC, SETTLE_TOL, Design,
                                  DesignError, case_name, check_schematic, predict, size)
from orctile.devices.draw import new_layout
from orctile.measure import loop
from orctile.tech import KIT, kit_root

COMMAND = "python -m orctile.views.opamp_report"
REPORT = ROOT / "docs" / "opamp.md"
WORKDIR = ROOT / "build" / "opamp_design"  # decks and logs of the report's runs (never committed)

# ------------------------------------------------------------------------------------------------- decks

BENCHES = ROOT / "benches"
INCLUDES = (SCHEMATIC, ROOT / "netlists" / "tgate.spice", ROOT / "netlists" / "tgate_sum.spice",
                ROOT / "netlists" / "cap_array.spice")
GLOBAL_NODES = {"0", "vref", "vdd", "vss", "phib", "phibn", "phi", "phin"}  # loop.sp's nodes outside its network
NETWORK_BEGIN, NETWORK_END = "* network begin", "* network end"
STEP_IN_V = 0.75  # on V2: 0.75 V x C_S / (C_F + C_I) = 0.5 V at the output
STEP_AT_NS = 100.0
SETTLE_WINDOW_US = 2.0  # after the step; the error's last value is its static part (finite gain), left out
TRAN_MAX_STEP_NS = 2.0  # within 1 ns of the settling times at 1 ns, in half the run time
OPEN_SWEEP_START_HZ = 100  # the broken loop's L (1 GH) feeds back under about 10 Hz
DEVICE_OPVARS = ("ids", "gm", "gds", "vds", "vdss")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NGSPICE_TIMEOUT_S = 120
MAX_JOBS = 4  # ngspice processes at once, one thread each


def header(corner: gmid.Corner, includes: tuple[Path, ...] = INCLUDES) -> list[str]:
    """What signoff puts before a deck at a corner, with the plain (no mismatch) HV MOS and MIM models; the cells
    from the schematic and netlists/."""
    return [gmid.model_lib(corner.process), gmid.model_lib(corner.cap, lib_name="cornerCAP.lib", prefix="cap"),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"] + [f'.include "{p}"' for p in includes]


def bench_text(bench: str) -> str:
    """A bench deck's text with $ROOT as the project's root, as signoff reads it (loop.sp includes the top's wiring,
    benches/wiring.spice, by it)."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), (BENCHES / f"{bench}.sp").read_text())


def bench_deck(bench: str, corner: gmid.Corner) -> str:
    lines = bench_text(bench).splitlines()
    return "\n".join([lines[0], *header(corner), *lines[1:]]) + "\n"


def split_network(text: str) -> tuple[list[str], list[str], list[str]]:
    """(lines before, the network's lines, lines after) of loop.sp; raises DesignError without both markers."""
    lines = text.splitlines()
    try:
        a, b = lines.index(NETWORK_BEGIN), lines.index(NETWORK_END)
    except ValueError:
        raise DesignError(f"loop deck has no '{NETWORK_BEGIN}' ... '{NETWORK_END}' block") from None
    return lines[:a], lines[a + 1:b], lines[b + 1:]


def copy_network(block: list[str], suffix: str, node_map: dict[str, str] | None = None) -> list[str]:
    """A copy of the network's lines: element names and their own nodes take `suffix`, nodes of node_map are
    renamed, global nodes stay. Elements are X (nodes up to the subcircuit name), V, R, C, E (two nodes)."""
    node_map = node_map or {}
    out = []
    for line in block:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        n_nodes = len(t) - 2 if t[0][0].upper() == "X" else 2
        if t[0][0].upper() not in "XVRCE":
            raise DesignError(f"network line '{line}' is not an X, V, R, C or E element")
        nodes = [node_map.get(n, n if n.lower() in GLOBAL_NODES else n + suffix) for n in t[1:1 + n_nodes]]
        out.append(" ".join([t[0] + suffix, *nodes, *t[1 + n_nodes:]]))
    return out


def _body(bench: str) -> tuple[list[str], list[str], list[str]]:
    before, block, after = split_network(bench_text(bench))
    return before, block, after[:next(i for i, l in enumerate(after) if l.strip().lower() == ".control")]


def settle_deck(corner: gmid.Corner, includes: tuple[Path, ...] = INCLUDES) -> str:
    """The loop bench's integrating network, no probe, a step of STEP_IN_V on V2 (C_S's reference side), beside a
    copy of the network around an ideal op-amp (gain 1e6); the settling error is the difference of the two outputs
    less its last value; prints settle_<load>_<sign>_us: the last time after the step that the error exceeds
    SETTLE_TOL x 0.5 V."""
    before, block, _ = _body("loop")
    step = (f"Vv2 v2 vref pwl(0 0 {STEP_AT_NS:g}n 0 {STEP_AT_NS + 1:g}n {{vstep}})")
    block = [step if l.startswith("Vv2 ") else l for l in block]
    body = [l for l in before[1:] if not l.startswith("Iprobe ")]
    lines = [f"settling of the loop bench's integrating network, written by {COMMAND}", *header(corner, includes), *body,
             ".param vstep=0", *block, *copy_network(block, "_i"), "Eideal y_i 0 inp_i sum_i 1e6",
             ".control", "set num_threads=1"]
    tol_v = SETTLE_TOL * 0.5
    for load in LOADS_PF:
        for sign, name in ((1, "down"), (-1, "up")):
            case = f"settle_{load:g}p_{name}_us"
            lines += [f"alterparam cl_pf = {load:g}", f"alterparam vstep = {sign * STEP_IN_V:g}", "reset",
                      f"tran 0.5n {STEP_AT_NS / 1e3 + SETTLE_WINDOW_US:g}u 0 {TRAN_MAX_STEP_NS:g}n",
                      "let e = v(y) - v(y_i)", "let err = abs(e - e[length(e) - 1])",
                      f"meas tran t_last when err={tol_v:g} fall=last",
                      f"let {case} = (t_last - {STEP_AT_NS:g}n) * 1e6", f'echo "{case} = $&{case}"']
    return "\n".join(lines + [".endc", ".end", ""])


def open_deck(corner: gmid.Corner) -> str:
    """The loop bench opened at the probe: Y driven (AC 1) through 1 F, its DC from X through 1 GH; X loaded by a
    copy of the network whose Y is X and whose summing node drives nothing. Writes loop_CASE_open.txt (frequency,
    v(x), v(y)) for the four cases; T = -v(x)/v(y)."""
    before, block, _ = _body("loop")
    body = [l for l in before[1:] if not l.startswith(("Iprobe ", "Vprobe "))]
    lines = [f"loop bench opened at the probe, written by {COMMAND}", *header(corner), *body,
             "Lbreak x y 1G", "Cdrive y ydrive 1", "Vdrive ydrive vref dc 0 ac 1", *block,
             *copy_network(block, "_c", {"y": "x"}), ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    for hold, phase in ((0, "int"), (1, "hold")):
        for load in LOADS_PF:
            lines += [f"alterparam hold = {hold}", f"alterparam cl_pf = {load:g}", "reset",
                      f"ac dec 20 {OPEN_SWEEP_START_HZ} 10G",
                      f"wrdata loop_{case_name(phase, load)}_open.txt v(x) v(y)"]
    return "\n".join(lines + [".endc", ".end", ""])


def op_deck(design: Design, corner: gmid.Corner) -> str:
    """The opamp_ac bench's circuit at mid-rail: each device's operating point from the PSP103 values."""
    lines = (BENCHES / "opamp_ac.sp").read_text().splitlines()
    body = lines[1:next(i for i, l in enumerate(lines) if l.strip().lower() == ".control")]
    out = [f"operating point of {CELL}, written by {COMMAND}", *header(corner, (SCHEMATIC,)), *body,
           ".control", "set num_threads=1", "op"]
    for d in design.devices:
        for var in DEVICE_OPVARS:
            vec = f"{d.name.lower()}_{var}"
            out += [f"let {vec} = @n.xdut.x{d.name.lower()}.nsg13_hv_{d.kind}[{var}]", f'echo "{vec} = $&{vec}"']
    return "\n".join(out + [".endc", ".end", ""])


def bode_deck(corner: gmid.Corner) -> str:
    """The opamp_ac bench with its first AC sweep written to bode.txt: v(out), v(inp), v(inn)."""
    out = []
    for line in bench_deck("opamp_ac", corner).splitlines():
        out.append(line)
        if line.startswith("ac dec"):
            out += ["set wr_singlescale", "set wr_vecnames", "wrdata bode.txt v(out) v(inp) v(inn)"]
    return "\n".join(out) + "\n"


def margins_open(folder: Path) -> dict[str, float]:
    """Phase margin of each case of an open_deck run, T = -v(x)/v(y), by orctile.measure.loop's margin()."""
    out = {}
    for case in loop.CASES:
        path = folder / f"loop_{case}_open.txt"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
            t = -(data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
            out[case] = loop.margin(data[:, 0], t)[0]
        except (OSError, ValueError, IndexError, loop.BenchError) as err:
            raise DesignError(f"{path}: {err}") from None
    return out


# ------------------------------------------------------------------------------------------------- runs

@dataclass
class Job:
    corner: str
    name: str
    deck: str
    folder: Path = Path()
    log: str = ""
    figures: dict[str, float] = field(default_factory=dict)


def figures_of(log: str) -> dict[str, float]:
    out = {}
    for name, text in FIGURE.findall(log):
        try:
            out[name] = float(text)
        except ValueError:
            raise DesignError(f"ngspice printed {name} = {text}, not a number") from None
    return out


def run_jobs(jobs: list[Job], workdir: Path = WORKDIR) -> None:
    """Each job's deck in its own folder, ngspice -b with one thread, at most MAX_JOBS at once. A failed run, an
    error line or a time-out raises DesignError."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise DesignError("ngspice is not on PATH")
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"  # the kit's OSDI models (PSP103)
    env = dict(os.environ, PDK=KIT)
    pending, running = list(jobs), []
    while pending or running:
        while pending and len(running) < MAX_JOBS:
            job = pending.pop(0)
            job.folder = workdir / job.corner / job.name
            if job.folder.exists():
                shutil.rmtree(job.folder)
            job.folder.mkdir(parents=True)
            shutil.copy(spiceinit, job.folder / ".spiceinit")
            (job.folder / "run.sp").write_text(job.deck)
            running.append((job, time.monotonic(), subprocess.Popen(
                [ngspice, "-b", "run.sp"], cwd=job.folder, env=env, text=True, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT)))
        job, t0, proc = running.pop(0)
        try:
            job.log, _ = proc.communicate(timeout=max(1.0, NGSPICE_TIMEOUT_S - (time.monotonic() - t0)))
        except subprocess.TimeoutExpired:
            proc.kill()
            raise DesignError(f"ngspice took over {NGSPICE_TIMEOUT_S} s on {job.folder / 'run.sp'}") from None
        (job.folder / "run.log").write_text(job.log)
        bad = [l for l in job.log.splitlines() if re.match(r"\s*error", l, re.I)]
        if proc.returncode != 0 or bad:
            raise DesignError(f"ngspice failed on {job.folder / 'run.sp'}: {' | '.join(bad[:3])}")
        job.figures = figures_of(job.log)


@dataclass
class Simulated:
    corner: str
    op: dict[str, dict[str, float]]
    ac: dict[str, float]
    loop: dict[str, float]
    settle: dict[str, float]
    open_pm: dict[str, float] | None = None


def simulate(design: Design, corner_list: list[gmid.Corner], workdir: Path = WORKDIR) -> dict[str, Simulated]:
    """The schematic at each corner: operating point, opamp_ac, loop (with its post script), settling; the broken
    loop at tt."""
    check_schematic(design)
    jobs = []
    for c in corner_list:
        jobs += [Job(c.name, "op", op_deck(design, c)), Job(c.name, "opamp_ac", bench_deck("opamp_ac", c)),
                 Job(c.name, "loop", bench_deck("loop", c)), Job(c.name, "settle", settle_deck(c))]
        if c.name == "tt":
            jobs += [Job(c.name, "loop_open", open_deck(c)), Job(c.name, "bode", bode_deck(c))]
    run_jobs(jobs, workdir)
    out = {}
    for c in corner_list:
        got = {j.name: j for j in jobs if j.corner == c.name}
        op = {d.name: {v: got["op"].figures[f"{d.name.lower()}_{v}"] for v in DEVICE_OPVARS} for d in design.devices}
        try:
            loop_fig = loop.measure(got["loop"].folder)
        except loop.BenchError as err:
            raise DesignError(f"loop bench at {c.name}: {err}") from None
        settle = {k: v for k, v in got["settle"].figures.items() if k.startswith("settle_")}
        if len(settle) != 2 * len(LOADS_PF):
            raise DesignError(f"settling run at {c.name} printed {sorted(settle)}")
        out[c.name] = Simulated(c.name, op, got["opamp_ac"].figures, loop_fig, settle,
                                margins_open(got["loop_open"].folder) if "loop_open" in got else None)
    return out


# ------------------------------------------------------------------------------------------------- report

PHASE_WORDS = {"int": "integrating (phi-bar)", "hold": "holding (phi)"}


def git_stamp() -> str:
    """'commit abc1234' and whether the tree had uncommitted changes, from git in the project's root."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise DesignError(f"git can't name the commit: {err}") from None
    return f"commit {head}" + (" (the tree had uncommitted changes)" if dirty else " (clean tree)")


def primitives_of(design: Design) -> list[tuple[str, str]]:
    """How the layout draws each group of devices with the project's primitives (architecture section 5.4)."""
    d = design
    units = lambda name: d[name].fingers // 2
    return [
        ("M1, M2", f'`DiffPair("pmos", {d["M1"].w_finger_um:g}, {d["M1"].l_um:g}, {d.pair_units})`: '
                   f'{d["M1"].w_um:g}/{d["M1"].l_um:g} um a side, as the diff_pair cell of orctile.cli'),
        ("M10, M5, M7", f'`CurrentMirror("pmos", {d["M10"].w_finger_um:g}, {d["M10"].l_um:g}, '
                        f'(1, {units("M5")}, {units("M7")}))`: IN = PB, OUT1 = TAIL, OUT2 = OUT'),
        ("M8, M9", f'`CurrentMirror("nmos", {d["M8"].w_finger_um:g}, {d["M8"].l_um:g}, (1, 1))`: IN = IBIAS, '
                   'OUT1 = PB'),
        ("M3, M4", f'`CurrentMirror("nmos", {d["M3"].w_finger_um:g}, {d["M3"].l_um:g}, (1, 1))`: IN = D1, '
                   'OUT1 = D2'),
        ("M6", f'{units("M6")} units of two {d["M6"].w_finger_um:g}/{d["M6"].l_um:g} um fingers (gate D2), '
               'the mirror unit of M3 and M4'),
        ("MZ", f'one {d["MZ"].w_um:g}/{d["MZ"].l_um:g} um finger, gate on VDD'),
        ("CC", f"{d.cc_units} cap_cmim units of the integrator's C_u (8.11 um, 100 fF), top plate on CZ"),
    ]


def _f(x: float | None, fmt: str = ".1f") -> str:
    return "" if x is None else format(x, fmt)


SIGNOFF_FIGURES = (  # (bench, figure, worst = min or max, format)
    ("opamp_ac", "dc_gain_db", min, ".2f"), ("opamp_ac", "gain_swing_db", min, ".2f"),
    ("opamp_ac", "gbw_mhz", min, ".2f"), ("loop", "pm_int_0p_deg", min, ".2f"), ("loop", "pm_int_5p_deg", min, ".2f"),
    ("loop", "pm_hold_0p_deg", min, ".2f"), ("loop", "pm_hold_5p_deg", min, ".2f"), ("loop", "ugf_mhz", min, ".2f"),
    ("opamp_ac", "idd_ua", max, ".1f"), ("loop", "vout_op_dev_mv", lambda xs: max(xs, key=abs), ".1f"))
OP_AMP_ROWS = ("opamp_dc_gain", "phase_margin", "gain_swing", "pm_hold")
STAMP = "integrator.stamp"  # written by `make signoff-integrator` beside the run's folder: command and commit


def read_signoff(folder: Path, names: list[str]) -> tuple[dict, str, list[str]]:
    """Per (figure, corner) the (sample, value) pairs of a signoff run's samples, from each run folder's run.log and
    post.log under spec/<bench>/<corner>_sample_<n>/; the stamp of the run; the op-amp rows' items from
    report.json. A missing folder, stamp, log or figure raises DesignError."""
    stamp_path, report_path = folder.parent / STAMP, folder / "report.json"
    for path in (stamp_path, report_path):
        if not path.is_file():
            raise DesignError(f"{path} is missing: run `make signoff-integrator` first")
    if stamp_path.stat().st_mtime > report_path.stat().st_mtime:
        raise DesignError(f"{stamp_path} is newer than {report_path}: the run it names did not finish")
    data: dict = {}
    for bench in sorted({b for b, *_ in SIGNOFF_FIGURES}):
        for n in names:
            runs = sorted((folder / "spec" / bench).glob(f"{n}_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
            if not runs:
                raise DesignError(f"no samples of {bench} at {n} under {folder / 'spec' / bench}")
            for run in runs:
                text = "".join((run / f).read_text() for f in ("run.log", "post.log") if (run / f).is_file())
                got = figures_of(text)
                for b, fig, *_ in SIGNOFF_FIGURES:
                    if b != bench:
                        continue
                    if fig not in got:
                        raise DesignError(f"{run}: no figure {fig}")
                    data.setdefault((fig, n), []).append((int(run.name.split("_")[-1]), got[fig]))
    report_json = json.loads(report_path.read_text())
    items = [f"{it['name']}: {it['status']}, {it['text']}" for it in report_json["checks"]["spec"]["items"]
             if it["name"].split("/")[0] in OP_AMP_ROWS]
    return data, stamp_path.read_text().strip() + f"; verdict {report_json['verdict']}", items


NOMINAL_STAMP = "opamp-nominal.stamp"  # written by `make opamp-nominal` beside its run's folder: command and commit
NOMINAL_FIGURES = {"opamp_ac": ("dc_gain_db", "gain_lo_db", "gain_hi_db", "vout_lo_v", "vout_hi_v", "gbw_mhz",
                                "idd_ua"),
                   "loop": ("pm_int_0p_deg", "pm_int_5p_deg", "pm_hold_0p_deg", "pm_hold_5p_deg", "ugf_mhz",
                            "vout_op_dev_mv")}


def read_nominal(folder: Path, names: list[str]) -> tuple[dict[str, dict[str, float]], str]:
    """Per corner the opamp_ac and loop figures of a `signoff sim ... --samples 0` run on the extracted cells (no
    mismatch), from run.log and post.log under spec/<bench>/<corner>/, and the run's stamp. A missing stamp, folder,
    log or figure raises DesignError."""
    stamp_path = folder.parent / NOMINAL_STAMP
    if not stamp_path.is_file():
        raise DesignError(f"{stamp_path} is missing: run `make opamp-nominal` first")
    data: dict[str, dict[str, float]] = {n: {} for n in names}
    for bench, figs in NOMINAL_FIGURES.items():
        for n in names:
            run = folder / "spec" / bench / n
            logs = [run / f for f in ("run.log", "post.log") if (run / f).is_file()]
            if not logs:
                raise DesignError(f"no run of {bench} at {n} under {folder / 'spec' / bench}")
            if stamp_path.stat().st_mtime > max(f.stat().st_mtime for f in logs):
                raise DesignError(f"{stamp_path} is newer than {run}'s logs: the run it names did not finish")
            got = figures_of("".join(f.read_text() for f in logs))
            for fig in figs:
                if fig not in got:
                    raise DesignError(f"{run}: no figure {fig}")
                data[n][fig] = got[fig]
    return data, stamp_path.read_text().strip()


LAYOUT_NETS = ("d2", "d1", "INP", "INN", "OUT", "cz", "tail")  # nets of the extracted op-amp in the layout table
FAULT_FIGURES = ("pm_int_0p_deg", "pm_int_5p_deg", "pm_hold_0p_deg", "pm_hold_5p_deg")


def extracted(folder: Path) -> Path | None:
    """The run's extracted netlist of opamp_miller, or None when the run judged its schematic."""
    path = folder / "netlists" / f"{CELL}.spice"
    return path if path.is_file() and "extracted by" in path.read_text().splitlines()[0] else None


def netlist_of(folder: Path) -> str:
    return "the extracted opamp_miller (Magic, through signoff)" if extracted(folder) else "the schematic of opamp_miller"


def route_report() -> str:
    """The op-amp layout's route report: the drains' links and the router's nets."""
    gen = OpampMiller()
    gen.cell(new_layout())
    return gen.report()


def layout_section(folder: Path, names: list[str]) -> list[str]:
    """Area and wiring from report.json, each net's extracted wiring capacitance (the sum of the netlist's C elements
    on it), and the Miller fault's margins per corner and case from its run's post.log files."""
    path = extracted(folder)
    if path is None:
        return []
    figures = json.loads((folder / "report.json").read_text())["figures"]
    caps = {n: 0.0 for n in LAYOUT_NETS}
    for line in path.read_text().splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("C") and len(parts) == 4:
            for n in LAYOUT_NETS:
                if n in parts[1:3]:
                    caps[n] += float(parts[3]) * 1e15
    L = ["", "## Layout (orctile.blocks.opamp_miller)", "",
         f"Area {figures[f'{CELL}.area_um2']:.0f} um2, wiring {figures[f'{CELL}.wiring_fF']:.0f} fF (report.json of "
         "the run above). Extracted wiring capacitance of each net, the sum of the C elements on it in the run's "
         f"netlist ({path.relative_to(ROOT)}; d2 is the first stage's output, cz the node between MZ and CC):", "",
         "| net | " + " | ".join(LAYOUT_NETS) + " |", "|---|" + "---|" * len(LAYOUT_NETS),
         "| fF | " + " | ".join(f"{caps[n]:.1f}" for n in LAYOUT_NETS) + " |", "",
         "The route: the first stage's two drains joined to the load by the block, alike, then the router's nets "
         "(orctile.blocks.opamp_miller's report of the layout as built now):", "", route_report(), "",
         "![opamp_miller layout](pictures/opamp_miller.png)", "",
         "*opamp_miller in the kit's layer colours, made by `make pictures`. The column from the top: the PMOS "
         "mirror M10:M5:M7, the pair, the NMOS load mirror upside down, the second stage M6; right of it the bias "
         "mirror and MZ; the Miller capacitor's units in their dummy ring on the right.*"]
    runs = sorted((folder / "faults" / "miller_removed" / "run" / "spec" / "loop").glob("*_sample_*"))
    if runs:
        vals: dict = {}
        for run in runs:
            corner = run.name.rsplit("_sample_", 1)[0]
            got = figures_of((run / "post.log").read_text() if (run / "post.log").is_file() else "")
            for fig in FAULT_FIGURES:
                if fig not in got:
                    raise DesignError(f"{run}: no figure {fig} in the Miller fault's run")
                vals.setdefault((fig, corner), []).append(got[fig])
        top = max(max(v) for v in vals.values())
        verdict = (f"every one under the 55 deg of phase_margin (the greatest {top:.1f} deg)" if top < 55 else
                   f"NOT every one under the 55 deg of phase_margin: the greatest is {top:.1f} deg")
        L += ["", "### The Miller fault (tests/faults/miller_removed.patch, design review LR5)", "",
              "The same run planted the fault in a copy (CC removed from the layout and the schematic together) and "
              f"ran the loop bench on the samples of each corner; the margins it read, least to greatest, in deg, "
              f"{verdict}:", "",
              "| case | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for fig in FAULT_FIGURES:
            L.append(f"| {fig} | " + " | ".join(
                f"{min(vals[(fig, n)]):.1f} to {max(vals[(fig, n)]):.1f}" for n in names) + " |")
    return L


def signoff_section(folder: Path, names: list[str]) -> list[str]:
    data, stamp, items = read_signoff(folder, names)
    count = {n: len(data[("dc_gain_db", n)]) for n in names}
    L = ["", "## Signoff run: mismatch samples at each corner", "",
         f"`{stamp}`. Each cell is the worst of the corner's samples ({', '.join(f'{n} {count[n]}' for n in names)}"
         ") with its sample number, then the mean; figures read from each sample's run.log and post.log under "
         f"{folder.relative_to(ROOT)}/spec/. The benches run on {netlist_of(folder)} and the extracted "
         "tgate and cap_array cells, with the kit's mismatch models.", "",
         "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench, fig, worst, fmt in SIGNOFF_FIGURES:
        cells = []
        for n in names:
            pairs = data[(fig, n)]
            value = worst([v for _, v in pairs])
            sample = next(k for k, v in pairs if v == value)
            cells.append(f"{value:{fmt}} (sample {sample}); mean {sum(v for _, v in pairs) / len(pairs):{fmt}}")
        L.append(f"| {bench}.{fig} | " + " | ".join(cells) + " |")
    L += ["", "The op-amp's rows in that run (report.json):", ""] + [f"- {i}" for i in items]
    return L + layout_section(folder, names)


def report(design: Design, table: dict, corner_list: list[gmid.Corner], sims: dict[str, Simulated],
           signoff: Path | None = None, nominal: Path | None = None) -> str:
    stamp = git_stamp()
    names = [c.name for c in corner_list]
    preds = {c.name: predict(design, table, c) for c in corner_list}
    L = [f"<!-- generated by `{COMMAND}`; do not edit -->", "# Op-amp opamp_miller: sizing and schematic figures", "",
         "Two-stage Miller op-amp of the integrator (architecture section 5.4; design review DR3, DR4, SR1, LR1 to "
         "LR5). Sizes from orctile.design.opamp on the gm/Id tables of orctile.design.gmid (`make tables`); "
         "schematic cells/opamp_miller.spice, written in SPICE from them, not generated, and compared with them by "
         f"the same module. The predicted and simulated columns come from `{COMMAND}` at {stamp}: ngspice on the "
         "schematic with the kit's plain corner models (no mismatch), the opamp_ac and loop benches themselves, "
         "netlists/ for tgate and cap_array.", "",
         "Targets (above the specification's 70 dB and 55 deg): DC gain at least 76 dB mid-rail and 60 dB at VREF "
         "+-1.25 V, phase margin at least 60 deg in both phases' networks at VOUT loads 0 and 5 pF, at most 200 uA "
         "with the bias branch, a 0.5 V output step settling to 0.05 % within 0.5 us.", "",
         "## Sizes", "",
         f"Second-stage ratio {design.stage2_ratio} (M7 = {design.stage2_ratio} x M10, "
         f"{design.stage2_ratio * IBIAS_UA:g} uA), pair {design.pair_units} units a side, Miller capacitor "
         f"{design.cc_units} C_u, from the first sizing's search (the least current, then the fewest pair units, then "
         f"the fewest capacitor units). MZ for Rz = {design.rz_gm6:g}/gm6 at tt by the triode estimate: the least step "
         f"of {', '.join(f'{k:g}' for k in RZ_GM6_STEPS)} x 1/gm6 that meets the predicted margin and settling. The "
         "op-amp was compensated again, Rz alone, when the holding network took C_F off the summing node (design "
         "review IR2; the docstring of orctile.design.opamp).", "",
         "| device | kind | nets D G S B | W/L, um | fingers x width, um | I_D, uA |", "|---|---|---|---|---|---|"]
    for d in design.devices:
        L.append(f"| {d.name} | {d.kind} | {d.d} {d.g} {d.s} {d.b} | {d.w_um:g}/{d.l_um:g} | {d.fingers} x "
                 f"{d.w_finger_um:g} | {d.current_ua:g} |")
    L += [f"| CC | cap_cmim | CZ OUT | 8.11 x 8.11 | m = {design.cc_units} | {design.cc_f * 1e12:.1f} pF |", "",
          "Drawn with the project's primitives (the layout is the next op-amp issue):", "",
          "| devices | primitive |", "|---|---|"]
    L += [f"| {a} | {b} |" for a, b in primitives_of(design)]
    L += ["", "## Devices at each corner (mid-rail, OUT = INN = VREF)", "",
          "gm/Id in /V and Vds - Vdsat in V (Vdsat is PSP103's vdss), predicted from the tables (each device at its "
          "nominal current density; node voltages from the tables' Vgs) / simulated (operating point of the "
          "opamp_ac bench's circuit). MZ is in triode: its row gives Rz in kOhm, predicted by the triode estimate / "
          "simulated as 1/gds.", "",
          "| device | " + " | ".join(f"{n} gm/Id | {n} Vds-Vdsat" for n in names) + " |",
          "|---|" + "---|---|" * len(names)]
    for d in design.devices:
        cells = []
        for n in names:
            op = sims[n].op[d.name]
            if d.name == "MZ":
                cells += [f"Rz {preds[n].rz_ohm / 1e3:.2f} / {1 / op['gds'] / 1e3:.2f} kOhm", ""]
                continue
            pt = preds[n].points[d.name]
            gm_id_sim = op["gm"] / abs(op["ids"])
            cells += [f"{pt['gm_id']:.1f} / {gm_id_sim:.1f}",
                      f"{preds[n].vds[d.name] - pt['vdsat_v']:.2f} / {abs(op['vds']) - op['vdss']:.2f}"]
        L.append(f"| {d.name} | " + " | ".join(cells) + " |")
    ext, ext_stamp = read_nominal(nominal, names) if nominal else (None, "")
    L += ["", "## Figures: predicted / simulated" + (" / extracted" if ext else ""), "",
          "Predictions: DC gain gm1/(gds2 + gds4) x gm6/(gds6 + gds7); GBW gm1/(2 pi Cc); the loop T = beta A(f) "
          "with the second pole, the Rz zero and pole and the mirror's pole and zero (orctile.design.opamp), beta and "
          "the network's load from the unit counts of docs/sizing.md with C_P 200 fF plus the pair's gate over "
          "70 fF; settling ln(2000)/(2 pi f_c). Simulated: opamp_ac (gbw with no load), loop (orctile.measure."
          "loop), and the settling run: the loop bench's integrating network with a 0.75 V step on V2 (0.5 V at the "
          "output), against a copy around an ideal op-amp, the error's static part left out; the worse of the two "
          "step directions at each load (tests/test_opamp_loop.py: with a one-pole amplifier in place of the op-amp "
          "it reads ln(2000)/(2 pi f_c) of the loop bench's crossover within 5 %)."
          + (f" Extracted: the same opamp_ac and loop benches at each corner on the extracted opamp_miller, tgate "
             f"and cap_array (Magic, through signoff), no mismatch, from `{ext_stamp}` (figures from each run's "
             f"run.log and post.log under {nominal.relative_to(ROOT) if nominal.is_relative_to(ROOT) else nominal}"
             "/spec/); the settling run has no extracted counterpart (-)." if ext else ""), "",
          "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]

    def row(label: str, pred, sim, fmt: str = ".1f", fig: str | None = None) -> None:
        """pred / sim, then / the extracted figure `fig` where a nominal run is given ("-" where it has none)."""
        L.append(f"| {label} | " + " | ".join(
            (f"{_f(pred(n), fmt)} / " if pred else "") + _f(sim(n), fmt)
            + ((" / " + (_f(ext[n][fig], fmt) if fig else "-")) if ext else "") for n in names) + " |")

    row("DC gain mid-rail, dB", lambda n: preds[n].dc_gain_db, lambda n: sims[n].ac["dc_gain_db"], fig="dc_gain_db")
    row("gain at VREF - 1.25 V, dB (simulated)", None, lambda n: sims[n].ac["gain_lo_db"], fig="gain_lo_db")
    row("gain at VREF + 1.25 V, dB (simulated)", None, lambda n: sims[n].ac["gain_hi_db"], fig="gain_hi_db")
    L.append("| output levels at the swing ends, V (simulated) | " + " | ".join(
        f"{sims[n].ac['vout_lo_v']:.3f}, {sims[n].ac['vout_hi_v']:.3f}"
        + (f" / {ext[n]['vout_lo_v']:.3f}, {ext[n]['vout_hi_v']:.3f}" if ext else "") for n in names) + " |")
    row("GBW, MHz", lambda n: preds[n].gbw_hz / 1e6, lambda n: sims[n].ac["gbw_mhz"], ".2f", fig="gbw_mhz")
    for phase in ("int", "hold"):
        for load in LOADS_PF:
            c = case_name(phase, load)
            row(f"phase margin, {PHASE_WORDS[phase]}, {load:g} pF, deg", lambda n, c=c: preds[n].pm_deg[c],
                lambda n, c=c: sims[n].loop[f"pm_{c}_deg"], fig=f"pm_{c}_deg")
    row("loop crossover of pm_deg's case, MHz", lambda n: preds[n].fc_hz[min(
        ("int_0p", "int_5p"), key=lambda c: sims[n].loop[f"pm_{c}_deg"])] / 1e6, lambda n: sims[n].loop["ugf_mhz"],
        ".2f", fig="ugf_mhz")
    for load in LOADS_PF:
        row(f"settling to 0.05 %, integrating network, {load:g} pF, us",
            lambda n, load=load: preds[n].settle_us[case_name("int", load)],
            lambda n, load=load: max(v for k, v in sims[n].settle.items() if k.startswith(f"settle_{load:g}p_")),
            ".3f")
    row("supply current with IBIAS, uA", lambda n: design.idd_ua, lambda n: sims[n].ac["idd_ua"], ".1f",
        fig="idd_ua")
    row("loop vout_op - VREF, mV (simulated)", None, lambda n: sims[n].loop["vout_op_dev_mv"], ".2f",
        fig="vout_op_dev_mv")
    tt = sims.get("tt")
    if tt and tt.open_pm:
        L += ["", "## Cross-check of the loop probe (tt)", "",
              "The loop bench opened at the probe (`open_deck`): Y driven through 1 F with its DC from X through "
              "1 GH, X loaded by a copy of the network whose summing node drives nothing; T = -v(X)/v(Y), margin by "
              "orctile.measure.loop's margin(). tests/test_opamp_loop.py holds the two within 2 deg.", "",
              "| case | Tian's probe, deg | broken loop, deg | difference, deg |", "|---|---|---|---|"]
        for case, pm in tt.open_pm.items():
            probe = tt.loop[f"pm_{case}_deg"]
            L.append(f"| {case} | {probe:.2f} | {pm:.2f} | {probe - pm:+.2f} |")
    if signoff:
        L += signoff_section(signoff, names)
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------------------------------------- plots

PLOTS = ("opamp_open_loop.png", "opamp_loop_gain.png")


def plot(out_dir: Path, caption: str, workdir: Path = WORKDIR) -> list[Path]:
    """Bode plots at tt from the report's runs: the open-loop gain of the opamp_ac bench, and the loop gain T of
    the loop bench's four cases (Tian's probe, orctile.measure.loop). PNG files in out_dir, captioned."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bode = np.loadtxt(workdir / "tt" / "bode" / "bode.txt", skiprows=1)
    a = (bode[:, 1] + 1j * bode[:, 2]) / ((bode[:, 3] + 1j * bode[:, 4]) - (bode[:, 5] + 1j * bode[:, 6]))
    curves = {"open": [("opamp_ac, no load", bode[:, 0], a, np.degrees(np.unwrap(np.angle(a))))], "loop": []}
    for case in loop.CASES:
        f, t = loop.case_loop_gain(workdir / "tt" / "loop", case)
        phase, load = case.split("_")
        curves["loop"].append((f"{PHASE_WORDS[phase]}, {load[:-1]} pF", f, t, loop.continuous_phase_deg(t)))
    titles = {"open": "opamp_miller open-loop gain v(OUT)/(v(INP) - v(INN)), tt",
              "loop": "loop gain T at the op-amp output (Tian's probe), tt"}
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for (key, sets), name in zip(curves.items(), PLOTS):
        fig, (ax_m, ax_p) = plt.subplots(2, 1, figsize=(8, 6.5), sharex=True)
        for label, f, h, ph in sets:
            ax_m.semilogx(f, 20 * np.log10(np.abs(h)), label=label)
            ax_p.semilogx(f, ph, label=label)
        ax_m.axhline(0, color="grey", lw=0.8)
        ax_p.axhline(-180, color="grey", lw=0.8)
        ax_m.set_ylabel("magnitude, dB")
        ax_p.set_ylabel("phase, deg")
        ax_p.set_xlabel("frequency, Hz")
        ax_m.set_title(titles[key])
        ax_m.legend(fontsize=8)
        for ax in (ax_m, ax_p):
            ax.grid(True, which="both", lw=0.3)
        fig.text(0.01, 0.005, textwrap.fill(caption, 150), fontsize=7)
        fig.tight_layout(rect=(0, 0.05, 1, 1))
        path = out_dir / name
        fig.savefig(path, dpi=110)
        plt.close(fig)
        paths.append(path)
    return paths


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog=COMMAND)
    p.add_argument("--signoff", type=Path, help="a signoff run's folder (build/signoff/integrator) to report")
    p.add_argument("--nominal", type=Path, help="a `signoff sim ... --samples 0` run's folder "
                   "(build/signoff/opamp-nominal): the extracted figures at each corner")
    p.add_argument("--plots", type=Path, help="folder for the Bode plots (docs/pictures)")
    p.add_argument("--out", type=Path, default=REPORT)
    args = p.parse_args(argv)
    try:
        table = gmid.read_table()
        corner_list = gmid.corners()
        design = size(table, corner_list)
        sims = simulate(design, corner_list)
        text = report(design, table, corner_list, sims, args.signoff.resolve() if args.signoff else None,
                      args.nominal.resolve() if args.nominal else None)
        if args.plots:
            caption = f"made by `{' '.join([COMMAND, *(sys.argv[1:] if argv is None else argv)])}` at {git_stamp()}"
            paths = plot(args.plots, caption)
            text += "\n## Bode plots at tt\n\n" + "".join(
                f"![{p.stem}]({os.path.relpath(p.resolve(), args.out.resolve().parent)})\n\n" for p in paths)
            text += (f"*Above: the opamp_ac bench's open-loop gain (no load); below: the loop bench's loop gain in "
                     f"both phases at 0 and 5 pF; from this report's runs at tt, {caption}.*\n")
            for path in paths:
                print(path)
        args.out.write_text(text)
    except (DesignError, gmid.TableError) as err:
        print(f"opamp: {err}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
