// Phase-step bench

`timescale 1ps/1fs

`include "dll_ctrl_preset.svh"

module dll_step_tb;

  logic       lock;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       lock_lost;
  logic       cal_done;
  logic       cal_fail;
  logic       ready;
  logic [2:0] trim;
  /* verilator lint_on UNUSEDSIGNAL */
  int         code;
  real        phase_error_ps;
  int         dqs_rises;
  int         edge_cycle;
  int         ref_cycles;

  dll_model model (.*);

  string params_path;
  real   period_ps;
  int    preset_code;
  int    preset_trim;
  bit    calibrate;
  int    cycles;
  int    reset_cycles;
  int    update_cycle;

  // Preset the controller as reset releases, at the given trim
  // With +calibrate the calibration starts from that trim at the first lock.
  always @(posedge model.rst_n)
    `DLL_CTRL_PRESET_TRACK(model.core, preset_code / 8, preset_code % 8, preset_trim, !calibrate)

  // Report every dqs_out edge, update and the rise of lock
  always @(dqs_rises)
    $display("edge %0d %0.4f", edge_cycle, phase_error_ps);

  always @(posedge model.ck_div)
    update_cycle = ref_cycles - 1;

  always @(negedge model.ck_div)
    $display("update %0d %0d", update_cycle, code);

  always @(posedge lock)
    $display("lock %0d", ref_cycles - 1);

  always @(posedge ready)
    $display("ready %0d %0d %0d", ref_cycles - 1, trim, cal_fail);

  initial begin
    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("period_ps=%f", period_ps)
        || !$value$plusargs("preset_code=%d", preset_code) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("reset_cycles=%d", reset_cycles))
      $fatal(1, "dll_step_tb: needs +params, +period_ps, +preset_code, +cycles and +reset_cycles");
    if (!$value$plusargs("preset_trim=%d", preset_trim))
      preset_trim = 4;
    calibrate = $test$plusargs("calibrate");
    if (preset_code < 0 || preset_code > 255 || preset_trim < 0 || preset_trim > 7)
      $fatal(1, "dll_step_tb: preset code %0d trim %0d out of range", preset_code, preset_trim);

    // Hold reset from the first pad crossing, cycle 0, to crossing reset_cycles
    model.load_params(params_path);
    model.set_period(period_ps);
    #(period_ps);
    model.start_clock();
    wait (ref_cycles == reset_cycles + 1);
    model.set_rst_n(1'b1);

    // Track until the last cycle
    wait (ref_cycles == reset_cycles + cycles + 1);
    $display("ref_cycles = %0d", ref_cycles);
    $display("assertion_failures = %0d", model.assertion_failures);
    $display("done");
    $finish;
  end

endmodule
