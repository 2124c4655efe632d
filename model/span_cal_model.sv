// Span calibrator model

`timescale 1ps/1fs

module span_cal_model (
  input  logic       arm,
  input  logic       ref_clk,
  input  logic [2:0] trim,
  input  real        coarse_step_ps,
  input  real        offset_ps,
  input  real        decision_ps,
  output logic       late
);

  // Fine unit delay at each trim, loaded by the top
  real step_ps [8];

  wire launch = ref_clk & arm;

  initial late = 1'b0;

  // Weigh eight fine units against one coarse step on every launch.
  // The decision comes out after the long path, two elements and a fine line.
  always @(posedge launch)
    late <= #(decision_ps) (8.0 * step_ps[trim] < coarse_step_ps + offset_ps);

endmodule
