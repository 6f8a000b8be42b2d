# Common-centroid arrays and the layout check

Our mirrors match in silicon because of how their units are placed, and nothing in the sign-off sees that.
Magic's extraction models no process gradient and no substrate coupling, so an array that has lost its
common centroid, a dummy or its guard ring still passes DRC, LVS and every simulated row. The generator
therefore draws only patterns that cancel a linear gradient, and a layout check of our own reads each drawn
array back from its GDS and holds it to those patterns.

## The two patterns

Every array has two active rows of nf = 1 pfet_01v8_lvt units, a dummy at both ends of each active row and
a full dummy row above and below. A is the diode-connected device and B the output.

| ratio | active rows, bottom first | A units | B units | used in |
|---|---|---|---|---|
| 1:1 | ABBA over BAAB | 4 | 4 | `mirror_gd` |
| 1:4 | BBABB over BBABB | 2 | 8 | `mirror_1to4` (test mirror) |

Both patterns put the A and B centroids on one point in every row as well as over the whole array, so a
gradient along either axis moves both devices alike. At 1:4 the centre unit of the upper row is turned by
180 degrees against the one below it, so the array with its source strips is symmetric about its centre
point. The obvious 1:4 row, ABBBBA, holds two A units for four B units and copies 1:2 (second review,
case 1), so the generator refuses it.

A pattern that only looks right is the other trap. AABB over BBAA has its whole-array centroids exactly
where ABBA over BAAB has them (design review DR-3), yet in each row the two devices sit two unit pitches
apart. The check therefore compares centroids row by row.

## The layout check

`python -m satprim.check MAP GDS` takes only the cell name and the named ratio from the placement map. The
required pattern per ratio and the rings that a pMOS mirror needs (an n-well ring on `vdd` and a substrate
ring on `vss`, both around every unit) are in its own table. Each unit's device is recovered from the GDS by
tracing the nets of its gate and of both sides of its diffusion to the port labels, and the rings are found
as closed, contacted tap loops in the GDS, not in the map (DR-4). The README lists every rule that it
applies. `make check-layout` runs it on every block and every common-centroid test cell, inside
`make check`.

Note that the y centroids are compared over the whole array only. Every column of ABBA over BAAB holds one A
over one B, so a column-by-column comparison would refuse the required pattern itself.

## Planted faults

Two faults on `mirror_gd` in `signoff/mirror_gd.toml` pass DRC and LVS as patched, so the layout check is
what catches them. Each patch in `tests/faults/` is applied to a copy of the project by `signoff run`, which
then remakes only the mirror's GDS and map and runs the check.

| fault | what the patch does | the check says |
|---|---|---|
| `abba_to_aabb` | the 1:1 rows become AABB over BBAA in the generator's table | `pattern` on four units, and `centroid` in both rows at 200 % of the unit pitch |
| `guard_ring_deleted` | the substrate ring is not drawn, one p-tap bar keeps `vss` on the substrate, and the map still lists the ring | `ring: the substrate ring is missing` |

## The 1:4 test mirror

`mirror_1to4` is `mirror_gd`'s drawing at 1:4 with the same units (W = 20 um, L = 5 um), so M1 is two units
and M2 eight, and the cell is 4249.6 um2. Its bench holds Vout at 0.4 V with Iin = 10 uA at 1.0 V, so each A
unit carries 5 uA. These figures are from `signoff run signoff/matching.toml` on 2026-12-25, after Magic RC
extraction. The sigma is that of 100 Iout / (4 Iin) over 40 fixed seeds.

| corner | ratio error (%) | sigma (%) |
|---|---|---|
| tt | 0.249 | 0.539 |
| tt_cold | 0.516 | 0.639 |
| tt_hot | 0.132 | 0.456 |
| ss_cold | 0.732 | 0.688 |
| ss_hot | 0.083 | 0.482 |
| ff_cold | 0.316 | 0.593 |
| ff_hot | 0.439 | 0.431 |

