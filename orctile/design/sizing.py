"""Capacitor sizing of the switched-capacitor integrator (architecture sections 5.1 to 5.3).

Ratios and the finite-gain charge equation come from "Switched Capacitor Integrator Design and Simulations",
section "Analysis of the SC Integrator". The -3 dB frequency is the lf bench's discrete formula (design review
DR11, architecture section 6); the trim sub-units follow design review DR1. C_P, the summing node's parasitic, and
the op-amp's DC gain are read from committed fixtures of named runs on the extracted cells (make cp, make dc-gain;
design review IR8). Run `python -m orctile.design.sizing` to write docs/sizing.md.
"""
from __future__ import annotations

import math
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import sympy as sp

from orctile.devices.draw import new_layout
from orctile.devices.mim import MimUnit, cmim_model
from orctile.primitives.cap_array import CapArray, CapArrayPair
from orctile.tech import tech

COMMAND = "python -m orctile.design.sizing"
ROOT = Path(__file__).resolve().parents[2]
FS_HZ = 500e3  # clock frequency, architecture section 5
POLE_HZ = 25e3  # integrator pole, reference section "Analysis of the SC Integrator"
LF_GAIN = 2.5  # LF gain target, same section
POLE_RATIO = 0.7304  # C_I/(C_F+C_I) to four places, as the reference prints it
F3DB_TOL = 0.05 / 3  # one third of the 5 % pole tolerance, architecture section 5.1
N_F_MAX = 40  # search bound on n_F
N_I_PER_N_F_MAX = 10  # search bound on n_I: a <= 10/11 puts the pole far below 25 kHz
CU_FF = 100.0  # unit capacitance, default inside 80..150 fF (architecture section 5.2)
CU_RANGE_FF = (80.0, 150.0)  # architecture section 5.2
SUBUNIT_MIN_FF = 10.0  # smallest trim sub-unit, architecture section 5.2
SUBUNITS_PER_UNIT = 8  # sub-unit = C_u/8 (architecture section 5.3, DR1)
CS_WHOLE_UNITS = 9  # C_S = 9 units + 4 fixed sub-units + trim bits (architecture section 5.3)
CS_FIXED_SUBUNITS = 4
TRIM_CODES = range(8)  # TRIM[2:0], bits of 1, 2 and 4 sub-units
TRIM_NOMINAL = 4  # code 4 gives C_S = 10 units
T_K = 300.0  # temperature for kT/C
K_BOLTZMANN = 1.380649e-23  # J/K
SWITCH_CJ_FF = 2.0  # estimate: drain junction of one static minimum-size HV switch
UNIT_CHOICES_FF = (80.0, 100.0, 120.0, 150.0)  # units compared in the report's unit choice table
K_DB_POINTS = (60, 70, 76, 80)  # op-amp gains for the finite-K table; 76 dB is the op-amp target (5.4)
# the estimate of C_P that the op-amp's sizing (orctile.design.opamp) was made with; C_C takes the measured C_P
CP_ESTIMATE_FF = 200.0
CORNERS = ("tt", "slow_hot", "fast_cold")  # the integrator's locked corners (architecture section 7)
CASES = ROOT / "tests" / "cases"
CP_FIXTURE = CASES / "cp" / "cp.csv"  # make cp: the cp bench on the extracted cells, each corner
CP_FIGURES = ("cp_ff", "cs_ff", "cf_ff", "ci_ff", "total_ff")
CP_TOP_FIXTURE = CASES / "cp" / "cp_top.csv"  # make cp: the total at the summing node on the extracted top
CP_TOP_FIGURES = ("top_total_ff", "top_spread_pct")
DC_GAIN_FIXTURE = CASES / "opamp" / "values_dc_gain.csv"  # make dc-gain: opamp_ac on the extracted op-amp
# the lf bench's figures at each corner: the trim table of make trim (its first line names the run)
LF_FIXTURE = CASES / "trim_codes.csv"
LF_FIGURES = ("gain_before", "f3db_5p_khz")
TRIM_GROUPS = {"CSF": CS_FIXED_SUBUNITS, "CT0": 1, "CT1": 2, "CT2": 4}  # sub-units: fixed group, TRIM[0..2]


class SizingError(ValueError):
    """A sizing number is off its target or outside the range where its formula holds."""


class UnitCounts(NamedTuple):
    n_f: int
    n_s: int
    n_i: int


