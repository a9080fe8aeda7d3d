// =============================================================================
// loop_model.sv   Behavioural loop around the logic
// =============================================================================

`timescale 1ns / 1fs

module caudal_loop_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic [4:0] gain,
  input  logic [4:0] trim,
  input  logic [2:0] seg1,
  input  logic [2:0] seg2,
  input  logic [2:0] seg3,
  input  logic       cp_en,
  input  logic [1:0] preset,
  input  logic       pfd_rst,
  input  logic       div_rst,
  input  logic       stop,
  input  logic [4:0] n_code,
  output logic       fb,
  output logic       prescaler_out
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam real VDD        = 1.8;
  localparam real T_REF      = 32.0;       // ns
  localparam real F_TOP      = 900.0e6;    // band 0 at VDD/2
  localparam real K_TOP      = 800.0e6;    // Hz/V, band 0
  localparam real BAND_RATIO = 1.09;
  localparam real TRIM_LSB   = 0.0004;
  localparam real I_UNIT     = 2.5e-6;
  localparam real R          = 8.4e3;
  localparam real C1         = 45.0e-12;
  localparam real C2         = 2.3e-12;
  localparam real FB_DELAY   = 1.0;        // ns, divider output to PFD

  // ---------------------------------------------------------------------------
  // Settings of the case
  // ---------------------------------------------------------------------------

  real    join_shift [1:3] = '{0.0, 0.002, -0.002};
  real    band_scale       = 1.0;
  real    frequency_error  = 0.0;
  real    leakage          = 1.0e-9;
  real    fb_skew          = 0.0;          // ns, logic FB against PFD FB
  real    wake_offset      = 0.0;          // VCO cycles added to the first FB period
  bit     pump_broken      = 0;

  // ---------------------------------------------------------------------------
  // State and records
  // ---------------------------------------------------------------------------

  real    v1 = VDD / 2, v2 = VDD / 2;
  real    pending_charge = 0.0;
  real    held_charge = 0.0;               // charge delivered while the rings are stopped
  real    first_pulse = 0.0;               // ns, signed, first pump pulse after PFD release
  bit     first_pulse_seen = 1;

  logic   fb_divider = 0;
  logic   fb_pfd = 0;

  // ---------------------------------------------------------------------------
  // Oscillator
  // ---------------------------------------------------------------------------

  function automatic int rings_driven();
    return int'(seg1 != 0) + int'(seg2 != 0) + int'(seg3 != 0);
  endfunction

  real band_factor [8];

  initial
    for (int code = 0; code < 8; code++)
      band_factor[code] = 1.0 / BAND_RATIO ** code;

  function automatic real oscillator(input int rings, input int code, input real control);
    real f;
    f = band_scale * (F_TOP + K_TOP * (control - VDD / 2)) * band_factor[band];
    f = f * (1.0 + join_shift[rings]) * (1.0 - TRIM_LSB * (real'(code) - 16.0));
    f = f * (1.0 + frequency_error);
    return f < 50.0e6 ? 50.0e6 : f;
  endfunction

  function automatic real frequency();
    int rings;
    rings = rings_driven();
    return oscillator(rings < 1 ? 1 : rings, trim, v2);
  endfunction

  // ---------------------------------------------------------------------------
  // Prescaler 4/5 and N divider
  // ---------------------------------------------------------------------------

  // Stopped rings restart in a known phase, so the first FB edge after release
  // comes N oscillator cycles later, moved by wake_offset.
  initial begin
    prescaler_out = 0;
    fb            = 0;
  end

  always begin : divider
    int  program_count, swallow_count;
    real cycles, half, carry;

    prescaler_out = 0;
    fb_divider    = 0;
    wait (!stop && !div_rst);
    carry = wake_offset;
    while (!stop && !div_rst) begin
      program_count = n_code / 4;
      swallow_count = n_code % 4;
      for (int k = 0; k < program_count; k++) begin
        cycles = ((k < swallow_count) ? 5.0 : 4.0) + carry;
        carry  = 0.0;
        // an early first edge removes whole prescaler cycles
        if (cycles < 1.0) begin
          carry = cycles;
          continue;
        end
        half = cycles / 2.0 / frequency() * 1.0e9;
        #(half);
        if (stop || div_rst) break;
        prescaler_out = 0;
        if (k == program_count / 2) fb_divider = 0;
        #(half);
        if (stop || div_rst) break;
        prescaler_out = 1;
      end
      if (!stop && !div_rst) fb_divider = 1;
    end
  end

  always @(fb_divider) fb_pfd <= #(FB_DELAY) fb_divider;
  always @(fb_divider) fb <= #(FB_DELAY + fb_skew) fb_divider;

  // ---------------------------------------------------------------------------
  // PFD and pump
  // ---------------------------------------------------------------------------

  bit  up = 0, down = 0;
  real pulse_start;

  function automatic real pump_current();
    return I_UNIT * real'(n_code) * real'(gain) / 16.0;
  endfunction

  task automatic deliver(input real width);
    real charge;
    charge = (cp_en && !pump_broken) ? pump_current() * width * 1.0e-9 : 0.0;
    pending_charge += charge;
    if (stop) held_charge += charge < 0 ? -charge : charge;
    if (!first_pulse_seen && cp_en) begin
      first_pulse      = width;
      first_pulse_seen = 1;
    end
  endtask

  always @(posedge fb_pfd)
    if (!pfd_rst) begin
      if (up) begin
        deliver($realtime - pulse_start);
        up = 0;
      end else if (!down) begin
        down        = 1;
        pulse_start = $realtime;
      end
    end

  always @(posedge pfd_rst) begin
    up   = 0;
    down = 0;
  end

  always @(negedge pfd_rst) first_pulse_seen = 0;

  // ---------------------------------------------------------------------------
  // Filter, one update a REF cycle
  // ---------------------------------------------------------------------------

  always @(posedge ref_clk) begin : filter
    real total, difference, tau;

    if (!pfd_rst) begin
      if (down) begin
        deliver(-($realtime - pulse_start));
        down = 0;
      end else if (!up) begin
        up          = 1;
        pulse_start = $realtime;
      end
    end

    v2 += pending_charge / C2;
    pending_charge = 0.0;
    tau        = R * C1 * C2 / (C1 + C2) * 1.0e9;
    total      = (C1 * v1 + C2 * v2) / (C1 + C2);
    difference = (v2 - v1) * $exp(-T_REF / tau);
    v1 = total - C2 / (C1 + C2) * difference;
    v2 = total + C1 / (C1 + C2) * difference;
    v1 -= leakage * T_REF * 1.0e-9 / (C1 + C2);
    v2 -= leakage * T_REF * 1.0e-9 / (C1 + C2);

    case (preset)
      2'b01:   begin v1 = VDD / 2;        v2 = VDD / 2;        end
      2'b10:   begin v1 = VDD / 2 - 0.15; v2 = VDD / 2 - 0.15; end
      2'b11:   begin v1 = VDD / 2 + 0.15; v2 = VDD / 2 + 0.15; end
      default: ;
    endcase
    if (v2 < 0.0) v2 = 0.0;
    if (v2 > VDD) v2 = VDD;
    if (v1 < 0.0) v1 = 0.0;
    if (v1 > VDD) v1 = VDD;
  end

endmodule
