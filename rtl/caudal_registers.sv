// =============================================================================
// caudal_registers.sv   Control and status registers
// =============================================================================

module caudal_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  input  logic [3:0] status,
  output logic [7:0] read_data,
  output logic [4:0] n_code,
  output logic [1:0] rings,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic [7:0] join_wait,
  output logic       standby_request,
  output logic       n_written,
  output logic       clear_flags,
  output logic       write_error
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [2:0] ADDRESS_N       = 3'd0;
  localparam logic [2:0] ADDRESS_RINGS   = 3'd1;
  localparam logic [2:0] ADDRESS_BAND    = 3'd2;
  localparam logic [2:0] ADDRESS_WAIT    = 3'd3;
  localparam logic [2:0] ADDRESS_CONTROL = 3'd4;
  localparam logic [2:0] ADDRESS_STATUS  = 3'd5;

  logic accepted;

  always_comb begin
    case (address)
      ADDRESS_N:       accepted = write_data >= 8'd16 && write_data <= 8'd24;
      ADDRESS_RINGS:   accepted = write_data >= 8'd1 && write_data <= 8'd3;
      ADDRESS_BAND:    accepted = write_data[7:4] == 4'd0;
      ADDRESS_WAIT:    accepted = write_data >= 8'd2;
      ADDRESS_CONTROL: accepted = write_data[7:2] == 6'd0;
      default:         accepted = 1'b0;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_code          <= 5'd20;
      rings           <= 2'd3;
      band_override   <= 1'b0;
      band_value      <= 3'd0;
      join_wait       <= 8'd2;
      standby_request <= 1'b0;
      n_written       <= 1'b0;
      clear_flags     <= 1'b0;
      write_error     <= 1'b0;
    end else begin
      n_written   <= 1'b0;
      clear_flags <= 1'b0;

      if (write && !accepted)
        write_error <= 1'b1;
      else if (write) begin
        case (address)
          ADDRESS_N: begin
            n_code    <= write_data[4:0];
            n_written <= 1'b1;
          end
          ADDRESS_RINGS: rings <= write_data[1:0];
          ADDRESS_BAND: begin
            band_override <= write_data[3];
            band_value    <= write_data[2:0];
          end
          ADDRESS_WAIT: join_wait <= write_data;
          ADDRESS_CONTROL: begin
            standby_request <= write_data[0];
            if (write_data[1]) begin
              clear_flags <= 1'b1;
              write_error <= 1'b0;
            end
          end
          default: ;
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Read back
  // ---------------------------------------------------------------------------

  always_comb begin
    case (address)
      ADDRESS_N:       read_data = {3'd0, n_code};
      ADDRESS_RINGS:   read_data = {6'd0, rings};
      ADDRESS_BAND:    read_data = {4'd0, band_override, band_value};
      ADDRESS_WAIT:    read_data = join_wait;
      ADDRESS_CONTROL: read_data = {7'd0, standby_request};
      ADDRESS_STATUS:  read_data = {3'd0, write_error, status};
      default:         read_data = 8'd0;
    endcase
  end

endmodule