def pole_ratio_exact() -> sp.Expr:
    """C_I/(C_F+C_I) = exp(-2 pi f_p / f_s): the pole at z = e^(sT), reference "Analysis of the SC Integrator"."""
    return sp.exp(-2 * sp.pi * sp.Rational(int(POLE_HZ)) / sp.Rational(int(FS_HZ)))


def check_pole_ratio(a: float, expected: float = POLE_RATIO) -> float:
    """Return a when it rounds to `expected` at four places, else raise SizingError."""
    if round(a, 4) != expected:
        raise SizingError(f"pole ratio {a:.6f} does not round to {expected} at four places")
    return a


def pole_ratio() -> float:
    return check_pole_ratio(float(pole_ratio_exact().evalf(20)))


def cs_over_cf(gain: float = LF_GAIN) -> float:
    """At K -> inf, H(1) = C_S/(C_F+C_I)/(1-a) = C_S/C_F, so C_S/C_F is the LF gain."""
    return gain


def ci_over_cs(a: float, gain: float = LF_GAIN) -> float:
    # a = C_I/(C_F+C_I) gives C_I/C_F = a/(1-a); dividing by C_S/C_F = gain gives C_I/C_S
    return a / ((1 - a) * gain)


def f3db_hz(a: float, fs: float = FS_HZ) -> float:
    """-3 dB frequency of b/(z - a): |e^(jwT) - a|^2 = 2 (1-a)^2 (lf bench formula, DR11)."""
    if not 0 < a < 1:
        raise SizingError(f"pole ratio {a} is outside (0, 1)")
    cos_wt = (1 + a**2 - 2 * (1 - a) ** 2) / (2 * a)
    if not -1 <= cos_wt <= 1:
        raise SizingError(f"pole ratio {a} has no -3 dB point below fs/2 (cos(wT) = {cos_wt:.4f})")
    return math.acos(cos_wt) * fs / (2 * math.pi)


def choose_unit_counts(gain: float = LF_GAIN, pole_hz: float = POLE_HZ, tol: float = F3DB_TOL,
                       n_f_max: int = N_F_MAX) -> UnitCounts:
    """Fewest total units with n_S/n_F = gain exactly and |f3db - pole|/pole <= tol (architecture 5.1)."""
    ratio = Fraction(gain).limit_denominator(1000)
    found = []
    for n_f in range(1, n_f_max + 1):
        n_s = ratio * n_f
        if n_s.denominator != 1:
            continue
        for n_i in range(1, N_I_PER_N_F_MAX * n_f + 1):
            try:
                err = abs(f3db_hz(n_i / (n_f + n_i)) - pole_hz) / pole_hz
            except SizingError:
                continue
            if err <= tol:
                found.append((n_f + int(n_s) + n_i, err, UnitCounts(n_f, int(n_s), n_i)))
    if not found:
        raise SizingError(f"no unit counts with n_F <= {n_f_max} meet the -3 dB tolerance")
    return min(found)[2]


def cs_units(code: int) -> float:
    """C_S in units for TRIM[2:0] = code: 9 + (4 + code)/8 (architecture section 5.3, DR1)."""
    if code not in TRIM_CODES:
        raise SizingError(f"trim code {code} is outside 0..7")
    return CS_WHOLE_UNITS + (CS_FIXED_SUBUNITS + code) / SUBUNITS_PER_UNIT


def trim_table(gain: float = LF_GAIN) -> list[dict]:
    """Per code: C_S units, ideal LF gain, change against nominal and step from the code below, in % of nominal."""
    nominal = cs_units(TRIM_NOMINAL)
    rows = []
    for code in TRIM_CODES:
        cs = cs_units(code)
        step = None if code == 0 else (cs - cs_units(code - 1)) / nominal * 100
        rows.append({"code": code, "cs_units": cs, "gain": gain * cs / nominal,
                     "vs_nominal_pct": (cs / nominal - 1) * 100, "step_pct": step})
    return rows


def charge_equation_gain() -> tuple[sp.Expr, tuple[sp.Symbol, ...]]:
    """H(z) solved from the reference's charge conservation t1 -> t2, with a parasitic C_P at node V2.

    Node voltages of the reference: t1: V1 = Vin, V2 = 0, V3 = -Vout/K; t2: V1 = 0, V2 = V3 = -Vout/K.
    C_P stands for what else hangs on V2 (the trim switches' junctions); C_P = 0 is the reference's equation.
    """
    K, cs, cf, ci, cp, z, vin, vout = sp.symbols("K C_S C_F C_I C_P z V_in V_out", positive=True)
    vin1, vout1, vout2 = vin / z, vout / z, vout  # Vin(t1) = z^-1 Vin, Vout(t1) = z^-1 Vout, Vout(t2) = Vout
    q1 = cs * (0 - vin1) + cf * (0 - 0) + ci * (-vout1 / K - vout1) + cp * 0
    q2 = cs * (-vout2 / K - 0) + (cf + ci) * (-vout2 / K - vout2) + cp * (-vout2 / K)
    h = sp.solve(sp.Eq(q1, q2), vout)[0] / vin
    return sp.simplify(h), (K, cs, cf, ci, cp, z)


