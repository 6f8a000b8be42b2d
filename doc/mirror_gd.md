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

Each of M1 and M2 is four units of pfet_01v8_lvt with W = 20 um and L = 5 um (nf = 1). The schematic draws
every unit as its own instance, because the kit scales a device's mismatch with its mult.

The first size was W = 8 um, L = 4 um. It passed sign-off at Vout = 0.4 V, but at 0.6 V M2 kept only about
137 mV above its vdsat and Rout fell to 0.705 MOhm at ff_hot, and its Vsg of 0.86 V at ss_cold left a real
input sink 142 mV. The larger units lower vdsat (118 mV at ss_cold against 160 mV) and Vsg (805 mV against
863 mV), and the longer L raises Rout. `doc/headroom.md` tabulates both over the sizes that were simulated.

The units sit on a grid of 6 columns at a 6.0 um pitch and 4 rows. The two middle rows hold ABBA over BAAB
(A is M1), each with a dummy at both ends, and a full row of dummies lies above and below. Every dummy has
its gate, source and drain on `vdd`. Units left of the centre line have their source on the left and those
right of it are mirrored, so each row is symmetric about the centre. The rows face each other across the
gate region, where each row's gate bar joins its A drains, and one met1 strap on the centre line joins the
two bars. Sources and dummy drains drop onto met2 supply buses, and the B drains onto met2 output buses, in
the two bus regions between the active rows and the dummy rows. Every one of these connections lands on two
vias, and each supply bus meets the n-well ring on both sides through two vias, so one open via loses no
unit. Where a dummy strip and an active strip in one column meet on their shared supply bus, they share
the same two vias. Two met2 risers at the array ends join the output buses.

An n-well ring surrounds the array, and a substrate ring surrounds that. Three n-tap strips cross the ring,
one through each bus region and one through the middle of the gate region, so that every active row has a
tap on both sides. With 20 um units the middle of an active row would otherwise lie more than 15 um from an
n-tap (LU.3). The cell is 41.27 um by 89.9 um (3710.2 um2).

## Input sink

The `sink` bench feeds `in` from a bias line of kit devices instead of an ideal source. It is a low-voltage
cascode nfet_01v8 mirror with every gate on `ref`, fed with 10 uA from `vdd`. A designer would draw a bias
line for this current the same way, because a simple nfet mirror's copy depends on its output voltage
through channel-length modulation (the first sink, 1:1 units of 8 um by 4 um, copied 6.5 % low with
142 mV on `in` at ss_cold).

| device | W (um) | L (um) | instances (nf = 1) | drain | gate | source |
|---|---|---|---|---|---|---|
| MNC1 | 64 | 1 | 4 | `ref` | `ref` | `cas_ref` |
| MNB1 | 8 | 8 | 4 | `cas_ref` | `ref` | 0 |
| MNC2 | 64 | 1 | 4 | `in` | `ref` | `cas_in` |
| MNB2 | 8 | 8 | 4 | `cas_in` | `ref` | 0 |

The wide, short cascodes drop a little less Vgs than the long bottom devices, so the bottom devices sit at
the edge of saturation with a small Vds, and the cascodes hold that Vds while `in` moves. The bench prints the copy error
over Vout from 0.2 to 0.6 V and V(in), and our own row `sink_copy_error` holds the copy error to 3 %, as for
the ideal source.

## Figures after extraction

From `signoff run signoff/mirror_gd.toml` on 2026-12-25 at W = 20 um, L = 5 um, on the Magic RC
extraction of the layout. The mismatch column is the sigma of 40 fixed seeds at each corner.

| corner | copy error (%) | sink copy error (%) | mismatch (%) | Rout (MOhm) | Rout agreement (%) | bandwidth (MHz) | step agreement (%) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.878 | 1.178 | 0.568 | 1.764 | 0.124 | 5.86 | 2.11 | 19.99 |
| tt_cold | 1.292 | 1.815 | 0.675 | 1.824 | 0.088 | 7.25 | 2.17 | 19.96 |
| tt_hot | 0.974 | 0.891 | 0.485 | 1.506 | 0.180 | 4.83 | 2.49 | 20.05 |
| ss_cold | 1.601 | 2.388 | 0.719 | 1.822 | 0.079 | 7.90 | 1.79 | 19.93 |
| ss_hot | 0.700 | 0.812 | 0.507 | 1.579 | 0.166 | 5.11 | 2.16 | 20.02 |
| ff_cold | 1.008 | 1.395 | 0.633 | 1.812 | 0.100 | 6.60 | 2.45 | 19.98 |
| ff_hot | 1.395 | 1.386 | 0.463 | 1.420 | 0.197 | 4.55 | 2.57 | 20.09 |

