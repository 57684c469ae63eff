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
                                  <- VDDA_OK <- estro_lsdn <- VDDA

With k top units bypassed (T = 12 - k, T = 12 for LVL 0 and the reserved
codes), TAP is VDDA x 2/T, so the falling trip is VREF x T/2 less half the
hysteresis referred to VDDA. The trim segments of the reference take their
gates from VCORE directly, because their switches sit at VREF.

VDDA_OK, from a second down shifter whose input is VDDA itself, is low while
VDDA is below about 1 V. It clears the release logic's PD blanking, so RESETN
is low and known from VCORE's first moment whatever state the flops power up
in, and a blanking can only follow a PD pulse.

## 2. Results

The table gives every row of the specification and the project's own rows at
the three sign-off corners (tt: 27 C, VCORE 1.8 V; ss_cold: ss, -40 C, VCORE
1.62 V; ff_hot: ff, 85 C, VCORE 1.98 V). Every figure is from `signoff run
signoff/estro.toml` on commit 3aab66c, 2026-12-25, whose last line is SIGNOFF
PASS (the stretch rows are printed as notes and gate nothing). estro_comp,
estro_ref and estro_div are simulated from their extracted layouts
(capacitance only), and the other blocks from their schematics with estimated
wire loads between the blocks; model_match compares the Verilog-A model with
those transistors, and the logic and flow rows run the release logic in
Icarus and OpenROAD. The four planted faults are caught. Items still open
stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trip_error (-40, 27, 85 C, 5 levels) | -4 to 4 % | -0.67 to 0.65 | -1.53 to -0.04 | -0.74 to -0.14 |
| trip_sigma (30 samples, TRIM 8) | at most 0.02 V/V | 0.0122 | | |
| detection (-40 C, 100 us fall) | at least 2.49 V | 2.590 | 2.582 | 2.560 |
| hysteresis | 30 to 90 mV | 49.2 | 37.2 | 59.2 |
| quiescent | at most 1.5 uA | 1.056 |  |  |
| powerup_release | at least 0 mV | 637.0 | 663.2 | 643.0 |
| powerup_low | at most 0.15 V | 2.2e-09 | 4.7e-10 | 9.5e-08 |
| bias_startup | at most 1.8 V | 1.112 | 1.374 | 1.001 |
| follower_stability | at least 45 deg | 88.7 | 88.9 | 88.7 |
| function_typ, function | 8192 to 8194 clocks | 8193.3 | 8193.3 | 8193.3 |
| model_match (2.64 V level, slow ramp) | at most 25 mV | 0.41 | 0.81 | 0.76 |
| logic_bench (release logic against the model) | at most 0 checks | 0 | | |
| logic_reset (Icarus, every flop unknown) | at most 0 outputs | 0 | | |
| flow_violations (stock OpenROAD flow, sky130hd) | at most 0 | 0 | | |
| flow_setup (slow and fast, 5% derate) | at least 0 ns | 18307 | | |
| flow_hold (slow and fast, 5% derate) | at least 0 ns | 0.219 | | |
| quiescent_hot (stretch) | at most 3 uA |  |  | 8.39, missed |
| detection_fast (stretch, 10 us fall) | at least 2.49 V | 2.081, missed | 1.963, missed | 2.170, missed |
| bias_restart (own row) | at most 488 us | 15.0 | 14.2 | 14.7 |
| powerup_ramps (own row, 1.5 to 30 ms from zero) | at least 0 mV | 2.24 | 170.4 | 1.28 |
| band_hold (own row) | at most 0.15 V | 0 | 0 | 0 |
| cold_engage_step (own row) | at most 5 mV | 3.00 | 3.46 | 3.22 |
| cold_clear_step (own row) | at most 5 mV | 3.88 | 3.16 | 2.02 |
| pd_pulse_high (own row) | at least 1.4 V | 1.80 | 1.62 | 1.98 |
| detection_warm (own row, 27 and 85 C) | at least 2.49 V | 2.578, 2.596 | 2.539, 2.572 | 2.571, 2.576 |
| early_trip (own row, 5 levels, -40 C) | at most 1.04 | 0.956 to 0.984 | 0.949 to 0.982 | 0.959 to 0.973 |
| pd_release_low (own row, -40 C) | at most 18 clocks | 15.5 | 15.7 | 15.5 |
| flow_netlist (own row, logic bench and reset test on the routed netlist) | at most 0 checks | 0 | | |

