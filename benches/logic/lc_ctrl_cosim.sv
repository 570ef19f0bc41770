`timescale 1ns / 1ps

// one input and one output vector, in the order of the d_cosim instance's node lists
module lc_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [13:0] dout
);

  lc_ctrl control (
      .clk    (din[4]),
      .rst_n  (din[3]),
      .cal    (din[2]),
      .cmp_hi (din[1]),
      .cmp_lo (din[0]),
      .code_hi(dout[13:9]),
      .code_lo(dout[8:4]),
      .fe_rst (dout[3]),
      .req    (dout[2]),
      .dir    (dout[1]),
      .sat    (dout[0])
  );

endmodule
