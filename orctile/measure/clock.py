"""Post script of the clock bench: the on-windows of the integrator's switches from clockgen's phases and their
complements, and the gaps between them (architecture sections 5.5 and 6; design review LR3).

    python -m orctile.measure.clock [DIR]     (DIR defaults to $SIGNOFF_DIR, the run folder)
    python -m orctile.measure.clock DIR --plot PNG --fixture TXT --caption TEXT     (make clock-plot)

The deck (benches/clock.sp) writes DIR/clock.txt with `set wr_singlescale`, `set wr_vecnames` and
    wrdata clock.txt v(clk) v(phi) v(phib) v(phip) v(phipb) v(phibar) v(phibarb) v(phibarp) v(phibarpb) v(vdd)
a header line of those names after `time` and one row of numbers per time point.

A transmission gate conducts while its NMOS gate (the phase) is above 10 % of VDD or its PMOS gate (the
complement) below 90 % of VDD, so a switch's on-window is the union of those two stretches; crossings are
interpolated linearly between points. Two groups of phases: phi and phi-prime (the phi group), phi-bar and
phi-bar-prime (the phi-bar group). Per clock period there is one window of each phase: the script checks that
against the bench's own CLK (each CLK rise starts a window of each phase of the phi group, each fall one of each of
the phi-bar group), that no window spans a whole window of the other group, that phi-prime's window overlaps phi's
and phi-bar-prime's overlaps phi-bar's, and that the two groups' pairs of windows alternate.
Gaps are taken between neighbouring pairs, each window of the phi group against each window of the phi-bar group
before it (the opening edge) and after it (the closing edge); an overlap reads negative.

Prints `name = number` lines, in ns: nonoverlap_ns (the least gap), max_gap_ns (the largest), nonoverlap_open_ns
and nonoverlap_close_ns (the least at the phi group's opening and closing edges), early_ns (the least lead of
phi-prime's window closing before phi's), early_bar_ns (the least lead of phi-bar-prime's window closing before
phi-bar's), phi_on_ns, phip_on_ns, phibar_on_ns and phibarp_on_ns (each the shortest complete window). Exits 1
with a message, printing no figure, when the file is missing or garbled, when a window or edge is missing or extra,
or when fewer than two gaps of each edge were measured for a pair of phases of the two groups. --plot draws the
waveforms and windows of one period (matplotlib); --fixture writes the excerpt that tests/test_clock.py
cross-checks.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FILE = "clock.txt"
COLUMNS = ("v(clk)", "v(phi)", "v(phib)", "v(phip)", "v(phipb)", "v(phibar)", "v(phibarb)", "v(phibarp)",
           "v(phibarpb)", "v(vdd)")
NMOS_ON = 0.1  # a switch's NMOS conducts above 10 % of VDD (LR3) ...
PMOS_ON = 0.9  # ... its PMOS below 90 % of VDD
CLK_LEVEL = 0.5  # CLK edges at half VDD
VDD_TOL_V = 1e-3  # the supply column must be constant
END_MARGIN_S = 100e-9  # the record must run this long after its last CLK edge, so that edge's windows are in it
MIN_GAPS = 2  # gaps of each edge, for each pair of phases of the two groups
MIN_POINTS = 10
KEEP_S = 5e-9  # fixture rows kept round each crossing (the outputs' edges take about 1 ns)
NAMES = {"phi": "phi", "phip": "phi-prime", "phibar": "phi-bar", "phibarp": "phi-bar-prime"}
PHI_GROUP = ("phi", "phip")  # windows that each CLK rise starts
BAR_GROUP = ("phibar", "phibarp")  # ... and each CLK fall


class BenchError(RuntimeError):
    """An input the post script can't use, or windows that don't follow the clock."""


@dataclass(frozen=True)
class Window:
    """One on-window in s; open is None when the switch is on at the record's start, close None at its end."""
    open: float | None
    close: float | None

    def overlaps(self, other: "Window") -> bool:
        lo = max(-math.inf if self.open is None else self.open, -math.inf if other.open is None else other.open)
        hi = min(math.inf if self.close is None else self.close, math.inf if other.close is None else other.close)
        return lo < hi

    def contains(self, other: "Window") -> bool:
        """True when other lies wholly inside this window (both its edges known)."""
        if other.open is None or other.close is None:
            return False
        return (self.open is None or self.open <= other.open) and (self.close is None or other.close <= self.close)


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name (lines starting with '*' are
    comments); checks the names, the row lengths, that every value is finite and that time rises."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("*")]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    if names[0] != "time" or any(c not in names for c in COLUMNS):
        raise BenchError(f"{path}: header {' '.join(names)!r} lacks time or one of {', '.join(COLUMNS)}")
    try:
        rows = [[float(x) for x in ln.split()] for ln in lines[1:]]
    except ValueError as e:
        raise BenchError(f"{path}: a row holds a non-number ({e})") from None
    bad = [i + 2 for i, r in enumerate(rows) if len(r) != len(names)]
    if bad:
        raise BenchError(f"{path}: line {bad[0]} has not {len(names)} columns")
    if len(rows) < MIN_POINTS:
        raise BenchError(f"{path}: {len(rows)} rows, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise from row to row")
    return {n: data[:, k] for k, n in enumerate(names)}


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, bool]]:
    """Times where v crosses level, linearly interpolated, each with True for a rise and False for a fall."""
    above = v > level
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        out.append((float(tc), bool(above[k + 1])))
    return out


