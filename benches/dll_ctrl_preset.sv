// Preset controller top for the loop bench

`timescale 1ps/1ps

`include "benches/dll_ctrl_preset.svh"

/* verilator lint_off ASCRANGE */
module dll_ctrl_preset (
  input  logic [0:5]  control,
  input  logic [0:31] meas_q,
  output logic [0:31] sel,
  output logic [0:14] status
);
/* verilator lint_on ASCRANGE */

  dll_ctrl_cosim wrapper (
    .control (control),
    .meas_q  (meas_q),
    .sel     (sel),
    .status  (status)
  );

`ifdef MEASURE_AT_ONCE

  // Arm the measurement before the first update
  always @(posedge control[1]) begin
    `DLL_CTRL_PRESET_MEASURE(wrapper.core)
    $display("dll_ctrl_preset: measuring at the first update from %0t", $time);
  end

`elsif MCD_START

`else

  localparam int PRESET_COARSE = `PRESET_K;
  localparam int PRESET_FINE   = `PRESET_F;

  // Check the preset range
  initial
    if (PRESET_COARSE < 0 || PRESET_COARSE > 31 || PRESET_FINE < 0 || PRESET_FINE > 7)
      $fatal(1, "preset coarse %0d fine %0d out of range", PRESET_COARSE, PRESET_FINE);

  // Track from the preset code once reset releases
  always @(posedge control[1]) begin
    `DLL_CTRL_PRESET_TRACK(wrapper.core, PRESET_COARSE, PRESET_FINE)
    $display("dll_ctrl_preset: tracking from coarse %0d fine %0d at %0t",
             PRESET_COARSE, PRESET_FINE, $time);
  end

`endif

endmodule
