// Calibration logic reset test

`timescale 1ns / 1ps

module calibration_logic_reset_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam int RELEASES = 48;
  localparam int EDGE_WINDOW_PS = 100;
  localparam int SEARCH_CYCLES = 50;

  logic clk = 1'b0;
  logic rst_n;
  logic comp;
  logic [6:0] code_c, code_d;
  logic cal, xcal, strobe, done;

  calibration_logic dut (
      .clk(clk), .rst_n(rst_n), .comp(comp),
      .code_c(code_c), .code_d(code_d), .cal(cal), .xcal(xcal), .strobe(strobe), .done(done)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  int unknown_outputs = 0;

  // Count unknown output bits
  task automatic count_unknown(input string when, input bit show);
    logic [17:0] outputs = {done, strobe, xcal, cal, code_d, code_c};
    int found = 0;
    for (int index = 0; index < 18; index++)
      if ($isunknown(outputs[index])) found++;
    if (show || found > 0) $display("%s: outputs %b, %0d unknown", when, outputs, found);
    unknown_outputs += found;
  endtask

  // Comparator that decides alternately from the first strobe on
  // comp stays unknown until then, so no output may hang on it before a decision.
  logic decision = 1'b0;
  always @(posedge strobe) begin
    #2;
    decision = ~decision;
    comp = decision;
  end

  // Release after a rising edge, in ps
  // Every other release lands within 100 ps either side of the edge, and the
  // rest spread over the period.
  function automatic int release_phase(input int index);
    if (index % 2 == 0) return ((index / 2) * 9 % (2 * EDGE_WINDOW_PS + 1) - EDGE_WINDOW_PS + 20000) % 20000;
    return EDGE_WINDOW_PS + 1 + (index / 2) * (20000 - 2 * EDGE_WINDOW_PS - 1) / (RELEASES / 2);
  endfunction

  int phase_ps;

  initial begin
    rst_n = 1'b0;
    comp = 1'bx;

    // Check before the first clock edge
    #5 count_unknown("reset, before the first clock edge", 1'b1);

    // Check with the clock running and comp unknown
    repeat (3) @(posedge clk);
    #1 count_unknown("reset, comp unknown", 1'b1);

    // Check with comp toggling
    repeat (4) begin
      @(negedge clk) comp = ~comp;
      if ($isunknown(comp)) comp = 1'b0;
    end
    #1 count_unknown("reset, comp toggling", 1'b1);

    // Release at many phases and check every cycle up to and after done
    $display("releases: %0d", RELEASES);
    for (int index = 0; index < RELEASES; index++) begin
      phase_ps = release_phase(index);
      @(negedge clk);
      rst_n = 1'b0;
      comp = 1'bx;
      #1 count_unknown($sformatf("release %0d, in reset", index), 1'b0);
      repeat (2) @(posedge clk);
      #(real'(phase_ps) / 1000.0);
      rst_n = 1'b1;
      for (int cycle = 0; cycle < SEARCH_CYCLES; cycle++) begin
        @(posedge clk);
        #1 count_unknown($sformatf("release %0d at %0d ps, cycle %0d", index, phase_ps, cycle), 1'b0);
      end
      if (done !== 1'b1) $display("release %0d at %0d ps: done is %b after %0d cycles", index, phase_ps, done,
                                  SEARCH_CYCLES);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
