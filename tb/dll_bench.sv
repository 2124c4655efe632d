// Controller bench around the model

`timescale 1ps/1fs

`include "dll_ctrl_preset.svh"

module dll_bench;

  // Limits, in reference cycles
  localparam int MCD_LOCK_LIMIT      = 128;
  localparam int FALLBACK_LOCK_LIMIT = 448;
  localparam int RELOCK_LIMIT        = 48;
  localparam int ACQUIRE_LIMIT       = 448;
  localparam int NO_LOCK_UPDATES     = 56;

  // Run lengths, in reference cycles unless named otherwise
  localparam int  RESET_CYCLES        = 8;
  localparam int  CAP_CYCLES          = 1024;
  localparam int  HOLD_CYCLES         = 96;
  localparam int  STOP_CYCLES         = 4;
  localparam real STOP_PS             = 1.0e6;
  localparam int  WATCHDOG            = 200000;
  localparam int  MAX_UPDATES         = 4096;
  localparam int  DRIFT_UPDATES       = 40;
  localparam int  STEP_UPDATES        = 24;
  localparam int  PINNED_UPDATES      = 80;
  localparam int  FILTER_WAIT_UPDATES = 12;
  localparam int  LISTED_UPDATES      = 12;
  localparam int  SEED                = 20251;
  localparam int  CAL_CYCLES          = 1024;
  localparam int  SLOW_DRIFT_CYCLES   = 480;
  localparam int  COMPARISONS         = 8;

  // Frequencies of the specification's range
  localparam real PERIOD_3G2 = 1.0e12 / 3.2e9;
  localparam real PERIOD_4G0 = 1.0e12 / 4.0e9;
  localparam real PERIOD_4G8 = 1.0e12 / 4.8e9;

  // A pad period whose lock point at N = 1 lies past the line's end
  localparam real PERIOD_BEYOND = 700.0;

  // Total codes during acquisition, coarse 2 fine 0 to coarse 29 fine 16
  localparam int CODE_LOW  = 16;
  localparam int CODE_HIGH = 248;

  // Comparison outcomes
  localparam int SHORT  = 0;
  localparam int LONG   = 1;
  localparam int WITHIN = 2;

  logic       lock;
  logic       lock_lost;
  logic       cal_done;
  logic       cal_fail;
  logic       ready;
  logic [2:0] trim;
  int         code;
  real        phase_error_ps;
  int         dqs_rises;
  /* verilator lint_off UNUSEDSIGNAL */
  int         edge_cycle;
  /* verilator lint_on UNUSEDSIGNAL */
  int         ref_cycles;

  dll_model model (.*);

  string params_path;
  string ff_params_path;
  int    seed;
  bit    trace;
  real   period;

  // Tally
  int cases;
  int failures;

  // Case state
  string case_name;
  string misses;
  int    case_failures;
  int    assertions_before;

  // Record since the last reset release, one entry an update
  real  release_ps;
  real  lock_ps;
  real  lock_drop_ps;
  real  lost_ps;
  int   updates;
  int   lock_update;
  int   first_track;
  logic read_late [MAX_UPDATES];
  int   code_after [MAX_UPDATES];
  int   acquire_low;
  int   acquire_high;

  // Record of a held lock
  bit  holding;
  int  held_low;
  int  held_high;
  real worst_error_ps;
  int  held_edges;

  // First decisions met by the mode cases, indexed by the decision
  logic first_fallback [2];
  logic first_mcd [2];

  // Fine steps of the parameter file, put back after a calibration case
  real saved_step_ps [8];

  // Comparisons read by the calibration since the last reset release
  int   comparisons;
  int   compare_trim [COMPARISONS];
  bit   compare_above [COMPARISONS];
  int   compare_outcome [COMPARISONS];
  int   compare_coarse [COMPARISONS];
  int   compare_fine [COMPARISONS];
  real  ready_ps;

  // Preset of the next reset release, coarse and fine, or none
  bit   preset_armed;
  int   preset_coarse;
  int   preset_fine;

  // Draw a fraction of a period from the fixed seed
  function automatic real fraction();
    return real'($random(seed) & 32'h7FFF_FFFF) / 2147483648.0;
  endfunction

  // Line delay at a total code and trim, as the model builds it
  function automatic real line_ps(input int total, input int trim_code);
    return model.params.line_entry_ps + real'(total / 8 - 2) * model.params.coarse_step_ps
           + model.params.fine_zero_ps[trim_code]
           + real'(total % 8) * model.params.fine_step_ps[trim_code];
  endfunction

  // Line delay at which the detector balances, N periods round the loop
  function automatic real target_ps(input real period_ps, input int n);
    return real'(n) * period_ps + model.params.sref_ps + model.params.detector_offset_ps
           - model.params.replica_ps - model.replica_drift_ps;
  endfunction

  // Fractional total code of the balance, for the smallest N within the acquisition codes
  // Icarus crashes on a return from inside two loops, so the search runs to its end.
  function automatic real balance_code(input real period_ps, input int trim_code);
    real target;
    real low;
    real high;
    real answer;
    answer = -1.0;
    for (int n = 4; n >= 1; n--) begin
      target = target_ps(period_ps, n);
      for (int c = CODE_HIGH - 1; c >= CODE_LOW; c--) begin
        low  = line_ps(c, trim_code);
        high = line_ps(c + 1, trim_code);
        if (low <= target && target <= high && high > low)
          answer = real'(c) + (target - low) / (high - low);
      end
    end
    return answer;
  endfunction

  // Pad period that puts the balance at a fractional code, N = 1
  function automatic real period_for(input real balance, input int trim_code);
    int  c;
    real line;
    c    = int'($floor(balance));
    line = line_ps(c, trim_code)
           + (balance - real'(c)) * (line_ps(c + 1, trim_code) - line_ps(c, trim_code));
    return line - model.params.sref_ps - model.params.detector_offset_ps
           + model.params.replica_ps + model.replica_drift_ps;
  endfunction

  // Phase error of dqs_out at the detector's balance
  function automatic real balance_ps();
    return model.params.d1_ps + model.params.d2_ps + model.forward_drift_ps
           + model.params.sref_ps + model.params.detector_offset_ps - model.params.replica_ps
           - model.replica_drift_ps;
  endfunction

  // Excess of the coarse step over eight fine steps at a trim
  function automatic real excess_ps(input int trim_code);
    return model.params.coarse_step_ps - 8.0 * model.params.fine_step_ps[trim_code];
  endfunction

  // Outcomes a comparison at a trim can give, one bit each
  // With the reference a fraction r of a fine step S above the lower code of the pair, the
  // span reads short for an excess above rS, long below (r - 1)S and within between, so
  // which one comes depends on r unless the excess is a whole step or more either way.
  function automatic int possible_outcomes(input int trim_code);
    real excess;
    real step;
    excess = excess_ps(trim_code);
    step   = model.params.fine_step_ps[trim_code];
    possible_outcomes = 0;
    if (excess > -0.01)
      possible_outcomes = possible_outcomes | (1 << SHORT);
    if (excess < 0.01)
      possible_outcomes = possible_outcomes | (1 << LONG);
    if (excess > -step - 0.01 && excess < step + 0.01)
      possible_outcomes = possible_outcomes | (1 << WITHIN);
  endfunction

  // Outcome at a trim with the reference halfway between the pair
  function automatic int middle_outcome(input int trim_code);
    if (excess_ps(trim_code) > 0.5 * model.params.fine_step_ps[trim_code])
      return SHORT;
    if (excess_ps(trim_code) < -0.5 * model.params.fine_step_ps[trim_code])
      return LONG;
    return WITHIN;
  endfunction

  // Step the trim search as the controller does, from trim code and step, for one outcome
  task automatic search_step(inout int trim_code, inout int step, inout bit failed,
                             output bit over, input int outcome);
    over = 1'b1;
    if (outcome != WITHIN)
      case (step)
        0: begin
          trim_code = trim_code + (outcome == SHORT ? -2 : 2);
          step      = 1;
          over      = 1'b0;
        end
        1: begin
          trim_code = trim_code + (outcome == SHORT ? -1 : 1);
          step      = 2;
          over      = 1'b0;
        end
        2: begin
          if (outcome == SHORT && trim_code == 1) begin
            step = 3;
            over = 1'b0;
          end
          if (outcome == SHORT)
            trim_code = trim_code - 1;
          if (outcome == LONG && trim_code == 7)
            failed = 1'b1;
        end
        default:
          if (outcome == SHORT)
            failed = 1'b1;
      endcase
  endtask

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
          search_step(trim_code, step, failed, over, outcome);
        end
      if (valid && trim_code == end_trim && failed == end_fail)
        found = 1'b1;
    end
    return found;
  endfunction

  // Trim of the search with the reference halfway between the pair
  function automatic int expected_trim();
    int trim_code;
    int step;
    bit failed;
    bit over;
    trim_code = 4;
    step      = 0;
    failed    = 1'b0;
    over      = 1'b0;
    for (int n = 0; n < 4; n++)
      if (!over)
        search_step(trim_code, step, failed, over, middle_outcome(trim_code));
    return trim_code;
  endfunction

  function automatic string outcome_name(input int outcome);
    if (outcome == SHORT)
      return "short";
    if (outcome == LONG)
      return "long";
    return "within";
  endfunction

  // Comparisons of the last calibration, as text
  function automatic string comparison_list();
    string text;
    text = "";
    for (int i = 0; i < comparisons && i < COMPARISONS; i++)
      text = {text, $sformatf(" %s at trim %0d from %s", outcome_name(compare_outcome[i]),
                              compare_trim[i], compare_above[i] ? "above" : "below")};
    return text;
  endfunction

  function automatic string ghz(input real period_ps);
    return $sformatf("%0.2f GHz", 1.0e3 / period_ps);
  endfunction

  function automatic string sense(input logic value);
    if (value === 1'b1)
      return "late";
    if (value === 1'b0)
      return "early";
    return "none";
  endfunction

  function automatic logic first_decision();
    if (first_track < 0)
      return 1'bx;
    return read_late[first_track];
  endfunction

  function automatic string lock_text(input int cycles);
    if (cycles < 0)
      return "no lock";
    return $sformatf("lock %0d cycles", cycles);
  endfunction

  function automatic int cycles_since(input real from_ps, input real to_ps);
    return int'($ceil((to_ps - from_ps) / period));
  endfunction

  // Count the thermometer code latched by the measure array
  function automatic int measured_count();
    int count;
    count = 0;
    while (count < 32 && model.meas_q[count])
      count++;
    return count;
  endfunction

  // Coarse code at which the fallback walk turned to the fine line
  function automatic int walk_turn();
    int turn;
    turn = -1;
    for (int u = updates - 1; u >= 1; u--)
      if (u < MAX_UPDATES && code_after[u] != code_after[u - 1] + 8)
        turn = code_after[u - 1] / 8;
    return turn;
  endfunction

  // Longest run of code moves in one direction from one update to another
  function automatic int moves_one_way(input int from_update, input int to_update);
    int run;
    int longest;
    int direction;
    int step;
    run       = 0;
    longest   = 0;
    direction = 0;
    for (int u = from_update; u < to_update && u < MAX_UPDATES; u++) begin
      step = code_after[u] - code_after[u - 1];
      if (step != 0) begin
        run       = (step * direction > 0) ? run + 1 : 1;
        direction = step;
        if (run > longest)
          longest = run;
      end
    end
    return longest;
  endfunction

  // Decisions and codes of the updates up to one, as text
  function automatic string decision_list(input int last_update);
    string text;
    int    first;
    first = last_update - LISTED_UPDATES + 1;
    if (first < first_track)
      first = first_track;
    text = "";
    for (int u = first; u <= last_update && u < MAX_UPDATES; u++)
      if (u >= 0)
        text = {text, $sformatf(" %s%0d", read_late[u] ? "L" : "E", code_after[u])};
    return text;
  endfunction

  // Log each update since the reset release
  always @(posedge model.ck_div)
    if (model.rst_n === 1'b1) begin
      if (updates < MAX_UPDATES)
        read_late[updates] = model.core.late;
      if (first_track < 0 && model.core.phase == model.core.TRACK)
        first_track = updates;
    end

  // Record each comparison as the update at its second point reads it
  always @(posedge model.ck_div)
    if (model.rst_n === 1'b1 && model.hold !== 1'b1 && model.core.lock === 1'b1
        && model.core.cal_phase_now == model.core.CAL_SECOND) begin
      if (comparisons < COMPARISONS) begin
        compare_trim[comparisons]  = int'(model.core.trim_now);
        compare_above[comparisons] = model.core.from_above;
        compare_coarse[comparisons] = int'(model.core.kept_coarse);
        compare_fine[comparisons]   = int'(model.core.kept_fine);
        if (model.core.from_above ? (model.core.first_late && model.core.late)
                                  : (!model.core.first_late && !model.core.late))
          compare_outcome[comparisons] = SHORT;
        else if (model.core.from_above ? (!model.core.first_late && !model.core.late)
                                       : (model.core.first_late && model.core.late))
          compare_outcome[comparisons] = LONG;
        else
          compare_outcome[comparisons] = WITHIN;
      end
      comparisons++;
    end

  // Preset the controller as reset releases, uncalibrated at trim 4
  always @(posedge model.rst_n)
    if (preset_armed) begin
      `DLL_CTRL_PRESET_TRACK(model.core, preset_coarse, preset_fine, 4, 1'b0)
      preset_armed = 1'b0;
    end

  always @(posedge ready)
    ready_ps = $realtime;

  always @(negedge model.ck_div)
    if (model.rst_n === 1'b1) begin
      if (updates < MAX_UPDATES)
        code_after[updates] = code;
      if (trace)
        $display("  update %0d cycle %0d: read %s, code %0d (%0d,%0d) trim %0d lock %b %s %b",
                 updates, ref_cycles, sense(read_late[updates]), code, model.core.coarse_now,
                 model.core.fine_now, trim, lock, model.core.cal_phase.name(), lock_lost);
      updates++;
    end

  // Track the codes of an acquisition
  always @(code)
    if (model.rst_n === 1'b1 && !lock && !holding) begin
      if (code < acquire_low)
        acquire_low = code;
      if (code > acquire_high)
        acquire_high = code;
    end

  always @(posedge lock) begin
    lock_ps     = $realtime;
    lock_update = updates;
  end

  always @(negedge lock)
    lock_drop_ps = $realtime;

  always @(posedge lock_lost)
    lost_ps = $realtime;

  // Time each dqs_out edge against the balance while a lock is held
  always @(dqs_rises)
    if (holding) begin
      if (phase_error_ps - balance_ps() > worst_error_ps)
        worst_error_ps = phase_error_ps - balance_ps();
      if (balance_ps() - phase_error_ps > worst_error_ps)
        worst_error_ps = balance_ps() - phase_error_ps;
      held_edges++;
    end

  // Stop a run that never ends
  always @(ref_cycles)
    if (ref_cycles > WATCHDOG)
      $fatal(1, "dll_bench: %0d reference cycles passed in case %s", WATCHDOG, case_name);

  // Open a case
  task automatic begin_case(input string name);
    case_name         = name;
    misses            = "";
    case_failures     = 0;
    assertions_before = model.assertion_failures;
  endtask

  // Count a failed check and keep its message
  task automatic check(input bit good, input string message);
    if (!good) begin
      case_failures++;
      misses = {misses, "; missed: ", message};
    end
  endtask

  // Close a case and print its line
  task automatic end_case(input string figures);
    int assertions;
    assertions = model.assertion_failures - assertions_before;
    check(assertions == 0, $sformatf("%0d model assertions", assertions));
    cases++;
    failures += case_failures;
    $display("case %-48s %-4s  %s%s", case_name, case_failures == 0 ? "pass" : "MISS", figures,
             misses);
    $fflush;
  endtask

  // Reset the controller and release it at a drawn instant at the given period
  task automatic start(input real period_ps, input bit fallback);
    model.set_rst_n(1'b0);
    model.set_mode_fallback(fallback);
    model.set_period(period_ps);
    period = period_ps;
    repeat (RESET_CYCLES)
      @(ref_cycles);
    #(fraction() * period);

    updates      = 0;
    comparisons  = 0;
    first_track  = -1;
    lock_update  = -1;
    acquire_low  = code;
    acquire_high = code;
    lock_ps      = -1.0;
    ready_ps     = -1.0;
    lost_ps      = -1.0;
    release_ps   = $realtime;
    model.set_rst_n(1'b1);
  endtask

  // Wait for lock, at most cap reference cycles, and count the cycles from from_ps
  task automatic wait_lock(input real from_ps, input int cap, output int cycles);
    int waited;
    waited = 0;
    while (lock !== 1'b1 && waited < cap) begin
      @(ref_cycles or posedge lock);
      if (lock !== 1'b1)
        waited++;
    end
    cycles = (lock === 1'b1) ? cycles_since(from_ps, lock_ps) : -1;
  endtask

  // Wait for ready, at most cap reference cycles, and count the cycles from lock
  task automatic wait_ready(input int cap, output int cycles);
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < cap) begin
      @(ref_cycles or posedge ready);
      if (ready !== 1'b1)
        waited++;
    end
    cycles = (ready === 1'b1 && lock_ps >= 0.0) ? cycles_since(lock_ps, ready_ps) : -1;
  endtask

  task automatic wait_updates(input int count);
    repeat (count)
      @(negedge model.ck_div);
  endtask

  // Hold lock for a number of reference cycles, timing every edge against the balance
  task automatic hold_lock(input int cycles, input logic lost, output bit held);
    held           = 1'b1;
    held_low       = code;
    held_high      = code;
    worst_error_ps = 0.0;
    held_edges     = 0;
    holding        = 1'b1;
    repeat (cycles) begin
      @(ref_cycles);
      if (lock !== 1'b1 || ready !== 1'b1 || lock_lost !== lost)
        held = 1'b0;
      if (code < held_low)
        held_low = code;
      if (code > held_high)
        held_high = code;
    end
    holding = 1'b0;
  endtask

  // Check that a held lock keeps its flags, two neighbouring codes and the phase within one
  // fine step of the balance
  // The 10 fs allowance covers the rounding of each block delay to the time step.
  task automatic check_hold(input logic lost);
    bit held;
    hold_lock(HOLD_CYCLES, lost, held);
    check(held, $sformatf("lock %b ready %b lock_lost %b while held", lock, ready, lock_lost));
    check(held_high - held_low <= 1, $sformatf("held codes %0d to %0d", held_low, held_high));
    check(held_edges > 0, "no dqs_out edge while held");
    check(worst_error_ps <= model.params.fine_step_ps[trim] + 0.01,
          $sformatf("phase %0.2f ps from the balance", worst_error_ps));
  endtask

  function automatic string hold_figures();
    return $sformatf("held %0d-%0d within %0.2f ps of the balance (step %0.2f ps)", held_low,
                     held_high, worst_error_ps, model.params.fine_step_ps[trim]);
  endfunction

  task automatic check_acquisition();
    check(acquire_low >= CODE_LOW && acquire_high <= CODE_HIGH,
          $sformatf("acquisition codes %0d to %0d", acquire_low, acquire_high));
  endtask

  // Check the end of the trim search against the outcomes the fine steps allow
  task automatic check_search();
    check(search_can_end(trim, cal_fail), $sformatf("trim %0d cal_fail %b not an end of the search",
                                                    trim, cal_fail));
    check(comparisons >= 1 && comparisons <= 4, $sformatf("%0d comparisons", comparisons));
    for (int i = 0; i < comparisons && i < COMPARISONS; i++)
      check(((possible_outcomes(compare_trim[i]) >> compare_outcome[i]) & 1) == 1,
            $sformatf("comparison %0d read %s at trim %0d", i + 1,
                      outcome_name(compare_outcome[i]), compare_trim[i]));
  endtask

  // Wait for ready after lock and check the calibration
  task automatic calibrate(output int cal_cycles);
    wait_ready(CAL_CYCLES, cal_cycles);
    check(cal_cycles >= 0, "no ready after lock");
    check(cal_done === 1'b1, "cal_done low");
    check_search();
  endtask

  // Start in either mode, lock and hold
  task automatic mode_case(input bit fallback, input real period_ps);
    int    cycles;
    int    cal_cycles;
    int    limit;
    int    count;
    int    load;
    logic  first;
    string figures;

    begin_case($sformatf("%s %s", fallback ? "fallback" : "measure-controlled", ghz(period_ps)));
    limit = fallback ? FALLBACK_LOCK_LIMIT : MCD_LOCK_LIMIT;
    start(period_ps, fallback);
    wait_lock(release_ps, CAP_CYCLES, cycles);

    // Check the start-up sequence and take the first decision that moves the code
    if (fallback) begin
      first = read_late[0];
      check(code_after[0] == 24, $sformatf("first update went to code %0d", code_after[0]));
      first_fallback[first] = 1'b1;
      figures = $sformatf("first decision %s, walk turned at coarse %0d", sense(first),
                          walk_turn());
    end else begin
      first = first_decision();
      count = measured_count();
      load  = 8 * (2 + count) + 4;
      check(code_after[0] == 16 && code_after[1] == load && code_after[2] == load,
            $sformatf("codes %0d %0d %0d over updates 1 to 3", code_after[0], code_after[1],
                      code_after[2]));
      check(first_track == 3, $sformatf("first decision at update %0d", first_track + 1));
      first_mcd[first] = 1'b1;
      figures = $sformatf("count %0d, load %0d, first decision %s", count, load, sense(first));
    end

    check_acquisition();
    check(cycles >= 0 && cycles <= limit, lock_text(cycles));
    cal_cycles = -1;
    if (cycles >= 0)
      calibrate(cal_cycles);
    if (cal_cycles >= 0)
      check_hold(1'b0);
    end_case($sformatf("%s, balance %0.2f, %s (limit %0d), ready %0d cycles later, trim %0d, %s",
                       figures, balance_code(period_ps, trim), lock_text(cycles), limit,
                       cal_cycles, trim, hold_figures()));
  endtask

  // Check that the mode cases met both first decisions in each mode
  task automatic first_decision_case();
    begin_case("first decisions early and late");
    check(first_mcd[0] === 1'b1 && first_mcd[1] === 1'b1,
          "measure-controlled start did not meet both");
    check(first_fallback[0] === 1'b1 && first_fallback[1] === 1'b1,
          "fallback start did not meet both");
    end_case($sformatf("measure-controlled early %0d late %0d, fallback early %0d late %0d",
                       first_mcd[0] === 1'b1, first_mcd[1] === 1'b1, first_fallback[0] === 1'b1,
                       first_fallback[1] === 1'b1));
  endtask

  // Load with a count that leaves the balance residual + 0.5 LSB above the load
  task automatic residual_case(input int residual);
    int  count;
    int  load;
    int  cycles;
    int  cal_cycles;
    real balance;
    real period_ps;
    real distance;
    real best_distance;

    // Take the count whose period lies nearest 4 GHz within the range
    begin_case($sformatf("load residual %+0d", residual));
    count         = -1;
    best_distance = 1.0e9;
    for (int c = 0; c <= 27; c++) begin
      period_ps = period_for(real'(8 * (2 + c) + 4 + residual) + 0.5, expected_trim());
      distance  = (period_ps > PERIOD_4G0) ? period_ps - PERIOD_4G0 : PERIOD_4G0 - period_ps;
      if (period_ps >= PERIOD_4G8 && period_ps <= PERIOD_3G2 && distance < best_distance) begin
        count         = c;
        best_distance = distance;
      end
    end
    if (count < 0) begin
      check(1'b0, "no count puts the balance within 3.2 to 4.8 GHz");
      end_case("");
      return;
    end
    load      = 8 * (2 + count) + 4;
    balance   = real'(load + residual) + 0.5;
    period_ps = period_for(balance, expected_trim());

    model.set_meas_count(count);
    start(period_ps, 1'b0);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    model.set_meas_count(-1);

    check(code_after[1] == load, $sformatf("loaded %0d", code_after[1]));
    check_acquisition();
    check(cycles >= 0 && cycles <= MCD_LOCK_LIMIT, lock_text(cycles));
    cal_cycles = -1;
    if (cycles >= 0)
      calibrate(cal_cycles);
    if (cal_cycles >= 0)
      check_hold(1'b0);
    end_case($sformatf("%s, count forced to %0d, load %0d, balance %0.2f, first decision %s, %s",
                       ghz(period_ps), count, load, balance_code(period_ps, trim),
                       sense(first_decision()),
                       $sformatf("%s (limit %0d), %s", lock_text(cycles), MCD_LOCK_LIMIT,
                                 hold_figures())));
  endtask

  // Lock in measure-controlled mode, calibrate and hold for half a hold
  task automatic lock_first(input real period_ps, output bit locked);
    int cycles;
    bit held;
    start(period_ps, 1'b0);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    if (cycles >= 0)
      wait_ready(CAL_CYCLES, cycles);
    locked = (cycles >= 0);
    if (locked) begin
      hold_lock(HOLD_CYCLES / 2, 1'b0, held);
      locked = held;
    end
  endtask

  // Stop the clock for 1 us with ck_stop at a ref phase of ck_div, then relock
  task automatic stop_case(input real period_ps, input int stop_phase);
    bit  locked;
    int  held_code;
    int  held_trim;
    int  cycles;
    int  first_update;
    real first_ps;

    begin_case($sformatf("clock stop at ref phase %0d, %s", stop_phase, ghz(period_ps)));
    if (ready !== 1'b1 || lock_lost !== 1'b0 || period != period_ps) begin
      lock_first(period_ps, locked);
      check(locked, "no lock before the stop");
    end

    // Raise ck_stop stop_phase ref cycles after ck_div rises
    @(posedge model.ck_div);
    repeat (stop_phase)
      @(posedge model.ref_clk);
    #(fraction() * period);
    model.set_ck_stop(1'b1);
    repeat (STOP_CYCLES)
      if (model.hold !== 1'b1)
        @(model.hold or posedge model.ref_clk);
    #1;
    check(model.hold === 1'b1, "hold did not rise");
    check(lock === 1'b0, "lock still set under hold");
    held_code = code;
    held_trim = trim;

    // Stop the pad clock for 1 us
    repeat (STOP_CYCLES)
      @(posedge model.ref_clk);
    #(fraction() * period);
    model.stop_clock();
    #(STOP_PS + fraction() * period);
    check(code == held_code && trim == held_trim,
          $sformatf("code %0d trim %0d after the stop", code, trim));
    check(lock === 1'b0, "lock set during the stop");
    check(cal_done === 1'b1, "cal_done dropped by the stop");

    // Restart and count from the first pad crossing
    first_update = updates;
    first_ps     = $realtime;
    model.start_clock();
    #(fraction() * period);
    model.set_ck_stop(1'b0);
    wait_lock(first_ps, CAP_CYCLES, cycles);
    check(ready === 1'b1 && trim == held_trim, "ready not back with lock at the kept trim");
    check(updates > first_update && model.core.meas_arm === 1'b0
          && code_after[first_update] - held_code <= 1 && held_code - code_after[first_update] <= 1,
          $sformatf("code %0d at the first update, held %0d", code_after[first_update],
                    held_code));
    check(cycles >= 0 && cycles <= RELOCK_LIMIT, {"re", lock_text(cycles)});
    check(lock_lost === 1'b0, "lock_lost set");
    if (cycles >= 0)
      check_hold(1'b0);
    end_case($sformatf("held code %0d trim %0d, first update to %0d, re%s (limit %0d), %s",
                       held_code, held_trim, code_after[first_update], lock_text(cycles),
                       RELOCK_LIMIT, hold_figures()));
  endtask

  // Set the fine step of every trim, then lock and check the trim search
  // Trim 0 takes its own step, and the steps from trim 1 up fall by a fixed decrement.
  task automatic calibration_case(input string name, input real step_t0_ps,
                                  input real step_t1_ps, input real decrement_ps,
                                  input int answer, input bit fails);
    int  cycles;
    int  cal_cycles;
    real steps [8];

    begin_case(name);
    steps[0] = step_t0_ps;
    for (int t = 1; t < 8; t++)
      steps[t] = step_t1_ps - real'(t - 1) * decrement_ps;
    for (int t = 0; t < 8; t++)
      model.set_fine_step(t, steps[t]);
    start(PERIOD_4G8, 1'b0);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    check_acquisition();
    check(cycles >= 0 && cycles <= MCD_LOCK_LIMIT, lock_text(cycles));
    cal_cycles = -1;
    if (cycles >= 0)
      calibrate(cal_cycles);
    check(trim == answer && cal_fail == fails,
          $sformatf("trim %0d cal_fail %b, expected %0d and %b", trim, cal_fail, answer, fails));
    if (cal_cycles >= 0)
      check_hold(1'b0);
    check(trim == answer, "trim moved after the search");
    end_case($sformatf("span %0.2f of a coarse step at trim 0 and %0.2f at trim 7, %s",
                       8.0 * steps[0] / model.params.coarse_step_ps,
                       8.0 * steps[7] / model.params.coarse_step_ps,
                       $sformatf("trim %0d cal_fail %b after%s, %s (limit %0d), ready %0d %s",
                                 trim, cal_fail, comparison_list(), lock_text(cycles),
                                 MCD_LOCK_LIMIT, cal_cycles,
                                 $sformatf("cycles later, %s", hold_figures()))));
    for (int t = 0; t < 8; t++)
      model.set_fine_step(t, saved_step_ps[t]);
  endtask

  // Reset a locked loop and start again at another frequency
  task automatic reset_case(input real from_ps, input real to_ps);
    bit  locked;
    int  cycles;
    int  count;
    int  load;
    int  from_code;
    int  cal_cycles;
    real balance;

    begin_case($sformatf("reset from lock, %s to %s", ghz(from_ps), ghz(to_ps)));
    lock_first(from_ps, locked);
    check(locked, "no lock before the reset");
    from_code = code;
    start(to_ps, 1'b0);
    wait_lock(release_ps, CAP_CYCLES, cycles);

    // The controller measures again and loads within a coarse step of the new balance
    count   = measured_count();
    load    = 8 * (2 + count) + 4;
    balance = balance_code(to_ps, trim);
    check(code_after[0] == 16 && code_after[1] == load,
          $sformatf("codes %0d %0d after the first two updates", code_after[0], code_after[1]));
    check(real'(load) - balance <= 8.0 && balance - real'(load) <= 8.0,
          $sformatf("load %0d more than a coarse step from the balance", load));
    check_acquisition();
    check(cycles >= 0 && cycles <= MCD_LOCK_LIMIT, lock_text(cycles));
    cal_cycles = -1;
    if (cycles >= 0)
      calibrate(cal_cycles);
    if (cal_cycles >= 0)
      check_hold(1'b0);
    end_case($sformatf("locked at %0d, measured again: count %0d, load %0d, balance %0.2f, %s",
                       from_code, count, load, balance,
                       $sformatf("%s (limit %0d), %s", lock_text(cycles), MCD_LOCK_LIMIT,
                                 hold_figures())));
  endtask

  // Code nearest the balance at a period whose neighbours share its coarse code and whose
  // own period lies within the range, or -1
  function automatic int window_code(input real near_ps);
    int  nearest;
    int  answer;
    int  distance;
    int  best;
    real candidate;
    nearest = int'($floor(balance_code(near_ps, expected_trim())));
    answer  = -1;
    best    = 8;
    for (int c = nearest - 4; c <= nearest + 4; c++) begin
      candidate = period_for(real'(c), expected_trim());
      distance  = (c > nearest) ? c - nearest : nearest - c;
      if (c % 8 != 0 && c % 8 != 7 && candidate >= PERIOD_4G8 && candidate <= PERIOD_3G2
          && distance < best) begin
        answer = c;
        best   = distance;
      end
    end
    return answer;
  endfunction

  // Place the balance exactly on a code inside the detector's memory window
  task automatic window_case(input real window_ps, input real near_ps, input bit extra_stage);
    int    balance;
    int    cycles;
    int    cal_cycles;
    real   period_ps;
    string listed;

    balance   = window_code(near_ps);
    period_ps = period_for(real'(balance), expected_trim());

    listed = "no window";
    if (window_ps > 0.0)
      listed = $sformatf("window %0.2f ps", window_ps);
    begin_case($sformatf("%s at code %0d%s", listed, balance,
                         extra_stage ? ", one more retime" : ""));
    if (balance < 0) begin
      check(1'b0, "no code within the range");
      end_case("");
      return;
    end
    model.set_detector_window(window_ps);
    model.set_detector_extra_stage(extra_stage);
    start(period_ps, 1'b0);
    wait_lock(release_ps, MCD_LOCK_LIMIT + 8 * NO_LOCK_UPDATES, cycles);

    check(cycles >= 0 && cycles <= MCD_LOCK_LIMIT, lock_text(cycles));
    check(lock_lost === 1'b0, "lock_lost set");
    if (cycles >= 0) begin
      listed = {"decisions to lock", decision_list(lock_update)};
      calibrate(cal_cycles);
      if (cal_cycles >= 0)
        check_hold(1'b0);
    end else begin
      listed = {"last decisions", decision_list(updates - 1)};
    end
    end_case($sformatf("%s, %s, lock_lost %b, %s", ghz(period_ps), lock_text(cycles), lock_lost,
                       listed));
    model.set_detector_window(0.0);
    model.set_detector_extra_stage(1'b0);
  endtask

  // Drift the replica after lock until lock is lost, then relock
  task automatic drift_case(input real rate_ps);
    bit locked;
    int lock_code;
    int cycles;
    int waited;
    int drop_update;
    int start_update;

    begin_case($sformatf("replica drift %+0.2f ps a cycle", rate_ps));
    lock_first(PERIOD_4G8, locked);
    check(locked, "no lock before the drift");
    lock_code    = code;
    start_update = updates;
    model.set_drift(0.0, rate_ps);
    waited = 0;
    while (lock === 1'b1 && waited < DRIFT_UPDATES) begin
      @(negedge model.ck_div);
      waited++;
    end
    model.set_drift(0.0, 0.0);
    drop_update = (lock === 1'b1) ? -1 : updates - start_update;
    check(lock === 1'b0 && lock_lost === 1'b1,
          $sformatf("lock %b lock_lost %b after %0d updates", lock, lock_lost, waited));
    check(lost_ps == lock_drop_ps, "lock_lost and the drop of lock came apart");
    check(moves_one_way(start_update, updates) == 4,
          $sformatf("%0d filtered moves one way", moves_one_way(start_update, updates)));

    // Relock on the drifted balance with lock_lost held
    wait_lock($realtime, ACQUIRE_LIMIT, cycles);
    check(cycles >= 0, "no relock");
    if (cycles >= 0)
      check_hold(1'b1);
    end_case({$sformatf("locked at %0d, dropped with lock_lost at update %0d", lock_code,
                        drop_update),
              $sformatf(" after %0d moves one way, re%s, %s",
                        moves_one_way(start_update, start_update + drop_update),
                        lock_text(cycles), hold_figures())});
    model.clear_drift();
  endtask

  // Put the lock point past the line's end so that the code pins at its bound
  task automatic pinned_case(input bit fallback);
    int lost_update;
    int highest;
    bit locked_once;

    begin_case($sformatf("%s pinned past the line's end",
                         fallback ? "fallback" : "measure-controlled"));
    start(PERIOD_BEYOND, fallback);
    lost_update = -1;
    highest     = code;
    locked_once = 1'b0;
    while (updates < PINNED_UPDATES) begin
      @(negedge model.ck_div);
      if (lock === 1'b1)
        locked_once = 1'b1;
      if (code > highest)
        highest = code;
      if (lock_lost === 1'b1 && lost_update < 0)
        lost_update = updates;
    end

    // lock_lost must come from the pinned code, ahead of the time-out
    check(!locked_once, "locked past the line's end");
    check(highest <= CODE_HIGH, $sformatf("code %0d", highest));
    check(lost_update > 0 && lost_update < NO_LOCK_UPDATES
          && code_after[lost_update - 1] == CODE_HIGH, $sformatf("lock_lost at update %0d",
                                                                 lost_update));
    end_case($sformatf("%s, lock point needs %0.0f ps of line, code %0d gives %0.0f ps, %s",
                       ghz(PERIOD_BEYOND), target_ps(PERIOD_BEYOND, 1), CODE_HIGH,
                       line_ps(CODE_HIGH, trim),
                       $sformatf("lock_lost at update %0d, code %0d", lost_update, code)));
  endtask

  // Feed a single contrary decision and then three equal ones through the locked filter
  task automatic filter_case();
    bit   locked;
    int   c;
    int   previous;
    int   after_two;
    int   after_contrary;
    int   moved_at;
    int   away;
    int   pushed;
    logic back;

    begin_case("majority filter after lock");
    lock_first(PERIOD_4G8, locked);
    check(locked, "no lock");

    // Wait for a filtered move, after which the detector pushes back towards the balance
    previous = code;
    for (int u = 0; u < FILTER_WAIT_UPDATES && code == previous; u++)
      @(negedge model.ck_div);
    check(code != previous, "no filtered move");
    c    = code;
    back = (code > previous);

    // Two decisions back and then one contrary decision leave the code
    wait_updates(2);
    after_two = code;
    model.force_decision(!back);
    @(negedge model.ck_div);
    model.release_decision();
    after_contrary = code;
    check(after_two == c, $sformatf("two decisions moved the code to %0d", after_two));
    check(after_contrary == c, $sformatf("a contrary decision moved the code to %0d",
                                         after_contrary));

    // Three decisions back after it move the code
    moved_at = -1;
    for (int u = 1; u <= 4 && moved_at < 0; u++) begin
      @(negedge model.ck_div);
      if (code != after_contrary)
        moved_at = u;
    end
    check(moved_at == 3, $sformatf("moved back on decision %0d after the contrary one",
                                   moved_at));

    // Three equal decisions away from the balance move the code one step
    previous = code;
    away     = -1;
    model.force_decision(back);
    for (int u = 1; u <= 3; u++) begin
      @(negedge model.ck_div);
      if (code != previous && away < 0)
        away = u;
    end
    model.release_decision();
    pushed = code;
    check(away == 3 && pushed == previous + (back ? -1 : 1),
          $sformatf("three %s moved %0d to %0d on decision %0d", sense(back), previous, pushed,
                    away));
    check(lock === 1'b1 && lock_lost === 1'b0, "lock dropped");

    // Return to the balance and hold
    wait_updates(8);
    check_hold(1'b0);
    end_case({$sformatf("at %0d, %0d after two %s, %0d after one %s", c, after_two, sense(back),
                        after_contrary, sense(!back)),
              $sformatf(", moved on decision %0d after it, three %s moved %0d to %0d", moved_at,
                        sense(back), previous, pushed),
              $sformatf(" on decision %0d, %s", away, hold_figures())});
  endtask

  // Step the frequency while locked
  // A step of a code or two is followed under lock, and a large one drops lock with
  // lock_lost after four filtered moves one way, after which the loop acquires again.
  task automatic step_case(input real from_ps, input real to_ps, input bit follows);
    bit  locked;
    bit  steady;
    int  from_code;
    int  cycles;
    int  waited;
    int  drop_update;
    int  start_update;
    real from_balance;

    begin_case($sformatf("locked step %s to %s", ghz(from_ps), ghz(to_ps)));
    lock_first(from_ps, locked);
    check(locked, "no lock before the step");
    from_code    = code;
    from_balance = balance_code(from_ps, trim);
    start_update = updates;
    model.set_period(to_ps);
    period = to_ps;

    if (follows) begin
      steady = 1'b1;
      repeat (STEP_UPDATES) begin
        @(negedge model.ck_div);
        if (lock !== 1'b1 || lock_lost !== 1'b0)
          steady = 1'b0;
      end
      check(steady, "lock dropped on a small step");
      check_hold(1'b0);
      end_case($sformatf("balance %0.2f to %0.2f, lock held from code %0d, %s", from_balance,
                         balance_code(to_ps, trim), from_code, hold_figures()));
    end else begin
      waited = 0;
      while (lock === 1'b1 && waited < STEP_UPDATES) begin
        @(negedge model.ck_div);
        waited++;
      end
      drop_update = (lock === 1'b1) ? -1 : updates - start_update;
      check(lock === 1'b0 && lock_lost === 1'b1, "lock held through a large step");
      check(moves_one_way(start_update, updates) == 4,
            $sformatf("%0d filtered moves one way", moves_one_way(start_update, updates)));
      wait_lock($realtime, ACQUIRE_LIMIT, cycles);
      check(cycles >= 0, "no relock");
      if (cycles >= 0)
        check_hold(1'b1);
      end_case($sformatf("balance %0.2f to %0.2f, dropped with lock_lost at update %0d, %s",
                         from_balance, balance_code(to_ps, trim), drop_update,
                         $sformatf("re%s, %s", lock_text(cycles), hold_figures())));
    end
  endtask

  // Set every trim's fine step from the step at trim 4, 0.15 ps longer a trim code down
  task automatic set_steps(input real step_t4_ps);
    for (int t = 0; t < 8; t++)
      model.set_fine_step(t, step_t4_ps + 0.15 * real'(4 - t));
  endtask

  task automatic restore_steps();
    for (int t = 0; t < 8; t++)
      model.set_fine_step(t, saved_step_ps[t]);
  endtask

  // Pad period that puts the balance at a fractional fine code of one coarse element, N = 1
  function automatic real period_at(input int coarse_code, input real fine_code,
                                    input int trim_code);
    return model.params.line_entry_ps + real'(coarse_code - 2) * model.params.coarse_step_ps
           + model.params.fine_zero_ps[trim_code] + fine_code * model.params.fine_step_ps[trim_code]
           - model.params.sref_ps - model.params.detector_offset_ps + model.params.replica_ps
           + model.replica_drift_ps;
  endfunction

  // Start in measure-controlled mode with a forced count, the balance at a fractional fine
  // code of coarse 9 at trim 4
  task automatic forced_start(input int count, input real fine_code, output real period_ps);
    period_ps = period_at(9, fine_code, 4);
    model.set_meas_count(count);
    start(period_ps, 1'b0);
  endtask

  // Lock, calibrate and hold, and return the kept lock point at the first lock
  task automatic lock_calibrate(output int cycles, output int cal_cycles, output int kept_coarse,
                                output int kept_fine);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    model.set_meas_count(-1);
    cal_cycles  = -1;
    if (cycles >= 0)
      calibrate(cal_cycles);
    kept_coarse = (comparisons > 0) ? compare_coarse[0] : -1;
    kept_fine   = (comparisons > 0) ? compare_fine[0] : -1;
    if (cal_cycles >= 0)
      check_hold(1'b0);
  endtask

  // Give the first comparison one outcome from above or below the lock point
  // The lock point is the pair 10/11 or 5/6 on coarse 9, and the fine step at trim 4 makes
  // eight steps 15% short, 15% long or equal to the coarse step.
  task automatic comparison_case(input bit above, input int outcome);
    int  cycles;
    int  cal_cycles;
    int  kept_coarse;
    int  kept_fine;
    real period_ps;
    real ratio;

    begin_case($sformatf("comparison %s from %s", outcome_name(outcome),
                         above ? "k + 1" : "k - 1"));
    ratio = (outcome == SHORT) ? 0.85 : (outcome == LONG) ? 1.15 : 1.0;
    set_steps(ratio * model.params.coarse_step_ps / 8.0);
    forced_start(7, above ? 10.5 : 5.5, period_ps);
    lock_calibrate(cycles, cal_cycles, kept_coarse, kept_fine);
    check(cycles >= 0, lock_text(cycles));
    check(kept_coarse == 9 && kept_fine == (above ? 10 : 5),
          $sformatf("lock point (%0d, %0d)", kept_coarse, kept_fine));
    check(comparisons >= 1 && compare_above[0] == above && compare_outcome[0] == outcome,
          $sformatf("first comparison%s", comparison_list()));
    end_case($sformatf("%s, lock point (%0d, %0d), %s, comparisons%s, trim %0d cal_fail %b, %s",
                       ghz(period_ps), kept_coarse, kept_fine, lock_text(cycles),
                       comparison_list(), trim, cal_fail,
                       $sformatf("ready %0d cycles after lock, %s", cal_cycles,
                                 hold_figures())));
    restore_steps();
  endtask

  // Lock on a pair at a fine code of one coarse element and calibrate from it
  // A count of 7 loads (9, 4). A count of 8 loads (10, 4), from which the walk carries down to
  // the pair 7/8 on coarse 9. A preset at (8, 13) walks up two codes an update and carries to
  // (9, 9), from which it comes down to the same pair.
  task automatic lock_point_case(input string name, input int count, input int from_fine,
                                 input real balance_fine, input int want_coarse,
                                 input int want_fine);
    int  cycles;
    int  cal_cycles;
    int  kept_coarse;
    int  kept_fine;
    int  lowest_coarse;
    int  highest_coarse;
    real period_ps;

    begin_case(name);
    if (count < 0) begin
      preset_coarse = 8;
      preset_fine   = from_fine;
      preset_armed  = 1'b1;
      period_ps     = period_at(9, balance_fine, 4);
      start(period_ps, 1'b0);
    end else begin
      forced_start(count, balance_fine, period_ps);
    end
    lowest_coarse  = 31;
    highest_coarse = 0;
    while (lock !== 1'b1 && updates < 64) begin
      @(negedge model.ck_div);
      if (int'(model.core.coarse_now) < lowest_coarse)
        lowest_coarse = int'(model.core.coarse_now);
      if (int'(model.core.coarse_now) > highest_coarse)
        highest_coarse = int'(model.core.coarse_now);
    end
    lock_calibrate(cycles, cal_cycles, kept_coarse, kept_fine);
    check(cycles >= 0, lock_text(cycles));
    check(kept_coarse == want_coarse && kept_fine == want_fine,
          $sformatf("lock point (%0d, %0d), expected (%0d, %0d)", kept_coarse, kept_fine,
                    want_coarse, want_fine));
    check(comparisons >= 1 && compare_above[0] == (want_fine >= 8),
          $sformatf("first comparison from %s", compare_above[0] ? "above" : "below"));
    check(int'(model.core.fine_now) >= 4 && int'(model.core.fine_now) <= 12,
          $sformatf("fine %0d after ready", model.core.fine_now));
    end_case($sformatf("%s, coarse %0d to %0d before lock, lock point (%0d, %0d), %s, %s",
                       ghz(period_ps), lowest_coarse, highest_coarse, kept_coarse, kept_fine,
                       lock_text(cycles), $sformatf("comparisons%s, trim %0d, ready %0d cycles %s",
                                                    comparison_list(), trim, cal_cycles,
                                                    $sformatf("after lock, on (%0d, %0d), %s",
                                                              model.core.coarse_now,
                                                              model.core.fine_now,
                                                              hold_figures()))));
  endtask

  // Stop the clock when the calibration enters one of its phases, and relock
  // The fine steps make the span 15% short at trim 4, so the search visits trim 4 and 2 and
  // has a phase in which the loop follows the trim change. ck_stop rises as the phase begins
  // and the pad clock runs exactly STOP_CYCLES reference cycles more. A stop as the pair is
  // found, before it is kept, leaves the line on the pair itself.
  task automatic calibration_stop_case(input int stop_phase, input string phase_name);
    int  cycles;
    int  cal_cycles;
    int  kept_code;
    int  kept_trim;
    int  stopped_code;
    int  first_code;
    int  waited;
    real period_ps;
    real first_ps;

    begin_case($sformatf("clock stop in calibration, %s", phase_name));
    set_steps(0.85 * model.params.coarse_step_ps / 8.0);
    forced_start(7, 13.5, period_ps);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    model.set_meas_count(-1);
    check(cycles >= 0, lock_text(cycles));

    // Wait for the phase, seen after an update
    waited = 0;
    while (int'(model.core.cal_phase) != stop_phase && waited < 96) begin
      @(negedge model.ck_div);
      waited++;
    end
    check(int'(model.core.cal_phase) == stop_phase, {"never reached ", phase_name});
    #1;
    stopped_code = code;
    kept_trim    = trim;

    model.set_ck_stop(1'b1);
    repeat (STOP_CYCLES)
      @(posedge model.ref_clk);
    model.stop_clock();
    #(STOP_PS + fraction() * period);
    if (stop_phase != int'(model.core.CAL_START)) begin
      kept_code = 8 * int'(model.core.kept_coarse) + int'(model.core.kept_fine);
      kept_trim = int'(model.core.kept_trim);
      check(model.core.coarse_now == model.core.kept_coarse
            && model.core.fine_now == 5'(model.core.kept_fine),
            "line codes not in the form of the lock point");
    end else begin
      kept_code = stopped_code;
    end
    stopped_code = code;
    check(model.hold === 1'b1 && lock === 1'b0, "hold low or lock set during the stop");
    check(code == kept_code && trim == kept_trim,
          $sformatf("line at code %0d trim %0d during the stop, lock point %0d trim %0d",
                    code, trim, kept_code, kept_trim));

    first_ps = $realtime;
    model.start_clock();
    #(fraction() * period);
    model.set_ck_stop(1'b0);
    wait (updates > 0 && model.hold === 1'b0);
    wait_lock(first_ps, CAP_CYCLES, cycles);
    first_code = code_after[updates - 1];
    check(cycles >= 0 && cycles <= RELOCK_LIMIT, {"re", lock_text(cycles)});
    check(lock_lost === 1'b0, "lock_lost set");
    calibrate(cal_cycles);
    if (cal_cycles >= 0)
      check_hold(1'b0);
    end_case($sformatf("line at %0d trim %0d in the stop (lock point %0d trim %0d), re%s %s",
                       stopped_code, kept_trim, kept_code, kept_trim, lock_text(cycles),
                       $sformatf("(limit %0d) at %0d, comparisons%s, trim %0d, ready %0d %s",
                                 RELOCK_LIMIT, first_code, comparison_list(), trim, cal_cycles,
                                 $sformatf("cycles after relock, %s", hold_figures()))));
    restore_steps();
  endtask

  // Reset during the calibration and calibrate again from the middle trim
  task automatic calibration_reset_case();
    int  cycles;
    int  cal_cycles;
    int  kept_coarse;
    int  kept_fine;
    int  waited;
    int  trim_before;
    real period_ps;

    begin_case("reset during calibration");
    set_steps(0.85 * model.params.coarse_step_ps / 8.0);
    forced_start(7, 13.5, period_ps);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    model.set_meas_count(-1);
    waited = 0;
    while (model.core.cal_phase != model.core.CAL_FOLLOW && waited < 96) begin
      @(negedge model.ck_div);
      waited++;
    end
    trim_before = trim;
    check(model.core.cal_phase == model.core.CAL_FOLLOW && trim_before != 4,
          "no trim change before the reset");
    start(period_ps, 1'b0);
    #1;
    check(trim == 4 && cal_done === 1'b0 && cal_fail === 1'b0, "trim and status not reset");
    lock_calibrate(cycles, cal_cycles, kept_coarse, kept_fine);
    check(cycles >= 0 && cycles <= MCD_LOCK_LIMIT, lock_text(cycles));
    check(comparisons >= 1 && compare_trim[0] == 4, "search did not start again at trim 4");
    end_case($sformatf("reset at trim %0d in the search, %s (limit %0d), comparisons%s, %s",
                       trim_before, lock_text(cycles), MCD_LOCK_LIMIT, comparison_list(),
                       $sformatf("trim %0d, ready %0d cycles after lock, %s", trim, cal_cycles,
                                 hold_figures())));
    restore_steps();
  endtask

  // End the search with a residual of about one fine step, up or down
  // Eight steps at trim 4 differ from the coarse step by 0.9 of a step, and the balance lies
  // 0.95 or 0.05 of a step above the lock point 13, so the first comparison reads within and
  // the search ends there. The move to the centred form (k + 1, 5) then lands a code off the
  // balance, and ready must wait for the filter to find its pair there.
  task automatic residual_step_case(input string corner, input int sign);
    int  cycles;
    int  cal_cycles;
    int  kept_coarse;
    int  kept_fine;
    real period_ps;
    real step_ps;

    begin_case($sformatf("search residual %s one fine step, %s", sign > 0 ? "+" : "-", corner));
    step_ps = model.params.coarse_step_ps / (8.0 + 0.9 * real'(sign));
    set_steps(step_ps);
    forced_start(7, 13.0 + (sign > 0 ? 0.95 : 0.05), period_ps);
    lock_calibrate(cycles, cal_cycles, kept_coarse, kept_fine);
    check(cycles >= 0, lock_text(cycles));
    check(comparisons == 1 && compare_outcome[0] == WITHIN,
          $sformatf("comparisons%s", comparison_list()));
    check(kept_fine == 13 && int'(model.core.coarse_now) == kept_coarse + 1,
          $sformatf("lock point (%0d, %0d), now on coarse %0d", kept_coarse, kept_fine,
                    model.core.coarse_now));
    end_case($sformatf("%s, excess %+0.2f ps of a %0.2f ps step, lock point (%0d, %0d), %s",
                       ghz(period_ps), excess_ps(4), step_ps, kept_coarse, kept_fine,
                       $sformatf("comparisons%s, ready %0d cycles after lock on (%0d, %0d), %s",
                                 comparison_list(), cal_cycles, model.core.coarse_now,
                                 model.core.fine_now, hold_figures())));
    restore_steps();
  endtask

  // End the search on a long span at trim 3, about a fine step past the coarse step
  // Eight steps are 1.1 steps short at trim 4 and 1.2 and 1.05 steps long at trims 2 and 3,
  // so the search reads short, long and long and ends at trim 3 with no comparison within.
  // The other form of the lock point then lies a code or more off the balance, and ready
  // must wait for the filter to move there and reverse.
  task automatic residual_long_case(input string corner);
    int  cycles;
    int  cal_cycles;
    int  kept_coarse;
    int  kept_fine;
    int  centred_code;
    real period_ps;
    real excess_steps [8];

    begin_case($sformatf("search ends long at trim 3, %s", corner));
    excess_steps = '{-2.0, -1.6, -1.2, -1.05, 1.1, 1.5, 2.0, 2.5};
    for (int t = 0; t < 8; t++)
      model.set_fine_step(t, model.params.coarse_step_ps / (8.0 + excess_steps[t]));
    forced_start(7, 13.5, period_ps);
    wait_lock(release_ps, CAP_CYCLES, cycles);
    model.set_meas_count(-1);
    centred_code = -1;
    while (model.core.cal_phase != model.core.CAL_CENTRE && lock === 1'b1 && updates < 256)
      @(negedge model.ck_div);
    centred_code = code;
    kept_coarse  = int'(model.core.kept_coarse);
    kept_fine    = int'(model.core.kept_fine);
    calibrate(cal_cycles);
    if (cal_cycles >= 0)
      check_hold(1'b0);
    check(trim == 3 && cal_fail === 1'b0, $sformatf("trim %0d cal_fail %b", trim, cal_fail));
    check(comparisons == 3, $sformatf("comparisons%s", comparison_list()));
    end_case($sformatf("%s, lock point (%0d, %0d), %s, comparisons%s, centred on code %0d, %s",
                       ghz(period_ps), kept_coarse, kept_fine, lock_text(cycles),
                       comparison_list(), centred_code,
                       $sformatf("ready %0d cycles after lock on code %0d, %s", cal_cycles, code,
                                 hold_figures())));
    restore_steps();
  endtask

  // Drift the replica slowly after ready by a number of coarse steps, and follow it
  // Half a coarse step either way must need no carry. More than a coarse step carries once
  // with lock held, and the edges that the carry mixes are counted by the model.
  task automatic slow_drift_case(input real coarse_steps);
    bit  locked;
    bit  steady;
    int  ready_coarse;
    int  lowest_coarse;
    int  highest_coarse;
    int  ready_code;
    int  mixed_before;
    int  drift_cycles;
    real rate_ps;

    begin_case($sformatf("slow drift of %+0.1f coarse step after ready", coarse_steps));
    lock_first(PERIOD_4G8, locked);
    check(locked, "no ready before the drift");
    ready_coarse   = int'(model.core.coarse_now);
    ready_code     = code;
    lowest_coarse  = ready_coarse;
    highest_coarse = ready_coarse;
    mixed_before   = model.mixed_edges;
    drift_cycles   = SLOW_DRIFT_CYCLES * ((coarse_steps > 1.0 || coarse_steps < -1.0) ? 3 : 1);
    rate_ps        = coarse_steps * model.params.coarse_step_ps / real'(drift_cycles);
    model.set_drift(0.0, rate_ps);
    steady = 1'b1;
    repeat (drift_cycles) begin
      @(ref_cycles);
      if (lock !== 1'b1 || ready !== 1'b1 || lock_lost !== 1'b0)
        steady = 1'b0;
      if (int'(model.core.coarse_now) < lowest_coarse)
        lowest_coarse = int'(model.core.coarse_now);
      if (int'(model.core.coarse_now) > highest_coarse)
        highest_coarse = int'(model.core.coarse_now);
    end
    model.set_drift(0.0, 0.0);
    check(steady, "lock or ready dropped during the drift");
    if (coarse_steps > -1.0 && coarse_steps < 1.0)
      check(lowest_coarse == ready_coarse && highest_coarse == ready_coarse,
            $sformatf("carried to coarse %0d to %0d", lowest_coarse, highest_coarse));
    else
      check(lowest_coarse != highest_coarse, "no carry");
    wait_updates(FILTER_WAIT_UPDATES);
    check_hold(1'b0);
    end_case($sformatf("%+0.4f ps a cycle for %0d cycles, code %0d on coarse %0d to code %0d, %s",
                       rate_ps, drift_cycles, ready_code, ready_coarse, code,
                       $sformatf("coarse %0d to %0d, %0d mixed edges, %s", lowest_coarse,
                                 highest_coarse, model.mixed_edges - mixed_before,
                                 hold_figures())));
    model.clear_drift();
  endtask

  // Read another parameter set while the controller is held in reset
  task automatic use_params(input string path);
    model.set_rst_n(1'b0);
    model.load_params(path);
    for (int t = 0; t < 8; t++)
      saved_step_ps[t] = model.params.fine_step_ps[t];
  endtask

  initial begin
    int  residuals [6];
    real periods [3];

    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("ff_params=%s", ff_params_path))
      $fatal(1, "dll_bench: needs +params=FILE and +ff_params=FILE");
    trace                 = $test$plusargs("trace");
    seed                  = SEED;
    cases                 = 0;
    failures              = 0;
    holding               = 1'b0;
    preset_armed          = 1'b0;
    comparisons           = 0;
    updates               = 0;
    first_track           = -1;
    for (int i = 0; i < 2; i++) begin
      first_fallback[i] = 1'b0;
      first_mcd[i]      = 1'b0;
    end
    periods[0]   = PERIOD_3G2;
    periods[1]   = PERIOD_4G0;
    periods[2]   = PERIOD_4G8;
    residuals[0] = 4;
    residuals[1] = -4;
    residuals[2] = 12;
    residuals[3] = -12;
    residuals[4] = 14;
    residuals[5] = -14;

    // Start the pad clock with the controller in reset
    model.load_params(params_path);
    for (int t = 0; t < 8; t++)
      saved_step_ps[t] = model.params.fine_step_ps[t];
    period = PERIOD_4G8;
    model.set_period(period);
    #(fraction() * period);
    model.start_clock();
    $display("dll_bench: parameters %s, corner %s, seed %0d", params_path, model.params.corner,
             SEED);

    $display("dll_bench: both modes at 3.2, 4.0 and 4.8 GHz");
    foreach (periods[i]) begin
      mode_case(1'b0, periods[i]);
      mode_case(1'b1, periods[i]);
    end
    first_decision_case();

    $display("dll_bench: load residuals");
    foreach (residuals[i])
      residual_case(residuals[i]);

    $display("dll_bench: clock stop at each ref phase of ck_div");
    for (int p = 0; p < 8; p++)
      stop_case(PERIOD_4G8, p);
    for (int p = 0; p < 8; p++)
      stop_case(PERIOD_3G2, p);

    $display("dll_bench: trim calibration");
    calibration_case("calibration answer trim 0", 2.10, 1.80, 0.05, 0, 1'b0);
    calibration_case("calibration fails, span short", 1.80, 1.75, 0.05, 0, 1'b1);
    calibration_case("calibration fails, span long", 2.80, 2.70, 0.05, 7, 1'b1);

    $display("dll_bench: comparison outcomes from both neighbours");
    for (int outcome = SHORT; outcome <= WITHIN; outcome++) begin
      comparison_case(1'b1, outcome);
      comparison_case(1'b0, outcome);
    end

    $display("dll_bench: lock points at fine 0, 7, 8 and 16");
    lock_point_case("lock point at fine 0, pair 0/1", 7, 4, 0.5, 9, 0);
    lock_point_case("lock point at fine 16, pair 15/16", 7, 4, 15.5, 9, 15);
    lock_point_case("lock point at fine 8, pair 8/9", 7, 4, 8.5, 9, 8);
    lock_point_case("pair 7/8 reached by a carry down", 8, 4, 7.5, 9, 7);
    lock_point_case("pair 7/8 reached by a carry up", -1, 13, 7.5, 9, 7);

    $display("dll_bench: clock stop and reset during calibration");
    calibration_stop_case(1, "leaving the lock point");
    calibration_stop_case(2, "at the first comparison point");
    calibration_stop_case(3, "at the second comparison point");
    calibration_stop_case(4, "following the trim change");
    calibration_stop_case(5, "on the centred form");
    calibration_reset_case();

    $display("dll_bench: search residual of one fine step");
    residual_step_case("tt", 1);
    residual_step_case("tt", -1);
    residual_long_case("tt");
    use_params(ff_params_path);
    residual_step_case("ff", 1);
    residual_step_case("ff", -1);
    residual_long_case("ff");
    use_params(params_path);

    $display("dll_bench: reset from lock at another frequency");
    reset_case(PERIOD_4G8, PERIOD_3G2);
    reset_case(PERIOD_3G2, PERIOD_4G8);

    $display("dll_bench: detector memory window");
    window_case(0.02, PERIOD_4G8, 1'b0);
    window_case(0.5, PERIOD_4G8, 1'b0);
    window_case(0.02, PERIOD_3G2, 1'b0);
    window_case(0.0, PERIOD_4G8, 1'b1);
    window_case(0.02, PERIOD_4G8, 1'b1);
    window_case(0.5, PERIOD_3G2, 1'b1);

    $display("dll_bench: loss of lock");
    drift_case(0.5);
    drift_case(-0.5);
    slow_drift_case(0.5);
    slow_drift_case(-0.5);
    slow_drift_case(1.5);
    pinned_case(1'b0);
    pinned_case(1'b1);

    $display("dll_bench: majority filter");
    filter_case();

    $display("dll_bench: frequency step while locked");
    step_case(PERIOD_4G8, 1.0e12 / 4.75e9, 1'b1);
    step_case(PERIOD_4G0, 1.0e12 / 4.05e9, 1'b1);
    step_case(PERIOD_4G8, PERIOD_4G0, 1'b0);
    step_case(PERIOD_4G0, PERIOD_4G8, 1'b0);

    $display("dll_bench: %0d reference cycles, %0d model assertions", ref_cycles,
             model.assertion_failures);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);

    // No case expects a model assertion, so any one ends the run in failure
    if (model.assertion_failures != 0)
      $fatal(1, "dll_bench: %0d model assertions", model.assertion_failures);
    $display("dll_bench: done");
    $finish;
  end

endmodule
