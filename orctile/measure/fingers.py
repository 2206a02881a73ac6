"""Parallel fingers of an extracted netlist merged into one device each, for the integrator's command benches.

Magic writes each finger of a multi-finger MOS as its own device (the extracted sc_integrator holds 287 of them
where its schematic has 115), and ngspice evaluates the PSP model once per device: the lf bench ran 3.5 times
slower per Newton iteration on the extracted top than on the schematic, at the same count of time points and
iterations (docs/budget.md). Fingers of one model with the same gate, bulk and the same two diffusion nets (in
either order) and the same length are one transistor: merged, W is their sum, ng their count, and the junction
areas and perimeters (ad, as, pd, ps) their sums, each finger's drain and source taken in the merged device's
orientation. The PSP model takes a device as ng fingers of W / ng each, so the merged device is the fingers'
parallel connection. Nothing else changes: capacitors, other devices and the order of first appearance stay.

    merge(text) -> (text, fingers_in, devices_out)
    bench_env(env) -> env with the merged copy as its netlist (the lf, sine and fit benches)

Fails on a MOS line it cannot read (continuation lines, an m other than 1, a missing w or l, or parameters that
differ among the fingers beyond w, ng and the junction geometry).
"""
from __future__ import annotations

import dataclasses
import re

from orctile.design import trim

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
MERGED_NAME = "cells_merged.spice"  # bench_env's copy, in the run folder
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class FingerError(ValueError):
    """A MOS line that can't be read or merged."""


def _number(text: str) -> float:
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", text)
    if not m:
        raise FingerError(f"{text} is not a number")
    unit = m.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise FingerError(f"{text}: unknown scale {m.group(2)}")
    return float(m.group(1)) * (SUFFIX[unit[0]] if unit else 1.0)


def _device(line: str) -> tuple[str, list[str], str, dict[str, str]] | None:
    """(name, [d, g, s, b], model, params) of a MOS line of MODELS, or None for any other line."""
    t = line.split()
    if len(t) < 6 or not t[0][:1] in "Xx" or t[5].lower() not in MODELS:
        return None
    params = {}
    for p in t[6:]:
        m = PARAM.match(p)
        if not m:
            raise FingerError(f"{t[0]}: cannot read {p!r}")
        params[m.group(1).lower()] = m.group(2)
    if "w" not in params or "l" not in params:
        raise FingerError(f"{t[0]}: no w or l")
    if _number(params.get("m", "1")) != 1:
        raise FingerError(f"{t[0]}: m = {params['m']}; only single devices are merged")
    return t[0], t[1:5], t[5], params


def merge(text: str) -> tuple[str, int, int]:
    """The netlist with parallel fingers merged; and the counts of MOS lines before and after."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("+") and k and _device(lines[k - 1]) is not None:
            raise FingerError(f"line {k + 1}: a continuation line after a MOS line")
    groups: dict[tuple, list[int]] = {}
    parsed: dict[int, tuple] = {}
    for k, line in enumerate(lines):
        dev = _device(line)
        if dev is None:
            continue
        name, (d, g, s, b), model, params = dev
        parsed[k] = dev
        fixed = tuple(sorted((p, v) for p, v in params.items() if p not in SUMMED + ("ng", "m")))
        key = (model.lower(), g, b, frozenset((d, s)), fixed)
        groups.setdefault(key, []).append(k)
    out, first_of = [], {}
    for key, ks in groups.items():
        first_of[ks[0]] = key
    n_in = len(parsed)
    for k, line in enumerate(lines):
        if k not in parsed:
            out.append(line)
            continue
        if k not in first_of:
            continue  # merged into the group's first finger
        ks = groups[first_of[k]]
        name, (d, g, s, b), model, params = parsed[k]
        total = {p: 0.0 for p in SUMMED}
        fingers = 0
        for j in ks:
            _, (dj, _, sj, _), _, pj = parsed[j]
            flip = (dj, sj) != (d, s)
            for p in SUMMED:
                src = SWAPPED.get(p, p) if flip else p
                total[p] += _number(pj[src]) if src in pj else 0.0
            fingers += int(_number(pj.get("ng", "1")))
        merged = dict(params)
        for p in SUMMED:
            if p in params or total[p]:
                merged[p] = f"{total[p]:.6g}"
        merged["ng"] = str(fingers)
        merged.pop("m", None)
        out.append(" ".join([name, d, g, s, b, model] + [f"{p}={v}" for p, v in merged.items()]))
    return "\n".join(out) + "\n", n_in, len(groups)


def bench_env(env: trim.Command) -> trim.Command:
    """A command bench's environment with its netlist replaced by a merged copy in its run folder
    (MERGED_NAME); fails as merge does, or on a netlist that can't be read."""
    try:
        text = env.netlist.read_text()
    except OSError as e:
        raise FingerError(f"{env.netlist}: {e.strerror}") from None
    merged, _, _ = merge(text)
    out = env.run_dir / MERGED_NAME
    out.write_text(merged)
    return dataclasses.replace(env, netlist=out)