def check_charge_equation() -> sp.Expr:
    """H(1) from the charge equation must equal the closed form K C_S / (C_S + C_P + (K+1) C_F)."""
    h, (K, cs, cf, ci, cp, z) = charge_equation_gain()
    closed_h = K * cs / ((cs + cp + (K + 1) * (cf + ci)) * z - (K + 1) * ci)
    h1 = sp.simplify(h.subs(z, 1))
    if sp.simplify(h - closed_h) != 0 or sp.simplify(h1 - K * cs / (cs + cp + (K + 1) * cf)) != 0:
        raise SizingError(f"charge equation gives H(z) = {h}, not the closed form")
    return h1


def lf_gain(K: float, cs: float, cf: float, ci: float, cp: float = 0.0) -> float:
    """H(1) of K C_S / ([C_S + C_P + (K+1)(C_F+C_I)] z - (K+1) C_I) = K C_S / (C_S + C_P + (K+1) C_F)."""
    return K * cs / ((cs + cp + (K + 1) * (cf + ci)) - (K + 1) * ci)


def pole_a(K: float, cs: float, cf: float, ci: float, cp: float = 0.0) -> float:
    """Pole of the finite-K transfer function: (K+1) C_I / (C_S + C_P + (K+1)(C_F+C_I))."""
    return (K + 1) * ci / (cs + cp + (K + 1) * (cf + ci))


def ktc_uvrms(c_ff: float, t_k: float = T_K) -> float:
    """Sampled kT/C noise sqrt(kT/C) in uVrms."""
    return math.sqrt(K_BOLTZMANN * t_k / (c_ff * 1e-15)) * 1e6


def check_unit_ff(cu_ff: float) -> float:
    """C_u inside 80..150 fF and a sub-unit C_u/8 of at least 10 fF (architecture section 5.2)."""
    lo, hi = CU_RANGE_FF
    if not lo <= cu_ff <= hi or cu_ff / SUBUNITS_PER_UNIT < SUBUNIT_MIN_FF:
        raise SizingError(f"unit {cu_ff} fF is outside {lo}..{hi} fF or its sub-unit is below {SUBUNIT_MIN_FF} fF")
    return cu_ff


def mim_side_um(c_ff: float) -> float:
    """Side of the square cap_cmim unit nearest to c_ff on the layout grid (orctile.devices.mim)."""
    return MimUnit.for_ff(c_ff).w


def mim_ff(side_um: float) -> float:
    """Model capacitance of a square cap_cmim of this side (the kit's typical capacitor section)."""
    return cmim_model().c_ff(side_um, side_um)


def read_corners(path: Path, names: tuple[str, ...]) -> tuple[str, dict[str, dict[str, float]]]:
    """A fixture's source (its first line, a '# ' comment naming the run) and {corner: {name: value}}: a header
    'corner,...' holding the names, then one row of finite numbers for each corner of CORNERS (others are kept)."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise SizingError(f"{path.name}: {err.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise SizingError(f"{path.name}: line 1 must be a '# ' comment naming its run")
    header = lines[1].split(",")
    if header[0] != "corner" or not set(names) <= set(header):
        raise SizingError(f"{path.name}: the header is not corner,{','.join(names)}")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = line.split(",")
        try:
            values = [float(x) for x in cells[1:]]
        except ValueError:
            values = [math.nan]
        if len(cells) != len(header) or not all(map(math.isfinite, values)) or cells[0] in table:
            raise SizingError(f"{path.name}, line {number}: not one row of finite numbers for a new corner: {line}")
        table[cells[0]] = {k: v for k, v in zip(header[1:], values) if k in names}
    missing = [c for c in CORNERS if c not in table]
    if missing:
        raise SizingError(f"{path.name}: no row for {', '.join(missing)}")
    return lines[0][2:], table


def run_of(source: str) -> str:
    """The run that a fixture's first line names: what follows 'generated by GENERATOR from ', or the line."""
    return source.split(" from ", 1)[1] if source.startswith("generated by ") and " from " in source else source


