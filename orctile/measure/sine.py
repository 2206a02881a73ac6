"""The sine bench: SFDR of the integrator at 5 kHz by a coherent FFT of its sampled output (architecture section 6;
design review DR9, IR3, IR7).

    python -m orctile.measure.sine      (a signoff command bench, cell sc_integrator: once per corner)

Applies the committed trim table's code for its corner ($SIGNOFF_CORNER; tests/cases/trim_codes.csv, IR7), drives
VIN with 1 Vpp at exactly 5 kHz about VREF from t = 0, and at each VOUT load (5 and 0 pF, one ngspice run, alterparam
and reset) samples VOUT at the end of phi-bar (20 ns before each CLK rise, from the bench's own CLK source) for one
tone period, N = 100 samples, after SETTLE_US of settling (ten time constants of the 25 kHz pole, IR3). SFDR over
bins 1..N/2 with DC and the fundamental left out (orctile.measure.fft).

Prints `name = number` lines: sfdr_5k_db, the lower of the two loads; spur_bin, that load's largest spur's bin;
sfdr_5p_db, sfdr_0p_db, amplitude_5p_v, amplitude_0p_v (the tone's peak at VOUT) and trim_code. Exits 1, printing no
figure, when the corner has no row in the table, the run fails, or a sample is missing or garbled.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from orctile.design import simulator, trim
from orctile.measure import fft, fingers

TONE_HZ = 5e3  # architecture section 6
AMPLITUDE_V = 0.5  # 1 Vpp about VREF
N = 100  # samples: one tone period at 500 kHz
SETTLE_US = 64.0  # at least ten time constants of the pole, 1/(2 pi 25 kHz) = 6.4 us (IR3)
LOADS_PF = (5.0, 0.0)
SAMPLE_RE = re.compile(r"^sine_l(\d+)p_y(\d+) = (\S+)\s*$")


def sample_times_us() -> list[float]:
    """Ends of phi-bar (20 ns before each CLK rise at 1, 3, 5 ... us) from the first after SETTLE_US."""
    first = next(k for k in range(10**6) if trim.PERIOD_US * k + trim.PERIOD_US / 2 > SETTLE_US)
    end = trim.PERIOD_US / 2 - trim.SAMPLE_BEFORE_RISE_NS * 1e-3
    return [trim.PERIOD_US * (first + n) + end for n in range(N)]


def deck(header: Path | None, netlist: Path | None, code: int, cell_lines: list[str] | None = None,
         settings: simulator.Settings | None = None) -> str:
    """The bench's deck at its simulator settings (orctile.design.simulator) unless `settings` are given (the settings
    study)."""
    settings = settings or simulator.of("sine")
    bits = trim.code_bits(code)
    times = sample_times_us()
    lines = ["sine: the integrator at 5 kHz, 1 Vpp, sampled at the end of phi-bar (written by orctile.measure.sine)",
             f'.include "{header}"' if header else "",
             *(cell_lines if cell_lines is not None else [f'.include "{netlist}"']),
             ".param cl_pf=5",
             f"Vin vin 0 SIN({{vdd/2}} {AMPLITUDE_V:g} {TONE_HZ:g} 0 0 0)",
             *[f"Vtrim{b} trim{b} 0 {{vdd*{bit}}}" for b, bit in zip((2, 1, 0), bits)],
             *trim.dut_lines(settings),
             ".control", "set num_threads=1", "set numdgt=10"]
    for load in LOADS_PF:
        tag = f"l{load:g}p"
        lines += [f"alterparam cl_pf = {load:g}", "reset",
                  f"tran 2n {times[-1] + 0.5:g}u 0 {settings.tmax_ns:g}n",
                  "let k = 0", f"while k < {N}",
                  f"  let ts = ({times[0]:g} + k * {trim.PERIOD_US:g}) * 1u",
                  "  meas tran s find v(vout) at=$&ts",
                  f"  let sine_{tag}_y$&k = s", f"  print sine_{tag}_y$&k",
                  "  let k = k + 1", "end"]
    return "\n".join(lines + ["echo sine_done = 1", ".endc", ".end"]) + "\n"


def read_samples(log: str) -> dict[float, list[float]]:
    """{load: N samples} of a run's output; fails on a missing, doubled or garbled sample or a run cut short."""
    found: dict[float, dict[int, float]] = {}
    for line in log.splitlines():
        m = SAMPLE_RE.match(line.strip())
        if not m:
            continue
        load, k = float(m.group(1)), int(m.group(2))
        try:
            value = float(m.group(3))
        except ValueError:
            raise fft.FftError(f"sample {line.strip()} is not a number") from None
        if k in found.setdefault(load, {}):
            raise fft.FftError(f"sample {k} at {load:g} pF printed twice")
        found[load][k] = value
    if "sine_done = 1" not in log:
        raise fft.FftError("the run did not reach its end (no sine_done = 1)")
    out = {}
    for load in LOADS_PF:
        got = found.get(load, {})
        if sorted(got) != list(range(N)):
            raise fft.FftError(f"{len(got)} of {N} samples at {load:g} pF")
        out[load] = [got[k] for k in range(N)]
    return out


def figures(samples: dict[float, list[float]], code: int) -> list[str]:
    m = fft.tone_bin([t * 1e-6 for t in sample_times_us()], TONE_HZ)
    results = {load: fft.sfdr(values, m) for load, values in samples.items()}
    load, worst = fft.lower(results)
    return [f"sfdr_5k_db = {worst.sfdr_db:.6g}", f"spur_bin = {worst.spur_bin}",
            f"sfdr_5p_db = {results[5.0].sfdr_db:.6g}", f"sfdr_0p_db = {results[0.0].sfdr_db:.6g}",
            f"amplitude_5p_v = {results[5.0].tone_amplitude:.6g}", f"amplitude_0p_v = {results[0.0].tone_amplitude:.6g}",
            f"trim_code = {code}"]


def main() -> int:
    try:
        env = fingers.bench_env(trim.command_env())
        code = trim.corner_code(env.corner)
        log = trim.run(deck(env.header, env.netlist, code), env.run_dir, env.spiceinit, "sine")
        lines = figures(read_samples(log), code)
    except (trim.TrimError, fft.FftError, fingers.FingerError) as e:
        print(f"sine: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
