.. ------------------------------------------------------------------------------
.. datasheet.rst  ESTRO brown-out detector datasheet
.. ------------------------------------------------------------------------------

=====================================
ESTRO multi-level brown-out detector
=====================================

1. Description
==============

ESTRO is a brown-out detector hard macro on SKY130 (sky130A) for an industrial
microcontroller. It watches the analog rail VDDA (1.8 to 3.6 V) and holds RESETN
low, on the VCORE domain, while VDDA is below one of five selectable levels:
2.88, 2.64, 2.40, 2.16 or 1.92 V. The falling trip is trimmed at 27 C in
production to within 4% over -40 to 85 C, and it holds on fast supply ramps
because a cold flag engages a capacitive divider below about 0 C.

VDDA is compared with a trimmed two-transistor leakage reference (estro_ref, VREF
near 0.48 V) through a divider of twelve diode-connected PMOS units (estro_div),
whose tap is two units up. A weak-inversion comparator with hysteresis
(estro_comp) decides, a beta-multiplier bias block (estro_bias) starts the
analog core and sets the cold flag, and level shifters carry the settings up to
VDDA and the decision down to VCORE. A release counter in SystemVerilog
(estro_release) releases RESETN 8192 clocks of the 32.768 kHz CLK after VDDA has
recovered. In test mode RESETN carries the raw decision and the count is 16.

With k of the four top units bypassed (T = 12 - k units in the string), the
tap is VDDA times 2/T, so the falling trip is VREF times T/2, less half the
hysteresis referred to VDDA. The levels follow from T as given in the following
table.

====== ============== ============ ==========================
LVL    Falling level   Units (T)    Tap at the level
====== ============== ============ ==========================
0      2.88 V          12           VDDA / 6
1      2.64 V          11           VDDA / 5.5
2      2.40 V          10           VDDA / 5
3      2.16 V          9            VDDA / 4.5
4      1.92 V          8            VDDA / 4
5 to 7 2.88 V          12           reserved, act as LVL 0
====== ============== ============ ==========================

Below about 0 C the divider's own current falls to picoamperes, and its tap
would lag a fast fall. The cold flag then connects a feed-forward capacitor
(Cff, from VDDA) and a bottom capacitor (Cb, to VSS) of MIM units to the tap, in
the divider's own ratio, so the tap follows VDDA capacitively. The capacitors
carry no DC current and leave the static trip unchanged. While warm, both are
disconnected and their plates are held at a copy of the tap. COLD sets at
-6.5, 8.5 and -22.5 C at tt, ss and ff and clears 3 to 4 K higher (``make
bias-bench``, schematics, recorded in the design notes).

The figures in this datasheet come from transistor simulations in ngspice with
the kit's combined models. In every whole-circuit run estro_comp, estro_ref and
estro_div are simulated from their extracted layouts (capacitance only), and
the other blocks from their schematics with estimated wire loads. The dotted
curves of the detection plot in section 5 and the model columns of section 9
come from the Verilog-A model (``models/estro.va``), fitted at each corner from
block simulations of the same netlists. Every other figure is a transistor
figure. Each table names the command and the commit of its run, and section 10
lists them.

2. Pins
=======

The pins of the macro are given in the following table. Logic inputs are on
VCORE. LVL, TRIM and TEST are static settings, which may change only while
RESETN is held low or VDDA is well above the level.

=========== ============== ========= ==================================================
Pin         Domain         Direction Function
=========== ============== ========= ==================================================
VDDA        1.8 to 3.6 V   supply    Monitored rail, supplies the analog core
VCORE       1.62 to 1.98 V supply    Logic, decoders and RESETN, present throughout
VSS         0 V            ground    Common ground of both domains
CLK         VCORE          input     32.768 kHz clock for the release count
LVL[2:0]    VCORE          input     Level select, codes 0 to 4 (section 1)
TRIM[3:0]   VCORE          input     Reference trim, code 8 untrimmed, a higher code
                                     raises every trip
PD          VCORE          input     High powers the detector down, and RESETN is
                                     then high while VDDA is present
TEST        VCORE          input     When high, RESETN carries the raw decision and
                                     the release count is 16
