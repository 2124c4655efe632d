// Pad clock

`timescale 1ps/1fs

module pad_clock (
  output int   pad_edge,
  output int   rises,
  output real  last_rise_ps,
  output real  next_rise_ps,
  output logic next_known
);

  real period_ps;
  bit  running;

  initial begin
    period_ps    = 0.0;
    running      = 1'b0;
    pad_edge     = -1;
    rises        = 0;
    last_rise_ps = 0.0;
    next_rise_ps = 0.0;
    next_known   = 1'b0;
  end

  // Take a new period from the next rising crossing on
  task automatic set_period(input real ps);
    period_ps = ps;
  endtask

  // Stop after the falling crossing of the current cycle
  task automatic stop();
    running    = 1'b0;
    next_known = 1'b0;
  endtask

  // Restart at once, or at the end of a cycle still under way
  task automatic start();
    running = 1'b1;
  endtask

  // Number the crossings, even numbers rising
  always begin
    wait (running);
    if (period_ps <= 0.0)
      $fatal(1, "pad_clock: started with no period");
    pad_edge     = pad_edge + 1;
    rises        = rises + 1;
    last_rise_ps = $realtime;
    next_rise_ps = $realtime + period_ps;
    next_known   = running;
    #(period_ps / 2.0);
    pad_edge = pad_edge + 1;
    #(next_rise_ps - $realtime);
  end

endmodule