def top_cp(path: Path = CP_FIXTURE, top: Path = CP_TOP_FIXTURE) -> dict[str, float]:
    """C_P on the drawn top at each corner, fF: the total at the summing node on the extracted top (cp_top) less
    C_S, C_F and C_I of the cp bench at the same corner (the same cap_array cell); fails on a negative result."""
    _, cells = read_corners(path, CP_FIGURES)
    _, tops = read_corners(top, CP_TOP_FIGURES)
    out = {}
    for c in CORNERS:
        m = cells[c]
        out[c] = tops[c]["top_total_ff"] - m["cs_ff"] - m["cf_ff"] - m["ci_ff"]
        if out[c] < 0:
            raise SizingError(f"C_P on the top at {c} is negative ({out[c]:.1f} fF)")
    return out


def measured_cp(path: Path = CP_FIXTURE, top: Path = CP_TOP_FIXTURE) -> tuple[str, float]:
    """The corner of the largest C_P on the drawn top (top_cp) and that C_P in fF: the corner where the most of the
    summing node's capacitance would go without its mirror on INP."""
    cp = top_cp(path, top)
    corner = max(CORNERS, key=lambda c: cp[c])
    return corner, cp[corner]


def cc_units(cp_ff: float | None = None, cu_ff: float = CU_FF) -> int:
    """C_C = C_S + C_I + C_P in whole units, C_P rounded half up (reference, "Analysis of the SC Integrator";
    architecture 5); C_P defaults to the worst corner's measurement (measured_cp)."""
    n = choose_unit_counts()
    cp_ff = measured_cp()[1] if cp_ff is None else cp_ff
    if cp_ff < 0:
        raise SizingError(f"C_P of {cp_ff} fF is negative")
    return n.n_s + n.n_i + math.floor(cp_ff / cu_ff + 0.5)


def array_groups(cp_ff: float | None = None) -> dict[str, int]:
    """Unit counts of the integrator's main array, in port order: C_S's whole units, C_F, C_I, C_C."""
    n = choose_unit_counts()
    if n.n_s != CS_WHOLE_UNITS + (CS_FIXED_SUBUNITS + TRIM_NOMINAL) / SUBUNITS_PER_UNIT:
        raise SizingError(f"n_S = {n.n_s} is not 9 units + the trim's nominal sub-units")
    return {"CS": CS_WHOLE_UNITS, "CF": n.n_f, "CI": n.n_i, "CC": cc_units(cp_ff)}


def trim_groups() -> dict[str, int]:
    """Sub-unit counts of the trim sub-array: C_S's fixed group and TRIM[0], TRIM[1], TRIM[2]."""
    if [TRIM_GROUPS[f"CT{b}"] for b in range(3)] != [1, 2, 4]:
        raise SizingError("trim bits are not binary 1, 2, 4 sub-units")
    return dict(TRIM_GROUPS)


def integrator_arrays(cu_ff: float = CU_FF, cp_ff: float | None = None) -> CapArrayPair:
    """The integrator's capacitor cell: the unit array and the trim sub-array of C_u/8 (architecture 4.2, 5.3)."""
    return CapArrayPair(CapArray(array_groups(cp_ff), cu_ff, "cap_array_main"),
                        CapArray(trim_groups(), cu_ff / SUBUNITS_PER_UNIT, "cap_array_trim"), "cap_array")


def array_area_um2(cu_ff: float) -> float:
    """Drawn area (bounding box, um^2) of the integrator's capacitor cell at unit cu_ff."""
    layout = new_layout()
    box = integrator_arrays(cu_ff).cell(layout).dbbox()
    return box.width() * box.height()


def trim_junction_shift(K: float, cu_ff: float = CU_FF, cj_ff: float = SWITCH_CJ_FF) -> tuple[float, float]:
    """Worst case: all three trim plates on V2, each with two switch drains. Returns (C_P fF, gain shift)."""
    cp_ff = 3 * 2 * cj_ff
    n = choose_unit_counts()
    cs, cf, ci = (x * cu_ff for x in (n.n_s, n.n_f, n.n_i))
    return cp_ff, lf_gain(K, cs, cf, ci, cp_ff) / lf_gain(K, cs, cf, ci) - 1


