// =============================================================================
// caudal_sequencer.sv   Start-up, band, gain and trim calibration
// =============================================================================

module caudal_sequencer #(
  parameter int BIAS_CYCLES  = 64,
  parameter int BAND_WINDOW  = 128,
  // 12.5 % of the band window, inside the reach of the control range
  parameter int BAND_LIMIT   = 16,
  parameter int KVCO_WINDOW  = 512,
  parameter int TRIM_WINDOW  = 2048,
  // N x (FB count difference over the two presets) at which the gain code is
  // 16; 47186 puts G = 16 at a Kvco of 600 MHz/V.
  parameter int KVCO_PRODUCT = 47186
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] fb_count,
  input  logic [15:0] prescaler_count,
  input  logic [4:0]  n_code,
  input  logic [1:0]  rings,
  input  logic        band_override,
  input  logic [2:0]  band_value,
  input  logic        n_written,
  input  logic        asleep,
  input  logic        locked,
  input  logic [1:0]  ring_running,
  input  logic        ring_busy,
  output logic [2:0]  band,
  output logic [4:0]  gain,
  output logic [4:0]  trim_two,
  output logic [4:0]  trim_three,
  output logic [1:0]  ring_target,
  output logic        cp_en,
  output logic [1:0]  preset,
  output logic        pfd_rst,
  output logic        div_rst,
  output logic        stop,
  output logic        loop_run,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        restart
);

  localparam logic [1:0] PRESET_NONE   = 2'b00;
  localparam logic [1:0] PRESET_MIDDLE = 2'b01;
  localparam logic [1:0] PRESET_LOW    = 2'b10;
  localparam logic [1:0] PRESET_HIGH   = 2'b11;

  typedef enum logic [4:0] {
    SETTLE,
    BAND_START,
    BAND_MEASURE,
    KVCO_LOW,
    KVCO_HIGH,
    GAIN_SEARCH,
    ACQUIRE_PRESET,
    ACQUIRE,
    TRIM_HOME,
    TRIM_REFERENCE,
    TRIM_JOIN,
    TRIM_TRIAL,
    TRIM_LEAVE,
    TRIM_CHECK,
    RUN,
    HALT,
    SLEEP,
    RESTART
  } state_t;

  state_t      state;
  logic [7:0]  wait_count;
  logic        restart_pending;
  logic        trim_failed;
  logic        settled;

  // search registers, shared by band, gain and trim
  logic [4:0]  search_bit;
  logic        search_extra;
  logic [4:0]  best_code;
  logic [17:0] best_error;

  logic [11:0] kvco_low;
  logic [16:0] product;
  logic [1:0]  trim_rings;
  logic [15:0] reference;
  logic [15:0] trial_count;

  // ---------------------------------------------------------------------------
  // Window counter
  // ---------------------------------------------------------------------------

  logic        measure_start, measure_prescaler, measure_done, measure_abort;
  logic [11:0] measure_cycles;
  logic [15:0] measure_value;

  caudal_window_count u_window (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (measure_start),
    .abort           (measure_abort),
    .prescaler       (measure_prescaler),
    .cycles          (measure_cycles),
    .fb_count        (fb_count),
    .prescaler_count (prescaler_count),
    .done            (measure_done),
    .value           (measure_value)
  );

  // ---------------------------------------------------------------------------
  // Decisions
  // ---------------------------------------------------------------------------

  logic signed [17:0] band_error;
  logic        [17:0] band_magnitude;
  logic signed [17:0] trim_error;
  logic        [17:0] trim_magnitude;
  logic        [17:0] trim_limit;
  logic signed [12:0] kvco_delta;
  logic        [21:0] gain_load;
  logic        [4:0]  gain_trial;

  assign band_error     = $signed({2'b00, measure_value}) - $signed(18'(BAND_WINDOW));
  assign band_magnitude = band_error < 0 ? 18'(-band_error) : 18'(band_error);
  assign trim_error     = $signed({1'b0, trial_count, 1'b0}) - $signed({2'b00, reference})
                          - $signed({2'b00, measure_value});
  assign trim_magnitude = trim_error < 0 ? 18'(-trim_error) : 18'(trim_error);
  // The limit is 1/2048 of the ring-1 count (0.049 %), one trim bit of at most
  // 0.04 % plus about one count of the reading.
  assign trim_limit     = ({2'b00, reference} + {2'b00, measure_value}) >> 11;
  assign kvco_delta     = $signed({1'b0, measure_value[11:0]}) - $signed({1'b0, kvco_low});
  assign gain_trial     = gain | search_bit;
  assign gain_load      = gain_trial * product;

  // ---------------------------------------------------------------------------
  // Successive approximation steps
  // ---------------------------------------------------------------------------

  // Higher band and trim codes are slower, so a trial still faster than its
  // target keeps its bit. The last step then tries whichever neighbour of the
  // result has not been tried, and the nearest reading seen is kept.

  logic [2:0]  band_kept, band_next, band_best;
  logic [17:0] band_best_error;
  logic        band_finish;
  logic [4:0]  trim_trial, trim_kept, trim_next, trim_best;
  logic [17:0] trim_best_error;
  logic        trim_finish;

  always_comb begin
    band_best       = band_magnitude < best_error ? band : best_code[2:0];
    band_best_error = band_magnitude < best_error ? band_magnitude : best_error;
    band_kept       = band_error > 0 ? band : band & ~search_bit[2:0];
    band_next       = band_kept;
    band_finish     = 1'b0;
    if (search_extra)
      band_finish = 1'b1;
    else if (search_bit != 5'b00001)
      band_next = band_kept | search_bit[3:1];
    else if (band_error > 0 && band_kept == 3'd7)
      band_finish = 1'b1;
    else if (band_error > 0)
      band_next = band_kept + 1'b1;
  end

  always_comb begin
    trim_trial      = trim_rings == 2'd3 ? trim_three : trim_two;
    trim_best       = trim_magnitude < best_error ? trim_trial : best_code;
    trim_best_error = trim_magnitude < best_error ? trim_magnitude : best_error;
    trim_kept       = trim_error > 0 ? trim_trial : trim_trial & ~search_bit;
    trim_next       = trim_kept;
    trim_finish     = 1'b0;
    if (search_extra)
      trim_finish = 1'b1;
    else if (search_bit != 5'b00001)
      trim_next = trim_kept | (search_bit >> 1);
    else if (trim_error > 0 && trim_kept == 5'd31)
      trim_finish = 1'b1;
    else if (trim_error > 0)
      trim_next = trim_kept + 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= SETTLE;
      wait_count        <= 8'(BIAS_CYCLES);
      restart_pending   <= 1'b0;
      trim_failed       <= 1'b0;
      settled           <= 1'b0;
      search_bit        <= '0;
      search_extra      <= 1'b0;
      best_code         <= '0;
      best_error        <= '1;
      kvco_low          <= '0;
      product           <= '0;
      trim_rings        <= 2'd2;
      reference         <= '0;
      trial_count       <= '0;
      band              <= 3'd0;
      gain              <= 5'd16;
      trim_two          <= 5'd16;
      trim_three        <= 5'd16;
      ring_target       <= 2'd1;
      cp_en             <= 1'b0;
      preset            <= PRESET_HIGH;
      pfd_rst           <= 1'b1;
      div_rst           <= 1'b1;
      stop              <= 1'b1;
      loop_run          <= 1'b0;
      cal_done          <= 1'b0;
      cal_fail          <= 1'b0;
      restart           <= 1'b0;
      measure_start     <= 1'b0;
      measure_abort     <= 1'b0;
      measure_prescaler <= 1'b0;
      measure_cycles    <= '0;
    end else begin
      measure_start <= 1'b0;
      measure_abort <= 1'b0;
      restart       <= 1'b0;

      if (n_written)
        restart_pending <= 1'b1;

      // restart and standby
      if (!asleep && (restart_pending || n_written) && state != RESTART) begin
        restart_pending <= 1'b0;
        restart         <= 1'b1;
        measure_abort   <= 1'b1;
        cp_en           <= 1'b0;
        pfd_rst         <= 1'b1;
        preset          <= PRESET_HIGH;
        loop_run        <= 1'b0;
        cal_done        <= 1'b0;
        cal_fail        <= 1'b0;
        trim_failed     <= 1'b0;
        settled         <= 1'b0;
        ring_target     <= 2'd1;
        state           <= RESTART;
      end else if (asleep && state != RUN && state != HALT && state != SLEEP) begin
        measure_abort <= 1'b1;
        cp_en         <= 1'b0;
        preset        <= PRESET_NONE;
        loop_run      <= 1'b0;
        state         <= SLEEP;
      end else case (state)

        // ---------------------------------------------------------------------
        // Bias settle and restart
        // ---------------------------------------------------------------------

        SETTLE:
          if (wait_count <= 8'd1) begin
            stop    <= 1'b0;
            div_rst <= 1'b0;
            state   <= BAND_START;
          end else
            wait_count <= wait_count - 1'b1;

        SLEEP:
          if (!asleep)
            restart_pending <= 1'b1;

        RESTART: begin
          stop    <= 1'b0;
          div_rst <= 1'b0;
          if (!ring_busy && ring_running == 2'd1)
            state <= BAND_START;
        end

        // ---------------------------------------------------------------------
        // Band search
        // ---------------------------------------------------------------------

        // The search runs at the high preset (7/12 of VDD). The slowest band that
        // reaches the target there locks between that voltage and one band step
        // below it, which keeps the lock inside the control range when a band's
        // gain is low.
        BAND_START: begin
          cp_en   <= 1'b0;
          pfd_rst <= 1'b1;
          preset  <= PRESET_HIGH;
          if (band_override) begin
            band          <= band_value;
            preset        <= PRESET_LOW;
            measure_start <= 1'b1;
            state         <= KVCO_LOW;
          end else begin
            search_bit     <= 5'b00100;
            search_extra   <= 1'b0;
            best_error     <= '1;
            band           <= 3'b100;
            measure_start  <= 1'b1;
            state          <= BAND_MEASURE;
          end
          measure_prescaler <= 1'b0;
          measure_cycles    <= band_override ? 12'(KVCO_WINDOW) : 12'(BAND_WINDOW);
        end

        BAND_MEASURE:
          if (measure_done) begin
            best_code   <= {2'b00, band_best};
            best_error  <= band_best_error;
            if (search_bit != 5'b00001)
              search_bit <= search_bit >> 1;
            else
              search_extra <= 1'b1;

            if (!band_finish) begin
              band          <= band_next;
              measure_start <= 1'b1;
            end else if (band_best_error > 18'(BAND_LIMIT)) begin
              band     <= band_best;
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
              state    <= HALT;
            end else begin
              band           <= band_best;
              preset         <= PRESET_LOW;
              measure_cycles <= 12'(KVCO_WINDOW);
              measure_start  <= 1'b1;
              state          <= KVCO_LOW;
            end
          end

        // ---------------------------------------------------------------------
        // Kvco and gain code
        // ---------------------------------------------------------------------

        KVCO_LOW: begin
          measure_cycles <= 12'(KVCO_WINDOW);
          if (measure_done) begin
            kvco_low      <= measure_value[11:0];
            preset        <= PRESET_HIGH;
            measure_start <= 1'b1;
            state         <= KVCO_HIGH;
          end
        end

        KVCO_HIGH:
          if (measure_done) begin
            if (kvco_delta <= 0) begin
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
              state    <= HALT;
            end else begin
              product    <= 17'(n_code) * 17'(kvco_delta[11:0]);
              gain       <= 5'd0;
              search_bit <= 5'b10000;
              state      <= GAIN_SEARCH;
            end
          end

        // Rounds KVCO_PRODUCT / product by keeping each bit while
        // bit x product stays under KVCO_PRODUCT + product / 2.
        GAIN_SEARCH: begin
          if (32'(gain_load) <= 32'(KVCO_PRODUCT) + 32'(product >> 1))
            gain <= gain_trial;
          search_bit <= search_bit >> 1;
          if (search_bit == 5'b00001) begin
            wait_count <= 8'd32;
            preset     <= PRESET_MIDDLE;
            state      <= ACQUIRE_PRESET;
          end
        end

        ACQUIRE_PRESET: begin
          if (gain < 5'd8)
            gain <= 5'd8;
          if (wait_count <= 8'd1) begin
            preset   <= PRESET_NONE;
            pfd_rst  <= 1'b0;
            cp_en    <= 1'b1;
            loop_run <= 1'b1;
            state    <= ACQUIRE;
          end else
            wait_count <= wait_count - 1'b1;
        end

        ACQUIRE:
          if (locked) begin
            cp_en      <= 1'b0;
            loop_run   <= 1'b0;
            trim_rings <= 2'd2;
            state      <= TRIM_HOME;
          end

        // ---------------------------------------------------------------------
        // Trim calibration
        // ---------------------------------------------------------------------

        TRIM_HOME: begin
          ring_target       <= 2'd1;
          measure_prescaler <= 1'b1;
          measure_cycles    <= 12'(TRIM_WINDOW);
          if (!ring_busy && ring_running == 2'd1) begin
            measure_start <= 1'b1;
            state         <= TRIM_REFERENCE;
          end
        end

        TRIM_REFERENCE:
          if (measure_done) begin
            reference    <= measure_value;
            search_bit   <= 5'b10000;
            search_extra <= 1'b0;
            best_error   <= '1;
            trim_two     <= 5'b10000;
            state        <= TRIM_JOIN;
          end

        TRIM_JOIN: begin
          ring_target <= trim_rings;
          if (!ring_busy && ring_running == trim_rings && ring_target == trim_rings) begin
            measure_start <= 1'b1;
            state         <= TRIM_TRIAL;
          end
        end

        TRIM_TRIAL:
          if (measure_done) begin
            trial_count <= measure_value;
            ring_target <= 2'd1;
            state       <= TRIM_LEAVE;
          end

        TRIM_LEAVE:
          if (!ring_busy && ring_running == 2'd1 && ring_target == 2'd1) begin
            measure_start <= 1'b1;
            state         <= TRIM_CHECK;
          end

        TRIM_CHECK:
          if (measure_done) begin
            best_code   <= trim_best;
            best_error  <= trim_best_error;
            reference   <= measure_value;
            if (search_bit != 5'b00001)
              search_bit <= search_bit >> 1;
            else
              search_extra <= 1'b1;

            if (trim_rings == 2'd3)
              trim_three <= trim_finish ? trim_best : trim_next;
            else
              trim_two <= trim_finish ? trim_best : trim_next;
            if (trim_finish && trim_best_error > trim_limit)
              trim_failed <= 1'b1;

            if (trim_finish && trim_rings == 2'd2) begin
              trim_rings   <= 2'd3;
              search_bit   <= 5'b10000;
              search_extra <= 1'b0;
              best_error   <= '1;
              trim_three   <= 5'b10000;
              state        <= TRIM_JOIN;
            end else if (trim_finish) begin
              cp_en    <= 1'b1;
              loop_run <= 1'b1;
              cal_done <= 1'b1;
              cal_fail <= trim_failed || trim_best_error > trim_limit;
              state    <= RUN;
            end else
              state <= TRIM_JOIN;
          end

        // ---------------------------------------------------------------------
        // Operation
        // ---------------------------------------------------------------------

        RUN: begin
          if (locked)
            settled <= 1'b1;
          if (!asleep)
            ring_target <= (trim_failed || !(settled || locked)) ? 2'd1 : rings;
        end

        HALT: ;

        default: state <= RESTART;
      endcase
    end

endmodule
