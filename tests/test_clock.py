"""orctile/measure/clock.py, the clock bench's post script: windows from phase and complement (LR3) against hand
calculations on piecewise-linear waveforms, gaps just past each limit, edges in both orders, a case where only the
complements overlap, the four phases apart (phi-bar-prime's lead and its gaps), missing edges, columns and garbled
files that must fail, and gaps of the bench's tt run read by ngspice's own measure from the committed excerpt of
that run."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orctile.measure import clock
from orctile.measure.clock import BenchError, analyse, measure, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "clock" / "clock_tt.txt"
VDD = 3.3
EDGE = 1e-9  # every synthetic edge is a 1 ns linear ramp
PERIOD = 2e-6
RISES = (0.5e-6, 2.5e-6, 4.5e-6)  # CLK as in benches/clock.sp
END = 6.5e-6
NS = 1e-9

# Synthetic timing, ns after the CLK edge that starts each transition (each a 1 ns ramp). A ramp rising from 0
# crosses 10 % VDD 0.1 ns after its start and 90 % after 0.9 ns; a falling one crosses 90 % after 0.1 ns and 10 %
# after 0.9 ns. Keys: phase and edge -> (phase start, complement start). In BASE phi-bar-prime switches with phi-bar
# (an edge of phi-bar that a case moves moves phi-bar-prime's too, unless the case gives phi-bar-prime's own), so
# the three-phase cases read as before and early_bar_ns is 0; FOUR sets the four phases apart.
BASE = {
    ("phibar", "off"): (2.0, 1.0),  # window closes at max(2.9, 1.9) = 2.9 after the CLK rise
    ("phip", "on"): (12.0, 11.0),  # opens at min(12.1, 11.1) = 11.1: gap 8.2
    ("phi", "on"): (20.0, 19.0),  # opens at 19.1: gap 16.2
    ("phip", "off"): (1.0, 0.0),  # closes at 1.9 after the CLK fall
    ("phi", "off"): (8.0, 7.0),  # closes at 8.9: early 7.0
    ("phibar", "on"): (20.0, 19.0),  # opens at 19.1: gaps 10.2 (phi) and 17.2 (phi-prime)
}
HAND = {"nonoverlap_ns": 8.2, "max_gap_ns": 17.2, "nonoverlap_open_ns": 8.2, "nonoverlap_close_ns": 10.2,
        "early_ns": 7.0, "early_bar_ns": 0.0, "phi_on_ns": 1000 - 19.1 + 8.9, "phip_on_ns": 1000 - 11.1 + 1.9,
        "phibar_on_ns": 1000 - 19.1 + 2.9, "phibarp_on_ns": 1000 - 19.1 + 2.9}
# The four phases apart, in the circuit's order: after the CLK rise phi-bar-prime closes at 2.9, phi-bar at 8.9
# (early_bar 6.0), phi-prime opens at 17.1 and phi at 25.1; after the fall phi-prime closes at 1.9, phi at 8.9
# (early 7.0), phi-bar-prime opens at 19.1 and phi-bar at 26.1.
FOUR = {
    ("phibarp", "off"): (2.0, 1.0),
    ("phibar", "off"): (8.0, 7.0),
    ("phip", "on"): (18.0, 17.0),
    ("phi", "on"): (26.0, 25.0),
    ("phip", "off"): (1.0, 0.0),
    ("phi", "off"): (8.0, 7.0),
    ("phibarp", "on"): (20.0, 19.0),
    ("phibar", "on"): (27.0, 26.0),
}
# gaps at the opening edge: phi-prime 17.1 - 8.9 = 8.2 after phi-bar and 14.2 after phi-bar-prime, phi 16.2 and 22.2;
# at the closing edge: phi-bar-prime 19.1 - 8.9 = 10.2 after phi and 17.2 after phi-prime, phi-bar 17.2 and 24.2
HAND_FOUR = {"nonoverlap_ns": 8.2, "max_gap_ns": 24.2, "nonoverlap_open_ns": 8.2, "nonoverlap_close_ns": 10.2,
             "early_ns": 7.0, "early_bar_ns": 6.0, "phi_on_ns": 1000 - 25.1 + 8.9, "phip_on_ns": 1000 - 17.1 + 1.9,
             "phibar_on_ns": 1000 - 26.1 + 8.9, "phibarp_on_ns": 1000 - 19.1 + 2.9}


def ramp_signal(t, starts, high_first):
    """0/VDD signal toggling at each start with a 1 ns ramp."""
    pts_t, pts_v = [0.0], [VDD if high_first else 0.0]
    v = pts_v[0]
    for s in sorted(starts):
        pts_t += [s, s + EDGE]
        pts_v += [v, VDD - v]
        v = VDD - v
    pts_t.append(END)
    pts_v.append(v)
    return np.interp(t, pts_t, pts_v)


def waves(timing=None, drop=()):
    """Columns of a bench record from the timing table (ns after the CLK edges); drop lists (column, k) pairs:
    the k-th toggle of that column left out (a missing edge)."""
    timing = {**BASE, **(timing or {})}
    starts = {c: [] for c in ("clk", "phi", "phib", "phip", "phipb", "phibar", "phibarb", "phibarp", "phibarpb")}
    for r in RISES:
        starts["clk"] += [r, r + PERIOD / 2]
        for p, ev, base in (("phibar", "off", r), ("phibarp", "off", r), ("phip", "on", r), ("phi", "on", r),
                            ("phip", "off", r + PERIOD / 2), ("phi", "off", r + PERIOD / 2),
                            ("phibar", "on", r + PERIOD / 2), ("phibarp", "on", r + PERIOD / 2)):
            a, b = timing.get((p, ev)) or timing[("phibar", ev)]
            starts[p].append(base + a * NS)
            starts[p + "b"].append(base + b * NS)
    for col, k in drop:
        del starts[col][k]
    bps = sorted({x for s in starts.values() for v in s for x in (v, v + EDGE)})
    t = np.unique(np.round(np.concatenate([np.linspace(0, END, 651), bps, [b + 0.5 * EDGE for b in bps]]), 15))
    high = {"clk": False, "phi": False, "phib": True, "phip": False, "phipb": True, "phibar": True, "phibarb": False,
            "phibarp": True, "phibarpb": False}
    cols = {"time": t, "v(vdd)": np.full(len(t), VDD)}
    for c, s in starts.items():
        cols[f"v({c})"] = ramp_signal(t, s, high[c])
    return cols


def write(tmp_path, cols, names=None):
    names = names or ["time", *clock.COLUMNS]
    rows = "\n".join(" ".join(f"{cols[n][k]:.12g}" for n in names) for k in range(len(cols["time"])))
    (tmp_path / "clock.txt").write_text(" ".join(names) + "\n" + rows + "\n")
    return tmp_path


# ------------------------------------------------------------------------------------------------- hand cases

def test_hand_case_reads_every_figure():
    got = measure(waves())
    for name, value in HAND.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


def test_main_prints_the_figures_from_the_file(tmp_path, capsys):
    assert clock.main([str(write(tmp_path, waves()))]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == set(HAND)
    assert float(printed["nonoverlap_ns"]) == pytest.approx(8.2, abs=1e-3)


@pytest.mark.parametrize("phase_first", [True, False])
def test_window_takes_the_earlier_opening_and_later_closing_in_both_orders(phase_first):
    # phi-bar's closing: phase and complement 3 ns apart, either first; phi-prime's opening likewise
    a, b = (2.0, 5.0) if phase_first else (5.0, 2.0)
    c, d = (11.0, 14.0) if phase_first else (14.0, 11.0)
    got = measure(waves({("phibar", "off"): (a, b), ("phip", "on"): (c, d)}))
    # closes at 5 + 0.9 whichever is last; opens at 11 + 0.1 whichever is first
    assert got["nonoverlap_open_ns"] == pytest.approx(11.1 - 5.9, abs=1e-6)


@pytest.mark.parametrize("timing, want", [
    # phi-prime opens 6.2 ns after phi-bar closes, phi closes 7.2 ns before phi-bar opens
    ({("phip", "on"): (9.0, 10.0), ("phi", "off"): (11.0, 10.0)},
     {"nonoverlap_ns": 6.2, "nonoverlap_open_ns": 6.2, "nonoverlap_close_ns": 7.2, "max_gap_ns": 17.2}),
    # the other way round: 7.2 at the opening, 6.2 at the closing
    ({("phip", "on"): (11.0, 10.0), ("phi", "off"): (12.0, 11.0)},
     {"nonoverlap_ns": 6.2, "nonoverlap_open_ns": 7.2, "nonoverlap_close_ns": 6.2, "max_gap_ns": 17.2}),
    # the largest gap at phi's opening (phi opens 40.1 after phi-bar closes) rather than phi-prime's closing
    ({("phi", "on"): (44.0, 43.0)},
     {"nonoverlap_ns": 8.2, "nonoverlap_open_ns": 8.2, "nonoverlap_close_ns": 10.2, "max_gap_ns": 43.1 - 2.9}),
])
def test_least_and_largest_gap_picked_in_both_orders(timing, want):
    got = measure(waves(timing))
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


def test_four_phases_apart_read_every_figure():
    got = measure(waves(FOUR))
    for name, value in HAND_FOUR.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("timing, want", [
    # phi-bar-prime closes 6 ns before phi-bar (FOUR), and 4 ns after it: its lead reads negative, and the least gap
    # at the opening edge is then phi-prime's after phi-bar-prime (17.1 - 12.9)
    ({}, {"early_bar_ns": 6.0, "nonoverlap_open_ns": 8.2, "max_gap_ns": 24.2}),
    ({("phibarp", "off"): (12.0, 11.0)}, {"early_bar_ns": -4.0, "nonoverlap_open_ns": 17.1 - 12.9,
                                          "max_gap_ns": 24.2}),
    # at the closing edge phi-bar opens first (14.1), phi-bar-prime at 19.1: the least gap is phi's to phi-bar
    # (14.1 - 8.9), and the largest is at the opening edge, phi's after phi-bar-prime (25.1 - 2.9; at the closing
    # edge at most 19.1 - 1.9)
    ({("phibar", "on"): (15.0, 14.0)}, {"nonoverlap_close_ns": 14.1 - 8.9, "nonoverlap_ns": 5.2,
                                        "max_gap_ns": 25.1 - 2.9}),
])
def test_phi_bar_prime_and_phi_bar_in_both_orders(timing, want):
    got = measure(waves({**FOUR, **timing}))
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("phase_first", [True, False])
def test_phi_bar_prime_window_from_phase_and_complement_in_both_orders(phase_first):
    # phi-bar-prime's closing: phase and complement 3 ns apart, either last; its window closes at 5 + 0.9
    a, b = (2.0, 5.0) if phase_first else (5.0, 2.0)
    got = measure(waves({**FOUR, ("phibarp", "off"): (a, b)}))
    assert got["early_bar_ns"] == pytest.approx(8.9 - 5.9, abs=1e-6)
    assert got["phibarp_on_ns"] == pytest.approx(1000 - 19.1 + 5.9, abs=1e-6)


# ------------------------------------------------------------------------------------------------- at the limits

def test_gap_just_under_5_ns_reads_under_5():
    # phi-prime's complement falls 4.9 ns after phi-bar's window closes (2.9 ns): window opens at 7.8
    got = measure(waves({("phip", "on"): (12.0, 7.7)}))
    assert got["nonoverlap_ns"] == pytest.approx(4.9, abs=1e-6)
    assert got["nonoverlap_ns"] < 5


def test_early_just_under_3_ns_reads_under_3():
    # phi-prime closes at 1.9 after the fall; phi's complement rises so that phi closes at 4.8
    got = measure(waves({("phi", "off"): (3.0, 3.9)}))
    assert got["early_ns"] == pytest.approx(2.9, abs=1e-6)
    assert got["early_ns"] < 3


@pytest.mark.parametrize("off, want", [
    ((5.0, 4.0), 3.0),  # phi-bar-prime closes at 5.9, 3 ns before phi-bar (8.9): at the bar
    ((5.0, 5.1), 2.9),  # its complement rises 0.1 ns later, so its PMOS conducts until 6.0: just under
])
def test_early_bar_at_and_just_under_3_ns(off, want):
    got = measure(waves({**FOUR, ("phibarp", "off"): off}))
    assert got["early_bar_ns"] == pytest.approx(want, abs=1e-6)
    if want < 3:
        assert got["early_bar_ns"] < 3


def test_largest_gap_just_over_50_ns_reads_over_50():
    # phi-bar opens 52.0 ns after the fall (its phase's ramp from 51.9): phi-prime's closing gap 50.1
    got = measure(waves({("phibar", "on"): (51.9, 53.0)}))
    assert got["max_gap_ns"] == pytest.approx(52.0 - 1.9, abs=1e-6)
    assert got["max_gap_ns"] > 50


def test_only_the_complements_overlap_fails_the_non_overlap():
    # the true phases keep 11.2 ns apart at phi's closing (phi below 10 % at 8.9, phi-bar above it at 20.1), but
    # phi's complement rises only 30 ns after the fall: its PMOS conducts until 30.9, past phi-bar's opening at 20.1
    got = measure(waves({("phi", "off"): (8.0, 30.0), ("phibar", "on"): (20.0, 21.0)}))
    assert got["nonoverlap_close_ns"] == pytest.approx(20.1 - 30.9, abs=1e-6)
    assert got["nonoverlap_ns"] < 5
    # and at the other edge: phi-bar's complement rises late, phi-prime's phase opens 10 ns after phi-bar's falls
    got = measure(waves({("phibar", "off"): (2.0, 15.0), ("phip", "on"): (12.0, 13.0)}))
    assert got["nonoverlap_open_ns"] == pytest.approx(12.1 - 15.9, abs=1e-6)
    assert got["nonoverlap_ns"] < 5


# ------------------------------------------------------------------------------------------------- must fail

@pytest.mark.parametrize("drop, says", [
    ((("phib", 2),), "phi"),  # phi's complement misses a rise: one window runs on through the next period
    ((("phibar", 3), ("phibarb", 3)), "phi-bar"),  # phi-bar misses an opening altogether
    ((("phip", 0), ("phipb", 0)), "phi-prime"),  # phi-prime misses an opening
    ((("clk", 2),), "where CLK gives"),  # CLK misses a rise: the windows no longer follow the clock
    ((("phibarp", 3), ("phibarpb", 3)), "phi-bar-prime"),  # phi-bar-prime misses an opening
    ((("phibarpb", 2),), "phi-bar-prime"),  # its complement misses a rise: its window runs on over a phi window
])
def test_a_missing_edge_fails(drop, says):
    with pytest.raises(BenchError, match=says):
        measure(waves(drop=drop))


def test_a_complement_stuck_low_fails():
    cols = waves()
    cols["v(phipb)"] = np.zeros(len(cols["time"]))
    with pytest.raises(BenchError, match="phi-prime: on through the whole record"):
        measure(cols)


def test_phi_bar_prime_complement_stuck_low_fails():
    cols = waves(FOUR)
    cols["v(phibarpb)"] = np.zeros(len(cols["time"]))
    with pytest.raises(BenchError, match="phi-bar-prime: on through the whole record"):
        measure(cols)


def test_record_ending_at_a_clk_edge_fails():
    cols = waves()
    keep = cols["time"] <= 5.5e-6 + 50e-9
    with pytest.raises(BenchError, match="after the last CLK edge"):
        measure({k: v[keep] for k, v in cols.items()})


def test_varying_supply_fails():
    cols = waves()
    cols["v(vdd)"] = cols["v(vdd)"] + np.linspace(0, 0.01, len(cols["time"]))
    with pytest.raises(BenchError, match="v\\(vdd\\)"):
        measure(cols)


def test_file_without_the_phi_bar_prime_columns_fails(tmp_path, capsys):
    # a record of the three-phase bench: no v(phibarp) or v(phibarpb) column at all
    names = ["time", *(c for c in clock.COLUMNS if c not in ("v(phibarp)", "v(phibarpb)"))]
    write(tmp_path, waves(), names)
    with pytest.raises(BenchError, match="lacks"):
        read_wrdata(tmp_path / "clock.txt")
    assert clock.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_file_fails_with_exit_1_and_no_figure(tmp_path, capsys):
    assert clock.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "missing" in out.err and " = " not in out.out


def edit_line(k, edit):
    """A garble that rewrites line k (0 is the header) of the file's text."""
    def garble(text):
        lines = text.split("\n")
        lines[k] = edit(lines[k])
        return "\n".join(lines)
    return garble


