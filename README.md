# satprim

satprim draws matched SKY130 devices from Python and builds analog blocks from them that match in silicon.
The layouts are plain klayout.db code on our own device primitives (no kit PCell or kit layout is read), the
schematics and testbenches are xschem, and every block is signed off after Magic RC extraction at seven
corners and under fixed-seed mismatch.

The first block is `mirror_gd`, a gate-driven pMOS 1:1 current mirror at a 1.0 V supply and a 10 uA
reference. Each of M1 and M2 is four units of pfet_01v8_lvt (W = 20 um, L = 5 um), placed ABBA over BAAB
with a dummy at every row end and a dummy row above and below, inside an n-well ring and a substrate ring.
Its design note is `doc/mirror_gd.md`.

The second block is `mirror_fg`, the floating-gate mirror of the survey (Low Power Circuit Design
Techniques: A Survey, section III B). It has the same units, pattern, dummies and rings, drawn by the same
code, with both gates on a floating node `fg` that eight MiM plates over the array (5.29 pF at tt) couple to
`in`. Its layout is described under "Floating-gate mirror" below, its benches under "Testbenches", and its
design note is `doc/mirror_fg.md`.

The third block is `mirror_qfg`, the quasi-floating-gate mirror of the same survey (section III C). It is
`mirror_fg` with its gate node `qfg` tied to `in` at DC through two cut-off pfets and reset to `in` by an nfet
in a deep n-well, both drawn in a strip above the array. Its layout is described under "Quasi-floating-gate
mirror" below, and its design note is `doc/mirror_qfg.md`.

The fourth is `mirror_bd`, the bulk-driven mirror (section III D of the same survey). Its units, pattern,
dummies and rings are `mirror_gd`'s, with both gates on a DC bias `vb` and every unit's body on `in` in an
n-well island of its own. Its layout is described under "Bulk-driven mirror" below, its replica bias under
"Testbenches", and its design note is `doc/mirror_bd.md`.

The fifth is `mirror_bdqfg`, the bulk-driven quasi-floating-gate mirror (section III E). It joins the two
before it: `mirror_bd`'s island array under `mirror_qfg`'s plates, with `qfg` tied and reset to the bias `vb`
in the same strip above the array. Its layout is described under "Bulk-driven quasi-floating-gate mirror"
below, and its design note is `doc/mirror_bdqfg.md`.

The sixth is `comparator`, a continuous-time comparator biased by a copy of `mirror_gd`: a wide pfet_01v8_lvt
input pair on an nfet_01v8 mirror load, an inverter output stage, and a bias leg of its own for the tail. Its
layout is described under "Comparator" below, its benches under "Comparator testbenches", and its design note is
`doc/comparator.md`.

## Set-up and use

On a fresh machine with the tools below, these two commands do all the set-up themselves (a venv in `.venv`
with the pinned packages of `requirements.txt`):

```
make          # every layout, netlist and bench deck, under build/
make check    # the above, then pytest, the layout check and `signoff run` on every configuration
```

CI runs `bash .ci/run`, which checks that the tools are there, prints the open items of `signoff/pending`
and calls `make check`.

`make crossings` is run by hand and never by CI. It extracts every cell in the table of
`satprim/analysis/crossings.py` (the five mirrors) with `signoff extract`, runs each cell's `dc`
and `sink` benches (and `startup` for the quasi-floating mirrors) once at each corner crossing (slow and cold against low wiring R and C, fast and hot
against high, with the supply 10 % low, and slow and cold again at 1.0 V) and writes `doc/crossings.md`.
The wiring factors of a cell come from the layers that its GDS draws on. `make crossings CELLS=mirror_gd`
runs one cell. A cell whose layout, extraction or bench deck is missing stops the run. It exits non-zero while any figure misses its row, as
the sink's copy error of `mirror_gd` does at 0.9 V (listed in `signoff/pending`).

`make study` is run by hand after `make check`, and never by CI, because it reads the sign-off runs that
`make check` leaves in `build/signoff/`. It writes `doc/study.md`, which names each run by its command and
signoff version and holds the five mirrors' Rin, Rout, bandwidth, power, copy
error, mismatch, area and k at tt with their range over the seven corners, beside the survey's Table III.
It also writes two plots from the tt decks of `ac` and `dc`, run again in `build/study/` with their vectors
written out: `doc/study_gain.svg` (|i(out) / i(in)| against frequency) and `doc/study_copy_error.svg` (the
copy error against Vout from 0.2 to 0.6 V). The three files are committed. For example, on a fresh clone:

```
make check
make study           # ten reruns and the hand analysis, 115 ngspice runs, 42 s with eight at a time
```

A missing report, run log or figure stops `make study`, and so does a garbled `name = number` line, a report
whose worst figures differ from its own run logs or a rerun that prints other figures than its signed-off
run. The same sign-off runs give the same bytes in all three files, because the plots are written with a
fixed `svg.hashsalt` and no date. `make study` also runs the hand analysis below on the schematic netlists at
every corner, adds eta (gmbs / gm from .op and eq. 3 by hand) as two more columns, sets the hand figures beside
their simulations at tt, and judges each of the survey's orderings (4) to (6) step by step on the figures at tt
after extraction, with the reason from the hand analysis.

`make mc` and `make prepost` are run by hand on a fresh clone after `make`, never by CI, and each runs its own
simulations with `signoff sim` at four ngspice runs at a time, one thread each. Both documents are committed.
Every build writes the same GDS, but Magic may number the extracted nodes differently from one checkout to
another, and `rout_agreement` and `bw_agreement` are differences of nearly equal numbers, so a fresh clone's
`doc/prepost.md` can differ from the committed one in their fourth digit (a listed miss in `signoff/pending`).

```
make mc          # mirror_gd's dc bench at 500 seeds and 7 corners after extraction, 3507 runs, about 12 min
make prepost     # mirror_gd's dc, ac and sink benches at 7 corners, schematic and extracted, about 1 min
```

`make mc` runs `signoff sim signoff/mirror_gd.toml dc --samples 500 -j 4 --out build/mc` and writes
`doc/mc.md`: the sigma of `ratio_pct` at each corner with its 95 % chi-square interval, beside the sigma of
seeds 1 to 40 with its own interval. Sample N of `signoff sim` and of `signoff run` both use seed N, so the
first 40 samples are those of the sign-off, and the generator stops on a deck whose seed is not its sample
number. `make prepost` runs the configuration's benches with `--schematic` into `build/prepost/schematic`
and on a fresh extraction into `build/prepost/extracted`, and writes `doc/prepost.md` with both columns and
the difference of every row of `signoff/mirror_gd.toml` and its limits at every corner. A row that moves more
than 10 % through extraction must have a cause in `CAUSES` of `satprim/analysis/prepost.py`, which the document
prints beside it, or the generator stops. A missing run folder, log or figure, or a garbled `name = number`
line, stops both generators.

## Tools

| tool | version | use |
|---|---|---|
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners and mismatch |
| KLayout Python module | 0.30.14 (PyPI) | every layout |
| xschem | 3.4.7 | schematics, testbenches and their netlists |
| ngspice | 45 | every simulation |
| Magic | 8.3.629 | extraction and DRC, run by signoff |
| Netgen | 1.5.321 | LVS, run by signoff |
| Python | 3.11 | with numpy 2.4.6, scipy 1.17.1, pytest 9.2.0 and jinja2 3.1.6 (PyPI) |
| matplotlib | 3.11.2 (PyPI) | the plots of `make study` |
| PDK | sky130A under `$PDK_ROOT` | models, xschem symbols, DRC decks |

The EDA tools and signoff come with the machine image, so `.ci/run` installs only GNU make and coreutils
(for `stdbuf`) from Debian where they are missing, and the Python packages from PyPI. Every package that
the plan names is served, so nothing was replaced.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every
check that failed stands on the pending list (`signoff/pending`), which CI prints; nothing on that list is
signed off.

## Device primitives

`satprim.devices.pfet_01v8_lvt(layout, w, l, nf, m)` and `satprim.devices.nfet_01v8(layout, w, l, nf, m)` are
thin wrappers over one MOS drawing (`satprim/devices/mos.py`) that takes every value from the rules in
`satprim/tech.py`. The width `w` is the total width of one copy, as the kit's model reads it, so each finger
is `w / nf` wide, and `m` copies of the finger group are placed in one row and joined. Every source and
drain column carries two licons across to halve the contact resistance and is strapped on met1, met2 and
met3. The sources rise to a bus above the gate bar and the drains drop to a bus below the row, and both
buses run on all three metals. The pfet sits in an n-well with n+ taps, and the nfet in the substrate with
p+ taps, labelled `b` at the left end.

Body taps are placed so that no diffusion lies more than 12 um from a tap (LU.2 and LU.3 allow 15 um). One
tap at the left serves a row whose diffusion ends within 12 um of it. A longer row gets a tap at each end and
one wherever two taps would otherwise stand more than 24 um apart, between copies or inside a copy, whose
finger group is then split into two diffusions. For example, w = 60, l = 8, nf = 6, m = 1 is drawn as three
diffusions of two fingers between four taps.

Magic extracts every finger as its own nf = 1 device of width `w / nf`, which netgen merges back for LVS. Note
that the kit's model does not simulate one nf = 4 instance exactly like four nf = 1 fingers (about 8 % apart
in drain current near threshold at ss, -40 C), so our schematics draw matched devices as nf = 1 units.

| parameter | pfet_01v8_lvt | nfet_01v8 |
|---|---|---|
| `l` | 0.35 um to 20 um | 0.15 um to 20 um |
| `w` | 0.42 um to 60 um | 0.42 um to 60 um |
| `w / nf` | 0.42 um (difftap.2) to 30 um | 0.42 um (difftap.2) to 30 um |
| `nf` | 1 to 8 | 1 to 8 |
| `m` | 1 to 4 | 1 to 4 |
| `w`, `l`, `w / nf` | on the 5 nm grid | on the 5 nm grid |
| kit | `sky130` only | `sky130` only |

A size past any of these is refused with a ValueError that names the parameter, the value given and the
limit, for example `l = 20.005 um is above 20 um, the longest pfet_01v8_lvt`. Text, None, a bool or NaN
given for a number is refused the same way. A finger width names both of its parameters
(`w / nf = 0.4 um (w = 0.8 um, nf = 2) is below 0.42 um`). Every generator below checks its own parameters,
by its own names, before it draws a device, so a unit of 0.415 um given to the pair is refused as
`w = 0.415 um` and never as a finger width. `tests/refusals.py` holds the match that the tests use, which
needs the parameter's name and the value as the caller wrote it. Without straps and taps (as `satprim/matching/centroid.py` draws its units) the pfet keeps a narrow column of one
licon across, and the caller routes the columns and places the taps.

`satprim.devices.nfet.nfet_01v8_lvt` is the same drawing with lvtn over every bay of gates, and takes the
nfet's limits. It is drawn at one size only, as the reset switch of `mirror_bdqfg` (w = 8 um, l = 0.35 um,
nf = 8, without straps), which that cell's sign-off checks for DRC and LVS. No test cell draws it at other
sizes, so other sizes are not checked.

The device test cells in `tests/cases/devices/` are written by `generate.py` beside them (the nfet cells
through `nfet_cases.py`), at the smallest size, the largest on every parameter, the largest at the shortest
gate, the tallest finger and a few sizes between. `signoff/devices.toml` checks each for DRC and LVS, and its
benches compare the drain current of each extracted cell with the kit's device drawn as the same nf * m
fingers, with the drain at the supply (saturation) and at 50 mV. Each row holds 100 |I_cell / I_kit - 1|
at both drain biases and every corner.

| row | bench | gate | limit |
|---|---|---|---|
| `ids_match` | `ids` | Vsg = 0.35 V | at most 2 % |
| `ids_match_strong` | `ids` | Vsg = 1.0 V (gate at ground), cells not listed | at most 2 % |
| `ids_match_strong_listed` | `ids` | Vsg = 1.0 V, the listed cells | at most 2 %, stretch row |
| `nfet_ids_match` | `nfet_ids` | Vgs = 0.5 V | at most 2 % |
| `nfet_ids_match_strong` | `nfet_ids` | Vgs = 1.0 V (gate at `vdd`), cells not listed | at most 2 % |
| `nfet_ids_match_strong_listed` | `nfet_ids` | Vgs = 1.0 V, the listed cells | at most 2 %, stretch row |
| `nfet_ids_match_first` | `nfet_ids_first` | Vgs = 0.35 V | at most 2 %, stretch row |

At the low gate biases the cells carry tens of nA per square, so the drawn device alone decides the figure
(0.5 V gives a 1 by 1 um nfet what a 1 by 1 um pfet carries at 0.35 V). These points are nearly blind to
wiring. With every wiring resistor of the extracted `pfet_w4_l1_nf4_m1` multiplied by 50, `ids` reads
1.11 % in saturation and 1.07 % at 50 mV at tt, while the strong point of the same netlist reads 27.1 % and
40.8 % (one-off ngspice runs on the netlist of `signoff extract`). The strong points were added for that
reason. At Vgs = 0.35 V the smallest nfet carries 66 fA at ss_cold, and its drain junction, which the kit's
reference device lacks, puts it 11.45 % off, so that bias is kept as a stretch row and a listed miss.

