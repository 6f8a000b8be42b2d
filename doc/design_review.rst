Design review findings
======================

The plan was reviewed once before any design work. A second set of cases came from a later reading of the
plan and the specification, and three more reviews followed the changes to the comparator and the study
mirrors. This table keeps one row per finding with the failing case, its severity, what we changed, and the
test or sign-off run that covers it. Where the part is not built yet, the row names the part that will carry
the cover, and the case stands on ``signoff/pending`` under that part's row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In the quasi-floating-gate mirror, a cut-off pfet with its gate at vdd and its body in the vdd well
       leaks more through its junction than through its channel, so ``qfg`` rises until M1 turns off
       (Iout/Iin of 0.043 at tt).
     - serious
     - Gate, source and its own n-well go on the DC target (``in`` for QFG, ``vb`` for BD-QFG), drain on
       ``qfg``.
     - ``mirror_qfg``: ``tests/test_mirror_qfg_hand.py`` holds \|V(qfg) - V(in)\| under 1 mV at gmin = 1e-15
       at every corner on the schematic netlist (0.9 nV at worst) and fails the planted copies with the tie in
       the vdd well (1.31 mV at ff_hot) and the reset body on the substrate (-16.3 mV at ss_hot). A copy with
       only the tie's gates on vdd is not caught, and is listed under ``misses``. After extraction our own row
       ``qfg_offset`` holds the offset within 1 mV (3.2 uV at worst in ``signoff run signoff/mirror_qfg.toml`` on 2026-12-25).
       ``mirror_bdqfg``: the tie on ``vb``, ``tests/test_mirror_bdqfg_hand.py`` holds \|V(qfg) - V(vb)\| under
       1 mV at gmin = 1e-15 at every corner (1.8 nV at worst) and fails the copy with the reset body on the
       substrate (-34.3 mV at ss_hot). The copy with the tie's gates and n-well on vdd reads 0.73 mV at ff_hot
       and is not caught, because the benches' 1 GOhm on ``tie`` shunts the leak; it is listed under
       ``misses``, and the drawn fault fails the layout check. Our own row ``qfg_offset`` holds -37 uV at worst
       after extraction in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26.
   * - DR-2
     - No fixed ``vb`` makes the bulk-driven mirror copy, because M1's source to well junction is forward
       biased by its own Vsd (0.85 V at ss_cold, ratio 0.21 to 2.4).
     - serious
     - ``vb`` comes from a replica leg that the bench builds from kit devices on the same ``vdd`` source: one
       bulk-driven unit of 20/5 um at M1's unit current of 2.5 uA, gate on ``vb``, body and drain together.
       A bench servo holds the replica's Vsd at 0.30 V (0.25 V broke the copy error, see ST-2) and never
       acts on the mirror's own ``in``, so ``vb`` is fixed in the .ac, step and sweep runs. The replica's
       current is part of ``idd_ua`` and is printed apart as ``idd_bias_ua``.
     - ``mirror_bd``: the replica and its servo in the typed-out benches, ``forward_bias_mv`` (299.9 to
       303.7 mV after extraction) and ``idd_bias_ua`` (2.500 uA, inside ``idd_ua``, which is 22.54 to 22.66
       uA) in ``signoff run signoff/mirror_bd.toml`` on 2026-12-25, and ``ibs_na`` at every corner from the schematic netlist
       (``python -m satprim.analysis.bulk``, ``doc/mirror_bd.md``). ``mirror_bdqfg``: the same replica and servo,
       ``forward_bias_mv`` of 300.2 to 303.1 mV and ``idd_bias_ua`` of 2.500 uA in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26, and
       ``python -m satprim.analysis.bulk mirror_bdqfg``. Both bulk-driven mirrors were signed off again on
       2026-12-26 with the servo integrating onto ``vb`` (``doc/mirror_bd.md``).
   * - DR-3
     - A layout check that compares whole-array centroids cannot tell AABB over BBAA from ABBA over BAAB.
     - serious
     - The check holds its own required pattern per ratio, compares unit by unit, and compares the x
       centroids per row and over the array and the y centroids over the array. The y centroids are not
       compared per column, because every column of ABBA over BAAB holds one A over one B.
     - ``tests/test_layout_check.py`` (cases ``aabb_over_bbaa``, ``aabb_over_baab`` and the centroid cases
       one nm either side of 1 % of the pitch) and the ``abba_to_aabb`` fault of
       ``signoff/mirror_gd.toml``, which passes DRC and LVS and which the check catches on its pattern and
       its row centroids.
   * - DR-4
     - A ring check that trusts the map passes when the ring call is deleted, and empty lists pass the
       same way. A stale ring GDS could survive in a merged file.
     - serious
     - Required rings per cell kind held in the check and found in the GDS as closed, contacted tap loops.
       ``make`` clears ``build/gds/cells/`` first, and the merge reads each child cell by name from its own
       file and fails when one is missing.
     - The merge and the clean-up are built and tested (``test_merge_fails_on_a_missing_child``). The layout
       check finds both rings in the GDS and fails on a removed ring, an open side and too few licons
       (``tests/test_layout_check.py``, among them the substrate ring removed from the GDS but kept in the
       map, and the review's deleted tap bars of mirror_gd), and on empty or missing unit and ring lists.
       The ``guard_ring_deleted`` fault of ``signoff/mirror_gd.toml`` keeps the ring in the map, passes DRC
       and LVS, and is caught by the check.
   * - DR-5
     - The comparator does not decide at ff_hot: the pair is in triode, the tail is starved at ss_cold, and
       the inverter trips 50 to 350 mV away from the first stage's idle level.
     - serious
     - A scaled copy of the load as the inverter's nfet, a tail leg in weak inversion, and a level-shifted
       load if the ff_hot gain is still short. Second review cases 2 and 3 and the review of the comparator
       change (CR-1 to CR-5) replaced these: the tail has its own low-density bias leg, the load runs at
       about 30 nA per square, the inverter pfet takes the bias gate line, and the level-shifted load is
       dropped.
     - The binding ``decides`` row (1 at all seven corners after extraction in ``signoff run signoff/comparator.toml`` on 2026-12-26), our own
       ``decides_mismatch`` row over 40 seeds at ff_hot and ss_cold, and the ``dc`` figures at every corner:
       ``pair_headroom_mv`` 21.0 mV at ff_hot at least, ``tail_headroom_mv`` 42.5 mV at ss_cold at least,
       ``stage_gain`` 5.6 to 36.4 and ``trip_minus_idle_mv`` -0.73 to +3.08 mV (``doc/comparator.md``).
   * - DR-6
     - The QFG coupling capacitor does not fit: k of 0.9 needs 11 pF, and the MIM array fits only 0.82 pF
       in what remains of 4000 um2.
     - serious
     - cap_mim_m3_1 plates over the transistor array, no side above 30 um and about 2600 um2 in all, with the
       array wired on li1 to met2 below them. At the kit's 2.0 fF/um2 (1.78 to 2.23 over the corners) that
       is about 5.2 pF, which gives a simulated k of 0.60 to 0.64 against the 3.2 pF of gate capacitance of
       the drawn units (4 x 20/5 um a device) without growing the cell. The first estimate of 7 pF and
       k = 0.86 was made at the first unit size and without the kit's density.
     - ``mirror_fg`` carries the plates: eight of 16.25 by 20 um (2600 um2 drawn, 5.29 pF in the kit's
       model at tt), with k of 0.621 at tt on the schematic netlist against the hand figure of 0.621 in
       ``tests/test_mirror_fg_hand.py``, and 0.630 at tt and 0.587 (ff_hot) to 0.677 (ss_cold) over the
       corners after extraction in ``signoff run signoff/mirror_fg.toml`` on 2026-12-25, whose stretch
       ``area`` row holds the cell at 3710.2 um2. ``mirror_qfg`` carries the same plates, with k printed by its
       ``ac`` bench as \|v(qfg) / v(in)\| (0.631 at tt, 0.590 to 0.678 over the corners) and its stretch
       ``area`` row met at 3905.0 um2 in ``signoff run signoff/mirror_qfg.toml`` on 2026-12-25.
       ``mirror_bdqfg`` carries the same plates over ``mirror_bd``'s array, with k of 0.628 (ff_hot) to 0.732
       (ss_cold) after extraction and its stretch ``area`` row unmet at 4909.0 um2 in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26 (listed
       under ``misses``). ``doc/study.md`` (``make study``) sets k of the three plated mirrors beside each other, and
       the hand analysis holds k = C / (C + Cgg) within 0.1 % of \|v(fg) / v(in)\| and \|v(qfg) / v(in)\| at tt
       for ``mirror_fg`` and ``mirror_qfg`` (``tests/test_hand_analysis.py``).
   * - DR-7
     - Run one after another, the sign-off simulations, fault runs, extraction and pytest take 49 to 57
       minutes against the 60-minute budget.
     - serious
     - The sign-off runs and pytest are parallel make targets under ``make check``; each fault will have a
       narrow build; schematic corner runs stay outside CI.
     - ``doc/ci_time.md``, renewed at each landing.
   * - DR-8
     - Sourcing 10 uA into the comparator's ``ibias`` puts it at 1.68 V and shuts the tail off.
     - minor
     - The bench sinks 10 uA from ``ibias``.
     - The comparator's ``dc`` bench sinks ``Iin`` out of ``ibias``, and its ``tail_ua`` reads 8.38 to 10.73 uA
       against the target of 10 uA in ``signoff run signoff/comparator.toml`` on 2026-12-26.
       ``test_dc_figures_by_hand`` in ``tests/test_comparator_benches.py`` holds ``idd_ua`` to the 10 uA drawn
       out of ``ibias`` on a stand-in cell, and a copy of the bench with ``Iin`` reversed failed it.
   * - DR-9
     - The kit's mismatch scales with the device's mult, so m=4 without mult=4 gives a sigma of 1.57 %
       against 0.79 %.
     - minor
     - ``mirror_gd.sch`` draws each unit as its own instance (XM1a to XM1d, XM2a to XM2d).
     - ``tests/test_mirror_gd_hand.py`` compares the schematic's 40-sample sigma with the hand estimate
       from the kit's mismatch parameters; the ``mismatch`` row of ``mirror_gd``.
   * - DR-10
     - ngspice reports i(vdd) as about -20 uA, and a lone max met only by being negative fails.
     - minor
     - ``idd_ua`` is printed as -i(vdd) in uA.
     - The ``supply_current`` row, and the hand check of 20 uA at tt in ``tests/test_mirror_gd_hand.py``.
   * - DR-11
     - At ngspice's default tolerance the two-point DC slope differs from .ac by 1.3 to 3.4 % on solver
       noise alone.
     - minor
     - ``reltol=1e-6`` in ``[spice] options`` of every configuration.
     - The ``rout_agreement`` row.
   * - DR-12
     - A fault patch that edits a generator changes nothing unless its entry rebuilds, and
       ``output_w_doubled`` fails LVS, not the copy error, unless the schematic changes too.
     - minor
     - Each fault entry gets a narrow ``build``, and that patch edits both views.
     - The six ``[[fault]]`` entries of ``signoff/mirror_gd.toml`` remake only ``mirror_gd``'s GDS, and the
       four that fail DRC, LVS or a row its netlist too (``python -m satprim.build build/gds mirror_gd`` and
       ``make -B build/netlist/mirror_gd.spice``),
       and ``output_w_doubled`` patches the layout and the schematic alike, so that LVS passes and
       ``spec:copy_error`` fails (102.79 % at ff_hot). ``signoff run signoff/mirror_gd.toml`` runs all six
       faults, and each fails as named (``doc/mirror_gd.md``, Planted faults).
   * - DR-13
     - Magic's resistance extraction can fail on cells with no transistor.
     - minor
     - MIM, resistor and ring test cells are extracted with ``parasitics = "c"``.
     - Not built yet. The ``devices`` and ``matching`` runs, once those cells exist.
   * - DR-14
     - In the bulk-driven mirrors both devices' source to well currents reach ``in`` and ``vdd``, so the
       ratio and ``idd_ua`` include them.
     - minor
     - ``ibs_na`` is printed beside both.
     - ``mirror_bd``: the source to well current at every corner from the schematic netlist (0.085 nA at tt,
       128 nA at ff_hot, ``doc/mirror_bd.md``), checked against the wells' terminal current in
       ``tests/test_bulk.py``. ``mirror_bdqfg``: the same figures to four digits from ``python -m
       satprim.analysis.bulk mirror_bdqfg`` (``doc/mirror_bdqfg.md``), and the same test at ff_hot.
   * - DR-15
     - The mirror's area from real rule values is about 1400 um2, not 1000.
     - minor
     - None needed; it still closes against 4000 um2.
     - The ``area`` row of ``mirror_gd`` (3710.2 um2 as drawn at W = 20 um, L = 5 um, 1472.5 um2 at the
       first size of W = 8 um, L = 4 um).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - The planned 1:4 pattern ABBBBA holds two A units for four B units in every row, so it copies 1:2,
       and a check built from the same table passes it.
     - Fixed. The generator draws 1:4 as BBABB over BBABB and refuses ABBBBA as a 1:2 pattern, and the
       layout check holds the same pattern in its own table and counts each device's units against the
       named ratio.
     - ``tests/test_centroid_ratio.py``, the ``abbbba_at_1to4`` case of ``tests/test_layout_check.py``,
       ``tests/test_mirror_1to4_hand.py`` (the tt ratio against a hand figure that a 1:2 array misses by
       half) and the ``ratio_error_1to4`` row of ``signoff/matching.toml``.
   * - 2
     - The inverter's pfet has its gate on the first stage's output, so its Vsg swings 0.26 V across the
       corners and no single width balances the scaled nfet at both ends.
     - Fixed in the comparator. The inverter pfet MPi has its gate on the bias gate line ``pb`` and is sized
       (10/4 um) to carry the current of the scaled nfet MNi at balance.
     - ``trip_minus_idle_mv`` of -0.73 to +3.08 mV over the corners in ``signoff run signoff/comparator.toml`` on 2026-12-26, and the hand check of its value
       at tt (0.302 mV against 0.303 mV) in ``tests/test_comparator_hand.py``.
   * - 3
     - The tail's gate is on the gate line of ``mirror_gd``, so its current density and Vdsat are those of
       M1 whatever its width, and it cannot reach weak inversion.
     - Holds for the plan. See ``doc/headroom.md`` for the sizes that were simulated. Widening M1 and M2
       within the 4000 um2 area does not bring them into weak inversion, so the plan now feeds the tail from
       a separate bias leg of drawn devices at a lower current density, mirrored from ``mirror_gd``, and
       makes the pair wide.
     - The comparator's bias leg (``doc/comparator.md``) and our own rows ``tail_headroom`` (42.5 mV at
       ss_cold, at least 25 mV) and ``pair_headroom`` (21.0 mV at ff_hot, at least 0) in ``signoff run signoff/comparator.toml`` on 2026-12-26.
   * - 4
     - A comparator with a systematic offset of +9 mV and a sigma of 3 mV passes ``decides`` (run without
       mismatch) and the ``offset`` sigma row, yet fails at +10 mV in a third of parts.
     - Fixed in the comparator. Our own binding row ``decides_mismatch`` runs the ``tran`` deck over the
       40 fixed seeds at ff_hot, where the systematic offset is largest after extraction (+0.13 mV), and at
       ss_cold, the next largest.
     - ``decides_mismatch`` in ``signoff run signoff/comparator.toml`` on 2026-12-26: every sample decides, the lowest high level at ff_hot is 0.978 V.
   * - 5
     - A live ``vb`` servo in the bulk-driven benches holds ``in`` still during ``ac`` and the step, so
       Rin, the bandwidth and the step agreement are the servo's.
     - Fixed for ``mirror_bd`` in the form of the replica leg (DR-2): the servo senses the replica and never
       ``in``, so ``vb`` is fixed in the .ac, step and sweep runs, and the replica carries its own mismatch.
       ``mirror_bdqfg`` uses the same replica.
     - ``mirror_bd``: the ``vb_coupling`` row in ``signoff run signoff/mirror_bd.toml`` on 2026-12-26 and the
       test of a servo on ``in`` (SI-4). ``mirror_bdqfg``: its own ``vb_coupling`` row (0.026 ppm at worst in
       ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26).