def _stretches(t: np.ndarray, v: np.ndarray, level: float, on_above: bool) -> list[tuple[float, float]]:
    """Intervals where v is above (on_above) or below level; the record's ends stand for edges outside it."""
    out, start = [], (t[0] if (v[0] > level) == on_above else None)
    for tc, rising in crossings(t, v, level):
        if rising == on_above:
            start = tc
        else:
            out.append((start, tc))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out


def on_windows(t: np.ndarray, phase: np.ndarray, comp: np.ndarray, vdd: float) -> list[Window]:
    """A switch's on-windows: the union of phase above 10 % VDD and complement below 90 % VDD (LR3)."""
    parts = sorted(_stretches(t, phase, NMOS_ON * vdd, True) + _stretches(t, comp, PMOS_ON * vdd, False))
    merged: list[list[float]] = []
    for a, b in parts:
        if merged and a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    return [Window(None if a <= t[0] else a, None if b >= t[-1] else b) for a, b in merged]


def _key(w: Window) -> float:
    return -math.inf if w.open is None else w.open


@dataclass
class Gap:
    """One gap in s: between phase's window ('phi' or 'phip') and bar's ('phibar' or 'phibarp'); edge 'open' (bar
    closes, then phase opens) or 'close' (phase closes, then bar opens); at, the time of phase's edge."""
    phase: str
    bar: str
    edge: str
    at: float
    value: float


