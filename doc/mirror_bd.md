# mirror_bd

`mirror_bd` is the bulk-driven pMOS 1:1 current mirror of the mirror study (Low Power Circuit Design Techniques:
A Survey, section III D). The gates of M1 and M2 sit at a DC bias `vb`, and the input drives both bodies: M1's
drain and well are on `in`, and M2's well is on `in` too, so M2 copies M1's current through the body effect.
The input current is drawn out of `in`, and `out` sources the copy.

| port | use |
|---|---|
| `vdd` | supply, sources, the dummies' well, n-well ring |
| `vss` | substrate ring |
| `in` | reference current drawn out of the cell (10 uA), M1 drains, the wells of M1 and M2 |
| `out` | copied current, sourced by the cell |
| `vb` | gate bias of M1 and M2, from the testbench's replica leg |

## Devices and layout

M1 and M2 are `mirror_gd`'s units (four pfet_01v8_lvt of W = 20 um, L = 5 um each, nf = 1) in the same ABBA
over BAAB pattern with 16 dummies and both rings, drawn by the same generator. Because `in` drives the wells,
every A and B unit sits in an n-well island of its own, tapped to `in` along its source side, 1.27 um
(nwell.2a) from its neighbours' islands and from the `vdd` well of the dummies. A's drains land on a met3
strap across the gate region that also joins the eight island taps.

The islands were costed before drawing. The unit gap and each bus region grow from 1.40 um to 2.34 um, so the
pitch goes from 6.00 to 7.92 um and the cell from 41.27 by 89.90 um to 50.87 by 91.78 um:

| | `mirror_gd` | `mirror_bd` |
|---|---|---|
| cell area | 3710.2 um2 | 4668.8 um2 (+25.8 %) |

That misses the stretch row of 4000 um2. Taps at both ends of every unit instead of along a side were costed
at about 4507 um2, also over 4000 um2. The miss is listed in `signoff/pending`, and the units are not shrunk,
because the study compares techniques at `mirror_gd`'s sizes.

## Replica bias

No fixed `vb` makes this mirror copy over the corners, because M1's source to well junction is forward biased
by its own Vsd (design review DR-2). The testbenches therefore build `vb` from a replica leg of kit devices on
the same `vdd`: one unit of 20/5 um with its gate on `vb` and its body on its drain, fed with M1's unit current
of 2.5 uA. A servo holds the replica's Vsd at 0.30 V. At 0.25 V M1 sat at the edge of saturation and the copy
error reached 2.9 to 3.8 % (design review ST-2). The servo is a B-source bounded to 0 V and the supply by a
tanh, behind a 1 ms RC filter. An unbounded servo found a false state at ss_cold with `vb` at -67 V, where
mobility degradation lets the replica carry only 2.5 uA again, and without the filter the 400 ns step run at
ss_cold stopped with a timestep too small.

The servo senses the replica and never the mirror (second review, case 5), so `vb` is fixed in the .ac, step
and sweep runs. A servo on `in` gives the same `vb` at tt, so comparing `vb` cannot catch one (design review
SI-4). Instead the `ac` bench prints \|v(vb) / v(in)\| at 10 Hz, which our own row `vb_coupling` holds under
1000 ppm, and `tests/test_mirror_bd_hand.py` holds `lf_gain` at tt within 5 % of gmb2 / (gmb1 + gds1) from a
schematic operating point (0.9693 by hand, 0.9693 simulated). A copy of the deck with its servo on `in` breaks
both: the coupling reads 4.9e8 ppm and the gain 1.0197.

The replica's 2.5 uA is inside `idd_ua` and printed apart as `idd_bias_ua`, so the supply current is 22.54 to
22.66 uA, over the stretch row of 22 uA. That miss is listed in `signoff/pending` as well.

## Forward bias and the source to well current

M1's and M2's sources sit 0.30 V above their wells. The source to well current is a device internal that the
extracted netlist cannot give (design review SI-3), so `python -m satprim.analysis.bulk` reads it from the
schematic netlist at every corner, with the `dc` bench's bias and gmin at 1e-18 (at the default 1e-12 the
cold corners read gmin's own 0.3 pA a unit). The same module estimates the vertical pnp that each source forms
with its well and the substrate. The kit's MOS models do not hold that device, so we take the kit's vertical
pnp of 3.4 by 3.4 um at the same emitter to base voltage and scale its collector current by the drawn emitter
area, eight sources of 20 by 0.29 um. This is an estimate and not a row: the kit's model is for its own
layout.

| corner | forward bias, schematic (mV) | forward bias, extracted (mV) | source to well, M1 and M2 (nA) | vertical pnp, estimate (nA) |
|---|---|---|---|---|
| tt | 300.1 | 303.3 | 0.08478 | 0.00181 |
| tt_cold | 300.3 | 303.5 | 2.331e-05 | 5.7e-08 |
| tt_hot | 297.3 | 300.2 | 128.7 | 18.1 |
| ss_cold | 300.5 | 303.7 | 2.346e-05 | 5.01e-08 |
| ss_hot | 297.5 | 300.4 | 129.3 | 15.8 |
| ff_cold | 300.2 | 303.4 | 2.317e-05 | 6.65e-08 |
| ff_hot | 297.0 | 299.9 | 128 | 21.1 |

