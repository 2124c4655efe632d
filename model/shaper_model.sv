// Reference shaper model

`timescale 1ps/1fs

module shaper_model (
  input  int  ref_edge,
  input  real shaped_ps,
  input  real tap_ps,
  output int  shaped_edge,
  output int  tap_edge
);

  initial begin
    shaped_edge = -1;
    tap_edge    = -1;
  end

  // Pass ref through ref_delay and the edge_shaper to the detector crossing
  always @(ref_edge)
    shaped_edge <= #(shaped_ps) ref_edge;

  // Take the full-swing tap for the measure stop
  always @(ref_edge)
    tap_edge <= #(tap_ps) ref_edge;

endmodule
