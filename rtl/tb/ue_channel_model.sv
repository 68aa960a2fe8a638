`timescale 10ns/10ns

// Behavioural motion channel for the sequencer's testbench. The scene is three
// receptor levels (1 bright, 0 dark), and an edge stage is high while its two
// receptors differ. A rising stage fills its ON memory and clears the other
// location's, a falling stage starts an OFF pulse, and MR or ML is high while
// one location's OFF pulse meets the other location's ON memory.
module ue_channel_model #(
  parameter int ON_MEMORY = 30000,  // W_on', 300 us
  parameter int OFF_PULSE = 6000    // W_off', 60 us
) (
  input  logic rst_pr,
  input  logic en_det,
  input  logic pha,
  input  logic phb,
  input  logic phc,
  output logic mr,
  output logic ml
);

  logic e_ab, e_bc;
  logic x_ab, x_bc, y_ab, y_bc;

  // Edge stages: no difference while the receptors are reset. Power-down
  // reaches the detectors through EN_DET, which the sequencer drops with PD.
  assign e_ab = !rst_pr && (pha != phb);
  assign e_bc = !rst_pr && (phb != phc);

  // Detectors take the stages' edges only while EN_DET is high, and are
  // clamped while it is low. The stages have settled when it rises, so the
  // release itself fires nothing.
  ue_model_pulse #(ON_MEMORY) memory_ab (.start(e_ab), .enable(en_det), .stop(e_bc), .q(x_ab));
  ue_model_pulse #(ON_MEMORY) memory_bc (.start(e_bc), .enable(en_det), .stop(e_ab), .q(x_bc));
  ue_model_pulse #(OFF_PULSE) pulse_ab  (.start(!e_ab), .enable(en_det), .stop(1'b0), .q(y_ab));
  ue_model_pulse #(OFF_PULSE) pulse_bc  (.start(!e_bc), .enable(en_det), .stop(1'b0), .q(y_bc));

  // Correlation cells
  assign mr = y_ab && x_bc;
  assign ml = y_bc && x_ab;

endmodule

// High for WIDTH steps after a rising start while enabled, cut short by a
// rising stop or by the enable falling
module ue_model_pulse #(
  parameter int WIDTH = 100
) (
  input  logic start,
  input  logic enable,
  input  logic stop,
  output logic q
);

  time finish_at = 0;

  initial q = 1'b0;

  always @(posedge start) begin
    if (enable) begin
      finish_at = $time + WIDTH;
      q = 1'b1;
    end
  end

  always @(posedge stop or negedge enable) begin
    finish_at = $time;
    q = 1'b0;
  end

  // A retrigger moves finish_at on, so the wait starts again from there
  always begin
    wait (q);
    #(finish_at - $time);
    if ($time >= finish_at) q = 1'b0;
  end

endmodule
