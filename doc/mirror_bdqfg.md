# mirror_bdqfg

`mirror_bdqfg` is the bulk-driven quasi-floating-gate pMOS 1:1 current mirror of the mirror study (Low Power
Circuit Design Techniques: A Survey, section III E). It joins the two techniques before it. As in `mirror_bd`,
the input drives the bodies of M1 and M2, each unit in an n-well island of its own on `in`. As in `mirror_qfg`,
`in` also couples into the common gate node `qfg` through the MIM plates over the array. At DC `qfg` is held at
the bias `vb` by two pfets in cut-off, so the mirror is `mirror_bd` at DC and adds the gate coupling k above
the quasi-floating corner.

| port | use |
|---|---|
| `vdd` | supply, sources, the dummies' n-well, n-well ring, the deep n-well of the reset switch |
| `vss` | substrate ring |
| `in` | reference current drawn out of the cell (10 uA), M1 drains, the wells of M1 and M2, bottom plates |
| `out` | copied current, sourced by the cell |
| `vb` | gate bias, from the testbench's replica leg; the tie's gate, source and n-well, the reset's source and body |
| `rst` | reset, asserted high while the supply ramps and held until `vb` and `in` have settled, 10 us from the start of a 1 us ramp in the `startup` bench; held at 0 V in operation. Released earlier, `qfg` keeps the early level for as long as the tie takes |

`qfg` and `tie` are labels in the top cell without pins, so that the extracted netlist keeps their names and
the testbenches can read V(qfg) and tie their resistors to both nodes.

## Devices and layout

The array is `mirror_bd`'s and the plates are `mirror_fg`'s, drawn by the same code. The strip above the array
is `mirror_qfg`'s, with the tie and the reset on `vb` instead of `in`. The cell is 50.87 by 96.50 um
(4909.0 um2), `mirror_bd`'s outline grown by the 4.72 um strip, and it misses the 4000 um2 stretch row. That miss
is listed in `signoff/pending`.

| device | model | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| M1 (4 units) | pfet_01v8_lvt | 20 | 5 | 1 each | `in` | `qfg` | `vdd` | `in` (own island) |
| M2 (4 units) | pfet_01v8_lvt | 20 | 5 | 1 each | `out` | `qfg` | `vdd` | `in` (own island) |
| MT1 (tie) | pfet_01v8_lvt | 0.42 | 20 | 1 | `tie` | `vb` | `vb` | `vb` (own n-well) |
| MT2 (tie) | pfet_01v8_lvt | 0.42 | 20 | 1 | `qfg` | `vb` | `tie` | `vb` (own n-well) |
| MR (reset) | nfet_01v8_lvt | 8 | 0.35 | 8 | `qfg` | `rst` | `vb` | `vb` (p-well over a deep n-well on vdd) |

## The reset switch

The plan named `mirror_qfg`'s reset, a 4 um nfet_01v8 of 0.15 um. Here its source sits at `vb`, which is the
replica's gate, so its gate drive is 1.0 V minus `vb`: 0.55 V at tt and 0.32 V at ff_hot. At minimum length
the kit's model puts that device's threshold at 0.77 V at tt (0.8 uS at 56 mV across it), and in start-up runs
on the schematic netlist `qfg` ended the 10 us reset 30 to 65 mV from `vb` at six of the seven corners. `in`
then takes up the difference through the bodies, about three times the offset, and the start-up never settled.

An operating point of single devices at tt with 1 V on the gate, 0.453 V on source and body and 56 mV across
showed where the current is. The threshold falls with length at this end of the kit's bins, and the low
threshold gains again:

| model, L, finger | current per finger (uA) |
|---|---|
| nfet_01v8, 0.15 um, 1 um | 0.029 |
| nfet_01v8, 0.35 um, 1 um | 0.072 |
| nfet_01v8_lvt, 0.15 um, 1 um | 0.18 |
| nfet_01v8_lvt, 0.35 um, 1 um | 0.56 |

