"""The sine bench's spectra: docs/pictures/sine_fft.png, one panel a corner, both VOUT loads, each bin in dB under
the tone (bins 1..N/2; DC left out, DR9), from the runs of one signoff run.

    python -m orctile.views.sine_plot RUN [--stamp STAMP] [--out docs/pictures/sine_fft.png]

RUN is signoff's run folder: RUN/spec/sine/CORNER/sine.log holds the samples that orctile.measure.sine printed.
STAMP names the command and commit for the caption. Exits 1, writing nothing, on a missing or garbled log.
"""
from __future__ import annotations

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from orctile.measure import fft, sine

CORNERS = ("tt", "slow_hot", "fast_cold")


def spectrum_db(values: list[float]) -> np.ndarray:
    """Bins 0..N/2 in dB under the largest of bins 1..N/2 (the tone)."""
    mag = np.abs(np.fft.rfft(values))
    return 20 * np.log10(np.maximum(mag, 1e-300) / mag[1:].max())


def plot(run: Path, out: Path, caption: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    samples = {c: sine.read_samples((run / "spec" / "sine" / c / "sine.log").read_text()) for c in CORNERS}
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.8), sharey=True)
    for ax, corner in zip(axes, CORNERS):
        for load, style in ((5.0, "o-"), (0.0, "s--")):
            db = spectrum_db(samples[corner][load])
            r = fft.sfdr(samples[corner][load], 1)
            ax.plot(range(1, len(db)), db[1:], style, ms=3, lw=0.8, label=f"{load:g} pF: SFDR {r.sfdr_db:.1f} dB")
        ax.axhline(-60, color="r", lw=0.8, label="-60 dB (sfdr_5k)")
        ax.set_title(corner)
        ax.set_xlabel("bin (5 kHz each)")
        ax.set_ylim(-140, 5)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("dB under the tone")
    fig.text(0.01, 0.005, textwrap.fill(caption, 170), fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m orctile.views.sine_plot")
    ap.add_argument("run", type=Path)
    ap.add_argument("--stamp", type=Path, default=Path("build/signoff/integrator.stamp"))
    ap.add_argument("--out", type=Path, default=Path("docs/pictures/sine_fft.png"))
    args = ap.parse_args(argv)
    try:
        caption = (f"The sine bench's sampled VOUT, 100 samples over one 5 kHz period after 64 us, at each corner and "
                   f"load, from {args.stamp.read_text().strip()} (python -m orctile.views.sine_plot)")
        print(plot(args.run, args.out, caption))
    except (OSError, fft.FftError) as e:
        print(f"sine_plot: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