| row | limit | worst at 8 / 4 um | worst at 20 / 5 um |
|---|---|---|---|
| copy_error | at most 3 % | 1.94 % at ss_cold | 1.60 % at ss_cold |
| sink_copy_error (our own) | at most 3 % | 7.48 % at ss_cold | 2.39 % at ss_cold |
| mismatch | sigma at most 1.5 % | 1.25 % at ss_cold | 0.72 % at ss_cold |
| mismatch_floor (our own) | sigma at least 0.394 % at tt | | 0.568 % at tt |
| rout | at least 1 MOhm | 0.705 MOhm at ff_hot (0.6 V) | 1.42 MOhm at ff_hot (0.6 V) |
| rout_agreement | at most 5 % | 0.057 % at ff_hot (0.4 V only) | 0.197 % at ff_hot |
| bandwidth | at least 2 MHz | 9.96 MHz at ff_hot | 4.55 MHz at ff_hot |
| bw_agreement | at most 10 % | 3.10 % at tt_cold | 2.57 % at ff_hot |
| supply_current | at most 22 uA | 20.06 uA at ff_hot | 20.09 uA at ff_hot |
| area | at most 4000 um2 | 1472.5 um2 | 3710.2 um2 |

The figures at 8 / 4 um are from the sign-off run of that size with the new locked limits, before the
benches covered the whole output range, except its Rout at 0.6 V, which is from the design check that
opened this work. The Verilog-A rows are open until the model exists.

The locked mismatch row has only a maximum, so a bench that stopped applying mismatch would read about 0
and pass. Our own row `mismatch_floor` holds the same figure at tt to at least half the hand figure of
`tests/test_mirror_gd_hand.py`: 100 sigma_vth sqrt((gm/Id)_1^2 + (gm/Id)_2^2) / sqrt(4), with
sigma_vth = 10.89 mV um / sqrt(20 um x 5 um) = 1.089 mV a unit and gm/Id = 10.22 / V on both sides, which
gives 0.787 %. The 0.568 % is from `signoff run signoff/mirror_gd.toml` on 2026-12-25. The samples read
about 15 % below the hand figure because the model moves the drain current by only 0.85 gm per volt of
delvto, the mobility factor derived for the interdigitated pairs in "Common-centroid arrays and the layout
check" (section "Why the offset is less than the Vth difference").

## Output range and input compliance

Each row holds over the range that its bench covers. The copy error (with the ideal source and with the
sink) is the worst over Vout from 0.2 to 0.6 V in 10 mV steps, and Rout and its agreement are the worst of
Vout = 0.2, 0.4 and 0.6 V. The bandwidth, step agreement, mismatch and supply current are taken at
Vout = 0.4 V only. Rout falls as Vout rises toward M2's saturation edge, and 0.6 V sets the row at every
corner. These figures are from `signoff sim signoff/mirror_gd.toml ac` on the extracted netlist:

| corner | Rout at 0.2 V | 0.4 V | 0.6 V (MOhm) |
|---|---|---|---|
| tt | 3.588 | 3.120 | 1.764 |
| tt_cold | 3.068 | 2.773 | 1.824 |
| tt_hot | 4.191 | 3.397 | 1.506 |
| ss_cold | 2.911 | 2.657 | 1.822 |
| ss_hot | 4.066 | 3.352 | 1.579 |
| ff_cold | 3.240 | 2.892 | 1.812 |
| ff_hot | 4.316 | 3.428 | 1.420 |

The input compliance is the lowest V(in) that the mirror leaves its sink, Vdd - Vsg. From
`signoff sim signoff/mirror_gd.toml sink` on the extracted netlist, V(in) is 195 mV at ss_cold, 272 mV at
tt_cold, 347 mV at ff_cold, 377 mV at tt and up to 605 mV at ff_hot. With 195 mV the sink still copies
within 2.39 % at ss_cold. At 0.9 V and ss_cold the margin is gone (see `doc/crossings.md`): V(in) is
101 mV and the sink copies 9.94 % low, which is a listed miss in `signoff/pending`.

## Mismatch after extraction against the schematic

At the first size, 300 seeds at tt gave a sigma of 0.973 % after extraction against 0.863 % on the
schematic, which looked like about three standard errors. The study in `doc/mismatch_gap.md` shows that
the gap is sampling noise. The kit gives each instance its own `delvto` draw, taken from one stream per
seed in netlist order. The 16 dummies of the extracted netlist take places in that stream, so the eight
units get other values than on the schematic for the same seed. With the same values per unit the two
netlists agree to 0.001 % per seed. The gap is about two standard errors of the difference (not three,
which compared it with one sigma's error only), its sign flips between seed bases, and at 2000 seeds it is
0.7 of its error at the first size and 1.2 at W = 20 um, L = 5 um (0.669 % against 0.652 %).

The sign-off runs ngspice with its own start-up file, which sets `ngbehavior=hsa` as the kit's does.
`ngbehavior=hsa` also changes which value each instance gets, and that is why plain ngspice without it gave
0.864 % on the same extracted deck. The `.param` lines and spare parameters that the sign-off appends
change no draw. Nothing in the sign-off's own set-up causes the gap, so no `tool:` row was added.

## Own checks

`tests/test_mirror_gd_hand.py` holds the schematic to hand figures at tt: the supply current against
20 uA, Rout at 0.4 V against 1/gds of the four M2 units, the bandwidth against gm1 / (2 pi C) with C the
gate capacitance of all eight units, and the 40-sample sigma against the kit's Vth mismatch (10.89 mV um
over the square root of W L per unit), both as it is and with the mobility factor on each side's gm. It
also holds the floor row at half the hand figure. `tests/test_bench_measures.py` runs the three benches on stand-in
cells of known pole, output resistance and copy error, so that a factor of 2 or a swapped sign in a
measurement fails there. Its output conductance rises or falls with Vout in two cases, so that the least
Rout and the worst agreement must each be found at either end. The sink bench is checked against a second
simulation of the sink alone. `tests/test_mirror_layout.py` counts the vias of every array connection in
the GDS.

