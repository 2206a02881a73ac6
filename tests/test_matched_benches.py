"""benches/diff_pair_offset.sp and benches/mirror_ratio.sp, run with ngspice on the generated schematic netlists (and
copies of them with a known fault) under the kit's typical HV MOS models: each printed figure against a hand
calculation or a second simulation, cases each side of the rows' bars, the worst output picked in both orders, and
inputs that must not give a figure."""
import math
import re
from pathlib import Path

import pytest

from orctile.cli import CELLS
from orctile.tech import kit_root

import bench_deck

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)


def run_deck(tmp_path: Path, bench: str, netlist: str, process: str = "mos_tt", temp: int = 27, vdd: float = 3.3):
    """The bench deck with the kit's HV MOS models, temperature and vdd in place of signoff's header and `netlist`
    as its cells; ngspice -b (one thread, set in the deck) in tmp_path. Returns (figures, log); a figure printed
    with no number reads None."""
    models = kit_root() / "libs.tech/ngspice"
    header = [f".lib {models / 'models/cornerMOShv.lib'} {process}", f".temp {temp}", f".param vdd={vdd}"]
    return bench_deck.run_deck(tmp_path, bench, header, netlist, FIGURE)


def netlist(cell: str) -> str:
    return (ROOT / "netlists" / f"{cell}.spice").read_text()


def errors(log: str) -> list[str]:
    return [line for line in log.splitlines() if re.match(r"\s*error", line, re.I) or "failed" in line]


# ------------------------------------------------------------------------------------------------- diff_pair_offset

def shift_gate(text: str, side: int, shift_mv: float) -> str:
    """diff_pair with a source of shift_mv in series with side `side`'s gates: its devices see V(G<side>) + shift."""
    out = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X") and tokens[2] == f"G{side}":
            tokens[2] = f"G{side}_SHIFTED"
            line = " ".join(tokens)
        if line.startswith(".ends"):
            out.append(f"Vshift G{side}_SHIFTED G{side} {shift_mv}m")
        out.append(line)
    assert sum("_SHIFTED" in line for line in out) >= 2, f"no gate of side {side} found in the netlist"
    return "\n".join(out)


def test_pair_with_no_fault_reads_no_offset_and_its_gm_over_id(tmp_path):
    f, log = run_deck(tmp_path, "diff_pair_offset", netlist("diff_pair"))
    assert abs(f["vos_mv"]) < 1e-6 and f["vos_abs_mv"] == pytest.approx(abs(f["vos_mv"]))
    assert 5 < f["gm_id_per_v"] < 25, log  # one PMOS side at 10 uA, between strong and weak inversion


@pytest.mark.parametrize("side, shift_mv, vos_mv", [(1, 2.0, -2.0), (2, 2.0, 2.0), (1, -3.0, 3.0)])
def test_pair_offset_equals_a_series_gate_source(tmp_path, side, shift_mv, vos_mv):
    """Hand calculation: equal currents need equal device gates, V(G1) + shift = V(G2) for side 1: vos = -shift."""
    f, _ = run_deck(tmp_path, "diff_pair_offset", shift_gate(netlist("diff_pair"), side, shift_mv))
    assert f["vos_mv"] == pytest.approx(vos_mv, abs=0.002)
    assert f["vos_abs_mv"] == pytest.approx(abs(vos_mv), abs=0.002)


@pytest.mark.parametrize("shift_mv", [0.101, 0.099])
def test_pair_offset_each_side_of_the_systematic_bar(tmp_path, shift_mv):
    """diff_pair_offset_sys has a bar of 0.1 mV: 0.101 mV must read over it, 0.099 mV under it."""
    f, _ = run_deck(tmp_path, "diff_pair_offset", shift_gate(netlist("diff_pair"), 2, shift_mv))
    assert f["vos_abs_mv"] == pytest.approx(shift_mv, abs=2e-4)
    assert (f["vos_abs_mv"] > 0.1) == (shift_mv > 0.1)


def test_pair_offset_from_a_wider_side_matches_its_gm_over_id(tmp_path):
    """Second simulation: side 1 made 4 % wider carries 4 % more current at equal gates, so balance needs side 1's
    gate raised (PMOS) by ln(1.04) / (gm/Id), gm/Id from the unchanged pair: about +3.5 mV, the beta term of the
    Pelgrom prediction (docs/primitives.md, section Matched devices). It read 3.5 % under that at tt; the band of
    10 % still tells a factor of 2 or a swapped sign."""
    text = netlist("diff_pair")
    w1 = re.search(r"^X\w* D1 G1 S B sg13_hv_pmos w=([0-9.]+)u", text, flags=re.M)
    assert w1, "side 1's device (D1 G1 S B) is not in the netlist"
    wide = text.replace(f"D1 G1 S B sg13_hv_pmos w={w1.group(1)}u",
                        f"D1 G1 S B sg13_hv_pmos w={float(w1.group(1)) * 1.04:.4f}u")
    (tmp_path / "base").mkdir()
    base, _ = run_deck(tmp_path / "base", "diff_pair_offset", text)
    f, _ = run_deck(tmp_path, "diff_pair_offset", wide)
    want_mv = math.log(1.04) / base["gm_id_per_v"] * 1000
    assert want_mv > 3
    assert f["vos_mv"] == pytest.approx(want_mv, rel=0.1)


def test_pair_offset_outside_the_sweep_prints_no_figure(tmp_path):
    """40 mV lies outside the +-25 mV sweep: the meas fails, ngspice reports errors and no number is printed."""
    f, log = run_deck(tmp_path, "diff_pair_offset", shift_gate(netlist("diff_pair"), 1, 40.0))
    assert f.get("vos_mv") is None and f.get("vos_abs_mv") is None
    assert any("meas" in e and "failed" in e for e in errors(log)), log


