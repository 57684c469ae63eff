# ESTRO

ESTRO is a multi-level brown-out detector hard macro on SKY130 (sky130A) for an
industrial microcontroller. It compares the monitored rail VDDA with a trimmed
two-transistor leakage reference through a twelve-unit diode-PMOS divider, and
holds RESETN on VCORE low while VDDA is below the selected level (2.88, 2.64,
2.40, 2.16 or 1.92 V). Below about 0 C a cold flag engages a capacitive divider
of MIM units on the divider's tap, Cff from VDDA and Cb to ground in the
divider's own ratio, so that the trip holds under fast supply ramps. A release
counter in SystemVerilog releases RESETN 8192 clocks after VDDA recovers, and a
test mode passes the raw decision with a 16-clock release.

## 1. Block diagram

The VCORE side decodes the pins and counts the release. The VDDA side holds
the analog core.

    VCORE side                          | VDDA side
    LVL  -> estro_lvldec -SEL[4:1]-> estro_lsup x4 -BYP_N[4:1]-> estro_div (12 units, tap at n2, bypass S1..S4,
    TRIM -> estro_trimdec -T[15:1]--------------------------->  estro_ref   PD switch, Cb and Cff, estro_hold) -TAP-+
    PD  --------------------------> estro_lsup x1 -PD_H-------> div, comp, bias                                     |
                                        |  estro_ref -VREF (0.48 V)------------------------------------------------>+-> estro_comp -DEC_H-+
                                        |  estro_bias (beta multiplier, start-up, COLD, BIAS_OK, VDRAIN) -> comp, div, ref            |
    RESETN <- estro_release (RTL) <- DEC_L <- estro_lsdn <------------------------------------------------------------------------------+

With k top units bypassed (T = 12 - k, T = 12 for LVL 0 and the reserved
codes), TAP is VDDA x 2/T, so the falling trip is VREF x T/2 less half the
hysteresis referred to VDDA. The trim segments of the reference take their
gates from VCORE directly, because their switches sit at VREF.

## 2. Results

The table gives every row of the specification and the project's own rows at
the three sign-off corners (tt: 27 C, VCORE 1.8 V; ss_cold: ss, -40 C, VCORE
1.62 V; ff_hot: ff, 85 C, VCORE 1.98 V). Every figure is from `signoff run
signoff/estro.toml` on commit cb33203, 2026-12-24. estro_comp is simulated
from its extracted layout, and every other block from its schematic with
estimated wire loads, so the figures are mixed schematic and extracted.
Rows still missed stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trip_error (-40, 27, 85 C, 5 levels) | -4 to 4 % | -1.12 to 0.59 | -1.12 to 0.65 | -0.45 to -0.04 |
| trip_sigma (30 samples, TRIM 8) | at most 0.02 V/V | 0.0112 | | |
| detection (-40 C, 100 us fall) | at least 2.49 V | 2.531 | 2.533 | 2.568 |
| hysteresis | 30 to 90 mV | 49.2 | 37.4 | 59.1 |
| quiescent | at most 1.5 uA | 1.057 | | |
| powerup_release | at least 0 mV | 97.8 | 22.3 | 58.2 |
| powerup_low | at most 0.15 V | 2.2e-9 | 4.7e-10 | 9.5e-8 |
| bias_startup | at most 1.8 V | 1.112 | 1.373 | 0.999 |
| follower_stability | at least 45 deg | 88.7 | 88.8 | 88.7 |
| function_typ, function | 8192 to 8194 clocks | 8192.5 | 8192.6 | 8193.5 |
| model_match, logic and flow rows | | not built | | |
| quiescent_hot (stretch) | at most 3 uA | | | 8.06, missed |
| detection_fast (stretch, 10 us fall) | at least 2.49 V | 1.968, missed | 1.874, missed | 2.081, missed |
| bias_restart (own row) | at most 488 us | 14.9 | 13.9 | 14.8 |
| cold_engage_step (own row) | at most 5 mV | 4.26 | 3.88 | 3.65 |
| cold_clear_step (own row) | at most 5 mV | 8.96, missed | 9.32, missed | 4.96 |
| pd_pulse_high (own row) | at least 1.4 V | 1.80 | 1.62 | 1.98 |
| detection_warm (own row, 27 and 85 C) | at least 2.49 V | 2.572, 2.590 | 2.547, 2.590 | 2.573, 2.569 |
| early_trip (own row, 5 levels, -40 C) | at most 1.04 | 0.954 to 0.960 | 0.952 to 0.961 | 0.967 to 0.975 |
| pd_release_low (own row, -40 C) | at most 18 clocks | 15.5 | 15.6 | 15.3 |

