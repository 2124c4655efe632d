// Coarse element model

`timescale 1ps/1fs

module coarse_element_model #(
  parameter int INDEX = 0
) (
  input  int   in_edge,
  input  int   return_in_edge,
  input  logic sel,
  input  logic parked,
  input  real  forward_ps,
  input  real  return_ps,
  output int   forward_edge,
  output int   return_edge,
  output logic exit_select
);

  // The retimed select powers up high, so every element starts as an exit and the
  // line walks out to its code on the first edges.
  initial begin
    exit_select  = 1'b1;
    forward_edge = -1;
    return_edge  = -1;
  end

  // Force the select high while the input is parked
  always @(posedge parked)
    exit_select = 1'b1;

  // Route each edge by the retimed select, then retime sel on a falling input.
  // The input is inverted at every odd element, so the edge that falls here is a
  // rising line edge at odd elements and a falling one at even elements. Number -1
  // is the power-up level and carries no edge.
  always @(in_edge)
    if (in_edge >= 0) begin
      if (exit_select)
        return_edge <= in_edge;
      else
        forward_edge <= #(forward_ps) in_edge;

      if ((in_edge[0] ^ INDEX[0]) && !parked)
        exit_select = sel;
    end

  // Pass returning edges below the exit and drop them at or beyond it
  always @(return_in_edge)
    if (!exit_select)
      return_edge <= #(return_ps) return_in_edge;

endmodule
