`timescale 1ns / 1ps

// Self-checking testbench for sar_cal
module sar_cal_tb;

  localparam real PERIOD = 8.0;
  localparam real SAMPLE_DELAY = 0.1;
  localparam real LIMIT_NS = 128.0;
  localparam int DONE_EDGE = 15;
  localparam int PD_FALL_EDGE = 3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       cal_done;
  logic       det_pd;
  logic       half_en;

  sar_cal dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .cmp     (cmp),
      .code    (code),
      .cal_done(cal_done),
      .det_pd  (det_pd),
      .half_en (half_en)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Comparator model
  // The null is kept in quarter LSBs. The comparator decides at the falling
  // edge and its latch holds the decision. Once the detector is powered down
  // the output is driven unknown, which shows any late sample as X on code.
  int null_quarters = 0;

  always @(negedge clk) if (det_pd === 1'b0) cmp <= (null_quarters > 4 * int'(code) - 2);

  always @(posedge det_pd) cmp <= #1 1'bx;

  // Bookkeeping
  int passed = 0;
  int failed = 0;
  int case_errors = 0;
  int unknown_outputs = 0;
  bit armed = 1'b0;
  realtime en_time;
  realtime done_time;

  task automatic report_error(input string message);
    case_errors++;
    $display("FAIL: %s (t = %0.3f ns)", message, $realtime);
  endtask

  task automatic close_case(input string name);
    if (case_errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL: case %s", name);
    end
    case_errors = 0;
  endtask

  // Unknown outputs
  // The reduction XOR is used because $isunknown of a concatenation returns 1
  // for known values in this Icarus release.
  always @(code or cal_done or det_pd or half_en or posedge clk)
    if (armed && (^{code, cal_done, det_pd, half_en}) === 1'bx) begin
      unknown_outputs++;
      report_error($sformatf("unknown output code=%b cal_done=%b det_pd=%b half_en=%b", code,
                             cal_done, det_pd, half_en));
    end

  always @(negedge clk)
    if (armed && half_en !== ~det_pd)
      report_error($sformatf("half_en=%b with det_pd=%b", half_en, det_pd));

  always @(posedge cal_done) done_time = $realtime;

  // Helpers
  // A null exactly half-way between two codes rounds down, because the
  // comparator's inequality is strict.
  function automatic int rounded_null(input int quarters);
    int value;
    value = (quarters + 1) / 4;
    if (value < 0) value = 0;
    if (value > 31) value = 31;
    return value;
  endfunction

  function automatic string null_text(input int quarters);
    return $sformatf("%0.2f", quarters / 4.0);
  endfunction

  task automatic expect_outputs(input string where, input logic [4:0] want_code,
                                input logic want_done, input logic want_pd);
    if (code !== want_code || cal_done !== want_done || det_pd !== want_pd ||
        half_en !== ~want_pd)
      report_error($sformatf("%s: code=%b cal_done=%b det_pd=%b half_en=%b, expected %b %b %b %b",
                             where, code, cal_done, det_pd, half_en, want_code, want_done, want_pd,
                             ~want_pd));
  endtask

  task automatic expect_idle(input string where);
    expect_outputs(where, 5'b10000, 1'b0, 1'b1);
  endtask

  task automatic drop_enable;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("idle after en falls");
  endtask

  // Raise en at the given offset after a rising edge, then follow the whole
  // schedule edge by edge against a reference register.
  task automatic calibrate(input int quarters, input real offset, input int hold_edges);
    logic [4:0] decided;
    logic [4:0] trial_bit;

    @(posedge clk);
    #(offset);
    en = 1'b1;
    en_time = $realtime;
    done_time = 0;
    decided = 5'b0;
    trial_bit = 5'b10000;

    for (int edge_count = 1; edge_count <= DONE_EDGE + hold_edges; edge_count++) begin
      @(posedge clk);
      #(SAMPLE_DELAY);
      if (edge_count < PD_FALL_EDGE) begin
        expect_idle($sformatf("synchroniser edge %0d", edge_count));
      end else if (edge_count < PD_FALL_EDGE + 2) begin
        expect_outputs($sformatf("settle edge %0d", edge_count), 5'b10000, 1'b0, 1'b0);
      end else if (edge_count <= DONE_EDGE) begin
        if (edge_count > PD_FALL_EDGE + 2 && (edge_count - PD_FALL_EDGE) % 2 == 0) begin
          if (quarters > 4 * int'(decided | trial_bit) - 2) decided = decided | trial_bit;
          trial_bit = trial_bit >> 1;
        end
        if (edge_count < DONE_EDGE)
          expect_outputs($sformatf("trial edge %0d", edge_count), decided | trial_bit, 1'b0,
                         1'b0);
        else expect_outputs("decision of bit 0", decided, 1'b1, 1'b1);
      end else begin
        expect_outputs($sformatf("hold edge %0d", edge_count), decided, 1'b1, 1'b1);
      end
    end

    if (decided != rounded_null(quarters))
      report_error($sformatf("reference register %0d differs from rounded null %0d", decided,
                             rounded_null(quarters)));
    if (code !== rounded_null(quarters))
      report_error($sformatf("null %s: final code %0d, expected %0d", null_text(quarters), code,
                             rounded_null(quarters)));
    if (done_time == 0 || done_time - en_time > LIMIT_NS)
      report_error($sformatf("cal_done %0.3f ns after en", done_time - en_time));
  endtask

  int edge_after_en;

  always @(posedge clk) if (en && !cal_done) edge_after_en++;

  task automatic report_latency(input string name, input real offset);
    null_quarters = 50;
    edge_after_en = 0;
    calibrate(null_quarters, offset, 2);
    $display("en %s a clock edge: cal_done at rising edge %0d after en, %0.3f ns after en",
             name, edge_after_en, done_time - en_time);
    if (edge_after_en != DONE_EDGE) report_error($sformatf("cal_done at edge %0d", edge_after_en));
    drop_enable();
    close_case($sformatf("latency, en %s an edge", name));
  endtask

  real offsets[3] = '{0.05, 4.0, PERIOD - 0.05};

  // Freeze after calibration
  int state_changes = 0;

  always @(dut.state or dut.second or dut.trial or dut.code or dut.det_pd) state_changes++;

  initial begin
    int frozen;

    // Reset
    #(1.0);
    rst_n = 1'b0;
    #(2.3);
    expect_idle("during reset");
    if ((^{dut.en_meta, dut.en_sync, dut.state, dut.second, dut.trial}) === 1'bx)
      report_error("internal register unknown during reset");
    close_case("every register defined while rst_n is low");
    armed = 1'b1;
    #(10.0);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("idle after reset");
    close_case("idle after reset");

    // Latency at both ends of the enable phase
    report_latency("0.05 ns after", 0.05);
    report_latency("0.05 ns before", PERIOD - 0.05);

    // Null sweep at three enable phases
    foreach (offsets[index]) begin
      for (int quarters = -1; quarters <= 125; quarters++) begin
        null_quarters = quarters;
        calibrate(quarters, offsets[index], 2);
        drop_enable();
        close_case($sformatf("null %s, en %0.2f ns after edge", null_text(quarters),
                             offsets[index]));
      end
    end

    // Long hold with the state frozen
    null_quarters = 73;
    calibrate(null_quarters, 3.0, 0);
    frozen = state_changes;
    repeat (200) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_outputs("after long hold", rounded_null(null_quarters), 1'b1, 1'b1);
    if (state_changes != frozen)
      report_error($sformatf("%0d register changes while holding", state_changes - frozen));
    drop_enable();
    close_case("long hold");

    // en falls in the middle of the search
    null_quarters = 37;
    @(posedge clk);
    #(2.0);
    en = 1'b1;
    repeat (9) @(posedge clk);
    #(1.0);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("after en falls mid-search");
    repeat (20) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("long after en falls mid-search");
    calibrate(null_quarters, 5.0, 2);
    drop_enable();
    close_case("en falls mid-search, then a full calibration");

    // rst_n in the middle of the search
    null_quarters = 90;
    @(posedge clk);
    #(2.0);
    en = 1'b1;
    repeat (11) @(posedge clk);
    #(3.0);
    rst_n = 1'b0;
    #(SAMPLE_DELAY);
    expect_idle("while rst_n is low mid-search");
    repeat (3) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("rst_n held low");
    en = 1'b0;
    #(1.0);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("after rst_n release");
    calibrate(null_quarters, 1.0, 2);
    drop_enable();
    close_case("rst_n mid-search, then a full calibration");

    // rst_n after calibration with en still high
    null_quarters = 10;
    calibrate(null_quarters, 6.0, 2);
    #(1.5);
    rst_n = 1'b0;
    #(SAMPLE_DELAY);
    expect_idle("rst_n low after calibration");
    #(5.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("synchroniser restarting after rst_n");
    repeat (DONE_EDGE) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_outputs("recalibrated after rst_n", rounded_null(null_quarters), 1'b1, 1'b1);
    drop_enable();
    close_case("rst_n after calibration with en high");

    // Back-to-back calibrations with different nulls
    null_quarters = 3;
    calibrate(null_quarters, 4.0, 2);
    en = 1'b0;
    @(posedge clk);
    #(1.0);
    expect_outputs("one edge after en falls", rounded_null(3), 1'b1, 1'b1);
    repeat (2) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("idle between calibrations");
    null_quarters = 118;
    calibrate(null_quarters, 4.0, 2);
    drop_enable();
    close_case("back-to-back calibrations");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(200_000.0);
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
