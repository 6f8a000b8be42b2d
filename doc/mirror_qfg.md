# mirror_qfg

`mirror_qfg` is the quasi-floating-gate pMOS 1:1 current mirror of the mirror study (Low Power Circuit Design
Techniques: A Survey, section III C). Like `mirror_fg`, its gates sit on one node, `qfg`, that `in` drives
through the coupling plates. Unlike `mirror_fg`, `qfg` is tied to `in` at DC through a very large resistance,
a pfet held in cut-off, so the charge on the gate needs no programming: at DC the mirror is `mirror_gd`, and
above the quasi-floating corner it is `mirror_fg`. A reset switch ties `qfg` to `in` while the supply comes up.

| port | use |
|---|---|
| `vdd` | supply, sources, n-well ring, the deep n-well of the reset switch |
| `vss` | substrate ring |
| `in` | reference current drawn out of the cell (10 uA), M1 drains, bottom plate, the tie's gate, source and well, the reset switch's source and body |
| `out` | copied current, sourced by the cell |
| `rst` | reset, asserted high while the supply ramps and held until `in` has settled, 10 us from the start of a 1 us ramp in the `startup` bench; held at 0 V in operation. Released earlier, `qfg` keeps the early level for as long as the tie takes |

`qfg` is not a port. It is labelled in the top cell, so that the extracted netlist keeps its name and the
testbenches can read V(qfg) and tie their 1 GOhm to it.

## Devices and layout

M1, M2, their pattern, dummies and rings and the eight coupling plates are exactly `mirror_fg`'s (see
`doc/mirror_fg.md`), drawn by the same code, with the gate net renamed `qfg`.

The cut-off pfets and the reset switch sit in a strip above the top dummy row, inside both rings, which grow
4.72 um in height for it. The cell is 41.27 um by 94.62 um (3905.0 um2, against 3710.2 um2 for `mirror_fg`).
The cut-off pfets lie at the right in an n-well of their own on `in`, in an opening of the vdd n-well
(nwell.2a). The reset switch lies at the left in its deep n-well, 4.5 um from that n-well (nwell.7). Both
drains join `qfg` on met2 and rise to the top plates on met4.

| device | W (um) | L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|
| MT1 (tie) | 0.42 | 20 | 1 | `tie` | `in` | `in` | `in` (own n-well) |
| MT2 (tie) | 0.42 | 20 | 1 | `qfg` | `in` | `tie` | `in` (own n-well) |
| MR (reset) | 4 | 0.15 | 4 | `qfg` | `rst` | `in` | `in` (p-well over a deep n-well on vdd) |

## The tie

The survey's large resistor is a pfet_01v8_lvt in cut-off with its gate, source and n-well all on `in` and
its drain on `qfg`. Every junction on `qfg` then sits at the DC target, so no leakage pulls `qfg` away from
`in`. With the gate on `vdd` instead, the device's junction leakage into the vdd well pulled `qfg` up until
M1 turned off (Iout/Iin of 0.04 at tt, design review DR-1).

Its conductance at zero bias spans eight decades over the corners (4.3 nS at ff_hot and 1e-16 S at ss_cold
for one 0.42/20 um device), and the quasi-floating corner g / (2 pi C(qfg)) must stay below 100 Hz at ff_hot
with about 8 pF on `qfg` (design review ST-5). One 0.42/20 um device would put it at about 87 Hz, so the tie
is two of them in series, which halves the conductance.

Over the sign-off corners the quasi-floating corner, as the `ac` bench reads it after extraction, is:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| qfg_corner_hz | 18.2 | 18.5 | 31.4 | 17.4 | 24.6 | 19.5 | 68.2 |

