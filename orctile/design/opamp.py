"""Sizing of the integrator's two-stage Miller op-amp opamp_miller (architecture section 5.4): the sizes, their
predicted figures per corner, and the check of the hand-written schematic against them. The report that sets these
beside simulations (docs/opamp.md) is orctile.views.opamp_report's.

Topology (cells/opamp_miller.spice, written in SPICE from these sizes, not generated): IBIAS (10 uA) into the NMOS diode M8; M9
feeds the PMOS diode M10, which biases the tail M5 and the second stage's load M7; PMOS pair M1 (INN) and M2 (INP),
bulk on the tail; NMOS mirror load M3 (diode), M4; NMOS common-source second stage M6; Miller capacitor CC of cap_cmim
units in series with MZ, an NMOS in triode (gate on VDD) as the nulling resistor.

Sizing, from the gm/Id tables of orctile.design.gmid (make tables) and the two-stage relations:
- lengths from the kit notes' study (NMOS load and second stage 2 um, pair 1 um, PMOS sources 0.5 um);
- each mirror's unit (two fingers) from its gm/Id target at tt and the unit current; M6 takes the mirror's current
  density, M7 the PMOS sources', so (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 and the systematic offset is nil;
- the second-stage current ratio, the pair's units and the Miller capacitor's units are those of the drawn op-amp
  (DRAWN), found by the first sizing's search (the least current, then the fewest pair units of at least
  PAIR_MIN_AREA_UM2 a side, then the fewest capacitor units) when the loop bench's holding network still kept C_F on
  the summing node;
- the nulling resistor: the least Rz = k/gm6 of RZ_GM6_STEPS whose predicted phase margin is at least PM_TARGET_DEG +
  PM_MARGIN_DEG in both phases' networks at VOUT loads 0 and 5 pF at every corner, and whose predicted settling (a
  one-pole loop at the predicted crossover) is within SETTLE_US / SETTLE_MARGIN; MZ's width from a triode estimate
  R = 1 / (KP W/L (VDD - V(D2) - Vth)) at that Rz.
The op-amp was compensated again when the holding network took C_F off the summing node (design review IR2): its
feedback rose from about 0.62 to 0.85, and at fast_cold with 5 pF the schematic read 59.3 deg against the 60 deg
target with Rz = 1.5/gm6 (MZ 6 um). Only Rz moved: the integrating network, which sets the crossover and settling,
did not change. The search over current and Rz together picked a 40 uA second stage with MZ 1 um, which the
prediction passed and the schematic did not (a 0.5 V step settled in 0.53 us at slow_hot, over SETTLE_US; scratch
ngspice runs of the schematic at this change, not committed), so the drawn devices and capacitor are kept.
Predictions per corner: DC gain gm1/(gds2 + gds4) x gm6/(gds6 + gds7); GBW = gm1/(2 pi Cc); second pole
gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))); zero 1/(2 pi Cc (Rz - 1/gm6)); pole of Rz with C1; the mirror's pole and its
zero at twice it; the loop T = beta A(f) of each network, its crossover and margin.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from orctile import spice
from orctile.design import gmid, sizing

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "opamp_miller.spice"
CELL = "opamp_miller"

# --- targets (architecture section 5.4, issue 9)
IBIAS_UA = 10.0  # into the block from the chip's reference (architecture section 5)
PM_TARGET_DEG = 60.0  # both phases' networks, VOUT loads 0 and 5 pF
PM_MARGIN_DEG = 8.0  # held over the target by the predictions: the model read 4 deg high at fast_cold, 5 pF, hold
SETTLE_US = 0.5  # 0.5 V output step to 0.05 % in that network
SETTLE_TOL = 0.0005
SETTLE_MARGIN = 1.6  # for slewing and the second pole, which the one-pole estimate leaves out (docs/opamp.md)
IDD_MAX_UA = 200.0  # op-amp with its bias branch
LOADS_PF = (0.0, 5.0)  # VOUT load range (architecture section 5, second review case 1)

# --- design choices
L_LOAD_UM = 2.0  # NMOS mirror load and second stage: 85 dB at 2 um, 66 dB at 0.5 um, PM 69 deg at 4 um (kit notes)
L_PAIR_UM = 1.0  # PMOS pair (kit notes' study, and the diff_pair cell)
L_SRC_UM = 0.5  # PMOS current sources (kit notes' study)
L_BIAS_UM = 2.0  # NMOS bias mirror, as the load
L_Z_UM = 2.0  # nulling resistor
TAIL_RATIO = 2  # tail = 2 IBIAS: 10 uA a side, as the pair was planned (docs/primitives.md)
GMID_LOAD = 9.0  # /V at tt: NMOS mirror and M6; M6's Cgs (node D2) against its Vdsat at the low swing end
GMID_SRC = 11.5  # /V at tt: PMOS sources; Vdsat about 0.15 V for M7 at the high swing end
GMID_BIAS = 8.5  # /V at tt: NMOS bias mirror
PAIR_W_FINGER_UM = 5.0  # pair finger; units a side by the search
FINGER_STEP_UM = 0.5  # finger widths rounded to this (on the 5 nm grid)
RZ_KP_VOV_V = 0.8  # overdrive of the table point that gives MZ's KP (square law holds there at L 2 um)
# Rz = k/gm6, least first: 1/gm6 puts the zero at infinity (less, in the right half-plane); a larger k brings the left
# half-plane zero down toward the second pole, which the 5 pF load and the holding network's feedback set
RZ_GM6_STEPS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
DRAWN = (10, 3, 19)  # second-stage ratio (M7 = 10 x M10), pair units a side, Miller capacitor units: the drawn op-amp
PAIR_MIN_AREA_UM2 = 24.0  # a side: the planned pair's area, whose 3-sigma offset is 3.9 mV (docs/primitives.md)
CP_FF = sizing.CP_ESTIMATE_FF  # summing node's parasitic, the sizing report's estimate (op-amp gate included)


class DesignError(RuntimeError):
    """No size meets the targets, or the schematic does not hold the sizes."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos, pmos
    d: str
    g: str
    s: str
    b: str
    w_finger_um: float
    l_um: float
    fingers: int
    current_ua: float  # nominal drain current (0 for the triode MZ)

    @property
    def w_um(self) -> float:
        return round(self.w_finger_um * self.fingers, 4)


