"""Synthetic routing case for the router's speed (issue: 30 nets over 300 um x 300 um), fixed seed.

    python benches/route/synthetic.py [--seed 1] [--out build/route]

Places 30 nets of 2 to 4 Metal2 pins (0.6 x 0.29 um) at random grid-free points of a 300 um square, with 40 random
Metal2 and Metal3 blockages, routes them with orctile.route.router, and prints the wall time, the passes and the
report's totals; writes build/route/route_synthetic.gds for a DRC run.
"""
from __future__ import annotations

import argparse
import random
import sys
import time
from pathlib import Path

from orctile.devices.draw import new_layout, rect
from orctile.route.router import Pin, Router


def case(seed: int = 1, nets: int = 30, size_um: float = 300.0, blockages: int = 40):
    rng = random.Random(seed)
    layout = new_layout()
    top = layout.create_cell("route_synthetic")
    taken = []

    def free(box, gap=3.0):
        return all(box[2] + gap < b[0] or b[2] + gap < box[0] or box[3] + gap < b[1] or b[3] + gap < box[1]
                   for b in taken)

    for _ in range(blockages):
        layer = rng.choice(["Metal2", "Metal3"])
        w, h = (rng.uniform(10, 40), 1.0) if layer == "Metal2" else (1.0, rng.uniform(10, 40))
        x, y = round(rng.uniform(0, size_um - w) / 0.005) * 0.005, round(rng.uniform(0, size_um - h) / 0.005) * 0.005
        box = (round(x, 3), round(y, 3), round(x + round(w / 0.005) * 0.005, 3), round(y + round(h / 0.005) * 0.005, 3))
        if free(box):
            taken.append(box)
            rect(top, layer, *box)
    pins = []
    for n in range(nets):
        for k in range(rng.randint(2, 4)):
            while True:
                x = round(rng.uniform(0, size_um) / 0.005) * 0.005
                y = round(rng.uniform(0, size_um) / 0.005) * 0.005
                box = (round(x, 3), round(y, 3), round(x + 0.6, 3), round(y + 0.29, 3))
                if free(box):
                    break
            taken.append(box)
            rect(top, "Metal2", *box)
            pins.append(Pin(f"n{n}", f"n{n}.p{k}", "Metal2", box))
    return layout, top, pins


def main(argv=None) -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--out", type=Path, default=Path("build/route"))
    args = p.parse_args(argv)
    layout, top, pins = case(args.seed)
    t0 = time.perf_counter()
    router = Router(top, pins)
    routes = router.route()
    dt = time.perf_counter() - t0
    args.out.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out / "route_synthetic.gds"))
    print(f"nets = {len(routes)}")
    print(f"pins = {len(pins)}")
    print(f"passes = {router.passes}")
    print(f"route_s = {dt:.2f}")
    print(f"length_um = {sum(r.length_um for r in routes.values()):.1f}")
    print(f"vias = {sum(sum(r.vias.values()) for r in routes.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
