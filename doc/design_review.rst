Design review findings
======================

The plan was reviewed once before any design work, and a second set of cases came from a later reading of
the plan and the specification. This table keeps one row per finding with the failing case, its severity,
what we changed, and the test or sign-off run that covers it. Where the part is not built yet, the row names
the part that will carry the cover, and the case stands on ``signoff/pending`` under that part's row.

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
     - Not built yet. ``mirror_qfg`` and ``mirror_bdqfg`` will carry an operating-point test at
       gmin = 1e-15 at every corner (\|V(qfg) - target\| < 1 mV) and the ``qfg_offset_mv`` figure.
   * - DR-2
     - No fixed ``vb`` makes the bulk-driven mirror copy, because M1's source to well junction is forward
       biased by its own Vsd (0.85 V at ss_cold, ratio 0.21 to 2.4).
     - serious
     - The bench sets ``vb`` so that Vdd - V(in) is 0.25 V; the replica bias that stands for it is outside
       the cell and its current is not in ``idd_ua``.
     - Not built yet. ``mirror_bd`` and ``mirror_bdqfg`` will print ``forward_bias_mv`` and ``ibs_na`` at
       every corner (see also second review, case 5).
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
       load if the ff_hot gain is still short. See second review, cases 2 and 3, which find that two of
       these remedies do not work as written.
     - Not built yet. The comparator's binding ``decides`` row and its ``dc`` figures at every corner.
   * - DR-6
     - The QFG coupling capacitor does not fit: k of 0.9 needs 11 pF, and the MIM array fits only 0.82 pF
       in what remains of 4000 um2.
     - serious
     - One capm plate over the transistor array, with the transistors wired on li1 to met2 (about 7 pF,
       k of about 0.86).
     - Not built yet. The stretch ``area`` rows of ``mirror_qfg`` and ``mirror_bdqfg`` and k in the study
       table.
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
     - Not built yet. The comparator's ``tail_ua`` figure.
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
     - Not built yet. The ``[[fault]]`` entries of ``mirror_gd``.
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
     - Not built yet. The ``dc`` bench of ``mirror_bd`` and ``mirror_bdqfg``.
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
     - Holds for the plan. The comparator is not built yet. The rule for it: the second-stage pfet takes
       its gate from the bias mirror's gate line and is sized to carry the scaled nfet's current at
       balance.
     - The ``brief:cell:comparator`` row of ``signoff/pending``.
   * - 3
     - The tail's gate is on the gate line of ``mirror_gd``, so its current density and Vdsat are those of
       M1 whatever its width, and it cannot reach weak inversion.
     - Holds for the plan. See ``doc/headroom.md`` for the sizes that were simulated. Widening M1 and M2
       within the 4000 um2 area does not bring them into weak inversion, so the comparator's tail needs
       another remedy. Still open.
     - The ``brief:cell:comparator`` row of ``signoff/pending``.
   * - 4
     - A comparator with a systematic offset of +9 mV and a sigma of 3 mV passes ``decides`` (run without
       mismatch) and the ``offset`` sigma row, yet fails at +10 mV in a third of parts.
     - Holds for the plan. The comparator is not built yet. The rule for it: an own gating check that runs
       the ``decides`` deck over the 40 fixed seeds at the corner with the largest systematic offset and
       requires every sample to decide at +10 mV and -10 mV.
     - The ``brief:cell:comparator`` row of ``signoff/pending``.
   * - 5
     - A live ``vb`` servo in the bulk-driven benches holds ``in`` still during ``ac`` and the step, so
       Rin, the bandwidth and the step agreement are the servo's.
     - Holds for the plan. The bulk-driven mirrors are not built yet. The rule for them: solve ``vb`` once
       per corner on the nominal netlist at Iin = 10 uA and apply it as a fixed source in the .ac, step,
       sweep and mismatch runs.
     - The ``brief:cell:mirror_bd`` and ``brief:cell:mirror_bdqfg`` rows of ``signoff/pending``.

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
