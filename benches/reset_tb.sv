`timescale 1ns / 1ps

// Reset testbench of sar_cal, for the RTL and for its gate netlist
module reset_tb;

  localparam real PERIOD = 8.0;
  localparam int OUTPUT_BITS = 8;
  localparam int HOLD_CYCLES = 3;
  localparam int RELEASE_CYCLES = 8;
  localparam int TRIAL_EDGE = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cmp = 1'b0;
  wire [4:0] code;
  wire cal_done;
  wire det_pd;
  wire half_en;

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
    outputs = {code, cal_done, det_pd, half_en};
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
    trace = trace * 32'd31 + {code, cal_done, det_pd, half_en};
    unknown_outputs += count;
    if (count != 0)
      $display("unknown: %0d output bits at %0.3f ns (%s), code %b, done/pd/half %b%b%b", count,
               $realtime, phase, code, cal_done, det_pd, half_en);
  endtask

  // Reset window
  // rst_n falls between clock edges and rises at a falling edge, half a period from the rising
  // edge of the flip-flops. The outputs are read at every falling edge while reset is held and
  // for some cycles after it is released.
  task automatic apply_reset(input string name);
    rst_n = 1'b0;
    #0.5 sample({name, " asserted"});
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

  int unknown_before_reset;
  int in_trials;

  initial begin
    // Power-up
    #1.0 unknown_before_reset = unknown_bits();
    #1.3 apply_reset("power-up");

    // Calibration
    @(negedge clk) en = 1'b1;
    repeat (TRIAL_EDGE) @(posedge clk);
    #3.1 in_trials = (half_en === 1'b1 && cal_done === 1'b0);

    // Reset during the bit trials, en held high
    apply_reset("mid-run");

    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("midrun_in_trials = %0d", in_trials);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("trace = %h", trace);
    $finish;
  end

endmodule
