// Preset controller top for the loop bench

`timescale 1ps/1ps

`include "benches/dll_ctrl_preset.svh"

// Trim and calibration of a preset start, unless given
// The default is trim 4 with the calibration done, so that ready follows lock.
`ifndef PRESET_TRIM
`define PRESET_TRIM 4
`endif
`ifndef PRESET_CAL_DONE
`define PRESET_CAL_DONE 1
`endif

/* verilator lint_off ASCRANGE */
module dll_ctrl_preset (
  input  logic [0:4]  control,
  input  logic [0:31] meas_q,
  output logic [0:31] sel,
  output logic [0:24] status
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

  localparam int PRESET_COARSE   = `PRESET_K;
  localparam int PRESET_FINE     = `PRESET_F;
  localparam int PRESET_TRIM     = `PRESET_TRIM;
  localparam int PRESET_CAL_DONE = `PRESET_CAL_DONE;

  // Check the preset range
  initial
    if (PRESET_COARSE < 0 || PRESET_COARSE > 31 || PRESET_FINE < 0 || PRESET_FINE > 16
        || PRESET_TRIM < 0 || PRESET_TRIM > 7 || PRESET_CAL_DONE < 0 || PRESET_CAL_DONE > 1)
      $fatal(1, "preset coarse %0d fine %0d trim %0d cal_done %0d out of range", PRESET_COARSE,
             PRESET_FINE, PRESET_TRIM, PRESET_CAL_DONE);

  // Track from the preset code once reset releases
  always @(posedge control[1]) begin
    `DLL_CTRL_PRESET_TRACK(wrapper.core, PRESET_COARSE, PRESET_FINE, PRESET_TRIM,
                           PRESET_CAL_DONE != 0)
    $display("dll_ctrl_preset: tracking from coarse %0d fine %0d trim %0d cal_done %0d at %0t",
             PRESET_COARSE, PRESET_FINE, PRESET_TRIM, PRESET_CAL_DONE, $time);
  end

`endif

endmodule