With the gate at the full supply the contacts and straps carry the whole current, and the extracted
netlists show where it drops. Magic puts 185 Ohm on each licon to n+ diffusion and 585 Ohm on p+, and
adds the diffusion under the licons, so a 0.42 to 1 um finger sees 100 to 400 Ohm at each side. On a
long finger it takes each column strap end to end, because it lumps the finger's terminal at one point.
At 50 mV the figure is close to (Rd + Rs) / Rch, with Rch the channel resistance, 50 mV over the kit
device's current. For example, `nfet_w60_l0p15_nf2_m1` has 2.8 Ohm on the drain and 1.9 Ohm on the source
against 23.6 Ohm of channel at ff_cold, 20 %, and reads 16.05 %. Short gates therefore miss and long ones
pass. `signoff run signoff/devices.toml` on 2026-12-25 gives these worst figures, all at ff_cold.

| cells | worst figure at Vsg or Vgs = 1.0 V |
|---|---|
| pfet, l = 1 um and longer (6 cells) | 0.22 % to 1.65 % |
| pfet, l = 0.35 and 0.5 um, fingers of 0.42 to 1 um (3 cells) | 3.49 % to 3.92 % |
| pfet, l = 0.35 um, fingers of 9.96 and 30 um (3 cells) | 6.06 % to 6.66 % |
| nfet, l = 8 and 20 um (2 cells) | 0.83 % and 0.94 % |
| nfet, l = 0.15 to 1 um, fingers of 0.42 to 1 um (3 cells) | 2.14 % to 5.67 % |
| nfet, l = 0.15 and 0.35 um, fingers of 9.96 and 30 um (3 cells) | 6.32 % to 16.05 % |

The met3 column straps took the wide short cells down by 0.1 to 4.5 points (`nfet_w60_l0p15_nf2_m1` from
20.58 %) and brought `nfet_w60_l8_nf6_m4` and `nfet_w60_l20_nf8_m4` under 2 % (from 2.11 % and 2.31 %). A
third licon across every column was tried and not kept. It gained at most 1.3 points
(`nfet_w60_l0p15_nf2_m1`, 16.05 % to 14.71 %), made three cells slightly worse and brought none of the
twelve under 2 %, most likely because the wider column adds diffusion on Magic's path. The twelve cells
that miss are listed one by one in `signoff/pending` with their resistances. The benches print them under
a figure of their own (`ids_strong_listed_error_pct`, from the `STRONG_LISTED` sets of `generate.py` and
`nfet_cases.py`), which the stretch rows `ids_match_strong_listed` and `nfet_ids_match_strong_listed`
judge, so that the eight cells that meet 2 % are held to it by the binding strong rows. The weak rows pass, at most 1.31 % (`ids_match`) and 0.40 %
(`nfet_ids_match`) in the same run.

`tests/test_ids_benches.py` runs the benches' own lines on a stand-in for `pfet_w4_l1_nf4_m1` and
`nfet_w4_l1_nf4_m1`: the kit's device with 100 Ohm in series with its source and its drain. The hand figure
is 100 k / (1 + k) with k = (gm + gmb) R + 2 gds R, where gm, gmb and gds come from central differences on
the kit's device at the strong point. The strong figures (1.52 % and 2.32 % for the pfet, 4.08 % and 6.37 %
for the nfet, at tt) lie within 1 % of it, and the test holds them to 5 %. A shunt resistor that makes the
cell carry more than the kit's device gives the same figure with a positive sign.

### MiM capacitor

`satprim.devices.cap_mim.cap_mim_m3_1(layout, w, l, m)` draws `m` copies of a `w` by `l` capm plate (w along
x) side by side, 0.84 um apart (capm.2a), on one met3 bottom plate. A via3 array at the least pitch joins
every top plate to one met4 plate. The pins follow the kit's `sky130_fd_pr__cap_mim_m3_1 c0 c1` and what
Magic extracts, top plate first.

| pin | layer | plate |
|---|---|---|
| `c0` | met4 over the via3 array | top (capm) |
| `c1` | met3 tab below the plate's left end | bottom |

| parameter | limit |
|---|---|
| `w`, `l` | 1 um (capm.1) to 30 um |
| `w`, `l` | on the 5 nm grid |
| `m` | whole number, 1 to 16 |
| kit | `sky130` only |

Neither DRC deck sets a largest capm, so we stop at 30 um, the largest side that the kit's own device
generator offers. The test cells sit at the four corners of that range, at 1 by 1 um with four and with
16 copies, at 30 by 30 um with 16 copies, at two copies off the 10 nm grid and at two ordinary sizes. Magic
extracts them with C only, because its RC extraction can fail on a cell without a transistor.

