// Calibration logic testbench

`timescale 1ns / 1ps

module calibration_logic_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam int SEARCH_CYCLES = 18;
  localparam int SYNC_EDGES = 2;
  localparam int DONE_EDGE = SEARCH_CYCLES + 2;
  localparam int RANDOM_CASES = 300;
  localparam int SEED = 20241;

  logic clk = 1'b0;
  logic rst_n;
  logic comp;
  logic [6:0] code;
  logic cal, strobe, done;

  calibration_logic dut (
      .clk(clk), .rst_n(rst_n), .comp(comp),
      .code(code), .cal(cal), .strobe(strobe), .done(done)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Comparator model
  // The output in LSB is offset + (code - 64), because the fixed unit sink
  // puts the DAC's zero at code 64. The decision is latched at the rising
  // strobe and held, as the StrongARM's SR latch does.
  real offset_lsb;
  real comparator_delay = 2.0;

  function automatic real output_lsb(input logic [6:0] value);
    return offset_lsb + (real'(value) - 64.0);
  endfunction

  always @(posedge strobe) begin
    #(comparator_delay);
    comp = output_lsb(code) > 0.0;
  end

  // Highest code whose output is not above zero, where the sign changes
  function automatic int ideal_code(input real offset);
    int best = 0;
    for (int value = 0; value < 128; value++)
      if (offset + (real'(value) - 64.0) <= 0.0) best = value;
    return best;
  endfunction

  int failures = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL offset %0.4f LSB at %0t: %s", offset_lsb, $time, what);
  endtask

  // Outputs may change only on a rising clock edge or on reset
  realtime last_edge;
  always @(posedge clk) last_edge = $realtime;

  always @(code or cal or strobe or done) begin
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail("an output moved away from a clock edge");
  end

  // One search against the comparator model
  task automatic run_case(input real offset);
    logic [6:0] expected_code;
    int edges;
    int target;

    offset_lsb = offset;
    comp = 1'bx;
    cases++;

    // Reset away from the clock edges
    @(negedge clk);
    rst_n = 1'b0;
    #3;
    if (code !== 7'd64 || cal !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
      fail($sformatf("reset state code %0d cal %b strobe %b done %b", code, cal, strobe, done));
    @(negedge clk);
    #7 rst_n = 1'b1;

    // Check every cycle of the search against the schedule
    // The first two edges pass the release through the synchroniser, cal rises
    // on edge 3, falls on edge 19 with the last decision, and done rises a
    // cycle later.
    expected_code = 7'd64;
    for (edges = 1; edges <= DONE_EDGE; edges++) begin
      @(posedge clk);
      #1;

      // Resolve the previous bit on edges 7, 9 ... 19
      if (edges >= 7 && edges <= SEARCH_CYCLES + 1 && edges % 2 == 1) begin
        int bit_index = (SEARCH_CYCLES + 1 - edges) / 2;
        if (output_lsb(expected_code) > 0.0) expected_code[bit_index] = 1'b0;
        if (bit_index > 0) expected_code[bit_index-1] = 1'b1;
      end

      if (code !== expected_code)
        fail($sformatf("edge %0d code %0d expected %0d", edges, code, expected_code));
      if (edges <= SYNC_EDGES) begin
        if (cal !== 1'b0) fail($sformatf("edge %0d cal raised inside the reset synchroniser", edges));
        if (done !== 1'b0) fail($sformatf("edge %0d done early", edges));
        if (strobe !== 1'b0) fail($sformatf("edge %0d strobe inside the reset synchroniser", edges));
      end else if (edges <= SEARCH_CYCLES) begin
        if (cal !== 1'b1) fail($sformatf("edge %0d cal low during the search", edges));
        if (done !== 1'b0) fail($sformatf("edge %0d done early", edges));
        if (strobe !== (edges >= 6 && edges % 2 == 0))
          fail($sformatf("edge %0d strobe %b", edges, strobe));
      end else if (edges < DONE_EDGE) begin
        if (cal !== 1'b0) fail($sformatf("edge %0d cal still high after the search", edges));
        if (done !== 1'b0) fail($sformatf("edge %0d done raised with cal", edges));
        if (strobe !== 1'b0) fail($sformatf("edge %0d strobe still high after the search", edges));
      end else begin
        if (done !== 1'b1) fail("done not raised one cycle after cal fell");
        if (cal !== 1'b0) fail("cal high again at done");
        if (strobe !== 1'b0) fail("strobe high at done");
      end
    end

    // Check the final code against the sign change
    target = ideal_code(offset);
    if (code !== 7'(target))
      fail($sformatf("final code %0d, ideal %0d", code, target));
    if (offset > -63.0 && offset < 64.0) begin
      real crossing = 64.0 - offset;
      if ((real'(code) + 0.5 - crossing) > 0.5 || (real'(code) + 0.5 - crossing) < -0.5)
        fail($sformatf("sign change at code %0.3f is not within half an LSB of %0d.5",
                       crossing, code));
    end

    // Toggle comp after done and hold still for ten cycles
    begin
      logic [9:0] frozen = {done, strobe, cal, code};
      repeat (10) begin
        @(negedge clk);
        comp = ~comp;
        @(posedge clk);
        #1;
        if ({done, strobe, cal, code} !== frozen) fail("an output toggled after done");
      end
    end
  endtask

  real directed[] = '{0.0, 0.25, -0.25, 0.5, -0.5, 0.999, -0.999, 1.0, -1.0,
                      5.3, -5.3, 31.7, -31.7, 63.0, -63.0, 63.5, -63.5, 63.99, -64.0,
                      -64.5, 64.0, 64.5, 70.0, -70.0, 200.0, -200.0};

  int seed;

  initial begin
    seed = SEED;
    rst_n = 1'b1;
    comp = 1'bx;

    $display("directed offsets: %0d", directed.size());
    foreach (directed[index]) run_case(directed[index]);

    $display("random offsets: %0d, seed %0d", RANDOM_CASES, SEED);
    repeat (RANDOM_CASES) begin
      // Draw offsets over 1.25 times the trim range in 1/1024 LSB steps
      run_case(real'($random(seed) % (80 * 1024)) / 1024.0);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung bench by cycle count
  initial begin
    repeat (40 * (RANDOM_CASES + 40)) @(posedge clk);
    $display("FAIL bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
