# CI time

Each landing renews this table from a timed run on the session's machine. The budget is 60 minutes for
`.ci/run` (120 minutes hard).

## 2026-12-25, 8 cores

`bash .ci/run` on a fresh clone with an empty HOME, with the locked files beside it, took 52 s of wall time, of which about 35 s went to
creating the venv and installing the pinned packages. The sign-off runs and pytest then run as parallel make
targets. Each `signoff run` below was also timed alone on the built tree.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/devices.toml` | 7 (ids at seven corners), DRC, LVS and extraction of 4 cells | 8 s |
| `signoff run signoff/mirror_gd.toml` | 54 (dc and ac at seven corners, dc at 40 mismatch samples), DRC, LVS and extraction of 1 cell | 24 s |
| pytest (62 tests) | 49 ngspice runs | 8 s |
| whole `.ci/run` | | 52 s |

No fault runs exist yet. A 2-core machine was not measured.
