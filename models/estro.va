// -----------------------------------------------------------------------------
// estro.va  Continuous-time model of the ESTRO detector
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"
`include "estro_params.vh"

module estro(vdda, vcore, vss, dec_l);
    inout vdda, vcore, vss, dec_l;
    electrical vdda, vcore, vss, dec_l;
    electrical tap, core, out;

    // pins and corner
    parameter integer lvl  = 1 from [0:7];
    parameter integer code = 8 from [0:15];

    // fitted values
    parameter real vref_27        = `ESTRO_VREF_27;
    parameter real vref_tc1       = `ESTRO_VREF_TC1;
    parameter real vref_tc2       = `ESTRO_VREF_TC2;
    parameter real trim_step      = `ESTRO_TRIM_STEP;
    parameter real hyst_in        = `ESTRO_HYST_IN from [0:inf);
    parameter real vos            = `ESTRO_VOS;
    parameter real div_gain       = `ESTRO_DIV_GAIN from (0:inf);
    parameter real tau_div_27     = `ESTRO_TAU_DIV_27 from (0:inf);
    parameter real tau_div_slope  = `ESTRO_TAU_DIV_SLOPE;
    parameter real tau_cold       = `ESTRO_TAU_COLD;
    parameter real cold_below     = `ESTRO_COLD_BELOW;
    parameter real tau_comp       = `ESTRO_TAU_COMP from (0:inf);

    // numerical shape, not fitted
    parameter real sharp     = 10e-6;      // V, width of the decision
    parameter real tau_core  = 10e-9;      // s, the decision's own settling
    parameter real vdda_live = 1.0;        // V, DEC_L is held low below this

    real celsius, offset, height, ratio, vref, step, cold, tau_string, tau_ramp;
    real threshold, decision, alive;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        offset  = celsius - 27.0;

        // String height in units: reserved codes act as LVL 0
        case (lvl)
            1: height = 11.0;
            2: height = 10.0;
            3: height = 9.0;
            4: height = 8.0;
            default: height = 12.0;
        endcase
        ratio = div_gain * 2.0 / height;

        // Reference: the native's width grows by one ratio a code, so its log
        // law is linear in the code, with a slope that scales as kT/q
        step = trim_step * $temperature / (27.0 + `P_CELSIUS0);
        vref = vref_27 + vref_tc1 * offset + vref_tc2 * offset * offset + step * (code - 8);

        // COLD engages Cb and Cff, which leave a residual ramp lag of tau_cold
        // on top of the string's own settling
        cold       = 0.5 * (1.0 - tanh(celsius - cold_below));
        tau_string = tau_div_27 * exp(tau_div_slope * offset);
        tau_ramp   = tau_string * (1.0 - cold) + tau_cold * cold;

        // Divider: lag of tau_string, feed-forward of (tau_string - tau_ramp)
        I(tap) <+ V(tap) - ratio * V(vdda, vss);
        I(tap) <+ ddt(tau_string * V(tap) - (tau_string - tau_ramp) * ratio * V(vdda, vss));

        // Comparator: hysteresis as positive feedback from the decision,
        // PTAT like the n Vt of its switched sinks
        threshold = vref + vos + hyst_in * $temperature / (27.0 + `P_CELSIUS0) * (0.5 - V(core));
        decision  = 0.5 * (1.0 + tanh((V(tap) - threshold) / sharp));
        I(core) <+ V(core) - decision;
        I(core) <+ ddt(tau_core * V(core));

        // Comparator and shifter delay
        I(out) <+ V(out) - V(core);
        I(out) <+ ddt(tau_comp * V(out));

        // Down shifter holds DEC_L low without VDDA
        alive = 0.5 * (1.0 + tanh((V(vdda, vss) - vdda_live) / 0.05));
        V(dec_l, vss) <+ V(vcore, vss) * V(out) * alive;
    end
endmodule
