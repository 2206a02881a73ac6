# Budget

## Targets (architecture section 10)

A later machine may have only 2 cores, and CI must end within 60 minutes there too, so the whole CI is held to
100 core-minutes: about 50 minutes of wall time on 2 cores (design review IR9). That 100 must also hold the benches
still to come (psrr with its fault, noise, the model bench and the sensor: about 35 core-min, design review NR5), so
the whole CI before psrr is held to 65 and the integrator's spec and faults to 55 of it. Every fault's re-run counts.
Each landing is measured twice, on this project's 8-core machine and on 2 cores (`taskset -c 0,1`), and the lines
below name the run that made each figure. Core-minutes are user + sys time of the command and its children (bash
`time`).

| what | target |
|---|---|
| whole CI (`.ci/run`: set-up, `make test`) | at most 100 core-min with psrr, noise, the model bench and the sensor; at most 65 core-min before psrr; about 50 min wall on 2 cores |
| integrator spec and faults together (3 + 30 lf, 3 C_S fault lf, 3 sine, 1 fit, 90 opamp_ac, 90 loop, 90 Miller fault loop, 3 supply, clock, the layout faults) | at most 55 core-min |
| layout generation of every cell | under 60 s |
| pytest | under 5 min |
| lf bench on the extracted netlist | at most 40 s a run (one corner or sample, both loads and the trim steps) |
| sine bench on the extracted netlist | at most 5 min a corner (both loads) |
| fit bench on the extracted netlist | at most 7 min (one load, 5 pF) |
| psrr bench on the extracted netlist | at most 60 s a corner (both loads) |
| noise bench (not built) | at most 6 min a corner |
| model bench (not built) | at most 1 min |

Until commit 373f1d6 the targets were looser (whole CI 100 core-min with nothing reserved, integrator 90, lf 60 s,
sine 7 min, fit 10 min); the measurements below up to that commit are held to those, as their last column says.

## Measurements

Each figure is one run. The set-up (virtual environment and pip install) is counted only in the .ci/run lines. The
early lines recorded wall time only; their core-minutes were not measured.

