// Controller preset macros

`ifndef DLL_CTRL_PRESET_SVH
`define DLL_CTRL_PRESET_SVH

// Track from coarse code k and fine code f (0 to 16), total code 8k + f
// Measurement is left finished at the given trim. With calibrated set the calibration is left
// done, so ready rises with lock. Without it the calibration starts at the first lock from
// that trim. Lock, the filter counts and the lock timer keep their reset values, so lock is
// declared on the loop's own decisions.
`define DLL_CTRL_PRESET_TRACK(core, coarse_code, fine_code, trim_value, calibrated) \
  begin \
    core.phase        = core.TRACK; \
    core.coarse       = 5'((coarse_code)); \
    core.sel_code     = 32'hFFFF_FFFF << (coarse_code); \
    core.fine_th_code = 16'((17'd1 << (fine_code)) - 17'd1); \
    core.trim_code    = 3'((trim_value)); \
    core.meas_arm     = 1'b0; \
    core.fast         = 1'b1; \
    core.seen_early   = 1'b0; \
    core.cal_phase    = (calibrated) ? core.CAL_DONE : core.CAL_IDLE; \
    core.cal_step     = 2'd0; \
    core.cal_fail     = 1'b0; \
    core.calibrating  = 1'b0; \
    core.first_late   = 1'b0; \
    core.kept_coarse_high = 3'((4'd1 << ((coarse_code) / 8)) - 4'd1); \
    core.kept_coarse_low  = 7'((8'd1 << ((coarse_code) % 8)) - 8'd1); \
    core.kept_fine        = 4'd0; \
    core.kept_trim    = 3'((trim_value)); \
    core.kept_step    = 2'd0; \
  end

// Measure at the next update
// This is the state just after the first update from reset: the entry point with meas_arm
// high and trim at its middle code, with the calibration still to come.
`define DLL_CTRL_PRESET_MEASURE(core) \
  begin \
    core.phase        = core.LOAD; \
    core.coarse       = 5'd2; \
    core.sel_code     = 32'hFFFF_FFFF << 2; \
    core.fine_th_code = 16'd0; \
    core.trim_code    = 3'd4; \
    core.meas_arm     = 1'b1; \
    core.fast         = 1'b0; \
    core.seen_early   = 1'b0; \
    core.cal_phase    = core.CAL_IDLE; \
    core.cal_step     = 2'd0; \
    core.cal_fail     = 1'b0; \
    core.calibrating  = 1'b0; \
    core.first_late   = 1'b0; \
    core.kept_coarse_high = 3'd0; \
    core.kept_coarse_low  = 7'd3; \
    core.kept_fine        = 4'd0; \
    core.kept_trim    = 3'd4; \
    core.kept_step    = 2'd0; \
  end

`endif