RESETN      VCORE          output    Low while VDDA is below the rising trip, down to
                                     VDDA = 0
=========== ============== ========= ==================================================

CLK must run whenever RESETN is to be released and when PD is released.

3. Levels and trip error
========================

The operating conditions and the three sign-off corners are given in the
following table. A row is judged at each corner unless it names its own, and
the trip error also at -40, 27 and 85 C at each of them.

========= ========= ========= ======== ============================ ==========
Corner    Process   Temp (C)  VCORE    VDDA held at (V)              R and C
========= ========= ========= ======== ============================ ==========
tt        tt        27        1.8 V    3.3                           typical
ss_cold   ss        -40       1.62 V   3.0                           high
ff_hot    ff        85        1.98 V   3.6                           low
========= ========= ========= ======== ============================ ==========

The trip is read on a slow ramp of 1 V/s, where RESETN (in test mode) crosses
VCORE/2, after the 27 C trim of section 9 on the same process sample.

.. include:: datasheet_results.rst
   :start-after: .. begin results
   :end-before: .. end results

.. include:: datasheet_results.rst
   :start-after: .. begin trips
   :end-before: .. end trips

.. include:: datasheet_records.rst
   :start-after: .. begin trip-records
   :end-before: .. end trip-records

.. figure:: plot_trip.png

   Falling trip error after the 27 C trim against temperature, five levels at
   each corner (``make trim-records``, commit 896f9ff; transistors, core
   extracted).

The trip sigma from mismatch at 2.64 V, before trim, is in the first table
(row trip_sigma, 30 samples at tt). After trim, mismatch and process add up at
the ends of the temperature range, because the trim at 27 C takes out the
offset but not the drift, and a sample's drift depends on the code it needs.
The two worst cases, ss at -40 C and ff at 85 C, were run over ten mismatch
samples, each trimmed at 27 C on its own. Every level stays within -2.6 to
+1.3%.

.. include:: datasheet_records.rst
   :start-after: .. begin trim-mismatch
   :end-before: .. end trim-mismatch

TRIM[3:0] sets VREF in 16 steps of 1.1 to 1.2% at 27 C. Code 8 is the
centre, and codes 0 and 15 lie more than 7.5% below and above it at every
process, so the trim covers a sample 4.5 sigma out (the row trip_sigma) plus
the process's own shift. The span is given in the following table.

.. include:: datasheet_records.rst
   :start-after: .. begin span
   :end-before: .. end span

The end codes drift more with temperature than the middle ones (about
-135 uV/K at code 0 and +200 uV/K at code 15 against 44 uV/K at code 8, tt,
schematic), so a part trimmed to an end code has a larger trip error at -40
and 85 C than the table of trips shows.

4. Hysteresis and trip noise
============================

The comparator adds a PTAT sink current to the winning side of its input stage,
so the rising trip lies above the falling one by the input hysteresis times
T/2. The specification bounds it at the 2.64 V level, where it is judged on slow
ramps at every corner. At the other levels it scales with T/2, so the 1.92 V
level has about 8/11 of the 2.64 V figure.

.. include:: datasheet_results.rst
   :start-after: .. begin rows-hysteresis
   :end-before: .. end rows-hysteresis

.. include:: datasheet_records.rst
   :start-after: .. begin hyst-levels
   :end-before: .. end hyst-levels

At ss_cold the 1.92 V level reads 27 mV, under the 30 mV that the specification
sets for the 2.64 V level alone.

