`timescale 1ns / 1ps

// Reset testbench of sar_cal, for the RTL and for its gate netlist
module reset_tb;

  localparam real PERIOD = 8.0;
  localparam int OUTPUT_BITS = 10;
  localparam int HOLD_CYCLES = 3;
  localparam int RELEASE_CYCLES = 8;
  localparam int TRIAL_EDGE = 10;
  localparam int PD_FALL_EDGE = 3;
  localparam int DONE_EDGE = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'bx;
  logic cmp = 1'b0;
  wire [4:0] code;
  wire cal_done;
  wire det_pd;
  wire half_en;
  wire chop;
  wire hold;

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

  // Comparator decisions
  // A fixed-seed LFSR gives known decisions that change at the falling edge, as the latch does.
  logic [6:0] lfsr = 7'b1011001;

  always @(negedge clk) begin
    lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    cmp  <= lfsr[0];
  end

  // Unknown output bits
  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {code, cal_done, det_pd, half_en, chop, hold};
    count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  int unknown_outputs = 0;
  int samples = 0;
  logic [31:0] trace = 32'd0;

  task automatic sample(input string phase);
    int count;
    count = unknown_bits();
    samples++;
    trace = trace * 32'd31 + {code, cal_done, det_pd, half_en, chop, hold};
    unknown_outputs += count;
    if (count != 0)
      $display("unknown: %0d output bits at %0.3f ns (%s), code %b, done/pd/half/chop/hold %b%b%b%b%b",
               count, $realtime, phase, code, cal_done, det_pd, half_en, chop, hold);
  endtask

  // Reset window
  // rst_n falls between clock edges and rises at a falling edge, half a period from the rising
  // edge of the flip-flops. The outputs are read at every falling edge while reset is held and
  // for some cycles after it is released, with en at the given level from the first read on.
  task automatic apply_reset(input string name, input logic en_level);
    rst_n = 1'b0;
    #0.5 sample({name, " asserted"});
    en = en_level;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      sample({name, " held"});
    end
    rst_n = 1'b1;
    repeat (RELEASE_CYCLES) begin
      @(negedge clk);
      sample({name, " released"});
    end
  endtask

  // Short drops of en
  // en falls 1 ns after a rising edge and returns 2 ns later, well before the next one. The
  // outputs must return to their reset values at once, and the search must start again from
  // the synchroniser: the detector wakes at the third edge and cal_done rises at the sixteenth.
  int en_drop_errors = 0;

  task automatic drop_error(input string message);
    en_drop_errors++;
    $display("en drop: %s at %0.3f ns, code %b, done/pd/half/chop/hold %b%b%b%b%b", message,
             $realtime, code, cal_done, det_pd, half_en, chop, hold);
  endtask

  task automatic short_drop(input string name);
    @(posedge clk);
    #1.0 en = 1'b0;
    #0.5 sample({name, " dropped"});
    if ({code, cal_done, det_pd, half_en, chop, hold} !== 10'b10000_0_1_0_0_0)
      drop_error({name, ": outputs not cleared"});
    #1.5 en = 1'b1;
    for (int edge_count = 1; edge_count <= DONE_EDGE + 1; edge_count++) begin
      @(posedge clk);
      #0.5 sample({name, " restarted"});
      if (cal_done !== (edge_count >= DONE_EDGE))
        drop_error($sformatf("%s: cal_done at edge %0d", name, edge_count));
      if (det_pd !== (edge_count < PD_FALL_EDGE || edge_count >= DONE_EDGE))
        drop_error($sformatf("%s: det_pd at edge %0d", name, edge_count));
    end
  endtask

  int unknown_before_reset;
  int in_trials;
  int drop_in_trials;

  initial begin
    // Power-up
    // en is unknown too until reset, as it may be, so the synchroniser's clear falls with rst_n.
    #1.0 unknown_before_reset = unknown_bits();
    #1.3 apply_reset("power-up", 1'b0);

    // Calibration
    @(negedge clk) en = 1'b1;
    repeat (TRIAL_EDGE) @(posedge clk);
    #3.1 in_trials = (half_en === 1'b1 && cal_done !== 1'b1);

    // Reset during the bit trials, en held high, after which the search starts again
    apply_reset("mid-run", 1'b1);

    // Short drop of en in the restarted search, and another after its cal_done
    drop_in_trials = (half_en === 1'b1 && cal_done !== 1'b1);
    short_drop("mid-search");
    short_drop("after cal_done");

    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("midrun_in_trials = %0d", in_trials);
    $display("drop_in_trials = %0d", drop_in_trials);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("en_drop_errors = %0d", en_drop_errors);
    $display("trace = %h", trace);
    $finish;
  end

endmodule
