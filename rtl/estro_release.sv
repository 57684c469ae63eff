// -----------------------------------------------------------------------------
// estro_release.sv  Reset release counter with test bypass
// -----------------------------------------------------------------------------

// d_cosim (ivlng) advances Icarus in whole ticks of the time unit, so the unit
// must be fine against the clock edges. Without a timescale Icarus counts in
// seconds and its outputs never move.
`timescale 1ns / 1ns

module estro_release (CLK, DEC_L, TEST, PD, VDDA_OK, RESETN);

  input  wire CLK;
  input  wire DEC_L;
  input  wire TEST;
  input  wire PD;
  input  wire VDDA_OK;
  output wire RESETN;

  localparam int COUNT_BITS   = 13;
  localparam int COUNT_NORM   = 8191;
  localparam int COUNT_TEST   = 16;
  localparam int BLANK_CLOCKS = 16;

  // ---------------------------------------------------------------------------
  // PD release blanking
  // ---------------------------------------------------------------------------

  // Flops alone cannot tell a VCORE power-up with DEC_L low from the bias
  // restart after PD, since both show PD low and DEC_L low. VDDA_OK is low at
  // VCORE's first moment and high during every legitimate window, so it gates
  // blank and clears the two flags that record a PD with VDDA present. RESETN
  // is then low from the start whatever state the flops power up in, and a
  // window left over from before a supply loss never blanks.
  logic [BLANK_CLOCKS-1:0] window;
  logic                    pd_seen, pd_held;
  logic                    dec_first, dec_last, dec_rose;
  wire                     blank;

  always_ff @(posedge CLK or posedge PD)
    if (PD) window <= '1;
    else    window <= {window[BLANK_CLOCKS-2:0], 1'b0};

  // pd_seen takes a PD pulse of any length that starts with VDDA present.
  // pd_held takes a VDDA that returns while PD is high, at the next edge; a
  // PD that ends before that edge leaves no count worth keeping.
  always_ff @(posedge PD or negedge VDDA_OK)
    if (!VDDA_OK) pd_seen <= 1'b0;
    else          pd_seen <= 1'b1;

  always_ff @(posedge CLK or negedge VDDA_OK)
    if (!VDDA_OK) pd_held <= 1'b0;
    else if (PD)  pd_held <= 1'b1;

  // The window closes early once DEC_L is seen high at two clock edges in a
  // row, not at its first rise. The comparator restarting after PD can chatter
  // for a microsecond (seen at ss, -40 C), and a low pulse after an
  // unsynchronised rise cleared the count.
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      dec_first <= 1'b0;
      dec_last  <= 1'b0;
      dec_rose  <= 1'b0;
    end else begin
      dec_first <= DEC_L;
      dec_last  <= dec_first;
      dec_rose  <= dec_rose | (dec_first & dec_last);
    end

  // window and dec_rose are settled before PD falls, so blank rises cleanly
  // with PD and falls on a single flop edge. PD rising closes an open window,
  // and a DEC_L that is still low then asserts RESETN. VDDA_OK falling closes
  // it too, so a supply lost during the window asserts RESETN at once.
  assign blank = ~PD & VDDA_OK & (pd_seen | pd_held) & window[BLANK_CLOCKS-1] & ~dec_rose;

  // ---------------------------------------------------------------------------
  // Gated asynchronous clear
  // ---------------------------------------------------------------------------

  // After PD falls, DEC_L can only fall once PD_H has crossed to the VDDA side
  // and the decision has come back, many gate delays after blank has risen,
  // so clear_n does not pulse low at the start of a window
  wire clear_n = DEC_L | blank;

  // ---------------------------------------------------------------------------
  // Synchroniser
  // ---------------------------------------------------------------------------

  logic sync_first, sync_last;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      sync_first <= 1'b0;
      sync_last  <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      sync_last  <= sync_first;
    end

  // ---------------------------------------------------------------------------
  // Release count
  // ---------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] count;
  logic                  done;
  wire  [COUNT_BITS-1:0] terminal = TEST ? COUNT_BITS'(COUNT_TEST) : COUNT_BITS'(COUNT_NORM);
  wire  [COUNT_BITS-1:0] count_next = count + 1'b1;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      done  <= 1'b0;
    end else if (sync_last && !done) begin
      count <= count_next;
      done  <= (count_next >= terminal);
    end

  // ---------------------------------------------------------------------------
  // Output
  // ---------------------------------------------------------------------------

  assign RESETN = TEST ? DEC_L : (clear_n & done);

endmodule
