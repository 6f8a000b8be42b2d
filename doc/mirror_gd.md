# mirror_gd

`mirror_gd` is the gate-driven pMOS 1:1 current mirror that biases the other blocks. M1 is diode connected
on `in`, M2 copies its current into `out`, and both sources and the shared n-well sit on `vdd`. The input
current is drawn out of `in`, and `out` sources the copy.

| port | use |
|---|---|
| `vdd` | supply, sources, n-well ring |
| `vss` | substrate ring |
| `in` | reference current drawn out of the cell (10 uA), gates and M1 drains |
| `out` | copied current, sourced by the cell |

## Devices and layout

Each of M1 and M2 is four units of pfet_01v8_lvt with W = 8 um and L = 4 um (nf = 1). The schematic draws
every unit as its own instance, because the kit scales a device's mismatch with its mult.

The units sit on a grid of 6 columns at a 5.0 um pitch and 4 rows about 9.5 um apart. The two middle rows hold ABBA over BAAB (A is M1),
each with a dummy at both ends, and a full row of dummies lies above and below. Every dummy has its gate,
source and drain on `vdd`. Units left of the centre line have their source on the left and those right of
it are mirrored, so each row is symmetric about the centre. The rows face each other across the gate
region, where each row's gate bar joins its A drains, and one met1 strap on the centre line joins the two
bars. Sources and dummies drop onto met2 supply buses, and the B drains onto met2 output buses, in the two
bus regions between the active rows and the dummy rows. Two met2 risers at the array ends join the output
buses.

An n-well ring surrounds the array, and a substrate ring surrounds that. Two n-tap strips cross the ring
through the bus regions, because without them the middle of the array lies more than 15 um from an n-tap
(LU.3). The cell is 35.27 um by 41.75 um (1472.5 um2).

## Figures after extraction

From `signoff run signoff/mirror_gd.toml` on 2026-12-25, on the Magic RC extraction of the layout. The
mismatch row is 0.98 % over the 40 fixed seeds at tt. The same seeds on the schematic give 0.86 %. The two
netlists number their devices differently, so each seed draws other values, and a sigma from 40 samples is
only good to about 11 %.

| corner | copy error (%) | Rout (MOhm) | Rout agreement (%) | bandwidth (MHz) | step agreement (%) | Idd (uA) |
|---|---|---|---|---|---|---|
| tt | 1.388 | 2.762 | 0.032 | 12.47 | 2.96 | 19.97 |
| tt_cold | 1.672 | 2.604 | 0.021 | 14.92 | 3.10 | 19.93 |
| tt_hot | 1.125 | 2.702 | 0.051 | 10.52 | 3.06 | 20.02 |
| ss_cold | 1.942 | 2.536 | 0.019 | 16.19 | 2.80 | 19.91 |
| ss_hot | 1.338 | 2.736 | 0.045 | 11.09 | 2.74 | 19.99 |
| ff_cold | 1.430 | 2.667 | 0.025 | 13.67 | 3.08 | 19.96 |
| ff_hot | 1.190 | 2.647 | 0.057 | 9.96 | 2.93 | 20.06 |

| row | limit | worst after extraction |
|---|---|---|
| copy_error | at most 3 % | 1.94 % at ss_cold |
| mismatch | sigma at most 1.5 % | 0.98 % at tt |
| rout | at least 1 MOhm | 2.54 MOhm at ss_cold |
| rout_agreement | at most 5 % | 0.057 % at ff_hot |
| bandwidth | at least 2 MHz | 9.96 MHz at ff_hot |
| bw_agreement | at most 10 % | 3.10 % at tt_cold |
| supply_current | at most 22 uA | 20.06 uA at ff_hot |
| area | at most 4000 um2 | 1472.5 um2 |

Extraction lowers the bandwidth by about 2 % against the schematic (12.72 MHz at tt) and moves the other
copy error, Rout and supply current by less than 0.1 %. The Verilog-A rows are open until the model exists.

## Own checks

`tests/test_mirror_gd_hand.py` holds the schematic to hand figures at tt: the supply current against
20 uA, Rout against 1/gds of the four M2 units, the bandwidth against gm1 / (2 pi C) with C the gate
capacitance of all eight units, and the 40-sample sigma against the kit's Vth mismatch (10.89 mV um over
the square root of W L per unit). `tests/test_bench_measures.py` runs both benches on stand-in cells of
known pole, output resistance and copy error, so that a factor of 2 or a swapped sign in a measurement
fails there. Per-corner mismatch on the schematic (`signoff sim` with `--schematic --samples 40` at each corner) reaches 1.09 % at ss_cold, which the sign-off does not
judge because its mismatch row runs at the typical corner.

The gate line of this mirror cannot give the planned comparator's tail enough headroom at ss_cold, at
this size or at any size that fits the area (see `doc/headroom.md`).
