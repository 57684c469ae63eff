// -----------------------------------------------------------------------------
// estro_behav.sv  Behavioural macro with the release logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "models/estro_params.vh"

module estro_behav #(
  parameter real TEMP          = 27.0,
  parameter real VCORE_UP_NS   = 1.0,
  parameter real STEP_NS       = 100.0,
  parameter real START_NS      = 50.0,
  parameter int  SETTLED_STEPS = 38
) (
  input  real        VDDA,
  input  logic       CLK,
  input  logic [2:0] LVL,
  input  logic [3:0] TRIM,
  input  logic       PD,
  input  logic       TEST,
  output logic       DEC_L,
  output logic       VDDA_OK,
  output wire        RESETN
);

  // ---------------------------------------------------------------------------
  // Fitted values
  // ---------------------------------------------------------------------------

  localparam real VREF_27       = `ESTRO_VREF_27;
  localparam real VREF_TC1      = `ESTRO_VREF_TC1;
  localparam real VREF_TC2      = `ESTRO_VREF_TC2;
  localparam real TRIM_STEP     = `ESTRO_TRIM_STEP;
  localparam real HYST_IN       = `ESTRO_HYST_IN;
  localparam real TAU_DIV_27    = `ESTRO_TAU_DIV_27;
  localparam real TAU_DIV_SLOPE = `ESTRO_TAU_DIV_SLOPE;
  localparam real TAU_COMP      = `ESTRO_TAU_COMP;
`ifdef ESTRO_VOS
  localparam real VOS           = `ESTRO_VOS;
`else
  localparam real VOS           = 0.0;
`endif
`ifdef ESTRO_DIV_GAIN
  localparam real DIV_GAIN      = `ESTRO_DIV_GAIN;
`else
  localparam real DIV_GAIN      = 1.0;
`endif

  // ---------------------------------------------------------------------------
  // Supply and bias timing, from the transistor benches
  // ---------------------------------------------------------------------------

  localparam real VDDA_LIVE     = 1.0;       // V, down shifters' threshold
  localparam real VDDA_BIAS     = 1.3;       // V, bias start-up completes
  localparam real POWERUP_HOLD  = 350.0e3;   // ns, BIAS_OK hold after VDDA first rises
  localparam real RESTART_HOLD  = 15.0e3;    // ns, BIAS_OK after PD falls
  localparam real PD_H_DELAY    = 50.0;      // ns, PD through the up shifter

  // ---------------------------------------------------------------------------
  // Trip law
  // ---------------------------------------------------------------------------

  function automatic real height(input logic [2:0] code);
    case (code)
      3'd1:    return 11.0;
      3'd2:    return 10.0;
      3'd3:    return 9.0;
      3'd4:    return 8.0;
      default: return 12.0;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real vref(input logic [3:0] code);
    real offset, step;
    offset = TEMP - 27.0;
    step   = TRIM_STEP * (TEMP + 273.15) / 300.15;
    return VREF_27 + VREF_TC1 * offset + VREF_TC2 * offset * offset + step * ($itor(code) - 8.0);
  endfunction

  // ---------------------------------------------------------------------------
  // Lags, stepped on a fixed grid
  // ---------------------------------------------------------------------------

  // Every state change falls on START_NS plus whole steps, so a bench whose
  // clock edges stay off that grid never sees DEC_L change on an edge.
  real  tap      = 0.0;
  real  out      = 0.0;
  logic decision = 1'b0;
  logic alive    = 1'b0;
  logic biased   = 1'b0;
  real  hold_end = 0.0;
  real  pd_fell  = -1.0e12;

  real  tau_div;
  assign tau_div = TAU_DIV_27 * 1.0e9 * $exp(TAU_DIV_SLOPE * (TEMP - 27.0));

  initial begin : stepper
    real  now, last, dt, target, threshold, vdda_last;
    int   steps;
    longint index;

    index     = 0;
    vdda_last = VDDA;
    #(START_NS);
    last = $realtime;

    forever begin
      now = $realtime;

      // supply presence and bias
      if (VDDA < VDDA_LIVE) begin
        alive    = 1'b0;
        biased   = 1'b0;
        hold_end = 1.0e30;
      end else begin
        alive = 1'b1;
        if (!biased && VDDA >= VDDA_BIAS) begin
          biased   = 1'b1;
          hold_end = now + POWERUP_HOLD;
        end
      end

      // divider lag and comparator with hysteresis
      target = DIV_GAIN * 2.0 / height(LVL) * VDDA;
      dt     = now > last ? now - last : STEP_NS;
      last   = now;
      tap    = target + (tap - target) * $exp(-dt / tau_div);

      threshold = vref(TRIM) + VOS + (decision ? -0.5 : 0.5) * HYST_IN;
      if (!alive || PD) decision = 1'b0;
      else              decision = tap > threshold;

      // the comparator restarts from low after PD and after a supply loss
      if (!alive || PD) out = 0.0;
      else              out = decision + (out - decision) * $exp(-dt / (TAU_COMP * 1.0e9));

      // next step: a long one once nothing moves
      steps = 1;
      if (VDDA == vdda_last && magnitude(tap - target) < 1.0e-9 && magnitude(out - decision) < 1.0e-6
          && (now > hold_end + 1.0 || !biased) && now > pd_fell + RESTART_HOLD + 1.0)
        steps = SETTLED_STEPS;
      vdda_last = VDDA;

      // DEC_L and VDDA_OK move on the grid, and with PD
      update_outputs(now);

      index = index + steps;
      #(START_NS + index * STEP_NS - $realtime);
    end
  end

  // ---------------------------------------------------------------------------
  // VCORE outputs
  // ---------------------------------------------------------------------------

  // PD raises DEC_L at once. Its fall reaches DEC_L no sooner than PD_H's,
  // which the release logic relies on to raise its window first.
  task automatic update_outputs(input real now);
    logic pd_h, bias_ok;
    pd_h    = PD || now < pd_fell + PD_H_DELAY;
    bias_ok = biased && !PD && now >= hold_end && now >= pd_fell + RESTART_HOLD;
    VDDA_OK = alive;
    DEC_L   = alive && (pd_h || (out > 0.5 && bias_ok));
  endtask

  // Outputs stay unknown until VCORE is up
  initial #(VCORE_UP_NS) update_outputs($realtime);

  always @(PD) begin
    if (PD) out = 0.0;
    else    pd_fell = $realtime;
    if ($realtime >= VCORE_UP_NS) update_outputs($realtime);
  end

  // ---------------------------------------------------------------------------
  // Release logic
  // ---------------------------------------------------------------------------

  estro_release release_logic (
    .CLK     (CLK),
    .DEC_L   (DEC_L),
    .TEST    (TEST),
    .PD      (PD),
    .VDDA_OK (VDDA_OK),
    .RESETN  (RESETN)
  );

endmodule
