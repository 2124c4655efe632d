// Measure control model

`timescale 1ps/1fs

/* verilator lint_off UNUSEDSIGNAL */
module meas_ctrl_model (
  input  logic arm,
  input  int   start_edge,
  input  int   ref_edge,
  output logic go,
  output logic stop
);
/* verilator lint_on UNUSEDSIGNAL */

  wire start     = !start_edge[0];
  wire reference = !ref_edge[0];

  logic armed;

  initial begin
    armed = 1'b0;
    go    = 1'b0;
    stop  = 1'b0;
  end

  // Clear when the arm falls
  always @(negedge arm) begin
    armed = 1'b0;
    go    = 1'b0;
    stop  = 1'b0;
  end

  // Arm only while start is low, so a start pulse already high is skipped
  always @(posedge arm or negedge start)
    if (arm && !start)
      armed = 1'b1;

  // Pass one start edge
  always @(posedge start)
    if (armed)
      go = 1'b1;

  // Stop on the first reference edge after it
  always @(posedge reference)
    if (go)
      stop = 1'b1;

endmodule
