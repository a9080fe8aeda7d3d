// =============================================================================
// caudal_standby.sv   Standby entry and wake ordering
// =============================================================================

module caudal_standby (
  input  logic clk,
  input  logic rst_n,
  input  logic request,
  output logic pump_hold,
  output logic ring_hold,
  output logic asleep
);

  logic requested;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) requested <= 1'b0;
    else        requested <= request;

  // Pump and PFD are held from the falling edge before the rings stop and are
  // released on the falling edge after the rings restart, so that no REF edge
  // reaches an enabled pump while the divider is held.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)          pump_hold <= 1'b0;
    else if (requested)  pump_hold <= 1'b1;
    else if (!ring_hold) pump_hold <= 1'b0;

  // rings and divider
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                      ring_hold <= 1'b0;
    else if (requested && pump_hold) ring_hold <= 1'b1;
    else if (!requested)             ring_hold <= 1'b0;

  assign asleep = pump_hold | ring_hold;

endmodule
