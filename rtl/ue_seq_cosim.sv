`timescale 10ns/10ns

// One input and one output vector, because d_cosim takes ports in declaration order
module ue_seq_cosim (
  input  logic [3:0] din,   // {ml, mr, pd, clk}
  output logic [4:0] dout   // {mot_l, mot_r, valid, en_det, rst_pr}
);

  ue_seq sequencer (
    .clk   (din[0]),
    .pd    (din[1]),
    .mr    (din[2]),
    .ml    (din[3]),
    .rst_pr(dout[0]),
    .en_det(dout[1]),
    .valid (dout[2]),
    .mot_r (dout[3]),
    .mot_l (dout[4])
  );

endmodule
