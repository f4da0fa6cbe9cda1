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
  localparam logic [6:0]  WINDOW_LAST = 7'd127;
  localparam logic [6:0]  DRAIN_LAST = 7'd15;
  localparam logic [10:0] TARGET = 11'd512;
  localparam logic [10:0] COUNT_FULL = 11'h7ff;

  typedef enum logic [2:0] {
    SETTLE,
    WINDOW,
    DRAIN,
    DECIDE,
    DONE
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
  logic ack_seen;
  logic [10:0] measured;
  logic [4:0] code, probe, base;
  logic [10:0] low_count, high_count;
  logic low_valid, last_step, measuring_high;
  logic locked;

  // Decide on the measured code
  logic above;
  logic [4:0] kept_code, low_code;
  logic [10:0] low_side, high_side, low_distance, high_distance;
  logic pick_high;

  always_comb begin
    above = measured > TARGET;
    kept_code = above ? (code & ~probe) : code;
    low_code = last_step ? base : kept_code;

    if (last_step && !measuring_high) begin
      low_side = measured;
      high_side = high_count;
    end else begin
      low_side = low_count;
      high_side = measured;
    end

    low_distance = low_side > TARGET ? low_side - TARGET : TARGET - low_side;
    high_distance = high_side > TARGET ? high_side - TARGET : TARGET - high_side;
    pick_high = high_distance < low_distance;
  end

  always_ff @(posedge REFCLK or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      state <= SETTLE;
      timer <= '0;
      gate <= 1'b0;
      ack_seen <= 1'b0;
      measured <= '0;
      code <= 5'd16;
      probe <= 5'b10000;
      base <= '0;
      low_count <= '0;
      high_count <= '0;
      low_valid <= 1'b0;
      last_step <= 1'b0;
      measuring_high <= 1'b0;
      locked <= 1'b0;
    end else begin
      case (state)

        // Let the bias follow the new code
        SETTLE: begin
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            gate <= 1'b1;
            ack_seen <= 1'b0;
            state <= WINDOW;
          end else begin
            timer <= timer + 7'd1;
          end
        end

        // Hold the gate for 128 REFCLK periods
        WINDOW: begin
          if (ack_sync) ack_seen <= 1'b1;
          if (timer == WINDOW_LAST) begin
            timer <= '0;
            gate <= 1'b0;
            state <= DRAIN;
          end else begin
            timer <= timer + 7'd1;
          end
        end

        // Wait for the counter to stop, then take its value
        // A CK that never returns the gate counts as no edges, so a ring that
        // has not started moves the search up instead of stopping it.
        DRAIN: begin
          timer <= timer + 7'd1;
          if (ack_sync) ack_seen <= 1'b1;
          else if (ack_seen) begin
            timer <= '0;
            measured <= count;
            state <= DECIDE;
          end
          if (timer == DRAIN_LAST && !(ack_seen && !ack_sync)) begin
            timer <= '0;
            measured <= '0;
            state <= DECIDE;
          end
        end

        DECIDE: begin
          if (!last_step) begin

            // Keep the count of each side for the final step
            if (above) begin
              high_count <= measured;
            end else begin
              low_count <= measured;
              low_valid <= 1'b1;
            end

            // Try the next bit
            if (probe != 5'b00001) begin
              probe <= probe >> 1;
              code <= kept_code | (probe >> 1);
              state <= SETTLE;

            // Measure the side of the pair that has no count yet
            end else if (!above && kept_code == 5'd31) begin
              code <= kept_code;
              locked <= 1'b1;
              state <= DONE;
            end else if (!above) begin
              base <= kept_code;
              last_step <= 1'b1;
              measuring_high <= 1'b1;
              code <= kept_code + 5'd1;
              state <= SETTLE;
            end else if (!low_valid) begin
              base <= kept_code;
              last_step <= 1'b1;
              measuring_high <= 1'b0;
              code <= kept_code;
              state <= SETTLE;

            // Both counts are known already
            end else begin
              code <= pick_high ? low_code + 5'd1 : low_code;
              locked <= 1'b1;
              state <= DONE;
            end

          // Keep the code nearer the target
          end else begin
            code <= pick_high ? low_code + 5'd1 : low_code;
            locked <= 1'b1;
            state <= DONE;
          end
        end

        // Hold the code and LOCKED until the next reset
        default: begin
        end

      endcase
    end
  end

  assign TRIM = code;
  assign LOCKED = locked;

endmodule
