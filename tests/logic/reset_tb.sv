// =============================================================================
// reset_tb.sv   Unknown outputs of the logic after reset
// =============================================================================

`timescale 1ns / 1fs

module reset_tb;

  logic       ref_clk, rst_n, fb, prescaler_out, write;
  logic [2:0] address;
  logic [7:0] write_data;
  logic [51:0] outputs;

  caudal_logic dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .prescaler_out (prescaler_out),
    .write         (write),
    .address       (address),
    .write_data    (write_data),
    .read_data     (outputs[7:0]),
    .band          (outputs[10:8]),
    .gain          (outputs[15:11]),
    .trim          (outputs[20:16]),
    .en1           (outputs[23:21]),
    .en2           (outputs[26:24]),
    .seg1          (outputs[29:27]),
    .seg2          (outputs[32:30]),
    .seg3          (outputs[35:33]),
    .cp_en         (outputs[36]),
    .preset        (outputs[38:37]),
    .pfd_rst       (outputs[39]),
    .div_rst       (outputs[40]),
    .stop          (outputs[41]),
    .n_code        (outputs[46:42]),
    .locked        (outputs[47]),
    .loss_of_lock  (outputs[48]),
    .cal_done      (outputs[49]),
    .cal_fail      (outputs[50]),
    .write_error   (outputs[51])
  );

  function automatic int unknown_bits(input logic [51:0] value);
    int count = 0;
    for (int i = 0; i < 52; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // Only the reset is applied: FB and the prescaler stay still, so every
  // register of their domains must come out of the asynchronous reset alone.
  initial begin
    int during, after;

    ref_clk       = 0;
    rst_n         = 0;
    fb            = 0;
    prescaler_out = 0;
    write         = 0;
    address       = 3'd5;
    write_data    = 8'd0;

    repeat (8) #16 ref_clk = ~ref_clk;
    during = unknown_bits(outputs);
    rst_n = 1;
    repeat (8) #16 ref_clk = ~ref_clk;
    after = unknown_bits(outputs);

    if (during != 0) $display("unknown output bits in reset: %0d", during);
    $display("reset_unknown_outputs = %0d", during + after);
    $finish;
  end

endmodule
