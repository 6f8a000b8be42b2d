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
| `Rfg_in` (fg to in) | 16.1 GOhm | 100 pS in all, divided as the plates and the gate capacitance, so that the DC divider equals the capacitive one and `fg` follows `in` by k at every frequency |
| `Rfg_vdd` (fg to vdd) | 26.5 GOhm | the gate capacitance's share of the 100 pS |
| `Btrap` (out of fg) | 14.9 to 30.4 pA | the trapped charge, solved per corner |

The network's corner is 100 pS over 2 pi x 8.5 pF, about 1.9 Hz, far below the 1 kHz reference frequency.
The conductance has to be large enough for ngspice to resolve the DC of `fg`. With far less (around 1 pS),
a quasi-floating netlist gave offsets that moved by hundreds of millivolts with gmin (design review SI-6).
We first used 10 pS, which resolved the schematic netlist, but on the extracted netlist ngspice left 46 fA
unbalanced at `fg` at tt. The wiring of `fg` holds resistors of 2.8 milliohm, whose conductance swamps the
network's in the solver, and V(in) came out 3.4 mV (ss_cold) to 11.4 mV (ff_hot) above `mirror_gd`'s.
Scaling those resistors by 1000 in a copy of the deck took the residue to 1e-5 fA, which is how we found the
cause. At 100 pS the same residue moves V(in) by under 1 mV. V(in) also moves by under 1 mV between gmin of
1e-12 and 1e-15 at every corner (`tests/test_trapped_charge.py`).

Without trapped charge, `fg` settles where the divider puts it, and V(in) falls to 1 mV at tt and -291 mV
at ss_cold (the dc bench with the current set to zero, on the schematic netlist), while an ideal input source
still delivers its 10 uA and the copy error stays at 1.93 % and 3.21 % (design review ST-3). A real bias line could not sink that current. So the trapped-charge current is solved
once per corner, on the schematic netlists, to put V(in) at `mirror_gd`'s V(in) at Vout = 0.4 V, and the
benches hold it fixed in every run of that corner (`make trapped-charge` writes the table in
`xschem/trapped_charge.json`).

| corner | current out of fg (pA) | V(in) of mirror_gd (mV) |
|---|---:|---:|
| tt | 23.52 | 377.3 |
| tt_cold | 27.50 | 272.1 |
| tt_hot | 17.75 | 530.2 |
| ss_cold | 30.40 | 195.2 |
| ss_hot | 20.64 | 453.6 |
| ff_cold | 24.64 | 347.9 |
| ff_hot | 14.89 | 605.8 |

`tests/test_trapped_charge.py` runs both schematic netlists at every corner with the table as the benches
hold it and fails when V(in) is more than 5 mV from `mirror_gd`'s. After extraction the `dc` bench prints
the same distance as `vin_gap_mv` against `mirror_gd`'s Vsg, which follows the supply, and our own row
`vin_match` holds it to 5 mV.

## Figures after extraction

From `signoff run signoff/mirror_fg.toml` on 2026-12-25, on the Magic RC extraction of the layout, which
ended SIGNOFF PASS. Every row of the specification is a stretch row for this mirror, and all of them are
met. `sink_copy_error` and `vin_match` are our own binding rows. V(in) of `mirror_gd` is from
`signoff run signoff/mirror_gd.toml` on the same day and benches.

