module ue_seq #(
  parameter int RESET_CYCLES  = 10,
  parameter int ENABLE_CYCLES = 5
) (
  input  logic clk
);
  logic [1:0] sync;
endmodule
