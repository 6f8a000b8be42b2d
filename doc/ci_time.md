# CI time

Each landing renews this table from a timed run on the session's machine. The budget is 60 minutes for
`.ci/run` (120 minutes hard).

## 2026-12-25, 8 cores

`bash .ci/run` on a fresh clone with an empty HOME, with the locked files beside it, took 1 min 39 s of
wall time, venv and package installation included (not timed apart in this run). pytest, the layout check
and the sign-off runs then run as parallel make targets. Each run below was also timed alone on the built
tree of that clone, with the machine otherwise idle.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/devices.toml` | 35 (ids, nfet_ids at two biases, cap and res, each at seven corners), DRC, LVS and extraction of 37 cells | 20 s |
| `signoff run signoff/matching.toml` | 301 (copy at both ratios and the 1:4 mirror's dc at seven corners, its dc at 40 mismatch samples at each of the seven), DRC, LVS and extraction of 11 cells | 41 s |
| `signoff run signoff/mirror_gd.toml` | 301 (dc, ac and sink at seven corners, dc at 40 mismatch samples at each of the seven), DRC, LVS and extraction of 1 cell, and two planted faults | 45 s |
| `make check-layout` | none; 13 arrays | 3 s |
| pytest (484 tests) | 64 ngspice runs | 18 s |
| whole `.ci/run` | | 1 min 39 s |

A 2-core machine was not measured. `make crossings` is outside CI and takes about 5 s after `make`.