@dataclass(frozen=True)
class Design:
    devices: tuple[Device, ...]
    cc_units: int
    stage2_ratio: int
    pair_units: int
    rz_gm6: float = 0.0  # the nulling resistor's target, Rz x gm6 at tt

    def __getitem__(self, name: str) -> Device:
        return next(d for d in self.devices if d.name == name)

    @property
    def cc_f(self) -> float:
        return self.cc_units * sizing.CU_FF * 1e-15

    @property
    def idd_ua(self) -> float:
        """Nominal supply current: IBIAS, the M10 branch, the tail and the second stage."""
        return IBIAS_UA * (1 + 1 + TAIL_RATIO + self.stage2_ratio)


def finger_um(w_unit_um: float) -> float:
    """Finger of a two-finger unit of total width w_unit_um, rounded to FINGER_STEP_UM."""
    return max(FINGER_STEP_UM, round(w_unit_um / 2 / FINGER_STEP_UM) * FINGER_STEP_UM)


def unit_finger(table: dict, kind: str, l_um: float, gm_id: float, unit_ua: float = IBIAS_UA) -> float:
    """Finger width of a two-finger unit carrying unit_ua at gm/Id = gm_id at tt."""
    density = gmid.curve(table, "tt", kind, l_um).at_gm_id(gm_id)["id_per_w"]
    return finger_um(unit_ua / density)


def rz_ohm(table: dict, corner: gmid.Corner, w_um: float, v_d2: float) -> float:
    """Triode estimate of MZ (gate on VDD, source near V(D2), Vds near 0): R = 1/(KP W/L (VDD - V(D2) - Vth)), KP from
    the table's square law, 2 Id / (W/L (Vgs - Vth)^2), at the point nearest Vgs - Vth = RZ_KP_VOV_V; Vth with the
    bulk at the source (body effect left out)."""
    c = gmid.curve(table, corner.name, "nmos", L_Z_UM)
    k = int(np.argmin(np.abs(c.vgs_v - c.vth_v - RZ_KP_VOV_V)))
    vov = c.vgs_v[k] - c.vth_v[k]
    kp = 2 * c.id_per_w[k] * 1e-6 * L_Z_UM / vov ** 2  # A/V^2 per (W/L)
    return 1.0 / (kp * w_um / L_Z_UM * (corner.vdd - v_d2 - c.vth_v[k]))


