// Frequency-lock search

`timescale 1ns / 1ps

module gp_fll (
    input  logic       REFCLK,
    input  logic       RESETN,
    input  logic       CK,
    output logic [4:0] TRIM,
    output logic       LOCKED
);

  localparam logic [6:0]  SETTLE_LAST = 7'd3;
  localparam logic [6:0]  CLEAR_LAST = 7'd15;
  localparam logic [6:0]  OPEN_LAST = 7'd2;
  localparam logic [6:0]  WINDOW_LAST = 7'd127;
  localparam logic [6:0]  DRAIN_LAST = 7'd15;
  localparam logic [3:0]  ATTEMPT_LAST = 4'd15;
  localparam logic [10:0] TARGET = 11'd512;
  localparam logic [10:0] COUNT_FULL = 11'h7ff;

  typedef enum logic [2:0] {
    SETTLE,
    WINDOW,
    DRAIN,
    DECIDE,
    DONE,
    FAULT
  } state_t;

  // Reset release, one synchroniser for each domain
  logic ref_reset_meta, ref_reset_n;
  logic ck_reset_meta, ck_reset_n;

  always_ff @(posedge REFCLK or negedge RESETN) begin
    if (!RESETN) begin
      ref_reset_meta <= 1'b0;
      ref_reset_n <= 1'b0;
    end else begin
      ref_reset_meta <= 1'b1;
      ref_reset_n <= ref_reset_meta;
    end
  end

  always_ff @(posedge CK or negedge RESETN) begin
    if (!RESETN) begin
      ck_reset_meta <= 1'b0;
      ck_reset_n <= 1'b0;
    end else begin
      ck_reset_meta <= 1'b1;
      ck_reset_n <= ck_reset_meta;
    end
  end

  // Edge counter in the CK domain
  logic gate;
  logic gate_meta, gate_sync;
  logic [10:0] count;

  always_ff @(posedge CK or negedge ck_reset_n) begin
    if (!ck_reset_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      count <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;

      // Clear on the edge before the window opens
      if (gate_meta && !gate_sync) count <= '0;
      else if (gate_sync && count != COUNT_FULL) count <= count + 11'd1;
    end
  end

  // Return the window state to the REFCLK domain
  // The count is read only after this flag has fallen through both flops,
  // so every bit of it has been still for at least two REFCLK periods.
  logic ack_meta, ack_sync;

  always_ff @(posedge REFCLK or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ack_meta <= gate_sync;
      ack_sync <= ack_meta;
    end
  end

  // Search state
  state_t state;
  logic [6:0] timer;
  logic [3:0] attempt;
  logic [10:0] measured;
  logic measured_stopped;
  logic [4:0] code, probe, base;
  logic [10:0] low_count, high_count;
  logic low_stopped, high_stopped;
  logic low_valid, last_step, measuring_high;
  logic counted;
  logic [4:0] lowest_counted;
  logic locked;

  // Decide on the measured code
  // A stopped window reads as above 512 when a lower code has counted edges,
  // because the ring then stops at the top of the replica's range, and as
  // below 512 otherwise, because the ring does not start at low codes.
  logic stopped, above;
  logic [4:0] kept_code, low_code;
  logic [10:0] low_side, high_side, low_distance, high_distance;
  logic low_side_stopped, high_side_stopped;
  logic pick_high, final_stopped;

  always_comb begin
    stopped = measured_stopped || measured == 11'd0;
    above = stopped ? (counted && lowest_counted < code) : measured > TARGET;
    kept_code = above ? (code & ~probe) : code;
    low_code = last_step ? base : kept_code;

    if (last_step && !measuring_high) begin
      low_side = measured;
      low_side_stopped = stopped;
      high_side = high_count;
      high_side_stopped = high_stopped;
    end else begin
      low_side = low_count;
      low_side_stopped = low_stopped;
      high_side = measured;
      high_side_stopped = stopped;
    end

    low_distance = low_side > TARGET ? low_side - TARGET : TARGET - low_side;
    high_distance = high_side > TARGET ? high_side - TARGET : TARGET - high_side;
    pick_high = high_distance < low_distance;

    // Never keep a stopped code
    if (high_side_stopped) pick_high = 1'b0;
    else if (low_side_stopped) pick_high = 1'b1;
    final_stopped = pick_high ? high_side_stopped : low_side_stopped;
  end

  always_ff @(posedge REFCLK or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      state <= SETTLE;
      timer <= '0;
      attempt <= '0;
      gate <= 1'b0;
      measured <= '0;
      measured_stopped <= 1'b0;
      code <= 5'd16;
      probe <= 5'b10000;
      base <= '0;
      low_count <= '0;
      high_count <= '0;
      low_stopped <= 1'b0;
      high_stopped <= 1'b0;
      low_valid <= 1'b0;
      last_step <= 1'b0;
      measuring_high <= 1'b0;
      counted <= 1'b0;
      lowest_counted <= '0;
      locked <= 1'b0;
    end else begin
      case (state)

        // Let the bias follow the new code, then open on a low returned flag
        // A flag still high means that the CK side has not seen the last gate
        // fall, and its counter would carry on from the old count. The four
        // periods also let the flag rise after a window given up early.
        SETTLE: begin
          timer <= timer + 7'd1;
          if (timer >= SETTLE_LAST && !ack_sync) begin
            timer <= '0;
            gate <= 1'b1;
            state <= WINDOW;
          end else if (timer == CLEAR_LAST) begin
            timer <= '0;
            retry();
          end
        end

        // Hold the gate for 128 REFCLK periods
        // The gate must come back by the third edge, which any CK above
        // 2 MHz meets, so a ring that starts later loses under 1 us of count.
        WINDOW: begin
          timer <= timer + 7'd1;
          if (timer == OPEN_LAST && !ack_sync) begin
            timer <= '0;
            gate <= 1'b0;
            retry();
          end else if (timer == WINDOW_LAST) begin
            timer <= '0;
            gate <= 1'b0;
            state <= DRAIN;
          end
        end

        // Wait for the counter to stop, then take its value
        DRAIN: begin
          timer <= timer + 7'd1;
          if (!ack_sync) begin
            timer <= '0;
            attempt <= '0;
            measured <= count;
            measured_stopped <= 1'b0;
            state <= DECIDE;
          end else if (timer == DRAIN_LAST) begin
            timer <= '0;
            retry();
          end
        end

        DECIDE: begin
          state <= SETTLE;

          // Note the lowest code that has counted edges
          if (!stopped && (!counted || code < lowest_counted)) begin
            counted <= 1'b1;
            lowest_counted <= code;
          end

          if (!last_step) begin

            // Keep the count of each side for the final step
            if (above) begin
              high_count <= measured;
              high_stopped <= stopped;
            end else begin
              low_count <= measured;
              low_stopped <= stopped;
              low_valid <= 1'b1;
            end

            // Try the next bit
            if (probe != 5'b00001) begin
              probe <= probe >> 1;
              code <= kept_code | (probe >> 1);

            // Measure the side of the pair that has no count yet
            end else if (!above && kept_code == 5'd31) begin
              finish(kept_code, stopped);
            end else if (!above) begin
              base <= kept_code;
              last_step <= 1'b1;
              measuring_high <= 1'b1;
              code <= kept_code + 5'd1;
            end else if (!low_valid) begin
              base <= kept_code;
              last_step <= 1'b1;
              measuring_high <= 1'b0;
              code <= kept_code;

            // Both counts are known already
            end else begin
              finish(pick_high ? low_code + 5'd1 : low_code, final_stopped);
            end

          // Keep the code nearer the target
          end else begin
            finish(pick_high ? low_code + 5'd1 : low_code, final_stopped);
          end
        end

        // Hold the code, with LOCKED high or low, until the next reset
        default: begin
        end

      endcase
    end
  end

  // Repeat the window at the same code, or give it up as stopped
  // Every way the returned flag can hang uses up one of 16 attempts, so a ring
  // that starts up to about 100 us late is still counted at its first code.
  task automatic retry;
    if (attempt == ATTEMPT_LAST) begin
      attempt <= '0;
      measured <= '0;
      measured_stopped <= 1'b1;
      state <= DECIDE;
    end else begin
      attempt <= attempt + 4'd1;
      state <= SETTLE;
    end
  endtask

  // End the search on a code that counted, or fault with LOCKED low
  task automatic finish(input logic [4:0] final_code, input logic final_is_stopped);
    code <= final_code;
    if (final_is_stopped) begin
      state <= FAULT;
    end else begin
      locked <= 1'b1;
      state <= DONE;
    end
  endtask

  assign TRIM = code;
  assign LOCKED = locked;

endmodule
