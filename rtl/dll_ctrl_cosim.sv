// Controller wrapper for d_cosim
//
// Pin order in the d_cosim instance, bit 0 first:
//
// | Bit    | Input          | Output         |
// |--------|----------------|----------------|
// | 0      | clk            | sel[0]         |
// | 1      | rst_n          | sel[1]         |
// | 2      | hold           | sel[2]         |
// | 3      | mode_fallback  | sel[3]         |
// | 4      | late           | sel[4]         |
// | 5..30  | meas_q[0..25]  | sel[5..30]     |
// | 31     | meas_q[26]     | sel[31]        |
// | 32..36 | meas_q[27..31] | fine_th[0..4]  |
// | 37..47 |                | fine_th[5..15] |
// | 48..50 |                | trim[0..2]     |
// | 51     |                | meas_arm       |
// | 52     |                | lock           |
// | 53     |                | lock_lost      |
// | 54     |                | cal_done       |
// | 55     |                | cal_fail       |
// | 56     |                | ready          |
//
// Each vector is split into ports of at most 32 bits, because the Icarus
// shim (ivlng) keeps one 32-bit word a port and hangs on a wider one. The
// ports are declared ascending, since ivlng maps a port's first pin to its
// leftmost bit.

`timescale 1ps/1ps

/* verilator lint_off ASCRANGE */
module dll_ctrl_cosim (
  input  logic [0:4]  control,
  input  logic [0:31] meas_q,
  output logic [0:31] sel,
  output logic [0:24] status
);
/* verilator lint_on ASCRANGE */

  logic [31:0] core_meas_q;
  logic [31:0] core_sel;
  logic [15:0] fine_th;
  logic [2:0]  trim;
  logic        meas_arm;
  logic        lock;
  logic        lock_lost;
  logic        cal_done;
  logic        cal_fail;
  logic        ready;

  dll_ctrl core (
    .clk           (control[0]),
    .rst_n         (control[1]),
    .hold          (control[2]),
    .mode_fallback (control[3]),
    .late          (control[4]),
    .meas_q        (core_meas_q),
    .sel           (core_sel),
    .fine_th       (fine_th),
    .trim          (trim),
    .meas_arm      (meas_arm),
    .lock          (lock),
    .lock_lost     (lock_lost),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .ready         (ready)
  );

  // Map pins to bits by index
  always_comb begin
    for (int j = 0; j < 32; j++) begin
      core_meas_q[j] = meas_q[j];
      sel[j]         = core_sel[j];
    end
    for (int i = 0; i < 16; i++)
      status[i] = fine_th[i];
    for (int i = 0; i < 3; i++)
      status[16 + i] = trim[i];
    status[19] = meas_arm;
    status[20] = lock;
    status[21] = lock_lost;
    status[22] = cal_done;
    status[23] = cal_fail;
    status[24] = ready;
  end

endmodule
