// Calibration logic testbench

`timescale 1ns / 1ps

module calibration_logic_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_CYCLES = 2;
  localparam int BIT_CYCLES = 14;
  localparam real HALF_STEP = 0.5;
  localparam int RANDOM_CASES = 300;
  localparam int SEED = 20241;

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

  // Schedule in rising edges after the release
  // The RTL's X settling count is read so that tuning it needs no edit here.
  int difference_first, difference_last, common_first, common_last, done_edge;

  initial begin
    difference_first = SYNC_EDGES + 1 + SETTLE_CYCLES;
    difference_last = difference_first + BIT_CYCLES;
    common_first = difference_last + dut.X_SETTLE_CYCLES;
    common_last = common_first + BIT_CYCLES;
    done_edge = common_last + 1;
  end

  // Analog model in LSB
  // X is zero while xcal is high and +FS otherwise. The common code and the
  // slope act in proportion to X, the difference code and the offset at
  // X = 0 everywhere. Each half-step unit lowers the output by half its LSB
  // while its control is high, the common one in proportion to X.
  real zero_lsb, slope_lsb;
  real comparator_delay = 2.0;

  function automatic real output_lsb(input logic [6:0] common, input logic [6:0] difference, input real x);
    return zero_lsb + x * slope_lsb + (real'(difference) - 64.0) + x * (real'(common) - 64.0);
  endfunction

  function automatic real level_lsb(input logic [6:0] common, input logic [6:0] difference,
                                    input logic cal_high, input logic xcal_high);
    real x = xcal_high ? 0.0 : 1.0;
    real level = output_lsb(common, difference, x);
    if (cal_high) level -= x * HALF_STEP;
    if (xcal_high) level -= HALF_STEP;
    return level;
  endfunction

  // Comparator latched at the rising strobe and held, as the StrongARM's SR latch does
  always @(posedge strobe) begin
    #(comparator_delay);
    comp = level_lsb(code_c, code_d, cal, xcal) > 0.0;
  end

  // Highest code whose search level is not above zero, where the sign changes
  function automatic int ideal_difference();
    int best = 0;
    for (int value = 0; value < 128; value++)
      if (level_lsb(7'd64, 7'(value), 1'b1, 1'b1) <= 0.0) best = value;
    return best;
  endfunction

  function automatic int ideal_common(input logic [6:0] difference);
    int best = 0;
    for (int value = 0; value < 128; value++)
      if (level_lsb(7'(value), difference, 1'b1, 1'b0) <= 0.0) best = value;
    return best;
  endfunction

  int failures = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL offset %0.4f slope %0.4f LSB at %0t: %s", zero_lsb, slope_lsb, $time, what);
  endtask

  // Outputs may change only on a rising clock edge or on reset
  realtime last_edge;
  always @(posedge clk) last_edge = $realtime;

  always @(code_c or code_d or cal or xcal or strobe or done) begin
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail("an output moved away from a clock edge");
  end

  // Bit that an edge of a search resolves, or -1
  function automatic int resolved_bit(input int edges, input int first, input int last);
    if (edges <= first || edges > last || (edges - first) % 2 != 0) return -1;
    return 7 - (edges - first) / 2;
  endfunction

  function automatic logic expected_strobe(input int edges);
    return (edges > difference_first && edges < difference_last && (edges - difference_first) % 2 == 1) ||
           (edges > common_first && edges < common_last && (edges - common_first) % 2 == 1);
  endfunction

  // Resolve a bit on the expected code the way the controller must
  task automatic resolve(inout logic [6:0] value, input int index, input real level);
    if (level > 0.0) value[index] = 1'b0;
    if (index > 0) value[index-1] = 1'b1;
  endtask

  // Check the output after the trim against half an LSB
  task automatic check_residual(input string where, input real value, input bit clipped);
    if (!clipped && (value > 0.5 || value <= -0.5))
      fail($sformatf("output at %s after the trim is %0.4f LSB, not within half an LSB", where, value));
  endtask

  // One search against the analog model
  task automatic run_case(input real zero, input real slope);
    logic [6:0] expected_c, expected_d;
    logic expected_cal, expected_xcal;
    int edges, index;

    zero_lsb = zero;
    slope_lsb = slope;
    comp = 1'bx;
    cases++;

    // Reset away from the clock edges
    @(negedge clk);
    rst_n = 1'b0;
    #3;
    if (code_c !== 7'd64 || code_d !== 7'd64 || cal !== 1'b0 || xcal !== 1'b0 || strobe !== 1'b0 ||
        done !== 1'b0)
      fail($sformatf("reset state codes %0d %0d cal %b xcal %b strobe %b done %b",
                     code_c, code_d, cal, xcal, strobe, done));
    @(negedge clk);
    #7 rst_n = 1'b1;

    // Check every cycle of the search against the schedule
    expected_c = 7'd64;
    expected_d = 7'd64;
    for (edges = 1; edges <= done_edge; edges++) begin
      @(posedge clk);
      #1;

      index = resolved_bit(edges, difference_first, difference_last);
      if (index >= 0) resolve(expected_d, index, level_lsb(expected_c, expected_d, 1'b1, 1'b1));
      index = resolved_bit(edges, common_first, common_last);
      if (index >= 0) resolve(expected_c, index, level_lsb(expected_c, expected_d, 1'b1, 1'b0));

      expected_cal = edges > SYNC_EDGES && edges < common_last;
      expected_xcal = edges > SYNC_EDGES && edges < difference_last;
      if (code_d !== expected_d)
        fail($sformatf("edge %0d code_d %0d expected %0d", edges, code_d, expected_d));
      if (code_c !== expected_c)
        fail($sformatf("edge %0d code_c %0d expected %0d", edges, code_c, expected_c));
      if (cal !== expected_cal) fail($sformatf("edge %0d cal %b expected %b", edges, cal, expected_cal));
      if (xcal !== expected_xcal) fail($sformatf("edge %0d xcal %b expected %b", edges, xcal, expected_xcal));
      if (strobe !== expected_strobe(edges))
        fail($sformatf("edge %0d strobe %b", edges, strobe));
      if (done !== (edges >= done_edge)) fail($sformatf("edge %0d done %b", edges, done));
    end

    // Check the final codes against the sign changes
    if (code_d !== 7'(ideal_difference()))
      fail($sformatf("final code_d %0d, ideal %0d", code_d, ideal_difference()));
    if (code_c !== 7'(ideal_common(code_d)))
      fail($sformatf("final code_c %0d, ideal %0d", code_c, ideal_common(code_d)));
    check_residual("X = 0", output_lsb(code_c, code_d, 0.0),
                   level_lsb(7'd64, 7'd0, 1'b1, 1'b1) > 0.0 || level_lsb(7'd64, 7'd127, 1'b1, 1'b1) <= 0.0);
    check_residual("+FS", output_lsb(code_c, code_d, 1.0),
                   level_lsb(7'd0, code_d, 1'b1, 1'b0) > 0.0 || level_lsb(7'd127, code_d, 1'b1, 1'b0) <= 0.0);

    // Toggle comp after done and hold still for ten cycles
    begin
      logic [17:0] frozen = {done, strobe, xcal, cal, code_d, code_c};
      repeat (10) begin
        @(negedge clk);
        comp = ~comp;
        @(posedge clk);
        #1;
        if ({done, strobe, xcal, cal, code_d, code_c} !== frozen) fail("an output toggled after done");
      end
    end
  endtask

  // Directed offsets at X = 0 and slopes in pairs, out to beyond both ranges
  real directed[] = '{
      0.0, 0.0, 0.25, -0.25, -0.25, 0.25, 0.5, 0.5, -0.5, -0.5,
      0.999, -0.999, -1.0, 1.0, 5.3, 31.7, -31.7, -5.3,
      63.0, 0.0, -63.0, 0.0, 63.5, -63.5, -63.5, 63.5, 64.5, 0.0, -64.0, 0.0,
      0.0, 63.99, 0.0, -64.0, 0.0, 64.5, 0.0, -64.5,
      70.0, -70.0, -70.0, 70.0, 200.0, 200.0, -200.0, -200.0, 200.0, -200.0, -200.0, 200.0};

  int seed;
  real zero, slope;

  initial begin
    seed = SEED;
    rst_n = 1'b1;
    comp = 1'bx;
    #1;
    $display("x settling cycles: %0d, done on edge %0d after the release", dut.X_SETTLE_CYCLES, done_edge);

    $display("directed offsets: %0d", directed.size() / 2);
    for (int index = 0; index < directed.size(); index += 2) run_case(directed[index], directed[index+1]);

    $display("random offsets: %0d, seed %0d", RANDOM_CASES, SEED);
    repeat (RANDOM_CASES) begin
      // Draw both over 1.25 times the trim range in 1/1024 LSB steps
      zero = real'($random(seed) % (80 * 1024)) / 1024.0;
      slope = real'($random(seed) % (80 * 1024)) / 1024.0;
      run_case(zero, slope);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung bench by cycle count
  initial begin
    repeat (60 * (RANDOM_CASES + 40)) @(posedge clk);
    $display("FAIL bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
