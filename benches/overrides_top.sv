// Overrides bench top
`timescale 1ps / 1ps

module overrides_top (
  input  logic clk_logic,
  input  logic clk_cnt,
  input  logic rst_n,
  output logic band3,
  output logic band2,
  output logic band1,
  output logic band0,
  output logic trim2,
  output logic trim1,
  output logic trim0,
  output logic cp_en,
  output logic preset
);

  localparam int MAX_CYCLES = 8192;

  // Host script, one word a clk_logic cycle: bit 12 logs the read, 11 we, 10:8 addr, 7:0 wdata
  logic [12:0] script [MAX_CYCLES];
  int          length;
  int          cycle;
  int          log_file;

  logic       we;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;
  logic       read_pending;
  logic [2:0] read_addr;
  logic [3:0] band;
  logic [2:0] trim;
  logic       lock;

  wiska_controller controller (
    .clk_logic  (clk_logic),
    .clk_cnt    (clk_cnt),
    .rst_n      (rst_n),
    .pd         (1'b0),
    .wide_pulse (1'b0),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (rdata),
    .band       (band),
    .trim       (trim),
    .cp_en      (cp_en),
    .preset     (preset),
    .lock       (lock)
  );

  assign {band3, band2, band1, band0} = band;
  assign {trim2, trim1, trim0} = trim;

  // Load the script from the run folder
  initial begin
    foreach (script[index]) script[index] = '0;
    $readmemh("host_script.hex", script);
    length = 0;
    foreach (script[index]) if (script[index] !== '0) length = index + 1;
    log_file = $fopen("host.log", "w");
    if (log_file == 0) $fatal(1, "overrides_top: cannot open host.log");
    $fdisplay(log_file, "script %0d", length);
    $fflush(log_file);
    cycle = 0;
    we = 1'b0;
    addr = '0;
    wdata = '0;
    read_pending = 1'b0;
    read_addr = '0;
  end

  // Log each monitor window's end, the rising edge at which COUNT takes the window
  always @(posedge clk_logic) begin
    if (controller.state == controller.S_RUN && controller.timer == '0) begin
      $fdisplay(log_file, "window %0d %0d", cycle, $time);
      $fflush(log_file);
    end
  end

  // Play one word on each falling edge, so that it is stable at the next rising edge. rdata
  // then holds the register that the previous word addressed.
  always @(negedge clk_logic) begin
    if (read_pending) begin
      $fdisplay(log_file, "read %0d %0d %02x %0d", cycle - 1, read_addr, rdata, $time);
      $fflush(log_file);
    end
    if (we) begin
      $fdisplay(log_file, "write %0d %0d %02x %0d", cycle - 1, addr, wdata, $time);
      $fflush(log_file);
    end
    if (cycle < length) begin
      {read_pending, we, addr, wdata} = script[cycle];
      read_addr = addr;
    end else begin
      {read_pending, we, addr, wdata} = '0;
    end
    cycle = cycle + 1;
  end

endmodule
