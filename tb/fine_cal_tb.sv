// Trim search on a measured line

`timescale 1ps/1ps

`include "dll_ctrl_preset.svh"

// The case file holds name = value lines, with # comments:
//
// | Name                      | Value                                                     |
// |---------------------------|-----------------------------------------------------------|
// | coarse                    | coarse code k of the lock point                           |
// | reference_ps              | line delay at which the detector balances                 |
// | delay_k_minus_1_tT_fF     | line delay at coarse k - 1, trim T (0 to 7), fine F (0 to 16) |
// | delay_k_tT_fF             | the same at coarse k                                      |
// | delay_k_plus_1_tT_fF      | the same at coarse k + 1                                  |
//
// Every delay must be given once. The detector is ideal: late when the line delay of the codes
// set by the last update exceeds reference_ps.
//
// With +adaptive the table may have gaps. The run then stops at the first decision whose delay
// is missing and prints its codes as missing_coarse, missing_trim and missing_fine, so that a
// bench can simulate that delay and run the case again with it.

module fine_cal_tb;

  localparam int CLK_PS      = 1664;
  localparam int MAX_UPDATES = 400;
  localparam int DELAYS      = 3 * 8 * 17;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        hold = 1'b0;
  logic        mode_fallback = 1'b0;
  logic        late = 1'b0;
  logic [31:0] meas_q = '0;
  logic [31:0] sel;
  logic [15:0] fine_th;
  logic [2:0]  trim;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        meas_arm;
  logic        lock_lost;
  logic        ready;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        lock;
  logic        cal_done;
  logic        cal_fail;

  dll_ctrl dut (.*);

  string path;
  bit    adaptive;
  int    coarse;
  real   reference_ps;
  real   delay_ps [3][8][17];
  bit    seen [3][8][17];
  int    loaded = 0;
  int    updates = 0;
  int    comparisons = 0;
  int    lock_update = -1;
  int    start_fine;

  function automatic int sel_coarse();
    for (int i = 0; i < 32; i++)
      if (sel[i])
        return i;
    return 32;
  endfunction

  // Table side of the present coarse code, or a fatal error off the table
  function automatic int line_side();
    int side;
    side = sel_coarse() - coarse + 1;
    if (side < 0 || side > 2 || sel !== (32'hFFFF_FFFF << sel_coarse()))
      $fatal(1, "fine_cal_tb: codes (%0d, %0d) off the table of coarse %0d to %0d", sel_coarse(),
             $countones(fine_th), coarse - 1, coarse + 1);
    return side;
  endfunction

  // Delay of the present codes
  function automatic real line_ps();
    return delay_ps[line_side()][trim][$countones(fine_th)];
  endfunction

  function automatic bit line_known();
    return seen[line_side()][trim][$countones(fine_th)];
  endfunction

  // Number in text from index first up to a character that is not a digit, or -1
  task automatic digits_at(input string text, input int first, output int value,
                           output int next);
    value = -1;
    next  = first;
    while (next < text.len() && text[next] >= "0" && text[next] <= "9") begin
      value = (value < 0 ? 0 : 10 * value) + int'(text[next] - "0");
      next++;
    end
  endtask

  // Side, trim and fine code of a delay name, side -1 when it is none
  // Icarus reads an underscore as part of a number in $sscanf, so the name is taken apart by
  // hand.
  task automatic delay_name(input string name, output int side, output int t, output int f);
    string prefix;
    int    next;
    side = -1;
    t    = -1;
    f    = -1;
    for (int i = 0; i < 3; i++) begin
      prefix = (i == 0) ? "delay_k_minus_1_t" : (i == 1) ? "delay_k_t" : "delay_k_plus_1_t";
      if (side < 0 && name.len() > prefix.len()
          && name.substr(0, prefix.len() - 1) == prefix) begin
        digits_at(name, prefix.len(), t, next);
        if (t >= 0 && next + 1 < name.len() && name.substr(next, next + 1) == "_f") begin
          digits_at(name, next + 2, f, next);
          if (f >= 0 && next == name.len())
            side = i;
        end
      end
    end
  endtask

  // Read the case file
  task automatic load(input string file);
    int    fd;
    int    line_number;
    int    t;
    int    f;
    int    side;
    real   value;
    bit    coarse_seen;
    bit    reference_seen;
    string line;
    string name;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "fine_cal_tb: can't open %s", file);
    coarse_seen    = 1'b0;
    reference_seen = 1'b0;
    line_number    = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line[0] == " ")
        continue;
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "fine_cal_tb: %s line %0d: not a name = value line", file, line_number);
      delay_name(name, side, t, f);
      if (side >= 0) begin
        if (t > 7 || f > 16 || seen[side][t][f])
          $fatal(1, "fine_cal_tb: %s line %0d: delay out of range or given twice", file,
                 line_number);
        delay_ps[side][t][f] = value;
        seen[side][t][f]     = 1'b1;
        loaded++;
      end else if (name == "coarse" && !coarse_seen) begin
        coarse      = int'(value);
        coarse_seen = 1'b1;
      end else if (name == "reference_ps" && !reference_seen) begin
        reference_ps   = value;
        reference_seen = 1'b1;
      end else begin
        $fatal(1, "fine_cal_tb: %s line %0d: unknown or repeated name %s", file, line_number,
               name);
      end
    end
    $fclose(fd);

    // Check that every delay is there, unless the run looks for the missing ones
    if (!coarse_seen || !reference_seen || coarse < 1 || coarse > 30)
      $fatal(1, "fine_cal_tb: %s: coarse (1 to 30) or reference_ps missing", file);
    for (int s = 0; s < 3; s++)
      for (int i = 0; i < 8; i++)
        for (int j = 0; j <= 16; j++)
          if (!seen[s][i][j] && !adaptive)
            $fatal(1, "fine_cal_tb: %s: a delay is missing, side %0d trim %0d fine %0d", file,
                   s - 1, i, j);
    $display("fine_cal_tb: %s loaded, %0d of %0d delays, coarse %0d, reference %0.3f ps", file,
             loaded, DELAYS, coarse, reference_ps);
  endtask

  // Decide on the codes set by the last update, half a period before the next
  // A missing delay ends an adaptive run here, before any decision is taken without it.
  always @(negedge clk)
    if (rst_n) begin
      if (!line_known()) begin
        $display("missing_coarse = %0d", sel_coarse());
        $display("missing_trim = %0d", trim);
        $display("missing_fine = %0d", $countones(fine_th));
        $display("fine_cal_tb: stopped on a missing delay after %0d updates", updates);
        $finish;
      end
      late <= (line_ps() > reference_ps);
    end

  // Preset the lock point's element, uncalibrated at trim 4, as reset releases
  always @(posedge rst_n)
    `DLL_CTRL_PRESET_TRACK(dut, coarse, start_fine, 4, 1'b0)

  // Print each comparison as the update at its second point reads it
  always @(posedge clk)
    if (rst_n && dut.lock && dut.cal_phase_now == dut.CAL_SECOND) begin
      comparisons++;
      $display("comparison_%0d_trim = %0d", comparisons, dut.trim_now);
      $display("comparison_%0d_lock_coarse = %0d", comparisons, dut.kept_coarse);
      $display("comparison_%0d_lock_fine = %0d", comparisons, dut.kept_fine);
      $display("comparison_%0d_first_coarse = %0d", comparisons, dut.point_coarse);
      $display("comparison_%0d_first_fine = %0d", comparisons, dut.point_fine);
      $display("comparison_%0d_second_coarse = %0d", comparisons, dut.point_coarse);
      $display("comparison_%0d_second_fine = %0d", comparisons, dut.point_fine + 5'd1);
      $display("comparison_%0d_first_late = %0d", comparisons, dut.first_late);
      $display("comparison_%0d_second_late = %0d", comparisons, late);
    end

  always @(posedge lock)
    if (lock_update < 0)
      lock_update = updates;

  // Print the lock point as the first comparison leaves it
  always @(posedge clk)
    if (rst_n && dut.lock && comparisons == 0 && dut.cal_phase == dut.CAL_START) begin
      $display("lock_coarse = %0d", dut.lock_point_coarse);
      $display("lock_fine = %0d", dut.lock_point_fine);
    end

  always #(CLK_PS / 2) clk = ~clk;

  always @(posedge clk)
    if (rst_n)
      updates++;

  initial begin
    if (!$value$plusargs("case=%s", path))
      $fatal(1, "fine_cal_tb: needs +case=FILE");
    adaptive = $test$plusargs("adaptive");
    load(path);

    // Start on the code just below the balance at trim 4
    start_fine = -1;
    for (int f = 0; f <= 16; f++)
      if (seen[1][4][f] && delay_ps[1][4][f] < reference_ps)
        start_fine = f;
    if (start_fine < 0)
      $fatal(1, "fine_cal_tb: no delay at coarse %0d and trim 4 lies below the reference", coarse);
    $display("fine_cal_tb: tracking from coarse %0d fine %0d at trim 4", coarse, start_fine);

    // Release reset while ck_div is low, then run to cal_done
    @(negedge clk);
    #(CLK_PS / 4);
    rst_n = 1'b1;
    while (cal_done !== 1'b1 && updates < MAX_UPDATES)
      @(posedge clk);
    #1;
    $display("comparisons = %0d", comparisons);
    $display("trim = %0d", trim);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_done = %0d", cal_done);
    $display("cal_updates = %0d", lock_update < 0 ? -1 : updates - lock_update);
    if (cal_done !== 1'b1)
      $fatal(1, "fine_cal_tb: no cal_done within %0d updates", MAX_UPDATES);
    $display("fine_cal_tb: done");
    $finish;
  end

endmodule