def test_pair_offset_without_the_cell_prints_no_figure(tmp_path):
    f, log = run_deck(tmp_path, "diff_pair_offset", "* no diff_pair subcircuit here")
    assert f.get("vos_mv") is None and f.get("vos_abs_mv") is None
    assert errors(log), log


# ------------------------------------------------------------------------------------------------- mirror_ratio

def plain_mirror(m_out1: int, m_out2: int, extra: str = "") -> str:
    """current_mirror of plain devices of known W: IN one 4/2 um device of 2 fingers, OUT1 and OUT2 the same device
    m_out1 and m_out2 times (m multiplies exactly), plus any extra lines."""
    dev = "sg13_hv_nmos w=4u l=2u ng=2"
    return (f".subckt current_mirror IN OUT1 OUT2 S B\nXin IN IN S B {dev}\nXout1 OUT1 IN S B {dev} m={m_out1}\n"
            f"Xout2 OUT2 IN S B {dev} m={m_out2}\n{extra}.ends current_mirror")


def test_mirror_deck_ratios_are_the_drawn_ones(tmp_path):
    """The deck divides by N = 2 and 4: the cell's ratios (1, 2, 4); the generated netlist reads no error."""
    assert CELLS["current_mirror"]().ratios == (1, 2, 4)
    f, log = run_deck(tmp_path, "mirror_ratio", netlist("current_mirror"))
    assert abs(f["err_out1_pct"]) < 1e-6 and abs(f["err_out2_pct"]) < 1e-6 and f["err_pct"] < 1e-6, log


@pytest.mark.parametrize("m_out1, m_out2, err1, err2, worst", [
    (1, 5, -50.0, 25.0, 50.0),   # OUT1 the worse, negative
    (3, 7, 50.0, 75.0, 75.0),    # OUT2 the worse, positive
    (2, 2, 0.0, -50.0, 50.0),    # OUT2 the worse, negative
])
def test_mirror_error_of_known_multipliers_and_the_worst_output(tmp_path, m_out1, m_out2, err1, err2, worst):
    """Hand calculation: OUTk of m devices against IN's one reads m / N_k - 1."""
    f, _ = run_deck(tmp_path, "mirror_ratio", plain_mirror(m_out1, m_out2))
    assert f["err_out1_pct"] == pytest.approx(err1, abs=1e-4)
    assert f["err_out2_pct"] == pytest.approx(err2, abs=1e-4)
    assert f["err_pct"] == pytest.approx(worst, abs=1e-4)


def test_mirror_error_of_devices_of_known_width(tmp_path):
    """IN one 2/2 um finger; OUT1 4 um in two 2 um fingers reads 2 x; OUT2 one 8 um finger reads 4 x within 0.1 %
    (the narrow-width effect of one 2 um finger against one 8 um finger)."""
    text = (".subckt current_mirror IN OUT1 OUT2 S B\nXin IN IN S B sg13_hv_nmos w=2u l=2u ng=1\n"
            "Xout1 OUT1 IN S B sg13_hv_nmos w=4u l=2u ng=2\nXout2 OUT2 IN S B sg13_hv_nmos w=8u l=2u ng=1\n"
            ".ends current_mirror")
    f, _ = run_deck(tmp_path, "mirror_ratio", text)
    assert f["err_out1_pct"] == pytest.approx(0.0, abs=1e-4)
    assert f["err_out2_pct"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("extra_ua, err_pct", [(0.404, 1.01), (0.396, 0.99)])
def test_mirror_error_each_side_of_the_one_percent_bar(tmp_path, extra_ua, err_pct):
    """An ideal source of extra_ua beside OUT2 (4 x 10 uA): +1.01 % must read over the 1 % bar, +0.99 % under it."""
    f, _ = run_deck(tmp_path, "mirror_ratio", plain_mirror(2, 4, f"Iextra OUT2 S {extra_ua}u\n"))
    assert f["err_out2_pct"] == pytest.approx(err_pct, abs=1e-4)
    assert f["err_pct"] == pytest.approx(err_pct, abs=1e-4)
    assert (f["err_pct"] > 1.0) == (err_pct > 1.0)


def test_mirror_gate_shift_reads_gm_over_id_times_the_shift(tmp_path):
    """Second simulation: OUT2's gates 1 mV above V(IN) raise its current by gm/Id x 1 mV, gm/Id read by the deck
    from the unchanged mirror (the factor of the Pelgrom prediction); about +0.6 %. OUT1 stays at 0."""
    text = netlist("current_mirror")
    shifted = re.sub(r"^(X\w* OUT2) IN ", r"\1 IN_SHIFTED ", text, flags=re.M)
    assert shifted.count("IN_SHIFTED") >= 1, "OUT2's device (OUT2 IN S B) is not in the netlist"
    shifted = shifted.replace(".ends", "Vshift IN_SHIFTED IN 1m\n.ends")
    (tmp_path / "base").mkdir()
    base, _ = run_deck(tmp_path / "base", "mirror_ratio", text)
    f, _ = run_deck(tmp_path, "mirror_ratio", shifted)
    want_pct = base["gm_id_per_v"] * 1e-3 * 100
    assert want_pct > 0.3
    assert f["err_out2_pct"] == pytest.approx(want_pct, rel=0.03)
    assert f["err_out1_pct"] == pytest.approx(0.0, abs=1e-4)


def test_mirror_without_the_cell_prints_no_figure(tmp_path):
    f, log = run_deck(tmp_path, "mirror_ratio", "* no current_mirror subcircuit here")
    assert all(f.get(name) is None for name in ("err_pct", "err_out1_pct", "err_out2_pct"))
    assert errors(log), log
