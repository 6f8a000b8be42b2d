# comparator

`comparator` is a continuous-time comparator for a 1.0 V supply. A pfet_01v8_lvt input pair works into an
nfet_01v8 mirror load, and an inverter turns the first stage's output `d2` into a rail-to-rail `out`. The
bias comes from a copy of `mirror_gd` inside the cell: the testbench sinks 10 uA out of `ibias`, which is the
mirror's `in`. The inputs sit at Vcm = 0.2 V, and `out` is high when `inp` is above `inn`.

| port | use |
|---|---|
| `vdd` | supply |
| `vss` | ground, substrate |
| `inp`, `inn` | inputs, gates of the pair |
| `out` | output, 20 fF in the testbenches |
| `ibias` | reference, 10 uA drawn out of the cell |

The inner nets `nb`, `pb`, `tail`, `d1` and `d2` are labelled in the top cell, so that the testbenches can read
them after extraction.

## Devices

Every device is drawn as nf = 1 units, one instance each, and every matched group is an interdigitated row of
the pair generator (ABBA repeated, a dummy at each end, inside its own ring).

| device | model | units of W / L (um) | d | g | s | current at tt |
|---|---|---|---|---|---|---|
| `x1` | `mirror_gd` | 4 + 4 of 20 / 5 | | | | 10 uA into `nb` |
| MNd | nfet_01v8 | 8 of 20 / 1 | `nb` | `nb` | `vss` | 10 uA, 62 nA per square |
| MNm | nfet_01v8 | 8 of 20 / 1 | `pb` | `nb` | `vss` | copies MNd |
| MPd | pfet_01v8_lvt | 8 of 20 / 4 | `pb` | `pb` | `vdd` | MNm's current |
| MPt (tail) | pfet_01v8_lvt | 8 of 20 / 4 | `tail` | `pb` | `vdd` | 9.76 uA |
| MIa, MIb (pair) | pfet_01v8_lvt | 8 of 20 / 1.5 a side | `d1`, `d2` | `inn`, `inp` | `tail` | half the tail each |
| MLa, MLb (load) | nfet_01v8 | 8 of 20 / 1 a side | `d1`, `d2` | `d1` | `vss` | 30 nA per square |
| MNi | nfet_01v8 | 1 of 20 / 1 | `out` | `d2` | `vss` | an eighth of MLb |
| MPi | pfet_01v8_lvt | 1 of 10 / 4 | `out` | `pb` | `vdd` | a sixteenth of the tail |

The bodies of the pfets are on `vdd` and those of the nfets on `vss`.

## Bias leg

The tail cannot take its gate from `mirror_gd`'s own gate line. That line sets the tail's current density to the
mirror's, and at ss_cold the pair's Vsg leaves such a tail only 39 to 52 mV of Vsd at every mirror size that
fits (`doc/headroom.md`). The tail is therefore fed from a leg of its own. The mirror's output drives the nfet
diode MNd, MNm copies that current into the pfet diode MPd, and the tail copies MPd at a lower density than the
mirror's units (20/4 um against 20/5 um, eight units against four, for the same 10 uA).

MNd is 160 squares wide, because its Vgs is the mirror's output voltage, which `mirror_gd` is signed off for
only from 0.2 to 0.6 V. The leg holds it at 424.8 mV (ff_hot) to 592.2 mV (ss_cold), and our own row
`mirror_out` holds it inside that range at every corner. Eight units of 20 um are the widest row that the pair
generator draws, and a length of 1 um gives the lowest Vgs with them. In schematic runs of the leg at ss_cold,
the same row at 0.5 um (320 squares) gave 596 mV, because the threshold rises at short L, and at 2 um (80
squares) it gave 601 mV, against 592 mV at 1 um.

The tail delivers 8.38 uA (ss_cold) to 10.73 uA (ff_hot) against its 10 uA target. At ss_cold MNm runs at
Vds = V(pb), about 0.27 V, against MNd's 0.59 V, and the tail at about 0.12 V of Vsd against MPd's 0.73 V.
With the mirror's own copy error the leg loses 16 % there. That slows the delay at ss_cold, and it leaves the offset and `decides` unaffected.

## Headroom

At 1.0 V this stage has no slack, and the two ends of it bind at opposite corners.

- At ss_cold the tail needs Vsd above its Vdsat + 25 mV. Its Vsd is what the pair's Vsg leaves of
  Vdd - Vcm, and the pair's Vsg is largest there. The pair is made wide (eight units of 20/1.5 um a side) so that
  its Vsg stays low. The `tail_headroom` row reads 42.5 mV at ss_cold, against at least 25 mV.
- At ff_hot the pair needs Vsd above its Vdsat. Its drains sit at the load's Vgs (V(d1) of about 0.39 V), so
  the budget holds V(load) under Vcm + Vsg(pair) - Vdsat(pair) with the real load in place. The load runs at
  about 30 nA per square (8 units of 20/1 um at 5 uA a side) to keep its Vgs low. A dense load puts the pair
  into triode here (design review CR-1). The `pair_headroom` row reads 21.0 mV at ff_hot, against at least 0.

