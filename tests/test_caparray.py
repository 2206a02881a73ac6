"""measure/caparray.py, the cap_array command bench: reading the extracted netlist, the ngspice transcapacitance of
each group against a hand calculation from the kit's cap_cmim formula, the ratio and trim-step figures, and the
inputs that must fail."""
import re

import pytest

from orctile.cli import CELLS
from orctile.design.sizing import SUBUNITS_PER_UNIT
from orctile.devices.mim import cmim_model
from orctile.measure import caparray
from orctile.measure.caparray import BenchError, Drawn, check_devices, figures, read_capacitances, read_netlist
from orctile.tech import kit_root, tech

MAIN, TRIM = (6.0, 7.0), (3.0, 3.0)  # unit sizes (w, l) in um of the small test array
SMALL = Drawn({"CS": (2, MAIN), "CF": (1, MAIN), "CI": (2, MAIN), "CC": (1, MAIN),
               "CSF": (2, TRIM), "CT0": (1, TRIM), "CT1": (2, TRIM), "CT2": (3, TRIM)}, {MAIN: 1, TRIM: 1})
PORTS = " ".join(SMALL.ports)
DEVICES = """\
X0 CS_TOP CS_BOT cap_cmim l=7u w=6u
X1 CS_TOP CS_BOT cap_cmim l=7u w=6u
X2 CF_TOP CF_BOT cap_cmim w=6u l=7u
X3 CI_TOP CI_BOT cap_cmim w=6u l=7u m=2
X4 CC_TOP CC_BOT cap_cmim w=6u l=7u
X5 DUM DUM cap_cmim w=6u l=7u
X6 CSF_TOP CSF_BOT cap_cmim w=3u l=3u m=2
X7 CT0_TOP CT0_BOT cap_cmim w=3u l=3u
X8 CT1_TOP CT1_BOT cap_cmim w=3u
+ l=3u m=2
X9 CT2_TOP CT2_BOT cap_cmim w=3u l=3u m=3
X10 DUM DUM cap_cmim w=3u l=3u
"""
WIRING = """\
Cw0 CS_BOT CS_TOP 5f
Cw1 CS_TOP CF_BOT 7e-15
Cw2 CS_BOT untied_substrate 4e-15
Cw3 CT1_TOP CT1_BOT 1.5e-15
Cw4 CF_TOP CF_BOT 2e-15
Cw5 DUM untied_substrate 9e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
"""


def small_netlist(devices=DEVICES, wiring=WIRING, ports=PORTS):
    return (f"* cap_array, written by tests/test_caparray.py\n.subckt cap_array {ports}\n{devices}{wiring}"
            ".ends cap_array\n")


@pytest.fixture
def header(tmp_path):
    """The kit's typical capacitor models, as signoff's header loads them."""
    path = tmp_path / "header.spice"
    lib = kit_root(tech().kit, tech().pdk_root) / "libs.tech/ngspice/models/cornerCAP.lib"
    path.write_text(f".lib {lib} cap_typ\n.temp 27\n")
    return path


def run_small(tmp_path, header, text):
    net = tmp_path / "cap_array.spice"
    net.write_text(text)
    return caparray.run(net, header, tmp_path / "run", SMALL)


# ------------------------------------------------------------------------------------------ hand calculation

def test_small_array_against_the_kit_formula(tmp_path, header):
    cu, cs = cmim_model().c_ff(*MAIN), cmim_model().c_ff(*TRIM)
    # direct TOP-BOT capacitors count; Cw1 (CS_TOP to CF_BOT) and those to the substrate do not
    c = {"CS": 2 * cu + 5.0, "CF": cu + 2.0, "CI": 2 * cu, "CC": cu,
         "CSF": 2 * cs, "CT0": cs, "CT1": 2 * cs + 1.5, "CT2": 3 * cs}
    cs4 = c["CS"] + c["CSF"] + c["CT2"]  # code 4: TRIM[2] only
    cs4_units = 2 + (2 + 3) / 8
    steps = [c["CT0"], c["CT1"] - c["CT0"], c["CT0"], c["CT2"] - c["CT1"] - c["CT0"],
             c["CT0"], c["CT1"] - c["CT0"], c["CT0"]]
    want = {f"c_{g.lower()}_ff": v for g, v in c.items()}
    want["cs_cf_err_pct"] = (cs4 / c["CF"] / (cs4_units / 1) - 1) * 100
    want["ci_cs_err_pct"] = (c["CI"] / cs4 / (2 / cs4_units) - 1) * 100
    want["trim_step_min_pct"] = min(steps) / cs4 * 100  # CT2 falls 1.5 fF short of CT1 + CT0: negative
    want["trim_step_max_pct"] = max(steps) / cs4 * 100
    got = run_small(tmp_path, header, small_netlist())
    assert got.keys() == set(want) | {"trim_monotonic"}
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=5e-4), name
    assert want["cs_cf_err_pct"] > 10 and want["trim_step_min_pct"] < 0  # large enough to show a sign or a factor
    assert got["trim_monotonic"] == 0
    assert (tmp_path / "run" / caparray.DECK).is_file() and (tmp_path / "run" / caparray.LOG).is_file()