def analyse(cols: dict[str, np.ndarray]) -> tuple[dict[str, list[Window]], list[Gap], dict[str, list[float]]]:
    """Each switch's windows, the gaps between neighbouring windows and the primed phases' leads ('early': phi-prime's,
    'early_bar': phi-bar-prime's), in s, after the checks of the module note."""
    t, vdd_col = cols["time"], cols["v(vdd)"]
    vdd = float(np.median(vdd_col))
    if vdd <= 0 or np.ptp(vdd_col) > VDD_TOL_V:
        raise BenchError(f"v(vdd) is not a constant positive supply ({vdd_col.min():.4f} to {vdd_col.max():.4f} V)")
    clk = crossings(t, cols["v(clk)"], CLK_LEVEL * vdd)
    rises = [tc for tc, r in clk if r]
    falls = [tc for tc, r in clk if not r]
    if len(rises) < 2 or len(falls) < 2:
        raise BenchError(f"CLK has {len(rises)} rising and {len(falls)} falling edges; at least two of each needed")
    if t[-1] - max(rises + falls) < END_MARGIN_S:
        raise BenchError(f"the record ends {(t[-1] - max(rises + falls)) * 1e9:.1f} ns after the last CLK edge, "
                         f"under {END_MARGIN_S * 1e9:.0f} ns")
    win = {p: on_windows(t, cols[f"v({p})"], cols[f"v({p}b)"], vdd) for p in PHI_GROUP + BAR_GROUP}
    for p in PHI_GROUP + BAR_GROUP:
        if any(w.open is None and w.close is None for w in win[p]):
            raise BenchError(f"{NAMES[p]}: on through the whole record (no edge)")
        want = len(rises if p in PHI_GROUP else falls) + (1 if win[p] and win[p][0].open is None else 0)
        if len(win[p]) != want:
            raise BenchError(f"{NAMES[p]}: {len(win[p])} on-windows where CLK gives {want} (a missing or extra edge)")
    for a in PHI_GROUP:
        for b in BAR_GROUP:
            for p, q in ((a, b), (b, a)):
                for k, w in enumerate(win[p]):
                    if any(w.contains(x) for x in win[q]):
                        raise BenchError(f"{NAMES[p]}'s window {k + 1} spans a whole {NAMES[q]} window "
                                         "(a missing edge)")
    pairs = list(zip(*(win[p] for p in PHI_GROUP)))
    bars = list(zip(*(win[p] for p in BAR_GROUP)))
    for group, both in ((PHI_GROUP, pairs), (BAR_GROUP, bars)):
        for k, (a, b) in enumerate(both):
            if not a.overlaps(b):
                raise BenchError(f"{NAMES[group[1]]}'s window {k + 1} does not overlap {NAMES[group[0]]}'s")
    # the phi-bar group's pairs alternate with the phi group's
    seq = sorted([("B", x) for x in bars] + [("P", x) for x in pairs], key=lambda e: min(_key(x) for x in e[1]))
    for (g1, _), (g2, _) in zip(seq, seq[1:]):
        if g1 == g2:
            one, other = ("phi-bar", "phi") if g1 == "B" else ("phi", "phi-bar")
            raise BenchError(f"two {one} windows with no {other} window between them (a missing edge)")
    gaps = []
    for (g1, x1), (g2, x2) in zip(seq, seq[1:]):
        if g1 == "B":  # phi-bar and phi-bar-prime close, then each of phi and phi-prime opens
            for q, b in zip(BAR_GROUP, x1):
                for p, w in zip(PHI_GROUP, x2):
                    if b.close is not None and w.open is not None:
                        gaps.append(Gap(p, q, "open", w.open, w.open - b.close))
        else:  # phi and phi-prime close, then each of phi-bar and phi-bar-prime opens
            for p, w in zip(PHI_GROUP, x1):
                for q, b in zip(BAR_GROUP, x2):
                    if w.close is not None and b.open is not None:
                        gaps.append(Gap(p, q, "close", w.close, b.open - w.close))
    for p in PHI_GROUP:
        for q in BAR_GROUP:
            for e in ("open", "close"):
                n = sum(1 for g in gaps if g.phase == p and g.bar == q and g.edge == e)
                if n < MIN_GAPS:
                    raise BenchError(f"{n} gaps between {NAMES[p]} and {NAMES[q]} at the "
                                     f"{'opening' if e == 'open' else 'closing'} edge, fewer than {MIN_GAPS}")
    leads = {}
    for name, group, both in (("early", PHI_GROUP, pairs), ("early_bar", BAR_GROUP, bars)):
        leads[name] = [a.close - b.close for a, b in both if a.close is not None and b.close is not None]
        if not leads[name]:
            raise BenchError(f"no {NAMES[group[0]]} window with {NAMES[group[1]]}'s closing edge and its own")
    return win, gaps, leads


def measure(cols: dict[str, np.ndarray]) -> dict[str, float]:
    """The figures, in ns, from the bench's columns (see the module note)."""
    win, gaps, leads = analyse(cols)
    every = [g.value for g in gaps]
    out = {"nonoverlap_ns": min(every), "max_gap_ns": max(every),
           "nonoverlap_open_ns": min(g.value for g in gaps if g.edge == "open"),
           "nonoverlap_close_ns": min(g.value for g in gaps if g.edge == "close"),
           "early_ns": min(leads["early"]), "early_bar_ns": min(leads["early_bar"])}
    for p in PHI_GROUP + BAR_GROUP:
        whole = [w.close - w.open for w in win[p] if w.open is not None and w.close is not None]
        if not whole:
            raise BenchError(f"{NAMES[p]}: no complete on-window")
        out[f"{p}_on_ns"] = min(whole)
    return {k: v * 1e9 for k, v in out.items()}


