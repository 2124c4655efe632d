// Clock-stop synchronizer model

`timescale 1ps/1fs

module stop_sync_model (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic ck_stop,
  output logic hold,
  output logic div_rst
);

  logic first;

  wire stop = !rst_n | ck_stop;

  initial begin
    first = 1'b1;
    hold  = 1'b1;
  end

  // Pass the stop request through two ref-clocked stages
  always @(posedge ref_clk) begin
    first <= stop;
    hold  <= first;
  end

  assign div_rst = hold;

endmodule
