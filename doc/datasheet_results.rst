.. ------------------------------------------------------------------------------
.. datasheet_results.rst  Whole-run results, typed in until regenerated
.. ------------------------------------------------------------------------------
.. Typed in from the results of the whole run on commit 8e72fdd. Running
.. doc/tables.py results (make datasheet-tables) on a whole run replaces this file.

.. begin results

Every row of the specification and the project's own rows are given in the following table, from the
whole run ``signoff run signoff/estro.toml`` on commit 8e72fdd, typed in from the project's results.
That run predates this datasheet, and this file will be replaced by ``make datasheet-tables`` after the
next whole run. estro_comp, estro_ref and estro_div are simulated from their extracted layouts and the
other blocks from their schematics with estimated wire loads. Each cell holds the least and greatest
figure at that corner.

======================== ==================== ============== ============== ============== =========
Row                      Limit                tt             ss_cold        ff_hot         Status
======================== ==================== ============== ============== ============== =========
trip_error               -4 to 4 %            -0.85 to 0.36  -0.84 to 1.11  -0.24 to 0.70  met
trip_sigma               at most 0.02 V/V     0.0156                                       met
detection                at least 2.49 V      2.579          2.605          2.574          met
hysteresis               30 to 90 mV          49.1           37.3           59.3           met
quiescent                at most 1.5 uA       1.056                                        met
powerup_release          at least 0 mV        636.7          662.4          642.5          met
powerup_low              at most 0.15 V       2.2e-09        4.7e-10        9.5e-08        met
bias_startup             at most 1.8 V        1.112          1.375          1.000          met
follower_stability       at least 45 deg      88.7           88.9           88.7           met
function_typ             8192 to 8194 clocks  8192.5                                       met
function                 8192 to 8194 clocks  8192.5         8192.5         8192.5         met
model_match              at most 25 mV                                                     not built
logic_bench              at most 0 checks                                                  not built
logic_reset              at most 0 outputs                                                 not built
flow_violations          at most 0 violations                                              not built
flow_setup               at least 0 ns                                                     not built
flow_hold                at least 0 ns                                                     not built
quiescent_hot (stretch)  at most 3 uA                                       8.39           missed
detection_fast (stretch) at least 2.49 V      2.077          1.974          2.195          missed
bias_restart             at most 488 us       15.0           14.2           14.7           met
cold_engage_step         at most 5 mV         3.04           3.49           3.37           met
cold_clear_step          at most 5 mV         3.92           3.19           2.09           met
pd_pulse_high            at least 1.4 V       1.80           1.62           1.98           met
detection_warm           at least 2.49 V      2.569 to 2.585 2.565 to 2.599 2.592 to 2.599 met
early_trip               at most 1.04 V/V     0.957 to 0.982 0.956 to 0.991 0.965 to 0.978 met
pd_release_low           at most 18 clocks    15.4           15.6           15.5           met
======================== ==================== ============== ============== ============== =========

.. end results

.. begin rows-hysteresis

The hysteresis row of the same whole run (commit 8e72fdd, typed in) are given in the following table.

========== =========== ==== ======= ====== ======
Row        Limit       tt   ss_cold ff_hot Status
========== =========== ==== ======= ====== ======
hysteresis 30 to 90 mV 49.1 37.3    59.3   met
========== =========== ==== ======= ====== ======

.. end rows-hysteresis

.. begin rows-detection

The detection rows of the same whole run (commit 8e72fdd, typed in) are given in the following table.

======================== ================ ============== ============== ============== ======
Row                      Limit            tt             ss_cold        ff_hot         Status
======================== ================ ============== ============== ============== ======
detection                at least 2.49 V  2.579          2.605          2.574          met
detection_fast (stretch) at least 2.49 V  2.077          1.974          2.195          missed
detection_warm           at least 2.49 V  2.569 to 2.585 2.565 to 2.599 2.592 to 2.599 met
early_trip               at most 1.04 V/V 0.957 to 0.982 0.956 to 0.991 0.965 to 0.978 met
======================== ================ ============== ============== ============== ======

.. end rows-detection

.. begin rows-quiescent

The quiescent current rows of the same whole run (commit 8e72fdd, typed in) are given in the following table.

======================= ============== ===== ======= ====== ======
Row                     Limit          tt    ss_cold ff_hot Status
======================= ============== ===== ======= ====== ======
quiescent               at most 1.5 uA 1.056                met
quiescent_hot (stretch) at most 3 uA                 8.39   missed
======================= ============== ===== ======= ====== ======

.. end rows-quiescent

.. begin rows-powerup

The power-up and power-down rows of the same whole run (commit 8e72fdd, typed in) are given in the following table.

=============== ================= ======= ======= ======= ======
Row             Limit             tt      ss_cold ff_hot  Status
=============== ================= ======= ======= ======= ======
powerup_release at least 0 mV     636.7   662.4   642.5   met
powerup_low     at most 0.15 V    2.2e-09 4.7e-10 9.5e-08 met
bias_startup    at most 1.8 V     1.112   1.375   1.000   met
bias_restart    at most 488 us    15.0    14.2    14.7    met
pd_pulse_high   at least 1.4 V    1.80    1.62    1.98    met
pd_release_low  at most 18 clocks 15.4    15.6    15.5    met
=============== ================= ======= ======= ======= ======

.. end rows-powerup

.. begin trips

The falling trip of each level at each corner and temperature is not given by level in the project's
results of that run. The trim records below give it on the present circuit.

.. end trips

.. begin detect

On the detect bench of that run, every run at -40 C (rows detection and detection_fast) read a static
falling trip after the 27 C trim of 2.618 V at tt and ss_cold and 2.634 V at ff_hot. The 27 C trim chose
code 9 at tt and ss_cold and code 10 at ff_hot.

.. end detect