So the switch is an nfet_01v8_lvt of 0.35 um, eight fingers of 1 um, in the same isolated p-well on `vb`
(design review SI-5). In start-up runs on the schematic with an earlier servo, four fingers still left 1.4 to
16.7 mV at the hot corners, eight brought `qfg` within 0.4 mV of `vb` by the end of the reset everywhere, and sixteen settled too
but inject more charge on release (-0.26 mV against -0.12 mV). Eight fingers fit in the strip of
`mirror_qfg`, so the outline is unchanged. The larger drain junction on `qfg` conducts about 0.8 nS at ff_hot
at zero bias, which sets part of the corner there (below). A reset released before `vb` has settled leaves
`qfg` at the early `vb`.

## Replica bias and servo

`vb` comes from `mirror_bd`'s replica leg: one 20/5 um unit with its gate on `vb` and its body on its drain,
fed with M1's unit current of 2.5 uA, held at 0.30 V of Vsd (see `doc/mirror_bd.md`). The servo senses the
replica and never the mirror, so `vb` is fixed in .ac, step, sweep and mismatch runs, and `ac` prints
\|v(vb) / v(in)\| at 10 Hz against our own 1000 ppm row (design review SI-4).

The reset made the servo part of the start-up. `mirror_bd`'s servo, a tanh of the error behind a 1 ms filter,
moved `vb` by at most about 1 V per ms. The servo now integrates the replica's error straight onto 1 nF on
`vb`, with 10 MOhm to ground and a 0.1 S clamp to the rails, and `vb` settles within 3 us of the supply ramp at
every corner. A tanh of an integrator was tried first. It settled as fast, but in a sign-off run on the extracted netlist the dc
runs at tt_hot, ss_hot and ff_hot and 17 of the 40 mismatch samples at tt converged only by ngspice's transient
fallback, which left `qfg` 7 to 35 mV off `vb` and copy errors up to 31 %. `mirror_bd` uses the same servo and was signed off again with it.

The replica's 2.5 uA is inside `idd_ua`, so the supply current is 22.54 to 22.66 uA over the corners, over the
22 uA stretch row, as for `mirror_bd`. A quarter-size leg (W = 5 um at 0.625 uA, the same current density)
was run at tt, ss_cold and ff_hot with 40 mismatch samples each (`signoff sim` of the `dc` bench after
extraction). It meets the row at 20.61 to 20.76 uA, but costs accuracy of `vb`:

| replica leg | supply current (uA) | vb at tt (mV) | sigma of vb (mV) | forward bias at tt (mV) | sigma of the forward bias at ss_cold and ff_hot (mV) | copy error (%) |
|---|---|---|---|---|---|---|
| 20/5 um at 2.5 uA | 22.54 to 22.66 | 453.0 | 0.80 | 303.0 | 3.0 and 2.6 | 1.15 to 2.15 |
| 5/5 um at 0.625 uA | 20.61 to 20.76 | 457.7 | 1.60 | 318.5 | 5.5 and 4.6 | 0.94 to 1.99 |

The narrow device moves `vb` by 4.6 mV, so M1 sits 15 mV further into forward bias, and its mismatch doubles
the spread of `vb`. Because `in` moves by about three times any error of `vb`, that spread reaches the forward
bias and the source to well current. The full unit is kept, so the replica is M1's own geometry, and the miss
of the supply row is listed in `signoff/pending`.

## The tie and the bench's resistors

The tie is `mirror_qfg`'s, two 0.42/20 um pfets in series, with their gates, sources and n-well on `vb`. Every
junction on `qfg` sits at `vb`. As in `mirror_qfg`, the benches add 1 GOhm from `qfg` to `vb` and set
abstol = 1e-16 (design review SI-6). The node `tie` between the two pfets needs 1 GOhm to `vb` here, as `qfg`
does, instead of `mirror_qfg`'s 100 GOhm. With 100 GOhm, two of the forty mismatch samples at tt on the
extracted netlist fell back to ngspice's transient operating point and stopped with `tie` 127 mV below `vb` and
`qfg` 18 mV below it. 10 GOhm cured those two samples, but one sample in each of two later builds of the same
cell failed the same way. With 1 GOhm all 287 dc runs of three builds converged without the fallback. It raises
the corner at ff_hot by about 5 %.