A narrower pair trades one against the other. In the schematic runs that chose the sizes, six units a side
left the tail 32.6 mV and the pair 28.8 mV, and eight units of 20/1 um left the pair only 6.6 mV. The pair's L
of 1.5 um also nearly doubles the first-stage gain against 1 um (5.6 against 3.1 at ff_hot).

Both headroom figures take Vdsat from kit replicas in the testbench, driven by copies of the cell's node
voltages, because extraction renumbers the cell's devices.

## Inverter and trip point

The inverter's nfet MNi is a scaled copy of one load side at the same L and current density, with K = 1/8. At
balance `d2` equals `d1`, so MNi carries an eighth of the load's current at the load's own Vgs. Its pfet MPi sits
on the bias gate line `pb` and is sized to carry that current (10/4 um, a sixteenth of the tail). A pfet driven
from the first stage's output would change its current by orders of magnitude from ff_hot to ss_cold (design
review SR-2), and a level-shifted load would hold MNi off (CR-2).

The inverter's trip point then follows the first stage's idle level. `trip_minus_idle_mv` reads -0.73 to
+3.08 mV, and with the first-stage gain of 5.6 to 36.4 the systematic offset is -0.084 mV (ss_cold) to
+0.13 mV (ff_hot).

## Delay budget

A step from +50 mV to -10 mV sets the delay. At +50 mV `d2` rests near 20 mV, and after the step it must climb to
the trip point (0.49 V at tt) on the current that the pair steers at 10 mV, gm x 10 mV = 0.88 uA at tt. The
charge on the inverter nfet's gate alone is 79 fF x 0.47 V = 37 fC, which gives 42 ns. That gate is, however,
only part of the node:

| capacitance on `d2` at tt | fF |
|---|---:|
| MNi, cgg from the operating point | 79 |
| 8 load units on `d2`, drain junction 10.4 fF and overlap 4.9 fF each | 122 |
| 8 pair units on `d2`, drain junction 8.9 fF and overlap 0.4 fF each | 75 |
| schematic in all | 276 |
| wiring after extraction, most of it the rows' met2 buses | 111 |
| extracted in all | 387 |

The budget is 276 fF x 0.47 V / 0.88 uA = 147 ns on the schematic against 154.5 ns simulated at tt, and
387 fF x 0.47 V / 0.88 uA = 207 ns after extraction against 208.7 ns. The rising edge starts from about 0.70 V
and has only 0.21 V to fall, so it is shorter (140.4 ns at tt) even with the 0.6 uA of MPi slewing `out`.

The stretch row `delay` (at most 200 ns) is missed at four corners after extraction, worst at ss_cold with
231.5 ns, where the tail carries 8.38 uA. Halving MNi and MPi shortened the schematic delay by only 6 %,
because the drains and the wiring hold most of the charge. A pair of eight units of 10/1 um a side halves its
drain junctions on `d2` and shortens its buses, and on the schematic it gave 114.3 to 150.9 ns with 37.6 mV of
tail headroom at ss_cold and 26.5 mV of pair headroom at ff_hot. It has a third of the pair's gate area, so it
raises the offset, and it has not been drawn or extracted yet. The miss is listed in `signoff/pending`.

## Mismatch

The offset row runs the `dc` bench over 40 fixed seeds at every corner. The sigma is 1.03 to 1.08 mV after
extraction (at most 3 mV), worst at ss_cold, against 1.06 to 1.12 mV on the schematic.

Because `decides` runs without mismatch and the offset row judges only a standard deviation, our own row
`decides_mismatch` runs the `tran` bench over the same 40 seeds at ff_hot, which has the lowest first-stage gain
and the largest systematic offset, and at ss_cold, the next largest offset and the slowest corner (design review
SR-4 and CR-4). Every sample decides. The seeds' offsets spread from -2.38 to +2.59 mV at ff_hot, where the
lowest high level is 0.978 V and the highest low level 0.032 V. At ss_cold the seeds' delays reach 281 ns.

## Layout

`satprim.cells.comparator.draw(layout)` draws the cell at one size and takes no size parameters. The mirror
copy stands at the left, drawn by `mirror_gd.draw_in_rings` under its own cell names. To its right the bias leg,
the pfet diode and tail and the inverter pfet form the bottom row, and the input pair, the load and the inverter
nfet the top row, each block 4 um from the next. A routing channel of eight met3 trunks runs between
them (`vss`, `vdd`, `nb`, `pb`, `tail`, `d1`, `d2`, `out`, 1.5 um apart). Every port of a row drops to its
trunk on met4 through a stack of vias from its met1 or met2 shape, and no two drops stand within 1.2 um of
each other. The rows carry their ports' labels renamed to the comparator's nets, so that a label in a row
never names another net of the flattened cell.

