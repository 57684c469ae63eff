// -----------------------------------------------------------------------------
// estro_logic_tb.sv  Self-checking bench of the release logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module estro_logic_tb;

  localparam real HALF        = 15258.7890625;
  localparam real PERIOD      = 2.0 * HALF;
  localparam int  EDGES_NORM  = 8193;
  localparam int  EDGES_TEST  = 18;
  localparam int  BLANK_EDGES = 16;
  localparam real SETTLE      = 20.0;
  localparam int  SHOWN       = 30;

  logic       clk  = 1'b0;
  real        vdda = 0.0;
  logic [2:0] lvl  = 3'd1;
  logic [3:0] trim = 4'd8;
  logic       pd   = 1'b0;
  logic       test = 1'b0;
  wire        dec_l, vdda_ok, resetn;

  // The model steps on a grid that keeps 50 ns clear of every clock edge
  estro_behav #(.STEP_NS(HALF / 152.0), .START_NS(50.0)) macro (
    .VDDA(vdda), .CLK(clk), .LVL(lvl), .TRIM(trim), .PD(pd), .TEST(test),
    .DEC_L(dec_l), .VDDA_OK(vdda_ok), .RESETN(resetn)
  );

  always #(HALF) clk = ~clk;

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL  %s at %.1f us (RESETN %b)", name, $realtime / 1.0e3, resetn);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference of the release rules
  // ---------------------------------------------------------------------------

  // Written from the rules, not from the RTL: clocks counted while the clear
  // is released, two synchroniser edges ahead of the terminal count, a PD
  // window of sixteen edges that ends after DEC_L is seen high at two edges
  // in a row, and a window that only a PD pulse with VDDA present, or a clock
  // edge in PD with VDDA present, can arm.
  bit armed     = 1'b0;
  bit blanking  = 1'b0;
  int blank_seen;
  bit seen_last, seen_before;
  int run       = 0;
  bit released  = 1'b0;

  wire clear_free = dec_l | blanking;
  wire expected   = test ? dec_l : (clear_free & released);

  always @(posedge pd) if (vdda_ok) armed = 1'b1;
  always @(negedge vdda_ok) begin
    armed    = 1'b0;
    blanking = 1'b0;
  end

  always @(negedge pd)
    if (armed) begin
      blanking    = 1'b1;
      blank_seen  = 0;
      seen_last   = 1'b0;
      seen_before = 1'b0;
    end

  always @(posedge pd) blanking = 1'b0;

  always @(posedge clk) begin
    if (pd && vdda_ok) armed = 1'b1;
    if (clear_free) begin
      run++;
      if (run - 2 >= (test ? 16 : 8191)) released = 1'b1;
    end
    if (blanking) begin
      blank_seen++;
      if (blank_seen >= BLANK_EDGES || (seen_last && seen_before)) blanking = 1'b0;
      seen_before = seen_last;
      seen_last   = dec_l;
    end
    if (!clear_free) begin
      run      = 0;
      released = 1'b0;
    end
  end

  always @(negedge clear_free) begin
    run      = 0;
    released = 1'b0;
  end

  // every clock edge and input change is compared once the logic has settled
  always @(posedge clk or dec_l or test or pd or vdda_ok)
    fork
      #(SETTLE) if ($realtime > 1.0) check(resetn === expected, "RESETN against the reference");
    join_none

  // ---------------------------------------------------------------------------
  // Edge count and trip crossings
  // ---------------------------------------------------------------------------

  int  edges_since_rise = 0;
  real rise_time        = 0.0;

  always @(posedge clk) edges_since_rise++;
  always @(posedge dec_l) begin
    edges_since_rise = 0;
    rise_time        = $realtime;
  end

  function automatic real falling_trip();
    return (macro.vref(trim) - 0.5 * macro.HYST_IN + macro.VOS) * macro.height(lvl) / 2.0 / macro.DIV_GAIN;
  endfunction

  function automatic real rising_trip();
    return (macro.vref(trim) + 0.5 * macro.HYST_IN + macro.VOS) * macro.height(lvl) / 2.0 / macro.DIV_GAIN;
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // pins move off the clock edges, as a part on a board would
  task automatic after_edge(input real fraction);
    @(posedge clk);
    #(PERIOD * fraction);
  endtask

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

  // rising edge of RESETN counted in edges and periods from DEC_L's rise
  task automatic expect_release(input int edges, input string name);
    real periods;
    fork : wait_release
      @(posedge resetn);
      clocks(edges + 40);
    join_any
    disable wait_release;
    #(SETTLE);
    periods = ($realtime - SETTLE - rise_time) / PERIOD;
    check(resetn === 1'b1 && edges_since_rise == edges, {name, ": edge count"});
    check(periods > edges - 1 && periods <= edges, {name, ": periods after DEC_L"});
    $display("      %-44s edge %0d, %.3f periods", name, edges_since_rise, periods);
  endtask

  // release counted from VDDA crossing the level on a recovery ramp
  task automatic recover_and_release(input real target, input real duration, input string name);
    real level, crossed, periods;
    level = macro.height(lvl) * 0.24;
    fork
      ramp(target, duration);
    join_none
    wait (vdda >= level);
    crossed = $realtime;
    expect_release(EDGES_NORM, name);
    periods = ($realtime - SETTLE - crossed) / PERIOD;
    check(periods >= 8192.0 && periods <= 8194.0, {name, ": periods after the level"});
  endtask

  // VDDA at the fall of RESETN on a 10 V/s ramp
  task automatic slow_fall(input string name);
    real trip, start, stop, seen;
    trip  = falling_trip();
    start = 1.03 * trip;
    stop  = 0.97 * trip;
    ramp(start, 100.0e3);
    clocks(4);
    check(resetn === 1'b1, {name, ": high before the fall"});
    fork : falling
      @(negedge resetn or negedge dec_l);
      begin
        ramp(stop, (start - stop) / 10.0 * 1.0e9);
        clocks(10);
      end
    join_any
    disable falling;
    seen = vdda;
    #(SETTLE);
    check(resetn === 1'b0, {name, ": asserted with DEC_L"});
    check(seen <= trip + 1.0e-3 && seen >= trip - 5.0e-3, {name, ": VDDA at the fall"});
    $display("      %-44s %.4f V, trip %.4f V", name, seen, trip);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  bit dipped;
  always @(resetn) if (resetn !== 1'b1) dipped = 1'b1;

  initial begin
    // power-up from VDDA at 0
    clocks(20);
    check(resetn === 1'b0, "power-up: held with VDDA absent");
    after_edge(0.3);
    ramp(3.3, 100.0e3);
    expect_release(EDGES_NORM, "power-up release");

    // brown-outs during the count and after it
    after_edge(0.4);
    ramp(2.3, 100.0e3);
    check(resetn === 1'b0, "brown-out: asserted");
    ramp(3.3, 100.0e3);
    clocks(4000);
    check(resetn === 1'b0, "brown-out: held mid-count");
    ramp(2.3, 100.0e3);
    clocks(3);
    recover_and_release(3.3, 100.0e3, "release after a brown-out mid-count");

    // every level, reserved code 5 as 2.88 V
    for (int code = 0; code <= 5; code++) begin
      lvl = code;
      ramp(3.3, 100.0e3);
      clocks(EDGES_NORM + 4);
      slow_fall($sformatf("fall at LVL %0d", code));
      recover_and_release(3.3, 100.0e3, $sformatf("release at LVL %0d", code));
    end
    lvl = 3'd1;

    // test mode entered and left
    after_edge(0.5);
    test = 1'b1;
    #(SETTLE) check(resetn === 1'b1, "test: entered while released");
    ramp(2.3, 100.0e3);
    check(resetn === 1'b0, "test: follows a falling DEC_L");
    ramp(3.3, 100.0e3);
    wait (dec_l === 1'b1);
    #(SETTLE) check(resetn === 1'b1, "test: follows a rising DEC_L");
    clocks(10);
    after_edge(0.2);
    test = 1'b0;
    #(SETTLE) check(resetn === 1'b0, "test: left before 16 counts");
    test = 1'b1;
    clocks(EDGES_TEST - 10);
    after_edge(0.2);
    test = 1'b0;
    #(SETTLE) check(resetn === 1'b1, "test: left after 16 counts");
    clocks(100);
    check(resetn === 1'b1, "test: released in normal mode");

    // PD with DEC_L high
    after_edge(0.5);
    dipped = 1'b0;
    pd = 1'b1;
    clocks(5);
    after_edge(0.6);
    pd = 1'b0;
    clocks(BLANK_EDGES + 4);
    check(!dipped, "PD with VDDA above the level: RESETN stays high");

    // PD with DEC_L low after it, window expiring
    after_edge(0.5);
    pd = 1'b1;
    ramp(2.3, 100.0e3);
    check(resetn === 1'b1, "PD: high in power-down with VDDA present");
    after_edge(0.6);
    dipped = 1'b0;
    pd = 1'b0;
    clocks(BLANK_EDGES - 1);
    #(SETTLE) check(!dipped, "PD below the level: blanked for 15 edges");
    clocks(1);
    #(SETTLE) check(resetn === 1'b0, "PD below the level: asserted at the 16th edge");
    recover_and_release(3.3, 100.0e3, "release after PD below the level");

    // supply lost while the window holds a low DEC_L
    after_edge(0.5);
    pd = 1'b1;
    clocks(3);
    after_edge(0.6);
    pd = 1'b0;
    #1000.0;
    check(blanking && resetn === 1'b1, "supply lost in the window: window open");
    fork
      ramp(0.0, 5.0e3);
    join_none
    wait (vdda_ok === 1'b0);
    #(SETTLE) check(resetn === 1'b0, "supply lost in the window: asserted at once");
    wait fork;
    clocks(20);
    ramp(3.3, 100.0e3);
    expect_release(EDGES_NORM, "release after the supply lost in the window");

    // brown-out once DEC_L is back inside the window
    after_edge(0.5);
    pd = 1'b1;
    clocks(3);
    after_edge(0.6);
    pd = 1'b0;
    clocks(4);
    fork
      ramp(2.3, 10.0e3);
    join_none
    @(negedge dec_l);
    #(SETTLE) check(resetn === 1'b0, "brown-out inside the window: asserted");
    wait fork;
    recover_and_release(3.3, 100.0e3, "release after the brown-out in the window");

    // LVL changed while held
    ramp(2.5, 100.0e3);
    clocks(10);
    check(resetn === 1'b0, "LVL 1 at 2.5 V: held");
    after_edge(0.3);
    lvl = 3'd3;
    expect_release(EDGES_NORM, "release after LVL 1 to 3 at 2.5 V");
    ramp(3.3, 100.0e3);
    after_edge(0.3);
    lvl = 3'd1;

    // supply lost in PD and back before PD falls
    after_edge(0.5);
    pd = 1'b1;
    ramp(0.0, 100.0e3);
    clocks(3);
    check(resetn === 1'b0, "VDDA lost in PD: asserted");
    ramp(3.3, 100.0e3);
    clocks(100);
    after_edge(0.5);
    pd = 1'b0;
    clocks(20);
    check(resetn === 1'b0, "VDDA back in PD: no release before the count");
    fork : back_in_pd
      @(posedge resetn);
      clocks(EDGES_NORM);
    join_any
    disable back_in_pd;
    check(resetn === 1'b1, "VDDA back in PD: released by the count");

    #(SETTLE);
    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