Over the sign-off corners the quasi-floating corner after extraction is 16.7 Hz (ss_cold) to 77.7 Hz (ff_hot),
under our own 100 Hz row. These figures include the benches' 1 GOhm on `qfg` and on `tie`, which alone set the
figures at tt and the cold corners. The cell's own corner is lower at every corner, and at tt and the cold corners
it lies far below 1 Hz, so `qfg` keeps the charge that the reset left. With the tie to `vb`, which `in` does not
move, the coupling |v(qfg) / v(in)| is nil at DC and rises to k at high frequency, so the bench reads the corner
where it reaches k / sqrt(2). `tests/test_mirror_bdqfg_hand.py` checks the corner at ff_hot on the schematic
netlist (80.42 Hz) against g / (2 pi C) from the operating point (80.40 Hz). g is the tie's channels in series
with the bench's 1 GOhm on `tie`, the bench's 1 GOhm on `qfg`, the reset's drain junction (0.82 nS) and the
smaller junctions, and C is the plates at the corner's MIM density and growth, the units' cgg and the drain
capacitances.

## Checks of the tie and the reset

`tests/test_mirror_bdqfg_hand.py` runs an operating point at gmin = 1e-15 at every corner on the schematic
netlist and holds |V(qfg) - V(vb)| under 1 mV (the worst is -1.8 nV, at ff_cold), and holds V(qfg) - V(vb) and
V(in) within 1 mV between gmin of 1e-12 and 1e-15. Planted copies of the schematic, each a patch in
`tests/faults/`, must fail it:

| planted copy | worst V(qfg) - V(vb) | caught |
|---|---|---|
| the reset nfet's body on the substrate | -34.3 mV at ss_hot | yes |
| the cut-off pfets' gates and n-well on vdd | 0.73 mV at ff_hot | no, listed in `signoff/pending` |

The second copy read 1.16 mV, and was caught, with 100 GOhm on `tie`. The 1 GOhm that the extracted netlist
needs shunts the leak of the vdd well, so the check no longer sees it. The drawn version of the same fault, the
cut-off well on vdd, fails the layout check (`tests/test_layout_check_bdqfg.py`).

The same file runs the `startup` bench at ss_cold with `rst` never asserted, where the window ends unsettled,
and with the reset, where it settles in 1.94 us.

## Source to well current

