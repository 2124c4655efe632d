// Controller preset macros

`ifndef DLL_CTRL_PRESET_SVH
`define DLL_CTRL_PRESET_SVH

// Track from total code 8*coarse + fine
// Measurement and calibration are left finished at trim 4. Lock, the filter counts and the
// lock timer keep their reset values, so lock is declared on the loop's own decisions.
`define DLL_CTRL_PRESET_TRACK(core, coarse, fine) \
  begin \
    core.phase        = core.TRACK; \
    core.code         = {5'((coarse)), 3'((fine))}; \
    core.sel          = 32'hFFFF_FFFF << (coarse); \
    core.fine_th      = 7'((8'd1 << (fine)) - 8'd1); \
    core.meas_arm     = 1'b0; \
    core.fast         = 1'b1; \
    core.seen_early   = 1'b0; \
    core.cal_state    = core.CAL_DONE; \
    core.trim         = 3'd4; \
    core.cal_fail     = 1'b0; \
    core.cal_arm_rise = 1'b0; \
    core.cal_arm_fall = 1'b0; \
  end

// Measure at the next update
// This is the state just after the first update from reset: the entry point with meas_arm
// high, and span_cal armed at trim 4 for the first decision of the trim search.
`define DLL_CTRL_PRESET_MEASURE(core) \
  begin \
    core.phase        = core.LOAD; \
    core.code         = {5'd2, 3'd0}; \
    core.sel          = 32'hFFFF_FFFF << 2; \
    core.fine_th      = 7'd0; \
    core.meas_arm     = 1'b1; \
    core.fast         = 1'b0; \
    core.seen_early   = 1'b0; \
    core.cal_state    = core.CAL_BIT2; \
    core.trim         = 3'd4; \
    core.cal_fail     = 1'b0; \
    core.cal_arm_rise = 1'b1; \
    core.cal_arm_fall = 1'b0; \
  end

`endif