| what | command | cores | wall time | core-min | target |
|---|---|---|---|---|---|
| CI from a fresh clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` at commit 1b64f6b | 8 | 30.3 s | not measured | whole CI 100 core-min |
| tests | `make test` (pytest, 115 tests, then `signoff run signoff/primitives.toml`) at commit 1b64f6b | 8 | 7.8 s | not measured | pytest < 5 min |
| tests on two cores | `taskset -c 0,1 make test` at commit 1b64f6b | 2 | 12.2 s | not measured | about 50 min wall on 2 cores |
| main job | `make` at commit 1b64f6b | 8 | 7.8 s | not measured | |
| layouts | `taskset -c 0,1 make layouts` (4 cells) at commit 1b64f6b | 2 | 0.33 s | not measured | < 60 s |
| routing ota_stage1 (placement and route) | `OtaStage1().cell(...)` at commit c6cac8c | 1 | 0.40 s | | layouts < 60 s |
| router, synthetic 30 nets over 300 x 300 um | `python benches/route/synthetic.py` at commit c6cac8c | 1 | 2.2 s (2.2 s under `taskset -c 0,1`) | | |
| integrator spec (op-amp on its schematic, 90 opamp_ac and 90 loop runs) | `signoff run signoff/integrator.toml` at commit 4ae193b, in a copy of the tree whose signoff/pending held only rows under which something failed | 8 | 31 to 40 s | 3.6 | integrator spec and faults 90 core-min |
| the same on two cores | `taskset -c 0,1 signoff run signoff/integrator.toml` at commit 4ae193b | 2 | 2 min 5 s | 3.8 | |
| op-amp rows, 300 samples a corner (outside CI) | `make mc MC=300` at commit 4ae193b | 8 | 5 min 22 s | 36.7 | |
| CI tests on two cores | `taskset -c 0,1 make test` in the clean clone of commit acd5f35 (449 tests, layout check, primitives and integrator signoff) | 2 | 4 min 58 s | not measured | about 50 min wall on 2 cores |
| CI from a clean clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` at commit acd5f35 | 8 | 3 min 8 s | not measured | whole CI 100 core-min |
| integrator spec with the extracted op-amp and the Miller fault (90 opamp_ac, 90 loop, 90 fault loop runs, clock at 3 corners) | `signoff run signoff/integrator.toml -v` at commit 2020068 | 8 | 5 min 28 s | 17.6 | integrator spec and faults 90 core-min |
| CI tests on two cores, op-amp extracted and its fault | `taskset -c 0,1 make test` in the clean clone of commit 0bcd30f (454 tests, layout check, both signoff runs) | 2 | 14 min 0 s | 18.4 (user only) | about 50 min wall on 2 cores |
| CI from a clean clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` at commit 0bcd30f | 8 | 7 min 31 s | not measured | whole CI 100 core-min |
| integrator spec with the hold network switching C_F on both plates (same runs as at 2020068) | `make signoff-integrator` at commit 606ce19 (the tree changed under the fault's copy while it ran) | 8 | 5 min 32 s | 17.6 | integrator spec and faults 90 core-min |
| make crossings, outside CI (opamp_ac, loop and clock at four crossings, extracted cells) | `make -o layouts -o netlists crossings` at commit 3bbeb88 | 8 | 1 min 36 s | 2.0 | |
| CI from a clean clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` in a clean clone of commit 82547d2 (539 tests, layout check, primitives and integrator signoff) | 8 | 5 min 41 s | 15.0 | whole CI 100 core-min |
| CI tests on two cores, with set-up | `taskset -c 0,1 make test` in a fresh clone of commit 82547d2 (the virtual environment's set-up included) | 2 | 10 min 35 s | 14.2 | about 50 min wall on 2 cores |
| lf bench, one run (three transients, 75 simulated us), on the integrator's schematic at tt | its deck from `signoff sim signoff/integrator.toml lf clock --corner tt --samples 0 --schematic` at commit 5857456 with uncommitted changes, run again alone under `taskset -c 7` | 1 | 50.1 s | 0.84 | lf at most 60 s a run |
| cost per simulated us | the same lf deck: 0.67 s per us; the clock bench's deck (clockgen with the integrator's 9 tgate loads) at the lf deck's settings (Gear, reltol 2e-4, steps of at most 10 ns) for 75 us under `taskset -c 6`: 41.3 s, 0.55 s per us | 1 | | | |
| integrator spec rows (33 lf, 3 supply, 90 opamp_ac, 90 loop, 3 clock runs) | `signoff run signoff/integrator.toml --only spec` at commit 95f1705 with uncommitted changes | 8 | 5 min 40 s | 40.9 | integrator spec and faults 90 core-min |
| the trim table (3 lf runs) | `make trim` at commit 080f69d | 8 | 1 min 14 s | 3.1 | |
| integrator spec and faults (33 lf, 3 supply, 90 opamp_ac, 90 loop, 3 clock; faults: 90 Miller loop, 3 C_S lf) | `make signoff-integrator` at commit 11230d7 | 8 | 8 min 24 s | 49.0 | integrator spec and faults 90 core-min |
| the lf bench at four crossings, outside CI | `make crossings-lf` at commit 29bc0ef | 8 | 3 min 41 s | 3.8 | |
| CI from a clean clone, with set-up (the lf and supply benches, the C_S fault) | `HOME=$(mktemp -d) bash .ci/run` in a clean clone of commit 8c66ded (636 tests) | 8 | 10 min 36 s | 55.0 | whole CI 100 core-min |
| the same on two cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit cb405b1 (the same tree and docs) | 2 | 27 min 15 s | 50.6 | about 50 min wall on 2 cores |
| sine bench at the three corners (two loads of 263.5 simulated us each) | `signoff sim signoff/integrator.toml sine --samples 0 --schematic` at commit cb405b1 with the bench not yet committed, other runs on the machine | 8 | 7 min 14 s | 20.0 | sine at most 7 min a corner |
| fit bench at tt (776.7 simulated us) | `signoff sim signoff/integrator.toml fit --corner tt --samples 0 --schematic` at commit 2f58d44 with the bench not yet committed | 1 | 9 min 33 s | 9.6 | fit at most 10 min |
| integrator spec and faults with sine and fit (33 lf, 3 sine, 1 fit, 3 supply, 90 opamp_ac, 90 loop, 3 clock; faults: 90 Miller loop, 3 C_S lf) | `make signoff-integrator` at commit a8a51d1 | 8 | 17 min 34 s | 82.3 | integrator spec and faults 90 core-min |
| CI from a clean clone, with set-up (682 tests; the integrator with lf, sine, fit, supply and both faults) | `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` in a clean clone of commit 0d5fe84, while `make crossings` ran at low priority on the same cores | 6 | 24 min 40 s | 86.6 | whole CI 100 core-min |
| the same on two cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit 0d5fe84 | 2 | 46 min 3 s | 83.6 | about 50 min wall on 2 cores |
| lf bench on the extracted top as Magic writes it (287 devices, every finger one), 75 simulated us | its deck from `signoff sim signoff/integrator.toml lf --corner tt` at commit da8ee0b, run again alone with ngspice outside the repository | 1 | 2 min 44 s | 2.7 | lf at most 60 s a run |
| the same deck, parallel fingers merged (112 devices, orctile.measure.fingers) | the same, with the cells merged | 1 | 62.1 s | 1.0 | lf at most 60 s a run |
| cost per simulated us | the lf deck: 2.2 s per us as extracted, 0.81 s merged, against the schematic's 0.67 s (above); time points and Newton iterations equal (2,119 and 2,155 accepted points, 9,474 and 9,566 iterations over 6 us), the model's load time per iteration 3.5 times as great with the fingers apart | 1 | | | |
| lf bench, one run on the extracted top, merged | `signoff sim signoff/integrator.toml lf --corner tt --samples 0` at commit 0d21350 with the bench change not yet committed | 1 | 60.9 s | 1.0 | lf at most 60 s a run |
| sine and fit benches in the same run, each its own ngspice process beside the run's others on 8 cores (from each run folder's deck to its log) | `make signoff-integrator` at commit 5fa765f | 1 each | sine 6.8, 6.4 and 7.7 min at tt, slow_hot and fast_cold; fit 10.0 min; lf 58 to 64 s a run | | sine at most 7 min a corner, fit at most 10 min |
| integrator spec and faults on the extracted top (33 lf, 3 sine, 1 fit, 3 supply, 90 opamp_ac, 90 loop, 3 clock; faults: 90 Miller loop, 3 C_S lf, shorted switch, cut spacing, dropped switch ring) | `make signoff-integrator` at commit 5fa765f | 8 | 19 min 39 s | 87.9 | integrator spec and faults 90 core-min |
| CI from a clean clone, with set-up (733 tests; primitives SIGNOFF PASS; the integrator on its extracted top, SIGNOFF OPEN with only pending items, all five faults caught, the trim table matched) | `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` in a clean clone of commit 373f1d6, while the two-core run below shared the machine | 6 | 30 min 1 s | 102.9 | whole CI 100 core-min |
| the same on two cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit 373f1d6, beside the run above | 2 | 56 min 30 s | 98.8 | about 50 min wall on 2 cores (60 at most) |
| CI from a clean clone, with set-up (773 tests and 2 listed misses; primitives SIGNOFF PASS; the integrator on its extracted top at the study's settings, SIGNOFF OPEN with only psrr, noise and the views open, all five faults caught, the trim table matched) | `HOME=$(mktemp -d) bash .ci/run` in a clean clone of commit 202c4f6, alone on the machine | 8 | 21 min 49 s | 83.4 | whole CI 65 core-min before psrr |
| the same on two cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit 202c4f6, while the runs below used cores 2 to 7 | 2 | 45 min 59 s | 85.3 | about 50 min wall on 2 cores (60 at most) |
| integrator spec and faults (33 lf, 3 sine, 1 fit, 3 supply, 90 opamp_ac, 90 loop, 3 clock; faults: 90 Miller loop, 3 C_S lf, the three layout faults) | `taskset -c 2-7 make signoff-integrator` at commit 3efa641 (the benches of 202c4f6), beside the two-core CI and psrr study runs | 6 | 19 min 51 s | 80.1 | integrator spec and faults 55 core-min |
| lf runs in that CI (33 runs, eight at once on 8 cores; the Python part and the merge of fingers included) | each run folder's command file to its log, in the 8-core clone of 202c4f6 | 1 each | 39.2 to 48.7 s | | lf at most 40 s a run |
| sine and fit runs in that CI | the same | 1 each | sine 522, 560 and 595 s at slow_hot, tt and fast_cold (8.7 to 9.9 min); fit 543 s (9.1 min) | | sine at most 5 min a corner, fit at most 7 min |
| lf deck of that CI alone, ngspice only (51 simulated us) | the 8-core clone's spec/lf/tt deck under `taskset -c 2` with `/usr/bin/time`, other runs on the other cores | 1 | 40.5 to 50.2 s (three runs at tt), 49.5 s at fast_cold | 0.7 to 0.8 | lf at most 40 s a run |
| sine deck alone, both loads (527 simulated us) | the same for spec/sine/fast_cold and spec/sine/tt | 1 | 622.4 s at fast_cold (10.4 min), 557.2 s at tt (9.3 min) | 10.4 | sine at most 5 min a corner |
| fit deck alone, 5 pF (776.7 simulated us) | the same for spec/fit/tt | 1 | 585.1 s (9.8 min) | 9.8 | fit at most 7 min |
| CI from a clean clone, with set-up (813 tests and 2 listed misses; primitives SIGNOFF PASS; the integrator with the psrr bench and its fault, SIGNOFF OPEN with only noise and the views open, all six faults caught, the trim table matched) | `HOME=$(mktemp -d) bash .ci/run` in a clean clone of commit f0ba533, while `make crossings-lf` and `make crossings-psrr` ran at the lowest priority on the same cores | 8 | 23 min 4 s | 92.6 | whole CI 100 core-min with psrr, noise, the model bench and the sensor; 71 with psrr and its fault (65 + 6) |
| the same on two cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit c577655 (the code of f0ba533; the crossings' docs and a test's line since) | 2 | 49 min 29 s | 88.3 | about 50 min wall on 2 cores (60 at most) |
| psrr runs in that CI (three corners, eight runs at once on 8 cores; the Python part and the merge of fingers included) | each run folder's command file to its log, in the 8-core clone of f0ba533 | 1 each | 51.5, 54.1 and 60.9 s at slow_hot, tt and fast_cold | | psrr at most 60 s a corner |
| psrr decks alone at the held setting (66 simulated us) | the settings study's runs at commit 6a089f7 (docs/simulator.md), other runs on the machine | 1 each | 53.0 to 59.3 s of ngspice CPU | 0.9 to 1.0 | psrr at most 60 s a corner |
| lf, sine and fit runs in that CI | the same folders | 1 each | lf 40.9 to 49.1 s; sine 525.5, 553.4 and 590.4 s at slow_hot, tt and fast_cold; fit 557.9 s | | lf 40 s, sine 5 min, fit 7 min |

The two CI rows of the previous landing (commit 82547d2) ran while other simulations shared the machine, so their
wall times are upper bounds; their core-minutes count only their own processes.

## What was tried for the budgets (issue 21)

Each lever was measured against the figures it may not move (docs/simulator.md for the settings); a circuit change for
speed alone was not made.

1. Parallel fingers merged in the switched benches (orctile.measure.fingers, commit 0d21350): the lf deck at 75
   simulated us from 2 min 44 s to 62 s (above).
2. Simulator settings per bench, from the settings study at commit 9738683 (docs/simulator.md; CPU summed over the
   study's runs on a shared machine, so only ratios count): lf klu-trap-1e-04-50n, 248 s over six runs against the
   old setting's 313 s (0.79); sine klu-trap-5e-05-50n, 1599 s over three corners against 1742 s for the old setting,
   which the study found unsound (SFDR 0.56 dB off its reference at slow_hot; 0.92); fit klu-trap-2e-04-50n, 1570 s
   against 2561 s (0.61); supply klu-trap-2e-04-50n, about 55 s a run; clock klu-trap-2e-04-50n, 20 s against 88 s for
   the old setting, which read a gap 0.32 ns off its reference. Trapezoidal integration at reltol 1e-4 failed the sine
   deck (-17.7 dB at fast_cold) and the fit deck (its record cut short at fast_cold); 2e-4 failed the lf deck (the gain
   at code 0 0.071 % off at fast_cold).
3. lf levels of four periods instead of six (benches/study/levels.py, docs/simulator.md): 75 to 51 simulated us a run,
   every gain within 0.02 % and f3db within 0.09 % of the longer levels' at each corner.
4. Only the read vectors kept (`.save v(vout)` and the like; the decks of the 8-core clone of 202c4f6 run again with
   and without it, one core each, other runs on the machine): the figures and records came out identical, the
   memory fell from 1.73 GB to 25 MB (sine), 925 MB to 24 MB (fit) and 147 MB to 22 MB (lf), but the CPU time did
   not move beyond the runs' scatter: sine at tt 550.0 s against 557.2 s, fit 578.5 s against 585.1 s, lf 44.4, 41.0
   and 40.8 s against 50.2, 43.6 and 40.8 s. Not adopted: it saves no time.
5. Elsewhere in CI: the loop bench's cases by `alter` in one run (3.5 to 2.2 s a run), the supply bench as a command
   bench on merged fingers, and every cell's GDS written once a pytest session.

Levers left: the sine bench's 64 us of settling and one tone period of record, and the fit's, are fixed by
architecture section 6 (ten of the loop's time constants; a coherent record); the clock generator's share of each
time point is a circuit, changed only as a design improvement.

Unmet after these attempts, with the best figures of the runs above: the lf bench 39.2 to 48.7 s a run against 40 s
(40.9 to 49.1 s at f0ba533); the sine bench 8.7 to 9.9 min a corner against 5; the fit bench 9.1 min against 7 (9.3
at f0ba533); the integrator's spec and faults 80.1 core-min against 55 (before psrr); the whole CI 83.4 core-min on 8
cores (85.3 on 2, 45 min 59 s) against 65 before psrr, and at f0ba533, with psrr and its fault, 92.6 on 8 cores
(88.3 on 2, 49 min 29 s) against 71. The psrr bench keeps its 60 s a corner in CPU time alone (53.0 to 59.3 s) and
took 60.9 s at fast_cold in CI beside seven other runs. signoff/pending's budget comment lists them.
