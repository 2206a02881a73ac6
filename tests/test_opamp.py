"""orctile.design.gmid (the gm/Id tables), orctile.design.opamp (the op-amp's sizing and its schematic) and the deck
and signoff readers of its report (orctile.views.opamp_report): the table against the kit notes' sweep and a fresh
run, the reader on missing and garbled files, the two-stage relations against hand calculations from the CSV's own
rows, and cells/opamp_miller.spice against the sizes."""
import csv
import math
import re
import shutil
from pathlib import Path

import pytest

from orctile.design import gmid, opamp
from orctile.devices.mos import Mos
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.views import opamp_report

ROOT = Path(__file__).resolve().parents[1]
REL = 0.03  # hand calculation against the code: a few %, so that a factor of 2 (or 1/2) fails


@pytest.fixture(scope="module")
def table():
    return gmid.read_table()


@pytest.fixture(scope="module")
def design(table):
    return opamp.size(table)


def close(x: float, want: float, rel: float = REL) -> bool:
    return abs(x / want - 1) <= rel


# ------------------------------------------------------------------------------------------------- the table

@pytest.mark.parametrize("kind, gm_gds", [("nmos", (49, 105, 197, 376)), ("pmos", (217, 774, 1699, 2812))])
def test_intrinsic_gain_at_gm_id_10_matches_the_kit_notes_sweep(table, kind, gm_gds):
    """Second simulation: the kit notes' DC sweep (W 5 um, Vds 1 V, tt) read gm/gds at gm/Id = 10 /V for L 0.5, 1,
    2 and 4 um; the table gives each within 2 %."""
    for l_um, want in zip(gmid.LENGTHS_UM, gm_gds):
        got = gmid.curve(table, "tt", kind, l_um).at_gm_id(10.0)["gm_gds"]
        assert close(got, want, 0.02), (kind, l_um, got, want)


def test_committed_table_equals_a_fresh_sweep_at_tt(tmp_path, table):
    """make tables writes what is committed: one corner run again matches the CSV's values to 5 digits."""
    tt = next(c for c in gmid.corners() if c.name == "tt")
    rows = gmid.run_sweeps([tt], tmp_path)
    fresh = {(r["kind"], r["l_um"], r["vgs_v"]): r for r in rows}
    c = gmid.curve(table, "tt", "nmos", 2.0)
    r = fresh[("nmos", 2.0, round(float(c.vgs_v[20]), 4))]
    assert r["gm_id_per_v"] == pytest.approx(c.gm_id[20], rel=1e-4)
    assert r["id_per_w_ua_um"] == pytest.approx(c.id_per_w[20], rel=1e-4)


def test_table_names_its_generator_on_line_1():
    assert gmid.COMMAND in gmid.TABLE.read_text().splitlines()[0]


def _copy(tmp_path: Path, edit=None) -> Path:
    text = gmid.TABLE.read_text()
    path = tmp_path / "gmid.csv"
    path.write_text(edit(text) if edit else text)
    return path


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.split("\n", 1)[1], "line 1"),                                   # no generator line
    (lambda t: t.replace("gm_gds", "gm_over_gds", 1), "lacks"),                  # a column renamed
    (lambda t: t.replace(",0.", ",x.", 1), "can't read"),                        # a value that is not a number
    (lambda t: t.replace(",nmos,", ",nfet,", 1), "kind is unknown"),
    (lambda t: "\n".join(t.splitlines()[:7]) + "\n", "under 10"),                 # a curve of 5 points
    (lambda t: t.replace(",0.5,0.2,", ",0.5,nan,", 1), "not finite"),
    (lambda t: "\n".join(t.splitlines()[:2]) + "\n", "no data rows"),
])
def test_garbled_table_raises(tmp_path, edit, says):
    with pytest.raises(gmid.TableError, match=says):
        gmid.read_table(_copy(tmp_path, edit))


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.read_table(tmp_path / "none.csv")


