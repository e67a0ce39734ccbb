`timescale 1ns / 1ps

// Self-checking testbench for sar_cal
module sar_cal_tb;

  localparam real PERIOD = 8.0;
  localparam real SAMPLE_DELAY = 0.1;
  localparam real LIMIT_NS = 150.0;
  localparam int PD_FALL_EDGE = 3;
  localparam int FIRST_TRIAL_EDGE = 4;
  localparam int CHECK_EDGE = 14;
  localparam int DONE_EDGE = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'bx;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       cal_done;
  logic       det_pd;
  logic       half_en;
  logic       chop;
  logic       hold;

  sar_cal dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .cmp     (cmp),
      .code    (code),
      .cal_done(cal_done),
      .det_pd  (det_pd),
      .half_en (half_en),
      .chop    (chop),
      .hold    (hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Comparator model
  // The null is kept in quarter steps and the half step lowers the code by two quarters. The
  // comparator fires at every falling edge and its latch holds the decision. In phase A its
  // inputs are tied, and the model then gives the wrong decision, so a register that samples
  // phase A lands on the wrong code. Once the detector is powered down the output is driven
  // unknown, which shows any late sample as X on code.
  int null_quarters = 0;

  function automatic logic too_low();
    return null_quarters > 4 * int'(code) - 2 * int'(half_en);
  endfunction

  always @(negedge clk) if (det_pd === 1'b0) cmp <= hold === 1'b1 ? too_low() : ~too_low();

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
  always @(code or cal_done or det_pd or half_en or chop or hold or posedge clk)
    if (armed && (^{code, cal_done, det_pd, half_en, chop, hold}) === 1'bx) begin
      unknown_outputs++;
      report_error($sformatf("unknown output code=%b cal_done=%b det_pd=%b half_en=%b chop=%b hold=%b",
                             code, cal_done, det_pd, half_en, chop, hold));
    end

  // Output invariants
  always @(negedge clk)
    if (armed) begin
      if (chop !== hold) report_error($sformatf("chop=%b with hold=%b", chop, hold));
      if (det_pd === 1'b1 && (half_en !== 1'b0 || chop !== 1'b0))
        report_error($sformatf("half_en=%b chop=%b with the detector down", half_en, chop));
    end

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
                                input logic want_done, input logic want_pd,
                                input logic want_half, input logic want_chop);
    if (code !== want_code || cal_done !== want_done || det_pd !== want_pd ||
        half_en !== want_half || chop !== want_chop || hold !== want_chop)
      report_error($sformatf(
          "%s: code=%b cal_done=%b det_pd=%b half_en=%b chop=%b hold=%b, expected %b %b %b %b %b %b",
          where, code, cal_done, det_pd, half_en, chop, hold, want_code, want_done, want_pd,
          want_half, want_chop, want_chop));
  endtask

  task automatic expect_idle(input string where);
    expect_outputs(where, 5'b10000, 1'b0, 1'b1, 1'b0, 1'b0);
  endtask

  task automatic expect_held(input string where, input logic [4:0] want_code);
    expect_outputs(where, want_code, 1'b1, 1'b1, 1'b0, 1'b0);
  endtask

  task automatic drop_enable;
    en = 1'b0;
    #(SAMPLE_DELAY);
    expect_idle("at once when en falls");
    repeat (3) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("idle after en falls");
  endtask

  // Schedule after en rises
  // Edges count from the first rising edge after en. Edges 1 and 2 belong to the synchroniser,
  // edge 3 wakes the detector at midscale, the trial of bit 4 starts at edge 4 and every trial
  // has a phase A and a phase B edge. The reference register takes its decision at the edge that
  // ends each trial, the check trial runs from edge 14 and cal_done rises at edge 16.
  task automatic follow_schedule(input int quarters, input int hold_edges);
    logic [4:0] decided;
    logic [4:0] trial_bit;
    int step;

    done_time = 0;
    decided = 5'b0;
    trial_bit = 5'b10000;

    for (int edge_count = 1; edge_count <= DONE_EDGE + hold_edges; edge_count++) begin
      @(posedge clk);
      #(SAMPLE_DELAY);
      step = edge_count - FIRST_TRIAL_EDGE;
      if (edge_count < PD_FALL_EDGE) begin
        expect_idle($sformatf("synchroniser edge %0d", edge_count));
      end else if (edge_count == PD_FALL_EDGE) begin
        expect_outputs("wake-up edge", 5'b10000, 1'b0, 1'b0, 1'b1, 1'b0);
      end else if (edge_count < CHECK_EDGE) begin
        if (step > 0 && step % 2 == 0) begin
          if (quarters > 4 * int'(decided | trial_bit) - 2) decided = decided | trial_bit;
          trial_bit = trial_bit >> 1;
        end
        expect_outputs($sformatf("trial edge %0d", edge_count), decided | trial_bit, 1'b0, 1'b0,
                       1'b1, step % 2 == 1);
      end else if (edge_count < DONE_EDGE) begin
        if (edge_count == CHECK_EDGE) begin
          if (quarters > 4 * int'(decided | trial_bit) - 2) decided = decided | trial_bit;
          trial_bit = 5'b0;
        end
        expect_outputs($sformatf("check trial edge %0d", edge_count), decided, 1'b0, 1'b0, 1'b0,
                       edge_count == CHECK_EDGE + 1);
      end else begin
        expect_held($sformatf("hold edge %0d", edge_count), decided);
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

  // Raise en at the given offset after a rising edge, then follow the whole schedule.
  task automatic calibrate(input int quarters, input real offset, input int hold_edges);
    @(posedge clk);
    #(offset);
    en = 1'b1;
    en_time = $realtime;
    follow_schedule(quarters, hold_edges);
  endtask

  // Drop en for a short while between two rising edges, then follow the restarted schedule.
  task automatic short_drop(input int quarters, input string where);
    @(posedge clk);
    #(1.0);
    en = 1'b0;
    #(SAMPLE_DELAY);
    expect_idle($sformatf("at once when en drops %s", where));
    #(3.0);
    en = 1'b1;
    en_time = $realtime;
    #(SAMPLE_DELAY);
    expect_idle($sformatf("en back %s", where));
    follow_schedule(quarters, 2);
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

  always @(dut.state or dut.trial or dut.code or dut.det_pd or dut.chop or dut.hold)
    state_changes++;

  initial begin
    int frozen;

    // Reset
    // en is unknown until then, as it may be at power-up. A clear that is low from time 0 gives
    // the flip-flops no edge in simulation.
    #(1.0);
    rst_n = 1'b0;
    en = 1'b0;
    #(2.3);
    expect_idle("during reset");
    if ((^{dut.en_meta, dut.en_sync, dut.state, dut.trial}) === 1'bx)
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
    expect_held("after long hold", rounded_null(null_quarters));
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
    #(SAMPLE_DELAY);
    expect_idle("at once when en falls mid-search");
    repeat (20) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_idle("long after en falls mid-search");
    calibrate(null_quarters, 5.0, 2);
    drop_enable();
    close_case("en falls mid-search, then a full calibration");

    // Short drops of en between two edges, in the search and after cal_done
    null_quarters = 81;
    @(posedge clk);
    #(2.0);
    en = 1'b1;
    repeat (7) @(posedge clk);
    short_drop(null_quarters, "in the trial of bit 2");
    close_case("short en drop in the search restarts it");
    null_quarters = 22;
    short_drop(null_quarters, "after cal_done");
    drop_enable();
    close_case("short en drop after cal_done clears it and recalibrates");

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
    repeat (DONE_EDGE - 2) @(posedge clk);
    #(SAMPLE_DELAY);
    expect_held("recalibrated after rst_n", rounded_null(null_quarters));
    drop_enable();
    close_case("rst_n after calibration with en high");

    // Back-to-back calibrations with different nulls
    null_quarters = 3;
    calibrate(null_quarters, 4.0, 2);
    en = 1'b0;
    #(SAMPLE_DELAY);
    expect_idle("at once when en falls after calibration");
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
