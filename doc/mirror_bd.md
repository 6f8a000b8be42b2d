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
error reached 2.9 to 3.8 % (design review ST-2). The servo is a behavioural current source that integrates the
replica's error onto 1 nF on `vb`, with 10 MOhm from `vb` to ground for a DC path, which leaves the replica
within 14 uV of its target. Its loop crosses unity near 600 kHz. A conductance of 0.1 S holds `vb` between 0 V
and the supply, because an unbounded servo found a false state at ss_cold with `vb` at -67 V, where mobility
degradation lets the replica carry only 2.5 uA again. Two earlier servos were dropped. A tanh of the error
behind a 1 ms RC filter moved `vb` too slowly for the 10 us reset of `mirror_bdqfg`, whose switch has its
source on `vb`. A tanh of an integrator converged on the schematic, but on the extracted netlist the operating
points at ss_cold and ff_cold came only from ngspice's transient fallback.

The servo senses the replica and never the mirror (second review, case 5), so `vb` is fixed in the .ac, step
and sweep runs. A servo on `in` gives the same `vb` at tt, so comparing `vb` cannot catch one (design review
SI-4). Instead the `ac` bench prints \|v(vb) / v(in)\| at 10 Hz, which our own row `vb_coupling` holds under
1000 ppm, and `tests/test_mirror_bd_hand.py` holds `lf_gain` at tt within 5 % of gmb2 / (gmb1 + gds1) from a
schematic operating point (0.9693 by hand, 0.9693 simulated). A copy of the deck with its servo on `in` breaks
both: the coupling reads 4.2e10 ppm and the gain 1.0197.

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
| tt | 300.0 | 303.2 | 0.08453 | 0.0018 |
| tt_cold | 300.0 | 303.2 | 2.303e-05 | 5.61e-08 |
| tt_hot | 297.4 | 300.3 | 129.2 | 18.2 |
| ss_cold | 300.0 | 303.2 | 2.303e-05 | 4.9e-08 |
| ss_hot | 297.5 | 300.4 | 129.5 | 15.8 |
| ff_cold | 300.0 | 303.3 | 2.303e-05 | 6.6e-08 |
| ff_hot | 297.4 | 300.2 | 128.9 | 21.3 |

The source to well current reaches `in` and so counts in the copy ratio and in `idd_ua` (design review
DR-14). At 125 C it is 129 nA, 1.3 % of the input current, and the pnp estimate would take a further 16 to
21 nA from `in` into the substrate. `tests/test_bulk.py` compares the source to well current with the current
through the wells' own terminal at tt and ff_hot (and `mirror_bdqfg`'s at ff_hot), and checks that the pnp estimate doubles for 18 mV more
forward bias at 27 C, as an ideal junction's current does.

## Figures after extraction

From `signoff run signoff/mirror_bd.toml` on 2026-12-26, on the Magic RC extraction of the layout, which ended
SIGNOFF PASS. Every row of the specification is a stretch row for this mirror. `sink_copy_error` and
`vb_coupling` are our own binding rows. No mismatch row is asked of this mirror.

| corner | copy error (%) | sink copy error (%) | forward bias (mV) | vb (mV) | Rin at 1 kHz (kOhm) | Rin DC (kOhm) | gain at 1 kHz | bandwidth (MHz) | step agreement (%) | Rout (MOhm) | Rout agreement (%) | Idd (uA) | replica (uA) | vb coupling (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.122 | 2.143 | 303.2 | 453.0 | 36.53 | 36.53 | 0.9698 | 2.39 | 0.14 | 1.789 | 0.136 | 22.66 | 2.500 | 0.0026 |
| tt_cold | 2.120 | 2.114 | 303.2 | 346.6 | 31.79 | 31.79 | 0.9805 | 2.75 | 0.51 | 1.882 | 0.100 | 22.65 | 2.500 | 0.0028 |
| tt_hot | 1.029 | 1.071 | 300.3 | 607.0 | 37.57 | 37.56 | 0.8424 | 2.35 | 0.38 | 1.536 | 0.189 | 22.55 | 2.500 | 0.0025 |
| ss_cold | 2.148 | 2.127 | 303.2 | 271.1 | 29.69 | 29.69 | 0.9837 | 2.91 | 0.60 | 1.889 | 0.089 | 22.65 | 2.500 | 0.0031 |
| ss_hot | 0.937 | 0.968 | 300.4 | 531.3 | 36.18 | 36.18 | 0.8535 | 2.42 | 0.19 | 1.615 | 0.174 | 22.54 | 2.500 | 0.0026 |
| ff_cold | 2.109 | 2.117 | 303.3 | 421.2 | 34.03 | 34.03 | 0.9766 | 2.60 | 0.77 | 1.858 | 0.113 | 22.65 | 2.500 | 0.0026 |
| ff_hot | 1.149 | 1.201 | 300.2 | 682.0 | 38.94 | 38.93 | 0.8298 | 2.30 | 0.16 | 1.447 | 0.205 | 22.57 | 2.500 | 0.0023 |

| row | limit | worst |
|---|---|---|
| copy_error (stretch) | at most 3 % | 2.15 % at ss_cold |
| rout (stretch) | at least 1 MOhm | 1.45 MOhm at ff_hot |
| rout_agreement (stretch) | at most 5 % | 0.21 % at ff_hot |
| bandwidth (stretch) | at least 2 MHz | 2.30 MHz at ff_hot |
| bw_agreement (stretch) | at most 10 % | 0.77 % at ff_cold |
| supply_current (stretch) | at most 22 uA | 22.66 uA at tt, unmet |
| area (stretch) | at most 4000 um2 | 4668.8 um2, unmet |
| sink_copy_error (our own) | at most 3 % | 2.14 % at tt |
| vb_coupling (our own) | at most 1000 ppm | 0.0031 ppm at ss_cold |

The low-frequency gain gmb2 / (gmb1 + gds1) is 0.83 to 0.98 over the corners, not 1, so the bandwidth is read
against `lf_gain` (design review ST-4). Rin is the bulk-driven value, 36.5 kOhm at tt at 1 kHz and at DC alike,
against 9.8 kOhm for `mirror_gd`, because `in` moves M1's current through gmb and gds alone.

## Crossings

`make crossings` runs the `dc` and `sink` benches at the corner crossings (see `doc/crossings.md`). Unlike the
gate-driven mirrors, `mirror_bd` keeps its sink working at 0.9 V, because its V(in) sits only the 0.30 V
forward bias under the supply: at ss, -40 C, low R and C and 0.9 V, V(in) is 600 mV and the sink's copy error
1.75 %, where `mirror_gd` leaves its sink 101 mV and misses with 9.94 %. The copy error stays within 1.66 to
2.18 % at the three crossings, and the supply current, with the replica, is 22.51 to 22.65 uA, over the
stretch row as at the corners.
