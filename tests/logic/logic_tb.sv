// =============================================================================
// logic_tb.sv   Self-checking testbench of the logic around the loop model
// =============================================================================

`timescale 1ns / 1fs

module logic_tb;

  localparam real T_REF = 32.0;

  logic       ref_clk = 0;
  logic       rst_n = 1;
  logic       write = 0;
  logic [2:0] address = 0;
  logic [7:0] write_data = 0;

  logic [7:0] read_data;
  logic [2:0] band, en1, en2, seg1, seg2, seg3;
  logic [4:0] gain, trim, n_code;
  logic [1:0] preset;
  logic       cp_en, pfd_rst, div_rst, stop;
  logic       locked, loss_of_lock, cal_done, cal_fail, write_error;
  logic       fb, prescaler_out;

  caudal_logic dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .prescaler_out (prescaler_out),
    .write         (write),
    .address       (address),
    .write_data    (write_data),
    .read_data     (read_data),
    .band          (band),
    .gain          (gain),
    .trim          (trim),
    .en1           (en1),
    .en2           (en2),
    .seg1          (seg1),
    .seg2          (seg2),
    .seg3          (seg3),
    .cp_en         (cp_en),
    .preset        (preset),
    .pfd_rst       (pfd_rst),
    .div_rst       (div_rst),
    .stop          (stop),
    .n_code        (n_code),
    .locked        (locked),
    .loss_of_lock  (loss_of_lock),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .write_error   (write_error)
  );

  caudal_loop_model model (
    .ref_clk       (ref_clk),
    .band          (band),
    .gain          (gain),
    .trim          (trim),
    .seg1          (seg1),
    .seg2          (seg2),
    .seg3          (seg3),
    .cp_en         (cp_en),
    .preset        (preset),
    .pfd_rst       (pfd_rst),
    .div_rst       (div_rst),
    .stop          (stop),
    .n_code        (n_code),
    .fb            (fb),
    .prescaler_out (prescaler_out)
  );

  enable_order_check order (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .en1       (en1),
    .en2       (en2),
    .seg1      (seg1),
    .seg2      (seg2),
    .seg3      (seg3),
    .trim      (trim),
    .join_wait (dut.u_registers.join_wait)
  );

  always #(T_REF / 2) ref_clk = ~ref_clk;

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int    cases = 0;
  int    failures = 0;
  string case_name;

  task automatic begin_case(input string name);
    cases++;
    case_name = name;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  `define WAIT_FOR(condition, limit, ok) \
    begin \
      ok = 0; \
      for (int w = 0; w < (limit); w++) begin \
        @(posedge ref_clk); \
        if (condition) begin ok = 1; break; end \
      end \
    end

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_register(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    write      = 1;
    address    = where;
    write_data = value;
    @(negedge ref_clk);
    write      = 0;
    address    = 3'd5;
  endtask

  task automatic start(input real shift_two, input real shift_three);
    #1 rst_n = 0;
    model.join_shift      = '{0.0, shift_two, shift_three};
    model.band_scale      = 1.0;
    model.frequency_error = 0.0;
    model.leakage         = 1.0e-9;
    model.fb_skew         = 0.0;
    model.wake_offset     = 0.0;
    model.pump_broken     = 0;
    model.held_charge     = 0.0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1;
  endtask

  // ---------------------------------------------------------------------------
  // Edge times of the standby outputs
  // ---------------------------------------------------------------------------

  realtime stop_rise, stop_fall, divider_fall, pfd_rise, pfd_fall, pump_fall, pump_rise;

  always @(posedge stop)    stop_rise    = $realtime;
  always @(negedge stop)    stop_fall    = $realtime;
  always @(negedge div_rst) divider_fall = $realtime;
  always @(posedge pfd_rst) pfd_rise     = $realtime;
  always @(negedge pfd_rst) pfd_fall     = $realtime;
  always @(negedge cp_en)   pump_fall    = $realtime;
  always @(posedge cp_en)   pump_rise    = $realtime;

  // ---------------------------------------------------------------------------
  // Expected codes
  // ---------------------------------------------------------------------------

  function automatic real vco_target();
    return real'(n_code) * 1.0e9 / T_REF;
  endfunction

  // band whose frequency at the high preset (VDD/2 + 0.15 V) is nearest the target
  function automatic int nearest_band();
    real best, error;
    int  code;
    best = 1.0e30;
    code = 0;
    for (int b = 0; b < 8; b++) begin
      error = model.band_scale * (model.F_TOP + model.K_TOP * 0.15) / model.BAND_RATIO ** b - vco_target();
      if (error < 0) error = -error;
      if (error < best) begin
        best = error;
        code = b;
      end
    end
    return code;
  endfunction

  function automatic int expected_gain();
    real kvco, ideal;
    kvco  = model.K_TOP * model.band_scale / model.BAND_RATIO ** band;
    ideal = 16.0 * 600.0e6 / kvco;
    return ideal < 8.0 ? 8 : ideal > 31.0 ? 31 : int'(ideal);
  endfunction

  function automatic real residual(input int rings, input int code);
    return model.oscillator(rings, code, model.v2) / model.oscillator(1, 16, model.v2) - 1.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  // Shared checks
  // ---------------------------------------------------------------------------

  task automatic check_calibrated(input int rings);
    bit ok;
    `WAIT_FOR(cal_done && locked && dut.ring_running == rings && !dut.ring_busy, 70000, ok)
    check(ok, "no lock with the requested rings after start-up");
    check(!cal_fail, "cal_fail set");
    check(band == nearest_band(), $sformatf("band %0d, nearest %0d", band, nearest_band()));
    check(gain >= expected_gain() - 1 && gain <= expected_gain() + 1,
          $sformatf("gain %0d, expected %0d", gain, expected_gain()));
    check(model.v2 > 0.5 && model.v2 < 1.3, $sformatf("vctrl %0.3f V outside 0.5 to 1.3 V", model.v2));
  endtask

  task automatic check_trim();
    real two, three;
    two   = residual(2, dut.u_sequencer.trim_two);
    three = residual(3, dut.u_sequencer.trim_three);
    check(magnitude(two) <= model.TRIM_LSB,
          $sformatf("two-ring residual %0.4f %% with code %0d", 100 * two, dut.u_sequencer.trim_two));
    check(magnitude(three) <= model.TRIM_LSB,
          $sformatf("three-ring residual %0.4f %% with code %0d", 100 * three, dut.u_sequencer.trim_three));
  endtask

  task automatic change_rings(input int rings);
    bit ok;
    write_register(3'd1, 8'(rings));
    `WAIT_FOR(dut.ring_running == rings && !dut.ring_busy, 200, ok)
    check(ok, $sformatf("ring count %0d not reached", rings));
    check(en1 == (3'b111 >> (3 - rings)) && en2 == (3'b111 >> (3 - rings)),
          $sformatf("enables %b %b with %0d rings", en1, en2, rings));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic standby_wake(input int offset);
    bit  ok;
    real limit;

    model.wake_offset = offset;
    model.held_charge = 0.0;
    write_register(3'd4, 8'd1);
    cycles(4);
    check(stop && div_rst && pfd_rst && !cp_en, $sformatf("offset %0d: standby outputs", offset));
    check(!locked, $sformatf("offset %0d: locked kept in standby", offset));
    check(pump_fall == pfd_rise && stop_rise - pfd_rise == T_REF / 2,
          $sformatf("offset %0d: pump not held a half cycle before the rings stop", offset));
    cycles(100);
    check(model.held_charge == 0.0, $sformatf("offset %0d: pump charge in standby", offset));
    check(!loss_of_lock, $sformatf("offset %0d: loss_of_lock in standby", offset));

    write_register(3'd4, 8'd0);
    cycles(4);
    check(stop_fall == divider_fall, $sformatf("offset %0d: rings and divider released apart", offset));
    check(pfd_fall == pump_rise && pfd_fall - stop_fall == T_REF / 2,
          $sformatf("offset %0d: PFD and pump not released on the next falling edge", offset));
    `WAIT_FOR(locked, 200, ok)
    check(ok, $sformatf("offset %0d: no relock", offset));
    limit = magnitude(offset) * 1.0e9 / model.frequency() + model.FB_DELAY + 0.3;
    check(magnitude(model.first_pulse) <= limit,
          $sformatf("offset %0d: first pump pulse %0.2f ns", offset, model.first_pulse));
    check(!loss_of_lock, $sformatf("offset %0d: loss_of_lock after wake", offset));
    model.wake_offset = 0.0;
  endtask

  task automatic fb_offset(input real skew);
    bit      ok;
    realtime ref_edge, fb_edge;

    begin_case($sformatf("fb_offset_%0dps", int'(skew * 1000)));
    start(0.002, -0.002);
    model.fb_skew = skew;
    `WAIT_FOR(locked, 6000, ok)
    check(ok, "lock not declared");
    @(posedge ref_clk) ref_edge = $realtime;
    @(posedge fb) fb_edge = $realtime;
    if (fb_edge - ref_edge > T_REF / 2) fb_edge -= T_REF;
    check(magnitude(fb_edge - ref_edge - skew) < 0.02,
          $sformatf("FB at %0.3f ns from REF", fb_edge - ref_edge));
  endtask

  initial begin
    bit ok;
    int n_before;

    address = 3'd5;

    // start-up and trim with a +0.2 % join residual
    begin_case("startup_lock");
    start(0.002, 0.002);
    check_calibrated(3);
    begin_case("trim_plus");
    check_trim();

    begin_case("join_leave");
    change_rings(1);
    change_rings(2);
    change_rings(3);
    change_rings(2);
    change_rings(1);
    check(locked && !loss_of_lock, "lock lost across join and leave");

    begin_case("join_wait_under_two");
    write_register(3'd3, 8'd1);
    check(write_error && dut.u_registers.join_wait == 8'd2, "join wait 1 accepted");
    write_register(3'd4, 8'd2);
    write_register(3'd3, 8'd0);
    check(write_error && dut.u_registers.join_wait == 8'd2, "join wait 0 accepted");
    write_register(3'd4, 8'd2);
    write_register(3'd3, 8'd5);
    check(!write_error && dut.u_registers.join_wait == 8'd5, "join wait 5 refused");
    change_rings(3);
    change_rings(1);
    write_register(3'd3, 8'd2);
    change_rings(3);
    check(locked && !loss_of_lock, "lock lost across joins");

    begin_case("n_out_of_range");
    n_before = n_code;
    write_register(3'd0, 8'd25);
    check(write_error && n_code == n_before, "N = 25 accepted");
    write_register(3'd4, 8'd2);
    check(!write_error, "flag not cleared");
    write_register(3'd0, 8'd15);
    check(write_error && n_code == n_before, "N = 15 accepted");
    check(cal_done && locked, "refused N restarted the sequence");
    write_register(3'd4, 8'd2);

    begin_case("wake_offsets");
    for (int offset = -5; offset <= 5; offset++)
      standby_wake(offset);

    begin_case("frequency_error");
    model.pump_broken     = 1;
    model.frequency_error = 0.01;
    `WAIT_FOR(loss_of_lock, 1000, ok)
    check(ok, "lasting 1 % error not caught");
    check(!locked, "locked kept with a 1 % error");
    model.pump_broken     = 0;
    model.frequency_error = 0.0;
    `WAIT_FOR(locked, 4000, ok)
    check(ok, "no relock after the error");

    begin_case("n_during_join");
    change_rings(1);
    write_register(3'd1, 8'd3);
    `WAIT_FOR(en2 == 3'b111, 20, ok)
    check(ok && seg2 == 0, "join not under way");
    write_register(3'd0, 8'd22);
    check(n_code == 22 && !write_error, "N = 22 refused");
    `WAIT_FOR(!cal_done, 4, ok)
    check(ok, "N did not restart the sequence");
    check_calibrated(3);
    check(magnitude(model.frequency() / vco_target() - 1.0) < 0.001, "not at the new N");
    check_trim();

    // start-up and trim with a -0.2 % join residual, standby inside calibration
    begin_case("standby_during_calibration");
    start(-0.002, -0.002);
    `WAIT_FOR(dut.u_sequencer.state == dut.u_sequencer.TRIM_JOIN, 10000, ok)
    check(ok, "trim calibration not reached");
    cycles(3000);
    model.held_charge = 0.0;
    write_register(3'd4, 8'd1);
    cycles(4);
    check(stop && div_rst && pfd_rst && !cp_en && !cal_done, "standby outputs");
    cycles(300);
    check(model.held_charge == 0.0, "pump charge in standby");
    write_register(3'd4, 8'd0);
    `WAIT_FOR(dut.u_sequencer.state == dut.u_sequencer.BAND_MEASURE, 100, ok)
    check(ok, "wake did not restart band search");
    begin_case("trim_minus");
    check_calibrated(3);
    check_trim();

    begin_case("trim_no_convergence");
    start(0.01, 0.002);
    `WAIT_FOR(cal_done, 70000, ok)
    check(ok && cal_fail, "cal_fail not set with calibration done");
    `WAIT_FOR(locked, 1000, ok)
    check(ok, "no lock with ring 1 after a failed trim");
    cycles(300);
    check(dut.ring_running == 1 && en1 == 3'b001, "rings joined after a failed trim");

    begin_case("band_search_fail");
    start(0.002, -0.002);
    model.band_scale = 0.5;
    `WAIT_FOR(cal_done, 4000, ok)
    check(ok && cal_fail && !cp_en, "slow bands not failed");
    start(0.002, -0.002);
    model.band_scale = 2.0;
    `WAIT_FOR(cal_done, 4000, ok)
    check(ok && cal_fail && !cp_en, "fast bands not failed");

    begin_case("band_override");
    write_register(3'd2, 8'b0000_1110);
    write_register(3'd0, 8'd20);
    `WAIT_FOR(dut.u_sequencer.state == dut.u_sequencer.KVCO_LOW, 100, ok)
    check(ok && band == 3'd6, "override band not used");
    write_register(3'd2, 8'b0001_0000);
    check(write_error && dut.u_registers.band_override, "bad override accepted");

    fb_offset(0.0);
    fb_offset(0.1);
    fb_offset(-0.1);

    begin_case("enable_order");
    check(order.violations == 0, $sformatf("%0d order violations", order.violations));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
