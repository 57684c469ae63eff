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
    LVL  -> estro_lvldec -SEL[4:1]-> estro_lsup x4  -BYP_N[4:1]-> estro_div (48 quarter units, tap at quarter 7,
    TRIM -> estro_trimdec -T[15:1]-> estro_lsup x15 -SEG[15:1]--> estro_ref   bypass S1..S4, PD switch, Cb, Cff) -TAP-+
    PD  --------------------------> estro_lsup x1  -PD_H-------> div, comp, bias                                      |
                                        |  estro_ref -VREF (0.42 V)------------------------------------------------->+-> estro_comp -DEC_H-+
                                        |  estro_bias (beta multiplier, start-up, COLD, BIAS_OK, VDRAIN) -> comp, div, ref             |
    RESETN <- estro_release (RTL) <- DEC_L <- estro_lsdn <-------------------------------------------------------------------------------+

The falling trip is VREF x 4T/7 for T = 12 - LVL units (T = 12 for LVL 0 and the
reserved codes), less half the hysteresis referred to VDDA.

## 2. Results

The table gives each row of the specification with its figure at tt, from
the bench named beside it, and the state of the row at the other two corners
(ss_cold: ss, -40 C, VCORE 1.62 V; ff_hot: ff, 85 C, VCORE 1.98 V). Every
figure is from the schematic (no layout is drawn yet), read from `signoff run
signoff/estro.toml` on commit 6a2bc8b, 2026-12-23, except where a cell names
another run. Rows still missed stand in `signoff/pending`, each with its
reason.

| Row | Limit | Bench | tt figure | ss_cold, ff_hot |
|---|---|---|---|---|
| trip_error | -4 to 4 % | trim | -1.23 to -0.13 % (5 levels, -40/27/85 C, code 9) | ss: 27 and 85 C met, -40 C no trip found; ff: -1.28 to 0.97 % |
| trip_sigma | at most 0.02 V/V | mismatch | 0.0123 (30 samples, TRIM 8) | tt only |
| detection | at least 2.49 V | detect | 2.547 V at -40 C (static trip 2.636 V) | ss: no trip found; ff: 2.406 V, missed |
| hysteresis | 30 to 90 mV | hyst | 56.6 mV | ss: 174 mV, missed; ff: 71.1 mV |
| quiescent | at most 1.5 uA | iq | 0.774 uA | tt only |
| powerup_release | at least 0 mV | powerup | 507 mV | ss: 0 mV; ff: 34.6 mV |
| powerup_low | at most 0.15 V | powerup | 2.2 nV | met at both |
| bias_startup | at most 1.8 V | powerup | 1.112 V | ss: 1.370 V; ff: 0.999 V |
| bias_restart (own row) | at most 488 us | powerup | 0.995 us | ss: 1.395 us; ff: 0.795 us |
| cold_engage_step (own row) | at most 5 mV | coldset | 0.87 mV | ss: 0.46 mV; ff: 0.64 mV (`signoff sim`, commit f978833) |
| function_typ, function | 8192 to 8194 clocks | system | 8192.84 clocks from DEC_L's rise, RESETN held high through the PD pulse (`signoff sim`, commit ac1aa56) | ss: no release within the run (DEC_L rises 140 ms after VDDA recovers), missed; ff: 8192.25 clocks (same run) |
| quiescent_hot (stretch) | at most 3 uA | iq | | ff: 8.73 uA, missed |
| detection_fast (stretch) | at least 2.49 V | detect | no fall of RESETN within 2 us of the ramp's end | ff: 1.614 V, missed |
| model_match | at most 25 mV | model | not built | |
| logic and flow rows | | logic, flow | not built | |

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

The table gives each bench's time at tt.

| Bench | What runs | Time at tt (s) |
|---|---|---|
| trim | search at 27 C (5 ramps) and 5 levels, one temperature | 219 to 299 |
| detect | search, static trip and one fall | 161 |
| mismatch | one sample (30 in the row) | 31 |
| hyst | slow ramps down and up | 41 |
| iq | 6 ms transient | 9 |
| powerup | power-up, slow rise, PD pulse | 107 |
| system | 258 ms with the RTL in d_cosim | 2019 (CPU, `signoff sim`, commit ac1aa56); 2210 in the full CI run of commit dd7df8e |

Each ngspice run is single-threaded, so these wall times, read from the run
folders of the full sign-off run above with other benches sharing the eight
cores, are close to the CPU time of each.

## 5. Documents

The design notes (`doc/design_notes.rst`) keep each design failure with its
cause and fix, and the reference's zero-TC run. The review table is
`doc/design_review.rst`.
