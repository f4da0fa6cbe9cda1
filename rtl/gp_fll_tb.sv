// Frequency-lock search testbench

`timescale 1ns / 1ps

module gp_fll_tb;

  localparam int RESET_CYCLES = 10;
  localparam int LOCK_LIMIT_CYCLES = 1000;
  localparam int HOLD_CYCLES = 300;
  localparam real WINDOW_S = 128.0e-6;
  localparam int TARGET = 512;

  logic REFCLK = 1'b0;
  logic RESETN;
  logic CK;
  logic EN;
  logic [4:0] TRIM;
  logic LOCKED;

  gp_fll dut (
      .REFCLK(REFCLK),
      .RESETN(RESETN),
      .CK(CK),
      .TRIM(TRIM),
      .LOCKED(LOCKED)
  );

  gp_osc_model oscillator (
      .TRIM(TRIM),
      .EN(EN),
      .CK(CK)
  );

  // Reference clock, 1 MHz
  always #500 REFCLK = ~REFCLK;

  integer failures = 0;
  integer cycles = 0;
  realtime release_time, lock_time;

  logic watching = 1'b0;
  logic [4:0] held_code;
  logic held_locked;

  always @(posedge REFCLK) cycles = cycles + 1;

  // Flag any move of the outputs once the search has ended
  always @(TRIM or LOCKED)
    if (watching) begin
      if (TRIM !== held_code) fail($sformatf("TRIM moved to %0d after the search", TRIM));
      if (LOCKED !== held_locked) fail($sformatf("LOCKED moved to %b after the search", LOCKED));
    end

  // Report every code the search tries, its count and every repeated window
  always @(TRIM)
    if (RESETN) $display("  %9.1f us  trim %0d", $realtime / 1000.0, TRIM);

  always @(posedge REFCLK)
    if (dut.state == dut.DECIDE)
      $display("  %9.1f us  count %0d at code %0d (table %0d)%0s", $realtime / 1000.0,
               dut.measured, TRIM, table_count(TRIM), dut.stopped ? ", window stopped" : "");

  always @(dut.attempt)
    if (RESETN && dut.attempt != 4'd0)
      $display("  %9.1f us  window at code %0d repeated, attempt %0d", $realtime / 1000.0, TRIM,
               dut.attempt + 1);

  // Dump waveforms on request
  initial begin
    string path;
    if ($value$plusargs("vcd=%s", path)) begin
      $dumpfile(path);
      $dumpvars(0, gp_fll_tb);
    end
  end

  // Hold CK off on request, in us after the reset release
  // +ck_late_us= delays the start of the ring, and +ck_pause_us= with
  // +ck_pause_length_us= holds CK low for a while later on.
  initial begin : enable
    real late_us, pause_us, pause_length_us;
    logic late, pause;

    late = $value$plusargs("ck_late_us=%f", late_us);
    pause = $value$plusargs("ck_pause_us=%f", pause_us);
    if (pause != $value$plusargs("ck_pause_length_us=%f", pause_length_us))
      $fatal(1, "gp_fll_tb: give both +ck_pause_us= and +ck_pause_length_us=, or neither");
    if (late && (late_us < 0.0 || (pause && pause_us < late_us)))
      $fatal(1, "gp_fll_tb: the late start must be at or after the release and before the pause");

    EN = !late;
    wait (RESETN === 1'b1);
    if (late) begin
      #(late_us * 1000.0);
      EN = 1'b1;
      $display("  %9.1f us  CK started, %0.1f us after release", $realtime / 1000.0, late_us);
    end
    if (pause) begin
      #(release_time + pause_us * 1000.0 - $realtime);
      EN = 1'b0;
      $display("  %9.1f us  CK held low for %0.1f us", $realtime / 1000.0, pause_length_us);
      #(pause_length_us * 1000.0);
      EN = 1'b1;
      $display("  %9.1f us  CK released", $realtime / 1000.0);
    end
  end

  // Round the window count down
  function automatic integer table_count(input integer code);
    table_count = $rtoi(oscillator.frequency[code] * WINDOW_S);
  endfunction

  function automatic integer distance(input integer count);
    distance = count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // Find the codes the search may end on
  // A window that starts at an arbitrary CK phase holds either the rounded-down
  // count or one more, so a code is accepted when its nearer count is no farther
  // from 512 than the farther count of the best code. A code whose frequency is
  // 0 is a stopped ring and is never accepted.
  logic [31:0] best, accepted;
  logic running;

  task automatic find_best;
    integer code, lower[32], upper[32], best_lower, best_upper;
    best_lower = 1 << 30;
    best_upper = 1 << 30;
    running = 1'b0;
    for (code = 0; code < 32; code++) begin
      if (oscillator.frequency[code] > 0.0) begin
        running = 1'b1;
        lower[code] = distance(table_count(code));
        upper[code] = distance(table_count(code) + 1);
      end else begin
        lower[code] = 1 << 30;
        upper[code] = 1 << 30;
      end
      if (lower[code] < best_lower) best_lower = lower[code];
      if ((lower[code] > upper[code] ? lower[code] : upper[code]) < best_upper)
        best_upper = lower[code] > upper[code] ? lower[code] : upper[code];
    end
    for (code = 0; code < 32; code++) begin
      best[code] = running && lower[code] == best_lower;
      accepted[code] = running && (lower[code] < upper[code] ? lower[code] : upper[code]) <= best_upper;
    end
  endtask

  task automatic fail(input string message);
    failures = failures + 1;
    $display("  FAIL at %0.1f us: %0s", $realtime / 1000.0, message);
  endtask

  initial begin : run
    integer code, start, reported_code;
    logic unknown_seen, locked_in_time;
    logic [4:0] final_code;

    unknown_seen = 1'b0;

    // Assert reset after power-up
    // RESETN starts unknown and falls at 1 ns, because a level set at time 0
    // gives the asynchronous resets no edge to act on.
    #1 RESETN = 1'b0;

    // Wait for the table, then list it
    wait (oscillator.loaded);
    find_best;
    $display("gp_fll_tb: table read");
    for (code = 0; code < 32; code++)
      $display("  code %2d  %10.1f Hz  count %4d%0s%0s%0s", code, oscillator.frequency[code],
               table_count(code), best[code] ? "  best" : "", accepted[code] ? "  accepted" : "",
               oscillator.frequency[code] > 0.0 ? "" : "  stopped");
    if (!running) $display("gp_fll_tb: no code runs, so LOCKED must stay low");

    // Hold reset, then release it
    repeat (RESET_CYCLES) @(posedge REFCLK);
    if (TRIM !== 5'd16) fail($sformatf("TRIM is %b in reset, not 16", TRIM));
    if (LOCKED !== 1'b0) fail("LOCKED is not low in reset");
    #250;
    RESETN = 1'b1;
    release_time = $realtime;
    start = cycles;
    $display("gp_fll_tb: reset released at %0.1f us", release_time / 1000.0);

    // Wait for LOCKED, checking the outputs on every reference edge
    // Icarus reads $isunknown of any concatenation as true, so the reduction
    // XOR, which is x for any x or z bit, takes its place.
    while (LOCKED !== 1'b1 && cycles - start < LOCK_LIMIT_CYCLES) begin
      @(posedge REFCLK);
      if ((^{TRIM, LOCKED}) === 1'bx && !unknown_seen) begin
        unknown_seen = 1'b1;
        fail($sformatf("unknown output during the search (TRIM %b, LOCKED %b)", TRIM, LOCKED));
      end
    end
    lock_time = $realtime;
    final_code = TRIM;
    locked_in_time = LOCKED === 1'b1;

    // Judge the end of the search
    if (!locked_in_time) begin
      if (running) fail($sformatf("no lock within %0d REFCLK cycles", LOCK_LIMIT_CYCLES));
      else $display("gp_fll_tb: no lock within %0d REFCLK cycles, TRIM at %0d", LOCK_LIMIT_CYCLES,
                    final_code);
    end else begin
      $display("gp_fll_tb: locked on code %0d, %0.1f us after release", final_code,
               (lock_time - release_time) / 1000.0);
      if (!running) fail("LOCKED rose on a table where no code runs");
      else if (!accepted[final_code])
        fail($sformatf("code %0d is not a best code of the table", final_code));
    end

    // Check that TRIM and LOCKED hold
    held_code = TRIM;
    held_locked = LOCKED;
    watching = 1'b1;
    repeat (HOLD_CYCLES) @(posedge REFCLK);
    watching = 1'b0;
    $display("gp_fll_tb: TRIM and LOCKED held for %0d REFCLK cycles", HOLD_CYCLES);

    reported_code = final_code;
    if ((^final_code) === 1'bx) reported_code = -1;
    $display("gp_fll_tb result: failures = %0d, code = %0d, lock_us = %0.1f", failures,
             reported_code, locked_in_time ? (lock_time - release_time) / 1000.0 : -1.0);
    $finish;
  end

endmodule
