// DLL real-number model

`timescale 1ps/1fs

module dll_model (
  output logic       lock,
  output logic       lock_lost,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       ready,
  output logic [2:0] trim,
  output int         code,
  // Each dqs_out rise counts up dqs_rises and sets its error and pad cycle
  output real        phase_error_ps,
  output int         dqs_rises,
  output int         edge_cycle,
  output int         ref_cycles
);

  // Knobs, set through the tasks below
  logic rst_n;
  logic ck_stop;
  logic mode_fallback;
  logic decision_forced;
  logic forced_late;
  real  detector_window_ps = 0.0;
  real  forward_drift_rate = 0.0;
  real  replica_drift_rate = 0.0;
  real  forward_drift_ps;
  real  replica_drift_ps;

  // Edges pass between blocks as numbers, one for each crossing of the pad clock,
  // even numbers rising. A block delays the number, so two edges in flight at once
  // keep their own timing.
  int pad_edge;
  int ref_edge;
  int cout_edge;
  int lout_edge;
  int dqs_edge;
  int fb_edge;
  int shaped_edge;
  int tap_edge;

  // Controller and line signals
  wire         ref_clk = !ref_edge[0];
  logic        ck_div;
  logic        hold;
  logic        div_rst;
  logic        late;
  logic        meas_arm;
  logic        go;
  logic        stop;
  logic [31:0] meas_q;
  logic [31:0] sel;
  logic [15:0] fine_th;
  logic        negative_delay;

  // Check state
  int  assertion_failures = 0;
  bit  acquiring;
  bit  watching;
  real balance_ps;
  real tolerance_ps;
  int  coarse_code;
  int  fine_code;
  int  watched_coarse;
  int  carry_edges;
  int  mixed_edges;

  // Pad crossings
  real  last_rise_ps;
  real  next_rise_ps;
  logic next_known;

  model_params params ();

  pad_clock pad (
    .pad_edge     (pad_edge),
    .rises        (ref_cycles),
    .last_rise_ps (last_rise_ps),
    .next_rise_ps (next_rise_ps),
    .next_known   (next_known)
  );

  rx_model rx (
    .pad_edge (pad_edge),
    .delay_ps (params.d1_ps),
    .ref_edge (ref_edge)
  );

  coarse_line_model coarse (
    .in_edge     (ref_edge),
    .sel         (sel),
    .forward_ps  (params.coarse_forward_ps),
    .return_ps   (params.coarse_step_ps - params.coarse_forward_ps),
    .out_edge    (cout_edge)
  );

  fine_line_model fine (
    .in_edge        (cout_edge),
    .fine_th        (fine_th),
    .trim           (trim),
    .fixed_ps       (params.line_entry_ps - 2.0 * params.coarse_step_ps),
    .out_edge       (lout_edge),
    .negative_delay (negative_delay)
  );

  outbuf_model outbuf (
    .in_edge  (lout_edge),
    .delay_ps (params.d2_ps + forward_drift_ps),
    .out_edge (dqs_edge)
  );

  replica_model replica (
    .lout_edge (lout_edge),
    .delay_ps  (params.replica_ps + replica_drift_ps),
    .fb_edge   (fb_edge)
  );

  shaper_model shaper (
    .ref_edge    (ref_edge),
    .shaped_ps   (params.sref_ps),
    .tap_ps      (params.tap_ps),
    .shaped_edge (shaped_edge),
    .tap_edge    (tap_edge)
  );

  bbpd_model bbpd (
    .fb_edge     (fb_edge),
    .shaped_edge (shaped_edge),
    .ref_clk     (ref_clk),
    .offset_ps   (params.detector_offset_ps),
    .window_ps   (detector_window_ps),
    .late        (late)
  );

  meas_ctrl_model meas_ctrl (
    .arm        (meas_arm),
    .start_edge (fb_edge),
    .ref_edge   (tap_edge),
    .go         (go),
    .stop       (stop)
  );

  measure_array_model measure_array (
    .go         (go),
    .stop       (stop),
    .element_ps (params.meas_element_ps),
    .offset_ps  (params.meas_offset_ps),
    .q          (meas_q)
  );

  stop_sync_model stop_sync (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .ck_stop (ck_stop),
    .hold    (hold),
    .div_rst (div_rst)
  );

  div8_model div8 (
    .ck     (ref_clk),
    .rst    (div_rst),
    .ck_div (ck_div)
  );

  dll_ctrl core (
    .clk           (ck_div),
    .rst_n         (rst_n),
    .hold          (hold),
    .mode_fallback (mode_fallback),
    .late          (decision_forced ? forced_late : late),
    .meas_q        (meas_q),
    .sel           (sel),
    .fine_th       (fine_th),
    .trim          (trim),
    .meas_arm      (meas_arm),
    .lock          (lock),
    .lock_lost     (lock_lost),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .ready         (ready)
  );

  // Knob: read model.params from path; call before the clock starts
  task automatic load_params(input string path);
    params.load(path);
    load_fine_tables();
  endtask

  // Knob: pad period in ps, from the next rising crossing on (a frequency step)
  task automatic set_period(input real ps);
    if (ref_cycles > 0 && ps != pad.period_ps)
      disturb();
    pad.set_period(ps);
  endtask

  // Knob: stop the pad clock after its current cycle
  task automatic stop_clock();
    disturb();
    pad.stop();
  endtask

  // Knob: restart the pad clock with a rising crossing now
  task automatic start_clock();
    if (!params.loaded)
      $fatal(1, "dll_model: clock started before load_params");
    if (ref_cycles > 0)
      disturb();
    pad.start();
  endtask

  // Knob: controller reset, low active
  task automatic set_rst_n(input logic value);
    if (!value)
      disturb();
    else
      acquiring = 1'b1;
    rst_n = value;
  endtask

  // Knob: clock-stop request
  task automatic set_ck_stop(input logic value);
    if (value)
      disturb();
    ck_stop = value;
  endtask

  // Knob: fallback mode register bit
  task automatic set_mode_fallback(input logic value);
    mode_fallback = value;
  endtask

  // Knob: detector memory, inverting the last decision within ps of the balance
  task automatic set_detector_window(input real ps);
    detector_window_ps = ps;
  endtask

  // Knob: delay the detector's decision by one more reference cycle, or not
  task automatic set_detector_extra_stage(input bit value);
    bbpd.extra_stage = value;
  endtask

  // Knob: drift of the forward (outbuf) and replica delays in ps per reference cycle
  task automatic set_drift(input real forward_ps_per_cycle, input real replica_ps_per_cycle);
    forward_drift_rate = forward_ps_per_cycle;
    replica_drift_rate = replica_ps_per_cycle;
    if (forward_drift_rate != 0.0 || replica_drift_rate != 0.0)
      disturb();
  endtask

  // Knob: override the fine unit delay of both halves at one trim
  task automatic set_fine_step(input int trim_code, input real ps);
    if (trim_code < 0 || trim_code > 7 || ps <= 0.0)
      $fatal(1, "dll_model: fine step %f ps at trim %0d", ps, trim_code);
    params.fine_step_ps[trim_code] = ps;
    params.fine_high_ps[trim_code] = ps;
    load_fine_tables();
    disturb();
  endtask

  // Knob: zero the drift rates and the drift accumulated so far
  task automatic clear_drift();
    forward_drift_rate = 0.0;
    replica_drift_rate = 0.0;
    forward_drift_ps   = 0.0;
    replica_drift_ps   = 0.0;
    disturb();
  endtask

  // Knob: latch count elements in the measure array whatever it measures, or -1 to measure
  task automatic set_meas_count(input int count);
    if (count > 32)
      $fatal(1, "dll_model: measured count %0d", count);
    measure_array.forced_count = count;
  endtask

  // Knob: hand the controller a fixed decision in place of the detector's
  task automatic force_decision(input logic value);
    disturb();
    forced_late     = value;
    decision_forced = 1'b1;
  endtask

  // Knob: hand the controller the detector's decision again
  task automatic release_decision();
    decision_forced = 1'b0;
  endtask

  // Copy the fine tables into the fine line
  task automatic load_fine_tables();
    for (int t = 0; t < 8; t++) begin
      fine.step_ps[t] = params.fine_step_ps[t];
      fine.high_ps[t] = params.fine_high_ps[t];
      fine.zero_ps[t] = params.fine_zero_ps[t];
    end
  endtask

  // Accumulate the drift once a reference cycle
  always @(posedge ref_clk) begin
    forward_drift_ps = forward_drift_ps + forward_drift_rate;
    replica_drift_ps = replica_drift_ps + replica_drift_rate;
    if (forward_drift_rate != 0.0 || replica_drift_rate != 0.0)
      watching = 1'b0;
  end

  // Decode the total code from the line controls
  function automatic int coarse_of(input logic [31:0] bits);
    for (int i = 0; i < 32; i++)
      if (bits[i])
        return i;
    return 32;
  endfunction

  always @(sel or fine_th)
    code = 8 * coarse_of(sel) + $countones(fine_th);

  // Report a failed check, the first twenty in full
  task automatic fail(input string message);
    assertion_failures++;
    if (assertion_failures <= 20)
      $display("dll_model: assertion failed at %0.3f ps: %s", $realtime, message);
  endtask

  // Stop watching the phase until ready rises again
  task automatic disturb();
    watching = 1'b0;
  endtask

  // Watch the phase from the rise of ready until a disturbance or the fall of ready
  // lock rises before the calibration, whose moves to its comparison points can give an edge
  // a coarse step off, so the phase is held only from ready on.
  always @(posedge lock)
    acquiring = 1'b0;

  always @(posedge ready) begin
    watching       = 1'b1;
    watched_coarse = coarse_of(sel);
    carry_edges    = 0;
  end

  always @(negedge ready)
    watching = 1'b0;

  // Check codes and sel after each update
  always @(negedge ck_div) begin
    coarse_code = coarse_of(sel);
    fine_code   = int'(core.fine_now);
    if (coarse_code > 31 || sel !== (32'hFFFF_FFFF << coarse_code))
      fail($sformatf("sel %h is not a thermometer code", sel));
    else if (coarse_code != int'(core.coarse_now))
      fail($sformatf("sel exits at %0d against coarse code %0d", coarse_code, core.coarse_now));
    if (fine_code > 16)
      fail($sformatf("fine code %0d above 16", fine_code));
    else if (fine_th !== 16'((17'd1 << fine_code) - 17'd1))
      fail($sformatf("fine_th %b against fine code %0d", fine_th, fine_code));
    if (trim !== core.trim_now)
      fail($sformatf("trim %b against trim code %0d", trim, core.trim_now));
    if (acquiring && (coarse_code < 2 || coarse_code > 29))
      fail($sformatf("coarse code %0d outside 2 to 29 during acquisition", coarse_code));
  end

  // Pass the edges of a carry after ready
  // sel and fine_th take effect on different edges, so a carry can give one edge a coarse
  // step off. The three edges after each carry are not held to the phase, and those that
  // miss it are counted as mixed edges.
  always @(sel)
    if (watching && coarse_of(sel) != watched_coarse) begin
      watched_coarse = coarse_of(sel);
      carry_edges    = 3;
    end

  // Flag a fine line asked for a negative delay
  always @(posedge negative_delay)
    fail("fine line delay below zero");

  // Time each dqs_out rise against the nearest pad crossing
  always @(dqs_edge)
    if (!dqs_edge[0] && ref_cycles > 0) begin
      if (next_known && next_rise_ps - $realtime < $realtime - last_rise_ps) begin
        phase_error_ps = $realtime - next_rise_ps;
        edge_cycle     = ref_cycles;
      end else begin
        phase_error_ps = $realtime - last_rise_ps;
        edge_cycle     = ref_cycles - 1;
      end
      dqs_rises++;

      // Hold the phase within one fine step, the larger half's, of the balance from ready on.
      // The 10 fs margin covers the rounding of each block delay to the time step.
      balance_ps = params.d1_ps + params.d2_ps + forward_drift_ps + params.sref_ps
                   + params.detector_offset_ps - params.replica_ps - replica_drift_ps;
      tolerance_ps = (params.fine_high_ps[trim] > params.fine_step_ps[trim]
                      ? params.fine_high_ps[trim] : params.fine_step_ps[trim]) + 0.01;
      if (watching && (phase_error_ps - balance_ps > tolerance_ps
                       || balance_ps - phase_error_ps > tolerance_ps)) begin
        if (carry_edges > 0)
          mixed_edges++;
        else
          fail($sformatf("ready edge at %0.2f ps against the balance at %0.2f ps",
                         phase_error_ps, balance_ps));
      end
      if (carry_edges > 0)
        carry_edges--;
    end

  // Power up in reset. rst_n starts unknown so that its fall resets the controller.
  initial begin
    rst_n          = 1'b0;
    ck_stop        = 1'b0;
    mode_fallback  = 1'b0;
    decision_forced = 1'b0;
    forced_late    = 1'b0;
    forward_drift_ps = 0.0;
    replica_drift_ps = 0.0;
    acquiring      = 1'b0;
    watching       = 1'b0;
    code           = 0;
    watched_coarse = 0;
    carry_edges    = 0;
    mixed_edges    = 0;
    phase_error_ps = 0.0;
    dqs_rises      = 0;
    edge_cycle     = 0;
  end

endmodule