The 27 C trim picks code 9 at tt and ss_cold and code 6 at ff_hot. The static
falling trip at -40 C after trim is 2.611 V at tt and ss_cold and 2.639 V at
ff_hot, and the 10 V/s search ramp reads 0.008 to 0.013% below the 1 V/s trip
at 27 C (`search_lag_pct`).

## 3. Use

ESTRO needs `signoff`, the project's sign-off command, together with ngspice
(with XSPICE and the Icarus co-simulation library), Icarus Verilog, gdstk,
KLayout, Magic and Netgen, and the sky130A kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off.

The main job, the whole circuit with the release RTL at the typical corner:

    make system

The tests:

    make test

`make gmid` writes the gm/ID tables that the sizes come from into
`build/gmid/`, and `make layout` draws the drawn leaf cells into
`build/layout/`. The block benches are `make ref-bench ref-trim bias-bench
comp-bench logic-bench logic-cosim rtl-sim`. `make crossings` and `make
slow-ramp` run the records outside CI (`records/crossings.toml`). CI runs
`.ci/run`, which builds everything, runs the tests, prints `signoff/pending`
and runs `signoff run` on each configuration in `signoff/`.

## 4. CPU time

The table gives each bench's time over the three corners in the whole run
named in section 2, read from the elapsed time of each single-threaded
ngspice or command run. The run used the eight cores of the machine.

| Bench | Runs | Minutes over all runs | Longest run (s) | Budget (min) |
|---|---|---|---|---|
| system | 3 | 11.7 | 240 | 40 |
| trim | 9 | 12.4 | 88 | 30 |
| detect (detection, detection_fast, detection_warm) | 12 | 9.0 | 53 | 25 |
| mismatch | 30 | 4.8 | 16 | 8 |
| powerup | 3 | 3.9 | 80 | 8 |
| dip | 3 | 3.6 | 96 | 5 |
| hyst | 3 | 1.2 | 25 | 5 |
| pdexit | 3 | 0.4 | 9 | 3 |
| iq, coldset, loop | 8 | 0.1 | 5 | 2 |
| Sum | | 47.1 | | 150 |

The whole `signoff run signoff/estro.toml` took 6 minutes 51 seconds of wall
time and 46 minutes of user CPU time. The system bench takes 3 to 4 minutes a
corner because its 32.768 kHz clock is a sine through the fixture's 1 kOhm,
squared by the kit buffer as a crystal oscillator's output is, which puts no
breakpoint on every edge (the pulse source cost 2019 s at tt in the first cut,
the sine 264 s of CPU in `signoff sim` on the same circuit).

## 5. Layout

`layout/estro_core.py` draws the leaf cells estro_comp, estro_ref and
estro_div with gdstk into `build/layout/`, and each drawn cell has a
configuration of kind analog of its own (`signoff/estro_comp.toml`,
`estro_ref.toml`, `estro_div.toml`) with one row on that block alone.

| Cell | Size (um) | Area (um2) | Drawn | Row on the cell alone |
|---|---|---|---|---|
| estro_comp | 40.42 x 76.22 | 3081 | yes | comp_hysteresis |
| estro_ref | 44.94 x 76.95 | 3458 | yes | ref_code8 |
| estro_div | 76.63 x 237.62 | 18208 | yes | div_tap_ratio |

The three cells pass DRC in KLayout and Magic, LVS and their own rows. Only
estro_comp's extracted netlist stands in `signoff/estro.toml` so far. A whole
run with the reference and the divider extracted missed several rows, listed
with their causes under `drawn_core` and `finger_binning` in
`signoff/pending`, so the detection row is not yet shown on the extracted core.

![estro_comp](doc/estro_comp.png) ![estro_ref](doc/estro_ref.png) ![estro_div](doc/estro_div.png)

## 6. Documents

The design notes (`doc/design_notes.rst`) keep the reference and divider
characterisation, each design failure with its cause and fix, and the records
made outside CI. The review table is `doc/design_review.rst`.
