// -----------------------------------------------------------------------------
// estro_params.vh  Model parameters at tt, shared by both views
// -----------------------------------------------------------------------------
// Placeholder values from the whole run on commit 8e72fdd, to be replaced by
// the typical-corner fit of the model bench.

`define ESTRO_VREF_27        0.4800     // V, code 8, 27 C
`define ESTRO_VREF_TC1       37.6e-6    // V/K
`define ESTRO_VREF_TC2       0.0        // V/K^2
`define ESTRO_TRIM_STEP      4.33e-3    // V a code at 27 C
`define ESTRO_HYST_IN        8.9e-3     // V at the comparator's input
`define ESTRO_VOS            0.0        // V at the comparator's input
`define ESTRO_DIV_GAIN       1.0        // tap ratio over 2/T
`define ESTRO_TAU_DIV_27     0.14e-6    // s, tap lag at 27 C
`define ESTRO_TAU_DIV_SLOPE  -0.04      // 1/K, d ln(tau)/dT of the string
`define ESTRO_TAU_COLD       0.0        // s, tap lag with COLD set
`define ESTRO_COLD_BELOW     0.0        // C, COLD set below this
`define ESTRO_TAU_COMP       1.0e-6     // s, comparator and shifter delay