The source to well current reaches `in` and so counts in the copy ratio and in `idd_ua` (design review
DR-14). At 125 C it is 128 nA, 1.3 % of the input current, and the pnp estimate would take a further 16 to
21 nA from `in` into the substrate. `tests/test_bulk.py` compares the source to well current with the current
through the wells' own terminal at tt and ff_hot, and checks that the pnp estimate doubles for 18 mV more
forward bias at 27 C, as an ideal junction's current does.

## Figures after extraction

From `signoff run signoff/mirror_bd.toml` on 2026-12-25, on the Magic RC extraction of the layout, which ended
SIGNOFF PASS. Every row of the specification is a stretch row for this mirror. `sink_copy_error` and
`vb_coupling` are our own binding rows. No mismatch row is asked of this mirror.

| corner | copy error (%) | sink copy error (%) | forward bias (mV) | vb (mV) | Rin at 1 kHz (kOhm) | Rin DC (kOhm) | gain at 1 kHz | bandwidth (MHz) | step agreement (%) | Rout (MOhm) | Rout agreement (%) | Idd (uA) | replica (uA) | vb coupling (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.120 | 2.141 | 303.3 | 453.1 | 36.53 | 36.53 | 0.9698 | 2.40 | 0.17 | 1.789 | 0.136 | 22.66 | 2.500 | 0.026 |
| tt_cold | 2.116 | 2.110 | 303.5 | 346.7 | 31.79 | 31.79 | 0.9806 | 2.76 | 0.70 | 1.882 | 0.100 | 22.65 | 2.500 | 0.031 |
| tt_hot | 1.039 | 1.081 | 300.2 | 606.9 | 37.58 | 37.58 | 0.8427 | 2.36 | 0.44 | 1.535 | 0.189 | 22.56 | 2.500 | 0.026 |
| ss_cold | 2.143 | 2.121 | 303.7 | 271.2 | 29.69 | 29.69 | 0.9838 | 2.92 | 0.61 | 1.890 | 0.089 | 22.65 | 2.500 | 0.039 |
| ss_hot | 0.939 | 0.971 | 300.4 | 531.2 | 36.18 | 36.18 | 0.8536 | 2.43 | 0.47 | 1.615 | 0.174 | 22.54 | 2.500 | 0.026 |
| ff_cold | 2.107 | 2.115 | 303.4 | 421.2 | 34.03 | 34.03 | 0.9766 | 2.61 | 0.74 | 1.858 | 0.112 | 22.65 | 2.500 | 0.026 |
| ff_hot | 1.168 | 1.219 | 299.9 | 681.9 | 38.95 | 38.95 | 0.8302 | 2.31 | 0.39 | 1.447 | 0.205 | 22.57 | 2.500 | 0.027 |

| row | limit | worst |
|---|---|---|
| copy_error (stretch) | at most 3 % | 2.14 % at ss_cold |
| rout (stretch) | at least 1 MOhm | 1.45 MOhm at ff_hot |
| rout_agreement (stretch) | at most 5 % | 0.21 % at ff_hot |
| bandwidth (stretch) | at least 2 MHz | 2.31 MHz at ff_hot |
| bw_agreement (stretch) | at most 10 % | 0.74 % at ff_cold |
| supply_current (stretch) | at most 22 uA | 22.66 uA at tt, unmet |
| area (stretch) | at most 4000 um2 | 4668.8 um2, unmet |
| sink_copy_error (our own) | at most 3 % | 2.14 % at tt |
| vb_coupling (our own) | at most 1000 ppm | 0.039 ppm at ss_cold |

The low-frequency gain gmb2 / (gmb1 + gds1) is 0.83 to 0.98 over the corners, not 1, so the bandwidth is read
against `lf_gain` (design review ST-4). Rin is the bulk-driven value, 36.5 kOhm at tt at 1 kHz and at DC alike,
against 9.8 kOhm for `mirror_gd`, because `in` moves M1's current through gmb and gds alone.

## Crossings

`make crossings` runs the `dc` and `sink` benches at the corner crossings (see `doc/crossings.md`). Unlike the
gate-driven mirrors, `mirror_bd` keeps its sink working at 0.9 V, because its V(in) sits only the 0.30 V
forward bias under the supply: at ss, -40 C, low R and C and 0.9 V, V(in) is 599 mV and the sink's copy error
1.74 %, where `mirror_gd` leaves its sink 101 mV and misses with 9.94 %. The copy error stays within 1.65 to
2.18 % at the three crossings, and the supply current, with the replica, is 22.51 to 22.65 uA, over the
stretch row as at the corners.
