# Orctile

Orctile is a Python library of analog layout primitives for the IHP SG13G2 3.3 V CMOS kit (`ihp-sg13g2`): thick-oxide
MOS devices, MIM capacitor units, taps, via arrays and primitives built from them (transmission gate; capacitor array,
matched pairs, mirrors, guard rings and a router to follow). Each generator takes parameters and gives a
`klayout.db` cell with labelled pins and a matching SPICE subcircuit. The library is proved on a parasitic-compensated
switched-capacitor integrator and a trimmed PTAT/CTAT temperature-sensing front end, each held to a written
specification (signoff/*.limits.toml) over corners and mismatch, on extracted netlists.

## Set-up and use

Two commands do all set-up (a virtual environment in `.venv`, `pip install -e .[dev]`):

    make         # main job: layouts (build/gds), netlists, reports, then signoff on everything built so far
    make test    # the tests: pytest, the layout check, then the same signoff runs

Needs: Python 3.11 (`python3`), `PDK_ROOT` naming the folder that holds `ihp-sg13g2`, and on PATH ngspice, KLayout,
Magic and Netgen, and **`signoff`**, the project's sign-off command, a tool the project needs and does not contain.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the open
list, signoff/pending, which CI prints.

Other targets: `make layouts`, `make netlists`, `make reports` (docs/sizing.md), `make pictures` (docs/pictures),
`make layout-check` (the project's own check of guard rings, dummy rings and common centroids against
signoff/layout_rules.toml), `make signoff-primitives`, `make signoff-integrator`, `make tables` (gm/Id tables), `make plots` (docs/opamp.md),
`make clock-plot`, `make mc MC=300` (the op-amp's rows with more samples), `make pending`.

## Layout of the repository

- `orctile/`: `tech.py` (layers and rule values read from the kit at run time), `devices/` (MOS, MIM unit, taps,
  vias, rows of matched fingers), `primitives/` (tgate, cap_array, diff_pair, current_mirror, guard_ring,
  placement), `checks/` (layout check), `design/` (sizing), `measure/` (hold, caparray bench), `views/`
  (pictures), `route/` (router, via stacks), `blocks/` (ota_stage1, opamp_miller, clockgen), `cli.py` (`python -m orctile layouts|netlists|list`).
- `cells/`: hand-written schematics of the blocks (their LVS references).
- `netlists/`: generated subcircuits of the cells (first line names the generator).
- `benches/`: ngspice decks run by signoff. `signoff/`: configurations, limits, the open list.
- `tests/`: pytest. `docs/`: sizing report, review table, budget.
