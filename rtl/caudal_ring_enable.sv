// =============================================================================
// caudal_ring_enable.sv   Ring join and leave sequencer
// =============================================================================

module caudal_ring_enable (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] target,
  input  logic [7:0] join_wait,
  input  logic [4:0] trim_two,
  input  logic [4:0] trim_three,
  output logic [2:0] en1,
  output logic [2:0] en2,
  output logic [2:0] seg1,
  output logic [2:0] seg2,
  output logic [2:0] seg3,
  output logic [4:0] trim,
  output logic [1:0] running,
  output logic       busy
);

  localparam logic [4:0] TRIM_MIDDLE = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    JOIN_EN2,
    JOIN_WAIT,
    LEAVE_WAIT,
    LEAVE_EN1
  } state_t;

  state_t     state;
  logic [1:0] next_count;
  logic [7:0] wait_count;

  // ---------------------------------------------------------------------------
  // Patterns
  // ---------------------------------------------------------------------------

  function automatic logic [2:0] ring_mask(input logic [1:0] count);
    case (count)
      2'd3:    return 3'b111;
      2'd2:    return 3'b011;
      default: return 3'b001;
    endcase
  endfunction

  // Segment weights are 4, 2 and 6 (bits 0, 1, 2), so every pattern drives 12.
  function automatic logic [8:0] drive_pattern(input logic [1:0] count);
    case (count)
      2'd3:    return {3'b001, 3'b001, 3'b001};
      2'd2:    return {3'b000, 3'b100, 3'b011};
      default: return {3'b000, 3'b000, 3'b111};
    endcase
  endfunction

  function automatic logic [4:0] trim_code(input logic [1:0] count, input logic [4:0] two,
                                           input logic [4:0] three);
    case (count)
      2'd3:    return three;
      2'd2:    return two;
      default: return TRIM_MIDDLE;
    endcase
  endfunction

  logic [1:0] goal;
  assign goal = (target == 2'd0) ? 2'd1 : target;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      running            <= 2'd1;
      next_count         <= 2'd1;
      wait_count         <= 8'd0;
      en1                <= 3'b001;
      en2                <= 3'b001;
      {seg3, seg2, seg1} <= drive_pattern(2'd1);
      trim               <= TRIM_MIDDLE;
    end else begin
      case (state)
        IDLE:
          if (goal > running) begin
            next_count <= goal;
            en1        <= ring_mask(goal);
            state      <= JOIN_EN2;
          end else if (goal < running) begin
            next_count         <= goal;
            {seg3, seg2, seg1} <= drive_pattern(goal);
            trim               <= trim_code(goal, trim_two, trim_three);
            wait_count         <= join_wait;
            state              <= LEAVE_WAIT;
          end

        JOIN_EN2: begin
          en2        <= en1;
          wait_count <= join_wait;
          state      <= JOIN_WAIT;
        end

        JOIN_WAIT: begin
          wait_count <= wait_count - 1'b1;
          if (wait_count <= 8'd1) begin
            {seg3, seg2, seg1} <= drive_pattern(next_count);
            trim               <= trim_code(next_count, trim_two, trim_three);
            running            <= next_count;
            state              <= IDLE;
          end
        end

        LEAVE_WAIT: begin
          wait_count <= wait_count - 1'b1;
          if (wait_count <= 8'd1) begin
            en2   <= ring_mask(next_count);
            state <= LEAVE_EN1;
          end
        end

        LEAVE_EN1: begin
          en1     <= ring_mask(next_count);
          running <= next_count;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

  assign busy = state != IDLE;

endmodule