The gate line of this mirror cannot give the planned comparator's tail enough headroom at ss_cold, at
this size or at any size that fits the area (see `doc/headroom.md`).

## Planted faults

Four faults in `signoff/mirror_gd.toml` must each be caught by DRC, LVS or a row of the specification.
Every patch in `tests/faults/` is applied to a copy of the project by `signoff run`, and its entry then
remakes only this block's GDS and schematic netlist (`python -m satprim.build build/gds mirror_gd` and
`make -B build/netlist/mirror_gd.spice`). Two more faults, which DRC and LVS pass and our layout check
catches, are described in `doc/matching.md`.

| fault | what the patch changes | check that fails | reason as printed |
|---|---|---|---|
| `output_w_doubled` | M2 gets eight units of 20 / 5 um in the layout (a 1:2 array, BABBAB over BABBAB) and in the schematic | `spec:copy_error` | `102.7942 % (at most 3) at ff_hot; 7 values from 99.971 to 102.79, 7 outside` |
| `gate_net_open` | the met1 strap between the two rows' gate bars is left out, and `in` is labelled on the lower bar | `lvs` | `pfet_01v8_lvt: 4 in the layout, 2 in the schematic (parallel ones as one); 5 nets in the layout, 4 in the schematic`, with the upper half as the unmatched net `net@(6.29,42.66) (2 pfet_01v8_lvt gate, 1 pfet_01v8_lvt source/drain)` |
| `drain_source_short` | li1 across the first M2 unit from its source column to its drain column | `lvs` | `the ports vdd and out are shorted` |
| `guard_ring_spacing` | the n-well ring is drawn 0.29 um further out and the substrate ring stays, so the n-tap is 0.21 um from the p-tap | `drc` | `difftap.3 : min. difftap spacing : 0.27um` (KLayout, 4), `Diffusion spacing < 0.27um (diff/tap.3)` (Magic, 1072) and `N-well overlap of N-tap < 0.18um (diff/tap.10)` (Magic, 2120) |

The figures are from hand runs of each patched copy (`signoff run signoff/mirror_gd.toml --only` with the
named check), and DRC and LVS pass the `output_w_doubled` copy. Its Iout/Iin of 2 also fails
`sink_copy_error`, `rout` (0.709 MOhm at ff_hot), `supply_current` (30.18 uA), `area` (4789 um2) and
`mismatch` (1.55 % at ss_cold), and the entry names only the copy error.

The ring needs 0.31 um from n-tap to p-tap, because the n-well must enclose the n-tap by 0.18 um
(difftap.10) and stay 0.13 um from the p-tap (difftap.11). Note that neither deck caught difftap.11 alone.
A trial copy that left the n-tap in place and grew only the ring's well to 0.03 um from the p-tap passed
DRC, because the kit's KLayout deck has no difftap.11 rule and Magic reported nothing there either. The
patch therefore moves the whole ring, which also puts the two taps 0.06 um inside difftap.3. That gap of
the sign-off stands in `signoff/pending` as a `tool:` row, and our own check `python -m satprim.check.taps`
holds every p+ tap of every block 0.13 um from n-well in `make check-layout`. It fails the planted copy
(`tests/test_taps_check.py`).

## 500 seeds, and the schematic against the extraction

Over 500 fixed seeds after extraction (`make mc`, `doc/mc.md`), the sigma of Iout/Iin is 0.683 % at tt and at
most 0.864 % at ss_cold (95 % interval 0.814 to 0.921 %). That is about 1.2 times the 40-seed figures of the
sign-off at every corner, because seeds 1 to 40 are the sign-off's own at every corner and happen to read low,
and each 500-seed sigma still lies inside the 40-seed figure's 95 % interval. On the schematic netlist
(`make prepost`, `doc/prepost.md`) every row is within 2 % of its extracted figure except `bw_agreement`, a
gap of about 2 % between two bandwidth estimates that extraction moves by up to 0.3 points (-14.1 % of itself
at ss_cold).