| corner | copy error (%) | sink copy error (%) | V(in) (mV) | V(in) of mirror_gd (mV) | Rin at 1 kHz (kOhm) | Rin DC (kOhm) | k | gain at 1 kHz | bandwidth (MHz) | step agreement (%) | Rout (MOhm) | Rout agreement (%) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.879 | 1.178 | 376.9 | 376.6 | 15.57 | 15.79 | 0.630 | 0.9946 | 5.43 | 2.31 | 1.762 | 0.203 | 19.99 |
| tt_cold | 1.293 | 1.816 | 271.5 | 271.4 | 12.89 | 13.30 | 0.641 | 0.9927 | 6.71 | 2.27 | 1.822 | 0.186 | 19.96 |
| tt_hot | 0.975 | 0.893 | 530.0 | 529.4 | 18.51 | 18.51 | 0.622 | 0.9965 | 4.49 | 2.34 | 1.504 | 0.335 | 20.05 |
| ss_cold | 1.604 | 2.387 | 194.4 | 194.4 | 11.65 | 12.70 | 0.677 | 0.9912 | 7.32 | 2.07 | 1.820 | 0.161 | 19.93 |
| ss_hot | 0.699 | 0.811 | 453.2 | 452.8 | 17.03 | 17.90 | 0.654 | 0.9958 | 4.75 | 2.08 | 1.578 | 0.220 | 20.02 |
| ff_cold | 1.009 | 1.395 | 347.4 | 347.1 | 14.48 | 14.01 | 0.601 | 0.9940 | 6.10 | 2.41 | 1.810 | 0.219 | 19.98 |
| ff_hot | 1.399 | 1.391 | 605.8 | 605.1 | 20.29 | 19.16 | 0.587 | 0.9956 | 4.23 | 2.40 | 1.416 | 0.661 | 20.09 |

| row | limit | worst |
|---|---|---|
| copy_error (stretch) | at most 3 % | 1.60 % at ss_cold |
| sink_copy_error (our own) | at most 3 % | 2.39 % at ss_cold |
| vin_match (our own) | at most 5 mV | 0.81 mV at ss_cold |
| rout (stretch) | at least 1 MOhm | 1.42 MOhm at ff_hot |
| rout_agreement (stretch) | at most 5 % | 0.66 % at ff_hot |
| bandwidth (stretch) | at least 2 MHz | 4.23 MHz at ff_hot |
| bw_agreement (stretch) | at most 10 % | 2.41 % at ff_cold |
| supply_current (stretch) | at most 22 uA | 20.09 uA at ff_hot |
| area (stretch) | at most 4000 um2 | 3710.2 um2, the outline of `mirror_gd` |

At DC the mirror behaves as `mirror_gd` does, because the trapped charge puts `fg` where `mirror_gd`'s
diode puts its gates, so the copy error, Rout and supply current agree with `mirror_gd`'s within a few
hundredths of a point. The differences show at 1 kHz. Rin is 1.47 (ss_cold) to 1.69 (ff_hot) times
`mirror_gd`'s (15.57 kOhm against 9.83 kOhm at tt), because `in` moves the gates by k only, and the bandwidth is 5.43 MHz against
5.86 MHz at tt.

k after extraction is 0.630 at tt against 0.621 on the schematic netlist. Extraction adds 263 fF of wiring
capacitance between `in` and `fg` beside the plates (summed from `build/extracted/mirror_fg.spice`). Over the corners k follows the kit's MIM density (1.78 fF/um2 at ff, 2.23 fF/um2 at ss) and runs
from 0.587 at ff_hot to 0.677 at ss_cold.

## Checks of our own figures

Signoff does not re-simulate `k` or `vin_mv`, so both are compared with figures of our own.

- `k` at tt: `tests/test_mirror_fg_hand.py` takes the plates from the kit's MIM density and growth
  (2 fF/um2 on 16.4 x 20.15 um each, 5.287 pF) and cgg of the eight units from a schematic operating point
  (3.225 pF), which gives 0.6212, and holds the `ac` bench's k on the schematic netlist (0.6210) within
  2 %.
- `vin_mv`: `tests/test_trapped_charge.py` (above), and `tests/test_bench_measures.py`, which runs the
  benches on linear stand-ins and checks `k`, `lf_gain`, `rin_kohm`, `bw_mhz` and `vin_gap_mv` by hand.

## Crossings

`make crossings` runs the `dc` and `sink` benches at the corner crossings (see `doc/crossings.md`). The sink
misses at ss, -40 C, low R and C and 0.9 V with 9.15 % for the reason that `mirror_gd` misses there (9.94 %),
since both leave the cascode sink about 100 mV of V(in). At 1.0 V the same crossing gives 2.38 %. The miss is
listed in `signoff/pending`.
