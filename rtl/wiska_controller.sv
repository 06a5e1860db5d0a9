// WISKA calibration and lock controller

module wiska_controller
  import wiska_pkg::*;
(
  input  logic       clk_logic,
  input  logic       clk_cnt,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       wide_pulse,

  // Host port
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  // Analog controls
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic       cp_en,
  output logic       preset,
  output logic       lock
);

  typedef enum logic [2:0] {
    S_POWER_UP,
    S_STEP,
    S_SETTLE,
    S_PROBE,
    S_COUNT,
    S_CLOSE,
    S_RUN,
    S_PARKED
  } state_t;

  state_t state;

  // Plausible trial counts, 0.75 M to 1.25 M
  localparam logic [COUNT_WIDTH-1:0] SHORT_LOW = COUNT_WIDTH'(COUNT_CYCLES * 3 / 4);
  localparam logic [COUNT_WIDTH-1:0] SHORT_HIGH = COUNT_WIDTH'(COUNT_CYCLES * 5 / 4);
  localparam logic [COUNT_WIDTH-1:0] LONG_LOW = COUNT_WIDTH'(COUNT_CYCLES_LSB * 3 / 4);
  localparam logic [COUNT_WIDTH-1:0] LONG_HIGH = COUNT_WIDTH'(COUNT_CYCLES_LSB * 5 / 4);

  logic                   rst_sync_n;
  logic                   pd_sync;
  logic                   wide_sync;
  logic [COUNT_WIDTH-1:0] gray_cnt;
  logic [COUNT_WIDTH-1:0] gray_sync;
  logic [COUNT_WIDTH-1:0] count_now;
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] window_count;

  logic [7:0]        timer;
  logic              final_step;
  logic [1:0]        bit_index;
  logic [3:0]        sar;
  logic [3:0]        band_code;
  logic [2:0]        trim_code;
  logic signed [3:0] trim_offset;
  logic [2:0]        trim_start;
  logic [3:0]        trim_index;
  logic [2:0]        trim_tried;
  logic              band_pinned;
  logic              trim_pinned;
  logic              cal_done;
  logic [7:0]        count_reg;
  logic              cal_request;
  logic              retried;
  logic              probe_live;
  logic              count_repeated;
  logic [8:0]        close_timer;
  logic              close_running;
  logic              close_zero;

  logic       recal;
  logic       band_override;
  logic       trim_override;
  logic       relock_on_loss;
  logic       open_loop;
  logic [3:0] band_ovr;
  logic [2:0] trim_ovr;

  logic set_cal_fail;
  logic set_divider_fail;
  logic zero_count;
  logic loss;

  logic [3:0] step_band;
  logic [2:0] step_trim;
  logic [3:0] next_index;
  logic [2:0] next_code;
  logic       end_band;
  logic       off_target;
  logic       window_zero;
  logic       loop_closed;
  logic       codes_left;
  logic       long_window;
  logic       implausible;
  logic       follow_overrides;
  logic [2:0] override_trim;
  logic       closing;
  logic       close_expired;
  logic       close_retry;
  logic       close_fail;
  logic       calibrate;
  logic       relock;
  logic       restart;

  // Synchronise reset release and inputs
  wiska_sync #(.WIDTH(1)) reset_sync (
    .clk(clk_logic), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n)
  );

  wiska_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) pd_sync_flops (
    .clk(clk_logic), .rst_n(rst_sync_n), .d(pd), .q(pd_sync)
  );

  wiska_sync #(.WIDTH(1)) wide_sync_flops (
    .clk(clk_logic), .rst_n(rst_sync_n), .d(wide_pulse), .q(wide_sync)
  );

  // Count feedback edges, only the Gray code crosses. The counter is reset from the clk_logic
  // synchroniser, so that it is known after reset even if clk_cnt has never run.
  wiska_gray_counter #(.WIDTH(COUNT_WIDTH)) feedback_counter (
    .clk_cnt(clk_cnt), .rst_n(rst_sync_n), .gray(gray_cnt)
  );

  wiska_sync #(.WIDTH(COUNT_WIDTH)) gray_sync_flops (
    .clk(clk_logic), .rst_n(rst_sync_n), .d(gray_cnt), .q(gray_sync)
  );

  // Decode the window count
  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary = gray;
    for (int shift = 1; shift < COUNT_WIDTH; shift = shift * 2) binary = binary ^ (binary >> shift);
    return binary;
  endfunction

  assign count_now = gray_to_binary(gray_sync);

  assign window_count = count_now - window_start;
  assign window_zero = window_count == '0;

  // Step trim codes outward from the start: +0, +1, -1, +2, -2 ...
  function automatic logic signed [4:0] outward_code(input logic [2:0] start, input logic [3:0] index);
    logic signed [4:0] distance;
    distance = signed'({1'b0, index} + 5'd1) >>> 1;
    return index[0] ? signed'({2'b00, start}) + distance : signed'({2'b00, start}) - distance;
  endfunction

  function automatic logic code_valid(input logic signed [4:0] code);
    return code >= 0 && code <= 7;
  endfunction

  function automatic logic [2:0] offset_trim(input logic [3:0] band_value, input logic signed [3:0] offset);
    logic signed [4:0] code;
    code = signed'({2'b00, mapped_trim(band_value)}) + 5'(offset);
    if (code < 0) return 3'd0;
    if (code > 7) return 3'd7;
    return code[2:0];
  endfunction

  function automatic logic [7:0] saturate(input logic [COUNT_WIDTH-1:0] value);
    return value > COUNT_WIDTH'(255) ? 8'd255 : value[7:0];
  endfunction

  // Choose the next step's codes, overrides first
  assign step_band = band_override ? band_ovr
                   : final_step    ? sar
                   :                 sar | (4'b0001 << bit_index);
  assign step_trim = trim_override ? trim_ovr : offset_trim(step_band, trim_offset);

  assign next_index = code_valid(outward_code(trim_start, trim_index + 4'd1)) ? trim_index + 4'd1
                                                                             : trim_index + 4'd2;
  assign next_code = 3'(outward_code(trim_start, next_index));

  assign codes_left = trim_tried != 3'd7;
  assign loop_closed = (state == S_CLOSE || state == S_RUN) && !open_loop && !pd_sync;

  // Judge a trial count against its window length
  assign long_window = final_step || bit_index == 2'd0;
  assign implausible = probe_live && !count_repeated
                    && (long_window ? window_count < LONG_LOW || window_count > LONG_HIGH
                                    : window_count < SHORT_LOW || window_count > SHORT_HIGH);

  // Apply overrides at once outside the band search
  assign follow_overrides = state == S_POWER_UP || state == S_CLOSE || state == S_RUN || state == S_PARKED;
  assign override_trim = offset_trim(band_ovr, trim_offset);

  // Time each close until lock
  assign closing = loop_closed && !cp_en;
  assign close_expired = close_running && loop_closed && !lock
                      && close_timer == 9'(CLOSE_TIMEOUT_CYCLES - 1);
  assign close_retry = close_expired && !trim_pinned && !retried;
  assign close_fail = close_expired && !close_retry;

  always_ff @(posedge clk_logic or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      close_timer <= '0;
      close_running <= 1'b0;
    end else if (closing) begin
      close_timer <= '0;
      close_running <= 1'b1;
    end else if (!loop_closed || lock) begin
      close_running <= 1'b0;
    end else if (close_running) begin
      close_timer <= close_timer + 1'b1;
    end
  end

  // Start a calibration on request, after a timeout or after a loss
  assign calibrate = (recal || cal_request) && !(state == S_POWER_UP && timer != '0);
  assign relock = state == S_RUN && (loss || zero_count) && relock_on_loss && !band_pinned && !trim_pinned;
  assign restart = calibrate || close_retry || relock;

  assign end_band = !band_pinned && (band_code == 4'd0 || band_code == 4'd15);
  assign off_target = (band_code == 4'd0 && window_count > COUNT_WIDTH'(COUNT_CYCLES_LSB + REACH_COUNTS))
                   || (band_code == 4'd15 && window_count < COUNT_WIDTH'(COUNT_CYCLES_LSB - REACH_COUNTS));

  // Run the calibration sequence
  always_ff @(posedge clk_logic or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= S_POWER_UP;
      timer <= 8'(POWER_UP_CYCLES - 1);
      final_step <= 1'b0;
      bit_index <= 2'd3;
      sar <= '0;
      band_code <= 4'd8;
      trim_code <= mapped_trim(4'd8);
      trim_offset <= '0;
      trim_start <= '0;
      trim_index <= '0;
      trim_tried <= '0;
      band_pinned <= 1'b0;
      trim_pinned <= 1'b0;
      cal_done <= 1'b0;
      cal_request <= 1'b1;
      retried <= 1'b0;
      probe_live <= 1'b0;
      count_repeated <= 1'b0;
      close_zero <= 1'b0;
      count_reg <= '0;
      window_start <= '0;
      set_cal_fail <= 1'b0;
      set_divider_fail <= 1'b0;
      zero_count <= 1'b0;
    end else begin
      set_cal_fail <= 1'b0;
      set_divider_fail <= 1'b0;
      zero_count <= 1'b0;
      if (closing) close_zero <= 1'b0;
      if (lock) retried <= 1'b0;

      // Pin the codes that an override names. A band override brings its mapped trim code.
      if (follow_overrides) begin
        band_pinned <= band_override;
        trim_pinned <= trim_override;
        if (band_override && band_code != band_ovr) begin
          band_code <= band_ovr;
          if (!trim_override) begin
            trim_code <= override_trim;
            trim_start <= override_trim;
            trim_index <= '0;
            trim_tried <= '0;
          end
        end
        if (trim_override) trim_code <= trim_ovr;
      end

      if (pd_sync) begin
        // Hold power-up while pd is high
        state <= S_POWER_UP;
        timer <= 8'(POWER_UP_CYCLES - 1);
        cal_done <= 1'b0;
        cal_request <= 1'b1;

      end else if (restart) begin
        state <= S_STEP;
        final_step <= 1'b0;
        bit_index <= 2'd3;
        sar <= '0;
        trim_offset <= '0;
        cal_done <= 1'b0;
        cal_request <= 1'b0;
        retried <= close_retry && !calibrate;

      end else if (close_fail) begin
        // Give up on a loop that did not lock in time
        if (close_zero) set_divider_fail <= 1'b1;
        set_cal_fail <= 1'b1;
        cal_done <= 1'b1;
        window_start <= count_now;
        timer <= 8'(MONITOR_CYCLES - 1);
        state <= S_PARKED;

      end else begin
        // Keep a recal that arrives during the power-up wait
        if (recal) cal_request <= 1'b1;

        case (state)
          S_POWER_UP: begin
            if (timer != '0) timer <= timer - 1'b1;
          end

          S_STEP: begin
            // Take overrides and set the codes of this step
            band_pinned <= band_override;
            trim_pinned <= trim_override;
            if (band_override) final_step <= 1'b1;
            band_code <= step_band;
            trim_code <= step_trim;
            trim_start <= step_trim;
            trim_index <= '0;
            trim_tried <= '0;
            timer <= 8'(SETTLE_CYCLES - 1);
            state <= S_SETTLE;
          end

          S_SETTLE: begin
            if (timer == '0) begin
              window_start <= count_now;
              timer <= 8'(PROBE_CYCLES - 1);
              state <= S_PROBE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          S_PROBE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;

            end else if (window_zero && !trim_pinned && !codes_left) begin
              // Give up when every trim code failed
              set_cal_fail <= 1'b1;
              set_divider_fail <= 1'b1;
              cal_done <= 1'b1;
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              state <= S_PARKED;

            end else if (window_zero && !trim_pinned) begin
              // Try the next code outward
              trim_index <= next_index;
              trim_code <= next_code;
              trim_tried <= trim_tried + 1'b1;
              timer <= 8'(SETTLE_CYCLES - 1);
              state <= S_SETTLE;

            end else begin
              // Report a pinned trim code that cannot divide, and go on
              if (window_zero) set_divider_fail <= 1'b1;
              if (!trim_pinned && trim_tried != '0) trim_offset <= 4'(trim_code) - 4'(mapped_trim(band_code));

              window_start <= count_now;
              probe_live <= !window_zero;
              count_repeated <= 1'b0;
              if (!final_step) begin
                timer <= bit_index == 2'd0 ? 8'(COUNT_CYCLES_LSB - 1) : 8'(COUNT_CYCLES - 1);
                state <= S_COUNT;
              end else if (end_band) begin
                timer <= 8'(COUNT_CYCLES_LSB - 1);
                state <= S_COUNT;
              end else begin
                timer <= 8'(PROBE_CYCLES - 1);
                cal_done <= 1'b1;
                state <= S_CLOSE;
              end
            end
          end

          S_COUNT: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;

            end else if (implausible) begin
              // Count a disturbed window once more
              count_repeated <= 1'b1;
              window_start <= count_now;
              timer <= long_window ? 8'(COUNT_CYCLES_LSB - 1) : 8'(COUNT_CYCLES - 1);

            end else if (!final_step) begin
              // Keep the bit unless the oscillator is fast
              count_reg <= saturate(window_count);
              if (bit_index == 2'd0) begin
                if (window_count <= COUNT_WIDTH'(COUNT_CYCLES_LSB)) sar[0] <= 1'b1;
                final_step <= 1'b1;
              end else begin
                if (window_count <= COUNT_WIDTH'(COUNT_CYCLES)) sar[bit_index] <= 1'b1;
                bit_index <= bit_index - 1'b1;
              end
              state <= S_STEP;

            end else if (off_target && !(trim_pinned && window_zero)) begin
              // Park the loop when the reference is beyond reach
              count_reg <= saturate(window_count);
              set_cal_fail <= 1'b1;
              cal_done <= 1'b1;
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              state <= S_PARKED;

            end else begin
              count_reg <= saturate(window_count);
              window_start <= count_now;
              timer <= 8'(PROBE_CYCLES - 1);
              cal_done <= 1'b1;
              state <= S_CLOSE;
            end
          end

          S_CLOSE: begin
            // Probe while the loop settles. A long first up pulse can carry the oscillator past
            // the code's range, and the divider then stays silent with vtune at the rail.
            if (open_loop || lock) begin
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              state <= S_RUN;

            end else if (timer != '0) begin
              timer <= timer - 1'b1;

            end else if (window_zero && trim_pinned) begin
              set_divider_fail <= 1'b1;
              close_zero <= 1'b1;
              window_start <= count_now;
              timer <= 8'(PROBE_CYCLES - 1);

            end else if (window_zero && !codes_left) begin
              set_cal_fail <= 1'b1;
              set_divider_fail <= 1'b1;
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              state <= S_PARKED;

            end else if (window_zero) begin
              // Park the loop and go on outward from the code in use
              trim_index <= next_index;
              trim_code <= next_code;
              trim_tried <= trim_tried + 1'b1;
              cal_done <= 1'b0;
              timer <= 8'(SETTLE_CYCLES - 1);
              state <= S_SETTLE;

            end else begin
              window_start <= count_now;
              timer <= 8'(PROBE_CYCLES - 1);
            end
          end

          S_RUN: begin
            // Count monitor windows back to back
            if (timer == '0) begin
              count_reg <= saturate(window_count);
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              if (window_zero) begin
                set_divider_fail <= 1'b1;
                close_zero <= 1'b1;
                zero_count <= !trim_pinned;
              end
            end else begin
              timer <= timer - 1'b1;
            end
          end

          S_PARKED: begin
            // Count windows on, and report them under open_loop
            if (timer == '0) begin
              window_start <= count_now;
              timer <= 8'(MONITOR_CYCLES - 1);
              if (open_loop) begin
                count_reg <= saturate(window_count);
                if (window_zero) set_divider_fail <= 1'b1;
              end
            end else begin
              timer <= timer - 1'b1;
            end
          end

          default: state <= S_PARKED;
        endcase
      end
    end
  end

  // Drive the pump and preset
  always_ff @(posedge clk_logic or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cp_en <= 1'b0;
      preset <= 1'b1;
    end else begin
      cp_en <= loop_closed;
      preset <= !loop_closed;
    end
  end

  assign band = band_code;
  assign trim = trim_code;

  wiska_lock_detect lock_detect (
    .clk        (clk_logic),
    .rst_n      (rst_sync_n),
    .enable     (loop_closed),
    .wide       (wide_sync),
    .zero_count (zero_count),
    .lock       (lock),
    .loss       (loss)
  );

  wiska_registers registers (
    .clk              (clk_logic),
    .rst_n            (rst_sync_n),
    .we               (we),
    .addr             (addr),
    .wdata            (wdata),
    .rdata            (rdata),
    .lock             (lock),
    .cal_done         (cal_done),
    .band_in_use      (band_code),
    .trim_in_use      (trim_code),
    .count            (count_reg),
    .set_loss         (loss),
    .set_cal_fail     (set_cal_fail),
    .set_divider_fail (set_divider_fail),
    .recal            (recal),
    .band_override    (band_override),
    .trim_override    (trim_override),
    .relock_on_loss   (relock_on_loss),
    .open_loop        (open_loop),
    .band_ovr         (band_ovr),
    .trim_ovr         (trim_ovr)
  );

endmodule
