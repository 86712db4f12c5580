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
  localparam logic [4:0] SETTLE_CYCLES = 5'd4;
  localparam logic [4:0] LAST_STEP = 5'd18;
  localparam logic [4:0] DONE_STEP = LAST_STEP + 5'd1;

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
      step   <= '0;
      trial  <= 7'b1000000;
      code   <= MIDSCALE;
      cal    <= 1'b0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else if (!done) begin
      step <= step + 5'd1;

      // Start the search
      if (step == '0) cal <= 1'b1;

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

      // Release the Y inputs after bit 0
      // Lower cal one cycle ahead of done, so the step at the cal switch and
      // the half-step sink has settled by the time done rises.
      if (step == LAST_STEP) cal <= 1'b0;
      if (step == DONE_STEP) done <= 1'b1;
    end
  end

endmodule
