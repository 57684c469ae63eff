# ESTRO

ESTRO is a multi-level brown-out detector hard macro on SKY130 (sky130A) for an
industrial microcontroller. It compares the monitored rail VDDA with a trimmed
two-transistor leakage reference through a diode-PMOS divider, and holds RESETN
on VCORE low while VDDA is below the selected level (2.88, 2.64, 2.40, 2.16 or
1.92 V). Below about 0 C a cold flag switches a MIM feed-forward capacitor from
VDDA onto the divider's tap, so that the trip holds under fast supply ramps. A
release counter in SystemVerilog releases RESETN 8192 clocks after VDDA
recovers, and a test mode passes the raw decision with a 16-clock release.

## 1. Block diagram

The VCORE side decodes the pins and counts the release. The VDDA side holds
the analog core.

    VCORE side                          | VDDA side
    LVL  -> estro_lvldec -SEL[4:1]-> estro_lsup x4  -BYP_N[4:1]-> estro_div (48 quarter units, tap at 7/4T,
    TRIM -> estro_trimdec -T[15:1]-> estro_lsup x15 -SEG[15:1]--> estro_ref   bypass S1..S4, PD switch, Cb, Cff) -TAP-+
    PD  --------------------------> estro_lsup x1  -PD_H-------> div, comp, bias                                      |
                                        |  estro_ref -VREF (0.42 V)------------------------------------------------->+-> estro_comp -DEC_H-+
                                        |  estro_bias (beta multiplier, start-up, COLD, BIAS_OK, VDRAIN) -> comp, div, ref             |
    RESETN <- estro_release (RTL) <- DEC_L <- estro_lsdn <-------------------------------------------------------------------------------+

The falling trip is VREF x 4T/7 for T = 12 - LVL units (T = 12 for LVL 0 and the
reserved codes), less half the hysteresis referred to VDDA.

## 2. Results

The figures below are schematic figures (no layout is drawn yet), from
`signoff sim signoff/estro.toml BENCH --corner tt` on the commit that carries
this table. The run of every row at every corner is `signoff run
signoff/estro.toml`; rows still missed stand in `signoff/pending`.

RESULTS_TABLE

## 3. Use

ESTRO needs `signoff`, the project's sign-off command, together with ngspice
(with XSPICE and the Icarus co-simulation library), Icarus Verilog and the
sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF
PASS is signed off.

The main job, the whole circuit with the release RTL at the typical corner:

    make system

The tests:

    make test

`make gmid` writes the gm/ID tables that the sizes come from into
`build/gmid/`. The block benches are `make ref-v0 ref-bench bias-bench
comp-bench logic-bench logic-cosim rtl-sim`. CI runs `.ci/run`, which builds
everything, runs the tests, prints `signoff/pending` and runs `signoff run` on
each configuration in `signoff/`.

## 4. CPU time at the typical corner

The table gives each bench's CPU time at tt, read from its run on this machine.

CPU_TABLE

## 5. Documents

The design notes (`doc/design_notes.rst`) keep each design failure with its
cause and fix, and the reference's zero-TC run. The review table is
`doc/design_review.rst`.