def test_current_density_falling_with_vgs_raises(tmp_path):
    lines = gmid.TABLE.read_text().splitlines()
    a, b = lines[5].split(","), lines[6].split(",")
    a[4], b[4] = b[4], a[4]  # two densities swapped: no longer rising with |Vgs|
    lines[5], lines[6] = ",".join(a), ",".join(b)
    with pytest.raises(gmid.TableError, match="does not rise"):
        gmid.read_table(_copy(tmp_path, lambda t: "\n".join(lines) + "\n"))


def test_lookup_outside_the_table_raises(table):
    c = gmid.curve(table, "tt", "nmos", 2.0)
    with pytest.raises(gmid.TableError):
        c.at_gm_id(40.0)
    with pytest.raises(gmid.TableError):
        c.at_density(1e4)
    with pytest.raises(gmid.TableError):
        gmid.curve(table, "tt", "nmos", 3.0)


# ------------------------------------------------------------------------------------------------- hand calculations

def csv_point(corner: str, kind: str, l_um: float, density: float) -> dict[str, float]:
    """Hand lookup straight from the CSV rows: linear interpolation between the two rows around the density."""
    with gmid.TABLE.open() as fh:
        next(fh)
        rows = [r for r in csv.DictReader(fh)
                if r["corner"] == corner and r["kind"] == kind and float(r["l_um"]) == l_um]
    for lo, hi in zip(rows, rows[1:]):
        d0, d1 = float(lo["id_per_w_ua_um"]), float(hi["id_per_w_ua_um"])
        if d0 <= density <= d1:
            w = (density - d0) / (d1 - d0)
            return {k: float(lo[k]) + w * (float(hi[k]) - float(lo[k])) for k in ("gm_id_per_v", "gm_gds",
                                                                                 "cgg_per_w_ff_um")}
    raise AssertionError("density outside the CSV")


def test_gbw_is_gm1_over_2_pi_cc_against_its_formula(design, table):
    """GBW = gm1/(2 pi Cc): gm1 from the CSV in a hand calculation (10 uA in 30 um at tt), Cc = units x 100 fF."""
    tt = next(c for c in gmid.corners() if c.name == "tt")
    m1 = design["M1"]
    assert (m1.current_ua, m1.w_um) == (10.0, 30.0)
    gm1 = csv_point("tt", "pmos", 1.0, 10.0 / 30.0)["gm_id_per_v"] * 10e-6
    hand = gm1 / (2 * math.pi * design.cc_units * 100e-15)
    got = opamp.predict(design, table, tt).gbw_hz
    assert close(got, hand)
    assert not close(2 * got, hand) and not close(got / 2, hand)


def test_dc_gain_is_the_two_stages_product_against_its_formula(design, table):
    """A0 = gm1/(gds2 + gds4) x gm6/(gds6 + gds7), each gds = gm/(gm/gds) from the CSV in a hand calculation at slow_hot."""
    corner = next(c for c in gmid.corners() if c.name == "slow_hot")
    gm, gds = {}, {}
    for name in ("M2", "M4", "M6", "M7"):
        d = design[name]
        p = csv_point("slow_hot", d.kind, d.l_um, d.current_ua / d.w_um)
        gm[name] = p["gm_id_per_v"] * d.current_ua * 1e-6
        gds[name] = gm[name] / p["gm_gds"]
    hand_db = 20 * math.log10(gm["M2"] / (gds["M2"] + gds["M4"]) * gm["M6"] / (gds["M6"] + gds["M7"]))
    got = opamp.predict(design, table, corner).dc_gain_db
    assert got == pytest.approx(hand_db, abs=0.3)  # 0.3 dB is 3.5 %; a factor of 2 is 6 dB
    assert abs(got - 6.02 - hand_db) > 0.3