# ------------------------------------------------------------------------------------------ the limit at 0.5 %

@pytest.mark.parametrize("err_pct, lo, hi", [(0.501, 0.5, 0.502), (0.499, 0.498, 0.5)])
def test_cs_over_cf_just_past_and_just_inside_half_a_percent(tmp_path, header, monkeypatch, capsys, err_pct, lo, hi):
    """The integrator's drawn array (generator's netlist) with a C across C_S that sets C_S(4)/C_F = 2.5 (1 + e)."""
    gen = CELLS["cap_array"]()
    m = cmim_model()
    n_main, n_trim = gen.main.units(), gen.trim.units()
    cu, csub = m.c_ff(gen.main.unit.w, gen.main.unit.l), m.c_ff(gen.trim.unit.w, gen.trim.unit.l)
    cs4 = n_main["CS"] * cu + (n_trim["CSF"] + n_trim["CT2"]) * csub
    cf = n_main["CF"] * cu
    drawn_ratio = (n_main["CS"] + (n_trim["CSF"] + n_trim["CT2"]) / SUBUNITS_PER_UNIT) / n_main["CF"]  # 10/4
    extra_ff = drawn_ratio * (1 + err_pct / 100) * cf - cs4
    assert extra_ff > 0
    text = gen.spice().replace(".ends", f"Cextra CS_TOP CS_BOT {extra_ff * 1e-15:.9e}\n.ends")
    (tmp_path / "cap_array.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cap_array.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert caparray.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert lo < float(printed["cs_cf_err_pct"]) < hi
    assert float(printed["c_cf_ff"]) == pytest.approx(cf, rel=5e-4)


# ------------------------------------------------------------------------------------------ trim steps

def _array(ct0, ct1, ct2):
    return {"CS": 900.0, "CF": 400.0, "CI": 1100.0, "CC": 2300.0, "CSF": 50.0, "CT0": ct0, "CT1": ct1, "CT2": ct2}


UNITS = {"CS": 9, "CF": 4, "CI": 11, "CC": 23, "CSF": 0.5, "CT0": 0.125, "CT1": 0.25, "CT2": 0.5}


@pytest.mark.parametrize("ct2, monotonic", [(37.4, 0), (37.6, 1)])
def test_a_negative_step_is_not_monotonic(ct2, monotonic):
    # C_S(4) - C_S(3) = CT2 - CT1 - CT0 = ct2 - 37.5: -0.1 and +0.1 fF
    f = figures(_array(12.5, 25.0, ct2), UNITS)
    assert f["trim_monotonic"] == monotonic
    assert f["trim_step_min_pct"] == pytest.approx((ct2 - 37.5) / (950 + ct2) * 100)


@pytest.mark.parametrize("ct0, ct1, ct2, small, large", [
    (12.5, 25.0, 52.0, 12.5, 14.5),  # the large step at code 4, the small ones at the odd codes
    (12.5, 25.0, 48.0, 10.5, 12.5),  # the small step at code 4
    (13.0, 25.0, 50.0, 12.0, 13.0),  # large at the odd codes, small at codes 2, 4 and 6
    (12.0, 25.0, 50.0, 12.0, 13.0),  # the same two sizes, the other way round
])
def test_trim_step_min_and_max_whichever_code_holds_them(ct0, ct1, ct2, small, large):
    c = _array(ct0, ct1, ct2)
    cs4 = 950.0 + ct2
    f = figures(c, UNITS)
    assert f["trim_step_min_pct"] == pytest.approx(small / cs4 * 100)
    assert f["trim_step_max_pct"] == pytest.approx(large / cs4 * 100)
    assert f["trim_monotonic"] == 1


def test_figures_of_the_drawn_ratios_are_zero():
    c = {g: 100.0 * u for g, u in UNITS.items()}
    f = figures(c, UNITS)
    assert f["cs_cf_err_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["ci_cs_err_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["trim_step_min_pct"] == pytest.approx(1.25) and f["trim_step_max_pct"] == pytest.approx(1.25)


# ------------------------------------------------------------------------------------------ inputs that fail

def test_missing_netlist_variable_or_file_fails(tmp_path, header, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert caparray.main() == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothere.spice"))
    assert caparray.main() == 1
    err = capsys.readouterr()
    assert "nothere.spice is missing" in err.err and err.out == ""


def test_garbled_values_fail(tmp_path, header, monkeypatch, capsys):
    with pytest.raises(BenchError, match="line 15: '5.0x3f' is not a number"):
        read_netlist(small_netlist(wiring=WIRING.replace("5f", "5.0x3f")))
    with pytest.raises(BenchError, match="'6.1.1u' is not a number"):
        read_netlist(small_netlist(devices=DEVICES.replace("X2 CF_TOP CF_BOT cap_cmim w=6u", "X2 CF_TOP CF_BOT "
                                                                                              "cap_cmim w=6.1.1u")))
    with pytest.raises(BenchError, match="is not 'Cname net net value'"):
        read_netlist(small_netlist(wiring="Cw0 CS_BOT CS_TOP\n"))
    # the command exits 1 on a garbled netlist and prints no figure
    (tmp_path / "bad.spice").write_text(small_netlist(wiring=WIRING.replace("1e15", "1e1;5")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "bad.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert caparray.main() == 1
    out = capsys.readouterr()
    assert "is not a number" in out.err and out.out == ""


def test_a_missing_group_or_a_unit_too_few_or_too_many_fails():
    no_cf = "".join(l + "\n" for l in DEVICES.splitlines() if not l.startswith("X2 "))
    with pytest.raises(BenchError, match=r"group CF: 0 cap_cmim of 6 x 7 um extracted, 1 drawn"):
        check_devices(read_netlist(small_netlist(devices=no_cf)), SMALL)
    with pytest.raises(BenchError, match=r"group CT2: 2 cap_cmim of 3 x 3 um extracted, 3 drawn"):
        check_devices(read_netlist(small_netlist(devices=DEVICES.replace("l=3u m=3", "l=3u m=2"))), SMALL)
    with pytest.raises(BenchError, match=r"group CI: 3 cap_cmim of 6 x 7 um extracted, 2 drawn"):
        check_devices(read_netlist(small_netlist(devices=DEVICES.replace("l=7u m=2", "l=7u m=3"))), SMALL)
    no_dummy = "".join(l + "\n" for l in DEVICES.splitlines() if not l.startswith("X10 "))
    with pytest.raises(BenchError, match=r"group DUM: 0 cap_cmim of 3 x 3 um extracted, 1 drawn"):
        check_devices(read_netlist(small_netlist(devices=no_dummy)), SMALL)
    check_devices(read_netlist(small_netlist()), SMALL)  # the complete netlist passes


def test_a_wrong_unit_size_or_reversed_plates_fail():
    with pytest.raises(BenchError, match=r"X0: cap_cmim of 6 x 7.1 um in group CS, drawn 6 x 7 um"):
        check_devices(read_netlist(small_netlist(devices=DEVICES.replace("l=7u w=6u", "l=7.1u w=6u", 1))), SMALL)
    with pytest.raises(BenchError, match=r"X7: cap_cmim of 6 x 7 um in group CT0, drawn 3 x 3 um"):
        check_devices(read_netlist(small_netlist(devices=DEVICES.replace("X7 CT0_TOP CT0_BOT cap_cmim w=3u l=3u",
                                                                         "X7 CT0_TOP CT0_BOT cap_cmim w=6u l=7u"))),
                      SMALL)
    with pytest.raises(BenchError, match=r"X2: cap_cmim of group CF has its plates reversed"):
        check_devices(read_netlist(small_netlist(devices=DEVICES.replace("X2 CF_TOP CF_BOT", "X2 CF_BOT CF_TOP"))),
                      SMALL)


@pytest.mark.parametrize("line, message", [
    ("L1 CS_TOP CS_BOT 1n", "unknown element or card 'L1 CS_TOP CS_BOT 1n'"),
    ("M1 CS_TOP CS_BOT DUM DUM sg13_hv_nmos w=1u l=1u", "unknown element or card"),
    ("X20 CS_TOP CS_BOT rppd w=1u l=1u", "unknown model 'rppd'"),
    ("X21 CS_TOP CS_BOT cap_cmim w=8u l=8u mf=2", "unknown parameter 'mf'"),
    ("C9 CS_TOP CS_BOT cmodel 1f", "is not 'Cname net net value'"),
])
def test_an_unknown_element_or_model_fails(line, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        read_netlist(small_netlist(wiring=WIRING + line + "\n"))


def test_no_subcircuit_or_a_missing_port_fails():
    with pytest.raises(BenchError, match="no cap_array subcircuit"):
        read_netlist(small_netlist().replace("cap_array", "cap_arrax"))
    net = read_netlist(small_netlist(ports=PORTS.replace(" CT1_BOT", "")))
    with pytest.raises(BenchError, match="port CT1_BOT is missing"):
        check_devices(net, SMALL)


def test_a_failed_simulation_or_a_missing_value_fails(tmp_path):
    no_models = tmp_path / "header.spice"
    no_models.write_text(".temp 27\n")  # no cap_cmim: ngspice stops
    net = tmp_path / "cap_array.spice"
    net.write_text(small_netlist())
    with pytest.raises(BenchError, match="ngspice"):
        caparray.run(net, no_models, tmp_path / "run", SMALL)
    log = "c_cs_ff = 2.0e+02\nc_cf_ff = 1.0e+02\n"
    assert read_capacitances(log, ["CS", "CF"]) == {"CS": 200.0, "CF": 100.0}
    with pytest.raises(BenchError, match="c_ci_ff 0 times"):
        read_capacitances(log, ["CS", "CF", "CI"])
    with pytest.raises(BenchError, match="not a positive capacitance"):
        read_capacitances("c_cs_ff = -2.0e+02\n", ["CS"])
    with pytest.raises(BenchError, match="no such vector"):
        read_capacitances(log + "Error: no such vector c_ci_ff\n", ["CS", "CF"])
