// DLL controller

`timescale 1ps/1ps

module dll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        mode_fallback,
  input  logic        late,
  input  logic        cal_late,
  input  logic [31:0] meas_q,
  output logic [31:0] sel,
  output logic [6:0]  fine_th,
  output logic [2:0]  trim,
  output logic        meas_arm,
  output logic        cal_arm,
  output logic        lock,
  output logic        lock_lost,
  output logic        cal_fail
);

  typedef enum logic [2:0] {
    WAIT   = 3'd0,
    LOAD   = 3'd1,
    SETTLE = 3'd2,
    WALK   = 3'd3,
    TRACK  = 3'd4
  } phase_t;

  // Each state names the decision that the next update reads
  typedef enum logic [2:0] {
    CAL_IDLE  = 3'd0,
    CAL_BIT2  = 3'd1,
    CAL_BIT1  = 3'd2,
    CAL_BIT0  = 3'd3,
    CAL_CHECK = 3'd4,
    CAL_DONE  = 3'd5
  } cal_state_t;

  // Codes and limits
  localparam logic [4:0] ENTRY_COARSE    = 5'd2;
  localparam logic [4:0] LOAD_COARSE_MAX = 5'd29;
  localparam logic [4:0] WALK_COARSE_MAX = 5'd29;
  localparam logic [2:0] LOAD_FINE       = 3'd4;
  localparam logic [2:0] TRIM_MID        = 3'd4;
  localparam logic [2:0] TRIM_MIN        = 3'd0;
  localparam logic [2:0] TRIM_MAX        = 3'd7;
  localparam logic [7:0] ACQUIRE_MIN     = 8'd16;
  localparam logic [7:0] ACQUIRE_MAX     = 8'd239;
  localparam logic [7:0] CODE_MIN        = 8'd0;
  localparam logic [7:0] CODE_MAX        = 8'd255;
  localparam logic [2:0] LOCK_DECISIONS  = 3'd4;
  localparam logic [1:0] FILTER_RUN      = 2'd3;
  localparam logic [2:0] DRIFT_MOVES     = 3'd4;
  localparam logic [5:0] NO_LOCK_UPDATES = 6'd56;

  function automatic logic [31:0] coarse_thermometer(input logic [4:0] coarse);
    coarse_thermometer = 32'hFFFF_FFFF << coarse;
  endfunction

  function automatic logic [6:0] fine_thermometer(input logic [2:0] fine);
    for (int i = 0; i < 7; i++)
      fine_thermometer[i] = (3'(i) < fine);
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

  phase_t      phase, phase_update;
  logic [7:0]  code, code_update;
  logic [31:0] sel_update;
  logic [6:0]  fine_th_update;
  logic        meas_arm_update;
  logic        fast, fast_update;
  logic        seen_early, seen_early_update;
  logic        lock_lost_update;
  logic        last_late, last_late_update;
  logic        run_late, run_late_update;
  logic        drift_late, drift_late_update;

  cal_state_t  cal_state, cal_state_next;
  logic [2:0]  trim_next;
  logic        cal_fail_next;
  cal_state_t  cal_state_update;
  logic [2:0]  trim_update;
  logic        cal_fail_update;
  logic        cal_arm_rise_update;
  logic        cal_arming;
  logic        cal_arm_rise, cal_arm_fall;

  logic        lock_update;
  logic [2:0]  alternations, alternations_update;
  logic [1:0]  run_count, run_count_update;
  logic [2:0]  drift_count, drift_count_update;
  logic [5:0]  no_lock_count, no_lock_count_update;

  logic [4:0]  coarse;
  logic        clear_n;

  assign coarse  = code[7:3];
  assign clear_n = rst_n & ~hold;

  // Search trim from the top bit down
  // late from span_cal says the fine span is short, so the bit under test is cleared to
  // lengthen it. The search ends on the highest code whose span is not short, and a fourth
  // decision is taken there. Trim 0 is reached untested, so its decision settles whether the
  // span is out of reach. Trim 7 is reached only after an early decision at 7, so it ends in
  // cal_fail unless the fourth decision finds the span short.
  always_comb begin
    cal_state_next = cal_state;
    trim_next      = trim;
    cal_fail_next  = cal_fail;
    cal_arming     = 1'b0;

    case (cal_state)
      CAL_IDLE: begin
        cal_state_next = CAL_BIT2;
        trim_next      = TRIM_MID;
        cal_arming     = 1'b1;
      end

      CAL_BIT2: begin
        cal_state_next = CAL_BIT1;
        trim_next      = {~cal_late, 2'b10};
        cal_arming     = 1'b1;
      end

      CAL_BIT1: begin
        cal_state_next = CAL_BIT0;
        trim_next      = (trim & 3'b100) | {1'b0, ~cal_late, 1'b1};
        cal_arming     = 1'b1;
      end

      CAL_BIT0: begin
        cal_state_next = CAL_CHECK;
        trim_next      = (trim & 3'b110) | {2'b00, ~cal_late};
        cal_arming     = 1'b1;
      end

      CAL_CHECK: begin
        cal_state_next = CAL_DONE;
        cal_fail_next  = ((trim == TRIM_MIN) && cal_late) || ((trim == TRIM_MAX) && !cal_late);
      end

      CAL_DONE: ;

      default:
        cal_state_next = CAL_IDLE;
    endcase
  end

  // Step the phase, the codes and the lock state for either decision
  // late settles only about 145 ps before ck_div rises at ss, too little for the code
  // arithmetic behind it. Both outcomes are therefore worked out from the registered state,
  // and late only picks one of them in front of the flops.
  for (genvar d = 0; d < 2; d++) begin : outcome
    localparam logic assumed_late = 1'(d);

    phase_t      phase_next;
    logic [7:0]  code_next;
    logic [7:0]  code_loaded;
    logic [31:0] sel_next;
    logic [6:0]  fine_th_next;
    logic        meas_arm_next;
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
    logic [5:0]  no_lock_count_next;

    logic [4:0]  coarse_next;
    logic [2:0]  fine_next;
    logic        decide;
    logic        reversal;
    logic        move;
    logic [7:0]  step;
    logic [7:0]  code_low, code_high;
    logic        blocked;
    logic        drifted;
    logic        timed_out;
    logic        sel_good;

    always_comb begin
      phase_next         = phase;
      code_next          = code;
      meas_arm_next      = meas_arm;
      fast_next          = fast;
      seen_early_next    = seen_early;
      lock_lost_next     = lock_lost;
      last_late_next     = last_late;
      run_late_next      = run_late;
      drift_late_next    = drift_late;
      lock_next          = lock;
      alternations_next  = alternations;
      run_count_next     = run_count;
      drift_count_next   = drift_count;
      no_lock_count_next = no_lock_count;
      decide             = 1'b0;
      reversal           = 1'b0;
      move               = 1'b0;
      step               = 8'd1;
      code_low           = lock ? CODE_MIN : ACQUIRE_MIN;
      code_high          = lock ? CODE_MAX : ACQUIRE_MAX;
      blocked            = 1'b0;
      drifted            = 1'b0;
      timed_out          = 1'b0;

      // Arm the measurement on the first update
      if ((phase == WAIT) && !mode_fallback) begin
        phase_next    = LOAD;
        meas_arm_next = 1'b1;

      // Walk one coarse step an update
      // The entry point can lie in the detector's late half cycle, so late is ignored until
      // an early decision has been seen. The first late after that is one step past the
      // balance point. An early decision at the top coarse code starts the fine walk there,
      // so that fallback reaches the same codes as a saturated load.
      end else if ((phase == WAIT) || (phase == WALK)) begin
        phase_next = WALK;
        if (!assumed_late)
          seen_early_next = 1'b1;
        if (assumed_late && seen_early && (coarse > ENTRY_COARSE)) begin
          phase_next = TRACK;
          code_next  = {coarse - 5'd1, 3'd0};
          fast_next  = 1'b1;
        end else if (coarse < WALK_COARSE_MAX) begin
          code_next = {coarse + 5'd1, 3'd0};
        end else if (!assumed_late) begin
          phase_next = TRACK;
          code_next  = code + 8'd2;
          fast_next  = 1'b1;
        end else begin
          blocked = 1'b1;
        end

      // Load 2 + count with fine 4
      // The loaded code and its select are taken from meas_q below, beside the moves.
      end else if (phase == LOAD) begin
        phase_next    = SETTLE;
        meas_arm_next = 1'b0;
        fast_next     = 1'b1;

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

      if (decide) begin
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
        if (fast && !reversal)
          step = 8'd2;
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

        // Move the total code within its limits
        if (move && assumed_late) begin
          if (code <= code_low)
            blocked = 1'b1;
          else if ({1'b0, code} < {1'b0, code_low} + {1'b0, step})
            code_next = code_low;
          else
            code_next = code - step;
        end else if (move) begin
          if (code >= code_high)
            blocked = 1'b1;
          else if ({1'b0, code} + {1'b0, step} > {1'b0, code_high})
            code_next = code_high;
          else
            code_next = code + step;
        end

        // Count filtered moves in one direction
        if (lock && move) begin
          if ((drift_count != 3'd0) && (assumed_late == drift_late)) begin
            drift_count_next = drift_count + 3'd1;
            drifted          = (drift_count_next == DRIFT_MOVES);
          end else begin
            drift_late_next  = assumed_late;
            drift_count_next = 3'd1;
          end
        end

        // Declare lock once calibration has ended
        if (!lock && (alternations_next == LOCK_DECISIONS) && (cal_state_next == CAL_DONE))
          lock_next = 1'b1;
      end

      // Time out an acquisition without lock
      if (lock || lock_next) begin
        no_lock_count_next = 6'd0;
      end else if (no_lock_count != NO_LOCK_UPDATES) begin
        no_lock_count_next = no_lock_count + 6'd1;
        timed_out          = (no_lock_count_next == NO_LOCK_UPDATES);
      end

      // Flag loss of lock, sticky until reset
      if (drifted || blocked || timed_out)
        lock_lost_next = 1'b1;

      // Drop lock and reacquire from the present code
      if (lock && (drifted || blocked)) begin
        lock_next          = 1'b0;
        fast_next          = 1'b1;
        alternations_next  = 3'd0;
        run_count_next     = 2'd0;
        drift_count_next   = 3'd0;
        no_lock_count_next = 6'd0;
      end
    end

    // Take the load apart from the moves
    // meas_q then reaches the flops through the count alone, and not through the compares of
    // the select logic.
    assign code_loaded = (phase == LOAD) ? {load_coarse(meas_q), LOAD_FINE} : code_next;
    assign coarse_next = code_next[7:3];
    assign fine_next   = (phase == LOAD) ? LOAD_FINE : code_next[2:0];

    // Check the exit register against the coarse code
    always_comb begin
      sel_good = (sel == coarse_thermometer(coarse));
      if (phase == LOAD)
        sel_next = load_select(meas_q);
      else if (sel_good && (coarse_next == coarse))
        sel_next = sel;
      else if (sel_good && ({1'b0, coarse_next} == {1'b0, coarse} + 6'd1))
        sel_next = sel << 1;
      else if (sel_good && ({1'b0, coarse_next} + 6'd1 == {1'b0, coarse}))
        sel_next = (sel >> 1) | 32'h8000_0000;
      else
        sel_next = coarse_thermometer(coarse_next);

      fine_th_next = fine_thermometer(fine_next);
    end

  end

  // Pick the outcome of late, or keep the state while hold is high
  // Each bit passes its own dll_ctrl_pick, which synthesis keeps as a module, so that late and
  // hold stay one mux from the flops however the logic behind them is mapped. Both settle only
  // about 145 ps before ck_div rises at ss and may change 9 ps after it, so every path from
  // them must fit that window.
  localparam int STEP_BITS = 57;
  localparam int LOCK_BITS = 15;
  localparam int CAL_BITS  = 8;

  logic [STEP_BITS-1:0] step_kept, step_if_late, step_if_early, step_picked;
  logic [LOCK_BITS-1:0] lock_kept, lock_if_late, lock_if_early, lock_picked;
  logic [CAL_BITS-1:0]  cal_kept, cal_next, cal_picked;
  logic [2:0]           phase_picked, cal_state_picked;

  assign step_kept     = {phase, code, sel, fine_th, meas_arm, fast, seen_early, lock_lost,
                          last_late, run_late, drift_late};
  assign step_if_late  = {outcome[1].phase_next, outcome[1].code_loaded, outcome[1].sel_next,
                          outcome[1].fine_th_next, outcome[1].meas_arm_next,
                          outcome[1].fast_next, outcome[1].seen_early_next,
                          outcome[1].lock_lost_next, outcome[1].last_late_next,
                          outcome[1].run_late_next, outcome[1].drift_late_next};
  assign step_if_early = {outcome[0].phase_next, outcome[0].code_loaded, outcome[0].sel_next,
                          outcome[0].fine_th_next, outcome[0].meas_arm_next,
                          outcome[0].fast_next, outcome[0].seen_early_next,
                          outcome[0].lock_lost_next, outcome[0].last_late_next,
                          outcome[0].run_late_next, outcome[0].drift_late_next};
  assign lock_kept     = {lock, alternations, run_count, drift_count, no_lock_count};
  assign lock_if_late  = {outcome[1].lock_next, outcome[1].alternations_next,
                          outcome[1].run_count_next, outcome[1].drift_count_next,
                          outcome[1].no_lock_count_next};
  assign lock_if_early = {outcome[0].lock_next, outcome[0].alternations_next,
                          outcome[0].run_count_next, outcome[0].drift_count_next,
                          outcome[0].no_lock_count_next};
  assign cal_kept      = {cal_state, trim, cal_fail, cal_arm_rise};
  assign cal_next      = {cal_state_next, trim_next, cal_fail_next, cal_arm_fall ^ cal_arming};

  for (genvar i = 0; i < STEP_BITS; i++) begin : step_pick
    dll_ctrl_pick pick (
      .hold     (hold),
      .late     (late),
      .kept     (step_kept[i]),
      .if_late  (step_if_late[i]),
      .if_early (step_if_early[i]),
      .picked   (step_picked[i])
    );
  end

  // Lock and filter state are cleared by hold, not kept
  for (genvar i = 0; i < LOCK_BITS; i++) begin : lock_pick
    dll_ctrl_pick pick (
      .hold     (1'b0),
      .late     (late),
      .kept     (lock_kept[i]),
      .if_late  (lock_if_late[i]),
      .if_early (lock_if_early[i]),
      .picked   (lock_picked[i])
    );
  end

  // The calibration does not read late
  for (genvar i = 0; i < CAL_BITS; i++) begin : cal_pick
    dll_ctrl_pick pick (
      .hold     (hold),
      .late     (1'b0),
      .kept     (cal_kept[i]),
      .if_late  (cal_next[i]),
      .if_early (cal_next[i]),
      .picked   (cal_picked[i])
    );
  end

  assign {phase_picked, code_update, sel_update, fine_th_update, meas_arm_update, fast_update,
          seen_early_update, lock_lost_update, last_late_update, run_late_update,
          drift_late_update} = step_picked;
  assign {lock_update, alternations_update, run_count_update, drift_count_update,
          no_lock_count_update} = lock_picked;
  assign {cal_state_picked, trim_update, cal_fail_update, cal_arm_rise_update} = cal_picked;
  assign phase_update     = phase_t'(phase_picked);
  assign cal_state_update = cal_state_t'(cal_state_picked);

  // Codes, calibration and start-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= WAIT;
      code         <= {ENTRY_COARSE, 3'd0};
      sel          <= coarse_thermometer(ENTRY_COARSE);
      fine_th      <= '0;
      meas_arm     <= 1'b0;
      fast         <= 1'b0;
      seen_early   <= 1'b0;
      lock_lost    <= 1'b0;
      last_late    <= 1'b0;
      run_late     <= 1'b0;
      drift_late   <= 1'b0;
      cal_state    <= CAL_IDLE;
      trim         <= TRIM_MID;
      cal_fail     <= 1'b0;
      cal_arm_rise <= 1'b0;
    end else begin
      phase        <= phase_update;
      code         <= code_update;
      sel          <= sel_update;
      fine_th      <= fine_th_update;
      meas_arm     <= meas_arm_update;
      fast         <= fast_update;
      seen_early   <= seen_early_update;
      lock_lost    <= lock_lost_update;
      last_late    <= last_late_update;
      run_late     <= run_late_update;
      drift_late   <= drift_late_update;
      cal_state    <= cal_state_update;
      trim         <= trim_update;
      cal_fail     <= cal_fail_update;
      cal_arm_rise <= cal_arm_rise_update;
    end
  end

  // Arm span_cal for the high half of ck_div only
  // span_cal's flop is clocked by the slow path, so its decision lands close to the next
  // rising edge of ck_div. Ending the arm at the falling edge leaves that decision still for
  // four ref cycles before it is read. Each decision read was therefore made by the edges
  // of the update that set the trim under test.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      cal_arm_fall <= 1'b0;
    else
      cal_arm_fall <= cal_arm_rise;
  end

  assign cal_arm = cal_arm_rise ^ cal_arm_fall;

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
      no_lock_count <= no_lock_count_update;
    end
  end

endmodule

// Late select and hold
// Synthesis keeps this as a module of its own, so late and hold are never mapped into the logic
// ahead.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module dll_ctrl_pick (
  input  logic hold,
  input  logic late,
  input  logic kept,
  input  logic if_late,
  input  logic if_early,
  output logic picked
);

  assign picked = hold ? kept : (late ? if_late : if_early);

endmodule
/* verilator lint_on DECLFILENAME */
