// Controller smoke bench

`timescale 1ps/1ps

module dll_ctrl_tb;

  localparam int  REF_PS               = 208;
  localparam int  MCD_LOCK_BUDGET      = 128;
  localparam int  FALLBACK_LOCK_BUDGET = 448;
  localparam int  RELOCK_BUDGET        = 48;
  localparam int  GIVE_UP_CYCLES       = 600;
  localparam int  TRACKED_UPDATES      = 60;
  localparam int  RESET_REF_CYCLES     = 10;
  localparam int  STOP_REF_CYCLES      = 4800;
  localparam int  SYNC_PS              = 25;
  localparam int  DIVIDER_DELAY_PS     = 30;
  localparam int  DETECTOR_PS          = 30;
  localparam int  MEAS_DELAY_REF       = 2;
  localparam real TRIM_STEP            = 0.08;
  localparam real SPAN_NOMINAL         = 1.03;
  localparam real ENTRY_LAG            = 40.0;
  localparam int  CAL_GIVE_UP_CYCLES   = 1024;

  // Comparison outcomes
  localparam int  SHORT                = 0;
  localparam int  LONG                 = 1;
  localparam int  WITHIN               = 2;

  // ck_div first rises six falling edges of ref after div8 is released, so that with
  // stop_sync the first update comes about eight ref cycles after reset or restart.
  localparam int  DIVIDER_FIRST_FALLS  = 6;

  typedef enum int {DETECT_PHASE, DETECT_PAIRS} detector_t;

  logic        ref_clk = 1'b0;
  logic        ref_running = 1'b1;
  logic        clk = 1'b0;
  logic        rst_n;
  logic        ck_stop = 1'b0;
  logic        stop_first = 1'b0;
  logic        hold = 1'b0;
  logic        mode_fallback = 1'b0;
  logic        late = 1'b0;
  logic [31:0] meas_q = '0;
  logic [31:0] sel;
  logic [15:0] fine_th;
  logic [2:0]  trim;
  logic        meas_arm;
  logic        lock;
  logic        lock_lost;
  logic        cal_done;
  logic        cal_fail;
  logic        ready;

  dll_ctrl dut (.*);

  // Lock point and clock period of the plant, in fine LSB of the untrimmed line
  real       balance;
  real       period;
  real       span_untrimmed;
  detector_t detector;
  int        measure_count;

  int  line_coarse = 2;
  int  divider_count = 0;
  bit  divider_level = 1'b0;
  int  ref_count = 0;
  int  update_count = 0;
  int  reset_release = 0;
  bit  trace = 1'b0;
  int  passed = 0;
  int  failed = 0;

  // Case results
  string detail;
  bit    ok;

  function automatic real span(input logic [2:0] code);
    return span_untrimmed * (1.0 - TRIM_STEP * (real'(int'(code)) - 4.0));
  endfunction

  function automatic int sel_coarse();
    int coarse;
    coarse = 0;
    while (coarse < 32 && !sel[coarse])
      coarse++;
    return coarse;
  endfunction

  function automatic int total_code();
    return 8 * sel_coarse() + $countones(fine_th);
  endfunction

  // Delay of the present line codes, in coarse eighths
  function automatic real line_delay();
    return 8.0 * real'(sel_coarse()) + real'($countones(fine_th)) * span(trim);
  endfunction

  // Phase of fb against the nearest reference edge, positive when fb lags
  function automatic real phase_lag(input real delay);
    real lag;
    lag = delay - balance;
    while (lag > period / 2.0)
      lag = lag - period;
    while (lag <= -period / 2.0)
      lag = lag + period;
    return lag;
  endfunction

  // Present codes within one fine step of the lock point at the present trim
  function automatic bit near_balance();
    real distance;
    distance = line_delay() - balance;
    return distance <= span(trim) + 1.0e-6 && -distance <= span(trim) + 1.0e-6;
  endfunction

  function automatic bit outputs_valid();
    int coarse;
    coarse = sel_coarse();
    return (coarse < 32) && (sel === 32'hFFFF_FFFF << coarse) && ($countones(fine_th) <= 16)
           && (fine_th === 16'((17'd1 << $countones(fine_th)) - 17'd1));
  endfunction

  // Outcomes a comparison at a trim can give, one bit each
  // The excess of the coarse step over eight fine steps reads short above rS, long below
  // (r - 1)S and within between, with r the place of the lock point between its pair.
  function automatic int possible_outcomes(input int trim_code);
    real excess;
    real step;
    step   = span(3'(trim_code));
    excess = 8.0 - 8.0 * step;
    possible_outcomes = 0;
    if (excess > -1.0e-6)
      possible_outcomes = possible_outcomes | (1 << SHORT);
    if (excess < 1.0e-6)
      possible_outcomes = possible_outcomes | (1 << LONG);
    if (excess > -step - 1.0e-6 && excess < step + 1.0e-6)
      possible_outcomes = possible_outcomes | (1 << WITHIN);
  endfunction

  // Whether some run of possible outcomes ends the search on a trim and cal_fail
  function automatic bit search_can_end(input int end_trim, input logic end_fail);
    int combination;
    int trim_code;
    int step;
    int outcome;
    bit failed;
    bit over;
    bit valid;
    bit found;
    found = 1'b0;
    for (int c = 0; c < 81; c++) begin
      combination = c;
      trim_code   = 4;
      step        = 0;
      failed      = 1'b0;
      over        = 1'b0;
      valid       = 1'b1;
      for (int n = 0; n < 4; n++)
        if (!over) begin
          outcome     = combination % 3;
          combination = combination / 3;
          if (((possible_outcomes(trim_code) >> outcome) & 1) == 0)
            valid = 1'b0;
          over = 1'b1;
          if (outcome != WITHIN && step == 0) begin
            trim_code = trim_code + (outcome == SHORT ? -2 : 2);
            step      = 1;
            over      = 1'b0;
          end else if (outcome != WITHIN && step == 1) begin
            trim_code = trim_code + (outcome == SHORT ? -1 : 1);
            step      = 2;
            over      = 1'b0;
          end else if (outcome == SHORT && step == 2) begin
            over      = (trim_code != 1);
            step      = 3;
            trim_code = trim_code - 1;
          end else if (outcome == LONG && step == 2) begin
            failed = (trim_code == 7);
          end else if (outcome == SHORT) begin
            failed = 1'b1;
          end
        end
      if (valid && trim_code == end_trim && failed == end_fail)
        found = 1'b1;
    end
    return found;
  endfunction

  // Run the reference clock, stopping low
  initial
    forever begin
      #(REF_PS / 2);
      if (ref_running || ref_clk)
        ref_clk = ~ref_clk;
    end

  always @(posedge ref_clk)
    ref_count <= ref_count + 1;

  // Synchronize reset and ck_stop on ref
  always @(posedge ref_clk) begin
    stop_first <= #(SYNC_PS) ck_stop || !rst_n;
    hold       <= #(SYNC_PS) stop_first;
  end

  // Divide by eight on the falling edge of ref, reset only while ck_div is low
  always @(negedge ref_clk) begin
    if (hold && !divider_level) begin
      divider_count = 0;
    end else begin
      divider_count = divider_count + 1;
    end
    divider_level = (divider_count >= DIVIDER_FIRST_FALLS)
                    && ((divider_count - DIVIDER_FIRST_FALLS) % 8 < 4);
    clk <= #(DIVIDER_DELAY_PS) divider_level;
  end

  always @(posedge clk)
    update_count <= update_count + 1;

  // Walk the line's coarse code two elements a cycle
  // Each element takes its new select on the first edge it sees, so a long load reaches
  // the line's exit over several cycles.
  always @(posedge ref_clk)
    if (sel_coarse() > line_coarse + 2)
      line_coarse <= line_coarse + 2;
    else if (sel_coarse() < line_coarse - 2)
      line_coarse <= line_coarse - 2;
    else
      line_coarse <= sel_coarse();

  // Retime the phase decision on the reference
  always @(posedge ref_clk)
    if (detector == DETECT_PAIRS)
      late <= #(DETECTOR_PS) ((update_count / 2) % 2 == 1);
    else
      late <= #(DETECTOR_PS)
              (phase_lag(8.0 * line_coarse + $countones(fine_th) * span(trim)) > 0.0);

  // Measure a fixed count a little after arming
  always @(posedge meas_arm) begin
    repeat (MEAS_DELAY_REF) @(posedge ref_clk);
    meas_q <= ~(32'hFFFF_FFFF << measure_count);
  end

  // Print each update
  always @(posedge clk) begin
    #1;
    if (trace)
      $display("  update %0d ref %0d: phase %s code %0d (%0d,%0d) late %b trim %0d cal %s lock %b lost %b",
               update_count, ref_count, dut.phase.name(), total_code(), sel_coarse(),
               $countones(fine_th), late, trim, dut.cal_phase.name(), lock, lock_lost);
  end

  task automatic fail(input string message);
    ok     = 1'b0;
    detail = {detail, " ", message, ";"};
  endtask

  task automatic report(input string name, input string figures);
    if (ok)
      passed++;
    else
      failed++;
    $display("%-40s %s  %s%s", name, ok ? "pass" : "FAIL", figures, detail);
  endtask

  // Set up the plant for one case
  task automatic plant(input real lock_point, input real entry_lag, input int count,
                       input real untrimmed, input detector_t kind);
    balance        = lock_point;
    period         = lock_point - 16.0 + entry_lag;
    measure_count  = count;
    span_untrimmed = untrimmed;
    detector       = kind;
  endtask

  // Reset with the divider stopped and check the entry point
  task automatic reset_controller(input bit fallback);
    rst_n              = 1'b0;
    mode_fallback      = fallback;
    meas_q             = '0;
    repeat (RESET_REF_CYCLES) @(posedge ref_clk);
    #(REF_PS / 4);
    if (!outputs_valid() || total_code() != 16 || trim !== 3'd4 || meas_arm !== 1'b0
        || lock !== 1'b0 || lock_lost !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0
        || ready !== 1'b0)
      fail("reset state wrong");
    rst_n         = 1'b1;
    reset_release = ref_count;
  endtask

  // Wait for lock, checking codes on every reference edge
  task automatic wait_lock(output int lock_ref);
    int start;
    start    = ref_count;
    lock_ref = -1;
    while (ref_count - start < GIVE_UP_CYCLES) begin
      @(posedge ref_clk);
      if (lock === 1'b1) begin
        lock_ref = ref_count;
        break;
      end
      if (!outputs_valid()) begin
        fail("invalid code");
        break;
      end
      if (sel_coarse() < 2 || sel_coarse() > 29) begin
        fail($sformatf("code %0d outside coarse 2 to 29 in acquisition", total_code()));
        break;
      end
    end
  endtask

  // Wait for ready after lock, checking codes on every reference edge
  task automatic wait_ready(output int ready_ref);
    int start;
    start     = ref_count;
    ready_ref = -1;
    while (ref_count - start < CAL_GIVE_UP_CYCLES) begin
      @(posedge ref_clk);
      if (ready === 1'b1) begin
        ready_ref = ref_count;
        break;
      end
      if (!outputs_valid()) begin
        fail("invalid code");
        break;
      end
    end
    if (ready_ref < 0)
      fail("no ready after lock");
  endtask

  // Hold the code on the lock point for a number of updates
  task automatic track(input int updates, input logic lost);
    bit held;
    held = 1'b1;
    repeat (updates) begin
      @(posedge clk);
      #1;
      if (!outputs_valid() || lock !== 1'b1 || ready !== 1'b1 || lock_lost !== lost
          || !near_balance())
        held = 1'b0;
    end
    if (!held)
      fail($sformatf("lost the lock point, code %0d", total_code()));
  endtask

  // Check the trim search against the outcomes that the span allows
  task automatic check_calibration();
    if (cal_done !== 1'b1 || !search_can_end(int'(trim), cal_fail))
      fail($sformatf("trim %0d cal_fail %b cal_done %b not an end of the search", trim, cal_fail,
                     cal_done));
  endtask

  // Start in measure-controlled mode and check the first four updates
  task automatic mcd_start(input real lock_point, input int count, input real untrimmed,
                           input detector_t kind);
    int codes[4];
    int load;
    load = 8 * (2 + count) + 4;
    plant(lock_point, ENTRY_LAG, count, untrimmed, kind);
    reset_controller(1'b0);
    for (int u = 0; u < 4; u++) begin
      @(posedge clk);
      #1;
      codes[u] = total_code();
      if (u == 0 && meas_arm !== 1'b1)
        fail("meas_arm low after update 1");
      if (u == 1 && meas_arm !== 1'b0)
        fail("meas_arm high after update 2");
    end
    if (codes[0] != 16 || codes[1] != load || codes[2] != load
        || (kind == DETECT_PHASE && codes[3] == load))
      fail($sformatf("codes %0d %0d %0d %0d over updates 1 to 4, load %0d", codes[0], codes[1],
                     codes[2], codes[3], load));
  endtask

  // Lock in measure-controlled mode and track
  task automatic mcd_case(input string name, input real lock_point, input int count,
                          input real untrimmed);
    int lock_ref;
    int lock_cycles;
    int ready_ref;
    ok        = 1'b1;
    detail    = "";
    ready_ref = -1;
    mcd_start(lock_point, count, untrimmed, DETECT_PHASE);
    wait_lock(lock_ref);
    lock_cycles = (lock_ref < 0) ? -1 : lock_ref - reset_release;
    if (lock_cycles < 0 || lock_cycles > MCD_LOCK_BUDGET)
      fail($sformatf("lock at %0d ref cycles", lock_cycles));
    if (lock_ref >= 0)
      wait_ready(ready_ref);
    if (ready_ref >= 0) begin
      track(TRACKED_UPDATES, 1'b0);
      check_calibration();
    end
    report(name, $sformatf("load %0d, residual %+0.1f, lock %0d ref cycles, %s",
                           8 * (2 + count) + 4, lock_point - real'(8 * (2 + count) + 4),
                           lock_cycles, $sformatf("ready %0d later, trim %0d%s",
                                                  ready_ref - lock_ref, trim,
                                                  cal_fail ? " cal_fail" : "")));
  endtask

  // Lock in fallback mode and track
  task automatic fallback_case(input string name, input real lock_point, input real entry_lag);
    int    lock_ref;
    int    lock_cycles;
    int    previous;
    int    back_from;
    int    expected_back;
    int    ready_ref;
    bit    seen_early;
    string first;

    ok     = 1'b1;
    detail = "";
    plant(lock_point, entry_lag, 0, SPAN_NOMINAL, DETECT_PHASE);
    first = (phase_lag(16.0) > 0.0) ? "late" : "early";

    // Find where the coarse walk should stop
    seen_early    = 1'b0;
    expected_back = -1;
    for (int coarse = 2; coarse <= 29 && expected_back < 0; coarse++)
      if (phase_lag(8.0 * coarse) <= 0.0)
        seen_early = 1'b1;
      else if (seen_early)
        expected_back = coarse;

    // Follow the coarse walk until the fine walk begins
    // With no late after an early up to coarse 29, the fine walk starts there two codes up.
    reset_controller(1'b1);
    previous  = 16;
    back_from = -1;
    for (int u = 0; u < 40 && back_from < 0; u++) begin
      @(posedge clk);
      #1;
      if (total_code() != previous + 8)
        back_from = previous / 8;
      previous = total_code();
    end
    if (expected_back < 0 && (back_from != 29 || total_code() != 8 * 29 + 2))
      fail($sformatf("walk left coarse %0d for code %0d, expected coarse 29 for code %0d",
                     back_from, total_code(), 8 * 29 + 2));
    else if (expected_back >= 0 && (back_from != expected_back
                                    || total_code() != 8 * (expected_back - 1)))
      fail($sformatf("walk left coarse %0d for code %0d, expected coarse %0d for code %0d",
                     back_from, total_code(), expected_back, 8 * (expected_back - 1)));

    wait_lock(lock_ref);
    lock_cycles = (lock_ref < 0) ? -1 : lock_ref - reset_release;
    if (lock_cycles < 0 || lock_cycles > FALLBACK_LOCK_BUDGET) begin
      fail($sformatf("lock at %0d ref cycles", lock_cycles));
    end else begin
      wait_ready(ready_ref);
      track(TRACKED_UPDATES, 1'b0);
      check_calibration();
    end
    report(name, $sformatf("first decision %s, fine walk from coarse %0d, lock %0d ref cycles",
                           first, back_from, lock_cycles));
  endtask

  // Stop the clock at one ref phase of ck_div and relock
  task automatic stop_case(input int stop_phase);
    int lock_ref;
    int ready_ref;
    int restart;
    int held_code;
    int previous;
    int relock_cycles;
    int frozen_updates;

    ok     = 1'b1;
    detail = "";
    mcd_start(8.0 * 9 + 3.5, 7, SPAN_NOMINAL, DETECT_PHASE);
    wait_lock(lock_ref);
    if (lock_ref < 0) begin
      fail("no lock before the stop");
    end else begin
      wait_ready(ready_ref);
      track(12, 1'b0);
    end

    // Raise ck_stop a number of ref cycles after ck_div rises
    @(posedge clk);
    repeat (stop_phase) @(posedge ref_clk);
    #(REF_PS / 8);
    ck_stop = 1'b1;
    @(posedge hold);
    #1;
    if (lock !== 1'b0)
      fail("hold left lock set");
    held_code = total_code();

    // Stop ref once the divider is held
    while (!(hold && !divider_level && divider_count == 0))
      @(negedge ref_clk);
    #(REF_PS / 4);
    ref_running = 1'b0;
    #(STOP_REF_CYCLES * REF_PS);
    if (total_code() != held_code || !outputs_valid())
      fail("codes moved during the stop");
    if (lock !== 1'b0 || cal_done !== 1'b1)
      fail("lock set or cal_done low during the stop");

    // Restart and count from the first reference edge
    ck_stop     = 1'b0;
    ref_running = 1'b1;
    @(posedge ref_clk);
    restart        = ref_count;
    previous       = held_code;
    relock_cycles  = -1;
    frozen_updates = 0;
    while (ref_count - restart < GIVE_UP_CYCLES) begin
      @(posedge clk);
      #1;
      if (total_code() == previous)
        frozen_updates++;
      previous = total_code();
      if (lock === 1'b1) begin
        relock_cycles = ref_count - restart;
        break;
      end
    end
    if (frozen_updates != 0)
      fail($sformatf("filter on before relock, %0d updates without a move", frozen_updates));
    if (relock_cycles < 0 || relock_cycles > RELOCK_BUDGET || lock_lost !== 1'b0)
      fail($sformatf("relock at %0d ref cycles", relock_cycles));
    else
      track(TRACKED_UPDATES, 1'b0);
    report($sformatf("clock stop at ref phase %0d of ck_div", stop_phase),
           $sformatf("held code %0d, relock %0d ref cycles", held_code, relock_cycles));
  endtask

  // Step the lock point after lock so that the filter drifts
  task automatic drift_case(input real lock_step);
    int lock_ref;
    int ready_ref;
    int run;
    int direction;
    int previous;
    int dropped_run;
    ok     = 1'b1;
    detail = "";
    mcd_start(8.0 * 9 + 3.5, 7, SPAN_NOMINAL, DETECT_PHASE);
    wait_lock(lock_ref);
    wait_ready(ready_ref);

    // Count filtered moves in one direction, from ready through the step
    previous    = total_code();
    run         = 0;
    direction   = 0;
    dropped_run = -1;
    for (int u = 0; u < 60; u++) begin
      if (u == 12)
        balance = balance + lock_step;
      @(posedge clk);
      #1;
      if (lock !== 1'b1) begin
        dropped_run = run + ((total_code() - previous) * direction > 0 ? 1 : 0);
        break;
      end
      if (total_code() != previous) begin
        run       = ((total_code() - previous) * direction > 0) ? run + 1 : 1;
        direction = total_code() - previous;
      end
      if (u < 12 && !near_balance())
        fail("left the lock point before the step");
      previous = total_code();
    end
    if (dropped_run != 4 || lock_lost !== 1'b1)
      fail($sformatf("lock dropped after %0d filtered moves in one direction, lock_lost %b",
                     dropped_run, lock_lost));
    wait_lock(lock_ref);
    if (lock_ref < 0)
      fail("no relock after the drift");
    else
      track(TRACKED_UPDATES, 1'b1);
    report($sformatf("drift of %+0.0f LSB after ready", lock_step),
           $sformatf("dropped on filtered move %0d in one direction, relocked at code %0d",
                     dropped_run, total_code()));
  endtask

  // Feed decisions in pairs, which never show four alternations
  task automatic timeout_case();
    int lost_update;
    int first_update;
    ok     = 1'b1;
    detail = "";
    first_update = update_count;
    mcd_start(8.0 * 9 + 3.5, 7, SPAN_NOMINAL, DETECT_PAIRS);
    lost_update = -1;
    repeat (80) begin
      @(posedge clk);
      #1;
      if (lock === 1'b1)
        fail("locked on paired decisions");
      if (lock_lost === 1'b1 && lost_update < 0)
        lost_update = update_count - first_update;
    end
    if (lost_update != 56)
      fail($sformatf("lock_lost at update %0d", lost_update));
    report("time-out on paired decisions", $sformatf("lock_lost at update %0d", lost_update));
  endtask

  // Put the lock point beyond the line so that the code pins at its bound
  task automatic pinned_case(input string name, input bit fallback, input real lock_point,
                             input real entry_lag, input int bound);
    int lost_update;
    int first_update;
    ok     = 1'b1;
    detail = "";
    if (fallback) begin
      plant(lock_point, entry_lag, 0, SPAN_NOMINAL, DETECT_PHASE);
      reset_controller(1'b1);
    end else begin
      mcd_start(lock_point, 27, SPAN_NOMINAL, DETECT_PHASE);
    end
    first_update = update_count;
    lost_update  = -1;
    repeat (60) begin
      @(posedge clk);
      #1;
      if (lock === 1'b1)
        fail("locked beyond the line");
      if (total_code() > bound)
        fail($sformatf("code %0d past the bound", total_code()));
      if (lock_lost === 1'b1 && lost_update < 0)
        lost_update = update_count - first_update;
    end
    if (lost_update < 0 || lost_update >= 50 || total_code() != bound)
      fail($sformatf("lock_lost at update %0d, code %0d", lost_update, total_code()));
    report(name, $sformatf("lock_lost %0d updates after the checks began, code %0d", lost_update,
                           total_code()));
  endtask

  // Upset sel after lock and check that it is reloaded
  task automatic sel_upset_case(input logic [31:0] upset);
    int lock_ref;
    int ready_ref;
    int code;
    ok     = 1'b1;
    detail = "";
    mcd_start(8.0 * 13 + 5.5, 11, SPAN_NOMINAL, DETECT_PHASE);
    wait_lock(lock_ref);
    wait_ready(ready_ref);
    track(6, 1'b0);
    @(negedge clk);
    dut.sel_code = upset;
    @(posedge clk);
    #1;
    code = 8 * int'(dut.coarse) + $countones(fine_th);
    if (!outputs_valid() || total_code() != code)
      fail($sformatf("sel %h after one update", sel));
    track(12, 1'b0);
    report($sformatf("sel upset to %h", upset), $sformatf("reloaded to %h", sel));
  endtask

  initial begin
    static int residuals[6] = '{0, 4, 12, -12, 14, -14};
    static int lock_coarse[6] = '{4, 9, 13, 16, 22, 27};

    if ($test$plusargs("trace"))
      trace = 1'b1;
    plant(100.5, ENTRY_LAG, 10, SPAN_NOMINAL, DETECT_PHASE);
    $display("dll_ctrl_tb: controller smoke bench, lock budgets %0d, %0d and %0d ref cycles",
             MCD_LOCK_BUDGET, FALLBACK_LOCK_BUDGET, RELOCK_BUDGET);

    // Sweep the residual over one coarse step at several lock codes
    $display("dll_ctrl_tb: measure-controlled start, count exact");
    foreach (lock_coarse[i])
      for (int fine = 0; fine < 8; fine++)
        mcd_case($sformatf("lock point %0d.5", 8 * lock_coarse[i] + fine),
                 8.0 * lock_coarse[i] + fine + 0.5, lock_coarse[i] - 2, SPAN_NOMINAL);

    // Load with the count off by up to two steps
    $display("dll_ctrl_tb: measure-controlled start, residuals");
    foreach (residuals[i])
      mcd_case($sformatf("residual %0d", residuals[i]), 8.0 * 11 + 4 + residuals[i] + 0.5, 9,
               SPAN_NOMINAL);

    // Walk from the entry point with the first decision late and early
    $display("dll_ctrl_tb: fallback start");
    fallback_case("fallback to coarse 9, late first", 8.0 * 9 + 3.5, 30.0);
    fallback_case("fallback to coarse 9, early first", 8.0 * 9 + 3.5, 60.0);
    fallback_case("fallback to coarse 4, early first", 8.0 * 4 + 3.5, 70.0);
    fallback_case("fallback to coarse 16, late first", 8.0 * 16 + 5.5, 50.0);
    fallback_case("fallback to coarse 27, late first", 8.0 * 27 + 4.5, 40.0);
    fallback_case("fallback to coarse 29, late first", 8.0 * 29 + 5.5, 40.0);

    // Calibrate spans near the ends of trim and past them
    $display("dll_ctrl_tb: trim calibration");
    mcd_case("calibration of span 0.78, near trim 0", 8.0 * 9 + 3.5, 7, 0.78);
    mcd_case("calibration of span 1.20, near trim 6", 8.0 * 9 + 3.5, 7, 1.20);
    mcd_case("calibration fails, span short", 8.0 * 9 + 3.5, 7, 0.70);
    mcd_case("calibration fails, span long", 8.0 * 9 + 3.5, 7, 1.40);

    // Stop the clock at each ref phase of ck_div
    $display("dll_ctrl_tb: clock stop and restart");
    for (int phase = 0; phase < 8; phase++)
      stop_case(phase);

    // Lose lock by drift, time-out and a pinned code
    $display("dll_ctrl_tb: loss of lock");
    drift_case(12.0);
    drift_case(-12.0);
    timeout_case();
    pinned_case("measure-controlled pinned at code 248", 1'b0, 260.5, ENTRY_LAG, 248);
    pinned_case("fallback pinned at code 248", 1'b1, 260.5, ENTRY_LAG, 248);
    pinned_case("fallback with no early, pinned at coarse 29", 1'b1, 506.0, 10.0, 8 * 29);

    // Upset the exit register
    $display("dll_ctrl_tb: exit register check");
    sel_upset_case(32'h0000_0000);
    sel_upset_case(32'hFFFF_0F00);

    $display("dll_ctrl_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "dll_ctrl_tb failed");
    $finish;
  end

endmodule
