# mirror_gd: extracted against schematic mismatch sigma

The mismatch row of `mirror_gd` is the sigma of `dc.ratio_pct` (100 Iout/Iin at Vout = 0.4 V, Iin = 10 uA), and
this study runs it at tt only.
On the former 8 um / 4 um units, 300 seeds gave 0.973 % on the extracted netlist against 0.863 % on the
schematic. We find that this gap is sampling noise. The extracted and schematic circuits respond to a given
set of threshold draws identically (to within 0.001 % of ratio per seed), and both draw with the kit's spread.
They only draw *different* values for the same seed, so two 300-seed sigmas scatter independently by about 4 %
each.

## How ngspice hands out the draws

The only mismatch term of `sky130_fd_pr__pfet_01v8_lvt` in the tt_mm section is `delvto`, with one
`AGAUSS(0,1,1)` in the device line of the model subcircuit, scaled by 10.89 mV um / sqrt(W L mult). Every
instance gets its own value, and we read them back with `show m : delvto` after the last analysis. A seed
starts one Gaussian stream, and the instances take its values in netlist order (the first device gets the
first value, and so on). That order explains everything seen so far.

| netlist | devices | stream positions of the eight units |
|---|---|---|
| schematic (both sizes) | 8 | 1 to 8 |
| extracted, 8 um / 4 um (X1 X3 X7 X9 X10 X11 X14 X17) | 24 | 2 4 8 10 11 12 15 18 |
| extracted, 20 um / 5 um (X2 X5 X6 X8 X15 X16 X19 X20) | 24 | 3 6 7 9 16 17 20 21 |