Design check of mirror_gd over its output range
-----------------------------------------------

These came from the project's own ac deck run on the extracted netlist of the first size (W = 8 um,
L = 4 um) with Vout moved, after that size had passed sign-off at one bias point.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 6
     - Rout was measured at Vout = 0.4 V only. At 0.6 V M2 kept about 137 mV above its vdsat, and Rout fell
       to 0.705 MOhm at ff_hot and under 1 MOhm at all three hot corners.
     - Fixed. The ``ac`` bench prints Rout and its agreement at 0.2, 0.4 and 0.6 V and reports the least
       Rout and the worst agreement. The units went to W = 20 um, L = 5 um, and the least Rout after
       extraction is now 1.42 MOhm at 0.6 V, ff_hot.
     - The ``rout`` and ``rout_agreement`` rows of ``signoff/mirror_gd.toml``, and
       ``test_rout_takes_the_least_and_agreement_the_worst_level``, which puts the least Rout at either
       end.
   * - 7
     - The mismatch row ran at tt only, and the 40-seed sigma after extraction was 1.24 % at ss_cold
       against 0.98 % at tt.
     - Fixed in the locked limits. The mismatch row runs at all seven corners, and the larger units bring
       the worst to 0.72 % at ss_cold.
     - The ``mismatch`` row of ``signoff/mirror_gd.toml``.
   * - 8
     - The input was fed by an ideal current source. With a 1:1 nfet_01v8 sink of 8 um by 4 um units,
       V(in) was 142 mV at ss_cold and Iout 6.5 % low.
     - Fixed. The ``sink`` bench feeds ``in`` from a low-voltage cascode nfet_01v8 mirror of kit devices,
       and its copy error is a row of our own. The lower Vsg of the larger units leaves the sink 195 mV at
       ss_cold, and its worst copy error is 2.39 %. At 0.9 V the sink has 101 mV left and misses by 9.94 %
       (a listed miss, see ``doc/crossings.md``).
     - The ``sink_copy_error`` row of ``signoff/mirror_gd.toml`` and
       ``test_sink_bench_against_the_sink_alone``.
   * - 9
     - Each source strip, B drain, dummy drain and supply bus hung on one via, so one open via lost a unit
       (a 25 % error in one device).
     - Fixed. Every one of them now lands on two vias.
     - ``test_every_array_connection_lands_on_two_vias``, which counts the vias of each connection in the
       GDS, and the DRC and LVS of ``signoff/matching.toml`` at the corners of the generator's range.