def test_second_pole_and_feedback_against_their_formulas(design, table):
    """int network: beta = (4 + 11)/(4 + 11 + 10 + C_P + C_in extra) units; hold network: C_I alone across, C_F off
    the summing node with both plates on VREF (design review IR2), beta = 11/(11 + C_P + C_in extra), about 0.84
    against the 0.64 of a C_F left on the summing node; p2 = gm6 Cc/(2 pi (C1 C2 + Cc (C1 +
    C2))) with C1 the gate of M6 and the drains on D2, C2 the 5 pF load, the network's series capacitance and the
    drains on OUT; the hand figure leaves the junctions out, so it lies a few % above."""
    tt = next(c for c in gmid.corners() if c.name == "tt")
    pr = opamp.predict(design, table, tt)
    c_in_extra = max(0.0, pr.c_in_f - 70e-15)
    cu = 100e-15
    rest = 10 * cu + 200e-15 + c_in_extra
    beta = 15 * cu / (15 * cu + rest)
    nets = opamp.networks(c_in_extra)
    assert nets.beta["int"] == pytest.approx(beta, rel=1e-9)
    assert nets.beta["hold"] == pytest.approx(11 * cu / (11 * cu + 200e-15 + c_in_extra), rel=1e-9)
    assert nets.beta["hold"] != pytest.approx(11 * cu / (11 * cu + 4 * cu + 200e-15 + c_in_extra), rel=1e-3)
    m6 = design["M6"]
    p = csv_point("tt", "nmos", m6.l_um, m6.current_ua / m6.w_um)
    gm6 = p["gm_id_per_v"] * m6.current_ua * 1e-6
    c1 = p["cgg_per_w_ff_um"] * m6.w_um * 1e-15
    c2 = 5e-12 + 15 * cu * rest / (15 * cu + rest)
    cc = design.cc_f
    hand = gm6 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    got = pr.p2_hz["int_5p"]
    assert hand * 0.9 < got <= hand * 1.001
    assert not hand * 0.9 < 2 * got <= hand * 1.001 and not hand * 0.9 < got / 2 <= hand * 1.001


def test_predicted_current_is_the_sum_of_the_branches(design):
    assert design.idd_ua == 10 + 10 + 20 + 10 * design.stage2_ratio <= opamp.IDD_MAX_UA


# ------------------------------------------------------------------------------------------------- sizes

def test_sizes_are_drawable_by_the_kit_and_the_primitives(design):
    """Whole fingers, widths on the 5 nm grid inside the kit's HV limits (Mos checks both), and the groups the
    layout draws build as DiffPair and CurrentMirror."""
    for d in design.devices:
        Mos(d.kind, d.w_um, d.l_um, d.fingers)
        assert d.w_finger_um >= 0.5
    units = lambda n: design[n].fingers // 2
    DiffPair("pmos", design["M1"].w_finger_um, design["M1"].l_um, design.pair_units)
    CurrentMirror("pmos", design["M10"].w_finger_um, design["M10"].l_um, (1, units("M5"), units("M7")))
    CurrentMirror("nmos", design["M3"].w_finger_um, design["M3"].l_um, (1, 1))
    CurrentMirror("nmos", design["M8"].w_finger_um, design["M8"].l_um, (1, 1))
    assert design["M6"].w_finger_um == design["M3"].w_finger_um and design["M6"].l_um == design["M3"].l_um


def test_systematic_offset_condition_holds(design):
    """(W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5: M6 at M4's current density when M7 carries its mirror ratio."""
    wl = lambda n: design[n].w_um / design[n].l_um
    assert wl("M6") / wl("M4") == pytest.approx(2 * wl("M7") / wl("M5"))


def test_search_meets_its_predicted_targets(design, table):
    preds = [opamp.predict(design, table, c) for c in gmid.corners()]
    assert opamp.meets(preds)
    assert all(p.dc_gain_db >= 76 for p in preds)


# ------------------------------------------------------------------------------------------------- the schematic