The ratio error row (`ratio_error_1to4`, 100 |Iout / (4 Iin) - 1|) allows 3 %, and its worst is 0.73 % at
ss_cold. `tests/test_mirror_1to4_hand.py` holds the tt ratio on the schematic within 0.05 % of
4 (1 + gds (Vsd_B - Vsd_A) / Id_A) from the operating point. An ABBBBA array, drawn and extracted once outside the tests and not kept, gave
49.96 % against that figure's 99.93 %, so a 1:2 array fails it.

The specification sets no limit on the sigma, and a row with only a maximum, or none, passes a bench that
has stopped applying mismatch. The row `mismatch_1to4` therefore has a floor of half the hand figure, and it
gates, because a floor of ours eases nothing. The hand figure is
100 sigma_vth sqrt((gm/Id)_A^2 / 2 + (gm/Id)_B^2 / 8), with sigma_vth = 10.89 mV um / sqrt(20 um x 5 um) =
1.089 mV a unit and gm/Id of each side from the schematic's operating point. It is 0.694 % at tt
(8.06 / V on both sides) and least at ff_hot, 0.562 % (6.52 / V), so the floor is 0.281 %. The same
sign-off run gives 0.431 % at ff_hot, the least of the seven corners. The samples read below the hand figure
by the mobility factor of the next section (0.81 at tt), and `tests/test_mirror_1to4_hand.py` holds the tt
sigma on the schematic, over seeds 1 to 40, within 30 % of the hand figure with that factor.

The test cells of both ratios at the corners of the generator's size range hold their copy error, with
both drains at one voltage, within 0.5 % after extraction. The worst is 0.11 % at 1:1 and 0.21 % at 1:4
(the 26 um by 0.35 um unit), both at ff_hot.

## The interdigitated pair

The comparator's input pair is drawn by `satprim.matching.pair` as one row of nf = 1 units, ABBA repeated
(for example D ABBAABBA D for four fingers a side), with a dummy at each end, a common source and the body in
a ring of its own kind. Separate units rather than fingers on one diffusion let any even finger count put A
and B on one centroid, because fingers on one diffusion must share drains in same-device pairs. Every A and
B strip runs to the same far end and lands on its own met2 bus through two vias, so both sides see the same
metal, length and vias. The layout check holds the pair's pattern in its own table (`satprim/check/pair.py`).

The offset bench runs every test pair with a 10 uA tail (the reference current, since the plan gives no tail
current yet), the drains held at the input common mode, and finds the input difference at which both drain
currents are equal. Pairs of a W / L of 2 or less a side run on 0.5 uA, because at 10 uA the 0.42 by 20 um
pairs would lift their common source to 1.57 V (pfet) and -0.32 V (nfet), and the two-finger 20 by 20 um pfet
pair to 4 mV above vdd. Each row takes the sigma over 40 fixed seeds at tt.

### Why the offset is less than the Vth difference

The kit's only mismatch is one delvto per instance, Avt / sqrt(W L), so a Pelgrom figure of
sqrt(2 / n) Avt / sqrt(W L) for n fingers a side looked like the whole story. On the pfet pairs the samples
came out near 0.75 to 0.9 of it. The reason is in the model's mobility. With BSIM4's mobmod = 0 the current
goes as u0 / D, with D = 1 + (ua + uc Vbs) E + ub E^2 and E = (Vgsteff + 2 Vth) / toxe, so raising Vth also
raises E. In the pfet_01v8_lvt bins ua is negative and so is dD/dE (-0.69 to -0.80 / V after dividing by
D toxe), so the finger with the higher threshold has the higher mobility and gets part of its current back.
Per volt of Vth difference the offset is

r = 1 + 2 (Id / gm) (dD/dE) / (D toxe)

