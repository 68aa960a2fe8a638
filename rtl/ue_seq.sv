`timescale 10ns/10ns

// Wake-up sequencer of the motion channel. While PD is high we hold everything off:
// detectors and outputs disabled, and rst_pr low, so that the receptors' reset bus is
// clamped to VSSA and its sink draws nothing. After PD's release has passed a two-flop
// synchroniser, one counter asserts rst_pr for RESET_CYCLES, raises en_det SETTLE_CYCLES
// after rst_pr falls and valid ENABLE_CYCLES after that. The motion outputs are the
// correlators' outputs gated by valid.
module ue_seq #(
  parameter int RESET_CYCLES  = 10,
  parameter int SETTLE_CYCLES = 50,
  parameter int ENABLE_CYCLES = 5
) (
  input  logic clk,
  input  logic pd,
  input  logic mr,
  input  logic ml,
  output logic rst_pr,
  output logic en_det,
  output logic valid,
  output logic mot_r,
  output logic mot_l
);

  localparam int RELEASE_AT = RESET_CYCLES;
  localparam int ENABLE_AT  = RESET_CYCLES + SETTLE_CYCLES;
  localparam int VALID_AT   = RESET_CYCLES + SETTLE_CYCLES + ENABLE_CYCLES;
  localparam int WIDTH      = $clog2(VALID_AT + 1);

  logic [1:0]       sync;
  logic             awake;
  logic [WIDTH-1:0] count;
  logic             rst_pr_q, en_det_q, valid_q;

  // Power-down release synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  assign awake = sync[1];

  // Wake-up sequence
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count    <= '0;
      rst_pr_q <= 1'b0;
      en_det_q <= 1'b0;
      valid_q  <= 1'b0;
    end else if (awake && !valid_q) begin
      count    <= count + 1'b1;
      rst_pr_q <= count < WIDTH'(RELEASE_AT);
      if (count == WIDTH'(ENABLE_AT))  en_det_q <= 1'b1;
      if (count == WIDTH'(VALID_AT))   valid_q  <= 1'b1;
    end
  end

  // The outputs are also held off by PD's level. A PD that is high from time
  // zero gives the asynchronous reset no edge in simulation, and with the clock
  // stopped the flops would stay unknown.
  assign rst_pr = rst_pr_q & ~pd;
  assign en_det = en_det_q & ~pd;
  assign valid  = valid_q & ~pd;

  // Gated motion outputs
  assign mot_r = valid & mr;
  assign mot_l = valid & ml;

endmodule
