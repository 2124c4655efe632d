// Measure array model

`timescale 1ps/1fs

module measure_array_model (
  input  logic        go,
  input  logic        stop,
  input  real         element_ps,
  input  real         offset_ps,
  output logic [31:0] q
);

  real go_ps;
  int  count;

  // Count latched in place of the measured one, or -1 to latch the measurement
  int  forced_count;

  initial begin
    go_ps        = 0.0;
    q            = '0;
    forced_count = -1;
  end

  // Time the start
  always @(posedge go)
    go_ps = $realtime;

  // Latch the whole elements passed before the stop, as a thermometer code
  always @(posedge stop) begin
    count = int'($floor(($realtime - go_ps - offset_ps) / element_ps));
    if (forced_count >= 0)
      count = forced_count;
    if (count < 0)
      count = 0;
    if (count > 32)
      count = 32;
    q <= ~(32'hFFFF_FFFF << count);
  end

endmodule
