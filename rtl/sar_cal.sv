`timescale 1ns / 1ps

// Start-up sequencer and 5-bit successive-approximation register for the I/Q
// phase trim. After en is synchronised, the detector is powered up at midscale
// for two cycles, then each bit from the MSB down is tried for two cycles and
// kept when the comparator says the code is still too low. The edge that
// decides bit 0 powers the detector down and raises cal_done, and the state
// then freezes until en falls.
module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       det_pd,
    output logic       half_en
);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    TRIAL  = 2'd2,
    DONE   = 2'd3
  } state_t;

  logic   en_meta;
  logic   en_sync;
  state_t state;
  logic   second;
  logic [4:0] trial;

  // Enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // Sequencer and register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      second   <= 1'b0;
      trial    <= 5'b0;
      code     <= MIDSCALE;
      cal_done <= 1'b0;
      det_pd   <= 1'b1;
      half_en  <= 1'b0;
    end else if (!en_sync) begin
      state    <= IDLE;
      second   <= 1'b0;
      trial    <= 5'b0;
      code     <= MIDSCALE;
      cal_done <= 1'b0;
      det_pd   <= 1'b1;
      half_en  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state   <= SETTLE;
          det_pd  <= 1'b0;
          half_en <= 1'b1;
        end

        SETTLE: begin
          second <= ~second;
          if (second) begin
            state <= TRIAL;
            trial <= MIDSCALE;
            code  <= MIDSCALE;
          end
        end

        TRIAL: begin
          second <= ~second;
          if (second) begin
            code <= (code & ~trial) | (cmp ? trial : 5'b0) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
              state    <= DONE;
              cal_done <= 1'b1;
              det_pd   <= 1'b1;
              half_en  <= 1'b0;
            end
          end
        end

        // The state freezes here to save power. Only the synchroniser keeps
        // sampling en.
        DONE: ;
      endcase
    end
  end

endmodule
