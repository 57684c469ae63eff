// -----------------------------------------------------------------------------
// estro_reset_tb.sv  Power-on test of the release logic from unknown flops
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module estro_reset_tb;

  localparam real HALF      = 15258.7890625;
  localparam real PERIOD    = 2.0 * HALF;
  localparam real VCORE_ON  = 1.0;
  localparam real SETTLE    = 20.0;
  localparam real SAMPLE    = 1000.0;

  // Every pin and every flop is unknown until VCORE's first moment
  logic       clk;
  real        vdda = 0.0;
  logic [2:0] lvl;
  logic [3:0] trim;
  logic       pd;
  logic       test;
  wire        dec_l, vdda_ok, resetn;

  estro_behav #(.STEP_NS(HALF / 152.0), .START_NS(50.0), .VCORE_UP_NS(VCORE_ON)) macro (
    .VDDA(vdda), .CLK(clk), .LVL(lvl), .TRIM(trim), .PD(pd), .TEST(test),
    .DEC_L(dec_l), .VDDA_OK(vdda_ok), .RESETN(resetn)
  );

  int    sequence_number;
  bit    clock_on = 1'b0;
  bit    up       = 1'b0;
  int    samples  = 0;
  int    unknown  = 0;

  always begin
    wait (clock_on);
    #(HALF) clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Unknown RESETN, sampled and on every change
  // ---------------------------------------------------------------------------

  // VCORE counts as up once the gates have had SETTLE to pass its first
  // values through
  initial begin
    #(VCORE_ON + SETTLE);
    up = 1'b1;
    forever begin
      samples++;
      if ($isunknown(resetn)) unknown++;
      #(SAMPLE);
    end
  end

  always @(resetn)
    if (up && $isunknown(resetn)) begin
      unknown++;
      if (unknown <= 10) $display("unknown RESETN at %.3f us", $realtime / 1.0e3);
    end

  // RESETN must also be low whenever DEC_L is low, outside a PD window
  int  wrong = 0;
  bit  in_pd_window = 1'b0;
  always @(negedge pd) if (vdda_ok === 1'b1) begin
    in_pd_window = 1'b1;
    repeat (16) @(posedge clk);
    in_pd_window = 1'b0;
  end

  always @(dec_l or resetn or test)
    fork
      #(SETTLE) if (up && dec_l === 1'b0 && !in_pd_window && resetn !== 1'b0) begin
        wrong++;
        if (wrong <= 10) $display("RESETN not low with DEC_L low at %.3f us", $realtime / 1.0e3);
      end
    join_none

  // ---------------------------------------------------------------------------
  // Power-on sequences
  // ---------------------------------------------------------------------------

  task automatic ramp(input real target, input real duration);
    real start;
    int  steps;
    start = vdda;
    steps = duration / 1000.0;
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) begin
      #(duration / steps);
      vdda = start + (target - start) * i / steps;
    end
  endtask

  task automatic pins(input logic pd_value, input logic test_value, input bit clock_value);
    #(VCORE_ON);
    clk      = 1'b0;
    lvl      = 3'd1;
    trim     = 4'd8;
    pd       = pd_value;
    test     = test_value;
    clock_on = clock_value;
  endtask

  task automatic until_release(input int clocks);
    fork : release_wait
      @(posedge resetn);
      repeat (clocks) @(posedge clk);
    join_any
    disable release_wait;
  endtask

  initial begin
    if (!$value$plusargs("sequence=%d", sequence_number)) sequence_number = 0;

    case (sequence_number)
      // clock running, VDDA from 0 after 50 us
      0: begin
        pins(1'b0, 1'b0, 1'b1);
        #50.0e3;
        ramp(3.3, 100.0e3);
        until_release(8300);
      end

      // VDDA ramping from VCORE's first moment
      1: begin
        pins(1'b0, 1'b0, 1'b1);
        ramp(3.3, 100.0e3);
        until_release(8300);
      end

      // in PD, released once VDDA is up
      2: begin
        pins(1'b1, 1'b0, 1'b1);
        #50.0e3;
        ramp(3.3, 100.0e3);
        #(200 * PERIOD);
        pd = 1'b0;
        until_release(8300);
      end

      // test mode, left once released
      3: begin
        pins(1'b0, 1'b1, 1'b1);
        #50.0e3;
        ramp(3.3, 100.0e3);
        #(40 * PERIOD);
        test = 1'b0;
        #(100 * PERIOD);
      end

      // clock held until VDDA is up
      4: begin
        pins(1'b0, 1'b0, 1'b0);
        #50.0e3;
        ramp(3.3, 100.0e3);
        #1.0e6;
        clock_on = 1'b1;
        until_release(8300);
      end

      default: $fatal(1, "no power-on sequence %0d", sequence_number);
    endcase

    // supply lost once and back
    ramp(0.0, 100.0e3);
    #200.0e3;
    ramp(3.3, 100.0e3);
    #(40 * PERIOD);

    $display("reset test, sequence %0d: %0d samples", sequence_number, samples);
    $display("x_outputs = %0d", unknown);
    $display("wrong_outputs = %0d", wrong);
    $finish;
  end

endmodule
