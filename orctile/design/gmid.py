"""gm/Id tables of sg13_hv_nmos and sg13_hv_pmos at the integrator's three corners, for the op-amp's sizing.

    python -m orctile.design.gmid [--out orctile/design/data/gmid_hv.csv]      (make tables)

One ngspice DC sweep per corner (one thread each, the corners side by side): each device kind at each length of
LENGTHS_UM, W = 5 um in one finger, |Vds| = 1 V, bulk at the source, |Vgs| swept. The kit's HV MOS corner library
(mos_tt, mos_ss, mos_ff, as signoff loads it) and the corners' temperatures come from the locked integrator
specification, the library path from $PDK_ROOT. The PSP103 operating-point values ids, gm, gds, vdss, vth, cgg and
cjd (drain junction) give the columns of the CSV, whose first line names this command. read_table() reads it back
and raises TableError on a missing, short or garbled file.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orctile.tech import KIT, kit_root

COMMAND = "python -m orctile.design.gmid"
ROOT = Path(__file__).resolve().parents[2]
TABLE = Path(__file__).resolve().parent / "data" / "gmid_hv.csv"
WORKDIR = ROOT / "build" / "gmid"  # decks, logs and sweep output (never committed)
LIMITS = ROOT / "signoff" / "integrator.limits.toml"  # the locked corners (architecture section 7)
KINDS = ("nmos", "pmos")
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)  # the plan's candidate lengths (kit notes: 0.5, 1, 2, 4 um)
W_UM = 5.0  # width of the swept device, one finger (the kit notes' study used 5 um)
VDS_V = 1.0  # |Vds| of the sweep (issue 9's work plan)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.2, 2.2, 0.025  # |Vgs| sweep: weak inversion to strong
OPVARS = ("ids", "gm", "gds", "vdss", "vth", "cgg", "cjd")  # PSP103 operating-point values read per device
COLUMNS = ("corner", "kind", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "vdsat_v", "vth_v",
           "cgg_per_w_ff_um", "cjd_per_w_ff_um")
NGSPICE_TIMEOUT_S = 120


class TableError(RuntimeError):
    """The gm/Id table is missing, garbled, or has no point where one is asked for."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"  # the kit's cornerCAP section: cap_typ, cap_wcs, cap_bcs


def corners(limits: Path = LIMITS) -> list[Corner]:
    """The [[corner]] entries of the locked integrator specification."""
    data = tomllib.loads(limits.read_text())
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("cap", "typ"))
            for c in data["corner"]]


def model_lib(process: str, mismatch: bool = False, lib_name: str = "cornerMOShv.lib", prefix: str = "mos") -> str:
    """A .lib line of one of the kit's corner libraries ('tt' -> mos_tt), path from $PDK_ROOT."""
    lib = kit_root() / "libs.tech/ngspice/models" / lib_name
    if not lib.is_file():
        raise TableError(f"kit file {lib} is missing")
    return f'.lib "{lib}" {prefix}_{process}{"_mismatch" if mismatch else ""}'


def _dev(kind: str, l_um: float) -> str:
    return f"x{kind[0]}{int(round(l_um * 1000))}"


