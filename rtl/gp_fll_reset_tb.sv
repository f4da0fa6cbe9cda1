// Frequency-lock search reset test

`timescale 1ns / 1ps

module gp_fll_reset_tb;

  localparam int RUN_LIMIT_CYCLES = 1000;
  localparam int AFTER_LOCK_CYCLES = 50;
  localparam real CK_HALF_NS = 122.0;

  logic REFCLK;
  logic RESETN;
  logic CK;
  logic [4:0] TRIM;
  logic LOCKED;

  gp_fll dut (
      .REFCLK(REFCLK),
      .RESETN(RESETN),
      .CK(CK),
      .TRIM(TRIM),
      .LOCKED(LOCKED)
  );

  logic checking = 1'b0;
  logic [5:0] unknown = '0;
  integer cycles = 0;

  // Record every output bit that is ever x or z
  task automatic check(input string when);
    logic [5:0] outputs;
    integer bit_index;
    outputs = {LOCKED, TRIM};
    for (bit_index = 0; bit_index < 6; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        if (bit_index == 5)
          $display("  %9.3f us  LOCKED is %b %0s", $realtime / 1000.0, LOCKED, when);
        else
          $display("  %9.3f us  TRIM[%0d] is %b %0s", $realtime / 1000.0, bit_index,
                   TRIM[bit_index], when);
      end
  endtask

  always @(TRIM or LOCKED or REFCLK or CK or RESETN)
    if (checking) begin
      if (RESETN === 1'b0) check("in reset");
      else check("after release");
    end

  always @(posedge REFCLK) cycles = cycles + 1;

  // Dump waveforms on request
  initial begin
    string path;
    if ($value$plusargs("vcd=%s", path)) begin
      $dumpfile(path);
      $dumpvars(0, gp_fll_reset_tb);
    end
  end

  initial begin : run
    integer start, edge_index;

    // Start with every input unknown, then assert reset
    REFCLK = 1'bx;
    CK = 1'bx;
    RESETN = 1'bx;
    #1 RESETN = 1'b0;
    #1 checking = 1'b1;
    check("in reset");
    $display("gp_fll_reset_tb: RESETN low, REFCLK and CK unknown");
    #2000;

    // Pass both clocks through x on every edge while reset is held
    $display("gp_fll_reset_tb: clocks stepping through x in reset");
    for (edge_index = 0; edge_index < 40; edge_index++) begin
      REFCLK = edge_index[1];
      CK = ~edge_index[0];
      #100;
      REFCLK = 1'bx;
      CK = 1'bx;
      #25;
    end

    // Run clean clocks in reset, then release it between edges
    $display("gp_fll_reset_tb: clean clocks in reset");
    REFCLK = 1'b0;
    CK = 1'b0;
    fork
      forever #500 REFCLK = ~REFCLK;
      forever #(CK_HALF_NS) CK = ~CK;
    join_none
    #5300;
    RESETN = 1'b1;
    $display("gp_fll_reset_tb: reset released at %0.1f us", $realtime / 1000.0);

    // Let the search run to lock
    start = cycles;
    while (LOCKED !== 1'b1 && cycles - start < RUN_LIMIT_CYCLES) @(posedge REFCLK);
    if (LOCKED === 1'b1) $display("gp_fll_reset_tb: locked on code %0d at %0.1f us", TRIM, $realtime / 1000.0);
    else $display("gp_fll_reset_tb: no lock within %0d REFCLK cycles", RUN_LIMIT_CYCLES);
    repeat (AFTER_LOCK_CYCLES) @(posedge REFCLK);

    $display("gp_fll_reset_tb result: unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