def build(table: dict, stage2_ratio: int, pair_units: int, cc_units: int, w_z_um: float) -> Design:
    """The devices for one choice of the searched sizes; the other sizes from the gm/Id targets."""
    n_f = unit_finger(table, "nmos", L_LOAD_UM, GMID_LOAD)
    p_f = unit_finger(table, "pmos", L_SRC_UM, GMID_SRC)
    b_f = unit_finger(table, "nmos", L_BIAS_UM, GMID_BIAS)
    i, k = IBIAS_UA, stage2_ratio
    devs = (
        Device("M8", "nmos", "IBIAS", "IBIAS", "VSS", "VSS", b_f, L_BIAS_UM, 2, i),
        Device("M9", "nmos", "PB", "IBIAS", "VSS", "VSS", b_f, L_BIAS_UM, 2, i),
        Device("M10", "pmos", "PB", "PB", "VDD", "VDD", p_f, L_SRC_UM, 2, i),
        Device("M5", "pmos", "TAIL", "PB", "VDD", "VDD", p_f, L_SRC_UM, 2 * TAIL_RATIO, TAIL_RATIO * i),
        Device("M7", "pmos", "OUT", "PB", "VDD", "VDD", p_f, L_SRC_UM, 2 * k, k * i),
        Device("M1", "pmos", "D1", "INN", "TAIL", "TAIL", PAIR_W_FINGER_UM, L_PAIR_UM, 2 * pair_units,
               TAIL_RATIO * i / 2),
        Device("M2", "pmos", "D2", "INP", "TAIL", "TAIL", PAIR_W_FINGER_UM, L_PAIR_UM, 2 * pair_units,
               TAIL_RATIO * i / 2),
        # the load's unit carries half the tail, so M6 at the same density has k x IBIAS / (TAIL_RATIO/2 x IBIAS) units
        Device("M3", "nmos", "D1", "D1", "VSS", "VSS", n_f, L_LOAD_UM, 2, TAIL_RATIO * i / 2),
        Device("M4", "nmos", "D2", "D1", "VSS", "VSS", n_f, L_LOAD_UM, 2, TAIL_RATIO * i / 2),
        Device("M6", "nmos", "OUT", "D2", "VSS", "VSS", n_f, L_LOAD_UM, 2 * k * 2 // TAIL_RATIO, k * i),
        Device("MZ", "nmos", "D2", "VDD", "CZ", "VSS", w_z_um, L_Z_UM, 1, 0.0),
    )
    return Design(devs, cc_units, stage2_ratio, pair_units)


# ------------------------------------------------------------------------------------------------- predictions

@dataclass(frozen=True)
class Networks:
    """Feedback factor and the capacitance the network puts on the output, per phase (F), from the unit counts."""
    beta: dict[str, float]
    c_fb_f: dict[str, float]


def networks(c_in_f: float) -> Networks:
    """int (phi-bar): C_F + C_I across, C_S + C_P + the op-amp's input on the summing node; hold (phi): C_I across,
    C_P + the input, with C_F off the summing node, both its plates on VREF (architecture section 5, design review
    LR1, IR2). C_P is the sizing report's estimate, which already holds about 70 fF of op-amp gate; c_in_f is the
    rest of the input's capacitance."""
    n = sizing.choose_unit_counts()
    cu = sizing.CU_FF * 1e-15
    cs, cf, ci, cp = n.n_s * cu, n.n_f * cu, n.n_i * cu, CP_FF * 1e-15 + c_in_f
    fb = {"int": cf + ci, "hold": ci}
    rest = {"int": cs + cp, "hold": cp}
    return Networks({p: fb[p] / (fb[p] + rest[p]) for p in fb},
                    {p: fb[p] * rest[p] / (fb[p] + rest[p]) for p in fb})


def device_point(table: dict, corner: str, dev: Device) -> dict[str, float]:
    """The table's values for a device at its nominal current density at a corner, with gm and gds in S."""
    pt = gmid.curve(table, corner, dev.kind, dev.l_um).at_density(dev.current_ua / dev.w_um)
    pt["gm"] = pt["gm_id"] * dev.current_ua * 1e-6
    pt["gds"] = pt["gm"] / pt["gm_gds"]
    return pt


@dataclass
class Prediction:
    corner: str
    points: dict[str, dict[str, float]]
    vds: dict[str, float]
    dc_gain_db: float
    gbw_hz: float
    p2_hz: dict[str, float] = field(default_factory=dict)  # per case 'int_0p' ...
    pm_deg: dict[str, float] = field(default_factory=dict)
    fc_hz: dict[str, float] = field(default_factory=dict)
    settle_us: dict[str, float] = field(default_factory=dict)
    rz_ohm: float = 0.0
    zero_hz: float = 0.0
    p3_hz: float = 0.0
    mirror_hz: float = 0.0
    c_in_f: float = 0.0


def case_name(phase: str, load_pf: float) -> str:
    return f"{phase}_{load_pf:g}p"


def predict(design: Design, table: dict, corner: gmid.Corner) -> Prediction:
    """Small-signal figures of the design at a corner from the tables and the two-stage relations."""
    pts = {d.name: device_point(table, corner.name, d) for d in design.devices if d.current_ua > 0}
    dev = {d.name: d for d in design.devices}
    vref = corner.vdd / 2
    # node voltages at mid-rail: D1 = D2 = Vgs3, TAIL = VREF + |Vgs1|, PB = VDD - |Vgs10|, OUT = VREF
    v = {"D1": pts["M3"]["vgs_v"], "TAIL": vref + pts["M1"]["vgs_v"], "PB": corner.vdd - pts["M10"]["vgs_v"],
         "IBIAS": pts["M8"]["vgs_v"], "OUT": vref, "VDD": corner.vdd, "VSS": 0.0}
    v["D2"] = v["D1"]
    vds = {d.name: abs(v[d.d] - v[d.s]) for d in design.devices if d.name in pts}
    gm = {k: p["gm"] for k, p in pts.items()}
    gds = {k: p["gds"] for k, p in pts.items()}
    a1 = gm["M1"] / (gds["M2"] + gds["M4"])
    a2 = gm["M6"] / (gds["M6"] + gds["M7"])
    a0 = a1 * a2
    cc = design.cc_f
    gbw = gm["M1"] / (2 * math.pi * cc)
    cg = {k: p["cgg_per_w"] * dev[k].w_um * 1e-15 for k, p in pts.items()}
    cj = {k: p["cjd_per_w"] * dev[k].w_um * 1e-15 for k, p in pts.items()}
    c1 = cg["M6"] + cj["M4"] + cj["M2"]
    c_out_dev = cj["M6"] + cj["M7"]
    rz = rz_ohm(table, corner, dev["MZ"].w_um, v["D2"])
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm["M6"]))  # negative when Rz < 1/gm6: a right half-plane zero
    p3 = 1 / (2 * math.pi * rz * c1)
    mirror = gm["M3"] / (2 * math.pi * (cg["M3"] + cg["M4"] + cj["M3"] + cj["M1"]))
    c_in = cg["M1"]
    nets = networks(max(0.0, c_in - 70e-15))  # the sizing estimate's C_P holds 70 fF of gate (docs/sizing.md)
    pr = Prediction(corner.name, pts, vds, 20 * math.log10(a0), gbw, rz_ohm=rz, zero_hz=zero, p3_hz=p3,
                    mirror_hz=mirror, c_in_f=c_in)
    f = np.logspace(0, 10, 2001)
    for phase in ("int", "hold"):
        for load in LOADS_PF:
            c2 = load * 1e-12 + nets.c_fb_f[phase] + c_out_dev
            p2 = gm["M6"] * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
            p1 = gbw / a0
            s = 1j * f
            a = (a0 * (1 + s / zero) * (1 + s / (2 * mirror))
                 / ((1 + s / p1) * (1 + s / p2) * (1 + s / p3) * (1 + s / mirror)))
            t = nets.beta[phase] * a
            k = int(np.flatnonzero(np.abs(t) < 1)[0])
            phase_deg = np.degrees(np.unwrap(np.angle(t)))
            name = case_name(phase, load)
            pr.p2_hz[name] = p2
            pr.fc_hz[name] = float(f[k])
            pr.pm_deg[name] = float(180 + phase_deg[k])
            pr.settle_us[name] = math.log(1 / SETTLE_TOL) / (2 * math.pi * f[k]) * 1e6
    return pr


