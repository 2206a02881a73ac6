# Budget

Wall times on this project's 8-core machine, from a fresh clone at commit 1b64f6b (architecture section 10 targets).
Each figure is one run; the set-up (virtual environment and pip install) is counted only in the .ci/run line.

| what | command | cores | wall time | target |
|---|---|---|---|---|
| CI from a fresh clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` | 8 | 30.3 s | whole CI < 45 min on 8 cores |
| tests | `make test` (pytest, 115 tests, then `signoff run signoff/primitives.toml`) | 8 | 7.8 s | pytest < 5 min |
| tests on two cores | `taskset -c 0,1 make test` | 2 | 12.2 s | signoff primitives < 10 min on 2 cores; whole CI < 100 min on 2 |
| main job | `make` | 8 | 7.8 s | |
| layouts | `taskset -c 0,1 make layouts` (4 cells) | 2 | 0.33 s | < 60 s |

| routing ota_stage1 (placement and route) | `OtaStage1().cell(...)` at commit c6cac8c | 1 | 0.40 s | layouts < 60 s |
| router, synthetic 30 nets over 300 x 300 um | `python benches/route/synthetic.py` at commit c6cac8c | 1 | 2.2 s (2.2 s under `taskset -c 0,1`) | |
| integrator spec (op-amp on its schematic, 90 opamp_ac and 90 loop runs) | `signoff run signoff/integrator.toml` at commit 4ae193b, in a copy of the tree whose signoff/pending held only rows under which something failed | 8 | 31 to 40 s wall, 3.6 core-min | 60 core-min for the whole spec |
| the same on two cores | `taskset -c 0,1 signoff run signoff/integrator.toml` | 2 | 2 min 5 s wall, 3.8 core-min | |
| op-amp rows, 300 samples a corner | `make mc MC=300` at commit 4ae193b | 8 | 5 min 22 s wall, 36.7 core-min | |

| CI tests on two cores | `taskset -c 0,1 make test` in the clean clone of commit acd5f35 (449 tests, layout check, primitives and integrator signoff) | 2 | 4 min 58 s wall | whole CI < 100 min on 2 |
| CI from a clean clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` at commit acd5f35 | 8 | 3 min 8 s wall | whole CI < 45 min on 8 |

| integrator spec with the extracted op-amp and the Miller fault (90 opamp_ac, 90 loop, 90 fault loop runs, clock at 3 corners) | `signoff run signoff/integrator.toml -v` at commit 2020068 | 8 | 5 min 28 s wall, 17.6 core-min (user + sys) | spec 60 core-min, faults 20 core-min |

| CI tests on two cores, op-amp extracted and its fault | `taskset -c 0,1 make test` in the clean clone of commit 0bcd30f (454 tests, layout check, both signoff runs) | 2 | 14 min 0 s wall (18.4 min user) | whole CI < 100 min on 2 |
| CI from a clean clone, with set-up | `HOME=$(mktemp -d) bash .ci/run` at commit 0bcd30f | 8 | 7 min 31 s wall | whole CI < 45 min on 8 |

Not measured yet: the integrator's lf, sine, fit, supply, psrr and noise benches and the C_S, switch and spacing faults (their parts are not built; signoff/pending).
