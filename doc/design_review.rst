.. ------------------------------------------------------------------------------
.. design_review.rst  Findings on the plan and their coverage
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work began. The
table below keeps each finding, its severity, the fix taken into the design and
the bench or run that covers it. Severity is high where a locked row or the
main function fails at some corner, medium where a row is at risk or a sequence
misbehaves, and low for cost or documentation. An entry marked *pending* stands
in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At -40 C the string's displacement current dominates its DC current,
       so the tap lags by 140 to 190 mV at VDDA on a 23 mV/us fall.
     - high
     - Cff and Cb sized from the whole string with every well and junction
       capacitance in the schematic, Cff oversized so that the error is early.
     - ``detect`` bench at ss_cold; ``make ref-bench`` runs
       ``benches/div_fall.sp``, which records the same fall on the divider
       alone with the Cff switch held open.
   * - B2
     - A 1 V/ms ramp carries 2.7% of string lag into the trip at ss, -40 C.
     - high
     - Slow ramp of 1 V/s from the settled DC state 3% above the trip.
     - ``trim`` and ``hyst`` benches at ss_cold; the 0.5 V/s agreement run
       is *pending* (``slow_ramp_agreement``).
   * - B3
     - A trip 4% low at -40 C leaves the detection row no room.
     - high
     - Design target: static falling trip at -40 C after trim no more than
       1.5% below the level, by placing VREF's cold drift upward.
     - ``detect`` bench, which prints ``static_trip_v`` beside the detection.
   * - B4
     - A width ratio of 1.2 a code gives 1.12 to 1.27% steps.
     - medium
     - Ratio from the simulated dVREF/d ln W; the search simulates both
       bracketing codes and keeps the nearer.
     - ``tests/test_tester.py`` and the ``trim`` bench.
   * - B5
     - 8192 clocks take 0.5 to 0.7 M time points a corner.
     - low
     - TMAX of 2 us, the first release in test mode, 45 minutes for the bench,
       CPU time recorded.
     - CPU table in ``README.md``.
   * - B6
     - The string current grows 40 to 60 times from tt 27 C to ff 85 C.
     - low
     - String current weighed against cold lag; the stretch row is printed.
     - ``iq`` bench at ff_hot (row quiescent_hot).
   * - M1
     - Hysteresis read on a 1 V/ms ramp includes lag in both directions.
     - high
     - As B2.
     - ``hyst`` bench at ss_cold.
   * - M2
     - Holding RESETN high for 16 clocks after PD in the logic alone gives a
       false reset, hides a real brown-out and drives RESETN high at VDDA = 0.
     - high
     - DEC_H = PD_H or (decision and BIAS_OK); the logic ignores a low DEC_L
       for 16 clocks after PD falls, ending at DEC_L's first rise.
     - PD pulse in the ``system`` bench at every corner; logic bench cases
       are *pending* (``logic_bench``).
   * - M3
     - Two synchroniser clocks ahead of a terminal count of 8192 release at
       8194 to 8195 periods.
     - medium
     - Terminal count 8191 after the synchroniser.
     - Rows function_typ and function.
   * - M4
     - A start-up that injects only on the VDDA ramp leaves the bias off after
       PD at a steady VDDA.
     - medium
     - The start-up injects whenever BIAS_OK and PD_H are both low.
     - ``powerup`` bench, project row bias_restart.
   * - O1
     - The 2.64 V trip read 2.09 V at ss, -40 C on a 1 V/ms ramp without Cff.
     - high
     - Slow ramp of B2 and a capacitive divider that dominates the string.
     - ``detect``, ``trim`` and ``hyst`` benches at ss_cold.
   * - O2
     - The zero-TC voltage of the pair sat near 0.42 V, out of the trim's
       reach for a tap at n2.
     - high
     - V0 measured first; the tap follows the rule of the quarter units.
     - The reference run in ``doc/design_notes.rst`` and the ``trim`` bench
       at every level.
   * - O3
     - A 0.9 um native moves VREF by 16.8 mV/V, so the 1.92 V level lands
       2.7% low after trim at 2.64 V.
     - high
     - The native's drain is fed from VDRAIN, which does not follow VDDA.
     - ``trim`` bench at all five levels; ``make ref-bench`` (VREF against
       VDDA).
   * - O4
     - The release count of M3, found independently.
     - medium
     - As M3.
     - As M3.
   * - O5
     - One divider unit carries 28 times its tt current at ff, 85 C.
     - low
     - As B6.
     - As B6.

2. Second review
================

A second reading of the plan and the specification gave five more cases. The
table keeps each case that held, with the run that shows it and its state in
this cut. Open cases stand in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cb stays on TAP while COLD is clear, so a fall from 3.3 to 1.0 V in
       100 us at ss, 27 C, where the string carries a few nA, is detected
       late. A divider-only run crossed at 2.470 V, 170 mV late.
     - high
     - Open. Switching Cb with COLD removed the lag (3.5 mV early) but left
       its plate floating, and COLD setting then stepped TAP by -317 mV. Cb
       must be switched with its open plate held, as in R5, and the COLD
       threshold placed where the bare string is fast enough.
     - *pending* (``review_warm_fast_fall``); the divider run is
       ``build/ref/case1_warm.sp``, not yet a kept bench.
   * - R2
     - PD released with VDDA below the level at ss, -40 C: TAP starts near
       VDDA and only the bottom units discharge Cb, so DEC_L rises when
       BIAS_OK does and RESETN stays high for hundreds of clocks.
     - high
     - Open. During blanking TAP must be settled through a switched
       low-impedance divider, and DEC_H held low until it has.
     - *pending* (``review_pd_release_low``); no run yet.
   * - R3
     - An oversized Cff trips early on fast dips from 3.6 V that stay above
       the level (LVL 4, 3.6 to 2.05 V at 23 mV/us, ss, -40 C).
     - medium
     - Each Cff segment is sized by simulation at about 0.75 of the
       capacitive-ratio value, not oversized. The upper limit on fast falls
       from 3.6 V at every level has no row yet.
     - *pending* (``review_early_trip_row``); the fall from 3.3 V at ss,
       -40 C is 1.1% early in ``benches/div_fall.sp``.
   * - R4
     - Cff engages only while DEC_H is high, so a cold recovery charges Cb
       through the string alone and the release is late by hundreds of
       clocks, which counting from DEC_L's rise hides.
     - medium
     - Open. Feed-forward for rising VDDA with a segment slightly below the
       DC ratio, and release counted from VDDA crossing the slow-ramp rising
       trip.
     - *pending* (``review_cold_recovery``); no run yet.
   * - R5
     - The disengaged Cff plate floats. When COLD sets at a steady VDDA the
       plate's charge is shared onto TAP (-43 mV at 2.7 V, ss, -40 C, a false
       trip), and on a fast fall after DEC_H drops the plate is pulled below
       VSS until its switch conducts and drags TAP negative.
     - high
     - Fixed. Every plate is switched either to TAP or to a hold bus driven by
       a unity-gain copy of VREF, with a native clamp to VSS below 1.3 V.
       Engagement now moves TAP by less than 1 mV.
     - Project row cold_engage_step (``coldset`` bench, at most 5 mV at every
       corner); the ``detect`` bench runs the fall to 1.0 V.
