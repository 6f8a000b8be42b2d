# mirror_fg

`mirror_fg` is the floating-gate pMOS 1:1 current mirror of the mirror study (Low Power Circuit Design
Techniques: A Survey, section III B). Both gates sit on one node, `fg`, which `in` drives through a
capacitor instead of a wire. M1 is not diode connected: its drain is on `in`, and the input current reaches
the gates only through the coupling capacitor. The input current is drawn out of `in`, and `out` sources
the copy, as in `mirror_gd`.

| port | use |
|---|---|
| `vdd` | supply, sources, n-well ring |
| `vss` | substrate ring |
| `in` | reference current drawn out of the cell (10 uA), M1 drains, bottom plate of the coupling capacitor |
| `out` | copied current, sourced by the cell |
| `fg` | the floating gate, brought out only so that a testbench can set its DC charge |

## Devices and layout

M1 and M2 are exactly `mirror_gd`'s units (four pfet_01v8_lvt of W = 20 um, L = 5 um each, nf = 1), in the
same ABBA over BAAB pattern with 16 dummies, an n-well ring and a substrate ring, drawn by the same
generator. We keep the sizes fixed across the study so that the survey's techniques are compared and not
the devices. The only change in the array is that A's drains no longer run onto the gate bar. Each A drain
lands through via1, a met2 pad and via2 on met3, and the two gate bars with their centre strap are `fg`.

The coupling capacitor is eight cap_mim_m3_1 plates of 16.25 um by 20 um (2600 um2) drawn over the
transistor array, two columns by four rows. The array is wired on li1, met1 and met2 only, so met3 and met4
above it are free and the capacitor costs no area. The bottom plate (met3) is `in` and covers the whole
array as one piece, and the top plate (met4) is `fg`. This puts the met3 plate between `fg` and the `out`
and `vdd` wiring below, so `fg` sees no coupling from `out` through the layout. The plates leave one gap
across the middle of the array, over the gate region. There the `fg` stack rises from the gate strap to a
met3 island in a hole of the `in` plate and on to met4, and the A drains land on the met3 plate, because
via2 must stay 0.14 um from capm and Magic keeps capm 1.34 um from unrelated met3.

The kit's model grows every plate by 0.15 um a side, so the eight plates are 5.29 pF at tt (2.0 fF/um2,
1.78 to 2.23 over the corners). Against the 3.21 pF of gate capacitance of the eight units at tt, the
coupling ratio is k = C / (C + Cgg) = 0.621.

## Charge network

A floating gate has no DC path, so its voltage is set by the charge trapped on it when the chip is made.
A simulator needs a DC path to solve the operating point, and we give it one in the testbench rather than
in the cell. A resistor in the cell would be a quasi-floating gate (`mirror_qfg`), and it would have to be
drawn, extracted and matched. The bench adds:

| element | value | why |
|---|---|---|
| `Rfg_in` (fg to in) | 161 GOhm | 10 pS in all, divided as the plates and the gate capacitance, so that the DC divider equals the capacitive one and `fg` follows `in` by k at every frequency |
| `Rfg_vdd` (fg to vdd) | 265 GOhm | the gate capacitance's share of the 10 pS |
| `Btrap` (out of fg) | 1.49 to 3.04 pA | the trapped charge, solved per corner |

The network's corner is 10 pS over 2 pi x 8.5 pF, about 0.19 Hz, far below the 1 kHz reference frequency,
and 10 pS is large enough for ngspice to resolve the DC of `fg` with abstol = 1e-16. With less, the same
netlist gave offsets that moved by hundreds of millivolts with gmin (design review SI-6). Here V(in) moves
by under 1 mV between gmin of 1e-12 and 1e-15 at every corner (`tests/test_trapped_charge.py`).

Without trapped charge, `fg` settles where the divider puts it, and V(in) falls to 1 mV at tt and -291 mV
at ss_cold (the dc bench with the current set to zero, on the schematic netlist), while an ideal input source
still delivers its 10 uA and the copy error stays at 1.93 % and 3.21 % (design review ST-3). A real bias line could not sink that current. So the trapped-charge current is solved
once per corner, on the schematic netlists, to put V(in) at `mirror_gd`'s V(in) at Vout = 0.4 V, and the
benches hold it fixed in every run of that corner (`make trapped-charge` writes the table in
`xschem/trapped_charge.json`).

| corner | current out of fg (pA) | V(in) of mirror_gd (mV) |
|---|---:|---:|
| tt | 2.352 | 377.3 |
| tt_cold | 2.750 | 272.1 |
| tt_hot | 1.775 | 530.2 |
| ss_cold | 3.041 | 195.2 |
| ss_hot | 2.064 | 453.6 |
| ff_cold | 2.464 | 347.9 |
| ff_hot | 1.489 | 605.8 |

## Figures after extraction

FIGURES
