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
     - ``trim`` and ``hyst`` benches at ss_cold; ``make slow-ramp``, which
       read the same trip at 0.5 and 1 V/s (``doc/design_notes.rst``,
       section 3).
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
     - V0 measured first. The first cut used quarter units (C1); the second
       cut keeps the tap at n2 with VREF 0.48 V, up to 18 mV above V0, and
       pays a PTAT slope of about 65 uV/K.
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
the cut that fixed it.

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
     - Fixed in the second cut. Cb and Cff are engaged by COLD alone, with
       their open plates held by a copy of TAP, and the string carries 252 nA
       at tt. The divider alone lags 23 mV at ss, 27 C.
     - Project row detection_warm (``detect`` bench at 27 and 85 C, every
       corner).
   * - R2
     - PD released with VDDA below the level at ss, -40 C: TAP starts near
       VDDA and only the bottom units discharge Cb, so DEC_L rises when
       BIAS_OK does and RESETN stays high for hundreds of clocks.
     - high
     - Fixed in the second cut. A cold string keeps conducting through
       power-down with COLD held, so TAP never leaves its ratio.
     - Project row pd_release_low (``pdexit`` bench at -40 C, every
       corner).
   * - R3
     - An oversized Cff trips early on fast dips from 3.6 V that stay above
       the level (LVL 4, 3.6 to 2.05 V at 23 mV/us, ss, -40 C).
     - medium
     - Cb and Cff are counted from equal units to the DC ratio, including
       the tap's own parasitics, and are not oversized.
     - Project row early_trip (``dip`` bench, every level at -40 C, every
       corner).
   * - R4
     - Cff engages only while DEC_H is high, so a cold recovery charges Cb
       through the string alone and the release is late by hundreds of
       clocks, which counting from DEC_L's rise hides.
     - medium
     - Fixed in the second cut. Cb and Cff stay engaged on a rise while COLD
       is set, and the release is counted from VDDA crossing the level on the
       recovery ramp.
     - Rows function_typ and function (``system`` bench, every corner).
   * - R5
     - The disengaged Cff plate floats. When COLD sets at a steady VDDA the
       plate's charge is shared onto TAP (-43 mV at 2.7 V, ss, -40 C, a false
       trip), and on a fast fall after DEC_H drops the plate is pulled below
       VSS until its switch conducts and drags TAP negative.
     - high
     - Fixed. Every plate is switched either to TAP or to a hold bus driven by
       a unity-gain copy of TAP (a copy of VREF in the first cut pulled TAP
       toward VREF), with a native clamp to VSS.
     - Project row cold_engage_step (``coldset`` bench, at most 5 mV at every
       corner); the ``detect`` bench runs the fall to 1.0 V.

3. Review of the first cut and the revised plan
===============================================

