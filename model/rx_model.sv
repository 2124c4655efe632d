// Receiver model

`timescale 1ps/1fs

module rx_model (
  input  int  pad_edge,
  input  real delay_ps,
  output int  ref_edge
);

  initial ref_edge = -1;

  // Delay both crossings by D1
  always @(pad_edge)
    ref_edge <= #(delay_ps) pad_edge;

endmodule