The 16 dummies each take one value, so for a given seed the units of the extracted netlist get other values
than those of the schematic. `set ngbehavior=hsa` changes the stream as well. With and without it the first
instance gets the same value and every later one a different value, so the same extracted deck gives another
sample in plain ngspice. The sign-off does use hsa, which contradicts what we noted earlier. It writes its own
`.spiceinit` (ngspice threads, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa` and the source path) into
`build/signoff/mirror_gd/spice/` and points ngspice at it with `SPICE_USERINIT_DIR`, and each run.log reports
"Compatibility modes selected: hs a". The deck folder holds no `.spiceinit`, which is why the file looked
absent. The kit's own spinit sets hsa too, and gives the same draws as the sign-off's start-up file.

## Results

Every run is at tt with one thread per ngspice run and four runs at a time. The standard error of a sigma is
sigma / sqrt(2 (N - 1)). "Draw spread" is the pooled sample deviation of one unit's `delvto` over the seeds
(kit value 1.925 mV for 8 x 4 um and 1.089 mV for 20 x 5 um). "Noise-free sigma" is the fitted slope of ratio
against the drawn difference (mean of the M2 draws less mean of the M1 draws) times the kit's spread of that
difference. The fit leaves a residual of 0.003 % to 0.005 %, so it holds the whole response.

Former units (8 um / 4 um), built from commit 39d8a64 in `build/mm/old`:

| variant | seeds | N | sigma (%) | SE (%) | draw spread (mV) | noise-free sigma (%) | command |
|---|---|---|---|---|---|---|---|
| sign-off, extracted | 1..300 | 300 | 0.9726 | 0.0398 | | | `signoff sim signoff/mirror_gd.toml dc --corner tt --samples 300 -j 4 --out ../old_so_ext_0` |
| sign-off, schematic | 1..300 | 300 | 0.8626 | 0.0353 | | | same with `--schematic` |
| sign-off, extracted | 10001..10300 | 300 | 0.9428 | 0.0386 | | | same with `--seed 1` |
| sign-off, schematic | 10001..10300 | 300 | 0.8680 | 0.0355 | | | same with `--seed 1 --schematic` |
| sign-off, extracted | 20001..20300 | 300 | 0.9382 | 0.0384 | | | same with `--seed 2` |
| sign-off, schematic | 20001..20300 | 300 | 0.9682 | 0.0396 | | | same with `--seed 2 --schematic` |
| extracted deck as written, sign-off start-up file | 1..300 | 300 | 0.9726 | 0.0398 | 1.971 | 0.884 | `MM_SET=old mc.py ext` |
| same, no hsa (plain) | 1..300 | 300 | 0.8638 | 0.0353 | 1.960 | 0.883 | `MM_SET=old mc.py ext_plain` |
| same, without the lines after .endc | 1..300 | 300 | 0.9726 | 0.0398 | 1.971 | 0.884 | `MM_SET=old mc.py ext_no_tail` |
| extracted, dummies removed | 1..300 | 300 | 0.9532 | 0.0390 | 1.999 | 0.884 | `MM_SET=old mc.py ext_no_dummies` |
| extracted devices only, RC stripped | 1..300 | 300 | 0.9734 | 0.0398 | 1.971 | 0.885 | `MM_SET=old mc.py ext_devices` |
| extracted devices only, no dummies | 1..300 | 300 | 0.9540 | 0.0390 | 1.999 | 0.885 | `MM_SET=old mc.py ext_devices_no_dummies` |
| schematic | 1..300 | 300 | 0.8626 | 0.0353 | 1.999 | 0.883 | `MM_SET=old mc.py sch` |
| schematic, no hsa | 1..300 | 300 | 0.8524 | 0.0349 | 1.943 | 0.884 | `MM_SET=old mc.py sch_plain` |
| schematic, units in the extracted order | 1..300 | 300 | 0.9534 | 0.0390 | 1.999 | 0.884 | `MM_SET=old mc.py sch_ext_order` |
| extracted | 1..2000 | 2000 | 0.8817 | 0.0139 | 1.935 | 0.884 | `MM_SET=old mc.py ext --first 301 --count 1700`, pooled with 1..300 |
| extracted, no hsa | 1..2000 | 2000 | 0.8752 | 0.0138 | 1.940 | 0.883 | `MM_SET=old mc.py ext_plain --first 301 --count 1700`, pooled |
| schematic | 1..2000 | 2000 | 0.8679 | 0.0137 | 1.943 | 0.884 | `MM_SET=old mc.py sch --first 301 --count 1700`, pooled |

Current units (20 um / 5 um):

| variant | seeds | N | sigma (%) | SE (%) | draw spread (mV) | noise-free sigma (%) | command |
|---|---|---|---|---|---|---|---|
| sign-off, extracted | 1..300 | 300 | 0.6571 | 0.0269 | | | `signoff sim signoff/mirror_gd.toml dc --corner tt --samples 300 -j 4 --out build/mm/so_ext` |
| sign-off, schematic | 1..300 | 300 | 0.6480 | 0.0265 | | | same with `--schematic` |
| sign-off, extracted | 20001..20300 | 300 | 0.6362 | 0.0260 | | | same with `--seed 2` |
| sign-off, schematic | 20001..20300 | 300 | 0.7273 | 0.0297 | | | same with `--seed 2 --schematic` |
| extracted deck as written, sign-off start-up file | 1..300 | 300 | 0.6571 | 0.0269 | 1.088 | 0.660 | `mc.py ext` |
| same, hsa alone | 1..300 | 300 | 0.6571 | 0.0269 | 1.088 | 0.660 | `mc.py ext_hsa` |
| same, kit spinit lines | 1..300 | 300 | 0.6571 | 0.0269 | 1.088 | 0.660 | `mc.py ext_kit` |
| same, sign-off start-up file less hsa | 1..300 | 300 | 0.6931 | 0.0283 | 1.096 | 0.660 | `mc.py ext_no_hsa` |
| same, no hsa (plain) | 1..300 | 300 | 0.6931 | 0.0283 | 1.096 | 0.660 | `mc.py ext_plain` |
| same, without the lines after .endc | 1..300 | 300 | 0.6571 | 0.0269 | 1.088 | 0.660 | `mc.py ext_no_tail` |
| same, without them and no hsa | 1..300 | 300 | 0.6931 | 0.0283 | 1.096 | 0.660 | `mc.py ext_no_tail_plain` |
| extracted, dummies removed | 1..300 | 300 | 0.7180 | 0.0294 | 1.131 | 0.661 | `mc.py ext_no_dummies` |
| extracted devices only, RC stripped | 1..300 | 300 | 0.6612 | 0.0270 | 1.088 | 0.664 | `mc.py ext_devices` |
| extracted devices only, no dummies | 1..300 | 300 | 0.7225 | 0.0295 | 1.131 | 0.665 | `mc.py ext_devices_no_dummies` |
| schematic | 1..300 | 300 | 0.6480 | 0.0265 | 1.131 | 0.664 | `mc.py sch` |
| schematic, no hsa | 1..300 | 300 | 0.6404 | 0.0262 | 1.099 | 0.664 | `mc.py sch_plain` |
| schematic, units in the extracted order | 1..300 | 300 | 0.7222 | 0.0295 | 1.131 | 0.665 | `mc.py sch_ext_order` |
| extracted | 1..2000 | 2000 | 0.6693 | 0.0106 | 1.096 | 0.660 | `mc.py ext --first 301 --count 1700`, pooled with 1..300 |
| schematic | 1..2000 | 2000 | 0.6520 | 0.0103 | 1.099 | 0.664 | `mc.py sch --first 301 --count 1700`, pooled |

`mc.py` stands for `python3 study/mismatch/mc.py`, run from the work tree's root. `make_decks.py` makes its decks
from one sample folder of each sign-off run (`so_ext` and `so_sch`, or `old_so_ext_0` and `old_so_sch_0`), and
`analyze.py KEY...` prints the figures above (KEY is VARIANT.FIRST, and `ext.1+301` pools two seed lists).

## Gaps in standard errors

Two sigmas from independent draws differ with a standard error of sqrt(SE1^2 + SE2^2).

| pair | gap (%) | SE of the gap (%) | gap / SE of the gap | gap / SE of the schematic |
|---|---|---|---|---|
| 8 x 4, seeds 1..300, extracted against schematic | +0.110 | 0.053 | 2.1 | 3.1 |
| 8 x 4, seeds 10001..10300 | +0.075 | 0.052 | 1.4 | 2.1 |
| 8 x 4, seeds 20001..20300 | -0.030 | 0.055 | -0.5 | -0.8 |
| 8 x 4, the earlier 0.954 % against 0.824 % (seed base not known, not rerun) | +0.130 | 0.052 | 2.5 | 3.9 |
| 8 x 4, seeds 301..2000 | -0.004 | 0.021 | -0.2 | -0.3 |
| 8 x 4, seeds 1..2000 | +0.014 | 0.020 | 0.7 | 1.0 |
| 8 x 4, seeds 1..300, extracted with hsa against without | +0.109 | 0.053 | 2.0 | 3.1 |
| 20 x 5, seeds 1..300 | +0.009 | 0.038 | 0.2 | 0.3 |
| 20 x 5, seeds 20001..20300 | -0.091 | 0.040 | -2.3 | -3.1 |
| 20 x 5, seeds 301..2000 | +0.019 | 0.016 | 1.2 | 1.7 |
| 20 x 5, seeds 1..2000 | +0.017 | 0.015 | 1.2 | 1.7 |

The old "three standard errors" compared the gap with one sigma's error, although both sigmas carry one.
Against the error of the gap it is about 2. The sign flips between seed bases, and at 2000 seeds the
gap falls to 0.7 (8 x 4) and 1.2 (20 x 5) of its error.

## Checks on the draws

- Every instance draws its own value. Within every sample all 24 (or 8) `delvto` values differ. Three ties
  in the six printed digits (seeds 429, 1337 and 1649) differ in the tenth digit when printed with
  `print @m...[delvto]`.
- The pooled unit spread matches the kit's value in every variant (for example 1.935 mV and 1.943 mV
  against 1.925 mV at 2000 seeds). The standardized draws have a mean within 0.015 of 0 and an excess
  kurtosis within 0.09 of 0, and the lag-one correlation of the drawn difference over seeds stays below 0.1
  in size. No seed list or mode gives a wider or narrower distribution.
- The sign-off's header is the kit's tt_mm section (`MC_MM_SWITCH=1`, `mismatch_factor=1`), and the
  `.param` lines and 100 `signoff_spare` parameters after `.endc` change no draw. With and without them the
  ratio is equal in all 300 seeds at both sizes.
- Our runner (`ext` and `sch`) reproduces the sign-off's ratio in all 300 seeds at both sizes, so the `show`
  line that reads the draws changes nothing.

## What the layout does

Given the same values per unit, the extracted netlist and the schematic agree seed by seed. With the dummies
removed and the schematic units put in the extracted order, the ratio differs by 0.0001 % on average
(spread 0.0007 % at 8 x 4 and 0.0003 % at 20 x 5). Stripping the RC network moves it by 0.0004 % on average
(spread 0.0008 % at 8 x 4 and 0.004 % at 20 x 5). The RC network lowers the sensitivity to the threshold difference by 0.6 % at 20 x 5 (0.857 %/mV
against 0.862 %/mV) and by less than 0.1 % at 8 x 4. The true extracted sigma is therefore about 0.6 % *below*
the schematic's at 20 x 5, far inside the noise of any seed count that we run.

The clearest case is the schematic with its units reordered. The same eight numbers per seed, only moved
between M1 and M2, give 0.863 % or 0.953 % at 8 x 4. Removing the dummies (0.953 %) only reshuffles in the
same way, and shifts nothing.

## Conclusion

The gap is sampling noise. Dummies and the hsa compatibility mode decide which value of a seed's stream
each unit receives, so the extracted, schematic and plain-ngspice runs are independent samples of one
distribution. The seeds 1..300 of the extracted 8 x 4 netlist happened to draw a threshold difference with a
10 % wider spread than the kit's (1.498 mV against 1.361 mV), and the sigma follows it exactly. The noise-free
sigma from the fitted sensitivity is 0.884 % for both netlists at 8 x 4, and 0.660 % (extracted) against
0.664 % (schematic) at 20 x 5. The explanation in `doc/mirror_gd.md` (other values per seed, about 11 % at
40 samples) holds. It is the devices' order in the netlist, not their numbering, that moves the values.

The cause does not lie in the sign-off's own set-up. Its hsa start-up line is the kit's, its tt_mm
parameters are the kit's, and its extra lines after `.endc` change no draw, so no `tool:` row is needed.

## What was run and what was not

Run: everything in the tables, at tt only and on the dc bench only. The current design was extracted with
`signoff run signoff/mirror_gd.toml --only drc,lvs,pex`, and the former one in the same way in `build/mm/old`.

Not run:
- The seed base of the earlier 0.954 % / 0.824 % pair is not known to us, so that pair was not reproduced.
- The "plain" start-up file still holds `set num_threads=1`, to keep one thread per run. A start-up file
  with nothing in it was not run, so that the thread count leaves the draws alone is assumed, not shown.
- The hsa-alone and kit-spinit variants were run at 20 x 5 only.
- We did not find out inside ngspice why hsa assigns the stream differently. We only saw that the first
  instance's value agrees and every later one differs.
- No other corner, no ac or sink bench, and no change to the design, the benches or the documents.
