// Calibration logic reset test

`timescale 1ns / 1ps

module calibration_logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic comp;
  logic [6:0] code;
  logic cal, strobe, done;

  calibration_logic dut (
      .clk(clk), .rst_n(rst_n), .comp(comp),
      .code(code), .cal(cal), .strobe(strobe), .done(done)
  );

  always #10 clk = ~clk;

  int unknown_outputs = 0;

  // Count unknown output bits
  task automatic count_unknown(input string when);
    logic [9:0] outputs = {done, strobe, cal, code};
    int found = 0;
    for (int index = 0; index < 10; index++)
      if ($isunknown(outputs[index])) found++;
    $display("%s: outputs %b, %0d unknown", when, outputs, found);
    unknown_outputs += found;
  endtask

  initial begin
    rst_n = 1'b0;
    comp = 1'bx;

    // Check before the first clock edge
    #5 count_unknown("reset, before the first clock edge");

    // Check with the clock running and comp unknown
    repeat (3) @(posedge clk);
    #1 count_unknown("reset, comp unknown");

    // Check with comp toggling
    repeat (4) begin
      @(negedge clk) comp = ~comp;
      if ($isunknown(comp)) comp = 1'b0;
    end
    #1 count_unknown("reset, comp toggling");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