Review of the comparator change
-------------------------------

After the tail moved to its own bias leg, the comparator was worked through schematic runs at Vcm = 0.2 V
with a 20 fF load and the first mirror size (4 units of 8/4 um). The comparator is now built, and each row
names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The headroom study held the pair's drains at 0 V, but they sit at the load's Vgs (0.42 to 0.58 V at
       ff_hot). With a load of 1.25 uA per square the pair is 129 mV into triode, the first-stage gain is
       0.25 and ``out`` reaches only 0.64 V at +10 mV.
     - serious
     - The load runs at about 30 nA per square or less (4 x 40/0.5 um a side gave +41 mV of margin and a
       gain of 17.8), and the budget holds V(load) against Vcm + Vsg(pair) - Vdsat(pair) at ff_hot with the
       real load in place.
     - Our own ``pair_headroom`` row (21.0 mV at ff_hot) and ``stage_gain`` (5.6 at ff_hot) in ``signoff run signoff/comparator.toml`` on 2026-12-26, with the
       load at 8 units of 20/1 um a side (31 nA per square), and the hand checks of both at tt in
       ``tests/test_comparator_hand.py``.
   * - CR-2
     - The level-shifted load fallback puts the pair's drains at 0.02 to 0.15 V, so the inverter nfet whose
       gate sits on that node stays off and ``out`` stays at 0.998 V for -10 mV at all seven corners.
     - serious
     - The fallback is dropped.
     - The comparator's binding ``decides`` row, 1 at every corner in ``signoff run signoff/comparator.toml`` on 2026-12-26.
   * - CR-3
     - The inverter nfet's gate grows with the low-density load, and K = 2 gave 229 to 330 ns of delay.
     - serious
     - K of 1 or less (96 to 186 ns at every corner with ``decides`` held), and a delay budget from the
       charge on that gate over the pair's current difference at 10 mV.
     - The comparator's stretch ``delay`` row with K = 1/8: 171.6 to 231.5 ns after extraction in ``signoff run signoff/comparator.toml`` on 2026-12-26,
       missed at four corners and listed in ``signoff/pending``. The budget in ``doc/comparator.md`` gives
       207 ns at tt against 208.7 ns simulated, most of it the drains and wiring on ``d2``.
   * - CR-4
     - The 40-seed decides check had no threshold, and at ff_hot, the lowest-gain corner, the worst seed
       (+6.44 mV) reached only 0.86 V at +10 mV.
     - serious
     - ``decides`` means ``out`` above 0.9 V for +10 mV and below 0.1 V for -10 mV, and the seeds run at
       ff_hot as well as at the corner of largest systematic offset.
     - Our own row ``decides_mismatch`` (second review, case 4) in ``signoff run signoff/comparator.toml`` on 2026-12-26: at ff_hot the seeds' offsets spread
       from -2.38 to +2.59 mV and the lowest high level is 0.978 V.
   * - CR-5
     - The tail leg's nfet diode put ``mirror_gd``'s output at 0.61 to 0.70 V at five corners, outside its
       0.2 to 0.6 V range, and the tail carried 8.0 uA against 10 uA at ss_cold.
     - minor
     - A lower-density nfet diode in the leg (W/L = 320/1 at 10 uA held the output at 0.567 V at ss_cold and
       0.386 V at ff_hot on the schematic), and ``tail_ua`` printed beside its target.
     - Our own ``mirror_out`` row (424.8 to 592.2 mV, inside 200 to 600 mV) with MNd at 8 units of 20/1 um,
       and ``tail_ua`` beside its target, in ``signoff run signoff/comparator.toml`` on 2026-12-26.

