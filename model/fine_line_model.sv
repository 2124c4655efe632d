// Fine line model

`timescale 1ps/1fs

module fine_line_model (
  input  int          in_edge,
  input  logic [15:0] fine_th,
  input  logic [2:0]  trim,
  input  real         fixed_ps,
  output int          out_edge,
  output logic        negative_delay
);

  // Unit delay over units 1 to 8 and over units 9 to 16, and code 0 delay, at each trim,
  // loaded by the top
  localparam int LOW_UNITS = 8;
  real step_ps [8];
  real high_ps [8];
  real zero_ps [8];

  int         last_edge;
  int         units;
  logic [2:0] trim_held;
  real        delay_ps;

  initial begin
    last_edge      = -1;
    units          = 0;
    trim_held      = 3'd4;
    out_edge       = -1;
    negative_delay = 1'b0;
  end

  always @(in_edge)
    // Take one edge for each change of level, so edges crossed or lost in a coarse
    // move don't come out as a second edge of the same sense
    if (in_edge > last_edge && in_edge[0] != last_edge[0]) begin
      last_edge = in_edge;

      // Close the code latches as a rising edge enters
      if (!in_edge[0]) begin
        units     = $countones(fine_th);
        trim_held = trim;
      end

      // Delay by the fixed part, the trim's code 0 and the units on, each unit of the upper
      // half adding its own step
      if (units <= LOW_UNITS)
        delay_ps = fixed_ps + zero_ps[trim_held] + units * step_ps[trim_held];
      else
        delay_ps = fixed_ps + zero_ps[trim_held] + LOW_UNITS * step_ps[trim_held]
                   + (units - LOW_UNITS) * high_ps[trim_held];
      if (delay_ps < 0.0) begin
        negative_delay = 1'b1;
        delay_ps       = 0.0;
      end
      out_edge <= #(delay_ps) in_edge;
    end

endmodule
