// Bang-bang detector model

`timescale 1ps/1fs

module bbpd_model (
  input  int   fb_edge,
  input  int   shaped_edge,
  input  logic ref_clk,
  input  real  offset_ps,
  input  real  window_ps,
  output logic late
);

  localparam int HISTORY = 4;

  logic decision;
  real  crossing_ps [HISTORY];
  logic crossing_high [HISTORY];
  int   sample_edge;
  real  fb_ps;
  real  sample_ps;
  real  nearest_ps;
  real  distance_ps;
  logic level;
  logic [2:0] retimed;

  // One more retiming stage, set by the top
  bit   extra_stage;

  initial begin
    decision    = 1'b0;
    sample_edge = -1;
    fb_ps       = 0.0;
    retimed     = 3'b000;
    extra_stage = 1'b0;
    for (int i = 0; i < HISTORY; i++) begin
      crossing_ps[i]   = -1.0e30;
      crossing_high[i] = 1'b0;
    end
  end

  // Keep the latest shaped reference crossings, newest first
  always @(shaped_edge) begin
    for (int i = HISTORY - 1; i > 0; i--) begin
      crossing_ps[i]   = crossing_ps[i - 1];
      crossing_high[i] = crossing_high[i - 1];
    end
    crossing_ps[0]   = $realtime;
    crossing_high[0] = !shaped_edge[0];
  end

  // Wait on each rising fb until every crossing near the sampling instant is known.
  // A negative offset samples after fb, and a memory window looks half its width ahead.
  always @(fb_edge)
    if (!fb_edge[0]) begin
      fb_ps = $realtime;
      sample_edge <= #((offset_ps < 0.0 ? -offset_ps : 0.0) + window_ps / 2.0) fb_edge;
    end

  // Sample the shaped reference offset_ps before fb
  always @(sample_edge) begin
    sample_ps  = fb_ps - offset_ps;
    level      = 1'b0;
    nearest_ps = 1.0e30;
    for (int i = HISTORY - 1; i >= 0; i--)
      if (crossing_ps[i] < sample_ps)
        level = crossing_high[i];
    for (int i = 0; i < HISTORY; i++) begin
      distance_ps = sample_ps - crossing_ps[i];
      if (distance_ps < 0.0)
        distance_ps = -distance_ps;
      if (crossing_high[i] && distance_ps < nearest_ps)
        nearest_ps = distance_ps;
    end

    // Invert the last decision inside the memory window
    if (window_ps > 0.0 && nearest_ps < window_ps / 2.0)
      decision = !decision;
    else
      decision = level;
  end

  // Retime the decision on ref, a cycle later through the extra stage
  always @(posedge ref_clk)
    retimed <= {retimed[1:0], decision};

  // Report late for two late cycles in a row
  assign late = extra_stage ? (retimed[1] & retimed[2]) : (retimed[0] & retimed[1]);

endmodule
