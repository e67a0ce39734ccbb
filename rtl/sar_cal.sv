`timescale 1ns / 1ps

// Start-up sequencer and 5-bit successive-approximation register for the I/Q
// phase trim. Two edges after en and rst_n are both high, the detector wakes at
// midscale, and each bit from the MSB down is then tried for two cycles, chop
// state 0 and chop state 1, and kept when the decision taken in chop state 1
// says the code is still too low. A check trial at the final code with the
// half step off follows, after which the detector powers down, cal_done rises
// and the state freezes until en falls.
module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       det_pd,
    output logic       half_en,
    output logic       chop,
    output logic       hold
);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    WAKE  = 2'd1,
    TRIAL = 2'd2,
    DONE  = 2'd3
  } state_t;

  logic       sync_clear_n;
  logic       en_meta;
  logic       en_sync;
  state_t     state;
  logic [4:0] trial;

  // Enable synchroniser
  // Any low level of en or rst_n clears it at once, and with it the sequencer. It releases the
  // sequencer on the second rising edge after both are high again.
  assign sync_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge sync_clear_n) begin
    if (!sync_clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // Sequencer and register
  always_ff @(posedge clk or negedge en_sync) begin
    if (!en_sync) begin
      state    <= IDLE;
      trial    <= MIDSCALE;
      code     <= MIDSCALE;
      cal_done <= 1'b0;
      det_pd   <= 1'b1;
      half_en  <= 1'b0;
      chop     <= 1'b0;
      hold     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state   <= WAKE;
          det_pd  <= 1'b0;
          half_en <= 1'b1;
        end

        WAKE: state <= TRIAL;

        // Each trial is phase A (chop 0) then phase B (chop 1), so chop marks the phase. The
        // check trial comes after bit 0 with trial empty, and the bit rule then holds the code.
        TRIAL: begin
          chop <= ~chop;
          hold <= ~hold;
          if (chop) begin
            code <= (code & ~trial) | (cmp ? trial : 5'b0) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) half_en <= 1'b0;
            if (trial == 5'b0) begin
              state    <= DONE;
              cal_done <= 1'b1;
              det_pd   <= 1'b1;
            end
          end
        end

        // The state freezes here to save power. Only the synchroniser watches en.
        DONE: ;
      endcase
    end
  end

endmodule
