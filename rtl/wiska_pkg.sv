// WISKA controller constants

package wiska_pkg;

  // Set step lengths in clk_logic cycles (ref / 4)
  localparam int POWER_UP_CYCLES = 40;
  localparam int SETTLE_CYCLES = 4;
  localparam int PROBE_CYCLES = 8;
  localparam int COUNT_CYCLES = 64;
  localparam int COUNT_CYCLES_LSB = 128;
  localparam int MONITOR_CYCLES = 64;
  localparam int LOCK_CLEAN_CYCLES = 64;
  localparam int LOSS_WINDOW = 16;
  localparam int LOSS_WIDE = 4;
  localparam int CLOSE_TIMEOUT_CYCLES = 512;

  // An end band more than this many counts of 128 off target cannot reach the reference
  localparam int REACH_COUNTS = 2;

  // Wide enough that a reference stopped for up to 20 us cannot wrap a trial count back near M
  localparam int COUNT_WIDTH = 11;

  // Map bands to trim codes, band 0 in the low bits
  localparam logic [47:0] TRIM_MAP = {3'd7, 3'd7, 3'd6, 3'd6, 3'd5, 3'd5, 3'd5, 3'd4,
                                      3'd3, 3'd3, 3'd3, 3'd2, 3'd2, 3'd1, 3'd1, 3'd0};

  function automatic logic [2:0] mapped_trim(input logic [3:0] band);
    return TRIM_MAP[3 * int'(band) +: 3];
  endfunction

endpackage