Review of the study plan
------------------------

When the four study mirrors took ``mirror_gd``'s drawn units (4 x 20/5 um a device), the study part of the
plan was worked through schematic runs on the kit's models at the seven corners, with junction areas on every
device and gmin = 1e-15. ``mirror_gd`` itself held every row there. None of the study mirrors is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ST-1
     - Every bench starts from an operating point with V(qfg) = V(in). From a 1 us supply ramp with a real
       nfet sink, the QFG mirror at ss_cold gave Iout of 3.16 uA at 100 us, 7.99 uA at 1 s and 9.18 uA at
       30 s.
     - serious
     - A reset switch from ``qfg`` to its DC target on a reset port ``rst``, asserted for the first 10 us of
       the ramp, and a ``startup`` bench with no operating-point start.
     - ``mirror_qfg``: the ``startup`` bench and our own row ``startup`` (1.09 to 5.79 us after extraction in
       ``signoff run signoff/mirror_qfg.toml`` on 2026-12-25), and a test of the same bench at ss_cold with ``rst`` never asserted, which ends unsettled
       (Iout 4.80 uA at 100 us, ``tests/test_mirror_qfg_hand.py``). The reset switch had to be widened to
       4 um to settle at the hot corners (``doc/mirror_qfg.md``). ``mirror_bdqfg``: its ``startup`` bench and
       row (1.15 to 2.43 us after extraction in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26), and the same test without ``rst`` at ss_cold.
       Its reset's source is ``vb``, so the switch is an nfet_01v8_lvt of 8 um at 0.35 um, and the replica's
       servo integrates onto ``vb`` to settle within the reset (``doc/mirror_bdqfg.md``).
   * - ST-2
     - With the bulk-driven servo target at 0.25 V, M1 sits at the edge of saturation (vdsat 0.18 to 0.20 V
       at 125 C), and the worst copy error over Vout 0.2 to 0.6 V was 2.92 to 3.83 %, over 3 % at five
       corners.
     - serious
     - The target is 0.30 V (0.93 to 2.19 % at all seven corners; 0.35 V gave 3.57 % at ff_hot).
     - ``mirror_bd``: the replica servo at 0.30 V, ``forward_bias_mv`` in the ``dc`` bench and the
       ``copy_error`` row (0.94 to 2.15 % in ``signoff run signoff/mirror_bd.toml`` on 2026-12-26).
       ``mirror_bdqfg``: the same target and row (0.94 to 2.15 % in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26).
   * - ST-3
     - With an ideal input sink, the FG charge network without trapped charge put V(in) at -0.301 V at
       ss_cold with Iout at 9.76 uA, a pass.
     - serious
     - The trapped-charge current is solved once per corner to put V(in) at ``mirror_gd``'s level and then
       held fixed. Every variant runs the real-sink ``sink`` bench and prints ``vin_mv``.
     - ``mirror_fg``: ``tests/test_trapped_charge.py`` holds V(in) of the solved charge within 5 mV of
       ``mirror_gd``'s at every corner on the schematic netlists, and ``signoff run
       signoff/mirror_fg.toml`` runs the ``sink_copy_error`` row and prints ``vin_mv`` after extraction.
       The other variants will carry the same row and figure.
   * - ST-4
     - The bulk-driven mirror's low-frequency gain is 0.83 to 0.97, so its -3 dB point depends on the
       reference: 1.59 MHz at ff_hot against an absolute 0.707, 2.68 MHz against its own low-frequency gain,
       and 2.57 MHz from a 1 % step.
     - serious
     - Bandwidth is taken relative to the gain at the reference frequency, which the ``ac`` bench prints as
       ``lf_gain`` (see SI-2 for the reference frequency).
     - The shared ``ac`` bench (``bw_mhz`` against ``lf_gain``), and the ``bw_agreement`` row of ``mirror_bd``
       (0.14 to 0.77 % in ``signoff run signoff/mirror_bd.toml`` on 2026-12-26, with ``lf_gain`` from 0.830 to
       0.984). ``tests/test_mirror_bd_hand.py`` compares the step and .ac bandwidths at tt on the schematic
       netlist. ``mirror_bdqfg``: ``bw_agreement`` of 5.17 to 5.83 % with ``lf_gain`` from 0.962 to 1.006 at
       1 kHz in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26.
   * - ST-5
     - The cut-off pfet conducts 2.04 uS (0.42/0.35 um) or 18 nS (0.42/5 um) at ff_hot against 3.8e-16 S at
       ss_cold, so the quasi-floating corner is 38 kHz or 340 Hz, and Rin at 1 kHz is the gate-driven
       value (11.9 kOhm against about 20 kOhm).
     - serious
     - The cut-off device is made long or stacked until g / (2 pi C(qfg)) stays below 100 Hz at ff_hot, the
       QFG small-signal figures are taken at the reference frequency, at least a decade above the corner,
       and the corner is printed.
     - ``mirror_qfg``: two 0.42/20 um pfets in series, ``qfg_corner_hz`` from the ``ac`` bench at every corner
       and our own row ``qfg_corner`` at 100 Hz or less (68.2 Hz at ff_hot in ``signoff run
       signoff/mirror_qfg.toml`` on 2026-12-25), and the hand figure at ff_hot in
       ``tests/test_mirror_qfg_hand.py`` (70.4 Hz against 70.6 Hz on the schematic). ``mirror_bdqfg``: the
       same tie on ``vb``, its own ``qfg_corner`` row (77.7 Hz at ff_hot in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26), and the hand
       figure at ff_hot in ``tests/test_mirror_bdqfg_hand.py`` (80.40 Hz against 80.42 Hz on the schematic).