The inverter's devices are single units inside their own rings, with their source joined to the ring on met1
and their gate bar run 2 um out over the source side, so that the gate's drop clears the drain's.

| figure | value |
|---|---|
| `comparator.area_um2` | 17264 um2 (192.04 by 89.90 um) |
| wiring capacitance on `d2` | 111 fF |

The specification sets no area for the comparator, and the cell is larger than it must be, because the
mirror's height sets the outline and the rows leave most of it empty.

## Checks

`signoff run signoff/comparator.toml` in the clean-clone CI run of 2026-12-26 ended SIGNOFF PASS: DRC, LVS and
extraction, the binding row `decides` and our own `decides_mismatch`, `mirror_out`, `pair_headroom` and
`tail_headroom`. The stretch row `offset` is met and the stretch row `delay` is missed. The figures in this note
come from the same run made alone the same day, which gave the same figures and took 8 min 13 s on 8 cores for
374 simulations (the `dc` bench at seven corners and at 40 seeds at each, the `tran` bench at seven corners and
at 40 seeds at ff_hot and ss_cold). Its verdict was FAIL only because the pending rows of the comparator's parts
still stood, and those rows were then dropped.

The layout check (`python -m satprim.check`, run by `make check-layout`) holds each of the four rows to its
interdigitated pattern, its centroids and its closed, contacted ring, with the comparator's nets in place of the
pair generator's ports. `tests/test_layout_check_comparator.py` fails it on copies with the load drawn AABB, the
pair drawn ABAB, the pair's ring opened, a label deleted and on damaged maps. The tap check holds every p+ tap
0.13 um from n-well.

Three of our own figures are compared at tt with a hand calculation from the operating point on the
schematic (`tests/test_comparator_hand.py`):

| figure | simulated | hand |
|---|---:|---:|
| `stage_gain` | 29.20 | 29.36, gm / (gds of MIb + gds of MLb) |
| `trip_minus_idle_mv` | 0.302 | 0.303, the current error of MNi against MPi over gm of MNi |
| `pair_headroom_mv` | 153.4 | inside 107.3 to 162.2, Vsd less 2 Id / gm and less Id / gm |

## Figures after extraction

From `signoff run signoff/comparator.toml` on 2026-12-26, without mismatch.

| corner | offset (mV) | stage gain | trip - idle (mV) | pair headroom (mV) | tail headroom (mV) | tail (uA) | `nb` (mV) | Idd (uA) | rise (ns) | fall (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -0.018 | 29.10 | 0.52 | 153.3 | 187.0 | 9.76 | 520.3 | 40.08 | 140.4 | 208.7 |
| tt_cold | -0.047 | 34.42 | 1.63 | 213.8 | 100.7 | 9.06 | 576.9 | 38.84 | 154.7 | 205.5 |
| tt_hot | 0.046 | 15.08 | -0.69 | 75.7 | 303.8 | 10.42 | 439.9 | 41.30 | 122.3 | 199.9 |
| ss_cold | -0.084 | 36.39 | 3.08 | 268.4 | 42.5 | 8.38 | 592.2 | 37.87 | 189.4 | 231.5 |
| ss_hot | 0.023 | 26.11 | -0.60 | 131.3 | 244.2 | 10.15 | 455.2 | 40.82 | 150.4 | 222.1 |
| ff_cold | -0.039 | 29.97 | 1.16 | 158.7 | 159.7 | 9.48 | 561.6 | 39.54 | 125.8 | 186.3 |
| ff_hot | 0.132 | 5.60 | -0.73 | 21.0 | 360.1 | 10.73 | 424.8 | 41.86 | 105.1 | 171.6 |

`decides` is 1 at every corner. The supply current is 37.9 to 41.9 uA: 20 uA in the mirror, MNm's copy
through MPd, the tail's current and MPi's.

## Crossings

`make crossings` runs the `tran` bench on the extracted netlist at ss with low R and C at -40 C (at 0.9 V and at
1.0 V) and at ff with high R and C at 125 C and 0.9 V (`doc/crossings.md`). `decides` holds at all three. The
bench takes its thresholds in parts of the supply, 0.9 and 0.1 of it for `decides` and half of it for the
delay, so that they stay 0.9 V, 0.1 V and 0.5 V at the specification's 1.0 V and become 0.81 V, 0.09 V and
0.45 V at 0.9 V, where an output above 0.9 V cannot be. The delay reads 204.8 ns (ss_cold at 1.0 V) to 273.5 ns
(ss_cold at 0.9 V), over the stretch row at all three.

## Not done

The comparator has no LEF, Verilog-A model or datasheet yet, and `make prepost` does not run its schematic
columns. These stand on `signoff/pending` under `brief`. The specification lists no planted fault for the
comparator, so its configuration has none.