def test_schematic_holds_the_sizes(design):
    opamp.check_schematic(design)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("XM6 OUT D2 VSS VSS sg13_hv_nmos w=110u", "XM6 OUT D2 VSS VSS sg13_hv_nmos w=55u"), "M6"),
    (lambda t: t.replace("XM1 D1 INN", "XM1 D2 INN"), "M1"),
    (lambda t: t.replace("m=19", "m=18"), "Miller capacitor 18"),
    (lambda t: re.sub(r"^XCC .*\n", "", t, flags=re.M), "no Miller capacitor"),
    (lambda t: t.replace(".ends", "R1 CZ OUT 1k\n.ends"), "no ideal element"),
    (lambda t: t.replace("XMZ D2 VDD CZ VSS sg13_hv_nmos", "XMZ D2 VDD CZ VSS sg13_lv_nmos"), "only"),
    (lambda t: re.sub(r"^XM9 .*\n", "", t, flags=re.M), "M9 is missing"),
    (lambda t: t.replace("INP INN OUT VDD VSS IBIAS", "INN INP OUT VDD VSS IBIAS"), "ports"),
])
def test_schematic_that_differs_from_the_sizes_raises(tmp_path, design, edit, says):
    text = opamp.SCHEMATIC.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "opamp_miller.spice"
    path.write_text(changed)
    with pytest.raises(opamp.DesignError, match=says):
        opamp.check_schematic(design, path)


def test_schematic_has_only_kit_devices_and_no_ideal_element():
    devices, cc = opamp.read_schematic(opamp.SCHEMATIC.read_text())
    assert cc >= 1 and all(d.kind in ("nmos", "pmos") for d in devices.values())


# ------------------------------------------------------------------------------------------------- deck helpers

def test_network_copy_renames_own_nodes_and_keeps_globals():
    block = ["XS1 v2 cs_bot phib phibn vdd vss tgate", "Rdc y sum 100meg", "Cload y 0 {cl_pf*1p}"]
    assert opamp_report.copy_network(block, "_c", {"y": "x"}) == [
        "XS1_c v2_c cs_bot_c phib phibn vdd vss tgate", "Rdc_c x sum_c 100meg", "Cload_c x 0 {cl_pf*1p}"]
    with pytest.raises(opamp.DesignError):
        opamp_report.copy_network(["Lbig y sum 1G"], "_c")


def test_loop_deck_without_its_network_markers_raises():
    with pytest.raises(opamp.DesignError, match="network begin"):
        opamp_report.split_network("title\nVdd vdd 0 3.3\n.end\n")


def test_signoff_report_without_a_run_raises(tmp_path):
    with pytest.raises(opamp.DesignError, match="missing"):
        opamp_report.read_signoff(tmp_path / "integrator", ["tt"])


def _nominal_run(folder, names=("tt",), drop=None):
    """A fake `signoff sim --samples 0` folder: a stamp, then run.log and post.log of each bench at each corner."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    (folder.parent / opamp_report.NOMINAL_STAMP).write_text("signoff sim ... at commit abc1234\n")
    for bench, figs in opamp_report.NOMINAL_FIGURES.items():
        for n in names:
            run = folder / "spec" / bench / n
            run.mkdir(parents=True)
            (run / ("post.log" if bench == "loop" else "run.log")).write_text(
                "".join(f"{f} = {i + 1.5}\n" for i, f in enumerate(figs) if f != drop))


def test_nominal_run_is_read_per_corner(tmp_path):
    _nominal_run(tmp_path / "opamp-nominal", ("tt", "slow_hot"))
    data, stamp = opamp_report.read_nominal(tmp_path / "opamp-nominal", ["tt", "slow_hot"])
    assert data["slow_hot"]["pm_hold_5p_deg"] == 4.5 and data["tt"]["dc_gain_db"] == 1.5
    assert stamp == "signoff sim ... at commit abc1234"


@pytest.mark.parametrize("case", ["no stamp", "no corner", "no figure"])
def test_nominal_run_missing_a_part_raises(tmp_path, case):
    folder = tmp_path / "opamp-nominal"
    _nominal_run(folder, drop="ugf_mhz" if case == "no figure" else None)
    if case == "no stamp":
        (tmp_path / opamp_report.NOMINAL_STAMP).unlink()
    with pytest.raises(opamp.DesignError, match="missing|no run|no figure"):
        opamp_report.read_nominal(folder, ["tt", "slow_hot"] if case == "no corner" else ["tt"])