For the smallest pfet pair, Id / gm is 170 mV and (dD/dE) / (D toxe) is -0.77 / V, so r = 1 - 2 x 0.170 x
0.77 = 0.74, and its hand figure drops from 28.4 to 21.0 mV. The loss grows with Id / gm, so the pairs
deepest in weak inversion lose least. In the nfet_01v8 bins ua is smaller against ub, (dD/dE) / (D toxe)
lies between -0.10 and +0.22 / V, and r stays within 3 % of 1. `satprim.analysis.mismatch` computes r from
the tt operating point and the bin's ua, ub and uc, and `tests/test_pair.py` compares it with the bench
itself after a 1 mV delvto step on every A finger. The two agree within 0.9 % on all 14 pairs. The same
factor, 0.85 for `mirror_gd`'s units and 0.81 for the 1:4 mirror's, is why those mirrors sample about 15 %
and 19 % below their hand estimates.

### Figures

Each row's max is the hand figure plus 25 % (to two significant figures, about 2.2 standard errors of a
40-sample sigma), and its min is half the hand figure. The 40-seed sigma is the row's figure from `signoff
run signoff/matching.toml` on 2026-12-25, and the 300-seed sigma is from `signoff sim signoff/matching.toml
pair_offset --corner tt --samples 300` on the same day, both after extraction. The standard error of a
sigma is about 11 % at 40 seeds and 4 % at 300.

| pair | fingers a side | tail (uA) | Pelgrom (mV) | r | hand (mV) | min (mV) | max (mV) | sigma, 40 seeds (mV) | sigma, 300 seeds (mV) |
|---|---|---|---|---|---|---|---|---|---|
| pfet 8 by 1 um | 4 | 10 | 2.72 | 0.91 | 2.48 | 1.24 | 3.1 | 2.889 | 2.504 |
| pfet 0.42 by 0.35 um | 2 | 10 | 28.4 | 0.74 | 21.0 | 10.5 | 26 | 20.35 | 20.33 |
| nfet 8 by 1 um | 4 | 10 | 0.887 | 1.00 | 0.885 | 0.443 | 1.1 | 0.7299 | 0.8198 |
| nfet 0.42 by 0.15 um | 2 | 10 | 55.4 | 1.03 | 57.1 | 28.6 | 67 | 74.17, missed | 64.22 |
| pfet 0.42 by 20 um | 8 | 0.5 | 1.88 | 0.79 | 1.48 | 0.741 | 1.9 | 1.66 | 1.487 |
| pfet 20 by 0.35 um | 8 | 10 | 2.06 | 0.93 | 1.92 | 0.959 | 2.4 | 1.918 | 1.924 |
| pfet 20 by 20 um | 2 | 0.5 | 0.544 | 0.90 | 0.489 | 0.245 | 0.61 | 0.468 | 0.4749 |
| pfet 20 by 20 um | 8 | 10 | 0.272 | 0.85 | 0.232 | 0.116 | 0.29 | 0.1898 | 0.2345 |
| pfet 0.835 by 1.005 um | 4 | 10 | 8.41 | 0.81 | 6.82 | 3.41 | 8.5 | 8.572, missed | 6.698 |
| nfet 0.42 by 20 um | 8 | 0.5 | 0.897 | 0.99 | 0.891 | 0.446 | 1.1 | 0.9418 | 0.933 |
| nfet 20 by 0.15 um | 8 | 10 | 1.37 | 0.99 | 1.36 | 0.678 | 1.7 | 1.258 | 1.387 |
| nfet 20 by 20 um | 2 | 0.5 | 0.163 | 1.00 | 0.164 | 0.0818 | 0.2 | 0.1392 | 0.1551 |
| nfet 20 by 20 um | 8 | 10 | 0.0815 | 1.00 | 0.0819 | 0.041 | 0.1 | 0.07348 | 0.0781 |
| nfet 0.835 by 1.005 um | 4 | 10 | 3.67 | 1.00 | 3.66 | 1.83 | 4.6 | 3.855 | 3.703 |

The off-grid pfet pair missed its row on the first run by 0.8 % (8.57 mV, 26 % over the hand figure, about 2.3
standard errors of a 40-sample sigma). With 400 known sets of draws (`python study/pair_offset/known_draws.py
poffgrid_offset_mv`, on the netlists of that sign-off run) the extracted netlist gives the schematic's offset
within 6 uV for every set, and the fitted response gives 6.82 mV at the kit's spread, the hand figure. Seeds 1
to 300 give 6.70 mV after extraction, 2 % under it. The row is a stretch row from that run on and a listed
miss in `signoff/pending`, with its limits as first written.

### The smallest nfet pair

The smallest nfet pair missed on its first run (74.17 mV against at most 67 mV) and is a stretch row and a
listed miss, with its maximum as first written. More seeds show that it reads high beyond that draw. The
figures below are from `signoff sim ... pair_offset --corner tt --samples 400`, with and without
`--schematic`, on a copy of the configuration that held only the first bench of four pairs. Those pairs still
come first and draw the same values, and the 300-seed run of the whole bench above gives the same 64.2 mV.

| seeds | extracted (mV) | schematic (mV) |
|---|---|---|
| 1 to 40 | 74.17 | 57.20 |
| 1 to 300 | 64.22 | 58.29 |
| 1 to 400 | 63.93 | 59.35 |

The 400-seed extracted figure is 15 % over the Pelgrom figure of 55.4 mV. The model accounts for 59.4 mV of
it (`python study/pair_offset/known_draws.py nleast_offset_mv`, 400 sets of draws). The mobility factor of
1.03 gives the hand figure of 57.1 mV. The rest comes from the two fingers of a side, whose thresholds
differ by 78 mV (one sigma) while Id / gm is 68 mV, so each side's current favours its lower-threshold
finger. A fit gives the offset as 1.028 times the mean difference of the sides less 0.0027 / mV times the
difference of the sides' squared spreads, with a residual of 0.75 mV, and the spread term adds 4 %. For the
same draws the extracted netlist gives the schematic's offset within 0.72 mV, so the extraction adds
nothing, and the extracted 63.9 mV stands 8 % (2.3 standard errors) over 59.4 mV on its own draws. The
67 mV limit is 13 % over 59.4 mV, less margin than the 25 % of the other rows.

## The MIM unit-capacitor array

`satprim.matching.mim_array` draws equal cap_mim_m3_1 units in the mirrors' two patterns (ABBA over BAAB at
1:1, BBABB over BBABB at 1:4) inside a ring of dummy units. A and B have top plates of their own on met4,
and every unit shares one met3 bottom plate (`bot`), which is the floating node of the planned floating-gate
mirrors. At 1:1 B's routing is A's turned by 180 degrees, and at 1:4 A uses one bus in the middle channel and
B one in each outer channel, so B carries about four times A's wiring. Each dummy's top plate is tied to its
own bottom plate, so netgen drops it.

The ratio bench measures C_B / C_A from .ac against the drawn ratio. Magic's wiring capacitance is what
moves it, and it is largest against the kit's unit at the low-capacitance corner. From the same sign-off run:

| row | limit | worst | where |
|---|---|---|---|
| `mim_ratio_error_1to1` | 0.1 % | 0.012 % | ff_cold and ff_hot (1 by 1 um units) |
| `mim_ratio_error_1to4` | 1.5 % | 0.96 % | ff_cold and ff_hot (1 by 1 um units) |

At 1:1 only the bottom plate's pin breaks the symmetry. At 1:4 Magic gives 0.50 fF of wiring on A and
2.17 fF on B at 1 by 1 um units, 0.17 fF more than four times A's. A unit on the wrong plate moves the ratio
by 25 % or more, so either row catches it.

## Guard-ring cells

Each ring is also drawn as a cell of its own by `satprim.matching.ring_cells`, around one device whose body
it ties (a pfet in the n-well ring on `vdd`, an nfet in the substrate ring on `vss`). A ring alone holds
no device for LVS to match, and the body connection shows that the ring reaches its net. The layout check
finds each ring as a closed, contacted tap loop around the device.