def sweep_deck(corner: Corner) -> str:
    """ngspice deck of one corner: every kind and length on one gate sweep; wrdata writes sweep.txt."""
    lines = [f"gm/Id sweep of HV MOS at {corner.name}, written by {COMMAND}", model_lib(corner.process),
             f".temp {corner.temp:g}", "Vg gn 0 0", "Egp gp 0 gn 0 -1", f"Vdn dn 0 {VDS_V:g}",
             f"Vdp dp 0 {-VDS_V:g}"]
    vectors = []
    for kind in KINDS:
        for l_um in LENGTHS_UM:
            x = _dev(kind, l_um)
            lines.append(f"{x} d{kind[0]} g{kind[0]} 0 0 sg13_hv_{kind} w={W_UM:g}u l={l_um:g}u ng=1")
            vectors += [f"@n.{x}.nsg13_hv_{kind}[{v}]" for v in OPVARS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
              f"dc Vg {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}", "wrdata sweep.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _rows(corner: Corner, text: str) -> list[dict]:
    """CSV rows of one corner from ngspice's wrdata output."""
    lines = text.strip().splitlines()
    head = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(head) or len(data) < 10:
        raise TableError(f"{corner.name}: sweep output has {data.shape} values for {len(head)} columns")
    col = {name.lower(): data[:, i] for i, name in enumerate(head)}
    rows = []
    for kind in KINDS:
        for l_um in LENGTHS_UM:
            x = _dev(kind, l_um)
            v = {o: np.abs(col[f"@n.{x}.nsg13_hv_{kind}[{o}]"]) for o in OPVARS}
            for i, vgs in enumerate(col[head[0].lower()]):
                if not (v["ids"][i] > 0 and v["gds"][i] > 0):
                    raise TableError(f"{corner.name}: {kind} L {l_um:g} um has Id {v['ids'][i]:g} A and gds "
                                     f"{v['gds'][i]:g} S at |Vgs| = {vgs:g} V")
                rows.append({"corner": corner.name, "kind": kind, "l_um": l_um, "vgs_v": round(vgs, 4),
                             "id_per_w_ua_um": v["ids"][i] / W_UM * 1e6,
                             "gm_id_per_v": v["gm"][i] / v["ids"][i], "gm_gds": v["gm"][i] / v["gds"][i],
                             "vdsat_v": v["vdss"][i], "vth_v": v["vth"][i],
                             "cgg_per_w_ff_um": v["cgg"][i] / W_UM * 1e15,
                             "cjd_per_w_ff_um": v["cjd"][i] / W_UM * 1e15})
    return rows


def run_sweeps(corner_list: list[Corner], workdir: Path) -> list[dict]:
    """Run the corners' decks side by side (one ngspice each, at most 4 at once), return all rows."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise TableError("ngspice is not on PATH")
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"  # loads the kit's OSDI models (PSP103)
    env = dict(os.environ, PDK=KIT)
    runs = []
    for corner in corner_list[:4]:
        d = workdir / corner.name
        d.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, d / ".spiceinit")
        (d / "sweep.sp").write_text(sweep_deck(corner))
        runs.append((corner, d, subprocess.Popen([ngspice, "-b", "sweep.sp"], cwd=d, env=env, text=True,
                                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT)))
    rows = []
    for corner, d, proc in runs:
        try:
            log, _ = proc.communicate(timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            proc.kill()
            raise TableError(f"ngspice took over {NGSPICE_TIMEOUT_S} s at {corner.name}") from None
        if proc.returncode != 0 or not (d / "sweep.txt").is_file():
            tail = " | ".join(log.strip().splitlines()[-5:])
            raise TableError(f"ngspice failed at {corner.name} (exit {proc.returncode}): {tail}")
        rows += _rows(corner, (d / "sweep.txt").read_text())
    if len(corner_list) > 4:
        rows += run_sweeps(corner_list[4:], workdir)
    return rows


def write_table(rows: list[dict], path: Path) -> None:
    buf = io.StringIO()
    buf.write(f"# generated by `{COMMAND}` (make tables): W {W_UM:g} um one finger, |Vds| {VDS_V:g} V, bulk at "
              f"source, kit HV MOS corner models; do not edit\n")
    w = csv.DictWriter(buf, fieldnames=COLUMNS, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow({k: (f"{r[k]:.5g}" if isinstance(r[k], float) else r[k]) for k in COLUMNS})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buf.getvalue())


# ------------------------------------------------------------------------------------------------- reading

@dataclass(frozen=True)
class Curve:
    """One device kind and length at one corner, ordered by |Vgs|; arrays share the index."""
    vgs_v: np.ndarray
    id_per_w: np.ndarray  # uA/um
    gm_id: np.ndarray  # 1/V
    gm_gds: np.ndarray
    vdsat_v: np.ndarray
    vth_v: np.ndarray
    cgg_per_w: np.ndarray  # fF/um
    cjd_per_w: np.ndarray  # fF/um, drain junction at |Vds| = 1 V

    def at_gm_id(self, gm_id: float) -> dict[str, float]:
        """Every column at a gm/Id value, interpolated in the strong-inversion branch (gm/Id falls with Vgs past
        its peak); raises TableError outside the tabulated range."""
        peak = int(np.argmax(self.gm_id))
        g = self.gm_id[peak:][::-1]  # rising gm/Id for np.interp
        if not g[0] <= gm_id <= g[-1]:
            raise TableError(f"gm/Id {gm_id:g} /V is outside the table's {g[0]:.3g}..{g[-1]:.3g} /V")
        out = {}
        for name in ("vgs_v", "id_per_w", "gm_gds", "vdsat_v", "vth_v", "cgg_per_w", "cjd_per_w"):
            out[name] = float(np.interp(gm_id, g, getattr(self, name)[peak:][::-1]))
        out["gm_id"] = gm_id
        return out


    def at_density(self, id_per_w: float) -> dict[str, float]:
        """Every column at a current density in uA/um (rising with |Vgs|); raises TableError outside the table."""
        if not self.id_per_w[0] <= id_per_w <= self.id_per_w[-1]:
            raise TableError(f"current density {id_per_w:g} uA/um is outside the table's "
                             f"{self.id_per_w[0]:.3g}..{self.id_per_w[-1]:.3g} uA/um")
        x = np.log(self.id_per_w)
        out = {name: float(np.interp(math.log(id_per_w), x, getattr(self, name)))
               for name in ("vgs_v", "gm_id", "gm_gds", "vdsat_v", "vth_v", "cgg_per_w", "cjd_per_w")}
        out["id_per_w"] = id_per_w
        return out


def read_table(path: Path = TABLE) -> dict[tuple[str, str, float], Curve]:
    """The CSV as curves keyed (corner, kind, l_um). A missing file, a first line that does not name this
    generator, a missing column, a value that is not a finite number, or a curve of under 10 points raises."""
    if not path.is_file():
        raise TableError(f"gm/Id table {path} is missing (run `make tables`)")
    text = path.read_text()
    first, _, body = text.partition("\n")
    if COMMAND not in first:
        raise TableError(f"{path}: line 1 does not name its generator `{COMMAND}`")
    reader = csv.DictReader(io.StringIO(body))
    if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
        raise TableError(f"{path}: header {reader.fieldnames} lacks some of {', '.join(COLUMNS)}")
    points: dict[tuple[str, str, float], list[list[float]]] = {}
    for no, row in enumerate(reader, start=3):
        try:
            key = (row["corner"], row["kind"], float(row["l_um"]))
            values = [float(row[c]) for c in COLUMNS[3:]]
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {no}: can't read {row}") from None
        if not all(math.isfinite(v) for v in values) or key[1] not in KINDS:
            raise TableError(f"{path}, line {no}: a value is not finite or the kind is unknown: {row}")
        points.setdefault(key, []).append(values)
    if not points:
        raise TableError(f"{path} holds no data rows")
    curves = {}
    for key, pts in points.items():
        a = np.array(sorted(pts))
        if len(a) < 10:
            raise TableError(f"{path}: {key} has {len(a)} points, under 10")
        if not (np.all(np.diff(a[:, 0]) > 0) and np.all(np.diff(a[:, 1]) > 0)):
            raise TableError(f"{path}: {key}: |Vgs| repeats or the current density does not rise with it")
        curves[key] = Curve(*(a[:, i] for i in range(a.shape[1])))
    return curves


def curve(table: dict, corner: str, kind: str, l_um: float) -> Curve:
    try:
        return table[(corner, kind, float(l_um))]
    except KeyError:
        raise TableError(f"the gm/Id table has no {kind} of L {l_um:g} um at {corner}") from None


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog=COMMAND)
    p.add_argument("--out", type=Path, default=TABLE)
    args = p.parse_args(argv)
    try:
        rows = run_sweeps(corners(), WORKDIR)
        write_table(rows, args.out)
        read_table(args.out)
    except TableError as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