def report(cu_ff: float = CU_FF) -> str:
    check_unit_ff(cu_ff)
    check_charge_equation()
    a = pole_ratio()
    n = choose_unit_counts()
    a_units = n.n_i / (n.n_f + n.n_i)
    f_units, f_ideal = f3db_hz(a_units), f3db_hz(a)
    sub_ff = cu_ff / SUBUNITS_PER_UNIT
    cs_ff = n.n_s * cu_ff
    side, sub_side = mim_side_um(cu_ff), mim_side_um(sub_ff)
    mim = cmim_model()
    k76 = 10 ** (76 / 20)
    cp_ff, shift = trim_junction_shift(k76, cu_ff)
    lines = [
        f"<!-- generated by `{COMMAND}`; do not edit -->",
        "# Integrator sizing",
        "",
        'Ratios and the charge equation: "Switched Capacitor Integrator Design and Simulations", section '
        '"Analysis of the SC Integrator". Counts, trim and unit: architecture sections 5.1 to 5.3; -3 dB formula '
        "of the lf bench (architecture section 6, design review DR11).",
        "",
        "## Ratios",
        "",
        "| quantity | value | rule |",
        "|---|---|---|",
        f"| a = C_I/(C_F+C_I) | {a:.6f} (rounds to {POLE_RATIO}) | exp(-2 pi 25 kHz / 500 kHz) |",
        f"| C_S/C_F | {cs_over_cf():.4f} | LF gain = C_S/C_F at K -> inf |",
        f"| C_I/C_S | {ci_over_cs(a):.4f} | a / ((1-a) 2.5) |",
        "",
        "## Unit counts",
        "",
        f"Rule: fewest total units (n_F <= {N_F_MAX}) with n_S/n_F = 2.5 exactly and |f3db - 25 kHz| / 25 kHz "
        f"<= 5 %/3 = {F3DB_TOL * 100:.2f} %, f3db from cos(wT) = (1 + a^2 - 2(1-a)^2)/(2a), f3db = acos(.) fs/(2 pi).",
        "",
        "| case | n_F | n_S | n_I | a | f3db_khz | error |",
        "|---|---|---|---|---|---|---|",
        f"| chosen | {n.n_f} | {n.n_s} | {n.n_i} | {a_units:.4f} | {f_units / 1e3:.2f} | "
        f"{(f_units / POLE_HZ - 1) * 100:+.2f} % |",
        f"| ideal a | | | | {a:.4f} | {f_ideal / 1e3:.2f} | {(f_ideal / POLE_HZ - 1) * 100:+.2f} % |",
        "",
        "## Trim (TRIM[2:0] on C_S)",
        "",
        f"Sub-unit C_u/8; C_S = 9 units + 4 fixed sub-units + bits of 1, 2, 4 sub-units; nominal code {TRIM_NOMINAL}.",
        "",
        "| code | C_S units | LF gain (K -> inf) | vs nominal | step |",
        "|---|---|---|---|---|",
    ]
    for row in trim_table():
        step = "" if row["step_pct"] is None else f"{row['step_pct']:.2f} %"
        lines.append(f"| {row['code']} | {row['cs_units']:.3f} | {row['gain']:.5f} | "
                     f"{row['vs_nominal_pct']:+.2f} % | {step} |")
    lines += [
        "",
        f"## Finite op-amp gain ({n.n_f}/{n.n_s}/{n.n_i} units)",
        "",
        "H(1) = K C_S / (C_S + (K+1) C_F); pole (K+1) C_I / (C_S + (K+1)(C_F+C_I)); "
        "the closed form equals the sympy solution of the charge equation.",
        "",
        "| K_db | K | LF gain | gain error | a | f3db_khz |",
        "|---|---|---|---|---|---|",
    ]
    for k_db in K_DB_POINTS:
        K = 10 ** (k_db / 20)
        g = lf_gain(K, n.n_s, n.n_f, n.n_i)
        pa = pole_a(K, n.n_s, n.n_f, n.n_i)
        lines.append(f"| {k_db} | {K:.0f} | {g:.5f} | {(g / LF_GAIN - 1) * 100:+.4f} % | {pa:.5f} | "
                     f"{f3db_hz(pa) / 1e3:.2f} |")
    lines += [
        "",
        "## Unit capacitor",
        "",
        f"C_u = {cu_ff:g} fF (parameter, inside 80..150 fF). MIM density of the kit's cap_cmim: "
        f"{mim.area_ff_um2:g} fF/um^2 plus {mim.perimeter_ff_um:g} fF/um of perimeter, read from the kit's "
        f"cap_cmim model; square side solved from {mim.area_ff_um2:g} s^2 + {4 * mim.perimeter_ff_um:g} s = C "
        f"and taken to the {tech().grid * 1e3:g} nm grid point nearest in capacitance.",
        "",
        "| capacitor | C_ff | side_um | C at that side, fF | kT/C at 300 K, uVrms |",
        "|---|---|---|---|---|",
        f"| unit C_u | {cu_ff:g} | {side:.3f} | {mim_ff(side):.2f} | {ktc_uvrms(cu_ff):.1f} |",
        f"| sub-unit C_u/8 | {sub_ff:g} | {sub_side:.3f} | {mim_ff(sub_side):.2f} | {ktc_uvrms(sub_ff):.1f} |",
        f"| C_S = {n.n_s} C_u | {cs_ff:g} | | | {ktc_uvrms(cs_ff):.1f} |",
        "",
        "### Choice of C_u",
        "",
        "kT/C of C_S (10 units) is the sampled noise on the input branch; the area is the drawn bounding box of "
        "the integrator's whole capacitor cell (unit array, trim sub-array, dummy rings, channels and buses) "
        "from orctile.primitives.cap_array at that unit.",
        "",
        "| C_u, fF | sub-unit, fF | sub-unit side, um | kT/C of C_S, uVrms | kT/C of a sub-unit, uVrms | "
        "array area, um^2 |",
        "|---|---|---|---|---|---|",
    ]
    areas = {cu: array_area_um2(cu) for cu in UNIT_CHOICES_FF}
    for cu in UNIT_CHOICES_FF:
        su = cu / SUBUNITS_PER_UNIT
        lines.append(f"| {cu:g} | {su:g} | {mim_side_um(su):.3f} | {ktc_uvrms(n.n_s * cu):.1f} | "
                     f"{ktc_uvrms(su):.0f} | {areas[cu]:.0f} |")
    lo, hi = min(UNIT_CHOICES_FF), max(UNIT_CHOICES_FF)
    lines += [
        "",
        f"C_u = {cu_ff:g} fF. The {SUBUNIT_MIN_FF:g} fF floor of a sub-unit makes {lo:g} fF the smallest unit, "
        "where the sub-unit sits on the floor and its plate edge, which does not shrink with it, weighs most "
        f"against its area. {hi:g} fF lowers the kT/C of C_S by {1 - ktc_uvrms(hi) / ktc_uvrms(cu_ff):.0%} "
        f"against {cu_ff:g} fF for {areas[hi] / areas[cu_ff] - 1:.0%} more area (the channels and buses do not "
        f"grow with the unit). {cu_ff:g} fF keeps the sub-unit {sub_ff / SUBUNIT_MIN_FF - 1:.0%} above the floor. "
        "Whether the output noise meets its row is the noise bench's to show (not built yet).",
        "",
    ] + cc_section(cu_ff) + prediction_section() + [
        "## Trim LSB error budget",
        "",
        f"LSB = one sub-unit = {sub_ff:g} fF = {100 / (n.n_s * SUBUNITS_PER_UNIT):.2f} % of C_S; after trim the "
        f"quantization error is at most half of it, {50 / (n.n_s * SUBUNITS_PER_UNIT):.3f} %. Each trim plate "
        f"carries the drains of two static minimum-size switches (to V2 and to VREF), estimated at "
        f"{SWITCH_CJ_FF:g} fF each (parameter): {2 * SWITCH_CJ_FF:g} fF, "
        f"{2 * SWITCH_CJ_FF / sub_ff * 100:.0f} % of the LSB, if it carried signal charge. It does not: "
        "with its bit at 0 the plate sits at VREF, a fixed node; with its bit at 1 it sits at V2, which the charge "
        "equation holds at the reference in phi and at -Vout/K in phi-bar, so the junctions enter as C_P in "
        "H(1) = K C_S / (C_S + C_P + (K+1) C_F). With all three plates on V2 "
        f"(C_P = {cp_ff:g} fF) at K = 76 dB the LF gain moves by {shift * 100:+.5f} %. The switch gates are static, "
        "so they inject no charge in operation.",
        "",
    ]
    return "\n".join(lines)


