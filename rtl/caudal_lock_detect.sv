// =============================================================================
// caudal_lock_detect.sv   Lock and loss-of-lock detection
// =============================================================================

module caudal_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] fb_count,
  input  logic        enable,
  input  logic        asleep,
  input  logic        clear,
  output logic        locked,
  output logic        loss_of_lock
);

  localparam logic [6:0] LONG_WINDOW  = 7'd64;
  localparam logic [6:0] SHORT_WINDOW = 7'd16;
  localparam logic [2:0] LONG_NEEDED  = 3'd4;
  localparam logic [2:0] SHORT_NEEDED = 3'd2;

  logic        short_windows;
  logic [6:0]  cycle;
  logic [11:0] window_start;
  logic [2:0]  good_windows;
  logic [7:0]  running;

  logic [6:0]  length;
  logic [11:0] delta;
  logic [7:0]  error, running_next;
  logic        window_end, window_good, running_good;

  // ---------------------------------------------------------------------------
  // Window arithmetic
  // ---------------------------------------------------------------------------

  assign length       = short_windows ? SHORT_WINDOW : LONG_WINDOW;
  assign window_end   = cycle == length - 1'b1;
  assign delta        = fb_count - window_start;
  assign error        = delta[7:0] - {1'b0, length};
  assign running_next = running + error;

  // An error beyond eight bits reads as a bad window, never as a small one.
  assign window_good  = delta[11:8] == 4'd0 &&
                        (error == 8'd0 || error == 8'd1 || error == 8'hff);
  assign running_good = $signed(running_next) <= 8'sd2 && $signed(running_next) >= -8'sd2;

  // ---------------------------------------------------------------------------
  // Qualifier
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      short_windows <= 1'b0;
      cycle         <= '0;
      window_start  <= '0;
      good_windows  <= '0;
      running       <= '0;
      locked        <= 1'b0;
      loss_of_lock  <= 1'b0;
    end else begin
      if (clear)
        loss_of_lock <= 1'b0;

      if (!enable) begin
        short_windows <= 1'b0;
        cycle         <= '0;
        window_start  <= fb_count;
        good_windows  <= '0;
        running       <= '0;
        locked        <= 1'b0;
      end else if (asleep) begin
        short_windows <= 1'b1;
        cycle         <= '0;
        window_start  <= fb_count;
        good_windows  <= '0;
        running       <= '0;
        locked        <= 1'b0;
      end else if (!window_end) begin
        cycle <= cycle + 1'b1;
      end else begin
        cycle        <= '0;
        window_start <= fb_count;

        if (locked) begin
          if (window_good && running_good)
            running <= running_next;
          else begin
            locked       <= 1'b0;
            loss_of_lock <= 1'b1;
            good_windows <= '0;
            running      <= '0;
          end
        end else if (window_good && running_good) begin
          running <= running_next;
          if (good_windows + 1'b1 >= (short_windows ? SHORT_NEEDED : LONG_NEEDED)) begin
            locked        <= 1'b1;
            good_windows  <= '0;
            short_windows <= 1'b0;
          end else
            good_windows <= good_windows + 1'b1;
        end else begin
          good_windows <= '0;
          running      <= '0;
        end
      end
    end

endmodule