@pytest.mark.parametrize("garble, says", [
    (edit_line(0, lambda ln: ln.replace(" v(phip) ", " v(other) ")), "lacks"),
    (edit_line(0, lambda ln: ln.replace(" v(phibarp) ", " v(other) ")), "lacks"),
    (edit_line(3, lambda ln: ln.rsplit(" ", 1)[0] + " abc"), "non-number"),
    (edit_line(5, lambda ln: ln.rsplit(" ", 1)[0]), "columns"),
    (edit_line(3, lambda ln: "1 " + ln.split(" ", 1)[1]), "time does not rise"),
    (lambda text: text.split("\n")[0] + "\n", "rows"),
])
def test_garbled_file_fails(tmp_path, capsys, garble, says):
    path = write(tmp_path, waves()) / "clock.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(BenchError, match=says):
        read_wrdata(path)
    assert clock.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------------------------- cross-check

def meas_deck(cols, t_rise, t_fall):
    """A deck that replays the record's columns as PWL sources and lets ngspice's `meas` find the edges of one
    period by name: phi-bar's and phi-bar-prime's closing after the CLK rise at t_rise, phi-prime's opening, phi's
    closing after the CLK fall at t_fall and phi-bar's and phi-bar-prime's opening."""
    lines = ["replay of the clock bench's tt record"]
    for name in ("phi", "phib", "phip", "phipb", "phibar", "phibarb", "phibarp", "phibarpb"):
        pairs = [f"{a:.12g} {b:.9g}" for a, b in zip(cols["time"], cols[f"v({name})"])]
        lines.append(f"V{name} {name} 0 pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines.append("+ )")
    lo, hi = 0.1 * VDD, 0.9 * VDD
    lines += [f".tran 0.01n {cols['time'][-1]:.12g}", ".control", "set num_threads=1", "run",
              f"meas tran b_n_off when v(phibar)={lo} fall=1 from={t_rise}",
              f"meas tran b_p_off when v(phibarb)={hi} rise=1 from={t_rise}",
              f"meas tran pp_n_on when v(phip)={lo} rise=1 from={t_rise}",
              f"meas tran pp_p_on when v(phipb)={hi} fall=1 from={t_rise}",
              f"meas tran p_n_off when v(phi)={lo} fall=1 from={t_fall}",
              f"meas tran p_p_off when v(phib)={hi} rise=1 from={t_fall}",
              f"meas tran b_n_on when v(phibar)={lo} rise=1 from={t_fall}",
              f"meas tran b_p_on when v(phibarb)={hi} fall=1 from={t_fall}",
              f"meas tran bp_n_off when v(phibarp)={lo} fall=1 from={t_rise}",
              f"meas tran bp_p_off when v(phibarpb)={hi} rise=1 from={t_rise}",
              f"meas tran bp_n_on when v(phibarp)={lo} rise=1 from={t_fall}",
              f"meas tran bp_p_on when v(phibarpb)={hi} fall=1 from={t_fall}",
              "let gap_open_ns = (min(pp_n_on, pp_p_on) - max(b_n_off, b_p_off)) * 1e9",
              "let gap_close_ns = (min(b_n_on, b_p_on) - max(p_n_off, p_p_off)) * 1e9",
              "let gap_open_bp_ns = (min(pp_n_on, pp_p_on) - max(bp_n_off, bp_p_off)) * 1e9",
              "let gap_close_bp_ns = (min(bp_n_on, bp_p_on) - max(p_n_off, p_p_off)) * 1e9",
              "let early_bar_ns = (max(b_n_off, b_p_off) - max(bp_n_off, bp_p_off)) * 1e9",
              "print gap_open_ns gap_close_ns gap_open_bp_ns gap_close_bp_ns early_bar_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_tt_fixture_gaps_agree_with_ngspice_meas(tmp_path):
    """The committed excerpt of the tt run (first line names the run) read by this module and, as PWL sources, by
    ngspice's meas with each edge named in the test: phi-prime's opening gap and phi's closing gap of the second
    period, each against phi-bar and against phi-bar-prime, and phi-bar-prime's lead agree within 1 ps."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert FIXTURE.read_text().startswith("* generated by orctile.measure.clock")
    cols = read_wrdata(FIXTURE)
    vdd = float(np.median(cols["v(vdd)"]))
    assert vdd == pytest.approx(VDD, abs=1e-3)
    win, gaps, _ = analyse(cols)
    t_rise, t_fall = 2.5e-6, 3.5e-6

    def mine(phase, bar, edge, lo, hi):
        return next(g for g in gaps if (g.phase, g.bar, g.edge) == (phase, bar, edge) and lo < g.at < hi).value * 1e9

    want = {"gap_open_ns": mine("phip", "phibar", "open", t_rise, t_fall),
            "gap_close_ns": mine("phi", "phibar", "close", t_fall, t_fall + PERIOD / 2),
            "gap_open_bp_ns": mine("phip", "phibarp", "open", t_rise, t_fall),
            "gap_close_bp_ns": mine("phi", "phibarp", "close", t_fall, t_fall + PERIOD / 2)}
    bar, barp = (next(w for w in win[p] if w.close is not None and t_rise < w.close < t_fall)
                 for p in ("phibar", "phibarp"))
    want["early_bar_ns"] = (bar.close - barp.close) * 1e9
    (tmp_path / "replay.sp").write_text(meas_deck(cols, t_rise, t_fall))
    run = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    got = dict(re.findall(r"^((?:gap|early)_\w+_ns)\s*=\s*(\S+)", log, re.M))
    assert set(got) == set(want), log[-2000:]
    for name, value in want.items():
        assert float(got[name]) == pytest.approx(value, abs=1e-3), name
    # and the figures of the excerpt are those the run printed (the excerpt's first line)
    assert measure(cols)["nonoverlap_ns"] == pytest.approx(min(g.value for g in gaps) * 1e9)
