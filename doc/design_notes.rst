.. ------------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

1. Reference voltage
====================

The zero-TC voltage V0 of the native and diode pair was measured before the
divider was fixed. The sweep is ``make ref-v0`` (``estro/vzero.py``, 96 decks
written to ``build/ref/``, table ``build/ref/v0_table.csv``). It covers tt, ss
and ff, native lengths of 0.9, 2, 4 and 8 um, diode lengths of 0.15, 0.3, 0.5
and 1 um, finger widths of 0.45, 0.5, 1 and 4 um on each device, and the
native's body on VSS or in an isolated p-well tied to its source. The native's
drain is held at 1.2 V and the temperature runs from -40 to 85 C. V0 is VREF at
27 C at the width ratio where VREF(-40 C) equals VREF(85 C).

The highest V0 found at tt for each body tie is given in the following table.

========================== ======= ======= =======
Body of the native          tt (V)  ss (V)  ff (V)
========================== ======= ======= =======
VSS                          0.366   0.374   0.382
Isolated p-well at VREF      0.462   0.468   0.478
========================== ======= ======= =======

Selected rows of the same run are listed below.

================================================ ======================= ==========
Body, native/diode L, native/diode finger (um)   V0 tt / ss / ff (V)      Wd/Wn, tt
================================================ ======================= ==========
VSS, 0.9/0.15, 4/4                               0.302 / 0.298 / 0.297         13.1
p-well, 0.9/0.15, 0.45/0.45                      0.462 / 0.468 / 0.479         3.47
p-well, 0.9/0.15, 0.5/1                          0.419 / 0.436 / 0.405         8.18
p-well, 8/0.15, 4/0.45 (chosen)                  0.429 / 0.440 / 0.439        0.309
================================================ ======================= ==========

The first cut read this sweep as no configuration within 2% of 0.48 V at
every corner and built each divider unit of four quarter units with the tap at
the seventh quarter (0.42 V). That string carried only 55 mV a diode at the
trip and was far too slow when cold (section 2). The second cut keeps the
twelve whole units with the tap at n2, so VREF is 0.48 V. It uses the p-well
row of 0.9/0.15 um with 0.45 um fingers, whose V0 lies 2 to 18 mV below
0.48 V, and pays for sitting above V0 with a PTAT slope.

Reference characterisation
--------------------------

``make ref-bench`` runs ``benches/ref_char.sp`` on estro_ref with VDRAIN from
estro_bias at tt, ss and ff (the native's drain also runs on a fixed 1.2 V copy
to separate VDRAIN's share), ``benches/ref_fall.sp`` on the 3.3 to 1.0 V fall in
100 us at each sign-off corner's temperature, and ``benches/ref_mismatch.sp``
(30 instances, seed 1, tt). The figures below are from that run on the
schematic of commit 896f9ff, with the segments re-sized for the trim span
(section 3), at 27 C and at the code nearest 0.48 V unless the row says
otherwise.

========================================== =================== =================== ===================
Figure                                     tt                  ss                  ff
========================================== =================== =================== ===================
VREF at code 0 / 8 / 15 (V)                0.4359 / 0.4799 /   0.4377 / 0.4825 /   0.4335 / 0.4769 /
                                           0.5186              0.5199              0.5173
Code nearest 0.48 V                        8                   8                   9
Step mean / min / max (mV)                 5.51 / 5.51 / 5.52  5.48 / 5.28 / 5.88  5.59 / 5.16 / 5.83
VREF at -40 / 27 / 85 C (V)                0.4765 / 0.4799 /   0.4765 / 0.4825 /   0.4801 / 0.4825 /
                                           0.4820              0.4857              0.4848
Drift at -40 / 85 C from 27 C (%)          -0.72 / +0.43       -1.25 / +0.67       -0.50 / +0.48
Slope, VDRAIN from bias / fixed (uV/K)     44.0 / 65.2         73.8 / 92.7         37.7 / 60.2
VDRAIN slope with temperature (mV/K)       -1.25               -1.16               -1.35
V0, fixed drain / bias drain (V)           0.464 / 0.469       0.460 / 0.464       0.469 / 0.473
dVREF/dVDRAIN (mV/V)                       17.9                16.6                19.6
Line, VDDA 1.8 to 3.6 V, steepest (mV/V)   0.28                0.31                0.28
Reference current at -40 / 27 / 85 C (nA)  9.9 / 218 / 1170    3.0 / 90 / 566      38 / 523 / 2840
VREF change on the 100 us fall (mV)        -0.23 (27 C)        -1.77 (-40 C)       -0.23 (85 C)
========================================== =================== =================== ===================

The native is 12.05 um wide at code 8 in fingers of at least 0.45 um, a fixed
2.70 um part and 15 segments of about 1.19 a code. The segment widths come
from ``make ref-trim`` (``estro/reftrim.py``), corrected by simulation to
5.60 mV a code at tt with VDRAIN fixed at 1.14 V. The diode is 19 fingers of
1.0/0.18 um (see the drawn core below for the sweep that chose it). Sitting
above V0 costs about 4.1 uV/K for each mV, and VDRAIN's own drift takes about
-22 uV/K of the slope away, so the end codes drift far more than the middle
ones (-135 uV/K at code 0 and +202 uV/K at code 15, tt). VREF's mean and sigma
over the 30 instances are 478.0 and 4.17 mV (0.87%), against the 1.2% share
of the trip sigma. Before the re-size the same seed gave 3.30 mV (0.69%). The
finger count changed, so the two runs draw different mismatch, and 30
instances estimate a sigma to about 13%; the whole run's trip_sigma row is
the figure that counts.
The VDRAIN follower stays at 40/2 um, and VDRAIN moves by 0.011 V per volt of
VDDA at every corner.

COLD sets at -6.5, 8.5 and -22.5 C and clears at -3.5, 12.5 and -19.5 C (tt, ss,
ff, ``make bias-bench``). It is held by a latch while PD_H is high or BIAS_OK is
low, and the latch opens 6.4 to 12.8 us after BIAS_OK rises. Over a PD pulse
and the bias restart COLD moves by at most 3.1 mV.

Divider
-------

The string is twelve pfet_01v8_lvt units of W 10, L 0.6 um in four 2.5 um
fingers (6 um2), each in its own n-well at its source, with TAP at n2. Cb and
every Cff segment are made of 2.95 um square cap_mim_m3_1 units of 19.2 fF,
engaged while COLD is set and held on the hold bus, driven by the estro_hold
follower, while it is clear. The counts put Cb and the tap's own parasitics
(5.4 units, found from the cold falls) near 80 units, so every Cff is within
1.3% of its exact count.

=========== ===== ======= ========
Segment      T    Units   C (fF)
=========== ===== ======= ========
Cb           -    75      1442
Cff12        12   16      308
Cff11        11   18      346
Cff10        10   20      384
Cff9         9    23      442
Cff8         8    27      519
=========== ===== ======= ========

The figures below are from the divider's own decks (``benches/div_fall.sp``,
``div_early.sp``, ``div_pdexit.sp``, ``div_slow.sp``, ``div_mismatch.sp`` and
``loop.sp``) on the schematic of commit 49c8098, with the comparator's input
stage as TAP's load. A negative lag means that TAP crossed early.

========================================== ========= ========= =========
Figure                                      tt        ss        ff
========================================== ========= ========= =========
String current, 27 C, 3.3 V, LVL 1 (nA)     252       40.8      5030 (85 C)
Cold fall lag, -40 C, COLD set (mV)         +0.42     -4.23     -0.40
Warm fall lag, 27 C (mV)                    3.28      23.3      0.54
Warm fall lag, 85 C (mV)                    0.44      2.36      -0.06
Warm fall lag, 10 C, COLD clear (mV)        6.7       56.2      1.0
Most early trip from 3.6 V, any level (%)   +0.18     +0.28     +0.06
Phase margin of the follower (deg)          88.7      88.8      88.7
Follower offset (mV)                        +0.70     -1.87     +3.36
PD exit, warm, COLD clear, 27 C (us)        0.70      4.86      0.13
1 V/s ramp at -40 C, fall error (%)         0.0004    0.0055    0.000
========================================== ========= ========= =========