def write_fixture(cols: dict[str, np.ndarray], path: Path, source: str, keep_s: float = KEEP_S) -> int:
    """An excerpt of the columns for tests: the rows within keep_s of a crossing of 10, 50 or 90 % of VDD by any
    column, and the first and last rows; between kept rows no column crosses those levels, so the windows and gaps
    read from the excerpt are those of the whole record. Returns the rows kept."""
    t = cols["time"]
    vdd = float(np.median(cols["v(vdd)"]))
    keep = np.zeros(len(t), dtype=bool)
    keep[[0, -1]] = True
    for name in COLUMNS[:-1]:
        for level in (NMOS_ON, CLK_LEVEL, PMOS_ON):
            for tc, _ in crossings(t, cols[name], level * vdd):
                keep |= np.abs(t - tc) <= keep_s
    names = ["time", *COLUMNS]
    rows = [" ".join(f"{cols[n][k]:.9g}" for n in names) for k in np.nonzero(keep)[0]]
    path.write_text(f"* generated by orctile.measure.clock --fixture from {source}\n" + " ".join(names) + "\n"
                    + "\n".join(rows) + "\n")
    return len(rows)


def plot(cols: dict[str, np.ndarray], path: Path, caption: str) -> None:
    """Waveforms of one clock period and the two edges zoomed, the 10 % and 90 % levels and the windows shaded."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    win, gaps, _ = analyse(cols)
    t = cols["time"]
    vdd = float(np.median(cols["v(vdd)"]))
    rise = min(g.at for g in gaps if g.edge == "open" and g.at > 2e-6)  # an opening edge of the second period
    fall = min(g.at for g in gaps if g.edge == "close" and g.at > rise)
    pulse = next(w for w in win["phi"] if w.open is not None and w.open >= rise - 1e-9)
    spans = [(pulse.open - 0.3e-6, pulse.close + 0.8e-6), (rise - 40e-9, rise + 30e-9), (fall - 30e-9, fall + 40e-9)]
    titles = ["one period", "phi-bar-prime and phi-bar off, then phi-prime and phi on",
              "phi-prime and phi off, then phi-bar-prime and phi-bar on"]
    colours = {"phi": "tab:blue", "phip": "tab:green", "phibar": "tab:red", "phibarp": "tab:orange"}
    fig, axes = plt.subplots(3, 1, figsize=(9, 10))
    for ax, (a, b), title in zip(axes, spans, titles):
        m = (t >= a) & (t <= b)
        for p, c in colours.items():
            ax.plot(t[m] * 1e9, cols[f"v({p})"][m], color=c, label=f"{NAMES[p]}")
            ax.plot(t[m] * 1e9, cols[f"v({p}b)"][m], color=c, ls="--", label=f"{NAMES[p]} complement")
            for w in win[p]:
                lo = a if w.open is None else max(w.open, a)
                hi = b if w.close is None else min(w.close, b)
                if lo < hi:
                    ax.axvspan(lo * 1e9, hi * 1e9, color=c, alpha=0.08)
        ax.plot(t[m] * 1e9, cols["v(clk)"][m], color="0.5", lw=0.8, label="CLK")
        for level in (NMOS_ON, PMOS_ON):
            ax.axhline(level * vdd, color="k", lw=0.5, ls=":")
        ax.set_xlim(a * 1e9, b * 1e9)
        ax.set_ylabel("V")
        ax.set_title(title, fontsize=10)
    axes[-1].set_xlabel("time (ns); shaded: each switch's on-window (phase above 10 % VDD or complement below 90 %)")
    axes[0].legend(fontsize=7, ncol=4, loc="upper right")
    fig.suptitle(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m orctile.measure.clock")
    ap.add_argument("folder", nargs="?", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    ap.add_argument("--fixture", type=Path, help="also write an excerpt of clock.txt for tests")
    ap.add_argument("--plot", type=Path, help="also draw the waveforms into this PNG")
    ap.add_argument("--caption", default="", help="the plot's caption (the run that made it)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        cols = read_wrdata(args.folder / FILE)
        figures = measure(cols)
        if args.fixture:
            write_fixture(cols, args.fixture, args.caption or str(args.folder))
        if args.plot:
            plot(cols, args.plot, args.caption)
    except BenchError as e:
        print(f"clock: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
