// Replica model

`timescale 1ps/1fs

module replica_model (
  input  int  lout_edge,
  input  real delay_ps,
  output int  fb_edge
);

  initial fb_edge = -1;

  // Delay the line output by its shaper, rx copy and outbuf copy
  always @(lout_edge)
    fb_edge <= #(delay_ps) lout_edge;

endmodule
