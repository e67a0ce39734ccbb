`timescale 1ns / 1ps

// ngspice d_cosim top for sar_cal (Icarus)
module sar_cal_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code_x,
    output logic       cal_done,
    output logic       det_pd_n,
    output logic       half_en,
    output logic       chop,
    output logic       hold
);

  // ngspice solves its operating point before Icarus drives any output, and
  // there every output reads 0. Code bit 4 and the power-down are 1 in reset,
  // so they leave the image inverted and the deck inverts them back with
  // XSPICE inverters, which do drive 1 at the operating point. The circuit
  // then starts from the reset state.
  logic [4:0] code;
  logic       det_pd;

  assign code_x   = code ^ 5'b10000;
  assign det_pd_n = ~det_pd;

  // The Icarus shim writes 0 to every input before any process waits on it,
  // so en and rst_n held low from time 0 give no negedge and the flip-flops
  // stay unknown. We hold both high for one delta cycle to make that edge at
  // time 0.
  logic boot = 1'b1;

  initial #0 boot = 1'b0;

  sar_cal core (
      .clk     (clk),
      .rst_n   (rst_n | boot),
      .en      (en | boot),
      .cmp     (cmp),
      .code    (code),
      .cal_done(cal_done),
      .det_pd  (det_pd),
      .half_en (half_en),
      .chop    (chop),
      .hold    (hold)
  );

endmodule
