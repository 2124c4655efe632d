// Controller reset test

`timescale 1ps/1ps

module reset_tb;

  localparam int CLK_PS         = 1664;
  localparam int RESETS         = 8;
  localparam int UPDATES        = 400;
  localparam int SEED           = 20251;
  localparam int HOLD_ONE_IN    = 50;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        hold;
  logic        mode_fallback;
  logic        late;
  logic [31:0] meas_q;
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

  localparam int OUTPUT_BITS = 57;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_bits;
  logic [OUTPUT_BITS-1:0] earlier_unknown;
  int          seed;
  int          passed;
  int          failed;
  int          checks;

  assign outputs = {ready, cal_fail, cal_done, lock_lost, lock, meas_arm, trim, fine_th, sel};

  // Record every output bit seen as x or z
  task automatic check_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown_bits[i] = 1'b1;
    checks++;
  endtask

  function automatic int unsigned next_random();
    return $urandom(seed);
  endfunction

  task automatic randomize_inputs();
    late          = next_random() % 2;
    mode_fallback = next_random() % 2;
    meas_q        = next_random();
    hold          = (next_random() % HOLD_ONE_IN) == 0;
  endtask

  initial begin
    seed         = SEED;
    passed       = 0;
    failed       = 0;
    unknown_bits = '0;
    checks       = 0;

    // Power up with every input unknown
    rst_n         = 1'bx;
    hold          = 1'bx;
    mode_fallback = 1'bx;
    late          = 1'bx;
    meas_q        = 'x;
    #(CLK_PS / 3);

    for (int round = 1; round <= RESETS; round++) begin
      earlier_unknown = unknown_bits;

      // Clock the unknown inputs in on every other round, so that reset must clear them
      if (round % 2 == 0)
        clk = 1'b1;

      // Assert reset at an odd time with the inputs still unknown
      rst_n = 1'b0;
      #1;
      check_outputs();
      repeat (3) begin
        #(CLK_PS / 2) clk = ~clk;
        check_outputs();
      end
      clk = 1'b0;

      // Release reset with the divider stopped, then run on random inputs
      randomize_inputs();
      #(CLK_PS / 4) rst_n = 1'b1;
      check_outputs();
      for (int update = 0; update < UPDATES; update++) begin
        #(CLK_PS / 2) clk = 1'b1;
        #1 check_outputs();
        randomize_inputs();
        #(CLK_PS / 2 - 1) clk = 1'b0;
        check_outputs();
      end

      if (unknown_bits == earlier_unknown)
        passed++;
      else
        failed++;
      $display("reset %0d: %0d checks, unknown output bits %0d (%0d passed, %0d failed)",
               round, checks, $countones(unknown_bits), passed, failed);

      // Put the inputs back to unknown for the next reset
      #(next_random() % CLK_PS);
      hold          = 1'bx;
      mode_fallback = 1'bx;
      late          = 1'bx;
        meas_q        = 'x;
    end

    $display("reset_unknown_bits = %0d", $countones(unknown_bits));
    $display("reset_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule
