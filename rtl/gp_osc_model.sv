// Oscillator model for the search testbenches

`timescale 1ns / 1ps

module gp_osc_model #(
    parameter real SETTLE_NS = 1500.0,
    parameter real START_NS = 37.0
) (
    input  logic [4:0] TRIM,
    input  logic       EN,
    output logic       CK
);

  real frequency[0:31];
  logic loaded = 1'b0;
  logic [4:0] applied;

  // Read the f(code) table named by +table=
  initial begin : read_table
    string path;
    integer file, character, status, code, lines;
    real value;
    reg [8*1024-1:0] rest;

    if (!$value$plusargs("table=%s", path)) $fatal(1, "gp_osc_model: no +table= given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "gp_osc_model: cannot open %0s", path);

    lines = 0;
    character = $fgetc(file);
    while (character != -1) begin

      // Skip comments and empty lines
      if (character == "#") begin
        status = $fgets(rest, file);
      end else if (character == "\n" || character == "\r") begin
      end else begin
        status = $ungetc(character, file);
        status = $fscanf(file, "%d %f", code, value);
        if (status != 2 || code != lines || lines > 31 || !(value >= 0.0))
          $fatal(1, "gp_osc_model: %0s: bad line for code %0d", path, lines);
        frequency[code] = value;
        lines = lines + 1;
      end
      character = $fgetc(file);
    end
    $fclose(file);
    if (lines != 32) $fatal(1, "gp_osc_model: %0s holds %0d codes, not 32", path, lines);
    loaded = 1'b1;
  end

  // Follow the code after the bias has settled
  always @(TRIM or loaded) applied <= #(SETTLE_NS) TRIM;

  // Toggle at the frequency of the applied code
  // CK stays still while the code is unknown or its frequency is 0, as a ring
  // with no valid bias or a replica out of range would. CK is held low while
  // EN is low, and the ring starts again START_NS after EN rises.
  initial begin
    CK = 1'b0;
    wait (loaded);
    #(START_NS);
    forever begin
      if (EN !== 1'b1) begin
        CK = 1'b0;
        wait (EN === 1'b1);
        #(START_NS);
      end else if ((^applied) === 1'bx || frequency[applied] == 0.0) begin
        @(applied or EN);
      end else begin
        #(0.5e9 / frequency[applied]);
        if (EN === 1'b1) CK = ~CK;
      end
    end
  end

endmodule
