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

=========================== =================== ============== ============== ============== ==========
Row                         Limit               tt             ss_cold        ff_hot         Status
=========================== =================== ============== ============== ============== ==========
trip_error                  -4 to 4 %           -0.85 to 0.36  -0.84 to 1.11  -0.24 to 0.70  pass
trip_sigma                  at most 0.02 V/V    0.0156                                       pass
detection                   at least 2.49 V     2.579          2.605          2.574          pass
hysteresis                  30 to 90 mV         49.1           37.3           59.3           pass
quiescent                   at most 1.5 uA      1.056                                        pass
powerup_release             at least 0 mV       636.7          662.4          642.5          pass
powerup_low                 at most 0.15 V      2.2e-09        4.7e-10        9.5e-08        pass
bias_startup                at most 1.8 V       1.112          1.375          1.000          pass
follower_stability          at least 45 deg     88.7           88.9           88.7           pass
function_typ                8192 to 8194 clocks 8192.5                                       pass
function                    8192 to 8194 clocks 8192.5         8192.5         8192.5         pass
model_match                 at most 25 mV                                                    open
logic_bench                 at most 0 checks                                                 open
logic_reset                 at most 0 outputs                                                open
flow_violations             at most 0 violations                                             open
flow_setup                  at least 0 ns                                                    open
flow_hold                   at least 0 ns                                                    open
quiescent_hot (stretch)     at most 3 uA                                       8.39          missed
detection_fast (stretch)    at least 2.49 V     2.077          1.974          2.195          missed
bias_restart                at most 488 us      15.0           14.2           14.7           pass
cold_engage_step            at most 5 mV        3.04           3.49           3.37           pass
cold_clear_step             at most 5 mV        3.92           3.19           2.09           pass
pd_pulse_high               at least 1.4 V      1.80           1.62           1.98           pass
detection_warm              at least 2.49 V     2.569 to 2.585 2.565 to 2.599 2.592 to 2.599 pass
early_trip                  at most 1.04 V/V    0.957 to 0.982 0.956 to 0.991 0.965 to 0.978 pass
pd_release_low              at most 18 clocks   15.4           15.6           15.5           pass
=========================== =================== ============== ============== ============== ==========

.. end results

.. begin trips

The falling trip of each level at each corner and temperature is not given by level in the project's
results of that run. The trim records of section 3 give it on the present circuit.

.. end trips

.. begin detect

On the detect bench of that run, every run at -40 C (rows detection and detection_fast) read a static
falling trip after the 27 C trim of 2.618 V at tt and ss_cold and 2.634 V at ff_hot. The 27 C trim chose
code 9 at tt and ss_cold and code 10 at ff_hot.

.. end detect
