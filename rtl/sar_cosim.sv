`timescale 1ns / 1ps

// d_cosim vectors, first node = most significant bit:
//   din  = {rst_n, cmp, clk}
//   dout = {dfb_hold, strobe, cal_done, trim[4:0]}
module sar_cosim (
  input  logic [2:0] din,
  output logic [7:0] dout
);

  sar_search u_search (
    .clk      (din[0]),
    .rst_n    (din[2]),
    .cmp      (din[1]),
    .trim     (dout[4:0]),
    .cal_done (dout[5]),
    .strobe   (dout[6]),
    .dfb_hold (dout[7])
  );

endmodule