The logic, flow and flow_netlist rows simulate no corner (the flow times its
own slow and fast corners in one run), so their figures stand in the tt
column. TRIM steps VREF by 1.1 to 1.2% a code, and codes 0 and 15 lie at
least 7.5% below and above code 8 at 27 C at every process (`make ref-span`).
The 27 C trim picks code 9 at tt and ff_hot and code 8 at ss_cold. The static
falling trip at -40 C after trim is 2.623 V at tt, 2.600 V at ss_cold and
2.621 V at ff_hot, and the 30 V/s search ramp reads 0.023 to 0.037% below the
1 V/s trip at 27 C (`search_lag_pct`). After a power-up from zero, BIAS_OK and
so RESETN wait a further 0.27 to 0.41 ms, which is why powerup_release reads
about 0.64 V. Through that hold the divider holds TAP at VSS, so that on slower
ramps TAP rises to its ratio from below (powerup_ramps and band_hold).

## 3. Use

ESTRO needs `signoff`, the project's sign-off command, together with ngspice
(with XSPICE and the Icarus co-simulation library), Icarus Verilog, OpenVAF,
Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout,
Magic and Netgen, the sky130A kit under `$PDK_ROOT`, and Python 3.11 or later
with its venv module. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. The Python packages that the project imports (gdstk, matplotlib
and pytest) are pinned in `requirements.txt`. make installs them into a
virtual environment in `build/venv`, which also sees the machine's own
packages, where the machine lacks them.

The main job, the whole circuit with the release RTL at the typical corner
(it first draws the leaf cells and compiles the model and the RTL that the
configuration reads):

    make system

The tests:

    make test

`make gmid` writes the gm/ID tables that the sizes come from into
`build/gmid/`, `make layout` draws the drawn leaf cells into
`build/layout/`, and `make model` compiles the Verilog-A model
(`models/estro.va`) into `build/models/`. `make model-params` refits the
model's typical parameters (`models/estro_params.vh`, shared with the
behavioural view `models/estro_behav.sv` of the logic bench). The block
benches are `make ref-bench ref-trim bias-bench comp-bench logic-bench
logic-cosim rtl-sim`. `make logic-check` runs the
release logic's bench and reset test, and `make logic-flow` its OpenROAD flow.
`make ref-span` records the reference's trim span at codes 0, 8 and 15 at
27 C (`records/reference.toml`). `make crossings` and `make slow-ramp` run the records outside CI
(`records/crossings.toml`), `make model-records` and `make tester-records` the
model's sweeps and the trim search on the model and the transistors
(`records/model.toml`), and `make detect-records iq-records noise-record
trim-records hyst-records trim-mismatch-records iq-process-records lvl-records
glitch-records` the datasheet's records (`records/datasheet.toml`).
`make datasheet-records`, `make datasheet-tables` (after a whole run) and
`make plots` write the datasheet's generated tables and plots. CI runs
`.ci/run`, which builds everything, runs the tests, prints `signoff/pending`
and runs `signoff run` on each configuration in `signoff/`.

## 4. CPU time

The table gives each bench's time over the three corners in the whole run
named in section 2, read from the times of its run folders (first file
written to last log written), against the budgets of the plan's section 5,
with the same figures of the whole run on commit b88072e beside them. Both
runs used the eight cores of their machine, with every bench in parallel. The
drawn-block rows are the three configurations of section 5, run one after
another, and were not timed on commit 3aab66c.