def meets(preds: list[Prediction]) -> bool:
    return all(min(p.pm_deg.values()) >= PM_TARGET_DEG + PM_MARGIN_DEG
               and max(p.settle_us.values()) <= SETTLE_US / SETTLE_MARGIN for p in preds)


def compensated(table: dict, tt: gmid.Corner, ratio: int, units: int, cc: int, k: float) -> Design:
    """The devices with MZ's width for Rz = k/gm6 at tt, V(D2) = Vgs3 (the triode estimate), rounded to the step."""
    trial = build(table, ratio, units, cc, 1.0)
    pts = device_point(table, "tt", trial["M6"]), device_point(table, "tt", trial["M3"])
    w_z = rz_ohm(table, tt, 1.0, pts[1]["vgs_v"]) / (k / pts[0]["gm"])
    design = build(table, ratio, units, cc, max(FINGER_STEP_UM, round(w_z / FINGER_STEP_UM) * FINGER_STEP_UM))
    return replace(design, rz_gm6=k)


def size(table: dict | None = None, corner_list: list[gmid.Corner] | None = None) -> Design:
    """The drawn devices and Miller capacitor (DRAWN) with the least Rz of RZ_GM6_STEPS that meets the predicted
    margin and settling (module docstring)."""
    table = table if table is not None else gmid.read_table()
    corner_list = corner_list or gmid.corners()
    tt = next(c for c in corner_list if c.name == "tt")
    ratio, units, cc = DRAWN
    if IBIAS_UA * (2 + TAIL_RATIO + ratio) > IDD_MAX_UA or 2 * units * PAIR_W_FINGER_UM * L_PAIR_UM < PAIR_MIN_AREA_UM2:
        raise DesignError(f"the drawn sizes {DRAWN} exceed the current budget or fall under the pair's area")
    for k in RZ_GM6_STEPS:
        design = compensated(table, tt, ratio, units, cc, k)
        if meets([predict(design, table, c) for c in corner_list]):
            return design
    raise DesignError(f"no nulling resistor of {RZ_GM6_STEPS} x 1/gm6 meets the predicted margin and settling")


