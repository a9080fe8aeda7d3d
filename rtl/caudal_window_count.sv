// =============================================================================
// caudal_window_count.sv   FB or prescaler count over REF windows
// =============================================================================

module caudal_window_count #(
  parameter int SETTLE_CYCLES = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        prescaler,
  input  logic [11:0] cycles,
  input  logic [11:0] fb_count,
  input  logic [15:0] prescaler_count,
  output logic        done,
  output logic [15:0] value
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT
  } state_t;

  state_t      state;
  logic        source;
  logic [11:0] remaining;
  logic [15:0] first;
  logic [15:0] sample;

  assign sample = source ? prescaler_count : {4'd0, fb_count};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      source    <= 1'b0;
      remaining <= '0;
      first     <= '0;
      done      <= 1'b0;
      value     <= '0;
    end else begin
      done <= 1'b0;

      if (abort)
        state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            source    <= prescaler;
            remaining <= 12'(SETTLE_CYCLES);
            state     <= SETTLE;
          end

        SETTLE:
          if (remaining <= 12'd1) begin
            first     <= sample;
            remaining <= cycles;
            state     <= COUNT;
          end else
            remaining <= remaining - 1'b1;

        COUNT:
          if (remaining <= 12'd1) begin
            value <= source ? sample - first : {4'd0, fb_count - first[11:0]};
            done  <= 1'b1;
            state <= IDLE;
          end else
            remaining <= remaining - 1'b1;

        default: state <= IDLE;
      endcase
    end

endmodule