Review of the study work items
------------------------------

Before the study mirrors were handed out, their work items were worked through schematic runs at the
process corners, on a QFG model of 4 x 20/5 um a device with three 30 x 29 um MIM plates, a 0.42/17 um
cut-off pfet, an nfet reset switch and the project's cascode sink. ``mirror_fg`` and ``mirror_qfg`` have
been built since.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SI-1
     - Read as the time to settle within 1 % of the window's last value, a QFG mirror without reset at
       ss_cold, stuck at Iout = 3.72 uA with V(in) at 25 mV, read 0.04 us and passed the 100 us row.
     - serious
     - ``startup_us`` is read against the deck's own DC operating point (Iout within 1 % and V(in) within
       5 mV), and a window that ends unsettled prints no figure, so the row fails.
     - ``mirror_qfg``: ``startup_us`` is read against the deck's own operating point and prints nothing for an
       unsettled window (``tests/test_bench_measures.py`` runs both cases on a stand-in, and
       ``tests/test_mirror_qfg_hand.py`` runs the cell without its reset). ``mirror_bdqfg``: the same bench
       and reading, and ``tests/test_mirror_bdqfg_hand.py`` runs it without its reset at ss_cold.
   * - SI-2
     - The two-point DC Rin of a quasi-floating mirror is that of its DC tie: 9.82 kOhm for QFG against
       15.70 kOhm from .ac at 1 kHz at tt, and 36.4 kOhm for BD-QFG against 11.14 kOhm. At ff_hot the BD-QFG
       gain is 0.855 at 10 Hz against 0.970 at 1 kHz.
     - serious
     - ``rin_kohm``, ``lf_gain`` and ``k`` come from .ac at 1 kHz, or ten times the quasi-floating corner
       where that is higher, for every mirror. The bandwidth is taken against that gain, and the DC value
       is printed as ``rin_dc_kohm`` only.
     - The shared ``ac`` and ``dc`` benches, typed out from one template per bench for ``mirror_gd`` and
       ``mirror_fg`` so far, and ``tests/test_bench_measures.py``, whose floating-gate stand-in (gain of
       0.49) checks ``k``, ``lf_gain``, ``rin_kohm`` and ``bw_mhz`` against its own gain by hand. For
       ``mirror_qfg`` the ``ac`` bench finds its corner and reads the figures at 1 kHz or ten times the corner
       (stand-ins at 10 and 500 Hz in the same test), and after extraction gives Rin of 15.57 kOhm at 1 kHz
       against a DC value of 9.84 kOhm at tt. ``mirror_bdqfg``'s ``ac`` bench finds its rising corner and
       gives Rin of 11.15 kOhm at 1 kHz against a DC value of 36.53 kOhm at tt, and ``lf_gain`` of 0.962 at
       ff_hot, after extraction in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26. The study table (``doc/study.md``, ``make study``)
       reads Rin from ``rin_kohm`` only.
   * - SI-3
     - An ``@m`` probe of M1's cgg in the signed-off ``dc`` deck stops ngspice with "no such device or model
       name", because extraction renumbers every device, and a run with an ngspice error is void.
     - serious
     - Extracted decks read nets only. ``qfg`` is labelled in the top cell, ``k`` is \|v(qfg) / v(in)\| from
       .ac, and the source to well current ``ibs_na`` comes from schematic runs.
     - ``mirror_fg``'s decks read nets only (``k`` is \|v(fg) / v(in)\| on its ``fg`` port), and its
       hand check of k reads cgg from its own schematic deck (``tests/test_mirror_fg_hand.py``). ``mirror_qfg``
       labels ``qfg`` and ``tie`` in its top cell, and its decks read ``v(xdut.qfg)`` and tie their
       resistors to those nets after extraction, and so do ``mirror_bdqfg``'s. The source to well current of
       ``mirror_bd`` and ``mirror_bdqfg`` comes from their schematic netlists (``python -m
       satprim.analysis.bulk``). The hand analysis (``python -m satprim.analysis.hand``) reads gm, gmbs and the
       capacitances from its own .op decks on the schematic netlists.
   * - SI-4
     - Comparing the replica's ``vb`` with a servo on ``in`` cannot catch a servo on ``in``: both give
       vb = 0.45308 V at tt, 3 uV apart.
     - serious
     - The ``ac`` deck prints \|v(vb) / v(in)\| at 10 Hz, held below 1e-3, and a test holds ``lf_gain`` at tt
       within 5 % of gmb2 / (gmb1 + gds1) from a schematic operating point.
     - ``mirror_bd``: our own row ``vb_coupling`` (at most 1000 ppm, 0.039 ppm at worst in ``signoff run signoff/mirror_bd.toml`` on 2026-12-25), and
       ``tests/test_mirror_bd_hand.py``, which holds ``lf_gain`` at tt within 5 % of gmb2 / (gmb1 + gds1)
       (0.9693 both) and runs a copy of the deck with its servo on ``in``, which breaks both (4.2e10 ppm, gain
       1.0197). ``mirror_bdqfg``: its own ``vb_coupling`` row (0.026 ppm at worst in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26).
   * - SI-5
     - A reset nfet in the substrate leaks 13 pA from ``qfg`` at 125 C against a cut-off conductance of
       0.11 nS at ss_hot. V(qfg) fell to 28 mV with V(in) at 0.976 V and Iout at 108 uA at ss_hot, and
       BD-QFG failed the same way. A pfet switch cannot close at ss_cold (237 mV left at release).
     - serious
     - Every junction on ``qfg`` sits at the DC target: the reset nfet is drawn in an isolated p-well (deep
       n-well) with its body on the target.
     - ``mirror_qfg``: the reset nfet in an isolated p-well over a deep n-well, matched by LVS in ``signoff run signoff/mirror_qfg.toml`` on 2026-12-25,
       ``qfg_offset_mv`` in the ``dc`` bench at every corner (3.2 uV at worst), and the planted copy with the
       switch's body on the substrate, which the DR-1 test fails (-16.3 mV at ss_hot). ``mirror_bdqfg``: its
       reset in a p-well on ``vb`` over a deep n-well, matched by LVS in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26, and the planted copy
       with its body on the substrate (-34.3 mV at ss_hot in ``tests/test_mirror_bdqfg_hand.py``).
   * - SI-6
     - The tie conducts 1e-15 S or less at the cold corners, below what ngspice resolves, so the same QFG
       netlist at ss_cold gave V(qfg) - V(in) of -26, +64 and +877 mV for gmin of 1e-15, 1e-17 and 1e-19,
       and BD-QFG at ss_cold solved to a false state with Iout at 0.56 uA.
     - serious
     - Every QFG bench adds 100 GOhm from ``qfg`` to its target, standing for the charge that the reset
       leaves, and sets abstol = 1e-16.
     - ``mirror_fg``'s charge network is 100 pS in all with abstol = 1e-16, and
       ``tests/test_trapped_charge.py`` holds its V(in) within 1 mV between gmin of 1e-12 and 1e-15 at
       every corner. At 10 pS the schematic was resolved, but on the extracted netlist ngspice left 46 fA
       unbalanced at ``fg`` (its wiring has resistors of 2.8 milliohm) and V(in) came out 3.4 to 11.4 mV
       off. The own row ``vin_match`` of ``signoff/mirror_fg.toml`` now holds V(in) after extraction within
       5 mV of ``mirror_gd``'s. ``mirror_qfg``'s benches tie ``qfg`` to ``in`` through 1 GOhm, not 100 GOhm,
       and the node between its tie pfets through 100 GOhm, because on the extracted netlist 100 GOhm left
       V(qfg) 92 mV off at ss_cold and 10 GOhm still let 3 of 280 mismatch samples fall back to a false
       state (``doc/mirror_qfg.md``). ``tests/test_mirror_qfg_hand.py`` holds V(qfg) - V(in) and V(in)
       within 1 mV between gmin of 1e-12 and 1e-15 at every corner, and our own row ``qfg_offset`` holds the
       extracted offset within 1 mV (3.2 uV at worst in ``signoff run signoff/mirror_qfg.toml`` on
       2026-12-25). ``mirror_bdqfg``'s benches tie ``qfg`` to ``vb`` through 1 GOhm and ``tie`` through
       1 GOhm, because with 100 GOhm and with 10 GOhm mismatch samples fell back to a false state 18 mV off;
       ``tests/test_mirror_bdqfg_hand.py`` holds the gmin comparison, and ``qfg_offset`` holds -37 uV at worst
       in ``signoff run signoff/mirror_bdqfg.toml`` on 2026-12-26.
   * - SI-7
     - The port tables gave ``rst`` no hold time, and the corner tables read as the cells' own though they
       carry the benches' 1 GOhm.
     - minor
     - The notes and README state the hold and the benches' share.
     - Not covered by a test.
