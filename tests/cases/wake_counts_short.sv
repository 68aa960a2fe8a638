module ue_seq #(
  parameter int RESET_CYCLES  = 4,
  parameter int SETTLE_CYCLES = 20,
  parameter int ENABLE_CYCLES = 2
) (
  input  logic clk
);
  logic [1:0] sync;
endmodule
