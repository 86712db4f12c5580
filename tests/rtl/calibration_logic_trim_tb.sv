// Calibration logic against the trim model

`timescale 1ns / 1ps

module calibration_logic_trim_tb;

  localparam int CODES = 128;
  localparam int BITS = 7;
  localparam real CLOCK_PERIOD = 20.0;
  localparam real COMPARATOR_DELAY = 2.0;
  localparam real SEARCH_LIMIT = 1000.0;
  localparam int START_EDGES = 3;
  localparam int TIMEOUT_CYCLES = 80;
  localparam int HOLD_CYCLES = 10;

  // Settling before a strobe is valid, in ns
  // A strobe sooner than this after cal or xcal moves, or after a code
  // changes, reads an output still on its way, so the comparator returns X.
  localparam real SWITCH_SETTLE = 60.0;
  localparam real CODE_SETTLE = 19.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic comp = 1'b0;
  logic [6:0] code_c, code_d;
  logic cal, xcal, strobe, done;

  calibration_logic dut (
      .clk(clk), .rst_n(rst_n), .comp(comp),
      .code_c(code_c), .code_d(code_d), .cal(cal), .xcal(xcal), .strobe(strobe), .done(done)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Case under test, in microvolts
  int shift_c_uv[CODES];
  int shift_d_uv[CODES];
  int seed, phase_ps, zero_uv, slope_uv, half_c_uv, half_d_uv, comparator_uv;
  int model_common, model_difference, ideal_common, ideal_difference;

  // Comparator input at the applied X (0 with xcal high, +FS otherwise)
  // Each half-step unit is in while its control is high, the common one in
  // proportion to X, and the comparator adds its offset.
  function automatic int level_uv(input int common, input int difference, input logic cal_high,
                                  input logic xcal_high);
    int x = xcal_high ? 0 : 1;
    int level = zero_uv + x * slope_uv + shift_d_uv[difference] + x * shift_c_uv[common] + comparator_uv;
    if (cal_high) level -= x * half_c_uv;
    if (xcal_high) level -= half_d_uv;
    return level;
  endfunction

  int failures = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL case %0d seed %0d phase %0d ps at %0t: %s", cases, seed, phase_ps, $time, what);
  endtask

  // Event log of one case
  bit watching = 1'b0;
  realtime released_at, cal_rose_at, cal_fell_at, xcal_rose_at, xcal_fell_at, done_at;
  realtime last_strobe_fell_at, first_common_strobe_at, switched_at, code_moved_at;
  int cal_rises, cal_falls, xcal_rises, xcal_falls, done_rises, done_falls;
  int difference_strobes, common_strobes, unsettled_strobes;
  realtime longest_trim = 0.0;

  function automatic bit settled_now();
    return $realtime - switched_at >= SWITCH_SETTLE - 0.001 && $realtime - code_moved_at >= CODE_SETTLE - 0.001;
  endfunction

  // Comparator latched at the rising strobe from the state it sees then
  always @(posedge strobe) begin : comparator
    int level;
    logic settled;
    settled = settled_now();
    level = level_uv(code_c, code_d, cal, xcal);
    #(COMPARATOR_DELAY);
    comp = settled ? level > 0 : 1'bx;
  end

  always @(posedge cal) if (watching) begin
    cal_rises++;
    cal_rose_at = $realtime;
    switched_at = $realtime;
    if (done_rises > 0) fail("cal rose after done");
  end

  always @(negedge cal) if (watching) begin
    cal_falls++;
    cal_fell_at = $realtime;
    switched_at = $realtime;
    if (done_rises > 0) fail("cal fell after done");
  end

  always @(posedge xcal) if (watching) begin
    xcal_rises++;
    xcal_rose_at = $realtime;
    switched_at = $realtime;
    if (done_rises > 0) fail("xcal rose after done");
  end

  always @(negedge xcal) if (watching) begin
    xcal_falls++;
    xcal_fell_at = $realtime;
    switched_at = $realtime;
    if (done_rises > 0) fail("xcal fell after done");
  end

  // Windows of each search
  // A control falls on the edge that resolves its last bit, so a move at
  // that instant counts as inside.
  function automatic bit difference_window();
    return xcal_rises == 1 && (xcal_falls == 0 || $realtime == xcal_fell_at);
  endfunction

  function automatic bit common_window();
    return cal_rises == 1 && xcal_falls == 1 && (cal_falls == 0 || $realtime == cal_fell_at);
  endfunction

  always @(posedge strobe) if (watching) begin
    if (!settled_now()) unsettled_strobes++;
    if (xcal === 1'b1 && cal === 1'b1 && xcal_falls == 0) difference_strobes++;
    else if (xcal === 1'b0 && cal === 1'b1 && xcal_falls == 1 && cal_falls == 0) begin
      if (common_strobes == 0) first_common_strobe_at = $realtime;
      common_strobes++;
    end else fail($sformatf("strobe rose with cal %b and xcal %b", cal, xcal));
    if (done_rises > 0) fail("strobe rose after done");
  end

  always @(negedge strobe) if (watching) begin
    last_strobe_fell_at = $realtime;
    if (!difference_window() && !common_window()) fail("strobe fell outside both searches");
    if (done_rises > 0) fail("strobe fell after done");
  end

  always @(code_d) if (watching) begin
    code_moved_at = $realtime;
    if (!difference_window()) fail($sformatf("code_d moved to %0d outside its search", code_d));
    if (done_rises > 0) fail($sformatf("code_d moved to %0d after done", code_d));
  end

  always @(code_c) if (watching) begin
    code_moved_at = $realtime;
    if (!common_window()) fail($sformatf("code_c moved to %0d outside its search", code_c));
    if (done_rises > 0) fail($sformatf("code_c moved to %0d after done", code_c));
  end

  always @(posedge done) if (watching) begin
    done_rises++;
    done_at = $realtime;
  end

  always @(negedge done) if (watching) done_falls++;

  // Check that a final code sits on the sign change of its search
  // The comparator input must change sign between the final code and the
  // next, which puts the trimmed output within the half step above and the
  // local step less the half step below the comparator's zero.
  task automatic check_sign_change(input string name, input int code, input int low, input int high);
    if (code != 0 && low > 0)
      fail($sformatf("final %s %0d is above the sign change (%0d uV)", name, code, low));
    if (code != CODES - 1 && high <= 0)
      fail($sformatf("final %s %0d is below the sign change (%0d uV at the next code)", name, code, high));
  endtask

  // Reset, release at the case's phase, and check one search
  task automatic run_case();
    cases++;
    cal_rises = 0;
    cal_falls = 0;
    xcal_rises = 0;
    xcal_falls = 0;
    done_rises = 0;
    done_falls = 0;
    difference_strobes = 0;
    common_strobes = 0;
    unsettled_strobes = 0;
    last_strobe_fell_at = 0.0;

    // Hold reset for three cycles
    @(negedge clk);
    rst_n = 1'b0;
    comp = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (code_c !== 7'd64 || code_d !== 7'd64 || cal !== 1'b0 || xcal !== 1'b0 || strobe !== 1'b0 ||
        done !== 1'b0)
      fail($sformatf("reset state codes %0d %0d cal %b xcal %b strobe %b done %b",
                     code_c, code_d, cal, xcal, strobe, done));

    // Release phase_ps after a rising edge
    @(posedge clk);
    #(real'(phase_ps) / 1000.0);
    watching = 1'b1;
    released_at = $realtime;
    switched_at = $realtime;
    code_moved_at = $realtime;
    rst_n = 1'b1;

    // Wait for done by count
    for (int cycle = 0; cycle < TIMEOUT_CYCLES && done !== 1'b1; cycle++) @(posedge clk);
    if (done !== 1'b1) begin
      fail("done not raised");
      watching = 1'b0;
      return;
    end

    // Toggle comp after done, which must move nothing
    repeat (HOLD_CYCLES) begin
      @(negedge clk) comp = ~comp;
    end
    @(posedge clk);
    #1;
    watching = 1'b0;

    // Sequence
    if (cal_rises != 1 || cal_falls != 1 || xcal_rises != 1 || xcal_falls != 1)
      fail($sformatf("cal rose %0d and fell %0d times, xcal rose %0d and fell %0d times",
                     cal_rises, cal_falls, xcal_rises, xcal_falls));
    else begin
      if (cal_rose_at - released_at > START_EDGES * CLOCK_PERIOD)
        fail($sformatf("cal rose %0.3f ns after the release", cal_rose_at - released_at));
      if (xcal_rose_at != cal_rose_at) fail("xcal and cal rose apart");
      if (xcal_fell_at >= cal_fell_at) fail("xcal did not fall before cal");
      if (cal_fell_at < last_strobe_fell_at) fail("cal fell before the last strobe ended");
      if (common_strobes > 0 && first_common_strobe_at - xcal_fell_at < SWITCH_SETTLE - 0.001)
        fail($sformatf("first common strobe %0.3f ns after xcal fell", first_common_strobe_at - xcal_fell_at));
      if (done_rises == 1 && (done_at - cal_fell_at < CLOCK_PERIOD - 0.001 ||
                              done_at - cal_fell_at > CLOCK_PERIOD + 0.001))
        fail($sformatf("done rose %0.3f ns after cal fell", done_at - cal_fell_at));
    end
    if (difference_strobes != BITS || common_strobes != BITS)
      fail($sformatf("%0d strobes at X = 0 and %0d at +FS", difference_strobes, common_strobes));
    if (unsettled_strobes > 0) fail($sformatf("%0d strobes before the output settled", unsettled_strobes));
    if (done_rises != 1 || done_falls != 0)
      fail($sformatf("done rose %0d and fell %0d times", done_rises, done_falls));
    if (done_at - released_at > SEARCH_LIMIT)
      fail($sformatf("done %0.3f ns after the release", done_at - released_at));
    if (done_at - released_at > longest_trim) longest_trim = done_at - released_at;

    // Final codes against the model
    if (code_d !== 7'(model_difference) || code_c !== 7'(model_common))
      fail($sformatf("final codes c %0d d %0d, model's search c %0d d %0d (ideal c %0d d %0d)",
                     code_c, code_d, model_common, model_difference, ideal_common, ideal_difference));
    if (!$isunknown({code_c, code_d})) begin
      check_sign_change("code_d", code_d, level_uv(64, code_d, 1'b1, 1'b1),
                        code_d == CODES - 1 ? 0 : level_uv(64, code_d + 1, 1'b1, 1'b1));
      check_sign_change("code_c", code_c, level_uv(code_c, code_d, 1'b1, 1'b0),
                        code_c == CODES - 1 ? 0 : level_uv(code_c + 1, code_d, 1'b1, 1'b0));
    end
  endtask

  // Read one line of 128 shifts into the common or the difference table
  task automatic read_table(input int file, input string path, input int index, input bit difference);
    int value;
    for (int code = 0; code < CODES; code++) begin
      if ($fscanf(file, " %d", value) != 1)
        $fatal(1, "%s: case %0d %s shift %0d is missing or garbled", path, index,
               difference ? "difference" : "common", code);
      if (difference) shift_d_uv[code] = value;
      else shift_c_uv[code] = value;
    end
  endtask

  // Read the cases and run each one
  int file, count;
  string path, word;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(file, " cases %d", count) != 1 || count < 1)
      $fatal(1, "%s: no 'cases N' header", path);
    $display("cases from %s: %0d", path, count);

    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, " case %d %d %d %d %d %d %d %d %d %d %d", seed, phase_ps, zero_uv, slope_uv,
                  half_c_uv, half_d_uv, comparator_uv, model_common, model_difference, ideal_common,
                  ideal_difference) != 11)
        $fatal(1, "%s: case %0d has a garbled header", path, index);
      if (phase_ps < 0 || phase_ps >= 20000 || model_common < 0 || model_common >= CODES ||
          model_difference < 0 || model_difference >= CODES)
        $fatal(1, "%s: case %0d is out of range", path, index);
      read_table(file, path, index, 1'b0);
      read_table(file, path, index, 1'b1);
      run_case();
      if ((index + 1) % 100 == 0) $display("ran %0d cases, %0d failures", index + 1, failures);
    end
    if ($fscanf(file, " %s", word) == 1) $fatal(1, "%s: text after the last case", path);
    $fclose(file);

    $display("longest trim from the release: %0.3f ns", longest_trim);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
