// DLL controller

`timescale 1ps/1ps

module dll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        mode_fallback,
  input  logic        late,
  input  logic [31:0] meas_q,
  output logic [31:0] sel,
  output logic [15:0] fine_th,
  output logic [2:0]  trim,
  output logic        meas_arm,
  output logic        lock,
  output logic        lock_lost,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        ready
);

  typedef enum logic [2:0] {
    WAIT   = 3'd0,
    LOAD   = 3'd1,
    SETTLE = 3'd2,
    WALK   = 3'd3,
    TRACK  = 3'd4
  } phase_t;

  // Each state names what the next update does
  typedef enum logic [2:0] {
    CAL_IDLE   = 3'd0,
    CAL_START  = 3'd1,
    CAL_FIRST  = 3'd2,
    CAL_SECOND = 3'd3,
    CAL_FOLLOW = 3'd4,
    CAL_CENTRE = 3'd5,
    CAL_RELOCK = 3'd6,
    CAL_DONE   = 3'd7
  } cal_phase_t;

  // Codes and limits
  localparam logic [4:0] ENTRY_COARSE    = 5'd2;
  localparam logic [4:0] LOAD_COARSE_MAX = 5'd29;
  localparam logic [4:0] WALK_COARSE_MAX = 5'd29;
  localparam logic [4:0] ACQUIRE_MIN     = 5'd2;
  localparam logic [4:0] ACQUIRE_MAX     = 5'd29;
  localparam logic [4:0] COARSE_MIN      = 5'd0;
  localparam logic [4:0] COARSE_MAX      = 5'd31;
  localparam logic [4:0] LOAD_FINE       = 5'd4;
  localparam logic [4:0] FINE_MAX        = 5'd16;
  localparam logic [3:0] CENTRE_LOW      = 4'd4;
  localparam logic [3:0] CENTRE_HIGH     = 4'd11;
  localparam logic [2:0] TRIM_MID        = 3'd4;
  localparam logic [2:0] TRIM_MIN        = 3'd0;
  localparam logic [2:0] TRIM_MAX        = 3'd7;
  localparam logic [2:0] LOCK_DECISIONS  = 3'd4;
  localparam logic [1:0] FILTER_RUN      = 2'd3;
  localparam logic [2:0] DRIFT_MOVES     = 3'd4;
  localparam logic [5:0] NO_LOCK_UPDATES = 6'd56;

  function automatic logic [31:0] coarse_thermometer(input logic [4:0] coarse_code);
    coarse_thermometer = 32'hFFFF_FFFF << coarse_code;
  endfunction

  function automatic logic [15:0] fine_thermometer(input logic [4:0] fine_code);
    for (int i = 0; i < 16; i++)
      fine_thermometer[i] = (5'(i) < fine_code);
  endfunction

  // Thermometer of a count, bit n set while the count reaches n
  // A count of two bits takes the lowest three bits of its thermometer.
  function automatic logic [7:1] count_thermometer(input logic [2:0] count);
    for (int n = 1; n <= 7; n++)
      count_thermometer[n] = (count >= 3'(n));
  endfunction

  // Count of a thermometer
  function automatic logic [2:0] thermometer_count(input logic [7:1] thermometer);
    thermometer_count = '0;
    for (int n = 1; n <= 7; n++)
      if (thermometer[n])
        thermometer_count = 3'(n);
  endfunction

  // Exit select of a coarse code 8 high + low, from the thermometers of high and low
  // Bit i is set while the code does not reach i + 1, so each bit is one AOI21 of the two.
  function automatic logic [31:0] split_select(input logic [3:1] high, input logic [7:1] low);
    logic [4:0] high_reached;
    logic [7:0] low_reached;
    high_reached = {1'b0, high, 1'b1};
    low_reached  = {low, 1'b1};
    for (int i = 0; i < 31; i++)
      split_select[i] = !(high_reached[((i + 1) >> 3) + 1]
                          || (high_reached[(i + 1) >> 3] && low_reached[(i + 1) & 7]));
    split_select[31] = 1'b1;
  endfunction

  // Fine code of a thermometer, the count of its ones from bit 0
  function automatic logic [4:0] thermometer_fine(input logic [15:0] thermometer);
    thermometer_fine = '0;
    for (int j = 0; j < 16; j++)
      if (thermometer[j])
        thermometer_fine = 5'(j + 1);
  endfunction

  // Leading run of ones from bit 0 of the count
  function automatic logic [31:0] leading_run(input logic [31:0] q);
    leading_run[0] = q[0];
    for (int j = 1; j < 32; j++)
      leading_run[j] = leading_run[j - 1] & q[j];
  endfunction

  // Load 2 + count, at most LOAD_COARSE_MAX
  // Each count is marked by the last one of the leading run, and its code is ORed in from
  // that mark, so the depth grows with the log of the width and no adder follows the count.
  function automatic logic [4:0] load_coarse(input logic [31:0] q);
    logic [31:0] run;
    logic [32:0] last;
    run  = leading_run(q);
    last = {run[31], run[31:1] ^ run[30:0], ~run[0]};
    load_coarse = '0;
    for (int count = 0; count <= 32; count++)
      if (last[count])
        load_coarse = load_coarse | ((count >= int'(LOAD_COARSE_MAX) - int'(ENTRY_COARSE))
                                     ? LOAD_COARSE_MAX : ENTRY_COARSE + 5'(count));
  endfunction

  // Select of the loaded coarse code, straight from the leading run
  // Bit j is set once the code 2 + count reaches j, and bits from the top load code up are set.
  function automatic logic [31:0] load_select(input logic [31:0] q);
    logic [31:0] run;
    run = leading_run(q);
    load_select = '0;
    for (int j = 2; j < 32; j++)
      load_select[j] = (j >= int'(LOAD_COARSE_MAX)) || !run[j - 2];
  endfunction

  // Move the fine code by step, within coarse codes low to high
  // Only a move past fine 16 or below 0 carries, and a carry keeps the total code 8k + f, so
  // one past 16 lands on (k + 1, 9) and one below 0 on (k - 1, 7). At the last coarse code the
  // move stops at the end of the fine range. Returns {blocked, coarse, fine}.
  function automatic logic [10:0] fine_move(input logic [4:0] coarse_code,
                                            input logic [4:0] fine_code, input logic down,
                                            input logic [4:0] step, input logic [4:0] low,
                                            input logic [4:0] high);
    fine_move = {1'b0, coarse_code, fine_code};
    if (!down) begin
      if (fine_code + step <= FINE_MAX)
        fine_move = {1'b0, coarse_code, fine_code + step};
      else if (coarse_code < high)
        fine_move = {1'b0, coarse_code + 5'd1, fine_code + step - 5'd8};
      else if (fine_code < FINE_MAX)
        fine_move = {1'b0, coarse_code, FINE_MAX};
      else
        fine_move[10] = 1'b1;
    end else begin
      if (fine_code >= step)
        fine_move = {1'b0, coarse_code, fine_code - step};
      else if (coarse_code > low)
        fine_move = {1'b0, coarse_code - 5'd1, fine_code + 5'd8 - step};
      else if (fine_code != 5'd0)
        fine_move = {1'b0, coarse_code, 5'd0};
      else
        fine_move[10] = 1'b1;
    end
  endfunction

  phase_t      phase, phase_update;
  logic [4:0]  coarse, coarse_update;
  logic [4:0]  fine;
  logic [31:0] sel_code, sel_update;
  logic [15:0] fine_th_code, fine_th_update;
  logic [2:0]  trim_code, trim_update;
  logic        meas_arm_next, meas_arm_update;
  logic        fast, fast_update;
  logic        seen_early, seen_early_update;
  logic        lock_lost_update;
  logic        last_late, last_late_update;
  logic        run_late, run_late_update;
  logic        drift_late, drift_late_update;

  cal_phase_t  cal_phase, cal_phase_update;
  logic [1:0]  cal_step, cal_step_update;
  logic        cal_fail_update;
  logic        calibrating, calibrating_update;
  logic        first_late, first_late_update;
  logic [3:1]  kept_coarse_high;
  logic [7:1]  kept_coarse_low;
  logic [31:0] kept_sel;
  logic [15:0] kept_fine_th;
  logic [4:0]  kept_coarse;
  logic [3:0]  kept_fine;
  logic [2:0]  kept_trim;
  logic [1:0]  kept_step;
  logic        keep_point;

  logic        lock_update;
  logic [2:0]  alternations, alternations_update;
  logic [1:0]  run_count, run_count_update;
  logic [2:0]  drift_count, drift_count_update;
  logic [5:0]  no_lock_count, no_lock_count_next;
  logic        timed_out;

  logic        clear_n;
  logic        restore_request;
  logic        restore;
  logic        restoring;

  // Codes as the line sees them
  logic [4:0]  coarse_now;
  logic [4:0]  fine_now;
  logic [2:0]  trim_now;
  logic [31:0] sel_now;
  cal_phase_t  cal_phase_now;
  logic [1:0]  cal_step_now;
  logic        fast_now;

  // Lock point and its comparison points
  // The update after a pair is found takes the lower code of the pair from the code and the
  // last decision, and keeps it with the trim and the search step. Both comparison points
  // differ from the lock point by one coarse step less eight fine steps. From a lock point at
  // fine 8 or more they lie on the next coarse element, below 8 on the one before.
  logic [4:0]  lock_point_coarse;
  logic [3:0]  lock_point_fine;
  logic        from_above;
  logic        point_reachable;
  logic [4:0]  point_coarse;
  logic [4:0]  point_fine;
  logic        centred;

  assign clear_n     = rst_n & ~hold;
  assign cal_done    = (cal_phase == CAL_DONE);
  assign ready       = lock & cal_done;

  assign lock_point_coarse = (cal_phase == CAL_START) ? coarse : kept_coarse;
  assign lock_point_fine   = (cal_phase == CAL_START) ? 4'(last_late ? fine : fine - 5'd1)
                                                      : kept_fine;

  assign from_above      = lock_point_fine[3];
  assign point_reachable = from_above ? (lock_point_coarse != COARSE_MAX)
                                      : (lock_point_coarse != COARSE_MIN);
  assign point_coarse    = from_above ? lock_point_coarse + 5'd1 : lock_point_coarse - 5'd1;
  assign point_fine      = from_above ? {1'b0, lock_point_fine} - 5'd8
                                      : {1'b0, lock_point_fine} + 5'd8;
  assign centred         = (lock_point_fine >= CENTRE_LOW) && (lock_point_fine <= CENTRE_HIGH);

  // Return the line to the kept lock point under a clock stop during calibration
  // hold stops ck_div, so no edge can load the kept codes before the clock stops. The
  // restore flag is set by hold itself, and while it is set the line's codes and trim are
  // driven from the kept lock point, with no clock edge. Every code bit is retimed inside the
  // line cells on their own input's low phase, so the change is taken cleanly once the pad
  // clock has run about four reference cycles past ck_stop (two for stop_sync, one for the
  // cells and one for the line's own delay). The first ck_div edge after hold falls loads the
  // kept codes into the registers and clears the flag. A stop as a pair is found, before it
  // is kept, leaves the codes on the pair. Each third of the outputs takes a flag of its own
  // from a dll_ctrl_line, so that only one flop and no buffer tree stands ahead of their mux,
  // and the next state reads the first third's flag. A flag set by a stop that meets the end
  // of the calibration is ignored by the next state, which follows it only while
  // calibrating. A flag that outlives a reset shows the entry point, since rst_n sets the
  // kept codes to it as well.
  assign restore_request = hold & calibrating;
  assign restoring       = restore & calibrating;

  assign coarse_now    = restoring ? kept_coarse : coarse;
  assign fine_now      = restoring ? {1'b0, kept_fine} : fine;
  assign trim_now      = restoring ? kept_trim : trim_code;
  assign sel_now       = restoring ? kept_sel : sel_code;
  assign cal_phase_now = cal_phase_t'(restoring ? CAL_RELOCK : cal_phase);
  assign cal_step_now  = restoring ? kept_step : cal_step;
  assign fast_now      = restoring ? 1'b0 : fast;


  // Step the phase, the codes, the calibration and the lock state for either decision
  // late settles only about 145 ps before ck_div rises at ss, too little for the code
  // arithmetic behind it. Both outcomes are therefore worked out from the registered state,
  // and late only picks one of them in front of the flops.
  for (genvar d = 0; d < 2; d++) begin : outcome
    localparam logic assumed_late = 1'(d);

    phase_t      phase_next;
    logic [4:0]  coarse_next;
    logic [4:0]  fine_next;
    logic [4:0]  coarse_loaded;
    logic [4:0]  fine_loaded;
    logic [31:0] sel_next;
    logic [15:0] fine_th_next;
    logic        fast_next;
    logic        seen_early_next;
    logic        lock_lost_next;
    logic        last_late_next;
    logic        run_late_next;
    logic        drift_late_next;
    logic        lock_next;
    logic [2:0]  alternations_next;
    logic [1:0]  run_count_next;
    logic [2:0]  drift_count_next;
    cal_phase_t  cal_phase_next;
    logic [1:0]  cal_step_next;
    logic [2:0]  trim_next;
    logic        cal_fail_next;
    logic        first_late_next;
    logic        calibrating_next;

    logic        decide;
    logic        comparing;
    logic        reversal;
    logic        move;
    logic        turned;
    logic        pair_found;
    logic [4:0]  step;
    logic [4:0]  coarse_low, coarse_high;
    logic        blocked;
    logic        drifted;
    logic        span_short;
    logic        span_long;
    logic        search_over;
    logic        sel_good;

    always_comb begin
      phase_next         = phase;
      coarse_next        = coarse_now;
      fine_next          = fine_now;
      fast_next          = fast_now;
      seen_early_next    = seen_early;
      lock_lost_next     = lock_lost;
      last_late_next     = last_late;
      run_late_next      = run_late;
      drift_late_next    = drift_late;
      lock_next          = lock;
      alternations_next  = alternations;
      run_count_next     = run_count;
      drift_count_next   = drift_count;
      cal_phase_next     = cal_phase_now;
      cal_step_next      = cal_step_now;
      trim_next          = trim_now;
      cal_fail_next      = cal_fail;
      first_late_next    = first_late;
      decide             = 1'b0;
      reversal           = 1'b0;
      move               = 1'b0;
      turned             = 1'b0;
      pair_found         = 1'b0;
      step               = 5'd1;
      coarse_low         = lock ? COARSE_MIN : ACQUIRE_MIN;
      coarse_high        = lock ? COARSE_MAX : ACQUIRE_MAX;
      blocked            = 1'b0;
      drifted            = 1'b0;
      span_short         = 1'b0;
      span_long          = 1'b0;
      search_over        = 1'b0;
      comparing          = lock && ((cal_phase_now == CAL_START) || (cal_phase_now == CAL_FIRST)
                                    || (cal_phase_now == CAL_SECOND));

      // Arm the measurement on the first update
      if ((phase == WAIT) && !mode_fallback) begin
        phase_next = LOAD;

      // Walk one coarse step an update
      // The entry point can lie in the detector's late half cycle, so late is ignored until
      // an early decision has been seen. The first late after that is one step past the
      // balance point. An early decision at the top coarse code starts the fine walk there,
      // so that fallback reaches the same codes as a saturated load.
      end else if ((phase == WAIT) || (phase == WALK)) begin
        phase_next = WALK;
        if (!assumed_late)
          seen_early_next = 1'b1;
        if (assumed_late && seen_early && (coarse_now > ENTRY_COARSE)) begin
          phase_next  = TRACK;
          coarse_next = coarse_now - 5'd1;
          fine_next   = 5'd0;
          fast_next   = 1'b1;
        end else if (coarse_now < WALK_COARSE_MAX) begin
          coarse_next = coarse_now + 5'd1;
          fine_next   = 5'd0;
        end else if (!assumed_late) begin
          phase_next = TRACK;
          fine_next  = fine_now + 5'd2;
          fast_next  = 1'b1;
        end else begin
          blocked = 1'b1;
        end

      // Load 2 + count with fine 4
      // The loaded code and its select are taken from meas_q below, beside the moves.
      end else if (phase == LOAD) begin
        phase_next = SETTLE;
        fast_next  = 1'b1;

      // Skip the decision of the update after a load
      // Each coarse element takes its new select on the first edge it sees, so a long load
      // walks in about two elements a cycle and may not have reached the line's exit by the
      // next update.
      end else if (phase == SETTLE) begin
        phase_next = TRACK;

      end else if (phase == TRACK) begin
        decide = 1'b1;

      end else begin
        phase_next = WAIT;
      end

      // Compare eight fine steps with the coarse step
      // The update that leaves the lock point and the one at the first point read nothing for
      // the filter, and the update at the second point reads both decisions. Two late ones
      // from above mean the span is short and trim goes down, which adds load to every unit.
      // From below the signs swap, and one of each means the span is within a fine step.
      if (decide && comparing) begin
        run_count_next   = 2'd0;
        drift_count_next = 3'd0;

        if (cal_phase_now == CAL_START) begin
          if (point_reachable) begin
            coarse_next    = point_coarse;
            fine_next      = point_fine;
            cal_phase_next = CAL_FIRST;
          end else begin
            coarse_next    = lock_point_coarse;
            fine_next      = {1'b0, lock_point_fine};
            cal_fail_next  = 1'b1;
            cal_phase_next = CAL_CENTRE;
          end

        end else if (cal_phase_now == CAL_FIRST) begin
          first_late_next = assumed_late;
          coarse_next     = point_coarse;
          fine_next       = point_fine + 5'd1;
          cal_phase_next  = CAL_SECOND;

        end else begin
          span_short = from_above ? (first_late && assumed_late) : (!first_late && !assumed_late);
          span_long  = from_above ? (!first_late && !assumed_late) : (first_late && assumed_late);

          // Search trim from its middle code, two, one and one codes a comparison
          // The search ends on the highest code whose span is not short, so an odd code
          // whose span is short steps down once more. Trim 0 is reached untested and takes a
          // fourth comparison. An end code that still finds the span out of reach sets
          // cal_fail, and the loop runs on it.
          search_over = 1'b1;
          if (span_short || span_long) begin
            case (cal_step_now)
              2'd0: begin
                trim_next     = span_short ? trim_now - 3'd2 : trim_now + 3'd2;
                cal_step_next = 2'd1;
                search_over   = 1'b0;
              end
              2'd1: begin
                trim_next     = span_short ? trim_now - 3'd1 : trim_now + 3'd1;
                cal_step_next = 2'd2;
                search_over   = 1'b0;
              end
              2'd2: begin
                if (span_short)
                  trim_next = trim_now - 3'd1;
                if (span_short && (trim_now == TRIM_MIN + 3'd1)) begin
                  cal_step_next = 2'd3;
                  search_over   = 1'b0;
                end
                if (span_long && (trim_now == TRIM_MAX))
                  cal_fail_next = 1'b1;
              end
              default:
                if (span_short)
                  cal_fail_next = 1'b1;
            endcase
          end

          // Return to the lock point, or end on its centred form
          // The centred form has the dither pair within fine 4 to 12, so that drift of half a
          // coarse step either way needs no carry.
          if (search_over) begin
            coarse_next    = centred ? lock_point_coarse : point_coarse;
            fine_next      = centred ? {1'b0, lock_point_fine} : point_fine;
            cal_phase_next = CAL_CENTRE;
          end else begin
            coarse_next    = lock_point_coarse;
            fine_next      = {1'b0, lock_point_fine};
            cal_phase_next = CAL_FOLLOW;
          end
        end

      end else if (decide) begin
        // late is used at the edge with no synchronizer. bbpd retimes it on the rising edge of
        // ref, half a ref cycle before ck_div rises, and two ck_div flops would delay each
        // decision by two updates so that the decisions came in pairs and never alternated.

        // Track alternating decisions
        reversal       = (alternations != 3'd0) && (assumed_late != last_late);
        last_late_next = assumed_late;
        if (!reversal)
          alternations_next = 3'd1;
        else if (alternations != LOCK_DECISIONS)
          alternations_next = alternations + 3'd1;

        // Walk two codes an update until the first reversal
        if (fast_now && !reversal)
          step = 5'd2;
        if (reversal)
          fast_next = 1'b0;

        // Apply the majority filter while locked
        if (!lock) begin
          move = 1'b1;
        end else if ((run_count != 2'd0) && (assumed_late == run_late)) begin
          if (run_count + 2'd1 == FILTER_RUN) begin
            move           = 1'b1;
            run_count_next = 2'd0;
          end else begin
            run_count_next = run_count + 2'd1;
          end
        end else begin
          run_late_next  = assumed_late;
          run_count_next = 2'd1;
        end

        // Move the fine code, carrying only past its ends
        if (move)
          {blocked, coarse_next, fine_next} = fine_move(coarse_now, fine_now, assumed_late, step,
                                                        coarse_low, coarse_high);

        // Count filtered moves in one direction
        // A trim change moves the lock point by up to a few codes, so the moves that follow
        // one in the calibration are not taken for drift.
        if (lock && move) begin
          if ((drift_count != 3'd0) && (assumed_late == drift_late)) begin
            if (drift_count != DRIFT_MOVES)
              drift_count_next = drift_count + 3'd1;
            drifted = (drift_count_next == DRIFT_MOVES) && (cal_phase_now != CAL_FOLLOW)
                      && (cal_phase_now != CAL_CENTRE);
          end else begin
            turned           = (drift_count != 3'd0);
            drift_late_next  = assumed_late;
            drift_count_next = 3'd1;
          end
        end

        // Declare lock
        if (!lock && (alternations_next == LOCK_DECISIONS))
          lock_next = 1'b1;

        // Find the dither pair at lock, or where the filter reverses after a trim change
        // The pair is the code before and after the last move, and the next update keeps it.
        if (lock_next && !lock && ((cal_phase_now == CAL_IDLE) || (cal_phase_now == CAL_RELOCK)))
          pair_found = 1'b1;
        if (turned && !blocked && (cal_phase_now == CAL_FOLLOW))
          pair_found = 1'b1;
        if (turned && !blocked && (cal_phase_now == CAL_CENTRE))
          cal_phase_next = CAL_DONE;
        if (pair_found)
          cal_phase_next = CAL_START;
      end

      // Flag loss of lock, sticky until reset
      if (drifted || blocked || (timed_out && !lock_next))
        lock_lost_next = 1'b1;

      // Drop lock and reacquire from the present code
      // A calibration under way goes back to the trim and step of its kept lock point, and
      // takes the search up again at the next lock.
      if (lock && (drifted || blocked)) begin
        lock_next          = 1'b0;
        fast_next          = 1'b1;
        alternations_next  = 3'd0;
        run_count_next     = 2'd0;
        drift_count_next   = 3'd0;
        if (calibrating) begin
          cal_phase_next = CAL_RELOCK;
          trim_next      = kept_trim;
          cal_step_next  = kept_step;
        end
      end

      calibrating_next = (cal_phase_next == CAL_FIRST) || (cal_phase_next == CAL_SECOND)
                         || (cal_phase_next == CAL_FOLLOW) || (cal_phase_next == CAL_CENTRE)
                         || (cal_phase_next == CAL_RELOCK);
    end

    // Take the load apart from the moves
    // meas_q then reaches the flops through the count alone, and not through the compares of
    // the select logic.
    assign coarse_loaded = (phase == LOAD) ? load_coarse(meas_q) : coarse_next;
    assign fine_loaded   = (phase == LOAD) ? LOAD_FINE : fine_next;

    // Check the exit register against the coarse code
    always_comb begin
      sel_good = (sel_now == coarse_thermometer(coarse_now));
      if (phase == LOAD)
        sel_next = load_select(meas_q);
      else if (sel_good && (coarse_next == coarse_now))
        sel_next = sel_now;
      else if (sel_good && ({1'b0, coarse_next} == {1'b0, coarse_now} + 6'd1))
        sel_next = sel_now << 1;
      else if (sel_good && ({1'b0, coarse_next} + 6'd1 == {1'b0, coarse_now}))
        sel_next = (sel_now >> 1) | 32'h8000_0000;
      else
        sel_next = coarse_thermometer(coarse_next);

      fine_th_next = fine_thermometer(fine_loaded);
    end

  end

  // Arm and lock timer
  // Neither reads late. The arm rises on the first update and falls on the load. The timer
  // counts updates without lock, and a lock declared on the update that would time out holds
  // lock_lost low above.
  always_comb begin
    meas_arm_next = meas_arm;
    if ((phase == WAIT) && !mode_fallback)
      meas_arm_next = 1'b1;
    else if (phase == LOAD)
      meas_arm_next = 1'b0;

    no_lock_count_next = no_lock_count;
    if (lock)
      no_lock_count_next = 6'd0;
    else if (no_lock_count != NO_LOCK_UPDATES)
      no_lock_count_next = no_lock_count + 6'd1;
  end

  assign timed_out = !lock && (no_lock_count == NO_LOCK_UPDATES - 6'd1);

  // Pick the outcome of late, or keep the state while hold is high
  // Both settle only about 145 ps before ck_div rises at ss and may change 9 ps after it, so
  // every path from them must fit that window, and only a short buffer tree can stand in it.
  // Each group of six bits therefore takes three select lines of its own from a
  // dll_ctrl_select, one for each case, and each bit passes its own dll_ctrl_pick, one AND-OR
  // gate. Synthesis keeps both as modules, so late and hold reach every flop through an
  // inverter at most, one select gate and the AND-OR gate, and no repeated select gate is
  // merged with another.
  localparam int STEP_BITS = 73;
  localparam int ARM_BITS  = 1;
  localparam int LOCK_BITS = 9;

  logic [STEP_BITS-1:0] step_kept, step_if_late, step_if_early, step_picked;
  logic                 arm_picked;
  logic [LOCK_BITS-1:0] lock_kept, lock_if_late, lock_if_early, lock_picked;
  logic [2:0]           phase_picked, cal_phase_picked;

  assign step_kept     = {phase, coarse, sel_code, fine_th_code, trim_code, fast, seen_early,
                          lock_lost, last_late, run_late, drift_late, cal_phase, cal_step,
                          cal_fail, calibrating, first_late};
  assign step_if_late  = {outcome[1].phase_next, outcome[1].coarse_loaded,
                          outcome[1].sel_next, outcome[1].fine_th_next,
                          outcome[1].trim_next, outcome[1].fast_next,
                          outcome[1].seen_early_next, outcome[1].lock_lost_next,
                          outcome[1].last_late_next, outcome[1].run_late_next,
                          outcome[1].drift_late_next, outcome[1].cal_phase_next,
                          outcome[1].cal_step_next, outcome[1].cal_fail_next,
                          outcome[1].calibrating_next, outcome[1].first_late_next};
  assign step_if_early = {outcome[0].phase_next, outcome[0].coarse_loaded,
                          outcome[0].sel_next, outcome[0].fine_th_next,
                          outcome[0].trim_next, outcome[0].fast_next,
                          outcome[0].seen_early_next, outcome[0].lock_lost_next,
                          outcome[0].last_late_next, outcome[0].run_late_next,
                          outcome[0].drift_late_next, outcome[0].cal_phase_next,
                          outcome[0].cal_step_next, outcome[0].cal_fail_next,
                          outcome[0].calibrating_next, outcome[0].first_late_next};
  assign lock_kept     = {lock, alternations, run_count, drift_count};
  assign lock_if_late  = {outcome[1].lock_next, outcome[1].alternations_next,
                          outcome[1].run_count_next, outcome[1].drift_count_next};
  assign lock_if_early = {outcome[0].lock_next, outcome[0].alternations_next,
                          outcome[0].run_count_next, outcome[0].drift_count_next};

  // The arm does not read late, and the lock and filter state are cleared by hold, so
  // keeping them changes nothing
  localparam int PICK_BITS  = STEP_BITS + ARM_BITS + LOCK_BITS;

  // Complements of late and hold, shared by the groups
  logic late_n, hold_n;

  dll_ctrl_inv late_invert (.a(late), .y(late_n));
  dll_ctrl_inv hold_invert (.a(hold), .y(hold_n));

  localparam int GROUP_BITS = 6;
  localparam int GROUPS     = (PICK_BITS + GROUP_BITS - 1) / GROUP_BITS;

  logic [PICK_BITS-1:0] pick_kept, pick_if_late, pick_if_early, pick_picked;

  assign pick_kept     = {step_kept, meas_arm, lock_kept};
  assign pick_if_late  = {step_if_late, meas_arm_next, lock_if_late};
  assign pick_if_early = {step_if_early, meas_arm_next, lock_if_early};

  for (genvar g = 0; g < GROUPS; g++) begin : pick_group
    localparam int FIRST = g * GROUP_BITS;
    localparam int LAST  = (FIRST + GROUP_BITS < PICK_BITS) ? FIRST + GROUP_BITS : PICK_BITS;

    logic keep, take_late, take_early;

    dll_ctrl_select select (
      .late       (late),
      .late_n     (late_n),
      .hold       (hold),
      .hold_n     (hold_n),
      .keep       (keep),
      .take_late  (take_late),
      .take_early (take_early)
    );

    for (genvar i = FIRST; i < LAST; i++) begin : pick_bit
      dll_ctrl_pick pick (
        .keep       (keep),
        .take_late  (take_late),
        .take_early (take_early),
        .kept       (pick_kept[i]),
        .if_late    (pick_if_late[i]),
        .if_early   (pick_if_early[i]),
        .picked     (pick_picked[i])
      );
    end
  end

  assign {step_picked, arm_picked, lock_picked} = pick_picked;

  assign {phase_picked, coarse_update, sel_update, fine_th_update, trim_update,
          fast_update, seen_early_update, lock_lost_update, last_late_update, run_late_update,
          drift_late_update, cal_phase_picked, cal_step_update, cal_fail_update,
          calibrating_update, first_late_update} = step_picked;
  assign meas_arm_update = arm_picked;
  assign {lock_update, alternations_update, run_count_update, drift_count_update} = lock_picked;
  assign phase_update     = phase_t'(phase_picked);
  assign cal_phase_update = cal_phase_t'(cal_phase_picked);

  // Drive the line from the codes or the kept lock point
  localparam int LINE_BITS  = 51;
  localparam int LINE_GROUP = 17;

  logic [LINE_BITS-1:0] line_kept, line_code, line_shown;

  assign line_kept = {kept_sel, kept_fine_th, kept_trim};
  assign line_code = {sel_code, fine_th_code, trim_code};

  // Only the first third's flag is read inside
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0]           line_restore;
  /* verilator lint_on UNUSEDSIGNAL */

  for (genvar g = 0; g < 3; g++) begin : line_group
    localparam int FIRST = g * LINE_GROUP;
    localparam int LAST  = FIRST + LINE_GROUP;

    dll_ctrl_line #(.WIDTH(LINE_GROUP)) lines (
      .clk             (clk),
      .restore_request (restore_request),
      .kept            (line_kept[LAST-1:FIRST]),
      .code            (line_code[LAST-1:FIRST]),
      .restore         (line_restore[g]),
      .line            (line_shown[LAST-1:FIRST])
    );
  end

  assign restore = line_restore[0];

  assign {sel, fine_th, trim} = line_shown;

  // Codes, calibration and start-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= WAIT;
      coarse       <= ENTRY_COARSE;
      sel_code     <= coarse_thermometer(ENTRY_COARSE);
      fine_th_code <= '0;
      trim_code    <= TRIM_MID;
      meas_arm     <= 1'b0;
      fast         <= 1'b0;
      seen_early   <= 1'b0;
      lock_lost    <= 1'b0;
      last_late    <= 1'b0;
      run_late     <= 1'b0;
      drift_late   <= 1'b0;
      cal_phase    <= CAL_IDLE;
      cal_step     <= 2'd0;
      cal_fail     <= 1'b0;
      calibrating  <= 1'b0;
      first_late   <= 1'b0;
    end else begin
      phase        <= phase_update;
      coarse       <= coarse_update;
      sel_code     <= sel_update;
      fine_th_code <= fine_th_update;
      trim_code    <= trim_update;
      meas_arm     <= meas_arm_update;
      fast         <= fast_update;
      seen_early   <= seen_early_update;
      lock_lost    <= lock_lost_update;
      last_late    <= last_late_update;
      run_late     <= run_late_update;
      drift_late   <= drift_late_update;
      cal_phase    <= cal_phase_update;
      cal_step     <= cal_step_update;
      cal_fail     <= cal_fail_update;
      calibrating  <= calibrating_update;
      first_late   <= first_late_update;
    end
  end

  // Keep the lock point, its trim and its search step
  // The update that leaves the lock point for the first comparison point keeps it. The coarse
  // code is kept as 8 high + low, each part as a thermometer, so that under a stop each exit
  // select bit comes from the kept flops through one AOI21 and the restore mux. Neither late
  // nor hold enters: the keeping update needs lock, which hold clears at once. The kept point
  // is read only while calibrating, which the keeping update is not, and an edge under hold
  // keeps the state, so the keeping update comes again after the restart.
  assign keep_point   = (phase == TRACK) && lock && (cal_phase == CAL_START);
  assign kept_coarse  = {2'(thermometer_count({4'd0, kept_coarse_high})),
                         thermometer_count(kept_coarse_low)};
  assign kept_sel     = split_select(kept_coarse_high, kept_coarse_low);
  assign kept_fine_th = fine_thermometer({1'b0, kept_fine});
  assign fine        = thermometer_fine(fine_th_code);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kept_coarse_high <= 3'(count_thermometer({1'b0, ENTRY_COARSE[4:3]}));
      kept_coarse_low  <= count_thermometer(ENTRY_COARSE[2:0]);
      kept_fine        <= 4'd0;
      kept_trim        <= TRIM_MID;
      kept_step        <= 2'd0;
    end else if (keep_point) begin
      kept_coarse_high <= 3'(count_thermometer({1'b0, lock_point_coarse[4:3]}));
      kept_coarse_low  <= count_thermometer(lock_point_coarse[2:0]);
      kept_fine        <= lock_point_fine;
      kept_trim        <= trim_code;
      kept_step        <= cal_step;
    end
  end

  // Lock and filter state. hold clears it asynchronously because stop_sync
  // stops ck_div at the same time, so no clock edge would see hold.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      lock          <= 1'b0;
      alternations  <= 3'd0;
      run_count     <= 2'd0;
      drift_count   <= 3'd0;
      no_lock_count <= 6'd0;
    end else begin
      lock          <= lock_update;
      alternations  <= alternations_update;
      run_count     <= run_count_update;
      drift_count   <= drift_count_update;
      no_lock_count <= no_lock_count_next;
    end
  end

endmodule

// Select lines of a group
// keep is high under hold, take_late on a late decision and take_early on an early one. Each
// line is one gate from late or hold or their complements, a module that synthesis keeps, so
// that keep is not folded back into hold and each line drives only its own six picks.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module dll_ctrl_select (
  input  logic late,
  input  logic late_n,
  input  logic hold,
  input  logic hold_n,
  output logic keep,
  output logic take_late,
  output logic take_early
);

  dll_ctrl_nor2 late_gate  (.a(late_n), .b(hold), .y(take_late));
  dll_ctrl_nor2 early_gate (.a(late), .b(hold), .y(take_early));
  dll_ctrl_inv  keep_gate  (.a(hold_n), .y(keep));

endmodule

// Line codes of a group
// The restore flag is set by the restore request with no clock edge and cleared by the next
// edge. Each group has a flop of its own, a module that synthesis keeps, so that the flag
// drives its group's muxes straight from the flop.
(* keep_hierarchy *)
module dll_ctrl_line #(
  parameter int WIDTH = 17
) (
  input  logic             clk,
  input  logic             restore_request,
  input  logic [WIDTH-1:0] kept,
  input  logic [WIDTH-1:0] code,
  output logic             restore,
  output logic [WIDTH-1:0] line
);

  always_ff @(posedge clk or posedge restore_request) begin
    if (restore_request)
      restore <= 1'b1;
    else
      restore <= 1'b0;
  end

  assign line = restore ? kept : code;

endmodule

// Pick of one bit
// Exactly one of keep, take_late and take_early is high, so the bit is one AND-OR gate of three
// pairs, a module that synthesis keeps, and each select line reaches the flop through it alone.
(* keep_hierarchy *)
module dll_ctrl_pick (
  input  logic keep,
  input  logic take_late,
  input  logic take_early,
  input  logic kept,
  input  logic if_late,
  input  logic if_early,
  output logic picked
);

  assign picked = (keep & kept) | (take_late & if_late) | (take_early & if_early);

endmodule

(* keep_hierarchy *)
module dll_ctrl_inv (
  input  logic a,
  output logic y
);

  assign y = ~a;

endmodule

(* keep_hierarchy *)
module dll_ctrl_nor2 (
  input  logic a,
  input  logic b,
  output logic y
);

  assign y = ~(a | b);

endmodule

/* verilator lint_on DECLFILENAME */
