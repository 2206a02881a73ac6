# Orctile

Orctile is a Python library of analog layout primitives for the IHP SG13G2 3.3 V CMOS kit (`ihp-sg13g2`): thick-oxide
MOS devices, MIM capacitor units, taps, via arrays, guard rings and primitives built from them (transmission gate,
capacitor array, matched pairs, mirrors, logic gates), a maze router with via stacks, and blocks drawn from them (the
op-amp's first stage, the two-stage Miller op-amp, the non-overlapping clock generator). Each generator takes
parameters and gives a `klayout.db` cell with labelled pins and a matching SPICE subcircuit. The library is proved
on a parasitic-compensated switched-capacitor integrator and a trimmed PTAT/CTAT temperature-sensing front end, each held to a written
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
signoff/layout_rules.toml), `make signoff-primitives`, `make signoff-integrator`, `make tables` (gm/Id tables),
`make mc MC=300` (the op-amp's rows with more samples), `make opamp-nominal` (the op-amp's benches on the extracted
cells at each corner without mismatch), `make plots` (docs/opamp.md and its Bode plots from the last two),
`make clock-plot` (docs/pictures/clock_tt.png), `make crossings` (the benches once at the crossings of the
specification's ranges, outside CI: docs/crossings.md, with crossings-lf and crossings-psrr), `make cp` and `make
dc-gain` (the summing node's C_P on the extracted cells and on the extracted top, and the op-amp's DC gain, outside
CI: the fixtures that docs/sizing.md is made from), `make wiring` (the top's wiring on SUM, INP and VOUT for the loop bench, benches/wiring.spice, from a
named `signoff extract` run) and `make layout-report` (docs/layout.md), `make trim`
(the integrator's trim code at each corner: tests/cases/trim_codes.csv, which `make signoff-integrator` compares
with its own lf runs), `make crossings-lf` (the lf bench at the crossings, outside CI: docs/crossings_lf.md and the
crossings' trim codes), `make crossings-psrr` (the psrr bench at the crossings, then `make psrr-report`:
docs/psrr_runs.md), `make integrator-report` (docs/integrator_runs.md and the sine bench's spectra from the last
integrator signoff run), `make simulator-report` (docs/simulator.md from the committed settings study), `make pending`.

## Layout of the repository

- `orctile/`, in layers that import only downwards (architecture section 3): `tech.py` (layers and rule values read
  from the kit at run time) and `spice.py` (subcircuits from templates); `devices/` (MOS, MIM unit, taps, vias, rows
  of matched fingers, guard rings); `primitives/` (tgate, trim_switch, cap_array, diff_pair, current_mirror, logic
  gates, placement, switch_group) and `route/` (router, via stacks); `blocks/` (ota_stage1, opamp_miller, clockgen,
  sc_integrator); `design/`
  (sizing, gm/Id tables, the op-amp's sizing, trim: the integrator's calibration routine); `measure/` (readers of the
  benches' prints and the command benches: caparray, clock, hold, loop, lf, sine, fft, fit, psrr, supply, cp_top;
  noise, the noise bench's sources and spectra (its bench not built yet); fingers, which
  merges an extracted netlist's parallel fingers; wiring; excerpt, which writes fixtures from runs) and `checks/` (layout
  check); `views/` (pictures, the op-amp's report, the crossings table, the lf and supply report, the psrr report,
  the settings study's report, the layout report); `cli.py` (`python
  -m orctile layouts|netlists|list`).
- `cells/`: hand-written schematics of the blocks (their LVS references), sc_integrator's among them.
- `netlists/`: generated subcircuits of the cells (first line names the generator).
- `benches/`: ngspice decks run by signoff. `signoff/`: configurations, limits, the open list.
- `tests/`: pytest; `tests/cases/` (committed fixtures), `tests/faults/` (the planted faults, patches applied to a
  copy). `docs/`: sizing report, the op-amp's, the clock generator's and the integrator's reports, the crossings
  tables, the review table, the budget.