# ------------------------------------------------------------------------------------------------- the schematic

def read_schematic(text: str) -> tuple[dict[str, Device], int]:
    """Devices and the Miller capacitor's unit count of the opamp_miller subcircuit in a SPICE text; any other
    element, a missing size, an ideal element or a second capacitor raises DesignError."""
    lines = [l.split() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    try:
        start = next(i for i, t in enumerate(lines) if t[0].lower() == ".subckt" and t[1] == CELL)
        end = next(i for i, t in enumerate(lines) if i > start and t[0].lower() == ".ends")
    except StopIteration:
        raise DesignError(f"no {CELL} subcircuit in the schematic") from None
    ports = lines[start][2:]
    if ports != ["INP", "INN", "OUT", "VDD", "VSS", "IBIAS"]:
        raise DesignError(f"{CELL} ports {' '.join(ports)}, not INP INN OUT VDD VSS IBIAS")
    devices, cc = {}, None
    for t in lines[start + 1:end]:
        params = dict(p.split("=", 1) for p in t if "=" in p)
        head = [p for p in t if "=" not in p]
        if t[0][0].upper() != "X" or len(head) < 4:
            raise DesignError(f"'{' '.join(t)}' is not a kit device instance (no ideal element in {CELL})")
        model = head[-1]
        try:
            if model == "cap_cmim":
                if cc is not None:
                    raise DesignError("a second cap_cmim in the schematic")
                cc = int(params.get("m", "1"))
                if any(abs(spice.number(params[k]) - 8.11e-6) > 1e-12 for k in ("w", "l")):
                    raise DesignError(f"Miller capacitor unit {params['w']} x {params['l']}, not the 8.11 um C_u")
                continue
            if model not in ("sg13_hv_nmos", "sg13_hv_pmos") or len(head) != 6:
                raise DesignError(f"'{' '.join(t)}': only sg13_hv_nmos, sg13_hv_pmos and cap_cmim belong in {CELL}")
            ng, w = int(params["ng"]), spice.number(params["w"]) * 1e6
            devices[head[0][1:]] = Device(head[0][1:], model[-4:], *head[1:5], round(w / ng, 4),
                                          round(spice.number(params["l"]) * 1e6, 4), ng, 0.0)
        except (KeyError, ValueError) as err:
            raise DesignError(f"'{' '.join(t)}': missing or unreadable size ({err})") from None
    if cc is None:
        raise DesignError("no Miller capacitor (cap_cmim) in the schematic")
    return devices, cc


def check_schematic(design: Design, path: Path = SCHEMATIC) -> None:
    """The hand-written schematic holds every device of the design with its nets and sizes, and nothing else."""
    if not path.is_file():
        raise DesignError(f"schematic {path} is missing")
    devices, cc = read_schematic(path.read_text())
    faults = []
    want = {d.name: replace(d, current_ua=0.0) for d in design.devices}
    for name in sorted(set(want) | set(devices)):
        if name not in devices:
            faults.append(f"{name} is missing")
        elif name not in want:
            faults.append(f"{name} is not in the design")
        elif devices[name] != want[name]:
            faults.append(f"{name}: schematic {devices[name]}, design {want[name]}")
    if cc != design.cc_units:
        faults.append(f"Miller capacitor {cc} units, design {design.cc_units}")
    if faults:
        raise DesignError(f"{path.name} differs from the sizing: " + "; ".join(faults))