The `cap` bench prints the signed error of each cell's plate-to-plate capacitance, 100 (C_cell / C_kit - 1),
against the kit's device at the same w, l and m, and the row `cap_match` holds it between +2 % and +10 % at
every corner. Magic's own wiring between the plates only adds to the cell. It is met4 over met3, which
Magic counts under the capm as well (84.03 aF/um2, about 4.2 % of the kit's area density), and the met4
edges. The share is largest at 1 by 1 um copies against the low-capacitance corner. There the first copy
adds 0.106 fF and each further one 0.184 fF (Magic's extraction at m = 1 and m = 4), against 1.98 fF for
the kit's copy at ff, so the share tends to 9.3 % as m grows, under the upper bound. It is smallest at the
high-capacitance corner (ss), where the kit gives 2.23 fF/um2.

The lower bound catches a plate drawn short, which the old row of |error| at most 10 % let through. A
correct cell cannot read below its wiring share, and the least share over the test cells is +3.08 %
(1 by 1 um, one copy, at ss). The bound of +2 % keeps a point of that for changes in Magic's wiring, so a
test cell fails once its capacitance falls 1.0 % to 3.0 % below what it should be. It cannot catch one
5 nm step of a side, which moves the smallest plate by 0.4 %, and LVS compares sizes to 1 % in any case.
`tests/test_cap_mim.py` draws the 1 by 1 um, 16-copy cell with every plate cut 0.13 um short (13 % less
capm, a deliberate test bug in the test's own copy), extracts it with `signoff extract` and runs the
bench's lines on it. It reads -3.26 % at ff and -5.25 % at ss, inside the old row and below the new bound,
while the cell as drawn reads +9.06 % and +5.19 %. Note that the short cell's schematic follows its layout,
as a generator that draws and writes one wrong size would, since LVS refuses it otherwise.

`signoff run signoff/devices.toml` on 2026-12-25 gives these figures for `cap_match`. Each cell reads the
same at both temperatures of a process corner.

| cell | ss | tt | ff |
|---|---|---|---|
| `cap_mim_w1_l1_m1` | 3.08 % | 4.02 % | 5.37 % |
| `cap_mim_w1_l1_m4` | 4.77 % | 6.23 % | 8.32 % |
| `cap_mim_w1_l1_m16` | 5.19 % | 6.79 % | 9.06 % |
| `cap_mim_w1_l30_m1` | 3.57 % | 4.33 % | 5.32 % |
| `cap_mim_w30_l1_m1` | 3.57 % | 4.33 % | 5.31 % |
| `cap_mim_w2p005_l1p505_m2` | 3.84 % | 4.72 % | 5.89 % |
| `cap_mim_w5_l8_m3` | 3.98 % | 4.57 % | 5.29 % |
| `cap_mim_w10_l10_m1` | 3.67 % | 4.17 % | 4.78 % |
| `cap_mim_w30_l30_m1` | 3.74 % | 4.19 % | 4.74 % |
| `cap_mim_w30_l30_m16` | 3.82 % | 4.29 % | 4.85 % |

The kit's model is C = m sw_cap_mim_ca (w + sw_cap_mim_dw)(l + sw_cap_mim_dw), 2 fF/um2 and 0.15 um at the
nominal corner, which makes a perimeter density of 0.15 fF/um. `tests/test_cap_mim.py` reads both values
from the kit's combined models and holds the bench's measurement of the kit device at 5 by 8 um, m = 3,
within 1 % of the 251.8 fF that they give.

### res_xhigh_po

`satprim.devices.res_xhigh.res_xhigh_po(layout, w, l, m)` draws the kit's 2 kOhm/sq poly resistor as `m`
straight copies side by side. Each copy is poly under psdm, npc, urpm and the poly_res marker, with a
slotted licon head at each end, and the copies are joined on met1 at both heads. A p+ tap runs beside the
first copy. The pins are `r0` and `r1` (the two heads) and `b` (the tap), in the order of the kit's
subcircuit. The marker runs `l` between the inner edges of the head licons, which is the length that Magic
extracts and the model reads, and Magic names the device by its width (`sky130_fd_pr__res_xhigh_po_0p35`
and so on).

| parameter | limit |
|---|---|
| `w` | 0.35, 0.69, 1.41, 2.85 or 5.73 um, the kit's widths (rpm.1b to rpm.1f) |
| `l` | 0.51 um to 100 um, on the 5 nm grid |
| `m` | whole number, 1 to 16 |
| kit | `sky130` only |

The shortest `l` comes from Magic, which reads the body as the marker less 80 nm at each end and holds it
to 0.35 um, so a 0.50 um or 0.505 um marker fails its DRC. The upper limits on `l` and `m` are where our
test cells stop. Note that ngspice ignores `m` on the kit's res_xhigh_po subcircuits, so our schematics and
the bench repeat the instance once per copy. The six test cells (`tests/cases/devices/res_xhigh_cases.py`)
are signed off with capacitance-only extraction, and `signoff/devices.toml` holds the resistance of each
within 0.5 % of the kit's device at the same w, l and copies. That limit is above the 0.2 % that our
head wiring (li1 and mcons) could add and below the 0.8 % that one 5 nm step of `l` makes on the
shortest cells.

## Common-centroid generator

`satprim.matching.centroid.common_centroid(layout, name, w, l, pattern=None, ratio=None, floating_gate=False)`
draws a pMOS mirror array of nf = 1 units in two active rows, with a dummy at every row end and a dummy row
above and below, together with its buses, gate straps and n-tap strips. A is the diode-connected device and
B the output. `satprim.cells.mirror_gd.draw(layout, w, l, name, ratio, floating_gate)` puts the array
inside an n-well ring and a substrate ring, and `mirror_gd.draw_in_rings` does the same without ports for a
block that adds its own (`mirror_fg`, `mirror_qfg`). With `room_above` it leaves that much more height inside the
rings above the top dummy row and runs an n-tap strip just above that row's gate heads, because the ring no
longer keeps the row within LU.3 of a tap. Every source, every B drain and every dummy drain lands on its met2 bus through two vias,
and each supply bus lands on both sides of the n-well ring through two vias, so one open via disconnects
nothing. A dummy row and the active row next to it share a supply bus, and their strips in one column meet
on it at the same x, so those two strips share one pair of vias.

The ratio A:B picks the active rows from a table. A pattern can be given instead, and its ratio is then
derived from its unit counts, but it must be the table's pattern for that ratio, because only those have
test cells at the edges of the size limits.

| ratio | active rows, bottom first | A units | B units | array |
|---|---|---|---|---|
| `"1:1"` (default) | ABBA over BAAB | 4 | 4 | four rows of six units |
| `"1:4"` | BBABB over BBABB | 2 | 8 | four rows of seven units |

Note that ABBBBA rows hold two A units for four B units, so they copy 1:2 and are refused. Any other ratio,
a pattern whose counts give none of the table's ratios, a pattern that disagrees with the ratio given or
with the table, a row that is not symmetric, and rows that hold different counts of A or B are refused
with a ValueError that names `ratio` or `pattern` with the value given (`pattern = ('ABBBBA', 'ABBBBA')
copies 1:2, not ratio = '1:4'`).
At 1:4 the centre unit of each row is turned by 180 degrees against its partner in the other row, so the
whole array, with its source strips, is symmetric about its centre point, and the gate strap runs on the
centre line. The ratio is written into the placement map, both as its top-level `"ratio"` and among its
`"parameters"`.

| parameter | limit |
|---|---|
| unit `w` | 0.42 um to 26 um |
| unit `l` | 0.35 um to 20 um |
| `w`, `l` | on the 5 nm grid |
| ratio | `"1:1"` or `"1:4"` |
| `floating_gate` | `True` or `False`, `True` at `"1:1"` only |
| kit | `sky130` only |

The limits come from probe runs past them at 1:1. At a unit width of 28 um, diffusion in the dummy rows
lies more than 15 um from an n-tap (LU.3), so a unit wider than 26 um is refused, and at an L of 40 um the
cell fails li.5. The 1:4 array adds a column and leaves the rows as they are. The test cells in `tests/cases/matching/` are written by `generate.py` beside
them (the 1:4 cells through `ratio4_cases.py`) at the four corners of this range and at one size off the
10 nm grid, once at each ratio. `signoff/matching.toml` checks each for DRC and LVS and holds its copy error
within 0.5 % after extraction with both drains at the same voltage. Each unit carries the same current at
both ratios (Iin is 2.5 uA per square of unit W / L at 1:1 and 1.25 uA at 1:4).

### Floating-gate option

With `floating_gate=True` the A units are no longer diode-connected. Each A drain strip stops 0.1 um past its
diffusion, m1.2 short of the gate bar, and lands on met3 there: a met1 pad reaching over the unit's own gate
holds two vias side by side, a met2 pad above them holds two via2, and the via2 land on met3. The pad reaches
inward because in the upper active row the two A units face each other across one unit gap. The gate bars
and their centre strap are then the floating gate alone. Drawn on its own, the array joins the A landings
with one met3 strap across the gate region, so the option is LVS-exact by itself. A block with its own met3
passes `input_strap=False` and joins them itself (`mirror_fg` with its capacitor plate).

| port (cell from `mirror_gd.draw`) | layer | net |
|---|---|---|
| `in` | met3 strap over the A landings | drains of A |
| `fg` | met1 gate strap | gates of A and B |
| `out`, `vdd`, `vss` | as in `mirror_gd` | |

The option is drawn at 1:1 only, because the floating-gate mirrors are all 1:1 and the layout check holds
no 1:4 table for them. `floating_gate=True` with the ratio or the pattern of 1:4 is refused
(`floating_gate = True is drawn at ratio = '1:1' only, not ratio = '1:4'`), and so is any value that is not a
bool. The size limits are those of the table above. The five test cells `centroidfg_*` (`fg_cases.py`
through `generate.py`) sit at the four corners of the size range and at 0.835 by 19.995 um. Each passes DRC in
both decks and LVS against its generated schematic, whose M1 has its drain on `in` and its gate on `fg`
(`signoff run signoff/matching.toml --only drc,lvs,pex`, 2026-12-25), and the layout check. They have no
bench. Their drawn checks added about 19 s of wall time to that run (66 s against 47 s without them, on the
shared 8-core machine).

### 1:4 test mirror

`mirror_1to4` is `mirror_gd`'s drawing at 1:4 with the units of `mirror_gd` (W = 20 um, L = 5 um), so M1 is
two units and M2 eight. It is built with the blocks into `build/gds/`, its schematic is
`xschem/mirror_1to4.sch` (one instance per unit) and its testbench `xschem/tb_mirror_1to4_dc.sch` holds
Vout at 0.4 V with Iin = 10 uA at a 1.0 V supply. Each A unit thus carries 5 uA, twice its current in
`mirror_gd`. `signoff/matching.toml` gives it these rows at all seven corners after extraction.

| row | figure | limit |
|---|---|---|
| `ratio_error_1to4` | 100 \|Iout / (4 Iin) - 1\| | at most 3 % |
| `mismatch_1to4` | sigma of 100 Iout / (4 Iin) over 40 fixed seeds | at least 0.281 % |

`tests/test_mirror_1to4_hand.py` holds the tt ratio on the schematic within 0.05 % of a hand figure,
4 (1 + gds (Vsd_B - Vsd_A) / Id_A), with gds the mean of one A and one B unit at the operating point. The 4
comes from the unit counts of the 1:4 pattern, not from the netlist, so an array that copies 1:2 misses the
hand figure by half.

The specification sets no limit on the 1:4 sigma, so `mismatch_1to4` has a floor of our own, and it gates,
because a floor eases nothing and a bench that stopped applying mismatch would read about 0. The hand figure
is 100 sigma_vth sqrt((gm/Id)_A^2 / 2 + (gm/Id)_B^2 / 8) with 1.089 mV a unit (10.89 mV um over
sqrt(20 um x 5 um)), 0.694 % at tt and 0.562 % at ff_hot, the least of the seven corners. The floor is half
of the least. The same test holds the tt sigma on the schematic, over seeds 1 to 40, within 30 % of that
figure with the mobility factor of the pair below (0.81) on each side, and the floor at half the least hand
figure. `mirror_gd` has the same kind of floor, `mismatch_floor` at tt, half of its hand figure of 0.787 %,
beside its locked row.

### Guard-ring cells

`satprim.matching.ring_cells.ring_cell(layout, kind, name, w=1.0, l=0.5, gap=1.0)` draws a guard ring as a
cell of its own, around one nf = 1 device of `w` by `l` whose body it ties: an n-well ring on `vdd` around a
pfet_01v8_lvt, or a substrate ring on `vss` around an nfet_01v8. The ring's inner tap edge lies `gap` outside
the device's drawing. The device gives LVS something to match, and the body connection shows that the ring
reaches its net.

| parameter | limit |
|---|---|
| `kind` | `"nwell"` or `"substrate"` |
| `w` | 0.42 um (difftap.2) to 30 um, the widest finger of the MOS drawing |
| `l` | 0.35 um (pfet) or 0.15 um (nfet), the shortest of the kit's models, to 20 um |
| `gap` | 1 um to 3.995 um (LU.2, LU.3) |
| `w`, `l`, `gap` | on the 5 nm grid |

The ring is the device's only body tap, so LU.2 and LU.3 (15 um) bound the gap. The kit's Magic rules
measure that distance from the centre of a tap licon, which lies 0.205 um inside the ring's tap edge. The
widest device across (l = 20 um) has 10.62 um of diffusion and 0.18 um of lvtn on each side of its middle,
so at a gap of 3.995 um its middle lies exactly 15 um from the licon centres. The nfet, whose drawing ends
0.14 um past its diffusion, would allow 4.035 um, and we hold both kinds to the pfet's limit. The least gap
of 1 um is our own margin and not a rule.

Note that neither end of the gap is enforced by DRC. Probe cells drawn past the limits (signoff runs of
probe configurations with `--only drc,lvs` and `--only drc`, 2026-12-25) pass DRC and LVS at gaps down to
0.2 um of both kinds around the smallest and the largest device, and fail only at 0.1 um around the nfet
(difftap.3). Around the largest devices, gaps from 4.0 um to 12 um (diffusion up to 22.8 um from the ring)
pass DRC as well, so the latch-up reach is held by the generator and by our own test. `tests/test_ring_cells.py` grows
every tap licon of a cell by 15 um less half a licon, as Magic's rules grow them, and finds no diffusion
outside in any test cell or at any corner of the range. One step past the largest gap leaves a 10 nm strip
of the pfet's diffusion outside.

The ten test cells in `tests/cases/matching/` (`ring_cases.py`) hold, for each kind, a 1 by 0.5 um device, a
12.005 by 8 um one, the smallest device (0.42 um by the shortest l) at a 1 um gap, and the largest
(30 by 20 um) at 1 um and at 3.995 um. `signoff/matching.toml` checks them for DRC and LVS and extracts them
with its library's settings. The layout check finds each ring in the GDS as a closed, contacted tap loop
around the device (`tests/test_layout_check_rings.py`, which also draws both ends of the range).
`tests/test_ring_cells.py` draws one step past each end of every parameter and holds it to its ValueError.

## Floating-gate mirror

`satprim.cells.mirror_fg.draw(layout)` draws `mirror_fg` at `mirror_gd`'s unit size. Its array is the
common-centroid array with the floating-gate option inside both rings, drawn by `mirror_gd.draw_in_rings`, so
M1 and M2 are exactly `mirror_gd`'s units. Over the array lie eight cap_mim_m3_1 plates of 16.25 by 20 um
(2600 um2, `xschem/mirror_fg.sch`), drawn by `cap_mim_m3_1` as four banks of two copies without pin tabs. The
cell keeps `mirror_gd`'s outline, 41.27 by 89.90 um.

| port | layer | net |
|---|---|---|
| `vdd` | met1, n-well ring | sources, bodies and dummies |
| `vss` | met1, substrate ring | substrate |
| `in` | met3, the bottom plate | drains of M1, bottom plates |
| `out` | met2 output bus | drains of M2 |
| `fg` | met1 gate strap | gates of M1 and M2, top plates |

The plates stand in two columns by four rows, with one horizontal gap across the middle of the array over
the gate region between the active rows. In that gap the `fg` stack rises from the centre gate strap: two
vias, a met2 pad, two via2, a met3 island, two via3 and the met4 that joins the banks. The A drains land on
the bottom plate in the same gap. Magic's capm.11 holds capm 1.34 um from unrelated met3 such as the island
(the KLayout deck asks 0.5 um), so the lower plates end 1.34 um below the island and the upper ones start
1.34 um above it, and every via2 clears capm by at least 0.465 um (capm.8 asks 0.14 um).

The bottom plate is one met3 piece over everything inside the n-well ring, open only 0.4 um around the island
(m3.3c and m3.3d for met3 wider than 3 um). It stands between the met4 of `fg` and the `out` and `vdd` wiring
below, because Magic couples every met4 edge to the met3 under it. The only met4 is each bank's top plate and
the 0.8 um straps that join the banks, one of them through the island. The map lists the eight plates (device,
box, W, L, and `fg` on `c0` and `in` on `c1`) and records `floating_gate` and the plate plan among its
parameters.

`signoff run signoff/mirror_fg.toml --only drc,lvs,pex` on 2026-12-25 passed DRC in both decks, LVS with 16
devices and 5 ports and Magic's RC extraction (5449 resistors) in about 5 s. The whole run, with the benches
(see "Testbenches" and `doc/mirror_fg.md`), ended SIGNOFF PASS on the same day. These figures come from that run, from `signoff extract signoff/mirror_fg.toml
mirror_fg` on the same layout and, for the plates, from one ngspice .ac run of the kit's model at 1 MHz.

| figure | value |
|---|---|
| `mirror_fg.area_um2` | 3710.2 um2, as `mirror_gd` |
| `mirror_fg.wiring_fF` | 843.6 fF |
| wiring capacitance between `in` and `fg` | 263.4 fF |
| wiring capacitance from `fg` to `vdd`, `out` and `vss` | 31.5, 8.8 and 5.8 fF |
| eight plates, kit model at tt | 5.30 pF (662 fF a plate) |

Note that ngspice ignores `MF` on the kit's cap_mim_m3_1 subcircuit (one instance with `MF=8` gave 662 fF), so
the schematic repeats the instance.

### Plate check

LVS merges parallel MiM capacitors and compares only their total area. With the schematic's eight plates
replaced by four of 26 by 25 um, or by eight of 20 by 16.25 um, `signoff run --only lvs` still passed on the
layout of eight 16.25 by 20 um plates. `python -m satprim.check.plates SCHEMATIC GDS CELL` holds the plates to
the schematic one by one instead. Every cap_mim_m3_1 instance of the cell's subcircuit, counted `MF` times `m`
times, must be drawn as a capm rectangle of exactly its W along x and its L along y (as Magic extracts them),
to the database unit. It prints one PASS line and exits 0, or one `FAIL CELL plates: ...` line per difference
and exits 1. A missing or unreadable netlist or GDS, a missing subcircuit or cell, a W, L, `MF` or `m` that is
not a plain number or a whole count, a schematic without a capacitor and a layout without capm all fail.
`make check-layout` runs it on `mirror_fg`, `mirror_qfg` and `mirror_bdqfg`, and `tests/test_plates_check.py` holds it to plates traded in W and
L both ways, one grid step and just over half a database unit off in each direction, the same area in fewer
plates, one plate too few or too many, and the garbled inputs.

`tests/test_mirror_fg.py` draws the option at the five corners and through the layout check, holds each
refusal, and checks the floor plan of the built cell: eight plates of 16.25 by 20 um, none above 30 um a
side, 2600 um2 in all, every via2 at least 0.14 um from capm, the island 1.34 um from capm, the bottom plate
one piece under all met4 and over all met2, the ports and the map.

## Quasi-floating-gate mirror

`satprim.cells.mirror_qfg.draw(layout)` draws `mirror_qfg`, the pMOS 1:1 mirror whose gates sit on a node
`qfg` that `in` drives through the coupling plates at signal frequencies and holds at DC through a very large
resistor. The array, the plates, the gate stack and the `in` plate are `mirror_fg`'s, drawn by the same code
(`mirror_fg.draw_plated`), so M1, M2 and the eight plates are exactly those of `mirror_fg` with `fg` renamed
`qfg`. The cell is drawn at that one size and takes no size parameters.

| port | layer | net |
|---|---|---|
| `vdd` | met1, n-well ring | sources, bodies, dummies, the deep n-well |
| `vss` | met1, substrate ring | substrate |
| `in` | met3, the bottom plate | drains of M1, bottom plates, gate, source and well of both cut-off pfets, source and p-well of the reset nfet |
| `out` | met2 output bus | drains of M2 |
| `rst` | met1 gate bar of the reset nfet | reset, asserted high while the supply ramps and held until `in` has settled, 10 us from the start of a 1 us ramp in the `startup` bench; held at 0 V in operation. Released earlier, `qfg` keeps the early level for as long as the tie takes |

`qfg` is not a port. It is named by a label without a pin on the met1 gate strap, so that extraction keeps the
name and a testbench can read `v(xdut.qfg)`. The node between the two cut-off pfets is named `tie` on li1 in the
same way.

The large resistor is two pfet_01v8_lvt of W = 0.42 um, L = 20 um in series from `in` to `qfg`, each with its
gate and body on `in`. Two in series halve the conductance of one, to bring the quasi-floating corner at
ff_hot below 100 Hz (design review, ST-5). The `ac` bench prints the corner as `qfg_corner_hz` (68.2 Hz at
ff_hot after extraction, with the benches' 1 GOhm from `qfg` to `in`, `doc/mirror_qfg.md`). The reset switch is
one nfet_01v8 of W = 4 um, L = 0.15 um from `qfg` to `in`, gated by `rst`, drawn as four fingers of 1 um. It
sits in an isolated p-well on `in` over a deep n-well, because in the substrate its drain junction leaked
13 pA at 125 C and pulled `qfg` down (design review, SI-5). Every junction on `qfg` thus sits at `in`.

The switch was 0.42 um wide at first. With `rst` at 1.0 V and `in` at 0.53 to 0.61 V at the hot corners it
has only 0.39 to 0.47 V of gate drive. In schematic runs of the `startup` bench it had not brought `qfg` to `in`
by the end of the 10 us reset (28 mV apart at tt_hot), and at W = 4 um every corner settled within 4.1 us.
After extraction the start-up takes 1.09 to 5.79 us (`signoff run signoff/mirror_qfg.toml` on 2026-12-25). The wider switch adds drain junction on `qfg`, which
conducts a little even at zero bias and so raises the quasi-floating corner. The fingers share their drains,
so the two drains lie between the gates with `in` at both ends of the row. That halves the drain junction area
of a single 4 um finger (0.58 against 1.16 um2) and shortens its perimeter (5.16 against 8.58 um). Any even
count gives the same area, and fewer fingers give the shorter perimeter (6.32 um at nf = 8).

### Strip above the array

Both devices stand in a strip between the top dummy row and the n-well ring, and both rings grow by 4.72 um in
height for it. From the top dummy row up, the strip holds:

- the n-tap strip that keeps the top dummy row within LU.3 of a tap, 0.15 um above the gate heads,
- an opening in the `vdd` n-well, 0.18 um above that tap (difftap.10),
- the cut-off pfets' own n-well on `in`, 1.27 um inside the opening on every side (nwell.2a), holding the two
  20.58 um diffusions one above the other with an n-tap at both ends, because one tap would leave the far end
  more than 15 um away,
- the n-well ring, 0.25 um above the opening, so that the ring's own n-well is 0.84 um wide (nwell.1).

The two cut-off rows share one poly, contacted once between them at the left end, 0.235 um from both p+
diffusions (licon.9). The lower pfet runs from `in` at the left to `tie` at the right and the upper one, turned
over, from `tie` back to `qfg` at the left, so `tie` is a short li1 link at the right end.

The deep n-well is 5.5 by 4.29 um at the left of the strip, level with the lower cut-off row, and its right edge
stands 4.5 um from the cut-off n-well (nwell.7 on another net). The `vdd` n-well covers its edge, at least
0.4 um outside it (nwell.5a) and 1.03 um inside (nwell.6), and opens inside that over the p-well, which holds
the nfet and its p-tap 0.34 um from the n-well (difftap.9). The deep n-well is thus tied to `vdd` through the
well that the n-well ring contacts. Its width is above dnwell.2 (3 um), and no p+ implant crosses its edge
(dnwell.5). Magic extracts no device for the junction between the p-well and the deep n-well, so the schematic
holds none.

The top edge of the deep n-well stands 0.26 um below the ring's tap, so the ring's own n-well gives the 0.4 um
there, and the strip is no taller than with the 0.42 um switch. Four fingers are the fewest that fit. With two
fingers of 2 um the deep n-well would reach 0.15 um past the ring's n-well, and the n-well around it into the
substrate ring, so the strip would have to grow (worked out from the rules, not drawn).

The two drains of the reset nfet and the upper cut-off drain reach `qfg` on met2 at a rise between the two
wells, whose met3 island stands in an opening of the `in` plate (m3.3d) and 1.34 um or more from capm (Magic's
capm.11), and a met4 strap joins it to the top bank of plates. The reset's three sources and its p-tap are
joined by a met1 comb below the row, 0.14 um under the drain strips (m1.2). The `in` connections rise through a
via2 to the `in` plate at each cut-off tap and at the reset nfet's tap.

Three placements were compared from the same rules, with the 0.42 um switch. The strip above the array adds
4.72 um of height on 41.27 um of width (3905.0 um2, as drawn, and unchanged with the 4 um switch). A column
beside the array, with the cut-off pfets turned along the rows' height, would need about 2.41 um more width
over 89.90 um of height (about 3927 um2). A strip between the n-well ring and the substrate ring would add
about 2.9 um of height (about 3831 um2), but it leaves the devices outside the n-well ring. Only the first was
drawn, and the other two were not estimated again for the 4 um switch.

The map lists the plates as `mirror_fg`'s map does, with `qfg` on `c0`, sets `quasi_floating` among its
parameters, and lists the devices outside the array (device, diffusion box, W, L, nf and the nets of `d`, `g`,
`s` and `b`). W is the total over the fingers.

| device | model | W x L (um) | nf | d | g | s | b |
|---|---|---|---|---|---|---|---|
| lower cut-off | pfet_01v8_lvt | 0.42 x 20 | 1 | `tie` | `in` | `in` | `in` |
| upper cut-off | pfet_01v8_lvt | 0.42 x 20 | 1 | `qfg` | `in` | `tie` | `in` |
| reset | nfet_01v8 | 4 x 0.15 | 4 | `qfg` | `rst` | `in` | `in` |

`xschem/mirror_qfg.sch` draws M1 and M2 as `xschem/mirror_fg.sch` does, the eight plates from `qfg` to `in`, the
two cut-off pfets (`MT1`, `MT2`) and the reset nfet (`MR`, W = 4 um with nf = 4), each with its junction areas
and perimeters from the kit's expressions in nf. The symbol is `mirror_fg`'s with the pin `fg` renamed `rst` at
the same place. Note that LVS merges the switch's fingers and compares only the total W (it passed with the
schematic at nf = 8 on the layout of four fingers), so `tests/test_mirror_qfg.py` holds the schematic's nf to
the generator's.

`signoff run signoff/mirror_qfg.toml --only drc,lvs,pex` on 2026-12-25, with the 4 um switch, passed DRC in
both decks, LVS with 19 devices and 5 ports (Magic extracts the switch as four 1 um devices, which netgen
merges) and Magic's RC extraction (2533 resistors). The specification's rows were not run. These figures come from that run and from
`signoff extract signoff/mirror_qfg.toml mirror_qfg` on the same layout, which gave the same netlist figures.

| figure | value |
|---|---|
| `mirror_qfg.area_um2` | 3905.0 um2 (41.27 by 94.62 um) |
| `mirror_qfg.wiring_fF` | 873.8 fF |
| wiring capacitance between `in` and `qfg` | 266.9 fF |
| wiring capacitance from `qfg` to `vdd`, `out`, `vss` and `rst` | 31.9, 8.8, 5.8 and 0.16 fF (46.6 fF in all) |
| extracted drain junction of the switch on `qfg` | 0.58 um2 and 5.16 um over four fingers, as the schematic's ad and pd |

With the 0.42 um switch the same run gave 871.6 fF of wiring, 266.0 fF between `in` and `qfg` and 46.5 fF from
`qfg` to the other nets.

`tests/test_mirror_qfg.py` checks the built cell: the outline (`mirror_fg`'s grown by the strip, under
4000 um2), the array and plates against `mirror_fg`'s map, the labels and pins, the wells of the strip against
the rules above, the n-tap strip, both met3 islands against capm, the `in` plate, the map's devices, the reset's
four gates and five columns with a via on each drain only, the schematic's tie and reset, and the plate check,
which also fails on the layout check's copy without a plate.

## Bulk-driven mirror

`satprim.cells.mirror_bd.draw(layout)` draws `mirror_bd`, the bulk-driven pMOS 1:1 mirror. Its gates sit on a
DC bias `vb`, and `in` drives the bodies, so every A and B unit stands in an n-well island of its own on `in`.
The array is the common-centroid array with `floating_gate=True` and `well_islands=True`, drawn inside both
rings by `mirror_gd.draw_in_rings`, so M1 and M2 are exactly `mirror_gd`'s units in ABBA over BAAB with the 16
dummies. The cell is drawn at that one size and takes no size parameters.

| port | layer | net |
|---|---|---|
| `vdd` | met1, n-well ring | sources, dummies, the dummies' n-well |
| `vss` | met1, substrate ring | substrate |
| `in` | met3 strap across the gate region | drains of M1, the n-taps of all eight islands |
| `out` | met2 output bus | drains of M2 |
| `vb` | met1 gate strap | gates of M1 and M2 |

With `floating_gate` the A drains stay off the gate bars and land on met3 in the gate region. With
`well_islands` each A and B unit also gets an n-tap of 0.41 um along its source side, 0.30 um from the
diffusion and as tall as it, and an n-well round the unit and its tap with 0.18 um to spare (difftap.8 and
difftap.10). The tap's met1 strip ends at the gate end where an A drain strip ends, 0.14 um short of the gate
bar, and lands on met3 through two vias and two via2 stacked along it. The one met3 strap of the option then
joins the A drains and all eight taps. We chose a strap over a plate covering the whole array because it
joins every landing just as well and keeps the wiring capacitance of `in` to what the gate region adds.

The dummies stay in the `vdd` well of the n-well ring, which opens round the eight islands 1.27 um clear of
each (nwell.2a). The opening leaves the dummies of the active rows exactly difftap.8 inside the `vdd` well. The
gate region needs no tap strip now, and each bus region keeps one, 0.30 um from its dummy row, for LU.3 at the
far end of the dummies. The units' psdm and lvtn are drawn unit by unit, because the island taps stand between
them. Magic extracts no device for the island wells, so the schematic holds none.

| rule | what it sets |
|---|---|
| nwell.2a (1.27 um) | island to island, and island to the `vdd` well |
| difftap.8 (0.18 um) | n-well round each unit, and the `vdd` well round the dummies |
| difftap.10 (0.18 um) | n-well round each island tap and each dummy tap strip |
| LU.3 (15 um) | a tap along each 20 um unit, and the dummy rows' tap strips |
| m1.2 (0.14 um) | the island tap strips' end below the gate bar |

The option is refused at any size but w = 20 um, l = 5 um, at 1:4, and without `floating_gate`
(`well_islands = True is drawn at w = 20 um, l = 5 um only, not w = 19.995 um, l = 5 um`), because no other
size has test cells. The map records `well_islands` among its parameters and lists every well under `wells`:
each island with its box, its net `in` and the unit that it holds, and the `vdd` well with its outer box and
its opening. It lists no plates.

`xschem/mirror_bd.sch` draws each of the eight units as its own instance with its gate on `vb` and its body on
`in`, and the junction areas and perimeters of `mirror_gd`'s schematic. The symbol is `mirror_gd`'s with the
pin `vb` at (-80, 20), where `mirror_fg` has `fg`.

`signoff run signoff/mirror_bd.toml --only drc,lvs,pex` on 2026-12-25 passed DRC in both decks, LVS with 8
devices and 5 ports (the 16 dummies are shorted and dropped) and Magic's RC extraction (925 resistors), in
about 5 s of wall time. The whole run with the benches (see "Testbenches" and `doc/mirror_bd.md`) ended SIGNOFF PASS on the same
day, with the stretch rows of area and supply current unmet and listed in `signoff/pending`.

| figure | value |
|---|---|
| `mirror_bd.area_um2` | 4668.8 um2 (50.87 by 91.78 um) |
| `mirror_bd.wiring_fF` | 566.2 fF |

`tests/test_mirror_bd.py` checks the outline, one island for each A and B unit with one tap each and the map's
boxes, nwell.2a between all nine wells and nwell.1, every p+ diffusion within LU.3 of a tap licon of its own
well, the port labels, the schematic's nets and the refusals.

### Cost of the well islands

Before drawing, the islands were costed from the rules. Each unit's island holds its p+ diffusion with
difftap.8 (0.18 um) of n-well round it and one n-tap of 0.41 um along its source side, 0.30 um from the
diffusion, which puts the whole 5.58 by 20 um unit within LU.3 of the tap. Neighbouring islands stand nwell.2a
(1.27 um) apart, so the unit gap grows from 0.42 um to 0.18 + 1.27 + 0.30 + 0.41 + 0.18 = 2.34 um and the pitch
from 6.00 to 7.92 um. The dummy rows keep their n-tap strip in each bus region, now 0.30 um from the dummy
diffusion, and the `vdd` well ends 0.18 um past that tap and 1.27 um short of the islands, so each bus region
grows from 1.40 um to 0.30 + 0.41 + 0.18 + 1.27 + 0.18 = 2.34 um. The gate region keeps its 1.75 um, because
the islands of the two active rows then stand 1.39 um apart and its tap strip is no longer needed.

| | `mirror_gd` | `mirror_bd` |
|---|---|---|
| array width | 35.58 um | 6 x 7.92 - 2.34 = 45.18 um |
| cell width | 41.27 um | 50.87 um |
| cell height | 89.90 um | 89.90 + 2 x 0.94 = 91.78 um |
| cell area | 3710.2 um2 | 4668.9 um2 (+25.8 %) |

The cell thus misses the stretch row `mirror_bd.area_um2` (at most 4000 um2) by about 670 um2 at full unit
size. Taps at both ends of every unit instead of along a side would need a unit gap of only 1.63 um but two
more taps in each bus region and two in the gate region, for about 47.32 by 95.24 um (4507 um2). That is
4 % smaller and still over 4000 um2, and it puts `in` taps between the gate bars, so the side taps were drawn.

## Bulk-driven quasi-floating-gate mirror

`satprim.cells.mirror_bdqfg.draw(layout)` draws `mirror_bdqfg`. The gates of M1 and M2 sit on `qfg`, which the
plates couple to `in` at signal frequencies, and every unit's body is on `in` in an n-well island of its own.
At DC `qfg` is held at the bias `vb` through the two cut-off pfets, and the reset nfet pulls it to `vb` while
`rst` is high. Nothing is drawn anew. The array is `mirror_bd`'s (`mirror_fg.draw_plated` with
`well_islands=True`, and `mirror_bd.open_islands` for the opening of the `vdd` well), and the plates, the gate
stack and the `in` plate are `mirror_fg`'s. The strip above the array is `mirror_qfg`'s, drawn by the same
functions (`place_strip`, `comb`, `wire_gate`), with the tie and the reset wired to `vb` instead of `in`. The
cell is drawn at that one size and takes no size parameters.

| port | layer | net |
|---|---|---|
| `vdd` | met1, n-well ring | sources, dummies, the dummies' n-well, the deep n-well |
| `vss` | met1, substrate ring | substrate |
| `in` | met3, the bottom plate | drains of M1, the n-taps of all eight islands, bottom plates |
| `out` | met2 output bus | drains of M2 |
| `vb` | met1 bar under the strip | gate, source and well of both cut-off pfets, source and p-well of the reset nfet |
| `rst` | met1 gate bar of the reset nfet | reset, asserted high while the supply ramps and held until `vb` and `in` have settled, 10 us from the start of a 1 us ramp in the `startup` bench; held at 0 V in operation. Released earlier, `qfg` keeps the early level for as long as the tie takes |

`qfg` (met1, on the gate strap) and `tie` (li1) are labels without pins, as in `mirror_qfg`.

The in plate reaches every island tap through the landings of `mirror_bd`'s array, so the met3 strap of that
array is not drawn. The tap landings stand at the edges of the gap between the plates, closer to it than the
A drain landings, and with the plates placed as in `mirror_fg` their via2 stood 0.04 um from capm, which
Magic's DRC refused (capm.8 asks 0.14 um). The gap is therefore set by whichever is larger, 1.34 um from
the gate stack's island or capm.8 from every landing's via2. In this cell the plates move 0.1 um apart on
either side of the gap, and in `mirror_fg` and `mirror_qfg` the island still sets the gap.

`vb` runs on met1 as the reset's source comb, carried on to the right under the lower cut-off row and up into
both cut-off taps. The comb stands m1.2 (0.14 um) below the reset's drain strips and 0.185 um below the
column strips of the lower cut-off row, whose diffusion is at the reset's height. The wider array (45.18 um) leaves the strip's layout as
it is in `mirror_qfg`, with the cut-off well at the right and the reset 4.5 um to its left, and the met4 from
the rise of `qfg` still lands on the top bank.

The map is `mirror_bd`'s map (the units, each island and the `vdd` well) with `mirror_qfg`'s plates, devices
and `quasi_floating` flag. Its devices have `vb` where `mirror_qfg`'s have `in`.

| device | model | W x L (um) | nf | d | g | s | b |
|---|---|---|---|---|---|---|---|
| lower cut-off | pfet_01v8_lvt | 0.42 x 20 | 1 | `tie` | `vb` | `vb` | `vb` |
| upper cut-off | pfet_01v8_lvt | 0.42 x 20 | 1 | `qfg` | `vb` | `tie` | `vb` |
| reset | nfet_01v8_lvt | 8 x 0.35 | 8 | `qfg` | `rst` | `vb` | `vb` |

`xschem/mirror_bdqfg.sch` draws the eight units as `xschem/mirror_bd.sch` does but with the gates on `qfg`, the
eight plates from `qfg` (c0) to `in` (c1), and `MT1`, `MT2` and `MR` as in `xschem/mirror_qfg.sch` on `vb`, each
device with the junction areas and perimeters of the kit's expressions in nf. The symbol is `mirror_gd`'s with
`vb` at (-80, 20) and `rst` at (-80, 40).

The reset is not `mirror_qfg`'s 4 um nfet_01v8 of 0.15 um. Its source is `vb`, so its gate drive is the
replica's Vsg, down to 0.32 V at ff_hot, and `place_strip` draws it from `mirror_bdqfg.RESET` as an
nfet_01v8_lvt (`satprim.devices.nfet.nfet_01v8_lvt`, lvtn over the gates) of eight 1 um fingers at 0.35 um
(`doc/mirror_bdqfg.md` gives the start-up runs behind that choice). The eight fingers fit the strip, so the
outline is unchanged.

`signoff run signoff/mirror_bdqfg.toml` on 2026-12-26 ended SIGNOFF PASS in 57 s: DRC, LVS with the reset
extracted as one nfet_01v8_lvt, Magic's RC extraction and every row of the specification over the seven
corners and 40 mismatch samples (`doc/mirror_bdqfg.md` gives the figures). Its `wiring_fF` is 1016.6 fF. The
other capacitances in the table below come from the extracted netlist of the run of 2026-12-25, with the
four-finger reset, with the nodes joined through its resistors; they were not measured again after the reset
changed.

| figure | value |
|---|---|
| `mirror_bdqfg.area_um2` | 4909.0 um2 (50.87 by 96.50 um), `mirror_bd`'s outline grown by the 4.72 um strip |
| `mirror_bdqfg.wiring_fF` | 1012.9 fF (1016.6 fF with the eight-finger reset) |
| wiring capacitance between `in` and `qfg` | 271.5 fF |
| wiring capacitance from `qfg` to `vdd`, `vss`, `out`, `vb` and `rst` | 18.7, 10.7, 8.6, 1.2 and 0.16 fF (39.3 fF in all) |

The cell misses the stretch row `mirror_bdqfg.area_um2` (at most 4000 um2) by 909 um2. The islands cost
`mirror_bd`'s 958 um2 over `mirror_gd`, and the strip 240 um2 more on the wider cell.

`tests/test_mirror_bdqfg.py` checks the outline against `mirror_bd`'s, the units and islands against
`mirror_bd`'s map, the plates, nwell.2a and nwell.1 between all wells, LU.3 for every p+ diffusion, every via2
against capm, the `in` plate, the labels and pins, the map's devices, the schematic's nets and the plate check.

## Comparator

`satprim.cells.comparator.draw(layout)` draws `comparator` at one size; it takes no size parameters. Every
matched group is a row of the interdigitated pair generator at a size inside its limits, and the mirror is
`mirror_gd`'s drawing (`mirror_gd.draw_in_rings`) under cell names of its own, so nothing in the cell is drawn
outside the generators but the inverter's two single units, their rings and the wiring.

| port | layer | net |
|---|---|---|
| `vdd` | met3 trunk | supply, the n-well rings, the pfet sources |
| `vss` | met3 trunk | the substrate rings, the nfet sources |
| `inp`, `inn` | met4 pad over the pair's gate buses | gates of the pair's B and A units |
| `out` | met3 trunk | drains of the inverter's units |
| `ibias` | met4 pad over the mirror's gate strap | the mirror's `in` |

`nb`, `pb`, `tail`, `d1` and `d2` are labelled on their met3 trunks without pins.

| row | generator | units, W / L (um) | da | db | ga | gb | s | b |
|---|---|---|---|---|---|---|---|---|
| `leg` | pair, nfet_01v8 | 8 + 8 of 20 / 1 | `nb` | `pb` | `nb` | `nb` | `vss` | `vss` |
| `bias` | pair, pfet_01v8_lvt | 8 + 8 of 20 / 4 | `pb` | `tail` | `pb` | `pb` | `vdd` | `vdd` |
| `pair` | pair, pfet_01v8_lvt | 8 + 8 of 20 / 1.5 | `d1` | `d2` | `inn` | `inp` | `tail` | `vdd` |
| `load` | pair, nfet_01v8 | 8 + 8 of 20 / 1 | `d1` | `d2` | `d1` | `d1` | `vss` | `vss` |

The inverter's pfet (one unit of 10 / 4 um, gate on `pb`) and nfet (one unit of 20 / 1 um, gate on `d2`) each
stand in a ring of their own, an n-well ring on `vdd` and a substrate ring on `vss`, with the source joined to
the ring on met1 and the gate bar run 2 um out over the source side.

The mirror stands at the left. The `leg`, `bias` and inverter pfet rows form the bottom row beside it and the
`pair`, `load` and inverter nfet the top row, 4 um apart, with a channel of eight met3 trunks between the rows
(`vss`, `vdd`, `nb`, `pb`, `tail`, `d1`, `d2` and `out`, 1.5 um apart). Each port of a block drops to its trunk
on met4 from a stack of vias on its met1 or met2 shape, and no two drops stand within 1.2 um of each other. The
mirror's rings meet their trunks through stacks on their right sides. The rows' port labels are renamed to the
comparator's nets, so that the flattened cell holds no label of another net, and the map (`comparator.map.json`)
lists each row's own map with that net table beside the mirror and the two single units. The layout check holds
each row to its pattern, centroids and ring under those nets (see "Layout check").

| figure | value |
|---|---|
| `comparator.area_um2` | 17264 um2 (192.04 by 89.90 um) |
| wiring capacitance on `d2` | 111 fF, most of it the `pair` and `load` rows' met2 buses |

`signoff run signoff/comparator.toml` on 2026-12-26 passed DRC, LVS, extraction and every binding row, met the
stretch row `offset` (1.08 mV at worst) and missed the stretch row `delay` (231.5 ns at ss_cold, listed in
`signoff/pending`). `doc/comparator.md` gives the figures.

## MIM unit array

`satprim.matching.mim_array.mim_array(layout, name, w, l, ratio="1:1")` draws equal cap_mim_m3_1 units of
`w` by `l` (our primitive, without its pin tab) in two active rows inside a ring of dummy units, and returns
the cell and its placement map (`"generator": "satprim.matching.mim_array"`, written beside the GDS as
`CELL.map.json`). Every unit stands on its own met3 plate. The plates are strapped on met3 into one bottom
plate, and the top plates of A and B are joined on met4. Each dummy's top plate is tied down through a via3
beside it onto its own bottom plate, so the dummies are shorted and netgen drops them.

| ratio | active rows, bottom first | A units | B units | array with dummies |
|---|---|---|---|---|
| `"1:1"` (default) | ABBA over BAAB | 4 | 4 | four rows of six |
| `"1:4"` | BBABB over BBABB | 2 | 8 | four rows of seven |

At 1:4 a 2 by 5 core is used, because nine units of a 3 by 3 core cannot be split 1:4 (A in the centre
copies 1:8), and BBABB rows put A and B on one centroid in each row, which the layout check demands. The
patterns are those of the common-centroid mirror, so the check holds both arrays to the same rules.

| port | layer | plate |
|---|---|---|
| `a` | met4, left side | top plates of A |
| `b` | met4, right side | top plates of B |
| `bot` | met3 tab beside the bottom-left dummy | every bottom plate |

The ports suit a floating-gate circuit whose matched coupling capacitors share one floating node. That node
is `bot`, one met3 piece under every unit, and the inputs, driven from low impedance, take the separate top
plates. Note that `mirror_fg` has a single coupling capacitor and no array: its top plates are `fg` and its
bottom plate is `in`, which shields `fg` from the wiring below (see "Floating-gate mirror").

Wiring capacitance between a top plate and `bot` is what parts the ratio from the unit count, so met4 never
runs over met3 except where each stub leaves its own plate and, at 1:1, where one bus of each device crosses
one bottom-plate join. Every bus runs 1 um from the rim of the row that it serves. At 1:1 the wiring of B is
that of A turned by 180 degrees. At 1:4 A takes one bus in the middle channel and B one in each outer channel,
which gives B about four times A's wiring.

| parameter | limit |
|---|---|
| unit `w`, `l` | 1 um (capm.1) to 30 um, the limits of cap_mim_m3_1 |
| `w`, `l` | on the 5 nm grid |
| ratio | `"1:1"` or `"1:4"` |
| kit | `sky130` only |

The test cells in `tests/cases/matching/` are written by `mim_array_cases.py` through `generate.py`, at 5 by
5 um (no floating-gate mirror plans a unit size yet), at the four corners of the unit range (1 by 1 and 30 by 30
um at both ratios, 1 by 30 um at 1:1 and 30 by 1 um at 1:4) and at 2.005 by 1.505 um at 1:4. Each schematic
holds one kit device per active unit. `signoff/matching.toml` extracts them with C only (DR-13), checks DRC and
LVS, and holds C_B / C_A, each top plate to `bot` by .ac at 1 MHz, against the drawn ratio.

| row | figure | limit |
|---|---|---|
| `mim_ratio_error_1to1` | 100 \|C_B / C_A - 1\| | at most 0.1 % |
| `mim_ratio_error_1to4` | 100 \|C_B / (4 C_A) - 1\| | at most 1.5 % |

At 1:1 only the `bot` pin tab breaks the symmetry of the wiring. At 1:4 Magic gives B a little more than four
times A's wiring (0.50 and 2.17 fF at the 1 um unit, against 2 to 2.6 fF for one kit unit), which is the worst
case along with the 30 by 1 um unit. `tests/test_mim_array.py` holds C_A and C_B of the 5 by 5 um 1:1 cell
within 1 % of 4 sw_cap_mim_ca (w + sw_cap_mim_dw)(l + sw_cap_mim_dw) from the plates drawn, 212.2 fF.

The layout check reads the map's generator and sends a MIM array to `satprim/check/mim_array.py`. It takes
the cell name, the ratio and the unit size from the map, and its own table gives the pattern above with a
dummy all round. Each capm is a unit, and its device follows from the nets of its top plate (capm through
via3 to met4) and of the met3 under it, traced to the port labels: A is `a` over `bot`, B is `b` over `bot`,
and a dummy is `bot` over `bot`. The pattern, the counts, the centroids (within 1 % of the unit pitch, by
row and over the array, as for the mirrors), equal unit sizes and the map are then compared. Note that the
bottom dummy row carries part of the bottom plate, so a missing dummy there also cuts most units off `bot`.
The cases are written by `tests/cases/check/mim_array_cases.py` at a 1 um unit (2.5 um pitch), with centroid
moves of 45 and 55 nm in a row of ABBA, 95 and 105 nm in y, and 20 and 30 nm in a row of BBABB.

## Interdigitated pair

`satprim.matching.pair.draw(layout, kind, w, l, fingers, name=None, kit="sky130")` draws a differential pair
of `kind` pfet_01v8_lvt or nfet_01v8 as one row of nf = 1 units, `fingers` a side, each `w` by `l`, with a
dummy at both ends. It returns the top cell and the placement map. The active units repeat ABBA, so for
two fingers a side the row is D ABBA D, and for four D ABBAABBA D. Every ABBA group is symmetric about its
own centre, so the A and B centroids coincide in each group and over the row, and a linear gradient moves
both sides alike. The right half of the row is mirrored, so each side has as many units of either hand.

We draw separate nf = 1 units rather than fingers on one diffusion. On one diffusion two neighbouring
fingers must share their drain, so the fingers go in same-device pairs (AABBBBAA), and only a multiple of
four fingers a side gives coinciding centroids. Separate units allow any even count, give every finger the
same diffusion on both sides (so A and B see the same stress and the same junctions), and are simulated
exactly as the schematic's one instance per finger.

Drains and the source drop on met1 to three met2 buses below the row (`da`, `db`, then `s`), and the gates
rise on met1 to two buses above it (`ga`, then `gb`). Every A and B strip runs to the same far end, past
both buses of its kind, and lands on its own bus through two vias, so the two sides see the same metal,
the same length and the same vias. Each dummy has its gate, source and drain joined and run out on met1
to the body ring. The pfet pair sits in an n-well with an n-tap ring, and the nfet pair in a p-tap ring.
Both rings are `b`.

| port | layer | net |
|---|---|---|
| `da`, `db` | met2 bus | drains of A and B |
| `ga`, `gb` | met2 bus | gates of A and B |
| `s` | met2 bus | common source |
| `b` | met1, ring | body ring and dummies |

| parameter | limit |
|---|---|
| `kind` | `"pfet_01v8_lvt"` or `"nfet_01v8"` |
| `w` | 0.42 um (difftap.2) to 20 um |
| `l` | 0.35 um (pfet) or 0.15 um (nfet) to 20 um |
| `w`, `l` | on the 5 nm grid |
| `fingers` | 2, 4, 6 or 8 a side |
| kit | `sky130` only |

The widest finger keeps the middle of its diffusion within about 13 um of the ring (LU.2, LU.3 allow
15 um). The test cells (`tests/cases/matching/pair_cases.py`, through `generate.py`) are, for each kind,
the comparator's planned size (w = 8 um, l = 1 um, four fingers a side), the smallest pair, the corners
(0.42 um, 20 um, 8), (20 um, shortest l, 8), (20 um, 20 um, 2) and (20 um, 20 um, 8), and one size off the
10 nm grid (0.835 um by 1.005 um). Each passes DRC and LVS in `signoff/matching.toml`. `tests/test_pair.py`
holds a size just past each limit to its ValueError.

The bench `tests/cases/matching/tb_pair_offset.spice` runs every test pair on a 10 uA tail, the reference
current, because the plan gives no tail current. A pair with a W / L of 2 or less a side (the 0.42 by 20 um
pairs and the two-finger 20 by 20 um pairs) runs on 0.5 uA instead, because at 10 uA its common source would
sit at or past a rail. Both drains are held at the input common mode (0.2 V for the pfet, 0.7 V for the
nfet), so every finger stays saturated, and a DC sweep of the input difference finds the point where the
drain currents are equal. That difference is the offset. The pairs that were benched first (the planned and
the smallest of each kind) come first in the deck, because ngspice hands out the mismatch draws in netlist
order and they keep their samples that way.

The kit's only mismatch term is a threshold shift (delvto) per instance, Avt / sqrt(W L), with Avt
10.89 mV um for pfet_01v8_lvt and 3.356 mV um times a size factor for nfet_01v8. The offset is not the whole
Vth difference, though. The models use BSIM4's mobmod = 0, where the mobility goes as u0 / D with
D = 1 + (ua + uc Vbs) E + ub E^2 and the vertical field E = (Vgsteff + 2 Vth) / toxe, so Vth sets the mobility
as well. In the pfet_01v8_lvt bins that our pairs use, dD/dE = ua + uc Vbs + 2 ub E is negative (ua is), so
the side with the higher threshold also has the higher mobility and gets part of its current back. Per volt
of Vth difference the offset is

r = 1 + 2 (Id / gm) (dD/dE) / (D toxe),

which is 0.74 to 0.93 for our pfet pairs and 0.99 to 1.03 for the nfet pairs. The hand sigma is therefore
r sqrt(2 / n) Avt / sqrt(W L) with n fingers a side. `satprim.analysis.mismatch` computes it from the kit's
files, the tt operating point and the bin's ua, ub and uc. Each row's max is the hand figure plus 25 % (two
significant figures) for the spread of a sigma taken over 40 samples, and its min is half the hand figure,
so a bench that lost its mismatch or doubled it fails. Mismatch runs at tt only, because the kit's mismatch
terms do not change with process or temperature.

| row | cell | tail (uA) | r | hand (mV) | min (mV) | max (mV) |
|---|---|---|---|---|---|---|
| `pair_offset_pfet_plan` | `pairp_w8_l1_f4` | 10 | 0.91 | 2.48 | 1.24 | 3.1 |
| `pair_offset_pfet_least` | `pairp_w0p42_l0p35_f2` | 10 | 0.74 | 21.0 | 10.5 | 26 |
| `pair_offset_nfet_plan` | `pairn_w8_l1_f4` | 10 | 1.00 | 0.885 | 0.443 | 1.1 |
| `pair_offset_nfet_least` | `pairn_w0p42_l0p15_f2` | 10 | 1.03 | 57.1 | 28.6 | 67 |
| `pair_offset_pfet_narrow` | `pairp_w0p42_l20_f8` | 0.5 | 0.79 | 1.48 | 0.741 | 1.9 |
| `pair_offset_pfet_short` | `pairp_w20_l0p35_f8` | 10 | 0.93 | 1.92 | 0.959 | 2.4 |
| `pair_offset_pfet_large2` | `pairp_w20_l20_f2` | 0.5 | 0.90 | 0.489 | 0.245 | 0.61 |
| `pair_offset_pfet_large8` | `pairp_w20_l20_f8` | 10 | 0.85 | 0.232 | 0.116 | 0.29 |
| `pair_offset_pfet_offgrid` | `pairp_w0p835_l1p005_f4` | 10 | 0.81 | 6.82 | 3.41 | 8.5 |
| `pair_offset_nfet_narrow` | `pairn_w0p42_l20_f8` | 0.5 | 0.99 | 0.891 | 0.446 | 1.1 |
| `pair_offset_nfet_short` | `pairn_w20_l0p15_f8` | 10 | 0.99 | 1.36 | 0.678 | 1.7 |
| `pair_offset_nfet_large2` | `pairn_w20_l20_f2` | 0.5 | 1.00 | 0.164 | 0.0818 | 0.2 |
| `pair_offset_nfet_large8` | `pairn_w20_l20_f8` | 10 | 1.00 | 0.0819 | 0.041 | 0.1 |
| `pair_offset_nfet_offgrid` | `pairn_w0p835_l1p005_f4` | 10 | 1.00 | 3.66 | 1.83 | 4.6 |

`pair_offset_nfet_least` and `pair_offset_pfet_offgrid` missed on their first runs (74.17 mV and 8.57 mV).
Both are stretch rows that keep the limits that they were first written with, and listed misses in
`signoff/pending`. The design note on common-centroid arrays gives the figures and the causes.

`tests/test_pair.py` holds r of every pair within 2 % of the bench's own offset for a 1 mV delvto step on
one side (they agree within 0.9 %), holds every pair's sigma on the schematic, over seeds 1 to 40, within
30 % of the hand figure, and checks that each row's text, min and max follow its hand figure.

The layout check learns the pair from the map's `"generator"` (`satprim.matching.pair`), and
`satprim/check/pair.py` holds its own table. The row must be `D`, ABBA repeated for the map's finger count
(2 to 8), then `D`. Each unit's device comes from its nets in the GDS (A: gate `ga`, diffusion `da` and `s`;
B: gate `gb`, diffusion `db` and `s`; D: everything on `b`), the x and y centroids of A and B must agree
within 1 % of the finger pitch, and a closed, contacted ring on `b` of the kind's tap must enclose every
unit. A map whose generator has no check fails. The cases are written by `tests/cases/check/pair_check_cases.py`
and tested in `tests/test_layout_check_pair.py`.

## Layout check

Extraction models no gradient and no substrate coupling, so an array that has lost its common centroid, a
dummy or a guard ring still passes DRC, LVS and every simulated row. `python -m satprim.check MAP GDS` catches
these. It prints one PASS line and exits 0, or prints one `FAIL CELL TOPIC: ...` line per failure (topics
`pattern`, `count`, `centroid`, `dummy`, `ring`, `ports`, `map`, `gds`, `kind`, `plates`, `tie`, `reset`,
`wells`) and
exits 1.
`make check-layout` runs it on every block's map in `build/gds/cells/` and on every common-centroid test cell
in `tests/cases/matching/` and `tests/cases/devices/`, and it is part of `make check`.

The check holds its own table of what is required for each cell kind, and takes only the cell name, the ratio
and the floating-gate and quasi-floating flags from the map. The kind comes from the GDS. Units of p+ diffusion
in n-well make a pMOS mirror, a net labelled `fg` in the top cell makes it the floating-gate mirror, and one
labelled `qfg` the quasi-floating-gate mirror, one labelled `vb` the bulk-driven mirror, and `qfg` with `vb`
together the bulk-driven quasi-floating-gate mirror. A map whose
`floating_gate`, `quasi_floating` or `well_islands` disagrees with the labels fails (`kind`), and the cell is
then checked as the labels say.

| kind | ratio | active rows, bottom first | units of A and B |
|---|---|---|---|
| pMOS mirror | 1:1 | ABBA over BAAB | 4 and 4 |
| pMOS mirror | 1:4 | BBABB over BBABB | 2 and 8 |
| pMOS floating-gate mirror | 1:1 | ABBA over BAAB | 4 and 4 |
| pMOS quasi-floating-gate mirror | 1:1 | ABBA over BAAB | 4 and 4 |
| pMOS bulk-driven mirror | 1:1 | ABBA over BAAB | 4 and 4 |
| pMOS bulk-driven quasi-floating-gate mirror | 1:1 | ABBA over BAAB | 4 and 4 |

Each active row has a dummy at both ends, and a dummy row lies above and below. Every kind needs an n-well
ring tied to `vdd` and a substrate ring tied to `vss` around every unit.

Everything else is read from the GDS. Each diffusion is a unit, placed on the grid of rows and columns that
the diffusions form. In the quasi-floating-gate mirror only p+ diffusion in an n-well tied to `vdd` is a unit,
and every other diffusion is a device outside the array (see below). The bulk-driven quasi-floating-gate
mirror also counts p+ diffusion in an n-well tied to `in` alone (an island). Its device follows from the nets
of its gate and of both sides of its diffusion, traced
through tap, poly, licon, li1, mcon, met1, via, met2, via2, met3, via3 and met4 to the port labels of the top
cell. A via3 inside a capm reaches the top plate and one outside it the met3 below, and capm never joins met3.

| kind | device | gate | diffusion |
|---|---|---|---|
| pMOS mirror | A (diode) | `in` | `in` and `vdd` |
| pMOS mirror | B (output) | `in` | `out` and `vdd` |
| floating-gate | A (input) | `fg` | `in` and `vdd` |
| floating-gate | B (output) | `fg` | `out` and `vdd` |
| quasi-floating-gate | A (input) | `qfg` | `in` and `vdd` |
| quasi-floating-gate | B (output) | `qfg` | `out` and `vdd` |
| bulk-driven | A (input) | `vb` | `in` and `vdd` |
| bulk-driven | B (output) | `vb` | `out` and `vdd` |
| bulk-driven quasi-floating-gate | A (input) | `qfg` | `in` and `vdd` |
| bulk-driven quasi-floating-gate | B (output) | `qfg` | `out` and `vdd` |
| every kind | D (dummy) | `vdd` | `vdd` and `vdd` |

An A position of either floating-gate kind whose unit has its drain on its own gate net is reported as a
diode-connected A.

The pattern is compared unit by unit with the table, and the counts of A and B with the ratio, so ABBBBA rows
named 1:4 fail as 1:2. The x centroids of A and B must agree within 1 % of the unit pitch in each row and
over the array, and so must their y centroids over the array. Note that the y centroids are not compared
column by column, because every column of ABBA over BAAB holds one A over one B. A dummy position fails
without a diffusion or without gate poly over it. A ring must be one closed tap loop of its implant (n-tap
inside n-well, p-tap outside it) with every unit's diffusion in its openings, licons along each side with no
stretch over 1 um uncontacted, and the right net. The map's units and rings are then compared with what was
found, to 1.5 nm in position. A missing or garbled map or GDS, an empty unit or ring list, or a field that
`read_map` refuses is a failure.

In the floating-gate mirror every capm must have its top plate on `fg` and the met3 under it on `in`, and the
map must list exactly the plates of the GDS (device, box to 1.5 nm, W, L and the nets of `c0` and `c1`). Its map
must hold a plate list, an empty one where the array is drawn without plates. The check does not count the
plates, which LVS and the plate check below do. The quasi-floating-gate mirror is held to the same rules with
`qfg` in place of `fg`.

Its devices outside the array are held to a table of the check's own, because a tie whose junctions sit at any
other potential than `in` pulls `qfg` away (design review, DR-1 and SI-5). Each device's body is the net of
the n-taps in its n-well, or for an nfet the net of the p-taps in its p-well over a deep n-well, or of the
substrate where there is no deep n-well.

| topic | device | gate | diffusion | body |
|---|---|---|---|---|
| `tie` | two pfets in series | `in` | `in` and a node of their own, that node and `qfg` | an n-well of their own on `in` |
| `reset` | one nfet of one or more fingers | `rst` | `qfg` on one side of every finger and `in` on the other | a p-well on `in` over a deep n-well whose n-well is on `vdd` |

Each cut-off pfet must be one gate across one diffusion. The reset's gates and columns are read in order along
the row, and a finger with both sides on one net is reported by its place, as are fingers of unequal length.
Both must lie inside both rings, and the map must list exactly these devices (device, diffusion box to 1.5 nm,
W over all fingers and L to 1.5 nm, nf exactly, and the nets of `d`, `g`, `s` and `b`, with `d` and `s` compared
as a pair). `read_map` refuses a device without nf, or with an nf that is not a whole number of one or more.

The cases in `tests/cases/check/` are written by `generate.py` there (from `make gds`) at a unit of
w = 1 um, l = 0.5 um (1.5 um pitch), and on `mirror_gd` itself with one shape deleted. The centroid cases move
one unit by one nm more or less than 1 % of the pitch times the units that share its centroid (1.033 % and
0.967 % in a row, 1.017 % and 0.983 % in y). Two planted faults on `mirror_gd` (`abba_to_aabb` and
`guard_ring_deleted` in `signoff/mirror_gd.toml`, patches in `tests/faults/`) pass DRC and LVS and are caught
by the check; `doc/matching.md` describes both patterns, the check and the faults.

The floating-gate cases (`fg_check_cases.py`, through `generate.py`) are drawn on the option alone at the same
small unit and on `mirror_fg`. Each planted copy fails: an A drain moved onto `fg` (its landing vias removed and
its strip run onto the gate bar), AABB over BBAA, the substrate ring deleted, the `fg` label deleted, the met4
join of the bottom bank deleted (two plates with their top unnamed), and maps that drop the option, name 1:4,
lack the plate list, list no plate, drop one plate, misplace one by 2 nm (1 nm passes), swap its nets, give a
stale L, or hold a garbled option, plate list, box, net pair, device or W. `tests/test_layout_check_fg.py` runs
them.

The quasi-floating-gate cases (`qfg_check_cases.py`, through `generate.py`) are drawn on `mirror_qfg`. Each
planted copy fails: the cut-off gate moved to `vdd` (its li1 link to `in` removed and the poly contacted to the
n-well ring instead), the deep n-well deleted (the reset nfet's body is then the substrate), the `qfg` label
deleted, one plate deleted with its via3, the cut-off n-well bridged to the `vdd` well, the reset's first drain
moved onto `in` (its via removed and its strip run down onto the source comb), and the reset's first or last
finger made 5 nm longer. So do maps that drop the quasi-floating flag or the device list, drop one device,
misplace one by 2 nm (1 nm passes), give the reset a W 2 nm off (1 nm passes), give a stale gate, L or nf (3 on
the reset, 2 on a cut-off pfet), drop a plate, or hold a garbled flag, device list, box, net set, device or W,
or an nf that is missing, 2.5 or 0.
`tests/test_layout_check_qfg.py` runs them.

In the bulk-driven mirror every A and B unit must lie in an n-well that holds that unit alone and whose n-taps
are on `in`, and every n-well that holds only dummies must be tied to `vdd`. The wells are read from the n-well
layer of the GDS, not from the map. The cases (`bd_check_cases.py`, through `generate.py`) are drawn on
`mirror_bd`. Each planted copy fails: the islands of an A and a B unit bridged by n-well, the `vdd` well run
over one A unit's island, and the `vb` label deleted. So do maps that drop `well_islands`, hold it garbled,
or name 1:4. `tests/test_layout_check_bd.py` runs them with the missing and garbled inputs.

The bulk-driven quasi-floating-gate mirror is held to the island rules of the bulk-driven mirror, to the plate
rules with `qfg` over `in`, and to the tie and reset table with `vb` in place of `in` in every column. The
cases (`bdqfg_check_cases.py`, through `generate.py`) are drawn on `mirror_bdqfg`, with the planted edits of the
two mirrors' cases. Each planted copy fails: the islands of an A and a B unit bridged, the `qfg` label deleted
(then checked as the bulk-driven mirror), the `vb` label deleted (then checked as the quasi-floating-gate
mirror), the cut-off n-well bridged to the `vdd` well, the deep n-well deleted, the reset's first drain moved
onto `vb`, and one plate deleted. So do maps that give a cut-off pfet its gate on `in` or the reset its body on
`in`, drop the quasi-floating flag, the island flag, the device list or the plate list, hold a garbled flag,
or name 1:4. `tests/test_layout_check_bdqfg.py` runs them with the missing and garbled inputs.

The comparator's map (generator `satprim.cells.comparator`) lists its four matched rows, each with its own pair
map and the net that each port of the row is tied to. `satprim.check.comparator` runs the pair check on each
row's cell in the comparator's GDS with that net table in place of the port names, so the rows are held to
the pair's own table (ABBA repeated with a dummy at each end, the centroids and the closed, contacted ring) on
the comparator's labels. A net table that is missing, lacks a port or leaves two devices of a row alike is
refused. The cases (`comparator_check_cases.py`, through `generate.py`) are drawn on the comparator. Each
planted copy fails: the load drawn AABB repeated, the pair drawn ABAB repeated, the bottom side of the pair's
ring deleted, and the load's `d2` label deleted. So do maps that drop the load row, its net table or the
mirror, give the pair row another row's cell, leave two load devices alike, name another generator or are
garbled. `tests/test_layout_check_comparator.py` runs them with a missing GDS.

### Repeated shapes

No GDS file that `make gds` writes may draw anything twice at the same place in one cell. Such a repeat
passes DRC and LVS, which merge the shapes, but it hides a drawing error and inflates every count
taken from the shapes. `satprim.check.repeats.repeated_shapes(GDS)` lists every repeat, cell by cell:

| repeat | when |
|---|---|
| shape | same layer and datatype, exactly the same outline, whether drawn as a box, a polygon or a path |
| label | same layer and datatype, same text, same position and orientation |
| instance | same child cell and transformation, and for an array the same counts and steps |

Each cell is compared on its own, so a shape that a child cell also draws at the same place is not a
repeat, and neither are shapes that only overlap. A missing, empty, truncated or garbled file, or one that
holds no cell, raises `UnreadableGds`. We count identical instances because each one draws the whole child
again.

`tests/test_repeats.py` runs the generators of the Makefile's `gds` target into a scratch folder to learn
which files they write, then checks every one of those files, and any other GDS file, in `build/gds/` and
`tests/cases/`. It fails if a file is missing or the list is empty. The layout check's own garbled case
(`tests/cases/check/gds_garbled.gds`) must be refused as unreadable. The planted cases are drawn on a small
pfet in the test: a via drawn twice and three times, a met1 box drawn again as a polygon, a label and an
instance drawn twice (all found), and the same via moved by one database unit in each direction, the same
box on another layer or in another cell, and a label or an instance moved by one unit (none found).

### Tap check

Neither DRC deck of signoff flags a p+ tap closer than difftap.11 (0.13 um) to n-well: a copy of `mirror_gd`
whose substrate ring's p-tap stood 0.03 um from the n-well ring passed both. `python -m satprim.check.taps GDS
CELL` stands in for the rule. It takes every tap under psdm, prints one PASS line, or one FAIL line with the
number of places and the first four, and exits 1 on a FAIL, a missing or unreadable GDS, a missing cell or a
cell without a p+ tap. `make check-layout` runs it on every block, and `tests/test_taps_check.py` holds it to a
tap at the rule and one grid step inside it, the broken inputs and the planted `guard_ring_spacing` copy.

## Testbenches

Every mirror runs the same three testbenches, and `mirror_qfg` and `mirror_bdqfg` a fourth, typed out per cell by `python -m satprim.benches` (or
`make benches`) from the templates in `xschem/templates/`. The copies `xschem/tb_CELL_BENCH.sch` are
committed, and `tests/test_benches.py` fails when one differs from what the generator writes, so edit the
templates and run the generator. Each deck feeds the cell from `{vdd}`, runs one thread and prints
`name = number` lines.

| bench | runs | figures |
|---|---|---|
| `dc` | Vout swept from 0.2 to 0.6 V at Iin = 10 uA, an operating point at Vout = 0.4 V, Iin at 9.9 and 10.1 uA | `copy_error_pct`, `ratio_pct`, `idd_ua`, `vin_mv`, `rin_dc_kohm` |
| `ac` | .ac from 10 Hz to 1 GHz with an AC current on `in`, .ac at 10 Hz with an AC voltage on `out` at 0.2, 0.4 and 0.6 V, DC slopes at the same levels, a 1 % input step | `rin_kohm`, `lf_gain` and `k` at the reference frequency (1 kHz), `bw_mhz` against `lf_gain`, `rout_mohm`, `rout_dc_mohm`, `rout_agreement_pct`, `bw_step_mhz`, `bw_agreement_pct` |
| `sink` | the `dc` sweep with Iin drawn by a low-voltage cascode nfet_01v8 mirror fed with 10 uA | `copy_error_pct`, `vin_min_mv`, `vin_mv` |
| `startup` (`mirror_qfg`, `mirror_bdqfg`) | an operating point, then the supply, the sink's 10 uA and Vout ramped from zero in 1 us with `rst` asserted for the first 10 us, over 200 us | `startup_us`, the time after which Iout stays within 1 % and V(in) within 5 mV of the operating point; no figure when the window ends unsettled |

`k` is \|v(gate) / v(in)\|, where the gate net is `in` for `mirror_gd` (so k = 1), `fg` for `mirror_fg` and
`xdut.qfg` for `mirror_qfg` and `mirror_bdqfg`. The decks read nets only, because extraction renumbers every
device, and both quasi-floating mirrors label `qfg` in their top cells so that the name survives extraction.

The copies of `mirror_bd` and `mirror_bdqfg` build the gate bias `vb` from a replica leg of kit devices on the
same `vdd`: one unit of M1 (pfet_01v8_lvt, W = 20 um, L = 5 um) with its gate on `vb` and its body on its
drain, fed with M1's unit current of 2.5 uA. A servo holds the replica's Vsd, which is also its source to well
forward bias, at 0.30 V. It is a B-source that integrates the replica's error onto 1 nF on `vb` (loop unity
gain near 600 kHz), with 10 MOhm to ground and a 0.1 S clamp to 0 V and the supply. In `startup` the replica's
current ramps with the supply. The servo never senses the
mirror, so `vb` is fixed in every analysis, and the `ac` bench prints `vb_coupling_ppm`, \|v(vb) / v(in)\|
at 10 Hz in parts per million. The `dc` bench prints `forward_bias_mv` (Vdd - V(in)), `idd_bias_ua` (the
replica's current, which `idd_ua` includes) and `vb_mv`. The source to well current and the vertical pnp are
device internals, so `python -m satprim.analysis.bulk [mirror_bd | mirror_bdqfg]` gives them from the
schematic netlist.

For `mirror_qfg` the .ac sweep starts at 1 mHz, and the `ac` bench first finds the quasi-floating corner
`qfg_corner_hz`: the coupling is 1 at DC, where the tie holds `qfg` at `in`, and falls to k above the corner,
and for a tie g on a plate C over C + Cgg the squared coupling is (1 + k^2) / 2 exactly at g / (2 pi (C + Cgg)).
The reference frequency is then 1 kHz or ten times the corner, where that is higher. The `dc` bench prints
`qfg_offset_mv`, V(qfg) - V(in) at Vout = 0.4 V. Every `mirror_qfg` deck adds 1 GOhm from `xdut.qfg` to
`in`, for the charge that the reset leaves, and 100 GOhm from `xdut.tie` (the node between the two cut-off
pfets) to `in`, because at the cold corners the cut-off pfets conduct about 1e-16 S and ngspice cannot
resolve those nodes without them. It also holds `rst` at 0 V outside `startup`. The plan had 100 GOhm on
`qfg`, which resolved the schematic netlist, but the extracted netlist needed 1 GOhm before every corner and
every mismatch sample solved without ngspice's transient fallback (`doc/mirror_qfg.md` gives the steps). The
corner at the cold corners is then 19 Hz.

`mirror_bdqfg`'s copies do the same with `vb` as the target: 1 GOhm from `xdut.qfg` to `vb` and 1 GOhm from
`xdut.tie` to `vb` (100 GOhm and 10 GOhm each let mismatch samples fall back to ngspice's transient operating
point and stop 18 mV off after extraction), and
`qfg_offset_mv` is V(qfg) - V(vb). The coupling is then nil at DC and rises to k above the corner, so the `ac`
bench reads `qfg_corner_hz` where it reaches k / sqrt(2) of its value at 100 kHz. The reset in `startup` pulls
`qfg` to `vb` while the servo brings `vb` up.

`mirror_fg`'s copies add the charge network of `fg`, which the cell does not hold: 16.1 GOhm from `fg` to
`in` and 26.5 GOhm from `fg` to `vdd` (100 pS in all, divided as the 5.29 pF of plates and the 3.21 pF of
gate capacitance at tt), and a trapped-charge current out of `fg`. `python -m satprim.analysis.trapped_charge`
(or `make trapped-charge`) solves that current at each sign-off corner on the schematic netlists, so that
V(in) equals `mirror_gd`'s V(in) at Vout = 0.4 V, and writes `xschem/trapped_charge.json`. The generator
turns the table into a B-source that picks the current by `process_index` and, linearly, by temperature, so
every run of a corner holds the same current. The `dc` copy also prints `vin_gap_mv`, the distance of V(in)
from `mirror_gd`'s schematic V(in) at the same corner (the supply less `mirror_gd`'s Vsg, so that it follows
the supply in the crossings at 0.9 V), which our own row `vin_match` holds to 5 mV after extraction. `[spice] options` of `signoff/mirror_fg.toml` sets abstol = 1e-16, because the network's
currents are tens of pA.

### Comparator testbenches

The comparator's two testbenches, `xschem/tb_comparator_dc.sch` and `xschem/tb_comparator_tran.sch`, are
written by hand and not by the generator. Both sink 10 uA out of `ibias`, load `out` with 20 fF and set the
inputs to 0.2 V + vid / 2 and 0.2 V - vid / 2 through two vcvs from one `Vid` source. The decks read nets only.
The layout labels `nb`, `pb`, `tail`, `d1` and `d2` in the top cell, so `v(xdut.d1)` and the others survive
extraction.

| bench | runs | figures |
|---|---|---|
| `dc` | an operating point at vid = 0, vid swept from -30 to 30 mV in 2 mV steps, then over 4.4 mV about that crossing in 0.2 mV steps and over 1 mV about the next in 20 uV steps, an operating point at the offset | `offset_mv`, `stage_gain`, `trip_minus_idle_mv`, `pair_headroom_mv`, `tail_headroom_mv`, `tail_ua`, `tail_target_ua`, `mirror_out_mv`, `idd_ua` |
| `tran` | vid at -50 mV, then +10 mV from 3.001 us, +50 mV from 6.001 us and -10 mV from 9.001 us, to 12 us, at most 20 ns a step between the input's corners | `delay_rise_ns`, `delay_fall_ns`, `delay_ns`, `decides` |

| figure | definition |
|---|---|
| `offset_mv` | vid where `out` rises through 0.5 V |
| `stage_gain` | the fall of V(d2) from vid = offset - 0.2 mV to offset + 0.2 mV, over 0.4 mV |
| `trip_minus_idle_mv` | V(d2) where `out` crosses 0.5 V (the inverter's trip point) less V(d2) at vid = 0 |
| `pair_headroom_mv` | Vsd - vdsat of one pair unit on the `inn` side, at the offset |
| `tail_headroom_mv` | Vsd - vdsat of one tail unit, at the offset |
| `tail_ua` | eight times the tail unit's drain current, beside `tail_target_ua` = 10 |
| `mirror_out_mv` | V(nb), `mirror_gd`'s output, at vid = 0 |
| `idd_ua` | the cell's supply current at vid = 0 |
| `delay_rise_ns`, `delay_fall_ns` | from the end of the step to +10 mV (or -10 mV) to the crossing of `out` through half the supply (0.5 V at 1.0 V) |
| `delay_ns` | the larger of the two |
| `decides` | 1 when `out` is above 0.9 of the supply at 5.99 us and below 0.1 of it at 11.99 us, else 0; at the specification's 1.0 V these are 0.9 V and 0.1 V, and at the 0.9 V crossings 0.81 V and 0.09 V |

Vdsat is a device internal, so the `dc` deck holds two kit replicas of its own, a pair unit (W = 20 um,
L = 1.5 um) and a tail unit (W = 20 um, L = 4 um), with the same junction terms as the cell's units. Their
terminals are vcvs copies of the cell's nets, which load nothing, and their own supply `Vrep` keeps them out of
`idd_ua`. ngspice accepts a top-level element on a node inside `xdut`, such as `xdut.d1`. xschem, however,
exits non-zero on a drawn net that reaches only input pins, as a label `xdut.d1` on a vcvs input does, so the
copies and the replicas are lines of the code block. Each deck computes every figure first and prints them
all with one `print` at the end (the `dc` deck gathers them from its three plots). A measure that fails (an
`out` that never crosses 0.5 V, or a missing net) therefore leaves ngspice errors and no figure at all. `tests/test_comparator_benches.py` holds
each measurement to stand-in cells whose figures are known by hand, and `tests/test_comparator_hand.py`
compares the gain, the trip shift and the pair headroom at tt with the device internals.

## Hand analysis

`satprim/analysis/hand.py` evaluates the small-signal expressions of "Low Power Circuit Design Techniques: A
Survey" (section III, A to E, and the body-effect relation of section II, eq. 3) for each mirror at each
sign-off corner, and checks each one against a second simulation of the same schematic netlist.

The operating point comes from the `dc` bench's circuit with a `.control` block of our own, which prints gm,
gds, gmbs and the capacitances of M1 and M2 (each the sum of its four units) and of the cut-off pfet XMT2, and
then lists XM1a's model with `showmod`. Cgs is -cgs as ngspice prints it, and Csb is -cbs plus the source
junction's capbs. The plates are the kit's MIM density at the corner times the eight drawn plates with the
model's growth, so k = C / (C + Cgg) and k1 adds XMT2's gate-to-drain capacitance. eta takes K1, K2, KT2, NDEP
and PHIN of the bin that `showmod` lists, with its L, W and LW terms, and Phis as BSIM4 computes it at TNOM.
The simulated figures come from the `ac` bench's circuit: Rin, the low-frequency gain and the coupling at the
reference frequency (1 kHz, or ten times the quasi-floating corner), Rout with the AC source moved to `out` at
the same frequency, the pole where the current gain is 3 dB under its low-frequency value, and eta as gmbs / gm
of M1 from `.op`.

```
python -m satprim.analysis.hand [CELL ...]
```

prints a markdown table per cell of hand and simulated figures at every corner. `analyse(cell, corner)` and
`simulate(cell, corner)` return the same figures as dicts for the study table, with None for k and k1 where a
mirror has no plates or no cut-off pfet. `tests/test_hand_analysis.py` holds every expression within 15 % of
its simulation at tt. These are the figures at tt (hand / simulated):

| mirror | Rin (kOhm) | Rout (MOhm) | gain | pole (MHz) | k or k1 | eta |
|---|---|---|---|---|---|---|
| `mirror_gd` | 9.754 / 9.761 | 3.104 / 3.106 | 0.9995 / 0.9964 | 6.519 / 5.963 | | 0.3102 / 0.2361 |
| `mirror_fg` | 15.67 / 15.69 | 3.104 / 3.105 | 0.9995 / 0.9945 | 5.961 / 5.928 | 0.6212 / 0.6210 | 0.3102 / 0.2361 |
| `mirror_qfg` | 15.67 / 15.68 | 3.104 / 3.105 | 0.9995 / 0.9945 | 5.960 / 5.915 | 0.6211 / 0.6212 | 0.3102 / 0.2361 |
| `mirror_bd` | 36.19 / 36.21 | 3.337 / 3.339 | 1.019 / 0.9692 | 5.472 / 2.687 | | 0.4019 / 0.2836 |
| `mirror_bdqfg` | 12.07 / 11.14 | 3.337 / 3.336 | 1.019 / 1.004 | 5.975 / 6.503 | 0.5955 / 0.6707 | 0.4019 / 0.2836 |

Six expressions miss and are listed in `signoff/pending` with their causes. Every eta misses by 31 to 42 %,
although the hand figure matches ngspice's own threshold slope dVth/dVbs within 0.5 %, because the BSIM4 current
does not move with body bias through the threshold alone. The survey's bulk-driven pole leaves out the
gate-to-body capacitance and comes out twice the simulated one. `study/hand_analysis/side_calculations.py`
reproduces both findings. Away from tt, note that the bulk-driven mirrors' Rin and gain drift at the hot corners
(Rin 11 to 12 % high, gain 20 to 24 % high for `mirror_bd`), where the forward-biased source junctions conduct
(with their conductance on `in`, both come within 0.1 % at ff_hot), and the gate-driven pole is 21 % high at ss_cold.

## Layout

| folder | contents |
|---|---|
| `satprim/` | `tech.py` (layers and rule values), `devices/`, `matching/` (guard rings, the common-centroid generator, the placement map reader), `cells/`, `check/` (the layout check and the plate check), `analysis/` |
| `xschem/` | schematics, symbols and testbenches |
| `signoff/` | one configuration per design, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs that we generate, `tests/fixtures/` excerpts of kit files and of sign-off runs |
| `doc/` | design notes (`mirror_gd.md`, `mirror_fg.md`, `mirror_qfg.md`, `mirror_bd.md`, `mirror_bdqfg.md`, `comparator.md`, `matching.md`, `headroom.md`, `crossings.md`, `mismatch_gap.md`), the mirror study (`study.md` and its two plots), the Monte Carlo (`mc.md`) and the before and after extraction figures (`prepost.md`), all generated, the review table and CI times |
| `study/` | scripts of studies run by hand (`study/mismatch/`, see `doc/mismatch_gap.md`, and `study/pair_offset/`, see `doc/matching.md`) |

`make` writes one GDS per cell into `build/gds/cells/` (cleared first), each holding that cell's own shapes
with its children as references only, and merges each top cell with its children into `build/gds/CELL.gds`. Each matched array writes its placement map beside it
(`build/gds/cells/CELL.map.json`), and `satprim.matching.placement.read_map` refuses a missing or garbled
map.
