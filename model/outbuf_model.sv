// Output buffer model

`timescale 1ps/1fs

module outbuf_model (
  input  int  in_edge,
  input  real delay_ps,
  output int  out_edge
);

  initial out_edge = -1;

  // Delay the line output by D2
  always @(in_edge)
    out_edge <= #(delay_ps) in_edge;

endmodule
