// =============================================================================
// caudal_logic.sv   Control logic of the Caudal PLL
// =============================================================================

module caudal_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       prescaler_out,
  input  logic       write,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic [2:0] band,
  output logic [4:0] gain,
  output logic [4:0] trim,
  output logic [2:0] en1,
  output logic [2:0] en2,
  output logic [2:0] seg1,
  output logic [2:0] seg2,
  output logic [2:0] seg3,
  output logic       cp_en,
  output logic [1:0] preset,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       stop,
  output logic [4:0] n_code,
  output logic       locked,
  output logic       loss_of_lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       write_error
);

  logic [1:0]  rings, ring_target, ring_running;
  logic        band_override, standby_request, n_written, clear_flags;
  logic [2:0]  band_value;
  logic [7:0]  join_wait;
  logic [4:0]  trim_two, trim_three;
  logic        ring_busy;
  logic        pump_hold, ring_hold, asleep;
  logic        sequencer_cp_en, sequencer_pfd_rst, sequencer_div_rst, sequencer_stop;
  logic        loop_run, restart;
  logic [11:0] fb_count;
  logic [15:0] prescaler_count;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  caudal_registers u_registers (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .write           (write),
    .address         (address),
    .write_data      (write_data),
    .status          ({cal_fail, cal_done, loss_of_lock, locked}),
    .read_data       (read_data),
    .n_code          (n_code),
    .rings           (rings),
    .band_override   (band_override),
    .band_value      (band_value),
    .join_wait       (join_wait),
    .standby_request (standby_request),
    .n_written       (n_written),
    .clear_flags     (clear_flags),
    .write_error     (write_error)
  );

  // ---------------------------------------------------------------------------
  // Counters across clock domains
  // ---------------------------------------------------------------------------

  caudal_gray_count #(.WIDTH(12)) u_fb_count (
    .clk     (fb),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (fb_count)
  );

  caudal_gray_count #(.WIDTH(16)) u_prescaler_count (
    .clk     (prescaler_out),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (prescaler_count)
  );

  // ---------------------------------------------------------------------------
  // Sequencers
  // ---------------------------------------------------------------------------

  caudal_sequencer u_sequencer (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .fb_count        (fb_count),
    .prescaler_count (prescaler_count),
    .n_code          (n_code),
    .rings           (rings),
    .band_override   (band_override),
    .band_value      (band_value),
    .n_written       (n_written),
    .asleep          (asleep),
    .locked          (locked),
    .ring_running    (ring_running),
    .ring_busy       (ring_busy),
    .band            (band),
    .gain            (gain),
    .trim_two        (trim_two),
    .trim_three      (trim_three),
    .ring_target     (ring_target),
    .cp_en           (sequencer_cp_en),
    .preset          (preset),
    .pfd_rst         (sequencer_pfd_rst),
    .div_rst         (sequencer_div_rst),
    .stop            (sequencer_stop),
    .loop_run        (loop_run),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .restart         (restart)
  );

  caudal_ring_enable u_ring_enable (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .target     (ring_target),
    .join_wait  (join_wait),
    .trim_two   (trim_two),
    .trim_three (trim_three),
    .en1        (en1),
    .en2        (en2),
    .seg1       (seg1),
    .seg2       (seg2),
    .seg3       (seg3),
    .trim       (trim),
    .running    (ring_running),
    .busy       (ring_busy)
  );

  // ---------------------------------------------------------------------------
  // Lock detection and standby
  // ---------------------------------------------------------------------------

  caudal_lock_detect u_lock_detect (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .fb_count     (fb_count),
    .enable       (loop_run),
    .asleep       (asleep),
    .clear        (clear_flags | restart),
    .locked       (locked),
    .loss_of_lock (loss_of_lock)
  );

  caudal_standby u_standby (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .request   (standby_request),
    .pump_hold (pump_hold),
    .ring_hold (ring_hold),
    .asleep    (asleep)
  );

  assign cp_en   = sequencer_cp_en & ~pump_hold;
  assign pfd_rst = sequencer_pfd_rst | pump_hold;
  assign div_rst = sequencer_div_rst | ring_hold;
  assign stop    = sequencer_stop | ring_hold;

endmodule