The first cut was read as a design review (C1 to C8), and the revised plan
was worked through with short simulations (V1 to V6). The table keeps each
finding with the fix taken into the second cut and the row or run that covers
it. Rows are judged at tt, ss_cold and ff_hot by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Quarter units carry 55 mV each at the trip, so the string needed
       15 pF of gate and a 2 pF Cb, and its tap's time constant at ss, -40 C
       was about 50 ms (no trip, 174 mV hysteresis, 140 ms recovery).
     - high
     - Twelve whole units, tap at n2, VREF 0.48 V from a 0.9 um native in
       its isolated p-well.
     - Every row at ss_cold.
   * - C2
     - Cb fixed on TAP while warm crossed 170 mV late at ss, 27 C.
     - high
     - Cb and Cff engaged together by COLD, plates held by a copy of TAP.
     - Project row detection_warm.
   * - C3
     - Release counted from DEC_L hid a 140 ms cold recovery.
     - medium
     - release_clocks counted from VDDA crossing the level on the recovery
       ramp.
     - Rows function_typ and function.
   * - C4
     - CI took 47 minutes on 8 cores, with trim at 95, detect at 49 and
       mismatch at 39 minutes of CPU, too much for a 2-core machine.
     - high
     - A squared sine clock in the system bench, fewer devices, 30 V/s
       ramps for the 27 C search and the mismatch samples, and slow ramps
       that stop at RESETN's first fall.
     - CPU table in ``README.md``, read from a whole run.
   * - C5
     - The release logic has no power-on state.
     - medium
     - Fixed with W3 (section 4).
     - Rows logic_reset and logic_bench.
   * - C6
     - Detection at ff_hot was 84 mV past its limit, with Cff segments
       scaled, not simulated.
     - medium
     - Cb and Cff of equal MIM units, counted for every level.
     - Row detection and project row early_trip at every corner.
   * - C7
     - The p-well junction was left out of the reference's schematic after
       it collapsed VREF.
     - low
     - The cause was the kit card's series resistance over an area in um2.
       A local card without it stands in estro_wells, beside the extracted
       reference, at the drawn areas, with the deep n-well at VDRAIN.
     - Reference run in ``doc/design_notes.rst``; ``tests/test_wells.py``
       keeps the areas equal to the drawing; every row of the whole circuit
       with the reference extracted.
   * - C8
     - The plate-hold follower is a feedback amplifier with no stability row.
     - medium
     - Single-stage follower whose held plates set its only pole.
     - Row follower_stability (``loop`` bench, 88.3 to 89.3 degrees).
   * - V1
     - A deep n-well at VDDA draws 0.7 nA out of VREF on a 23 mV/us fall.
     - high
     - Deep n-well and ring at VDRAIN.
     - ``benches/ref_fall.sp`` (VREF moves 0.22 to 1.50 mV); row detection.
   * - V2
     - Plates held at VREF pull TAP toward VREF on engagement.
     - high
     - Hold bus driven by a copy of TAP.
     - Project rows cold_engage_step and cold_clear_step; powerup rows at
       every corner.
   * - V3
     - A 100 nA bare string lags 80 to 118 mV at ss, 27 C.
     - high
     - String at 252 nA at tt; COLD at ss sets at 8.5 C.
     - Project row detection_warm.
   * - V4
     - A TAP left at VDDA in power-down settles for tens of ms at ss, -40 C.
     - high
     - The string opens in power-down only while COLD is clear.
     - Project row pd_release_low.
   * - V5
     - A 40 nA reference gives a VREF sigma of 1.83%.
     - medium
     - Native 11.7 um at code 8, 219 nA at tt (VREF sigma 0.53%).
     - Row trip_sigma.
   * - V6
     - Only the system bench had a CPU budget.
     - low
     - A budget for every bench.
     - CPU table in ``README.md``.

4. Findings of the model, logic and datasheet work
==================================================

The Verilog-A model, the release logic's bench and flow, and the datasheet's
records brought the following findings. None of them fails a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With COLD set, the drawn divider's tap leads its DC ratio on the
       23 mV/us fall by 42, 81 and 5.3 mV referred to VDDA (tt, ss, ff),
       where the schematic led by at most 4.2 mV.
     - low
     - None. The lead moves the fast fall's trip up, against the comparator's
       delay of 2 to 5 us (46 to 115 mV at 23 mV/us).
     - Row early_trip (at most 0.991 of the level); the model bench fits
       the lead as TAU_COLD at every corner.
   * - W2
     - The comparator's threshold moves with its input slew (-5.47, -4.93 and
       -4.76 mV at 0.05, 0.01 and 0.002 mV/us, tt), so thresholds read on fast
       block ramps misplace the slow trip by about 4 mV.
     - low
     - The model bench reads the thresholds at the rate that TAP sees on the
       1 V/s ramp.
     - Row model_match.
   * - W3
     - Flops alone cannot tell a VCORE power-up with DEC_L low from the bias
       restart after PD, so RESETN was unknown from unknown flops (review
       finding C5).
     - medium
     - VDDA_OK from a second estro_lsdn, low while VDDA is absent, gates the
       PD blanking and clears the flags that arm it. VCORE rising while VDDA
       is already present is not covered.
     - Rows logic_reset (five power-on sequences) and logic_bench; *pending*
       (``vcore_up_after_vdda``).
   * - W4
     - A part that powers up with PD high keeps COLD set, so its string
       conducts in power-down: 252 nA at tt and 5.19 uA at ff, 85 C, against
       0.19 nA and 9.8 nA after a settled power-down.
     - low
     - None. The datasheet gives both currents.
     - ``make iq-records``.
   * - W5
     - The model's comparator delay is one lag fitted at one input slope, so
       above about 100 V/ms the model trips 31 to 61 mV below the transistors
       warm.
     - low
     - None. The datasheet plots the model beside the transistor points.
     - ``make model-records`` and ``make detect-records``.
   * - W6
     - The flow's 1 ns clock uncertainty also applied to hold, and hold
       repair stopped the flow (RSZ-0060).
     - low
     - The uncertainty is a setup margin only.
     - Rows flow_setup and flow_hold.