The trip's noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient runs. ``benches/noise.sp`` sets VDDA at
the operating point where TAP equals VREF on the 2.64 V level (TRIM 8), runs
``.noise`` on the differential output of the comparator's first stage, and
refers it to VDDA by the gain at 1 Hz. The output noise is integrated from 1 Hz
to 10 MHz, so the first stage's own bandwidth limits it. The output holds the
noise of the reference, the divider, the bias block and the input pair
together. A second analysis takes TAP less VREF alone, and the comparator's
share is the difference of the two spot densities at 1 kHz. The runs use the
sparse solver, because KLU breaks ``.noise``. The kit gives a fully-on
nfet_g5v0d10v5 negative or nan thermal noise, and the post script lists such
devices (switches of the divider, the bias block and the down shifter's input).
Their own channel noise is missing from the estimate, which therefore reads
somewhat low.

.. include:: datasheet_records.rst
   :start-after: .. begin noise
   :end-before: .. end noise

The estimated trip noise, 0.67 to 0.87 mV rms referred to VDDA, is small
against the 37 to 59 mV of hysteresis at the 2.64 V level, so a slow supply does
not chatter RESETN at the trip.

5. Detection delay
==================

RESETN asserts asynchronously when the decision falls. The time from VDDA
crossing the level to RESETN's fall is the divider's lag plus the comparator's
and shifters' delay. It is read on falls of VDDA from 3.3 to 1.0 V after each
run's own 27 C trim. The specification's row holds the 100 us fall (23 mV/us)
at -40 C at every corner, and the project's rows add 27 and 85 C and an early
trip on falls from 3.6 V.

.. include:: datasheet_results.rst
   :start-after: .. begin rows-detection
   :end-before: .. end rows-detection

.. include:: datasheet_results.rst
   :start-after: .. begin detect
   :end-before: .. end detect

Falls of 10 ms to 10 us (0.23 to 230 V/ms) were recorded at each corner's own
temperature, and at tt also at -40 and 85 C. Each run also reads the static
trip on a 1 V/s ramp, which stands for the slowest supply.

.. include:: datasheet_records.rst
   :start-after: .. begin delay
   :end-before: .. end delay

.. figure:: plot_delay.png

   VDDA at RESETN's fall (the static trip at 0.001 V/ms) and delay after the
   static trip against the slew of VDDA. Points: ``make detect-records``,
   commit 22bf96f, transistors with the core extracted. Dotted:
   ``make model-records``, commit 4c068bd, the Verilog-A model fitted at the
   same corner and run at the same temperature and trim code.

Up to a few V/ms RESETN falls within about 16 mV of the static trip. On the
specification's 100 us fall (23 V/ms) it falls 15 to 66 mV below the static
trip, and the delay from the level is 2.1 to 2.7 us. On faster falls the
comparator's and shifters' delay of about 1.5 to 3 us in weak inversion
dominates, so VDDA at RESETN's fall drops to 2.39 to 2.48 V at 100 V/ms and to
1.97 to 2.22 V at 230 V/ms, and the stretch row detection_fast (the 10 us fall
at -40 C) is not met. At tt the cold divider makes -40 C the best case on fast
falls: at 100 V/ms RESETN falls at 2.48 V at -40 C against 2.39 and 2.44 V at
27 and 85 C. At ss_cold the tap leads slightly, so RESETN falls 6 to 8 mV above
the static trip on slow falls. Where the trimmed static trip lies above
2.64 V (tt at 27 and 85 C) the delay from the level is negative on the
slowest fall.

The Verilog-A model (dotted) gives the same shape. On the 100 us fall
(23 V/ms) its VDDA at RESETN's fall lies within 5 mV of the transistors' at 27
and 85 C and 15 to 23 mV above it at -40 C. At 100 V/ms it reads 29 to 62 mV
below the transistors warm, because its comparator delay is fitted at one input
slope and does not shorten with overdrive, and 15 to 53 mV above them at
-40 C. Below 1 V/ms the model's delay is under its resolution of about 0.1 mV
of VDDA, so the lower panel shows it from 1 V/ms up.

Supply glitches
---------------

A dip of VDDA below the level asserts RESETN only if it outlasts the path
from the divider through the comparator and shifters. The divider itself
filters little. Its tap follows the dip within about 0.1 us at every corner,
warm through the string's own lag and with COLD set through Cb and Cff, which
pass every dip. The comparator's delay in weak inversion does the filtering,
so dips of 1.7 to 3.9 us pass without a reset, including 3.3 us at ss and
-40 C with COLD set. The filter is a by-product of that delay, not a specified
function, and a system that must catch short dips should not rely on it.

.. include:: datasheet_records.rst
   :start-after: .. begin glitch
   :end-before: .. end glitch

6. Quiescent current
====================

The VDDA current is drawn by the divider string, the reference, the bias block,
the comparator and the tap follower. The string's current grows with VDDA and
is largest on the low levels, where fewer units share VDDA. At tt and 3.3 V the
total rises from 0.95 uA on the 2.88 V level to 2.67 uA on the 1.92 V level. The
string's current grows 40 to 60 times from tt at 27 C to ff at 85 C, so there
the total reaches 8.4 uA on the 2.64 V level and misses the stretch row
quiescent_hot. The string's current at tt is chosen for the warm fast fall at
ss and 27 C, which needs 150 to 300 nA.

.. include:: datasheet_results.rst
   :start-after: .. begin rows-quiescent
   :end-before: .. end rows-quiescent

.. include:: datasheet_records.rst
   :start-after: .. begin iq
   :end-before: .. end iq

At 27 C the current follows the PMOS corner of the divider string. At fs the
kit's pfet_01v8_lvt, the string's device, conducts most, so the string carries
3.1 uA of the 3.72 uA total, against 0.25 uA at tt. The other blocks move by
little between processes.

.. include:: datasheet_records.rst
   :start-after: .. begin iq-process
   :end-before: .. end iq-process

.. include:: datasheet_records.rst
   :start-after: .. begin iq-blocks
   :end-before: .. end iq-blocks

.. figure:: plot_iq.png

   Quiescent VDDA current against VDDA at each level and corner
   (``make iq-records``, commit 4c068bd; transistors, core extracted).

At VDDA 1.8 V every level lies above VDDA, so the decision is low and RESETN
is asserted. That is a valid state, and the current is given as measured.

In power-down the comparator and the bias are unbiased, and the divider string
opens only while COLD is clear. A settled part that is powered down draws 0.2
to 10 nA at 3.3 V at the three corners. COLD powers up set, however, and its
latch stays closed while PD is high, so a part that powers up with PD high keeps
its string conducting until PD is first released. It then draws 0.25 uA at tt
and 5.2 uA at ff and 85 C. Both cases are given below.

.. include:: datasheet_records.rst
   :start-after: .. begin pd
   :end-before: .. end pd

7. Power-up and power-down
==========================

On a VDDA ramp from zero, the bias block's start-up injects current while its
BIAS_OK flag and PD are both low, and the decision is held low until BIAS_OK.
The down shifter holds DEC_L low for VDDA below about 1 V. After a power-up
from zero, BIAS_OK waits a further 0.27 to 0.41 ms, and through that hold the
divider holds TAP at VSS. Below about 1 V the plate switches have no gate drive
at -40 C, and the cold capacitors that close onto TAP as VDDA rises are
discharged with it. TAP then rises to its ratio from below, so RESETN is low
from VDDA = 0 up to the rising trip on every ramp from zero that the benches
run (100 us to 30 ms), and a supply brought into the hysteresis band and held
there leaves the decision low.

The cold string recharges TAP slowly, so at ss and -40 C RESETN rises at
3.3 V on the 1.5 and 3 ms ramps and 0.17 V above the rising trip on the
30 ms ramp, and the first release on the specification's 100 us ramp comes
well after the hold. On that ramp RESETN rises about 0.64 V above the
slow-ramp rising trip at every corner. The figures of the rampup bench are
given in the following table.

.. include:: datasheet_results.rst
   :start-after: .. begin rampup
   :end-before: .. end rampup

PD high opens the divider (while warm) and unbiases the comparator, the bias
core and the cold flag, which keeps its state. In the VDDA domain the decision
is forced high in power-down, so RESETN stays high while VDDA is present and
falls with the down shifter's default when VDDA is absent. When PD falls, the
bias restarts and the release logic ignores a low decision for 16 clocks,
ending early once DEC_L is high at two clock edges in a row. A decision still
low after 16 clocks asserts RESETN, so a brown-out during power-down is caught
within 18 clocks of PD's release. A part that powers up with PD high runs the
power-up hold, and so discharges TAP, when PD is first released. At ss and
-40 C the string then takes longer than the 16 clocks to recharge TAP, and
RESETN asserts for a full count after that first release.

.. include:: datasheet_results.rst
   :start-after: .. begin rows-powerup
   :end-before: .. end rows-powerup

The figures of these rows are defined in the following table.

=============== ====================================================================
Row             Figure
=============== ====================================================================
powerup_release VDDA at RESETN's first rise less the slow-ramp rising trip
powerup_low     Highest RESETN before VDDA passes the rising trip
powerup_ramps   Lowest VDDA at RESETN's first rise on ramps from zero in 1.5, 3, 10
                and 30 ms, less the slow-ramp rising trip (test mode)
band_hold       Highest DEC_L with VDDA raised from zero at 1.1 V/ms to 15 mV below
                the rising trip and held for 30 ms (normal mode)
bias_startup    VDDA at which the bias current reaches 90% of its settled value
bias_restart    Time from PD's fall to BIAS_OK, at a steady VDDA
pd_pulse_high   Lowest RESETN over a PD pulse at 3.3 V and the 16 clocks after it
pd_release_low  Clocks from PD's release to RESETN's fall, VDDA at 0.9 times the
                2.64 V level, -40 C
=============== ====================================================================

Changing the level
------------------

A change of LVL takes effect through the decoder and the divider's bypass
switches without a reset. Warm, the tap settles in a few microseconds. With
COLD set, Cb and Cff hold TAP at the old ratio and only the cold string moves
it, so at ss and -40 C the new level takes about 2.5 ms to hold. A level
change should therefore be made with PD high or followed by a wait of 5 ms
before RESETN is taken to reflect the new level. A change between levels that
all lie below VDDA does not disturb RESETN.

.. include:: datasheet_records.rst
   :start-after: .. begin lvl
   :end-before: .. end lvl

8. Area and layout
==================

estro_comp, estro_ref and estro_div are drawn by ``layout/estro_core.py`` with
gdstk, and the divider's units are interleaved common-centroid. Each cell
passed DRC in KLayout and Magic, LVS and the row of its own configuration in
``signoff run`` of ``signoff/estro_comp.toml``, ``estro_ref.toml`` and
``estro_div.toml`` on commit b88072e, and of ``estro_div.toml`` again on commit
3aab66c. The sizes are the bounding boxes of the
drawn GDS in ``build/layout``.

.. include:: datasheet_records.rst
   :start-after: .. begin area
   :end-before: .. end area

The drawn core takes about 0.027 mm2, over the plan's area goal of 0.02 mm2,
and the divider's MIM array takes about 60% of the divider's height. The rest of the macro (estro_bias, the
level shifters, the decoders, the release logic and the wiring between blocks)
is not drawn yet, so no macro area is given.

.. |comp| image:: estro_comp.png
   :height: 220px
.. |ref| image:: estro_ref.png
   :height: 220px
.. |div| image:: estro_div.png
   :height: 220px

The drawn cells are shown below (``make layout-picture``).

=========== =========== ===========
|comp|      |ref|       |div|
estro_comp  estro_ref   estro_div
=========== =========== ===========

9. Production test
==================

Each part is trimmed at 27 C by a binary search of TRIM on the 2.64 V level in
test mode, where RESETN carries the raw decision. The same procedure
(``estro/tester.py``) runs on the transistors in the trim and detect benches
(``estro/trimbench.py``) and on the Verilog-A model, through one interface that
gives the falling trip of a code on a ramp. Its settings are given in the
following table.

====================================== =============================================
Setting                                Value
====================================== =============================================
Temperature                            27 C
Level                                  LVL 1 (2.64 V)
Mode                                   TEST high, PD low, CLK held still
Start of each ramp                     1.03 x 2.64 = 2.719 V, held for 0.1 ms
End of each ramp                       0.97 x 2.64 = 2.561 V
Ramp rate                              30 V/s (at most 5.28 ms a ramp)
Trip read at                           RESETN crossing VCORE/2, ramp stopped there
Ramps per part                         4, or 5 when the chosen code is 14 or 15
Ramp time per part                     at most 26.9 ms, settling included
Residual after trim                    at most half a step (about 0.55%)
====================================== =============================================

The procedure is as follows.

1. Hold the part at 27 C with VCORE applied, PD low, TEST high, LVL 1 and CLK
   still.
2. For the code under test, set TRIM, bring VDDA to 2.719 V and hold it there
   for 0.1 ms.
3. Ramp VDDA down at 30 V/s toward 2.561 V and read VDDA where RESETN falls
   through VCORE/2. A RESETN already low at the start reads as 2.719 V, and one
   that never falls reads as 2.561 V.
4. Search the codes in binary order, starting at code 7. Keep the code whose
   trip is at or above 2.64 V as the upper bound and the other as the lower.
5. When the bounds are adjacent codes, measure both if not yet measured and keep
   the one whose trip is nearer 2.64 V, the lower code on an exact tie. A trip
   that falls from the lower code to the upper one fails the part.
6. Store the chosen code for TRIM[3:0].

The 30 V/s ramp reads 0.023 to 0.037% below the 1 V/s trip at 27 C
(``search_lag_pct`` of the trim bench, whole run on commit 3aab66c), inside the
0.05% that allows it. The simulated ramps start from VDDA's settled state at
2.719 V, so the part's settling after the previous ramp is not simulated. The
tester should restore 2.719 V before the 0.1 ms hold.

The search was run on both the model fitted at each corner and the
transistors (``make tester-records``, commit 4c068bd). The codes and the trips
at the chosen code are given in the following table.

=========== ============ ============ =================== =================
Corner       Model code   Transistor   Model trip at the   Transistor trip
                          code         code (V)            at the code (V)
=========== ============ ============ =================== =================
tt           9            9            2.64348             2.64341
ss_cold      8            8            2.62697             2.62634
ff_hot       9            9            2.62729             2.62840
=========== ============ ============ =================== =================

Both searches choose the same code at every corner. The trips of every code
below 11 that both measured agree within 2.1 mV, the largest difference being
code 10 at ff_hot, where the ff model carries its 85 C comparator offset to
27 C. Code 11's falling trip lies within the hysteresis below 2.719 V, so the
part's state at the start of its ramp depends on how VDDA reached 2.719 V. The
transistors start low there and read 2.719 V, while the model starts high and
reads its trip (2.689 to 2.717 V). Both count as above 2.64 V, so the search
is the same.

10. Runs behind the figures
===========================

The runs that give this datasheet's figures are given in the following table.
Every run is a transistor simulation in ngspice with estro_comp, estro_ref and
estro_div extracted and the other blocks from their schematics, except the
model records, which run the Verilog-A model fitted from such simulations.

=================================== ============================== ========================
Figures                             Command                        Commit
=================================== ============================== ========================
Rows (sections 3 to 7)              ``signoff run`` (whole run)    3aab66c
Trip by level (section 3)           ``make trim-records``          896f9ff
Trim over mismatch (section 3)      ``make trim-mismatch-records`` 15a5a7b
Trim span (section 3)               ``make ref-span``              467b8aa
Hysteresis by level (section 4)     ``make hyst-records``          7a0c6e8
Trip noise (section 4)              ``make noise-record``          467b8aa
Detection against slew (section 5)  ``make detect-records``        22bf96f
Supply glitches (section 5)         ``make glitch-records``        be90055
Quiescent and power-down current    ``make iq-records``            4c068bd
Current by process and block        ``make iq-process-records``    7a0c6e8
LVL settling (section 7)            ``make lvl-records``           be90055
Model curves (section 5)            ``make model-records``         4c068bd
Tester on both rigs (section 9)     ``make tester-records``        4c068bd
Area (section 8)                    ``make datasheet-records``     named in its table
Plots                               ``make plots``                 those of their records
=================================== ============================== ========================

The circuits and layouts that the records simulate are the same from commit
dc3efeb, which widened the trim, to commit b88072e. The commits between them
changed benches, scripts and documents only, and the noise bench was mended at
467b8aa to connect the top level's VDDA_OK port. Commit dd89474 added the
divider's TAP discharge through the power-up hold (section 7), and the records
were not run again on it. The discharge acts only in the hold after a power-up
from zero. Every record starts from a settled operating point except the
current records, which power up from zero in 100 us and read the current from
5 to 6 ms, and the whole run's quiescent row reads 1.056 uA at tt on both
circuits.

``make datasheet-tables`` writes ``doc/datasheet_results.rst`` from a whole run,
and ``make datasheet-records`` writes ``doc/datasheet_records.rst`` from the
records.
