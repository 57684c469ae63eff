// -----------------------------------------------------------------------------
// estro_release_tb.sv  Directed Icarus testbench for estro_release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module estro_release_tb;

  localparam real PERIOD = 30517.578;

  logic clk   = 1'b0;
  logic dec_l = 1'b0;
  logic test  = 1'b0;
  logic pd    = 1'b0;
  logic ok;
  wire  resetn;

  estro_release dut (.CLK(clk), .DEC_L(dec_l), .TEST(test), .PD(pd), .VDDA_OK(ok), .RESETN(resetn));

  int passed = 0;
  int failed = 0;

  // ---------------------------------------------------------------------------
  // Clock and edge count
  // ---------------------------------------------------------------------------

  always #(PERIOD / 2.0) clk = ~clk;

  int   edges_since_rise = 0;
  real  rise_time        = 0.0;

  always @(posedge clk) edges_since_rise++;

  always @(posedge dec_l) begin
    edges_since_rise = 0;
    rise_time = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Unknown output monitor
  // ---------------------------------------------------------------------------

  // VCORE comes up at 1 ns with VDDA absent, which defines the outputs at once
  initial #1 ok = 1'b0;

  initial #2 if ($isunknown(resetn)) begin
    failed++;
    $display("FAIL  RESETN unknown at power-up");
  end

  always @(resetn)
    if ($time > 1 && $isunknown(resetn)) begin
      failed++;
      $display("FAIL  RESETN unknown at %0t ns", $time);
    end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL  %s at %0t ns (RESETN %b)", name, $time, resetn);
    end
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Offset a step from the clock edge so the synchroniser sees no race
  task automatic off_edge(input real fraction);
    @(posedge clk);
    #(PERIOD * fraction);
  endtask

  // Waits for RESETN to rise and checks edge count and elapsed periods
  task automatic expect_release(input int edges, input string name);
    real periods;
    fork : wait_release
      @(posedge resetn);
      clocks(edges + 4);
    join_any
    disable wait_release;
    periods = ($realtime - rise_time) / PERIOD;
    check(resetn === 1'b1 && edges_since_rise == edges, {name, " edge count"});
    check(periods > edges - 1 && periods <= edges, {name, " periods"});
    $display("      %s: released at edge %0d, %.3f periods", name, edges_since_rise, periods);
  endtask

  // Short PD pulse, then DEC_L dips low as the bias restarts
  task automatic pd_pulse_then_dip();
    off_edge(0.5);
    pd = 1'b1;
    off_edge(0.5);
    pd = 1'b0;
    #20 dec_l = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    if ($test$plusargs("pd_start")) begin
      pd = 1'b1;
      #10 check(resetn === 1'b0, "power-up in PD");
      pd = 1'b0;
      #10 check(resetn === 1'b0, "power-up after PD");
    end
    clocks(3);
    check(resetn === 1'b0, "power-up, VDDA absent");
    off_edge(0.1);
    ok = 1'b1;
    clocks(3);
    check(resetn === 1'b0, "power-up, VDDA present below the level");

    // normal release
    off_edge(0.3);
    dec_l = 1'b1;
    expect_release(8193, "normal release");

    // brown-out during count and after release
    off_edge(0.6);
    dec_l = 1'b0;
    #1 check(resetn === 1'b0, "asynchronous assertion");
    clocks(3);
    off_edge(0.9);
    dec_l = 1'b1;
    clocks(4000);
    off_edge(0.5);
    dec_l = 1'b0;
    #1 check(resetn === 1'b0, "brown-out mid-count");
    clocks(2);
    off_edge(0.1);
    dec_l = 1'b1;
    expect_release(8193, "release after mid-count brown-out");

    // test mode
    test = 1'b1;
    off_edge(0.4);
    dec_l = 1'b0;
    #1 check(resetn === 1'b0, "test mode follows falling DEC_L");
    clocks(2);
    off_edge(0.4);
    dec_l = 1'b1;
    #1 check(resetn === 1'b1, "test mode follows rising DEC_L");
    clocks(10);
    test = 1'b0;
    #1 check(resetn === 1'b0, "test left before 16 counts");
    test = 1'b1;
    clocks(10);
    test = 1'b0;
    #1 check(resetn === 1'b1, "test left after 16 counts");
    clocks(5);
    check(resetn === 1'b1, "normal mode after test release");

    // test-mode terminal count, read on the internal done flag
    test = 1'b1;
    off_edge(0.5);
    dec_l = 1'b0;
    clocks(2);
    off_edge(0.2);
    dec_l = 1'b1;
    fork : wait_done
      @(posedge dut.done);
      clocks(30);
    join_any
    disable wait_done;
    check(dut.done === 1'b1 && edges_since_rise == 18, "terminal count 16");
    test = 1'b0;
    #1 check(resetn === 1'b1, "normal mode after test count");
    clocks(4);

    // PD with VDDA present: DEC_L dips after PD falls while the bias restarts
    off_edge(0.5);
    pd = 1'b1;
    clocks(3);
    check(resetn === 1'b1, "PD with VDDA present");
    off_edge(0.7);
    pd = 1'b0;
    #20 dec_l = 1'b0;
    #1 check(resetn === 1'b1, "blanking holds RESETN");
    clocks(5);
    off_edge(0.3);
    dec_l = 1'b1;
    #1 check(resetn === 1'b1, "bias restart inside blanking");
    clocks(20);
    check(resetn === 1'b1, "count kept through blanking");
    off_edge(0.5);
    dec_l = 1'b0;
    #1 check(resetn === 1'b0, "brown-out after blanking");
    off_edge(0.5);
    dec_l = 1'b1;
    expect_release(8193, "release after PD brown-out");

    // PD with the comparator chattering as it restarts
    pd_pulse_then_dip();
    #15000 dec_l = 1'b1;
    #200 dec_l = 1'b0;
    #1 check(resetn === 1'b1, "restart chatter inside blanking");
    #300 dec_l = 1'b1;
    clocks(20);
    check(resetn === 1'b1, "count kept through restart chatter");

    // PD with a brown-out right after the bias restart
    pd_pulse_then_dip();
    clocks(4);
    off_edge(0.5);
    dec_l = 1'b1;
    clocks(3);
    off_edge(0.5);
    dec_l = 1'b0;
    #1 check(resetn === 1'b0, "late brown-out ends blanking");
    off_edge(0.5);
    dec_l = 1'b1;
    expect_release(8193, "release after late brown-out");

    // PD with DEC_L still low when the blanking expires
    pd_pulse_then_dip();
    clocks(15);
    #1 check(resetn === 1'b1, "blanking through 15 edges");
    clocks(1);
    #1 check(resetn === 1'b0, "assertion at the 16th edge");
    off_edge(0.5);
    dec_l = 1'b1;
    expect_release(8193, "release after blanking expiry");

    // PD with VDDA absent
    off_edge(0.5);
    pd = 1'b1;
    clocks(2);
    off_edge(0.5);
    dec_l = 1'b0;
    ok = 1'b0;
    #1 check(resetn === 1'b0, "VDDA lost in PD");
    clocks(3);
    off_edge(0.5);
    ok = 1'b1;
    dec_l = 1'b1;
    clocks(100);
    off_edge(0.5);
    pd = 1'b0;
    #20 dec_l = 1'b0;
    clocks(20);
    check(resetn === 1'b0, "PD release before count end");
    off_edge(0.5);
    dec_l = 1'b1;
    expect_release(8193, "release after PD without VDDA");

    // VDDA lost inside the window
    clocks(10);
    pd_pulse_then_dip();
    clocks(2);
    #1 check(resetn === 1'b1, "window holds before VDDA is lost");
    off_edge(0.5);
    ok = 1'b0;
    #1 check(resetn === 1'b0, "VDDA lost inside the window");

    $display("estro_release_tb: PASS %0d  FAIL %0d", passed, failed);
    $display("logic_failures = %0d", failed);
    $finish;
  end

endmodule
