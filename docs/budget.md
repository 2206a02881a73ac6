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

Not measured yet: the integrator's spec, fault and MC runs (their parts are not built; signoff/pending).
