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

================================================ ===================== ==========
Body, native/diode L, native/diode finger (um)    V0 tt / ss / ff (V)   Wd/Wn, tt
================================================ ===================== ==========
VSS, 0.9/0.15, 4/4                                0.302 / 0.298 / 0.297     13.1
p-well, 0.9/0.15, 0.45/0.45                       0.462 / 0.468 / 0.479     3.47
p-well, 0.9/0.15, 0.5/1                           0.419 / 0.436 / 0.405     8.18
p-well, 8/0.15, 4/0.45 (chosen)                   0.429 / 0.440 / 0.439    0.309
================================================ ===================== ==========

No configuration puts V0 within 2% of 0.48 V at every process corner, so each
of the twelve divider units is built of four series quarter units and the tap
is taken at the seventh quarter (0.42 V / 0.06 V). VREF is 0.42 V, the trip is
VREF x 4T/7, and the levels stay 2.88 to 1.92 V. The chosen pair's V0 lies at
or above 0.42 V at every corner, so at the code a corner needs VREF sits just
below V0 and its cold drift is upward.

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
  collapsed VREF to 0 V in the operating point. It was removed, so the p-well
  junction of the native is not modelled in the schematic.
* The divider's operating point at ss, -40 C was wrong with the default gmin,
  because the 1e-12 S shunts exceed the string's 5.8 pA. Every simulation runs
  with ``gmin=1e-15`` and gear integration.
* A Cff sized 1.2 times the capacitive-ratio formula tripped 104 mV early at
  ss, -40 C. The string's own gate capacitance already couples VDDA to TAP, so
  each Cff segment is now sized by simulation (about 0.75 times the formula).
* PD and bypass switches of 2 um moved the ratio at ff, 85 C by 0.65%. They
  were widened to 10 um.
* Switching Cb with COLD removed the warm lag at ss, 27 C (3.5 mV early) but
  left its plate floating near 80 mV at -40 C, so COLD setting at a steady
  VDDA stepped TAP by -317 mV. Cb stays fixed on TAP in this cut, and the
  warm-lag case stays open.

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
* The release logic has no reset of its own, and a low DEC_L right after PD
  falls must not clear it, so its state after a plain power-up is unknown
  until 16 clocks have flushed the PD window. The system bench holds VDDA at
  0 V for the first 1 ms with CLK running.

Benches and scripts
-------------------

* The first gm/ID script swept every length by ``alterparam`` and ``reset``,
  and every length but the first came out flat in ID/W. The script now places
  one device for each length on a single sweep.
* ngspice's ``.meas`` cannot use another measure's result in a ``when`` or
  ``at`` value at parse time. Those measures run in the control section.
* The trip reader refused equal time stamps, which ngspice's printed precision
  gives near a comparator edge, and a VDDA that moved back by 35 uV on the
  source impedance. The ramps are printed with 15 digits, time may not run
  backwards, and VDDA may move back by at most 1 mV.