5. Review of the drawn core
===========================

A review of the drawn core ran CI on a clean clone, the trim bench over six
mismatch samples at two corners and a few whole-circuit cases of its own. It
found no failing row. The findings below are repairs, records that an
integrator needs, one gap against the specification's trim span and a README
command that failed on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The planted fault pd_gate_cold_swapped changes the divider's
       schematic, but its entry had no build step, so every bench still
       simulated the old extraction.
     - low
     - The entry redraws the layout (``build = "make layout"``), so the
       patched divider is drawn, matched and extracted.
     - Row pd_release_low under the fault: 29.5 clocks at ss_cold against
       at most 18 (``signoff run --only faults``, commit 91cbeb7), so the
       fault is caught.
   * - D2
     - Hysteresis scales with T/2. At 1.92 V, ss, -40 C it is 26 mV, while
       the specification bounds the 2.64 V level only.
     - medium
     - None in the circuit. The datasheet gives the hysteresis at every level
       and corner.
     - ``make hyst-records``.
   * - D3
     - No row gives the trip after trim over mismatch. Six samples trimmed at
       27 C read -2.37 to -0.48% at ss, -40 C and +0.11 to +1.27% at ff,
       85 C, against -0.85 to +1.11% at the corners alone.
     - medium
     - None in the circuit. The datasheet gives the trimmed accuracy over ten
       samples at each of the two cases.
     - ``make trim-mismatch-records``.
   * - D4
     - A LVL change that puts VDDA below the new level asserts after 3 us at
       tt, 27 C but after 2.47 ms at ss, -40 C, because COLD's capacitive
       divider holds TAP while the cold string moves it.
     - low
     - None. The datasheet gives the settling time of a LVL change at every
       corner in both directions.
     - ``make lvl-records``.
   * - D5
     - The quiescent current at the skewed processes is 1.74 uA (sf) and
       3.72 uA (fs) at 27 C, against 1.06 uA at tt.
     - low
     - None. The datasheet gives the current at the five processes with what
       draws it.
     - ``make iq-process-records``.
   * - D6
     - Every whole-circuit row simulates the bias block, the level shifters,
       the decoders and the reference's wells from schematics with estimated
       wire loads. The specification asks only the core drawn.
     - medium
     - Beyond the specification: draw estro_bias, estro_lsup and estro_lsdn
       as leaves with rows of their own.
     - *pending* (``macro_leaves_drawn``).
   * - D7
     - The dip bench spent 10.0 minutes against the plan's 5, because each of
       its runs makes its own 27 C trim search.
     - low
     - The plan's budget moved 5 minutes from trim to dip.
     - CPU table in ``README.md``, from a whole run.
   * - D8
     - The trim spanned -7.2 to +6.3% of VREF at tt (4.33 mV a code), short
       of the specification's steps of about 1% spanning +-7.5%.
     - medium
     - The segments were re-sized for 5.6 mV a code at tt (``make
       ref-trim``), which keeps the smallest step at 27 C at 5.25 mV at every
       process, and the reference was redrawn.
     - ``make ref-span`` (codes 0, 8 and 15 at 27 C, tt, ss and ff) and the
       row trip_error.
   * - D9
     - On a fresh clone ``make system`` stopped at the missing drawn leaves,
       and on a fresh machine ``make all`` and ``make test`` stopped at the
       missing gdstk and pytest.
     - high
     - make installs the pinned packages of ``requirements.txt`` into
       ``build/venv`` where the machine lacks them, and every target that runs
       ``signoff`` on the configuration builds what it reads.
     - ``make test`` and ``make system`` on a fresh clone with a Python that
       lacks gdstk, matplotlib and pytest (commit 91cbeb7): 128 tests passed,
       and the system bench released after 8193.3 clocks.
   * - D10
     - No figure says how long a supply dip the divider's lag filters when
       COLD is clear. At tt, 27 C a 1 us dip to 2.0 V left RESETN high and a
       3 us dip reset.
     - low
     - None. The datasheet gives the longest dip that does not reset.
     - ``make glitch-records``.

6. Power-up on slow ramps
=========================

One finding was raised against the released circuit after the drawn-core
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss, -40 C RESETN rose up to 96 mV below the rising trip on 1.5 to
       30 ms power-up ramps.
     - high
     - TAP is held at VSS through the power-up hold.
     - Rows powerup_ramps and band_hold.