These figures include the benches' 1 GOhm (about 19 Hz by itself, see below), which sets the corner at the
cold corners and at tt, because the pfets conduct almost nothing there. The cell's own corner is lower at every
corner, and at tt and the cold corners it lies far below 1 Hz, so `qfg` keeps the charge that the reset left.
At ff_hot the two pfets in series (half the 4.3 nS of one), the drain junctions on `qfg` at zero bias (mostly
the reset switch's) and the benches' 1 GOhm together give 68.2 Hz, under our own 100 Hz row.
`tests/test_mirror_qfg_hand.py` checks the corner at ff_hot on the schematic netlist (70.6 Hz) against
g / (2 pi C) from the operating point (70.4 Hz), with g from the pfets' gds in series, the drain junctions' gbd,
the switch's gds and the benches' resistors, and C from the plates at the corner's MIM density and growth, the
units' cgg and the drain capacitances.

At the cold corners the tie conducts too little for ngspice to resolve the DC of `qfg`: for gmin from 1e-15 to
1e-19 the same netlist gave offsets from -26 to +877 mV (design review SI-6). Every `mirror_qfg` testbench
therefore adds a resistor from `qfg` to `in`, standing for the charge that the reset leaves, and sets
abstol = 1e-16. The plan asked for 100 GOhm. That resolved the schematic netlist, but the extracted netlist,
where the wiring of `qfg` holds resistors of a few milliohms, needed more (the numeric residue that
`mirror_fg` met with its charge network, see `doc/mirror_fg.md`). We went through three values, each in a
whole `signoff run signoff/mirror_qfg.toml`:

| bench resistors | what the extracted runs gave |
|---|---|
| 100 GOhm on `qfg` (first layout, reset switch 0.42 um wide) | V(qfg) - V(in) of -2.2 mV at tt and +92 mV at ss_cold, where Newton failed and the operating point came from ngspice's transient fallback |
| 10 GOhm on `qfg` | -86 mV at tt_cold, where the node `tie` between the two pfets, held only by the pfets, was left unresolved |
| 10 GOhm on `qfg`, 100 GOhm on `tie` | every nominal corner within 0.03 mV, but 3 of the 280 mismatch samples fell back to the transient operating point and stopped 110 to 118 mV off, with copy ratios 0.4 points out |
| 1 GOhm on `qfg`, 100 GOhm on `tie` | no fallback in any run, every offset within 3.3 uV over the corners and all 280 samples |

The benches use 1 GOhm. The corner that it sets at the cold corners (above) is still more than a decade below the
1 kHz reference frequency. The 100 GOhm on `tie` (labelled in the top cell) stands for that node's junction
leakage, and it moves the ff_hot corner by about 0.2 %. `tests/test_mirror_qfg_hand.py` holds V(qfg) - V(in) and
V(in) within 1 mV between gmin of 1e-12 and 1e-15 at every corner on the schematic netlist.

## Reset

Through the tie alone, `qfg` would take about two days to settle at ss_cold, because one device conducts
1e-16 S there and two in series on about 8.5 pF give a time constant of about 1.7e5 s. The reset switch is an
nfet_01v8 from `qfg` to `in` whose gate is `rst`. It is drawn in an isolated p-well inside a deep n-well, with
its body on `in`, because every junction on `qfg` must sit at the target: in the substrate its drain
junction leaks 13 pA at 125 C and pulled `qfg` to 28 mV at ss_hot with Iout at 108 uA (design review SI-5).

The switch was drawn at W = 0.42 um first. With `rst` at 1.0 V and `in` at 0.53 to 0.61 V at the hot
corners, its gate drive is only 0.39 to 0.47 V, and its on-resistance (1.8 MOhm at tt_hot, 3.8 MOhm at
ff_hot) against 8.5 pF on `qfg` had not brought `qfg` to `in` by the end of the 10 us reset in schematic runs
(28 mV apart at tt_hot). `qfg` then kept that charge, and V(in) ended 27 mV from its operating point, so the
start-up never settled at tt_hot, ss_hot and ff_hot. At W = 4 um (four fingers of 1 um with shared drains,
0.58 um2 of drain junction) every corner settles.

The switch's off-state leakage and its charge on release would show as an offset of `qfg` from `in`. In the
`dc` bench, at DC, the offset is within 3.3 uV after extraction at every corner, and the charge on release
shows only in the start-up, within its 1 % and 5 mV window. A reset released before `in` has settled leaves
`qfg` at the early `in`.

## Start-up

The `startup` bench ramps the supply, the sink's reference current and Vout from zero in 1 us, asserts `rst`
for the first 10 us, and reads the time after which Iout stays within 1 % and V(in) within 5 mV of the
operating point that the same deck solves first with the reset released. A window that ends unsettled prints
no figure, so the row fails. Measured against the window's end instead, a mirror stuck at 3.7 uA would pass
(design review SI-1). After extraction the start-up takes 1.09 us (tt_cold) to 5.79 us (ff_hot).

Without the reset the mirror does not start in any useful time at ss_cold. In the same bench on the schematic
netlist with `rst` never asserted (`tests/test_mirror_qfg_hand.py`), Iout was 4.80 uA at 100 us and 4.93 uA at
the end of the 200 us window, with V(in) at 35.7 mV, against 9.85 uA and 195.8 mV at the operating point, and
the window ended unsettled. With the reset the same corner settles in 1.11 us on the schematic netlist.

## Checks of the tie and the reset

`tests/test_mirror_qfg_hand.py` runs an operating point at gmin = 1e-15 at every corner on the schematic
netlist and holds |V(qfg) - V(in)| under 1 mV (the worst is 0.9 nV). Planted copies of the schematic, each a
patch in `tests/faults/`, must fail it:

| planted copy | worst V(qfg) - V(in) | caught |
|---|---|---|
| the reset nfet's body on the substrate | -16.3 mV at ss_hot | yes |
| the cut-off pfets' gates and n-well on vdd, as if drawn in the array's well | 1.31 mV at ff_hot | yes |
| the cut-off pfets' gates on vdd, their n-well still on `in` | 1.7 nV | no, listed in `signoff/pending` |

The last copy is not caught, and that is right for this check. A gate on vdd only cuts the tie off harder,
and every junction on `qfg` still sits at `in`, so nothing pulls `qfg` away. It stays in the tests as a listed
miss.

## Figures after extraction

From `signoff run signoff/mirror_qfg.toml` on 2026-12-25, on the Magic RC extraction of the layout, with the
benches' resistor at 1 GOhm. Every row of the specification is a stretch row for this mirror, and all are met.
`sink_copy_error`, `startup`, `qfg_offset` and `qfg_corner` are our own binding rows. The mismatch column is the
sigma of 40 fixed seeds at each corner.

| corner | copy error (%) | sink copy error (%) | mismatch (%) | V(in) (mV) | qfg offset (mV) | corner (Hz) | Rin at 1 kHz (kOhm) | Rin DC (kOhm) | k | gain at 1 kHz | bandwidth (MHz) | step agreement (%) | Rout (MOhm) | Rout agreement (%) | Idd (uA) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.880 | 1.180 | 0.668 | 376.6 | 0.0026 | 18.18 | 15.57 | 9.84 | 0.631 | 0.9946 | 5.38 | 2.25 | 1.763 | 0.112 | 19.99 | 1.46 |
| tt_cold | 1.294 | 1.818 | 0.794 | 271.4 | 0.0025 | 18.45 | 12.89 | 8.28 | 0.641 | 0.9927 | 6.64 | 1.95 | 1.824 | 0.075 | 19.96 | 1.09 |
| tt_hot | 0.973 | 0.889 | 0.570 | 529.4 | 0.0025 | 31.41 | 18.50 | 11.54 | 0.622 | 0.9965 | 4.44 | 2.12 | 1.506 | 0.175 | 20.05 | 3.47 |
| ss_cold | 1.604 | 2.391 | 0.845 | 194.4 | 0.0017 | 17.40 | 11.65 | 7.91 | 0.678 | 0.9912 | 7.25 | 1.97 | 1.822 | 0.064 | 19.93 | 1.14 |
| ss_hot | 0.698 | 0.813 | 0.597 | 452.8 | 0.0027 | 24.55 | 17.02 | 11.16 | 0.654 | 0.9958 | 4.71 | 2.28 | 1.579 | 0.159 | 20.02 | 2.13 |
| ff_cold | 1.010 | 1.398 | 0.745 | 347.1 | 0.0032 | 19.52 | 14.48 | 8.72 | 0.601 | 0.9940 | 6.04 | 2.30 | 1.812 | 0.088 | 19.98 | 1.28 |
| ff_hot | 1.394 | 1.385 | 0.544 | 605.0 | 0.0015 | 68.23 | 20.20 | 11.98 | 0.590 | 0.9957 | 4.19 | 2.51 | 1.419 | 0.194 | 20.09 | 5.79 |

| row | limit | worst |
|---|---|---|
| copy_error (stretch) | at most 3 % | 1.60 % at ss_cold |
| mismatch (stretch) | sigma at most 1.5 % | 0.85 % at ss_cold |
| rout (stretch) | at least 1 MOhm | 1.42 MOhm at ff_hot |
| rout_agreement (stretch) | at most 5 % | 0.19 % at ff_hot |
| bandwidth (stretch) | at least 2 MHz | 4.19 MHz at ff_hot |
| bw_agreement (stretch) | at most 10 % | 2.51 % at ff_hot |
| supply_current (stretch) | at most 22 uA | 20.09 uA at ff_hot |
| area (stretch) | at most 4000 um2 | 3905.0 um2 |
| sink_copy_error (our own) | at most 3 % | 2.39 % at ss_cold |
| startup (our own) | at most 100 us | 5.79 us at ff_hot |
| qfg_offset (our own) | within 1 mV | 3.2 uV at ff_cold |
| qfg_corner (our own) | at most 100 Hz | 68.2 Hz at ff_hot |

Below the corner the mirror is `mirror_gd`: the two-point DC Rin is the gate-driven value (9.84 kOhm at tt,
against 9.83 kOhm for `mirror_gd`), while at 1 kHz Rin is 15.57 kOhm and k is 0.631, as for `mirror_fg`
(design review SI-2). So the DC figure is printed only as `rin_dc_kohm`, and the study reads `rin_kohm`.

## Crossings

`make crossings` runs the `dc`, `sink` and `startup` benches at the corner crossings (see `doc/crossings.md`).
The offset stays within 0.27 mV and the start-up within 7.25 us at every crossing. The sink misses at ss, -40 C,
low R and C and 0.9 V with 9.97 %, for the reason that `mirror_gd` misses there (9.94 %), and gives 2.40 % at
1.0 V. The miss is listed in `signoff/pending`.
