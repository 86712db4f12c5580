// Offset trim controller

`timescale 1ns / 1ps

module calibration_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [6:0] code,
    output logic       cal,
    output logic       strobe,
    output logic       done
);

  localparam logic [6:0] MIDSCALE = 7'd64;
  localparam logic [4:0] SETTLE_CYCLES = 5'd2;
  localparam logic [4:0] LAST_STEP = 5'd16;
  localparam logic [4:0] DONE_STEP = LAST_STEP + 5'd1;

  // Reset synchroniser
  // rst_n clears both stages at once, and the search leaves reset only on the
  // edge after the second stage rises, so every flop of the search sees the
  // release on the same edge whatever its phase against the clock.
  logic [1:0] release_stages;
  logic       search_rst_n;
  assign search_rst_n = release_stages[1];

  // Cycle count and bit under test
  logic [4:0] step;
  logic [6:0] trial;

  // Keep or clear the trial bit
  // A higher code raises the output, so comp high clears the trial bit.
  logic [6:0] next_trial;
  logic [6:0] resolved;
  assign next_trial = trial >> 1;
  assign resolved   = comp ? (code & ~trial) : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_stages <= 2'b00;
    end else begin
      release_stages <= {release_stages[0], 1'b1};
    end
  end

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      step   <= '0;
      trial  <= 7'b1000000;
      code   <= MIDSCALE;
      cal    <= 1'b0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else if (!done) begin
      step <= step + 5'd1;

      // Hold cal through the search
      // cal is set again on every cycle up to the last bit rather than once,
      // so no count can pass with the Y inputs live.
      cal <= step < LAST_STEP;

      // Apply the first trial bit after settling
      if (step == SETTLE_CYCLES) code <= code | trial;

      // Strobe in the second cycle of each bit
      if (step > SETTLE_CYCLES && step < LAST_STEP && step[0]) strobe <= 1'b1;

      // Resolve a bit and set the next one
      if (step > SETTLE_CYCLES + 5'd1 && step <= LAST_STEP && !step[0]) begin
        strobe <= 1'b0;
        trial  <= next_trial;
        code   <= resolved | next_trial;
      end

      // Raise done a cycle after cal falls
      // cal falls with the last bit, so the step at the cal switch and the
      // half-step sink has settled by the time done rises.
      if (step == DONE_STEP) done <= 1'b1;
    end
  end

endmodule
