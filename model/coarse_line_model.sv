// Coarse line model

`timescale 1ps/1fs

module coarse_line_model (
  input  int          in_edge,
  input  logic [31:0] sel,
  input  real         forward_ps,
  input  real         return_ps,
  output int          out_edge
);

  // The last element's select parks nothing
  /* verilator lint_off UNUSEDSIGNAL */
  wire [31:0] exit_select;
  /* verilator lint_on UNUSEDSIGNAL */

  // Park the return input of the last element
  int parked_return = -1;

  for (genvar i = 0; i < 32; i++) begin : element
    /* verilator lint_off UNUSEDSIGNAL */
    int forward_edge;
    /* verilator lint_on UNUSEDSIGNAL */
    int return_edge;

    if (i == 0) begin : first
      coarse_element_model #(.INDEX(i)) step (
        .in_edge        (in_edge),
        .return_in_edge (element[i + 1].return_edge),
        .sel            (sel[i]),
        .parked         (1'b0),
        .forward_ps     (forward_ps),
        .return_ps      (return_ps),
        .forward_edge   (forward_edge),
        .return_edge    (return_edge),
        .exit_select    (exit_select[i])
      );
    end else if (i == 31) begin : last
      coarse_element_model #(.INDEX(i)) step (
        .in_edge        (element[i - 1].forward_edge),
        .return_in_edge (parked_return),
        .sel            (sel[i]),
        .parked         (exit_select[i - 1]),
        .forward_ps     (forward_ps),
        .return_ps      (return_ps),
        .forward_edge   (forward_edge),
        .return_edge    (return_edge),
        .exit_select    (exit_select[i])
      );
    end else begin : middle
      coarse_element_model #(.INDEX(i)) step (
        .in_edge        (element[i - 1].forward_edge),
        .return_in_edge (element[i + 1].return_edge),
        .sel            (sel[i]),
        .parked         (exit_select[i - 1]),
        .forward_ps     (forward_ps),
        .return_ps      (return_ps),
        .forward_edge   (forward_edge),
        .return_edge    (return_edge),
        .exit_select    (exit_select[i])
      );
    end
  end

  assign out_edge = element[0].return_edge;

endmodule