| Bench | Runs | Minutes, 3aab66c | Longest run (s), 3aab66c | Minutes, b88072e | Budget (min) |
|---|---|---|---|---|---|
| system | 3 | 66.8 | 1385 | 32.5 | 40 |
| trim | 9 | 48.1 | 404 | 17.1 | 25 |
| detect (detection, detection_fast, detection_warm) | 12 | 42.4 | 319 | 16.4 | 25 |
| dip | 3 | 15.6 | 489 | 6.5 | 10 |
| powerup | 3 | 15.6 | 326 | 6.7 | 8 |
| rampup (powerup_ramps, band_hold) | 3 | 9.2 | 208 | | |
| mismatch | 30 | 18.2 | 283 | 6.8 | 8 |
| hyst | 3 | 11.1 | 235 | 4.8 | 5 |
| pdexit | 3 | 2.1 | 48 | 1.1 | 3 |
| iq, coldset | 5 | 1.9 | 54 | 0.8 | 2 |
| model | 3 | 5.0 | 114 | 2.4 | 8 |
| logic, flow (with loop, 3 runs of 1 to 3 s) | 5 | 4.1 | 197 | 2.0 | 10 |
| drawn-block rows (estro_comp, estro_ref, estro_div) | 9 | | | 0.1 | 6 |
| planted faults (pdexit twice, model, logic) | 4 | 9.0 | 252 | 5.0 | |
| Sum | | 249.1 | | 102.2 | 150 |

The whole `signoff run signoff/estro.toml` on commit 3aab66c took 39 minutes
16 seconds of wall time and 250 minutes of user CPU time, over the plan's 30
and 150. System, trim, detect, dip, powerup, mismatch and hyst went over their
budgets, while pdexit, iq with coldset, model, and logic with flow held theirs
(`cpu_by_bench` in `signoff/pending`). Trim, detect, dip, mismatch, hyst,
model, iq with coldset, and logic with flow took 2.0 to 2.8 times their
minutes of commit b88072e, on this machine, whose cores run at 2.0 GHz. The powerup bench alone at ss_cold,
with no other run beside it, took 221 s on the circuit of commit b5db976
against 144 s at its longest corner in the run on commit b88072e. The rampup
bench, added with the power-up change, has no budget in the plan. The run
times of the same benches moved by up to 40% between whole runs on the
machine of commit b88072e, with the same Newton iterations. The system bench
takes its time because its 32.768 kHz clock is a sine through the fixture's
1 kOhm, squared by the kit buffer as a crystal oscillator's output is, which
puts no breakpoint on every edge (the pulse source cost 2019 s at tt in the
first cut).

## 5. Layout

`layout/estro_core.py` draws the leaf cells estro_comp, estro_ref and
estro_div with gdstk into `build/layout/`, and each drawn cell has a
configuration of kind analog of its own (`signoff/estro_comp.toml`,
`estro_ref.toml`, `estro_div.toml`) with one row on that block alone.

| Cell | Size (um) | Area (um2) | Drawn | Row on the cell alone |
|---|---|---|---|---|
| estro_comp | 40.42 x 76.22 | 3081 | yes | comp_hysteresis |
| estro_ref | 44.94 x 91.02 | 4090 | yes | ref_code8 |
| estro_div | 77.89 x 250.75 | 19531 | yes | div_tap_ratio |

The three cells pass DRC in KLayout and Magic, LVS and their own rows, and
every bench of `signoff/estro.toml` simulates their extracted netlists. The
reference's well junctions, which Magic does not extract, stand beside it in
estro_wells at the drawn areas. The divider's unit n-well junctions are not in
its extracted netlist (`divider_well_junctions` in `signoff/pending`).

![estro_comp](doc/estro_comp.png) ![estro_ref](doc/estro_ref.png) ![estro_div](doc/estro_div.png)

## 6. Documents

The datasheet (`doc/datasheet.rst`) gives the pins, the levels and trip
error, the hysteresis at every level, the trip noise, the detection against
slew and temperature, the current by level and supply and in power-down, the
power-up and PD behaviour, the area and the production test sequence.

The design notes (`doc/design_notes.rst`) keep the reference and divider
characterisation, each design failure with its cause and fix, the Verilog-A
model with its fit and records, and the records made outside CI. The review
table is `doc/design_review.rst`.
