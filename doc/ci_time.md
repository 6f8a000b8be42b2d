# CI time

Each landing renews this table from a timed run on the session's machine. The budget is 60 minutes for
`.ci/run` (120 minutes hard).

## 2026-12-26, 8 cores, after the documents of the quasi-floating mirrors changed

`bash .ci/run` on a fresh clone of 96d926c with an empty HOME took 17 min 31 s of wall time (768 % of one core),
venv and package installation included, timed once with `/usr/bin/time` (not with `farm-bench`, whose medians
would take at least two more whole runs). pytest ran 1495 tests and eight listed misses in 11 min 3 s of it.
The change touched documents and one test comment only, so the runs are those of the landing below.

## Earlier landing, 2026-12-26, 8 cores, after the comparator landed

`bash .ci/run` on a fresh clone with an empty HOME took 23 min 6 s of wall time (748 % of one core), venv and
package installation included, with eight sign-off runs as parallel make targets beside pytest (1495 tests and
eight listed misses, 14 min 26 s of it) and the layout check. The machine ran nothing else of ours. The new
`signoff run signoff/comparator.toml` sets the pace: its spec group took 1242 s beside the other runs, for 374
simulations on the extracted netlist (the `dc` bench at seven corners and at 40 seeds at each, about 30 s a
run, and the `tran` bench at seven corners and at 40 seeds at ff_hot and ss_cold, about 30 s a run). Timed alone
on 8 cores the same day, the whole comparator run took 8 min 13 s. The next longest were the matching run
(spec group 921 s) and mirror_bd (645 s). mirror_gd's six fault runs took 195 s, each remaking mirror_gd alone.

Before the benches were changed, one comparator `dc` run took over five minutes on the extracted netlist (one
sweep of 3001 points at reltol = 1e-6) and one `tran` run about five minutes (1 ns steps). Three nested sweeps
and 20 ns steps brought both to about 30 s. A 2-core machine was not measured. The comparator's run used 62 min
of processor time when timed alone, so on two cores it would take about half an hour by itself. `make crossings` took 4 min 8 s for the six cells after `make`.

## Earlier landing, 2026-12-26, 8 cores, after mirror_gd's four planted faults, make mc and make prepost landed

`bash .ci/run` on a fresh clone of main at 5b64a86 with an empty HOME took 8 min 16 s of wall time (663 % of one
core), venv and package installation included. It shared the machine with `make all` in another checkout and
with a sizing study that ran eight ngspice processes at a time, so this time is high against an idle machine;
it was not repeated idle. pytest ran 1455 tests and eight listed misses in 7 min 41 s of it. The run of
`signoff/mirror_gd.toml` now holds six planted faults, four of them new, each with a build that remakes only
mirror_gd's GDS and netlist; its fault group took 83 s, and its spec group 304 s, both beside the other runs.
The other runs were not timed apart. `make mc` (500 seeds at seven corners after extraction) took about
12 minutes and `make prepost` runs every bench of mirror_gd twice at seven corners; neither runs in CI.

## Earlier landing, 2026-12-26, 8 cores, after mirror_bdqfg was signed off and the study landed

`bash .ci/run` on a fresh clone with an empty HOME took 7 min 9 s of wall time (699 % of one core), venv and
package installation included, with seven sign-off runs as parallel make targets beside pytest (1412 tests and
eight listed misses, among them the hand-analysis tests) and the layout check. Timed alone on the built tree
of an earlier clone the same day, two runs each, `signoff run signoff/mirror_bdqfg.toml` took 52 s of wall time
at the median (308 simulations, dc, ac, sink and startup at seven corners and dc at 40 mismatch samples at
each, 343 s of processor time; DRC, LVS and extraction of 1 cell). The other runs were not timed again.
`make crossings` took 2 min 30 s for the five mirrors after `make`, and `make study` 42 s with eight ngspice
runs at a time; neither runs in CI.

## Earlier landing, 2026-12-25, 8 cores, after mirror_bd and the layout of mirror_bdqfg landed

`bash .ci/run` on a fresh clone with an empty HOME took 6 min 7 s of wall time (722 % of one core), venv
and package installation included, with six sign-off runs as parallel make targets beside pytest (1303 tests
and one listed miss) and the layout check. mirror_bdqfg has no sign-off run in CI yet, only its layout tests
and its layout and plate checks. Timed alone with farm-bench on the built tree of the clone before the
mirror_bdqfg layout landed, `signoff run signoff/mirror_bd.toml` took 23 s (21 simulations, dc, ac and sink at
seven corners, no mismatch row; DRC, LVS and extraction of 1 cell) and pytest 118 s (1268 tests then). The
other runs did not change since the landing below and were not timed again. `make crossings` took about
2 min 30 s for the four mirrors after `make`.

## Earlier landing, 2026-12-25, 8 cores, after mirror_qfg landed

