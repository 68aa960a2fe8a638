`timescale 10ns/10ns

// Reset test of ue_seq: PD high from time zero, and nothing else set up
module ue_seq_reset_tb;

  // Time steps of 10 ns
  localparam int US     = 100;
  localparam int PERIOD = 10 * US;

  // PD driven from x to 1 at time zero, and PD held by a constant, which gives
  // the sequencer's asynchronous reset no edge at all
  logic pd_driven;
  wire  pd_held;

  initial pd_driven = 1'b1;
  assign pd_held = 1'b1;

  // A clock that runs from the start, and one that stays low until late_start
  logic clock_running = 1'b0;
  logic clock_stopped = 1'b0;
  logic late_start = 1'b0;

  always #(PERIOD / 2) clock_running = !clock_running;
  always #(PERIOD / 2) if (late_start) clock_stopped = !clock_stopped;

  logic mr = 1'b0, ml = 1'b0;

  wire [4:0] running_driven, stopped_driven, running_held, stopped_held;

  ue_seq seq_running_driven (
    .clk(clock_running), .pd(pd_driven), .mr, .ml,
    .rst_pr(running_driven[0]), .en_det(running_driven[1]), .valid(running_driven[2]),
    .mot_r(running_driven[3]), .mot_l(running_driven[4])
  );

  ue_seq seq_stopped_driven (
    .clk(clock_stopped), .pd(pd_driven), .mr, .ml,
    .rst_pr(stopped_driven[0]), .en_det(stopped_driven[1]), .valid(stopped_driven[2]),
    .mot_r(stopped_driven[3]), .mot_l(stopped_driven[4])
  );

  ue_seq seq_running_held (
    .clk(clock_running), .pd(pd_held), .mr, .ml,
    .rst_pr(running_held[0]), .en_det(running_held[1]), .valid(running_held[2]),
    .mot_r(running_held[3]), .mot_l(running_held[4])
  );

  ue_seq seq_stopped_held (
    .clk(clock_stopped), .pd(pd_held), .mr, .ml,
    .rst_pr(stopped_held[0]), .en_det(stopped_held[1]), .valid(stopped_held[2]),
    .mot_r(stopped_held[3]), .mot_l(stopped_held[4])
  );

  // Unknown outputs
  int checked = 0;
  int unknown = 0;

  function string output_name(input int bit_index);
    case (bit_index)
      0: return "rst_pr";
      1: return "en_det";
      2: return "valid";
      3: return "mot_r";
      default: return "mot_l";
    endcase
  endfunction

  task look(input string copy, input logic [4:0] outputs, input string where);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      checked++;
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown++;
        $display("UNKNOWN at %0.2f us: %s of %s is %b (%s)",
                 $realtime / US, output_name(bit_index), copy, outputs[bit_index], where);
      end
    end
  endtask

  task look_all(input string where);
    look("PD driven, clock running", running_driven, where);
    look("PD driven, clock stopped", stopped_driven, where);
    look("PD held, clock running", running_held, where);
    look("PD held, clock stopped", stopped_held, where);
  endtask

  // Motion inputs high at some points, so that an unknown VALID shows on MOT_R and MOT_L
  task look_with_motion(input string where);
    look_all({where, ", MR and ML low"});
    mr = 1'b1;
    ml = 1'b1;
    #(US);
    look_all({where, ", MR and ML high"});
    mr = 1'b0;
    ml = 1'b0;
  endtask

  initial begin
    #(PERIOD);
    look_with_motion("PD high for a cycle");
    #(PERIOD);
    look_with_motion("PD high for two cycles");
    #(3 * PERIOD);
    look_with_motion("PD high for five cycles");

    // Release of the driven PD, clear of the running clock's edges
    #(5 * PERIOD + 2 * US);
    pd_driven = 1'b0;
    #(2 * PERIOD);
    look_with_motion("2 cycles after the driven PD's release");
    #(5 * PERIOD);
    look_with_motion("7 cycles after the driven PD's release");

    // The stopped clock starts
    late_start = 1'b1;
    #(10 * PERIOD);
    look_with_motion("the late clock run for 10 cycles");
    #(60 * PERIOD);
    look_with_motion("the late clock run for 70 cycles, past VALID");

    $display("outputs_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