The string opens in power-down only while COLD is clear. A cold string keeps
its ratio through power-down, so at -40 C TAP is at 0.432 V when PD is
released at 2.376 V and needs no settling. Over 30 mismatch samples at tt the
tap ratio has a sigma of 1.08%, against the 0.6% share of the plan's budget,
because the kit gives pfet_01v8_lvt a matching coefficient of 10.9 mV um
(4.4 mV for a 6 um2 unit, not 2.1 mV). Reaching 0.6% needs about 23 um2 a unit,
and at 12 um2 the warm lag at ss already grew to 48 mV at 27 C and 123 mV at
10 C, so the units stay at 6 um2 and the trip sigma row is judged on the whole
circuit.

2. Failures and fixes
=====================

Each entry gives what failed, its cause and the fix.

Reference and divider
---------------------

* The V0 sweep took 3.8 GB for each deck. Every kit instance carries its own
  model bins, so the sweep was split into one deck for each pair of lengths.
* ngspice reported no valid model name at W/nf = 0.42 um, a floating-point
  effect at the bin edge. Fingers are 0.45 um or wider.
* A p-well to deep n-well diode (``pw2dn``) on the native's isolated well
  collapsed VREF to a few mV in the operating point, and the first cut dropped
  it. The terminal order and units were right. The kit's card divides its
  series resistance of 9e-10 ohm by the area in square micrometres, which
  leaves about 5e11 S between the p-well terminal and the junction, and at
  0.48 V double precision cannot resolve that drop. The reference carries a
  local card with the kit's pw2dn parameters and no series resistance, as in
  the kit's own no-resistor variant, which the combined library lacks.
* Trim segments sized by a correction loop diverged when a correction changed
  a finger count or took a finger under 0.45 um, which carries 5 to 10% more
  current per um. Finger counts are fixed first, and every finger stays at
  0.45 um or more.
* The trim steps spread by corner (3.7 to 4.8 mV at ss, 4.6 to 5.6 mV at ff)
  whatever the finger width, because dVREF/d ln W changes with the level
  differently at each corner. Near the codes each corner needs the step is
  4.3 to 4.9 mV. The largest ff step (code 0) is half a step of 0.57%, just
  over the 0.55% residual share.
* The divider's operating point at ss, -40 C was wrong with the default gmin,
  because the 1e-12 S shunts exceed the string's 5.8 pA. Every simulation runs
  with ``gmin=1e-15`` and gear integration.
* A Cff sized 1.2 times the capacitive-ratio formula tripped 104 mV early at
  ss, -40 C. The string's own gate capacitance already couples VDDA to TAP, so
  each Cff segment is now sized by simulation (about 0.75 times the formula).
* PD and bypass switches of 2 um moved the ratio at ff, 85 C by 0.65%. They
  were widened to 10 um.
* Cff11 sized at 0.75 of the capacitive-ratio value had been tuned on runs in
  which the floating plates dragged TAP down, so with the plates held the fall
  at tt, -40 C crossed 250 mV late. Cff11 was scaled by 1.2 in side (2.643 V
  at tt and 2.690 V at ss on the divider alone), and the other segments by the
  same factor.
* A disengaged Cff plate floated, followed VDDA below VSS on a fast fall, and
  its TAP switch (gate at 0 V) conducted with the plate as its source, pulling
  TAP to -0.47 V until ngspice stopped on a time step. The same plate leaked
  toward 60 mV, so engaging it stepped TAP by -43 mV. Every plate is now
  switched either to TAP or to a hold bus driven by a unity-gain copy of VREF,
  and engagement moves TAP by at most 1.2 mV. A native clamp from the bus to
  VSS conducts before any TAP switch can once the buffer stops below 1.3 V.
* A two-stage Miller buffer for the hold bus sagged 240 mV on a fall, because
  its compensation node must follow VDDA and took the whole tail current. A
  current-mirror amplifier with the plates as its only high-impedance node
  replaced it.
* Hold-buffer output mirrors of 2 um fingers against 1 um reference units gave
  a 27 mV offset. Eight 1 um fingers brought it to +1 mV at tt.
* Switching Cb with COLD removed the warm lag at ss, 27 C (3.5 mV early) but
  left its plate floating near 80 mV at -40 C, so COLD setting at a steady
  VDDA stepped TAP by -317 mV. Cb stays fixed on TAP in this cut, and the
  warm-lag case stays open.

* The first cut's quarter-unit string (55 mV a diode at the trip) needed
  15 pF of gate and a 2 pF Cb, and its tap's time constant at ss, -40 C was
  about 50 ms. No trip was found at ss, -40 C, the hysteresis read 174 mV and
  a cold recovery took 140 ms. The second cut returns to twelve whole units
  with the tap at n2 and VREF at 0.48 V.
* With the whole comparator on TAP, the operating point at ss, -40 C often
  failed and fell back to a transient one, leaving TAP 0.5 to 3% off. The
  divider decks load TAP with a copy of the comparator's input stage through
  10 ohm and set rshunt to 3e14, and no final run used the fallback.
* A comparator stand-in without cascodes let its drain follow VDDA, so its
  gate-drain capacitance acted as extra Cff and the cold fall read 13.6 mV
  early. With the cascodes it reads 4.2 mV early.
* Logic-size drivers on the TAP switch gates kicked TAP by 10 to 12.6 mV for
  about 1 ns on engagement. Long-channel drivers alone left 5.8 to 7.6 mV,
  because the long inverter pulled its own output 0.5 V below ground. Closing
  each Cff segment after Cb brought the kick to 3.8 to 4.3 mV.
* Cb at 76 units left every level about 1.7% late in capacitive ratio, since
  the tap's own parasitics are worth 5.4 units, not 4. Cb is 75 units.
* The unit current depends on the finger width (W 8, L 0.5 gave 189, 281 and
  431 nA with 1, 2 and 4 fingers), so the finger width is part of the size.
* Idling the Cb switch gate at the hold bus saved 0.5 mV of engagement kick,
  but on a warm power-up at tt, with COLD starting set, the follower had no
  headroom below VDDA 1.8 V and the bus sat at 0.84 V against a TAP of
  0.26 V. When COLD cleared at VDDA 1.4 V the Cb switch still conducted, and
  the hold switch, gated by cold_n alone, closed before the slow en_b edge had
  opened it, so TAP rose to 0.50 V and RESETN rose at 1.51 V (powerup rows
  missed). The gate now idles at VSS, and the Cb plate reaches the bus through
  a second switch gated by en_b_n, so a disengagement never joins TAP to the
  bus. Both powerup rows are met again at every corner.
* TAP stepped by 9.0 to 9.3 mV (tt, ss) when COLD cleared at a steady 2.7 V,
  against the project row cold_clear_step (5 mV), because the plate switches
  leave their channel charge on the 100 fF that remains on TAP. The first
  attempt, the second hold switch above, removed only the 240 mV case at low
  VDDA. The second attempt, full-size dummy switches on TAP in opposite phase
  to Cb and every Cff switch, over-cancelled (14 to 21 mV on clearing, 7.8 to
  12.2 mV on engagement). The third, one dummy against the Cb switch alone,
  gives 3.0 to 4.1 mV on clearing and 3.5 to 4.8 mV on engagement at the
  three corners (``signoff sim``, coldset).

