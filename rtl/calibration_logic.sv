// Offset trim controller

`timescale 1ns / 1ps

module calibration_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [6:0] code_c,
    output logic [6:0] code_d,
    output logic       cal,
    output logic       xcal,
    output logic       strobe,
    output logic       done
);

  localparam logic [6:0] MIDSCALE = 7'd64;
  localparam logic [6:0] TOP_BIT = 7'b1000000;
  localparam logic [5:0] BIT_CYCLES = 6'd14;

  // Schedule in cycles after the release
  // X_SETTLE_CYCLES counts from the edge that lowers xcal to the edge that
  // sets the first common trial bit. X and the output must settle from zero
  // to the applied X in that time; 3 cycles is 60 ns at 50 MHz.
  localparam logic [5:0] SETTLE_CYCLES = 6'd2;
  localparam logic [5:0] X_SETTLE_CYCLES = 6'd3;
  localparam logic [5:0] DIFFERENCE_FIRST = SETTLE_CYCLES;
  localparam logic [5:0] DIFFERENCE_LAST = DIFFERENCE_FIRST + BIT_CYCLES;
  localparam logic [5:0] COMMON_FIRST = DIFFERENCE_LAST + X_SETTLE_CYCLES;
  localparam logic [5:0] COMMON_LAST = COMMON_FIRST + BIT_CYCLES;
  localparam logic [5:0] DONE_STEP = COMMON_LAST + 6'd1;

  // Reset synchroniser
  // rst_n clears both stages at once, and the search leaves reset only on the
  // edge after the second stage rises, so every flop of the search sees the
  // release on the same edge whatever its phase against the clock.
  logic [1:0] release_stages;
  logic       search_rst_n;
  assign search_rst_n = release_stages[1];

  // Cycle count and bit under test
  logic [5:0] step;
  logic [6:0] trial;

  // Place in the two searches
  logic       in_difference, in_common;
  logic [5:0] bit_step;
  assign in_difference = step >= DIFFERENCE_FIRST && step <= DIFFERENCE_LAST;
  assign in_common     = step >= COMMON_FIRST && step <= COMMON_LAST;
  assign bit_step      = in_common ? step - COMMON_FIRST : step - DIFFERENCE_FIRST;

  logic strobing, resolving;
  assign strobing  = (in_difference || in_common) && bit_step[0] && bit_step < BIT_CYCLES;
  assign resolving = (in_difference || in_common) && !bit_step[0] && bit_step != 6'd0;

  // Keep or clear the trial bit
  // A higher code raises the output, so comp high clears the trial bit.
  logic [6:0] searched;
  logic [6:0] next_trial;
  logic [6:0] resolved;
  assign searched   = in_common ? code_c : code_d;
  assign next_trial = trial >> 1;
  assign resolved   = comp ? (searched & ~trial) : searched;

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
      trial  <= TOP_BIT;
      code_c <= MIDSCALE;
      code_d <= MIDSCALE;
      cal    <= 1'b0;
      xcal   <= 1'b0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else if (!done) begin
      step <= step + 6'd1;

      // Hold cal and xcal through their searches
      // Both are set again on every cycle up to their last bit rather than
      // once, so no count can pass with the Y inputs live or X applied early.
      cal  <= step < COMMON_LAST;
      xcal <= step < DIFFERENCE_LAST;

      // Apply the first trial bit after settling
      if (step == DIFFERENCE_FIRST) begin
        trial  <= TOP_BIT;
        code_d <= code_d | TOP_BIT;
      end
      if (step == COMMON_FIRST) begin
        trial  <= TOP_BIT;
        code_c <= code_c | TOP_BIT;
      end

      // Strobe in the second cycle of each bit
      if (strobing) strobe <= 1'b1;

      // Resolve a bit and set the next one
      if (resolving) begin
        strobe <= 1'b0;
        trial  <= next_trial;
        if (in_common) code_c <= resolved | next_trial;
        else code_d <= resolved | next_trial;
      end

      // Raise done a cycle after cal falls
      // cal falls with the last bit, so the step at the cal switch and the
      // half-step unit has settled by the time done rises.
      if (step == DONE_STEP) done <= 1'b1;
    end
  end

endmodule
