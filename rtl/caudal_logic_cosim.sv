// =============================================================================
// caudal_logic_cosim.sv   Vector ports of the logic for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module caudal_logic_cosim (
  input  logic [15:0] inputs,
  output logic [51:0] outputs
);

  caudal_logic u_logic (
    .ref_clk       (inputs[0]),
    .rst_n         (inputs[1]),
    .fb            (inputs[2]),
    .prescaler_out (inputs[3]),
    .write         (inputs[4]),
    .address       (inputs[7:5]),
    .write_data    (inputs[15:8]),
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

endmodule
