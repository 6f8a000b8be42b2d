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