At DC the mirror is `mirror_bd`, so its source to well current is `mirror_bd`'s. `python -m
satprim.analysis.bulk mirror_bdqfg` reads it from the schematic netlist with the `dc` bench's bias (design
review SI-3): 0.0845 nA at tt and 128.9 to 129.5 nA at 125 C, the same figures as `mirror_bd`'s to four digits.
`tests/test_bulk.py` compares it with the current through the wells' own terminal at ff_hot.

## Figures after extraction

From `signoff run signoff/mirror_bdqfg.toml` on 2026-12-26, on the Magic RC extraction of the layout, which
ended SIGNOFF PASS. Every row of the specification is a stretch row for this mirror. `sink_copy_error`,
`startup`, `qfg_offset`, `qfg_corner` and `vb_coupling` are our own binding rows. The mismatch column is the
sigma of 40 fixed seeds at each corner. The last column of the second table is from `mirror_gd`'s sign-off run
of 2026-12-25 (`doc/mirror_gd.md`).

| corner | copy error (%) | sink copy error (%) | mismatch (%) | V(in) (mV) | vb (mV) | qfg offset (mV) | corner (Hz) | k | Rin at 1 kHz (kOhm) | Rin DC (kOhm) | gain at 1 kHz | bandwidth (MHz) | step agreement (%) | Rout (MOhm) | Rout agreement (%) | Idd (uA) | start-up (us) | vb coupling (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.124 | 2.145 | 0.584 | 696.9 | 453.0 | -0.037 | 17.54 | 0.679 | 11.15 | 36.53 | 1.004 | 5.61 | 5.28 | 1.785 | 0.49 | 22.66 | 2.43 | 0.020 |
| tt_cold | 2.121 | 2.115 | 0.689 | 696.9 | 346.6 | -0.029 | 17.66 | 0.694 | 9.44 | 31.79 | 1.005 | 6.87 | 5.17 | 1.878 | 0.35 | 22.65 | 2.10 | 0.020 |
| tt_hot | 1.032 | 1.074 | 0.466 | 699.7 | 607.0 | -0.021 | 40.05 | 0.664 | 12.70 | 37.57 | 0.966 | 4.77 | 5.83 | 1.530 | 0.91 | 22.56 | 1.15 | 0.024 |
| ss_cold | 2.149 | 2.128 | 0.737 | 696.9 | 271.1 | -0.023 | 16.70 | 0.732 | 8.59 | 29.69 | 1.006 | 7.75 | 5.25 | 1.886 | 0.29 | 22.65 | 1.94 | 0.023 |
| ss_hot | 0.940 | 0.972 | 0.492 | 699.6 | 531.3 | -0.022 | 31.12 | 0.696 | 11.83 | 36.18 | 0.970 | 5.12 | 5.72 | 1.607 | 1.08 | 22.54 | 2.29 | 0.026 |
| ff_cold | 2.110 | 2.119 | 0.643 | 696.9 | 421.2 | -0.035 | 18.65 | 0.652 | 10.45 | 34.03 | 1.004 | 6.09 | 5.17 | 1.853 | 0.42 | 22.65 | 2.19 | 0.018 |
| ff_hot | 1.151 | 1.203 | 0.442 | 699.8 | 682.0 | -0.013 | 77.70 | 0.628 | 13.72 | 38.94 | 0.962 | 4.43 | 5.40 | 1.445 | 0.36 | 22.57 | 1.16 | 0.022 |

| row | limit | worst | `mirror_gd`'s worst |
|---|---|---|---|
| copy_error (stretch) | at most 3 % | 2.15 % at ss_cold | 1.60 % at ss_cold |
| mismatch (stretch) | sigma at most 1.5 % | 0.74 % at ss_cold | 0.72 % at ss_cold |
| rout (stretch) | at least 1 MOhm | 1.45 MOhm at ff_hot | 1.42 MOhm at ff_hot |
| rout_agreement (stretch) | at most 5 % | 1.08 % at ss_hot | 0.197 % at ff_hot |
| bandwidth (stretch) | at least 2 MHz | 4.43 MHz at ff_hot | 4.55 MHz at ff_hot |
| bw_agreement (stretch) | at most 10 % | 5.83 % at tt_hot | 2.57 % at ff_hot |
| supply_current (stretch) | at most 22 uA | 22.66 uA at tt, unmet | 20.09 uA at ff_hot |
| area (stretch) | at most 4000 um2 | 4909.0 um2, unmet | 3710.2 um2 |
| sink_copy_error (our own) | at most 3 % | 2.15 % at tt | 2.39 % at ss_cold |
| startup (our own) | at most 100 us | 2.43 us at tt | not its row |
| qfg_offset (our own) | within 1 mV | -0.037 mV at tt | not its row |
| qfg_corner (our own) | at most 100 Hz | 77.7 Hz at ff_hot | not its row |
| vb_coupling (our own) | at most 1000 ppm | 0.026 ppm at ss_hot | not its row |

At DC the copy error and Rin are `mirror_bd`'s to the third digit: the two-point DC Rin is the bulk-driven
36.5 kOhm at tt. At 1 kHz, a decade above the corner, the plates add k of 0.63 to 0.73 of the gate's gm to
the bodies' gmb, so Rin falls to 11.15 kOhm at tt, the gain at 1 kHz comes back to 0.96 to 1.01 against
`mirror_bd`'s 0.83 to 0.98, and the bandwidth doubles (4.43 MHz at ff_hot against 2.30 MHz). The DC figure is
printed only as `rin_dc_kohm`, and the study reads `rin_kohm` (design review SI-2).

The step agreement is 5.2 to 5.8 %, within the 10 % row and larger than `mirror_qfg`'s 2.5 %. The step is read
against its own final value and the .ac bandwidth against `lf_gain` at 1 kHz (design review ST-4). Its cause
was not analysed.

The offset of `qfg` after extraction, -13 to -37 uV, is the wiring's own: on the schematic it is under 2 nV.

## Crossings

`make crossings` runs the `dc`, `sink` and `startup` benches at the corner crossings (see `doc/crossings.md`).
Like `mirror_bd`, the mirror keeps its sink working at 0.9 V, because V(in) sits only the 0.30 V forward bias
under the supply: at ss, -40 C, low R and C and 0.9 V, V(in) is 600 mV and the sink's copy error 1.76 %. At
the three crossings the copy error stays within 1.66 to 2.19 %, the offset of `qfg` within 0.26 mV and the
start-up within 4.66 us. The supply current is 22.51 to 22.65 uA, over the stretch row as at the corners.
