"""Simulator settings of the integrator's switched benches, in one place (architecture section 10; docs/simulator.md).

Each bench takes its setting from `of(bench)`: the command benches (lf, sine, fit) write `option_line()` into their
decks and `tmax_ns` into their tran lines; the deck benches (benches/supply.sp, benches/clock.sp) carry the same line
and step, which a test compares with this table. A setting is adopted for a bench only where the study
(benches/study/settings.py, judged by orctile.views.simulator) found every figure within its bound of a tight
reference run of the same deck at every corner; never because it is faster alone.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

SOLVERS = ("sparse", "klu")  # Sparse 1.3 (the kit's default; its .spiceinit leaves KLU off) or KLU
METHODS = ("gear", "trap")
TRTOL, CHGTOL = 7.0, 1e-14  # ngspice's defaults


class SettingsError(ValueError):
    """A setting that ngspice would not take as meant, or a bench with none."""


@dataclass(frozen=True)
class Settings:
    solver: str
    method: str
    reltol: float
    tmax_ns: float  # the largest time step, the tran line's fourth argument
    trtol: float = TRTOL  # the truncation error's factor; written only where it is not ngspice's default
    chgtol: float = CHGTOL  # the charge tolerance in C; likewise

    def __post_init__(self) -> None:
        if self.solver not in SOLVERS or self.method not in METHODS:
            raise SettingsError(f"solver {self.solver!r} or method {self.method!r} is not one of {SOLVERS}, {METHODS}")
        if not (0 < self.reltol < 1e-2 and 0 < self.tmax_ns <= 100 and 1 <= self.trtol <= 50
                and 1e-16 <= self.chgtol <= 1e-11):
            raise SettingsError(f"reltol {self.reltol:g}, largest step {self.tmax_ns:g} ns, trtol {self.trtol:g} or "
                                f"chgtol {self.chgtol:g} is out of range")

    @property
    def name(self) -> str:
        """A short name for tables and run folders, e.g. klu-gear-2e-04-50n or klu-trap-2e-04-50n-trtol15."""
        return f"{self.solver}-{self.method}-{self.reltol:.0e}-{self.tmax_ns:g}n" + "".join(
            f"-{k}{v:g}" for k, v in self._extra().items())

    def _extra(self) -> dict[str, float]:
        return {k: v for k, v, default in (("trtol", self.trtol, TRTOL), ("chgtol", self.chgtol, CHGTOL))
                if v != default}

    def option_line(self) -> str:
        return f".option {self.solver} method={self.method} reltol={self.reltol:g}" + "".join(
            f" {k}={v:g}" for k, v in self._extra().items())

    @classmethod
    def parse(cls, name: str) -> "Settings":
        """The setting of a name (the inverse of `name`); fails on a name of another form."""
        m = re.fullmatch(r"(\w+)-(\w+)-([0-9.e+-]+)-([0-9.]+)n((?:-(?:trtol|chgtol)[0-9.e+-]+)*)", name)
        if not m:
            raise SettingsError(f"setting {name!r} is not SOLVER-METHOD-RELTOL-TMAXn[-trtolX][-chgtolY]")
        extra = {k: float(v) for k, v in re.findall(r"-(trtol|chgtol)([0-9.]+(?:e[+-]?\d+)?)", m.group(5))}
        return cls(m.group(1), m.group(2), float(m.group(3)), float(m.group(4)), **extra)


# The tight reference of the study (issue 21; architecture section 10, m3): Sparse 1.3, Gear, reltol 2e-5, steps of at
# most 5 ns; the clock bench's at most 0.05 ns, since its own setting already steps 0.5 ns over 1 ns edges
REFERENCE = Settings("sparse", "gear", 2e-5, 5.0)
CLOCK_REFERENCE = Settings("sparse", "gear", 2e-5, 0.05)

# Each bench's setting (docs/simulator.md names the study's run that chose it)
BENCHES = {
    "lf": Settings("klu", "trap", 1e-4, 50.0),
    "sine": Settings("klu", "trap", 5e-5, 50.0),
    "fit": Settings("klu", "trap", 2e-4, 50.0),
    "supply": Settings("klu", "trap", 2e-4, 50.0),
    "clock": Settings("klu", "trap", 2e-4, 50.0),
    "psrr": Settings("klu", "trap", 1e-4, 50.0),
}


def of(bench: str) -> Settings:
    try:
        return BENCHES[bench]
    except KeyError:
        raise SettingsError(f"no simulator setting for bench {bench!r}") from None


def reference(bench: str) -> Settings:
    of(bench)
    return CLOCK_REFERENCE if bench == "clock" else REFERENCE
