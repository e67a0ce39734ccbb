`timescale 1ns / 1ps

// ngspice d_cosim top for sar_cal (Verilator)
//
// vlnggen maps the d_cosim pins onto the ports in the order that Verilator declares them, which
// need not be the order written here. We pass one vector each way, so the pin order is the bit
// order, most significant bit first.
module sar_cal_vl (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic [4:0] code;
  logic       cal_done;
  logic       det_pd;
  logic       half_en;
  logic       chop;
  logic       hold;

  assign {clk, rst_n, en, cmp} = inputs;
  assign outputs = {code, cal_done, det_pd, half_en, chop, hold};

  sar_cal core (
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

endmodule