def cc_section(cu_ff: float = CU_FF) -> list[str]:
    """The report's C_C section: the measured C_P at each corner and the count taken from the worst."""
    source, table = read_corners(CP_FIXTURE, CP_FIGURES + ("cp_10k_ff", "cp_100k_ff", "cp_spread_pct", "inp_10k_pct",
                                                           "inp_1meg_pct"))
    n = choose_unit_counts()
    worst, cp_ff = measured_cp()
    topc = top_cp()
    top_source, tops = read_corners(CP_TOP_FIXTURE, CP_TOP_FIGURES)
    lines = [
        "## Compensation capacitor C_C",
        "",
        "C_C = C_S + C_I + C_P on the op-amp's non-inverting input (reference, \"Analysis of the SC Integrator\"). "
        "C_P is measured by the cp bench on the extracted opamp_miller, cap_array, tgate, tgate_sum and trim_switch "
        "cells at their bias point, in the integrating phase at trim code 4 (design review IR8): the summing node's AC "
        "current less the currents through C_S's, C_F's and C_I's far plates, read at 1 MHz, where the node is "
        "capacitive (spread: the largest difference of the 316 kHz, 3.16 MHz and 10 MHz readings). The bench holds VOUT "
        "at VREF (the phi-bar network has no DC path, and with the summing node driven the op-amp is open loop); INP "
        "sits on C_C as in phi-bar. Lower in frequency the open first stage swings and INP follows the drive further "
        f"(at tt {table['tt']['inp_10k_pct']:.1f} % of it at 10 kHz against {table['tt']['inp_1meg_pct']:.1f} % at 1 "
        "MHz), so less of the drive lies across the input pair and across the array's coupling from C_I's top plate "
        "to C_C's, and the node reads less (the 10 kHz and 100 kHz columns). The same drive on the extracted top "
        "(orctile.measure.cp_top: SUM and INP added to a bench copy's ports, CLK held low so that the clock generator "
        "holds phi-bar) reads the total at the summing node with the top's wiring; C_P on the top is that total less "
        "the same corner's C_S, C_F and C_I (the cap_array cell is the same), and C_C is counted from it. "
        f"Runs (make cp): {run_of(source)}; {run_of(top_source)}.",
        "",
        f"| corner | C_P on the top, fF | C_P / C_u ({cu_ff:g} fF) | C_P on the cells, fF | C_S, fF | C_F, fF | "
        "C_I, fF | C_P on the cells at 10 kHz, fF | at 100 kHz, fF | spread, cells / top |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        t = table[c]
        lines.append(f"| {c} | {topc[c]:.1f} | {topc[c] / cu_ff:.3f} | {t['cp_ff']:.1f} | {t['cs_ff']:.1f} | "
                     f"{t['cf_ff']:.1f} | {t['ci_ff']:.1f} | {t['cp_10k_ff']:.1f} | {t['cp_100k_ff']:.1f} | "
                     f"{t['cp_spread_pct']:.2f} % / {tops[c]['top_spread_pct']:.2f} % |")
    own = {c: topc[c] / (table[c]["cs_ff"] / n.n_s) for c in CORNERS}
    cp_units = math.floor(cp_ff / cu_ff + 0.5)
    lines += [
        "",
        f"C_C takes the largest C_P on the top, at {worst} ({cp_ff:.1f} fF): C_C = {n.n_s} + {n.n_i} + {cp_units} = "
        f"{cc_units(cp_ff, cu_ff)} units of C_u = {cu_ff:g} fF (C_P rounded half up). In each corner's own unit "
        "(its extracted C_S / " + f"{n.n_s}) C_P reads " + ", ".join(f"{own[c]:.2f} ({c})" for c in CORNERS) +
        f" units; {cp_units} misses them by at most {max(abs(v - cp_units) for v in own.values()):.2f} unit. "
        "The main array's groups: " + ", ".join(f"{g} {k}" for g, k in array_groups().items()) +
        " units; the trim sub-array's: " + ", ".join(f"{g} {k}" for g, k in trim_groups().items()) + " sub-units.",
        "",
    ]
    return lines


def prediction(cu_ff: float = CU_FF) -> list[dict]:
    """Per corner: the op-amp's measured K, the measured C_P, and H(1), a and f3db of the finite-K charge equation
    with the drawn counts (C_u each) and with the cp bench's extracted C_S, C_F, C_I; the lf bench's figures beside."""
    _, cp = read_corners(CP_FIXTURE, CP_FIGURES)
    _, dc = read_corners(DC_GAIN_FIXTURE, ("dc_gain_db",))
    _, lf = read_corners(LF_FIXTURE, LF_FIGURES)
    n = choose_unit_counts()
    rows = []
    for c in CORNERS:
        K, m = 10 ** (dc[c]["dc_gain_db"] / 20), cp[c]
        row = {"corner": c, "k_db": dc[c]["dc_gain_db"], "cp_ff": m["cp_ff"], **lf[c],
               "gain_k": lf_gain(K, n.n_s * cu_ff, n.n_f * cu_ff, n.n_i * cu_ff)}
        for tag, caps in (("drawn", (n.n_s * cu_ff, n.n_f * cu_ff, n.n_i * cu_ff)),
                          ("ext", (m["cs_ff"], m["cf_ff"], m["ci_ff"]))):
            a = pole_a(K, *caps, m["cp_ff"])
            row |= {f"gain_{tag}": lf_gain(K, *caps, m["cp_ff"]), f"a_{tag}": a, f"f3db_{tag}_khz": f3db_hz(a) / 1e3}
        rows.append(row)
    return rows


def prediction_section() -> list[str]:
    rows = prediction()
    k_source = run_of(read_corners(DC_GAIN_FIXTURE, ("dc_gain_db",))[0])
    lf_source = run_of(read_corners(LF_FIXTURE, LF_FIGURES)[0])
    n = choose_unit_counts()

    def pct(x: float) -> str:
        return f"{x * 100:+.3f} %"

    lines = [
        "## Prediction at the measured K and C_P",
        "",
        "H(1) = K C_S / (C_S + C_P + (K+1) C_F) and a = (K+1) C_I / (C_S + C_P + (K+1)(C_F + C_I)), f3db from a by "
        "the lf bench's formula, at each corner: K from the op-amp's DC gain on its extracted layout "
        f"(dc_gain_db; make dc-gain: {k_source}), C_P as above; drawn: {n.n_s}, {n.n_f}, {n.n_i} units of C_u; "
        "extracted: the cp bench's C_S, C_F, C_I. The closed form puts all of C_P on V2, reset in phi; the part on the summing node "
        "itself keeps its charge across the phases, so it drops out of H(1) and adds its share over (C_S + C_P + "
        "(K+1)(C_F + C_I)) to a. Beside them the lf bench on the extracted top (the trim table): the gain before trim (code 4, 5 pF) and f3db_5p_khz "
        f"(5 pF, at the code the bench picked; C_S enters a only over K+1), {lf_source}.",
        "",
        "| corner | K, dB | C_P, fF | H(1), drawn | H(1), extracted | lf gain before trim | lf / drawn |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {r['corner']} | {r['k_db']:.2f} | {r['cp_ff']:.1f} | {r['gain_drawn']:.5f} | {r['gain_ext']:.5f} | "
              f"{r['gain_before']:.4f} | {pct(r['gain_before'] / r['gain_drawn'] - 1)} |" for r in rows]
    lines += [
        "",
        "| corner | a, drawn | f3db, drawn, kHz | a, extracted | f3db, extracted, kHz | lf f3db_5p_khz | "
        "lf / drawn |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {r['corner']} | {r['a_drawn']:.5f} | {r['f3db_drawn_khz']:.3f} | {r['a_ext']:.5f} | "
              f"{r['f3db_ext_khz']:.3f} | {r['f3db_5p_khz']:.3f} | {pct(r['f3db_5p_khz'] / r['f3db_drawn_khz'] - 1)} |"
              for r in rows]
    budget = [
        ("finite K", [r["gain_k"] / LF_GAIN - 1 for r in rows], "charge equation at the measured K, C_P = 0, drawn"),
        ("C_P", [r["gain_drawn"] / r["gain_k"] - 1 for r in rows], "charge equation with and without the measured C_P"),
        ("capacitor ratios", [r["gain_ext"] / r["gain_drawn"] - 1 for r in rows],
         "extracted C_S, C_F, C_I against the drawn counts (the cp bench's far-plate currents)"),
        ("capacitor mismatch", None, "not run here: the lf bench's 30 samples at tt (gain_lf_mc) will show it"),
        ("switch charge and the rest", [r["gain_before"] / r["gain_ext"] - 1 for r in rows],
         "the lf bench on the extracted top against the extracted prediction: what the charge equation and the cp "
         "bench's cells leave out (the switches' channel charge and clock feedthrough, the top's wiring, settling); "
         "not separated by a run here"),
    ]
    lines += [
        "",
        "Error budget of the LF gain (change of H(1), each corner):",
        "",
        "| term | " + " | ".join(CORNERS) + " | from |",
        "|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for term, values, source in budget:
        cells = [pct(v) for v in values] if values else ["not run"] * len(CORNERS)
        lines.append(f"| {term} | " + " | ".join(cells) + f" | {source} |")
    return lines + [""]


def main(path: Path | None = None) -> Path:
    path = path or Path(__file__).resolve().parents[2] / "docs" / "sizing.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report())
    return path


if __name__ == "__main__":
    main()
