// Divide-by-8 model

`timescale 1ps/1fs

module div8_model (
  input  logic ck,
  input  logic rst,
  output logic ck_div
);

  logic stage1;
  logic stage2;

  initial begin
    stage1 = 1'b0;
    stage2 = 1'b0;
    ck_div = 1'b0;
  end

  // Apply and release the reset only while ck_div is low
  wire reset = rst & !ck_div;

  // Toggle the first stage on the falling edge of ck
  always @(negedge ck or posedge reset)
    if (reset)
      stage1 <= 1'b0;
    else
      stage1 <= !stage1;

  // Toggle the second and third stages on the rise of the one before
  always @(posedge stage1 or posedge reset)
    if (reset)
      stage2 <= 1'b0;
    else
      stage2 <= !stage2;

  always @(posedge stage2 or posedge reset)
    if (reset)
      ck_div <= 1'b0;
    else
      ck_div <= !ck_div;

endmodule