* With the divider drawn and extracted, the engagement step read 5.01,
  6.82 and 4.33 mV at tt, ss_cold and ff_hot (5.47 at sf), against the
  project row's 5 mV (``signoff sim``, coldset). An ideal follower in a copy
  of the extracted netlist still read 5.36 and 7.25 mV, so the hold follower
  was not the cause. Three couplings were: the Cb switch's gate wire ran
  0.17 um beside TAP's metal1 (0.39 fF, a +6.5 mV peak at ss, -40 C before
  the switch conducted), en_b_n and cold_n fell onto the hold bus through 6.5
  and 2.4 fF, and IBN took 1.07 fF from en_b_n (a -63 mV kick on the bias
  that the comparator shares). Every TAP switch and the TAP dummy now have
  their gates contacted beyond the plate end of the strip, the hold bus and
  IBN run between VSS tracks in the divider, and two long inverters delay
  the segment enables (en_b_d) so a Cff plate is still on TAP while the tail
  of en_b_n's edge reaches the dummy. The rows then read 3.04 / 3.49 / 3.37
  mV on engagement and 3.92 / 3.19 / 2.09 mV on clearing (tt / ss_cold /
  ff_hot), and 2.96 / 3.87 mV and 3.18 / 2.34 mV at sf and fs
  (``signoff sim`` of ``records/crossings.toml``, coldset, branch of commit
  b3f8fcc). Attempts that failed: slow enable edges (2 us, starved from IBN)
  made both steps worse (up to 20 and 30 mV at ss, -40 C), because at 2.7 V
  TAP's source resistance is tens of megaohms and the Cb plate floated
  through the ramp; a logic-size en_b_n inverter (10.1 mV); a dummy gated by
  the segment enables (18 to 20 mV on clearing, since a minimum dummy carries
  about five times a Cff switch's charge); the TAP switches placed first in
  their rows (7.5 and 15.8 mV). TAP's extracted wiring rose from 61.8 to
  73.6 fF, which lowers the capacitive ratio by about 0.6%.

Bias and comparator
-------------------

* BIAS_OK rose at VDDA 1.0 V and stopped the start-up before the core ran, so
  the core reached 90% only at 3.3 V. The injector and the BIAS_OK copy were
  moved so that the NMOS gate line is charged before BIAS_OK can rise.
* An injector switched from vp to vn stacked both diodes, so the core reached
  90% only at 1.72 V at tt. A PMOS injector from VDDA into vn reaches it at
  1.12 V at tt and 1.36 V at ss, -40 C.
* A BIAS_OK copy on the NMOS side fired 0.4 us after PD fell, before the loop
  held, and the comparator then took 9 us at ss, -40 C. The pull-up copy now
  comes from vp, the lagging side.
* Holding the comparator's internal node low before BIAS_OK made DEC_H pulse to
  1.36 V on power-up. That node is now held high (decision low) by a PMOS
  gated by BIAS_OK.
* Without cascodes, kickback through Cgd into the high-impedance VREF cut the
  hysteresis from 6.9 to 2.4 mV at ss, -40 C. The input pair has native
  cascodes gated by IBN.
* Latch hysteresis from a load ratio of 8/7 spread from 0.6 to 27 mV over
  mismatch samples. The cross-coupled loads are 5/7 for gain only, and the
  hysteresis comes from a 19 nA sink switched onto the winning side.
* A pfet_g5v0d10v5 of L 32 um has no model bin (the bins stop at 20 um). Two
  devices of L 16 um are placed in series.
* The latch that holds COLD flipped on the BIAS_OK edge under trapezoidal
  integration with 0.2 us steps. With gear, which every sign-off run uses, it
  holds, and the block benches use the sign-off options.
* Without a delay the latch let COLD glitch after PD, because the COLD
  decision node restarts from where the leak left it and takes several us at
  ss, -40 C. The latch opens only after a 0.42/8 copy of the bias current has
  charged a W 4, L 8 gate (6.4 us at tt, 12.8 us at ss, -40 C).
* On a cold power-up at ss, -40 C the COLD latch came up clear. The bare cold
  string could not hold TAP, which rose to 0.75 V at VDDA 1.66 V, and RESETN
  rose at 1.84 V in test mode (powerup rows missed). A 6 x 6 um MIM capacitor
  now holds the latch's inner node low against the output PMOS's gate
  coupling, so COLD starts set and the capacitive divider is engaged from the
  first volts. A warm part clears COLD when the latch first opens.
* After a PD pulse at ss, -40 C the comparator restarted with its second
  stage slewing through the decision inverter's threshold, so DEC_H rose,
  fell for about 0.2 us and rose again about 11 us after BIAS_OK. The first
  rise ended the release logic's PD blanking, and the low pulse cleared the
  count, a false 250 ms reset. Releasing the comparator later did not remove
  the pulse, which moved with the release. The release logic now ends the
  blanking only when DEC_L is high at two clock edges in a row. The Icarus
  testbench has the chattering case, and the project row pd_pulse_high holds
  RESETN high through the system bench's PD pulse.
* BIAS_OK now follows the COLD latch's delayed enable, 6 to 15 us after the
  core is up, so the comparator's output is released only once COLD holds
  its true state. bias_restart reads 13.9 to 14.9 us instead of about 1 us.
* A pfet_01v8_lvt leakage device for COLD moved its threshold by +43 K at ss
  and -40 K at ff. A native at Vgs = 0 moves it by about 15 K, and COLD sets at
  -6.5, 8.5 and -22.5 C at tt, ss and ff.
* With the new reference diode and the core extracted, two of the 30
  mismatch samples fell back to ngspice's transient operating point with VREF
  seeded at 0.48 V (``signoff run`` on commit 1d29cb2). Seeded at 0.476 V, its
  mean over mismatch, all 30 converge (operating points of the 30 decks run
  alone). After the power-up hold was added, the hysteresis bench's operating
  point at ss, -40 C fell back too (commit 9bf934b); a seed of BIAS_OK at
  VDDA in that bench alone mends it, while the same seed in the shared
  nodeset file left one mismatch sample on the fallback.
* With the divider extracted, the power-up rows missed at ss_cold
  (powerup_release -496.7 mV, powerup_low 1.62 V; ``signoff run`` on commit
  74f504b), while the same circuit with only the reference extracted met them
  (+59.9 mV, ``signoff sim``). COLD powers up set, but below VDDA of about 1.2
  V no plate switch has gate drive at ss, -40 C, so the Cff plate rides at
  0.88 times VDDA, a ratio that puts about 47 fF from the extracted plate to
  VSS against its 346 fF MIM. When the switches close near 1.3 V, that plate
  lands on TAP and Cb, TAP jumps from 0.12 to 0.34 V, reads up to 140 mV high
  during the 100 us ramp, and crosses VREF at VDDA 2.04 V. The string removes
  the excess in about 0.13 ms. BIAS_OK is now held for a further 0.27 to 0.41
  ms after a power-up from zero (a quarter of the COLD branch's PTAT current
  charging 0.29 pF, read by an inverter skewed high), so the comparator is
  released only after TAP has settled. Only the loss of VDDA discharges the
  timer, so PD and a bias restart leave it spent (bias_restart and
  pd_release_low are unchanged). The first attempt, with an inverter of equal
  halves, let BIAS_OK pulse high at the enable when VDDA returned 0.2 ms after
  a collapse, because the timer node stays near 0.64 V.
* The hold covered the 100 us ramp only. At ss_cold (LVL 1, TRIM 8) RESETN
  rose at VDDA 2.541, 2.542, 2.564 and 2.610 V on ramps from zero of 1.5, 3,
  10 and 30 ms, against the slow-ramp rising trip of 2.637 V, and VDDA raised
  at 1.1 V/ms to 15 mV below that trip and held there set DEC_L (rampup
  bench of commit 211514b, ``signoff sim`` at ss_cold on the circuit of
  commit b5db976). In ngspice runs of the whole circuit built by hand from
  the bench's netlists (decks not kept), the hold ended at a fixed time, at
  VDDA 1.07 to 1.46 V on those ramps, while the Cff plate's charge kept TAP
  about 4.5% above its ratio for tens of ms. The drawn divider's capacitive
  ratio at ss_cold is also above 2/T (19.05% at T = 11 for a 0.1 V step at
  2.6 V), but from a settled 1.6 V a 1.1 V/ms ramp released 2.5 mV above the
  rising trip, so the charge from the power-up is what failed.
  The divider now holds TAP at VSS through a minimum NMOS while PWRUP is high,
  and the bias block drives PWRUP through the hold while PD_H is low. The
  plates that have closed onto TAP are discharged with it, and TAP rises to its
  ratio from below once the hold ends. In the whole run on commit 3aab66c
  RESETN rises at 3.3, 3.3, 3.026 and 2.807 V on the four ramps at ss_cold,
  and DEC_L stays at 0 V in the band at every corner. At tt and ff_hot COLD
  clears early in the power-up, and the margin shrinks with the ramp's slew,
  to 2.24 and 1.28 mV on the 30 ms ramp.
  At ss_cold the first release on the 100 us ramp now comes 1.2 ms after the
  start (the same hand-built runs), so the system and pdexit benches leave
  test mode at 2.5 and 2.0 ms. With TEST falling at 1.5 and 1.4 ms as before,
  test mode ended before the first release's 16 clocks, and pd_pulse_high
  failed at ss_cold (``signoff sim`` of the system bench before the PD_H gate
  below was added) and pd_release_low read 29.49 clocks (whole run on commit
  dd89474).
  PWRUP needs PD_H low, so that a part powered up in power-down does not run
  its string into TAP's discharge. Such a part runs the hold when PD is first
  released, and at ss, -40 C DEC_L then rose 1.17 ms after PD's release, after
  the 16-clock blanking, so in normal mode RESETN asserts for a full count (0.38
  ms at tt, -40 C, the same hand-built runs).

Logic and co-simulation
-----------------------

* With no timescale in the RTL, the d_cosim output never moved. The RTL
  carries ```timescale 1ns / 1ns``.
* XSPICE drops trtol to 1, which gave 810k time points and 178 s for 8262
  clocks. ``.option xtrtol=7`` gives 529k points and 132 s with the same
  count.
* An adc_bridge with an unknown band between in_low and in_high reached the
  RTL as two rising CLK edges. The bridges switch at VCORE/2.
* The first down shifter switched at 0.99 V at tt. The VDDA PMOS was widened
  to 4 um and the VDDA NMOS lengthened to 8 um, giving 1.02 V.
* The release logic had no reset of its own, so after VCORE came up its flops
  were unknown until DEC_L had been low for 16 clocks, and the system and
  pdexit benches held VDDA at 0 V for 1 ms with CLK running to flush them.
  Flops alone cannot mend this. At a power-up with PD and DEC_L low the pins
  look exactly as in the bias restart after PD, where RESETN must stay high,
  and a flop may power up in that state. A second estro_lsdn with its input on
  VDDA now gives VDDA_OK, which is low whenever VDDA is below the shifter's
  threshold (about 1 V) and draws no static current. VDDA_OK gates the PD
  window and asynchronously clears the two flags that let a window blank,
  pd_seen (a PD rising edge with VDDA present) and pd_held (a clock edge in PD
  with VDDA present). RESETN is therefore low from VCORE's first moment
  whenever DEC_L is low, and both benches start their VDDA ramp at 0 s. With
  estro_comp, estro_ref and estro_div extracted and the release RTL of commit
  fa6434b, ``signoff sim`` gave release_clocks 8193.2, 8193.3 and 8193.3 and
  pd_resetn_min_v 1.80, 1.62 and 1.98 V at tt, ss_cold and ff_hot (system),
  pd_release_clocks 15.16, 15.19 and 15.19 (pdexit), and the powerup figures
  of the whole run before the change. With blank's former equation, which has
  neither VDDA_OK nor the flags, the Icarus reset test counted unknown RESETN
  samples in four of its five power-on sequences.
* yosys-slang refused the first form of that mend, a window with both an
  asynchronous set (PD) and an asynchronous clear (VDDA absent), with
  ``multiple asynchronous loads unsupported``. The window keeps its PD set
  alone, and the two flags carry the clear.
* A PD that ends before any clock edge once VDDA has returned inside it
  leaves no window, because pd_held needs that edge. The count then restarts
  at the bias restart. RESETN has been low since the supply loss in that case,
  and at most one clock of count is lost.
* The behavioural macro first dropped DEC_L at the same instant as PD fell.
  Icarus then saw clear_n low before blank rose, and every PD release cleared
  the count. The model now delays DEC_L's fall by 50 ns after PD (PD_H through
  the up shifter), the order that the RTL relies on in silicon.
* The first flow run stopped in clock tree synthesis with RSZ-0060 after 102
  hold buffers, because the 1 ns clock uncertainty of the SDC applied to hold
  as well. It is now a setup margin only.
* One case is not covered. If VCORE powers up while VDDA is already above
  about 1 V, VDDA_OK is high from the first moment, and the flags, the window
  and done keep whatever state they power up in. With DEC_L low, RESETN can
  then be high for up to 16 clocks until the window runs out, and with DEC_L
  high it can rise without the 8192-clock count. The specification keeps
  VCORE present throughout, so the case is listed rather than mended. Covering
  it would take a power-on reset on VCORE.

The logic and flow benches gave the figures below on commit fa6434b, from
``signoff sim signoff/estro.toml logic`` and ``signoff sim
signoff/estro.toml flow``. The logic bench simulates the RTL inside a
behavioural macro (``models/estro_behav.sv``, parameters from
``models/estro_params.vh``). The flow figures come from the routed database
of the stock OpenROAD flow, read again by OpenSTA with both corners'
Liberty, the flow's own extraction and the 5% derate.

==========================================  =========  ==========================
Figure                                      Value      Source
==========================================  =========  ==========================
logic.failures                              0          RTL with the model
logic.x_outputs                             0          RTL, five power-on runs
flow.violations (routing DRC and antenna)   0          routed layout
flow.setup_slack_ns                         18306.67   ss, -40 C, 1.60 V
flow.hold_slack_ns                          0.219      ff, 100 C, 1.95 V
flow.netlist_failures                       0          gate netlist, unit delays
==========================================  =========  ==========================

Benches and scripts
-------------------

* The first gm/ID script swept every length by ``alterparam`` and ``reset``,
  and every length but the first came out flat in ID/W. The script now places
  one device for each length on a single sweep.
* The operating point at ss, -40 C failed with the default iteration limits and
  fell back to a transient operating point, which left the string and TAP
  unsettled. The runs use ``itl1=1000 itl6=500`` with gmin 1e-14 (1e-12 pulls
  TAP 4% low, 1e-15 does not converge), and the ramp benches seed each string
  node at its share of VDDA (``estro/nodesets.py``).
* Inside the hysteresis band the operating point has two solutions, and a ramp
  started 3% above the target could begin with DEC_H low. DEC_H is seeded high,
  the state reached from above.
* In batch mode ngspice ran a deck's analysis again after its control section,
  and the co-simulated RTL can't run twice. Control sections end with quit.
* The system bench ran 10 ms of its 258 ms in 175 s at reltol 1e-4 with a
  2 us step limit, which projects to about 75 minutes against its 45. The
  deck sets KLU, reltol 1e-3 and a 10 us step limit between clock edges,
  which gave 87 s for the first 10 ms and 7.9 s for each further millisecond
  of counting (``build/work/lead/sysprobe``, not kept). Trapezoidal
  integration was faster again but let RESETN fall during the PD pulse, where
  gear holds it high, so gear stays.
* A whole CI run of the first cut on a clean clone ended SIGNOFF FAIL, because
  the system bench ran past its 45 minutes at every corner under the load of
  the other benches. Its clock was a pulse source, whose 5 ns edges put a
  breakpoint and about 24 time points on every edge. A 32.768 kHz sine through
  the fixture's 1 kOhm, squared by the kit buffer in front of the logic, has
  no breakpoints and took 264 s of CPU at tt in ``signoff sim`` on the first
  cut's circuit, against 2019 s, with vntol 1e-5 and abstol 1e-11. With the
  whole-unit string and without the fifteen trim up-shifters the bench takes
  3 to 4 minutes a corner.
* At ss, -40 C the first cut's system bench gave no release count: after the
  brown-out DEC_L rose 140 ms after VDDA recovered, because Cff was engaged
  only while DEC_H was high and the 2 pF Cb charged through a picoamp string.
  In the second cut Cb and Cff stay engaged on a rise while COLD is set, and
  the release is counted from VDDA crossing the level (8192.6 clocks at
  ss_cold).
* ngspice's ``.meas`` cannot use another measure's result in a ``when`` or
  ``at`` value at parse time. Those measures run in the control section.
* The trip reader refused equal time stamps, which ngspice's printed precision
  gives near a comparator edge, and a VDDA that moved back by 35 uV on the
  source impedance. The ramps are printed with 15 digits, time may not run
  backwards, and VDDA may move back by at most 1 mV.

3. Records outside CI
=====================

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block through
``records/crossings.toml`` at the skewed corners and the crossings. The whole
circuit is simulated in each run, with estro_comp, estro_ref and estro_div
extracted and the other blocks as schematics. The figures below are from that
run on commit edf9e62. The quiescent row is specified at the typical corner
only, so its figures here are a record, not a miss.

======================= ======== ======== ========== ========== ========== ==========
Corner                   hyst     iq       loop PM    engage     clear      PD exit
                         (mV)     (uA)     (deg)      step (mV)  step (mV)  (clocks)
======================= ======== ======== ========== ========== ========== ==========
sf, 27 C                 50.8     1.74     88.7       2.96       3.87       15.4
fs, 27 C                 47.5     3.72     88.7       3.18       2.34       15.5
ss, -40 C, R/C low       37.4     0.57     88.4       3.99       4.12       15.4
ff, 85 C, R/C high       58.6     8.15     89.2       3.36       1.78       15.5
======================= ======== ======== ========== ========== ========== ==========

Every project row holds at every crossing. The engagement step at sf read
5.50 mV on the schematics of commit 0076be9; the drawn divider's layout fix
(section 2) brought it to 2.96 mV. At the bottom of the VDDA range
(``benches/lowsupply.sp``, 1.92 V level at TRIM 8, VDDA held at 1.8 V, then up
to 2.2 V and back at 20 V/s) RESETN stays low at 1.8 V and every block works.
At ss, -40 C with VCORE 1.62 V the rising and falling trips are 1.917 and
1.891 V, and at ff, 85 C with VCORE 1.98 V they are 1.933 and 1.889 V.

Ramp rate
---------

``make slow-ramp`` reads the untrimmed falling trip at the 2.64 V level at ss,
-40 C on ramps of 0.5 and 1 V/s (``benches/ramprate.sp``). Both read
2.6002 V with the reference and the divider extracted (commit 74f504b; 2.5916 V
on the schematics of commit 55107ad), well inside the 0.2% that the two must
agree to. The trim and
mismatch benches ramp at 30 V/s at 27 C, and every slow ramp stops at RESETN's
first fall. The trim bench prints the lag of the search ramp against its own
1 V/s trip at the same code as ``search_lag_pct``, which read -0.0231,
-0.0337 and -0.0145% at tt, ss_cold and ff_hot (``signoff run`` on commit
b88072e, comparator, reference and divider extracted; -0.0283, -0.0369 and
-0.0223% on commit bfa855a, before the trim was widened), inside the 0.05% that allows the
faster ramp. At 10 V/s it read -0.0083 to -0.0134% (commit 55107ad).

Drawn core
----------

``layout/estro_core.py`` draws estro_comp, estro_ref and estro_div with gdstk.
Each passes KLayout and Magic DRC, LVS and the row of its own configuration
(``signoff run`` of ``signoff/estro_comp.toml``, ``estro_ref.toml`` and
``estro_div.toml`` on commit edf9e62, and of ``estro_div.toml`` again on commit
3aab66c with the divider's TAP discharge). The reference's well junctions stand in
estro_wells, at the areas that ``make layout-wells`` prints, beside the
extracted reference. LVS of the divider compares against
``build/layout/estro_div.lvs.spice``, which the script writes from the
schematic without the units' n-well junctions, because Magic extracts no well
junction. Ten of those wells sit on string nodes with no port, so they are not
in the extracted divider (``divider_well_junctions`` in ``signoff/pending``).

The sizes and the rows of the three cells are given below.

========== =============== ============ ==========================================
Cell        Size (um)       Area (um2)   Row on the cell alone (tt / ss_cold / ff_hot)
========== =============== ============ ==========================================
estro_comp  40.42 x 76.22   3081         comp_hysteresis 9.45 / 7.30 / 11.08 mV
estro_ref   44.94 x 91.02   4090         ref_code8 481.0 / 482.3 / 479.5 mV
estro_div   77.89 x 250.75  19531        div_tap_ratio 18.182 / 18.182 / 18.187 %
========== =============== ============ ==========================================

The drawn core takes 26702 um2, over the 0.02 mm2 goal of the plan, and the
divider's MIM array is about 60% of the divider's height. The reference grew
from 44.94 x 72.97 um (3279 um2) when its trim was widened (section 3), and
its row reads the figures above in ``signoff run signoff/estro_ref.toml`` on
the widened reference.

The first whole run with the reference and the divider extracted (``signoff
run`` of ``signoff/estro.toml`` with their layout keys, on commit 88f03f3
merged with main, not committed) missed these rows:

* trip_error gave no trip for the 2.88 V level at ff_hot, 85 C, and
  detection_warm none at ff_hot, 85 C.
* trip_sigma had 6 of its 30 samples without a trip in the ramp window.
* powerup_release read -537 mV and powerup_low 1.62 V at ss_cold.
* cold_engage_step read 11 to 48 mV and cold_clear_step 10 to 14 mV, because
  TAP runs beside the plate-switch enables (3.7 fF to en_b, 2.3 fF to en8,
  1.7 fF to en_b_n) and holds only about 100 fF while the plates are off.
* The planted PD fault was no longer caught, since pd_release_low's bench
  then failed or passed alike.

Second attempt at the drawn core (branch split-fingers, commit b8d5c60, not
landed; its whole run was stopped after the trim, mismatch and hysteresis
benches):

* The divider's channel tracks now put TAP first, between two VSS tracks over
  its whole length (``SHIELDS`` in ``layout/estro_core.py``). Its extracted
  coupling to the plate-switch enables fell to 0.39 fF (en_b), 0.75 fF
  (en_b_n) and 0.42 to 0.54 fF (en8 to en12); TAP's wiring to VSS rose from 18
  to 43 fF. The cell grew to 76.63 x 237.62 um. The landed layout is this one;
  the reference and the comparator are unchanged.
* The trunk order of the reference and the divider followed Python's string
  hashing (a set), so two runs of the script drew the trunks in another order.
  It now follows the order in which the rows use the nets.
* The missing 2.88 V trip at ff_hot, 85 C was the trim bench's: the first ramp
  started at 1.03 times the level, inside the hysteresis band (falling trip
  +1.6%, hysteresis 2%), and the second ramp stopped at 1.02 times the level,
  above the trip. The second ramp now runs down to the first one's end; the
  trip then read 2.9267 V (+1.62%).
* Every multi-finger device was written one finger to an instance. Split over
  combined drain current at ss / ff, 27 C, from single-device decks: reference
  diode 0.33 / 2.63, natives 0.82 to 0.94 / 1.06 to 1.21, divider units 0.95 /
  1.03, 5 V loads and tails 0.94 to 1.06, equal at tt. With the reference and
  the divider extracted, the trim bench found codes 9, 2 and 13 at tt,
  ss_cold and ff_hot and trip errors of -1.29 to 1.65%, and hysteresis read
  49.1 / 37.0 / 59.4 mV. The mismatch bench failed: each finger takes its own
  mismatch sample, the untrimmed trips fell from about 2.70 V to 2.40 to
  2.55 V, and 10 of the 30 samples tripped below the end of the ramp. The sum
  of 44 weak-inversion diode fingers, each with its own threshold, carries more
  current than one device at the mean threshold, which lowers VREF. Scratch
  decks of estro_ref alone (operating point at code 8, tt, 27 C, 16 mismatch
  seeds each, not committed) put it on the diode: VREF's mean and sigma read
  480.2 and 2.91 mV with the multi-finger schematic, 449.7 and 13.2 mV
  finger by finger, 453.5 and 8.3 mV with only the diode split and 481.2 and
  3.3 mV with only the natives and switches split. A diode of 18 fingers of
  1/0.25 um read 480.8 mV nominal, 480.1 and 2.30 mV under mismatch, 474.4 /
  488.3 mV at ss / ff, but 465.0 / 493.6 mV at -40 / 85 C, a steeper slope
  than the present diode's 473.1 / 484.3 mV. The landed schematics keep their
  multi-finger devices until the diode is chosen again.

Third attempt, the reference diode chosen again. The kit scales each
instance's threshold shift at a corner, and its mismatch, by a factor that
grows as the finger's width and length shrink (about 3.9 for 0.45/0.15 um,
1.4 for the same device written as w=19.8 nf=44). ``make ref-diode``
(``estro/refdiode.py``) sweeps the finger size with the drawn natives. For
each size it finds the count that puts VREF nearest 0.480 V at tt, 27 C and
code 8, then reads VREF at the three corners and temperatures and over 32
mismatch copies. Selected rows of its run on commit cf50ee3 are given below
(drift from 27 C to -40 / 85 C, in mV).

============ ====== ============================= ============== ============== ==========================
Finger (um)  Count  VREF tt / ss / ff, 27 C (mV)  Drift tt (mV)  Drift ss (mV)  Mismatch mean, sigma (mV)
============ ====== ============================= ============== ============== ==========================
0.45/0.15    44     480 / 513 / 463               -7.1 / +4.5    -7.8 / +4.1    451.7, 10.40
0.45/0.50    20     481 / 475 / 487               -30.0 / +26.2  -30.8 / +26.2  479.2, 3.61
1.0/0.15     16     479 / 486 / 475               -16.5 / +13.0  -13.3 / +9.1   473.8, 4.38
1.0/0.18     19     480 / 481 / 479               -5.0 / +3.3    -7.3 / +4.2    476.4, 3.74
1.0/0.25     18     481 / 472 / 491               -16.1 / +13.0  -17.4 / +12.9  480.5, 3.43
2.0/0.18     8      480 / 473 / 480               -8.6 / +6.4    -11.6 / +7.7   480.6, 3.43
============ ====== ============================= ============== ============== ==========================

The diode is now 19 fingers of 1.0/0.18 um. It has the smallest drift of the
sweep and moves by less than 1.5 mV between corners at 27 C, and its
mismatch costs 3.6 mV of mean and 3.7 mV of sigma. The steeper slopes at the
other lengths follow the kit's threshold against length, which is flat near
0.18 um. With the new diode the trim step is 4.40 mV a code, so
``estro/reftrim.py`` was rerun at that step and now writes every native and
switch one finger to an instance. The native is 12.0 um at code 8. The
reference alone (extracted, ``signoff run signoff/estro_ref.toml``) reads
479.6 to 482.4 mV at code 8 over the three corners, against 464.1 to
513.6 mV with the 0.45/0.15 fingers. In the whole circuit with the reference
and divider extracted, the trim bench at tt read -0.85, -0.10 and +0.35% of
trip error at -40, 27 and 85 C (code 9), and the mismatch bench gave a trip
sigma of 1.36% with every sample tripping (``signoff sim`` at tt).

The whole circuit now runs with estro_comp, estro_ref and estro_div extracted
(``signoff run`` on commit 8e72fdd). Every locked transistor row is met at tt,
ss_cold and ff_hot; the detection row reads 2.579, 2.605 and 2.574 V on the
extracted core. On the way, the power-up rows at ss_cold and the engagement
step failed on the extracted divider and were mended (section 2), and the
planted PD fault in the divider's schematic no longer reaches the simulation,
because the divider is simulated from its layout. A top-level slip (the PD
shifter's outputs swapped) now stands as the circuit fault that the whole
circuit catches, and the first one stood in ``signoff/pending`` until its
entry redrew the layout before the run, so the patched divider is drawn
and extracted, and pd_release_low catches it with 29.5 clocks at ss_cold
(``signoff run --only faults``, commit 91cbeb7).

Layout failures met and fixed while drawing:

* The schematic's reference diode, written as w=19.8 nf=44, simulates
  differently at ss and ff from the 44 fingers of 0.45 um that Magic extracts
  (0.45/0.15 at 27 C: 95 against 31 nA at ss, 337 against 882 nA at ff, equal
  at tt). VREF at code 8 moves from 480.6 / 496.2 mV to 513.6 / 464.1 mV at ss
  / ff, 27 C. A single-device test deck of the combined models shows the same
  36 mV shift on a diode at 200 nA. The natives split into fingers move by
  about 3 mV. Every device is now written one finger to an instance, and the
  diode was chosen again (the second and third attempts above).
* The new finger counts of the trim segments stopped the native grid's
  dealer (no net left to place), because its middle cells were cut from a
  list sorted by distance, which split point-symmetric pairs at the cut. The
  middle is now taken as whole pairs; the old schematic draws the same GDS.
* VREF shorted to VSS on the first extraction, where the gate's metal1 stub
  on the 0.15 um diode fingers overlapped the source and drain stubs. Short
  gates are contacted beyond the end of the strip.
* IBN shorted to VSS in the divider, where a port stub overlapped the MIM
  spine's tie. Port stubs are placed below the cell.
* The follower's natives extracted as 5 V NMOS without their LVTN marker.
  Each native strip has its own LVTN.
* DRC groups fixed: contacts off the 10 nm grid (m1.5), latch-up spacing
  (rows at most 24 um wide, a tap stripe down the divider rings), poly heads on
  the 0.15 um gates (licon.8a), MIM pitch of 4.45 um (capm.2b, capm.11),
  diffusion over the tap (difftap, nwell.1) and ring-corner contacts (licon.2).
* The drawn wells are larger than the schematic's estimates: reference p-well
  1784 um2 against 480, deep n-well 1985 against 792, divider unit n-wells
  15.4 against 26 um2.
* On the comparator, the INN track beside n2 (2.0 fF) kicked the pins as the
  decision flipped. INP and INN now run between quiet tracks with a VSS shield,
  and the comparator bench reads trips at its sources.


Datasheet records
-----------------

``mk/datasheet.mk`` runs the records that the datasheet gives, one bench at a
time at tt, ss_cold and ff_hot, into ``build/records``: ``make detect-records``
(falls of 10 ms to 10 us after each run's own trim), ``make iq-records`` (every
level at VDDA 1.8, 3.3 and 3.6 V, and PD high at 3.3 V, through
``records/datasheet.toml``), ``make noise-record`` (the trip-noise estimate of
``benches/noise.sp``), ``make trim-records`` (the trim bench) and ``make
hyst-records`` (falling and rising trips at every level,
``estro/hystlevels.py``). ``python3 doc/tables.py records`` writes their
tables to ``doc/datasheet_records.rst``, with each record's commit. The records were made on commits c0b4812 to a6b765a,
which differ only in these records' own benches, scripts and documents.

Failures met while making them:

* In the detect runs the co-simulated release logic drives RESETN from 0 V at
  time zero and raises it about 4 ns later, so a reader that looked for
  RESETN's first fall from time zero refused every run. The delay reader starts
  at the last sample before VDDA leaves its first value, and RESETN must be high
  there.
* The idle-current deck takes its level, VDDA and PD from ``--at``. A default
  ``.param`` in the deck would stand below signoff's own line and override it,
  so the deck sets none and runs only with ``--at``.
* ngspice numbers its plots across analyses, so the two noise analyses after
  two operating points fill noise2 to noise5, not noise1 to noise4.
* The kit gives 8 to 23 fully-on nfet_g5v0d10v5 devices nan integrated noise
  (the divider's PD and plate switches, bias devices, the down shifter's input),
  while the spectra stay finite. The noise post script lists them, and the
  datasheet says the estimate lacks their channel noise.

Seen in the records, not changed:

* A part that powers up with PD high keeps its divider string conducting,
  because COLD powers up set and its latch stays closed while PD_H is high,
  and the string opens in power-down only while COLD is clear. At 3.3 V on the
  2.64 V level it draws 252 nA at tt and 5.19 uA at ff and 85 C, against 0.19
  and 9.8 nA when PD rises 3 ms after a normal power-up (``make iq-records``,
  commit 698ae29). The datasheet gives both.


Review records
--------------

A review of the drawn core asked for a wider trim and for five records that
the datasheet gives (section 5 of the review table). Each is a make target
outside CI that runs one bench at a time through ``signoff sim`` into
``build/records``, with transistors and estro_comp, estro_ref and estro_div
extracted. The circuit is the same from commit dc3efeb, which re-sized the
trim, onwards.

* Trim span (``make ref-span``, the extracted reference alone at 27 C). The
  segments were re-sized with ``make ref-trim --step`` from 4.40 to 5.60 mV a
  code at tt, because the smallest step over the processes (4.05 mV at ff)
  had to reach 5.1 mV for seven steps up to span 7.5%. Codes 0 and 15 lie
  -9.3 and +8.1% from code 8 at tt, -9.4 and +7.8% at ss and -9.2 and +8.6%
  at ff. The reference grew from 44.94 x 72.97 to 44.94 x 91.02 um. With the
  coarser step the 27 C trim picks code 8 at ss_cold and 9 at ff_hot, so the
  trimmed trip at ss, -40 C moved from -0.84 to -1.53% (row trip_error).
* Trimmed accuracy over mismatch (``make trim-mismatch-records``, ten samples
  each trimmed at 27 C on its own, commit 15a5a7b). At ss, -40 C the trip
  error spans -2.59 to -0.92% over the five levels with a sigma of 0.32 to
  0.47%, and at ff, 85 C -0.24 to +1.29% with a sigma of 0.36 to 0.47%. The
  samples chose codes 7 to 10 at ss and 8 to 11 at ff. At ff the samples'
  mean lies 0.7% above the corner's own run. The drift slope changes with
  the code, which may account for it, but that was not analysed.
* Hysteresis at every level (``make hyst-records``, commit 7a0c6e8). It
  scales with T/2, from 53.6 mV at 2.88 V to 35.8 mV at 1.92 V at tt, 27 C,
  and from 40.5 to 27.1 mV at ss, -40 C, within 0.2 mV of the earlier record.
* Current at the five processes (``make iq-process-records``, commit
  7a0c6e8, 27 C, 3.3 V, LVL 1). It reads 1.056, 0.734, 2.377, 1.734 and
  3.720 uA at tt, ss, ff, sf and fs. The bench ``estro/iqblocks.py`` splits it
  by block through 0 V sources on each block's VDDA pin and the devices'
  channel currents. At fs the string carries 3.09 uA (83%), against 0.25 uA
  at tt, because the kit's fs corner shifts the threshold of pfet_01v8_lvt by
  more than its ff corner does (0.155 against 0.09 V), and the comparator
  stays at 0.41 uA.
* Settling of a LVL change (``make lvl-records``, commit be90055, test mode,
  TRIM 8). From LVL 2 to 1 at VDDA 2.5 V RESETN falls after 3.0 us at tt,
  27 C, 2.49 ms at ss, -40 C and 1.9 us at ff, 85 C, and from LVL 1 to 2 it
  rises after 2.5 us, 1.06 ms and 2.2 us. At ss, -40 C COLD is set, so Cb and
  Cff hold TAP and only the cold string moves it. Changes between LVL 1, 0
  and 4 at 3.3 V left RESETN at its rail, with TAP at least 61 mV above VREF.
* Glitch rejection (``make glitch-records``, commit be90055, 2.64 V level,
  test mode, TRIM 8, 100 ns edges). The longest dip from 3.3 V to 2.0 V whose
  flat bottom leaves RESETN high is 2.64 us at tt, 27 C and 1.72 us at ff,
  85 C, and to 2.376 V 3.05 and 2.13 us. TAP follows the dip within about
  0.1 us at every corner, so the filter is the comparator's and shifters'
  delay. With COLD set (ss, -40 C) the capacitive divider passes every dip,
  and the comparator alone still rides through 3.79 us to 2.0 V and 3.28 us
  to 2.376 V.

Failures met while making them:

* On a fresh clone ``make system`` stopped at the missing drawn leaves, since
  it depended on the RTL alone, and on a machine without gdstk and pytest
  ``make all`` and ``make test`` stopped at the imports. make now installs the
  pinned packages of ``requirements.txt`` into ``build/venv`` where the machine
  lacks them, and every target that runs ``signoff`` on the configuration
  builds the RTL, the model and the layout first. Both commands then ran on a
  fresh clone with a Python that lacked all three packages (commit 91cbeb7).
* ``make hyst-records`` and ``make iq-records`` piped their summary through
  tee, so a failed run did not fail make. The Makefile runs its recipes in
  bash with pipefail.
* In the whole run on commit b51cdaf the mismatch bench spent 8.1 minutes
  against its budget of 8, because three of its 30 samples failed gmin and
  source stepping on the widened reference and fell back to a transient
  operating point, 45 to 77 s each. The deck seeds the reference's segment
  sources (the on segments at VREF, the off ones near 0.85 V), and the same
  samples converge in 12 to 18 s with trips within 0.15 mV. The next whole run
  (commit b88072e) spent 6.8 minutes.
* ``benches/noise.sp`` stopped at "too few parameters" for estro_top, because
  it had not been given the VDDA_OK port that the power-on mend added to the
  top level. The port is connected and loaded by a kit buffer, as the release
  logic loads it.
* The whole-circuit operating point needs gmin stepping, about 15 s a run. The
  glitch bench solves it once a temperature and seeds each dip run with it as
  a nodeset, and checks that TAP starts within 1 mV of that solution.

4. Verilog-A model
==================

``models/estro.va`` is a continuous-time model of the macro from VDDA to DEC_L,
compiled by OpenVAF in ``make all`` to ``build/models/estro.osdi``. It has no
events. The falling trip is

    VTRIP = (VREF(T, TRIM) + VOS - HYST(T) / 2) x T_units / (2 x DIV_GAIN)

with T_units of 12, 11, 10, 9 and 8 for LVL 0 to 4 (reserved codes act as
LVL 0),

    VREF(T, TRIM) = VREF_27 + VREF_TC1 (T - 27) + VREF_TC2 (T - 27)^2
                    + TRIM_STEP x (T / 300.15 K) x (TRIM - 8)

and HYST(T) = HYST_IN x T / 300.15 K, temperatures in kelvin where divided.
The native's width grows by one ratio a code, so its logarithmic law is linear
in the code, with a slope that scales as kT/q. The hysteresis is PTAT like the
n Vt of the comparator's switched sinks. TAP is a first-order lag of the DC
ratio times VDDA, with a time constant of TAU_DIV_27 exp(TAU_DIV_SLOPE
(T - 27)). Below COLD_BELOW a feed-forward term, standing for Cb and Cff, sets
TAP's lag on a ramp to TAU_COLD, which is negative where TAP leads. The
comparator's threshold moves by HYST(T) with its own decision, and DEC_L
follows the decision through a first-order lag of TAU_COMP, so a step of the
decision reaches DEC_L after TAU_COMP ln 2. DEC_L is held low below 1 V of
VDDA. The defaults come from ``models/estro_params.vh``, which ``make
model-params`` writes from the bench's fit at tt.

4.1 Model bench
---------------

The ``model`` bench (``estro/modelbench.py``) fits every parameter at its
corner from the blocks alone, with estro_ref, estro_div and estro_comp
extracted and the other blocks from their schematics:

* estro_ref with estro_bias and estro_wells at VDDA 2.64 V, an operating point
  at each of the 16 codes at 27 C, and a sweep from -40 to 85 C at code 8. The
  temperature law passes through the 27 C point, and the largest residual is
  printed. COLD_BELOW is the temperature where estro_bias clears COLD on the
  rising sweep.
* estro_comp with estro_bias, estro_lsdn and a kit buffer as DEC_L's load,
  INP and INN through 200 kohm. A first run reads the thresholds at the
  sources on 0.05 mV/us ramps, and the delay to DEC_L on a 4.18 mV/us fall
  (the 23 mV/us fall of VDDA seen at TAP). A second run reads both thresholds
  again on windows of 1.5 mV at 0.18 mV/ms, the rate at TAP on the 1 V/s ramp.
* estro_div with estro_bias and estro_comp as TAP's load, LVL 1. The DC ratio
  is an operating point at 2.64 V, and the lag is read where a 23 mV/us fall
  from 3.3 V passes 2.64 V, at 0, 27 and 85 C with COLD held clear (the string
  law) and at -40 C with COLD held set (TAU_COLD).

The model and the whole circuit (``benches/estro_fixture.spice``, the RTL in
d_cosim, test mode, CLK still) then trip on the same 1 V/s ramp at LVL 1,
TRIM 8 and the corner's temperature, from 3% above the model's trip. The
model's ramp is preceded by a short fall from 10% above its start, because its
operating point has two solutions inside the hysteresis band, as the
transistors' has. The fitted values below are from ``signoff sim
signoff/estro.toml model --corner CORNER`` in the whole run on commit b88072e,
with the widened trim.

============================== ============ ============ ============
Parameter                       tt           ss_cold      ff_hot
============================== ============ ============ ============
VREF_27 (V)                     0.47990      0.48223      0.47724
VREF_TC1 (uV/K)                 38.56        66.50        13.78
VREF_TC2 (nV/K2)                -137.6       -318.4       28.2
Residual of the law (mV)        0.31         0.24         0.26
TRIM_STEP (mV)                  5.510        5.476        5.586
HYST_IN at 27 C (mV)            8.97         8.74         9.06
VOS (mV)                        -0.23        -0.14        -0.44
DIV_GAIN                        1.0000       1.0000       1.0002
TAU_DIV_27 (ns)                 79.7         521.5        15.1
TAU_DIV_SLOPE (1/K)             -0.0351      -0.0421      -0.0267
TAU_COLD (ns)                   -1832        -3512        -230
COLD_BELOW (C)                  -7.5         10.5         -21.5
TAU_COMP (us)                   3.90         4.36         3.36
============================== ============ ============ ============

The model's trip is compared with the whole circuit's in the following table
(same run). The run time is that of the run's folder, from its first file
to its last log.

============================== ============ ============ ============
Figure                          tt           ss_cold      ff_hot
============================== ============ ============ ============
Model trip (V)                  2.6133       2.6005       2.5969
Transistor trip (V)             2.6137       2.5997       2.5976
trip_diff_mv (at most 25)       0.41         0.80         0.66
Run time (s)                    48           45           48
============================== ============ ============ ============

Before the trim was widened (commit eb2f9f7) TRIM_STEP read 4.33 to 4.34 mV
and trip_diff_mv 0.32, 0.75 and 0.66. TAU_COMP then read 3.86, 4.87 and
3.02 us, VREF_TC2 at ff_hot 31.5 nV/K2 and COLD_BELOW at ss_cold 9.5 C.

On the cold 23 mV/us fall TAP leads its DC ratio, by 42 mV at tt, 81 mV at
ss and 5.3 mV at ff, referred to VDDA at 2.64 V (TAU_COLD times the slew).
The capacitive ratio of the drawn divider is above 2/T. The schematic's
divider led by at most 4.2 mV on the 100 us fall (section 1). The comparator's
delay takes back about as much on the same fall: the ``dip`` bench (``signoff
sim signoff/estro.toml dip --corner ss_cold`` on commit a5cb40e) read the
2.64 V level's trip at 2.6154 V at code 9 on the 23 mV/us fall from 3.6 V,
4 mV below the slow trip of 2.6197 V that the model gives at that code. The
lead was not checked on the whole circuit in any other way.

The planted fault ``tests/faults/trim_bus_reversed.patch`` reverses the
thermometer bus T1 to T15 into estro_ref in ``cells/estro_top.spice``. The
model takes VREF from estro_ref alone, so the whole circuit's trip at code 8
moves away from it. The figures are from ``signoff sim signoff/estro.toml
model`` at each corner in a patched copy of commit eb2f9f7.

============================== ============ ============ ============
Figure                          tt           ss_cold      ff_hot
============================== ============ ============ ============
Transistor trip (V)             2.7356       2.6887       2.7560
trip_diff_mv (at most 25)       122.17       87.69        158.78
============================== ============ ============ ============

4.2 Production trim on the model
--------------------------------

The trim search of ``estro/tester.py`` runs through a rig, either the whole
circuit (``estro.trimbench.Bench``) or the model (``estro.modelbench.ModelRig``),
each giving the falling trip on a ramp. At 27 C both rigs use the same 30 V/s
search ramps at the 2.64 V level. ``make tester-records`` fits the model at
each corner and then runs both searches, and the table below is from that run
on commit 4c068bd, with the widened trim. The model at 27 C is the one fitted
at the corner's own temperature.

=========== ============ ============ =================== =================
Corner       Model code   Transistor   Model trip at the   Transistor trip
                          code         code (V)            at the code (V)
=========== ============ ============ =================== =================
tt           9            9            2.64348             2.64341
ss_cold      8            8            2.62697             2.62634
ff_hot       9            9            2.62729             2.62840
=========== ============ ============ =================== =================

Both searches pick the same code at every corner, and the trips at every code
below 11 that both measured agree within 2.1 mV, the largest at ff code 10.
The ff model is fitted at 85 C and carries its comparator offset and ratio to
27 C unchanged, and the model's trim law has one step for every code while
the segments' steps at VREF vary by up to 0.7 mV at ss and ff. Code 11's
falling trip now lies within the hysteresis below the search's 2.719 V start,
where the state depends on the way VDDA got there. The transistors start low
and read 2.719 V, and the model starts high and reads 2.689 to 2.717 V. Both
are upper bounds, so the search goes the same way. The run before the trim
was widened (commit b8dc9d4) chose codes 9, 9 and 10 on both rigs, within
2.3 mV. An earlier run, with the comparator's thresholds read on faster ramps
and a hysteresis that did not scale with temperature, chose code 8 on the
model at ss_cold against 9 on the transistors, because the target sat within
about 1 mV of the middle of codes 8 and 9 there.

4.3 Model records
-----------------

``make model-records`` fits the model at each corner, runs the model's own
trim search at 27 C, and sweeps the model's falling trip at that code. It
writes the files below to ``build/records/model/``, where CORNER is tt,
ss_cold or ff_hot. Every figure there comes from the model.

========================== =====================================================================
File                        Columns
========================== =====================================================================
CORNER_parameters.csv       corner, parameter, value (SI units, names as in the Verilog-A model)
CORNER_levels.csv           corner, temp_c, lvl, level_v, code, trip_v, error_pct
CORNER_trim.csv             corner, temp_c, lvl, code, trip_v
CORNER_temperature.csv      corner, temp_c, lvl, level_v, code, trip_v, error_pct
CORNER_rate.csv             corner, temp_c, lvl, code, rate_v_per_s, start_v, static_trip_v,
                            trip_v, below_level_mv, delay_us
CORNER_tester.csv           corner, rig, code, trip_v, measured_codes (from make tester-records)
========================== =====================================================================

The levels run at the corner's temperature, the codes at 27 C and LVL 1, and
the temperatures from -40 to 85 C in 5 C steps at every level, all on 1 V/s
ramps. The rate sweep falls from 3.3 to 1.0 V at 1 V/s to 100 V/ms and at
23 V/ms (the 100 us fall) at -40, 27 and 85 C, LVL 1. The delay is the
static trip less the trip, over the rate. A fall slower than a thousand of
the model's time constants starts from its settled state 10 mV above the
trip instead (start_v), and below about 1 kV/s the delay is under the
model's resolution of about 0.1 mV of VDDA, so it means nothing there. The
comparator's delay is fitted at one input slope, and TAU_COLD on one fall,
so the delay against rate follows the model's two first-order lags only.

The following table gives selected figures of the run on commit 4c068bd.

=============================================== ============= ============= =============
Figure (model)                                  tt            ss_cold       ff_hot
=============================================== ============= ============= =============
Trim code at 27 C                               9             8             9
Trip error at every level, corner's temp (%)    +0.13..+0.15  -1.50         -0.25..-0.24
Trip error, -40 / 25 / 85 C, every level (%)    -0.58 /       -1.50 /       -0.69 /
                                                +0.12 /       -0.50 /       -0.48 /
                                                +0.56         -0.08         -0.25
Trip at code 0 / 15, 27 C (V)                   2.3709 /      2.3865 /      2.3512 /
                                                2.8257        2.8382        2.8123
Below the level on the 100 us fall, -40 C (mV)  35.5          31.9          66.6
Below the level on the 100 us fall, 27 C (mV)   60.1          94.0          66.6
Delay on the 100 us fall, -40 / 27 C (us)       0.90 / 2.79   -0.33 / 3.55  2.12 / 2.37
=============================================== ============= ============= =============

The tt model was held against the whole circuit at other temperatures with
``signoff sim signoff/estro.toml trim --corner tt`` (commit 2e0960e,
transistors, code 9 from the same search). At every level the model's trip is
within 0.3 mV of the transistors' at 27 C, 2.0 to 2.5 mV above it at -40 C and
1.5 to 2.5 mV below it at 85 C. The residual of VREF's quadratic law (up to
0.31 mV, 1.7 mV at the 2.64 V level) and the comparator's offset, which the
fit holds at its 27 C value, can account for it. The split was not measured.

The model trips within its trim residual of the level at 27 C and drifts by
at most 1.0% over temperature, from VREF's law alone. The cold delay is short
because TAP leads on the cold fall (section 4.1). The model's CPU time was
2.1 minutes for the three corners of ``make model-records`` and 3.5 minutes
for ``make tester-records``.

4.4 Failures met in the model
-----------------------------

* OpenVAF refuses ``units`` as a name, since it is a keyword of Verilog-AMS.
* A decision of 0.1 mV width tripped 1.7 mV off its equation at VDDA,
  because the fold of the positive feedback sits a few widths past the
  threshold. The width is 10 uV, which leaves 0.1 to 0.2 mV, depending on the
  time step. A width of 1 uV made the trip on the 30 V/s search ramp depend
  on the 10 us step by 1 mV, so it was not kept.
* The model's first ramp started low, because its operating point inside the
  hysteresis band picked the low decision. Model ramps start 10% higher.
* The comparator's thresholds read at its pins gave 30 mV of hysteresis at
  the input, because the flip kicks INP and INN through the 200 kohm
  sources. They are read at the sources.
* With the thresholds read on 0.05 mV/us ramps, the model tripped 3.8 to
  4.4 mV below the whole circuit at every corner. The falling threshold at tt
  read -5.47, -4.93 and -4.76 mV at 0.05, 0.01 and 0.002 mV/us, because the
  weak-inversion comparator needs less overdrive on a slower input. The slow
  windows at the rate of the 1 V/s ramp brought the difference under 1 mV.
* An operating point at the end of the divider's ramp, reached by stepping a
  series source, fell back to a transient one at ss, and the ratio it gave was
  3% off. The ratio now comes from a deck of its own seeded at 2.64 V, and the
  bench stops if any of its operating points falls back.
* The ratio at the ramp's start instead of at the level gave a negative warm
  lag at ff, 85 C, where the ratio moves by 6e-5 between 3.3 and 2.64 V.
* ``option temp`` set before ``reset`` is undone by it, so the ratio deck
  read one temperature four times. The temperature is now set after.
* The rate records first ended every fall 8% below the level, where the
  100 V/ms fall had not yet tripped. Falls now run to 1.0 V.