`bash .ci/run` on a fresh clone with an empty HOME took 5 min 55 s of wall time (736 % of one core), venv
and package installation included. pytest, the layout check and the five sign-off runs run as parallel make
targets. The runs below were timed alone, once, with farm-bench on the built tree of that clone; devices,
mirror_gd and mirror_fg did not change since the landing below and were not timed again.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/matching.toml` | 348, DRC, LVS and extraction of 49 cells | 148 s |
| `signoff run signoff/mirror_qfg.toml` | 308 (dc, ac, sink and startup at seven corners, dc at 40 mismatch samples at each of the seven; a start-up run takes about 20 s), DRC, LVS and extraction of 1 cell | 78 s |
| `make check-layout` | none; 55 arrays, pairs, ring cells and the plate checks | 16 s |
| pytest (1229 tests and one listed miss) | adds the quasi-floating tests, which netlist patched schematics with xschem | 109 s |
| whole `.ci/run` | | 5 min 55 s |

The whole run grew from 4 min 15 s by mirror_qfg's sign-off, whose 280 mismatch samples share the cores with
the matching run, and by the new tests. `make crossings` took 1 min 50 s for the three mirrors after `make`.

## Earlier landing, 2026-12-25, 8 cores, after mirror_fg landed

`bash .ci/run` on a fresh clone with an empty HOME took 4 min 15 s of wall time (722 % of one core), venv
and package installation included. pytest, the layout check and the four sign-off runs run as parallel make
targets. Each run below was then timed alone, once, with farm-bench on the built tree of that clone, the
machine otherwise idle.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/devices.toml` | 35, DRC, LVS and extraction of 37 cells | 19 s |
| `signoff run signoff/matching.toml` | 348, DRC, LVS and extraction of 49 cells (the five floating-gate centroid cells are new and have no bench) | 135 s |
| `signoff run signoff/mirror_gd.toml` | 301 (dc, ac and sink at seven corners, dc at 40 mismatch samples at each of the seven), DRC, LVS and extraction of 1 cell, and two planted faults | 56 s |
| `signoff run signoff/mirror_fg.toml` | 21 (dc, ac and sink at seven corners; no mismatch row), DRC, LVS and extraction of 1 cell | 38 s |
| `make check-layout` | none; 53 arrays, pairs, ring cells and the plate check | 15 s |
| pytest (1164 tests) | ngspice runs of the hand checks, the bench stand-ins, the trapped charge at every corner and the capacitor test's extraction | 92 s |
| whole `.ci/run` | | 4 min 15 s |

The whole run grew from 3 min 21 s by mirror_fg's sign-off and the 149 new tests, which run beside the
matching run, the longest. A 2-core machine was not measured. `make crossings` is outside CI and took 51 s
for both mirrors after `make`.

## Earlier landing, 2026-12-25, 8 cores, after the repair of the centroid vias, benches and sigma rows

`bash .ci/run` on a fresh clone with an empty HOME took 3 min 21 s of wall time (725 % of one core), venv
and package installation included. pytest, the layout check and the sign-off runs run as parallel make
targets. Each run below was then timed alone, once, on the built tree of that clone with the machine
otherwise idle.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/devices.toml` | 35 (ids and nfet_ids at both gate points in one deck each, nfet_ids_first, cap and res, each at seven corners), DRC, LVS and extraction of 37 cells | 20 s |
| `signoff run signoff/matching.toml` | 348 (copy at both ratios, the 1:4 mirror's dc and the MIM ratio at seven corners, the 1:4 mirror's dc at 40 mismatch samples at each of the seven, the offset of all 14 pairs at 40 samples at tt), DRC, LVS and extraction of 44 cells | 121 s |
| `signoff run signoff/mirror_gd.toml` | 301 (dc, ac and sink at seven corners, dc at 40 mismatch samples at each of the seven, shared by the locked mismatch row and the floor row), DRC, LVS and extraction of 1 cell, and two planted faults | 57 s |
| `make check-layout` | none; 46 arrays, pairs and ring cells | 14 s |
| pytest (1015 tests) | ngspice runs of the hand checks, the bench stand-ins and the capacitor test's extraction | 80 s |
| whole `.ci/run` | | 3 min 21 s |

The matching run grew from 72 s because every pair cell is now benched and the ring cells at the ends of
their range were added. A 2-core machine was not measured. `make crossings` is outside CI.

## Earlier landing, 2026-12-25, 8 cores

`bash .ci/run` on a fresh clone with an empty HOME, with the locked files beside it, took 2 min 12 s of
wall time, venv and package installation included (not timed apart in this run). pytest, the layout check
and the sign-off runs then run as parallel make targets. Each run below was also timed alone on the built
tree of that clone, with the machine otherwise idle.

| run | simulations | wall time |
|---|---|---|
| `signoff run signoff/devices.toml` | 35 (ids, nfet_ids at two biases, cap and res, each at seven corners), DRC, LVS and extraction of 37 cells | 19 s |
| `signoff run signoff/matching.toml` | 348 (copy at both ratios, the 1:4 mirror's dc and the MIM ratio at seven corners, the 1:4 mirror's dc at 40 mismatch samples at each of the seven, the pair offset at 40 samples at tt), DRC, LVS and extraction of 38 cells | 72 s |
| `signoff run signoff/mirror_gd.toml` | 301 (dc, ac and sink at seven corners, dc at 40 mismatch samples at each of the seven), DRC, LVS and extraction of 1 cell, and two planted faults | 49 s |
| `make check-layout` | none; 40 arrays, pairs and ring cells | 12 s |
| pytest (597 tests) | 105 ngspice runs | 39 s |
| whole `.ci/run` | | 2 min 12 s |

A 2-core machine was not measured. `make crossings` is outside CI and takes about 5 s after `make`.
