// Lock-time figure bench

`timescale 1ps/1fs

module dll_figures_tb;

  localparam real STOP_PS       = 1.0e6;
  localparam int  SETTLE_CYCLES = 48;
  localparam int  RESET_CYCLES  = 8;
  localparam int  STOP_CYCLES   = 4;
  localparam int  UPDATE_CYCLES = 16;

  logic       lock;
  logic       ready;
  int         ref_cycles;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       lock_lost;
  logic       cal_done;
  logic       cal_fail;
  logic [2:0] trim;
  int         code;
  real        phase_error_ps;
  int         dqs_rises;
  int         edge_cycle;
  /* verilator lint_on UNUSEDSIGNAL */

  dll_model model (.*);

  string params_path;
  real   period_ps;
  int    starts;
  /* verilator lint_off UNUSEDSIGNAL */
  int    seed;
  /* verilator lint_on UNUSEDSIGNAL */
  int    cap;
  real   lock_ps;
  real   ready_ps;
  int    cal_worst;
  bit    cal_missed;

  // Draw a fraction of a period from the fixed seed
  function automatic real fraction();
    return real'($random(seed) & 32'h7FFF_FFFF) / 2147483648.0;
  endfunction

  always @(posedge lock)
    lock_ps = $realtime;

  always @(posedge ready)
    ready_ps = $realtime;

  // Wait for lock, at most cap reference cycles, and count the cycles since from_ps
  task automatic wait_lock(input real from_ps, output int cycles);
    int waited;
    waited = 0;
    while (!lock && waited < cap) begin
      @(ref_cycles or posedge lock);
      if (!lock)
        waited++;
    end
    if (lock)
      cycles = int'($ceil((lock_ps - from_ps) / period_ps));
    else
      cycles = -1;
  endtask

  // Wait for ready after a lock, at most cap reference cycles, and count the cycles from lock
  task automatic wait_ready(output int cycles);
    int waited;
    waited = 0;
    while (!ready && waited < cap) begin
      @(ref_cycles or posedge ready);
      if (!ready)
        waited++;
    end
    if (ready)
      cycles = int'($ceil((ready_ps - lock_ps) / period_ps));
    else
      cycles = -1;
  endtask

  // Wait for the next controller update, at most UPDATE_CYCLES reference cycles
  task automatic wait_update(output bit seen);
    int   waited;
    logic was_high;
    waited = 0;
    seen   = 1'b0;
    while (!seen && waited < UPDATE_CYCLES) begin
      was_high = model.ck_div;
      @(posedge model.ck_div or ref_cycles);
      if (model.ck_div && !was_high)
        seen = 1'b1;
      else
        waited++;
    end
  endtask

  // Reset at a drawn ref phase of ck_div and release at a drawn instant
  task automatic reset_start(input int index, input bit fallback, output int cycles);
    real release_ps;
    bit  seen;
    if (model.rst_n) begin
      wait_update(seen);
      if (seen)
        repeat (index % 8)
          @(posedge model.ref_clk);
      #(fraction() * period_ps);
    end
    model.set_mode_fallback(fallback);
    model.set_rst_n(1'b0);
    repeat (RESET_CYCLES)
      @(ref_cycles);
    #(fraction() * period_ps);
    release_ps = $realtime;
    model.set_rst_n(1'b1);
    wait_lock(release_ps, cycles);
  endtask

  // Stop the clock for 1 us with ck_stop landing at a drawn ref phase of ck_div
  task automatic stop_start(input int index, output int cycles);
    real first_ps;
    bit  seen;
    wait_update(seen);
    if (!seen) begin
      $display("dll_figures_tb: no controller update before the clock stop");
      cycles = -1;
      return;
    end
    repeat (index % 8)
      @(posedge model.ref_clk);
    #(fraction() * period_ps);
    model.set_ck_stop(1'b1);
    repeat (STOP_CYCLES)
      @(posedge model.ref_clk);
    #(fraction() * period_ps);
    model.stop_clock();
    #(STOP_PS + fraction() * period_ps);
    first_ps = $realtime;
    model.start_clock();
    #(fraction() * period_ps);
    model.set_ck_stop(1'b0);
    wait_lock(first_ps, cycles);
  endtask

  // Lock in measure-controlled mode, calibrate and hold ready for a filter period
  task automatic settle_locked();
    int cycles;
    int calibration;
    reset_start(0, 1'b0, cycles);
    if (cycles < 0)
      $display("dll_figures_tb: no lock before the clock stop");
    wait_ready(calibration);
    if (calibration < 0)
      $display("dll_figures_tb: no ready before the clock stop");
    repeat (SETTLE_CYCLES)
      @(ref_cycles);
  endtask

  // Run one mode over every start and report the worst
  // A reset start also waits for ready and counts its calibration.
  task automatic run_mode(input string name, input int mode);
    int cycles;
    int calibration;
    int worst;
    bit missed;
    worst  = 0;
    missed = 1'b0;
    if (mode == 2)
      settle_locked();
    for (int index = 0; index < starts; index++) begin
      if (mode == 2 && !ready)
        settle_locked();
      if (mode == 2)
        stop_start(index, cycles);
      else
        reset_start(index, mode == 1, cycles);

      if (cycles < 0) begin
        missed = 1'b1;
        $display("start %s %0d none", name, index);
      end else begin
        if (cycles > worst)
          worst = cycles;
        $display("start %s %0d %0d", name, index, cycles);
      end

      // Time the calibration of a reset start
      if (mode != 2 && cycles >= 0) begin
        wait_ready(calibration);
        if (calibration < 0) begin
          cal_missed = 1'b1;
          $display("start cal_cycles %0d none", index);
        end else begin
          if (calibration > cal_worst)
            cal_worst = calibration;
          $display("start cal_cycles %0d %0d", index, calibration);
        end
      end
      $fflush;

      // Hold lock for a filter period so the lock check sees it
      if (lock)
        repeat (SETTLE_CYCLES)
          @(ref_cycles);
    end
    if (missed)
      $display("figure %s = none", name);
    else
      $display("figure %s = %0d", name, worst);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("period_ps=%f", period_ps)
        || !$value$plusargs("starts=%d", starts) || !$value$plusargs("seed=%d", seed)
        || !$value$plusargs("cap=%d", cap))
      $fatal(1, "dll_figures_tb: needs +params, +period_ps, +starts, +seed and +cap");

    // Start the clock with the controller in reset
    model.load_params(params_path);
    model.set_period(period_ps);
    #(fraction() * period_ps);
    model.start_clock();

    cal_worst  = 0;
    cal_missed = 1'b0;
    run_mode("mcd_lock_cycles", 0);
    run_mode("fallback_lock_cycles", 1);
    run_mode("relock_cycles", 2);
    if (cal_missed)
      $display("figure cal_cycles = none");
    else
      $display("figure cal_cycles = %0d", cal_worst);

    $display("ref_cycles = %0d", ref_cycles);
    $display("assertion_failures = %0d", model.assertion_failures);
    $display("done");
    $finish;
  end

endmodule
