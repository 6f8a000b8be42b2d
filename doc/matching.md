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
extraction. The sigma is that of 100 Iout / (4 Iin) over 40 fixed seeds and is printed by a stretch row
that gates nothing.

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

The offset bench runs each pair with a 10 uA tail (the reference current, since the plan gives no tail
current yet), the drains held at the input common mode, and finds the input difference at which both drain
currents are equal. Its rows take the sigma over 40 fixed seeds at tt, with the limit set to the kit's figure,
sqrt(2 / n) Avt / sqrt(W L) for n fingers a side, plus 20 % for the spread of a 40-sample sigma. These figures
are from `signoff run signoff/matching.toml` on 2026-12-25, after extraction.

| pair | fingers a side | hand (mV) | limit (mV) | sigma (mV) |
|---|---|---|---|---|
| pfet 8 by 1 um (planned size) | 4 | 2.72 | 3.3 | 2.889 |
| pfet 0.42 by 0.35 um (smallest) | 2 | 28.4 | 35 | 20.35 |
| nfet 8 by 1 um (planned size) | 4 | 0.887 | 1.1 | 0.730 |
| nfet 0.42 by 0.15 um (smallest) | 2 | 55.4 | 67 | 74.17, missed |

The smallest nfet pair missed on its first run, while the same seeds on the schematic give 57.2 mV. Its row
stays as written, printed on every run as a stretch row, and is a listed miss in `signoff/pending`. The 20 %
margin is thin for a sigma taken from 40 samples, whose standard error is about 11 %, and the extracted netlist
draws its random numbers in another order than the schematic (see `doc/mismatch_gap.md` for the mirror).
With 300 seeds (`signoff sim signoff/matching.toml pair_offset --corner tt --samples 300`, and the same with
`--schematic`) the smallest nfet pair gives 64.2 mV extracted and 58.3 mV on the schematic, both inside the
67 mV limit, so the 40-seed figure was a high draw. The other pairs give 2.50, 20.3 and 0.82 mV extracted
(2.43, 22.1 and 0.81 mV on the schematic).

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

