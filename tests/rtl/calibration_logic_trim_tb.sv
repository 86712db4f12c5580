// Calibration logic against the trim model

`timescale 1ns / 1ps

module calibration_logic_trim_tb;

  localparam int CODES = 128;
  localparam int BITS = 7;
  localparam real CLOCK_PERIOD = 20.0;
  localparam real COMPARATOR_DELAY = 2.0;
  localparam real SEARCH_LIMIT = 1000.0;
  localparam int START_EDGES = 3;
  localparam int TIMEOUT_CYCLES = 60;
  localparam int HOLD_CYCLES = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic comp = 1'b0;
  logic [6:0] code;
  logic cal, strobe, done;

  calibration_logic dut (
      .clk(clk), .rst_n(rst_n), .comp(comp),
      .code(code), .cal(cal), .strobe(strobe), .done(done)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Case under test, in microvolts
  int outputs_uv[CODES];
  int seed, phase_ps, half_step_uv, comparator_uv, sar_code, ideal_code;

  function automatic int level_uv(input int value);
    return outputs_uv[value] - half_step_uv + comparator_uv;
  endfunction

  int failures = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL case %0d seed %0d phase %0d ps at %0t: %s", cases, seed, phase_ps, $time, what);
  endtask

  // Comparator latched at the rising strobe from the code it sees then
  always @(posedge strobe) begin : comparator
    int level;
    level = level_uv(code);
    #(COMPARATOR_DELAY);
    comp = level > 0;
  end

  // Event log of one case
  bit watching = 1'b0;
  realtime released_at, cal_rose_at, cal_fell_at, done_at, last_strobe_fell_at;
  int cal_rises, cal_falls, strobe_rises, done_rises, done_falls;

  always @(posedge cal) if (watching) begin
    cal_rises++;
    cal_rose_at = $realtime;
    if (done_rises > 0) fail("cal rose after done");
  end

  always @(negedge cal) if (watching) begin
    cal_falls++;
    cal_fell_at = $realtime;
    if (done_rises > 0) fail("cal fell after done");
  end

  // Strobe and code may move only while cal is high
  // cal falls on the edge that resolves bit 0, so a move at that instant counts as inside.
  function automatic bit cal_window();
    return cal_rises == 1 && (cal_falls == 0 || $realtime == cal_fell_at);
  endfunction

  always @(posedge strobe) if (watching) begin
    strobe_rises++;
    if (cal_rises != 1 || cal_falls != 0) fail("strobe rose with cal low");
    if (done_rises > 0) fail("strobe rose after done");
  end

  always @(negedge strobe) if (watching) begin
    last_strobe_fell_at = $realtime;
    if (!cal_window()) fail("strobe fell with cal low");
    if (done_rises > 0) fail("strobe fell after done");
  end

  always @(code) if (watching) begin
    if (!cal_window()) fail($sformatf("code moved to %0d with cal low", code));
    if (done_rises > 0) fail($sformatf("code moved to %0d after done", code));
  end

  always @(posedge done) if (watching) begin
    done_rises++;
    done_at = $realtime;
  end

  always @(negedge done) if (watching) done_falls++;

  // Reset, release at the case's phase, and check one search
  task automatic run_case();
    cases++;
    cal_rises = 0;
    cal_falls = 0;
    strobe_rises = 0;
    done_rises = 0;
    done_falls = 0;
    last_strobe_fell_at = 0.0;

    // Hold reset for three cycles
    @(negedge clk);
    rst_n = 1'b0;
    comp = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (code !== 7'd64 || cal !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
      fail($sformatf("reset state code %0d cal %b strobe %b done %b", code, cal, strobe, done));

    // Release phase_ps after a rising edge
    @(posedge clk);
    #(real'(phase_ps) / 1000.0);
    watching = 1'b1;
    released_at = $realtime;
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
    if (cal_rises != 1 || cal_falls != 1)
      fail($sformatf("cal rose %0d and fell %0d times", cal_rises, cal_falls));
    else begin
      if (cal_rose_at - released_at > START_EDGES * CLOCK_PERIOD)
        fail($sformatf("cal rose %0.3f ns after the release", cal_rose_at - released_at));
      if (cal_fell_at < last_strobe_fell_at) fail("cal fell before the last strobe ended");
      if (done_rises == 1 && (done_at - cal_fell_at < CLOCK_PERIOD - 0.001 ||
                              done_at - cal_fell_at > CLOCK_PERIOD + 0.001))
        fail($sformatf("done rose %0.3f ns after cal fell", done_at - cal_fell_at));
    end
    if (strobe_rises != BITS) fail($sformatf("%0d strobes", strobe_rises));
    if (done_rises != 1 || done_falls != 0)
      fail($sformatf("done rose %0d and fell %0d times", done_rises, done_falls));
    if (done_at - released_at > SEARCH_LIMIT)
      fail($sformatf("done %0.3f ns after the release", done_at - released_at));

    // Final code against the model
    // The comparator input must change sign between the final code and the
    // next, which puts the trimmed output within the half step above and the
    // local step less the half step below the comparator's zero.
    if (code !== 7'(sar_code))
      fail($sformatf("final code %0d, model's search %0d (ideal %0d)", code, sar_code, ideal_code));
    if (!$isunknown(code)) begin
      if (code != 0 && level_uv(code) > 0)
        fail($sformatf("final code %0d is above the sign change (%0d uV)", code, level_uv(code)));
      if (code != CODES - 1 && level_uv(code + 1) <= 0)
        fail($sformatf("final code %0d is below the sign change (%0d uV at the next code)",
                       code, level_uv(code + 1)));
    end
  endtask

  // Read the cases and run each one
  int file, count, value;
  string path, word;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(file, " cases %d", count) != 1 || count < 1)
      $fatal(1, "%s: no 'cases N' header", path);
    $display("cases from %s: %0d", path, count);

    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, " case %d %d %d %d %d %d", seed, phase_ps, half_step_uv, comparator_uv,
                  sar_code, ideal_code) != 6)
        $fatal(1, "%s: case %0d has a garbled header", path, index);
      if (phase_ps < 0 || phase_ps >= 20000 || sar_code < 0 || sar_code >= CODES)
        $fatal(1, "%s: case %0d is out of range", path, index);
      for (int step = 0; step < CODES; step++) begin
        if ($fscanf(file, " %d", value) != 1)
          $fatal(1, "%s: case %0d output %0d is missing or garbled", path, index, step);
        outputs_uv[step] = value;
      end
      run_case();
      if ((index + 1) % 100 == 0) $display("ran %0d cases, %0d failures", index + 1, failures);
    end
    if ($fscanf(file, " %s", word) == 1) $fatal(1, "%s: text after the last case", path);
    $fclose(file);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
