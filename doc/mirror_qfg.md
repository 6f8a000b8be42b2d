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
| `rst` | reset, asserted high while the supply ramps; held at 0 V in operation |

`qfg` is not a port. It is labelled in the top cell, so that the extracted netlist keeps its name and the
testbenches can read V(qfg) and tie their 100 GOhm to it.

## Devices and layout

M1, M2, their pattern, dummies and rings and the eight coupling plates are exactly `mirror_fg`'s (see
`doc/mirror_fg.md`), drawn by the same code, with the gate net renamed `qfg`.

LAYOUT

## The tie

The survey's large resistor is a pfet_01v8_lvt in cut-off with its gate, source and n-well all on `in` and
its drain on `qfg`. Every junction on `qfg` then sits at the DC target, so no leakage pulls `qfg` away from
`in`. With the gate on `vdd` instead, the device's junction leakage into the vdd well pulled `qfg` up until
M1 turned off (Iout/Iin of 0.04 at tt, design review DR-1).

Its conductance at zero bias spans eight decades over the corners (4.3 nS at ff_hot and 1e-16 S at ss_cold
for one 0.42/20 um device), and the quasi-floating corner g / (2 pi C(qfg)) must stay below 100 Hz at ff_hot
with about 8 pF on `qfg` (design review ST-5). One 0.42/20 um device would put it at about 87 Hz, so the tie
is two of them in series, which halves the conductance.

CORNERS

At the cold corners the tie conducts too little for ngspice to resolve the DC of `qfg`: for gmin from 1e-15 to
1e-19 the same netlist gave offsets from -26 to +877 mV (design review SI-6). Every `mirror_qfg` testbench
therefore adds a resistor from `qfg` to `in`, standing for the charge that the reset leaves, and sets
abstol = 1e-16. The plan asked for 100 GOhm. That resolved the schematic netlist, but on the extracted netlist,
where the wiring of `qfg` holds resistors of a few milliohms, V(qfg) came out 2.2 mV from V(in) at tt, and at
ss_cold Newton failed and the transient fallback left it 92 mV off (`signoff run signoff/mirror_qfg.toml`,
first run). This is the numeric residue that `mirror_fg` met with its charge network (see `doc/mirror_fg.md`).
At 10 GOhm the same extracted decks gave offsets within 0.3 mV at tt, tt_cold, ss_cold, ss_hot and ff_cold,
so the benches use 10 GOhm. The corner at the cold corners is then set by this resistor, at about 1.9 Hz,
still far below the reference frequency. `tests/test_mirror_qfg_hand.py` holds V(qfg) - V(in) and V(in)
within 1 mV between gmin of 1e-12 and 1e-15 at every corner on the schematic netlist.

## Reset

Through the tie alone, `qfg` takes seconds to settle at ss_cold after power-up. The reset switch is an
nfet_01v8 from `qfg` to `in` whose gate is `rst`. It is drawn in an isolated p-well inside a deep n-well, with
its body on `in`, because every junction on `qfg` must sit at the target: in the substrate its drain
junction leaks 13 pA at 125 C and pulled `qfg` to 28 mV at ss_hot with Iout at 108 uA (design review SI-5).

SWITCH

STARTUP

## Figures after extraction

FIGURES
