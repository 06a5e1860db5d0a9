// Controller in its plant's clocks

`timescale 1ns / 1fs

module plant_top;

  // Set these from the plant each clk_logic period
  real  logic_half_ns = 13.333;
  real  cnt_half_ns = 13.333;
  real  cnt_delay_ns = 0.0;
  logic cnt_run = 1'b0;
  logic logic_run = 1'b1;

  logic       clk_logic = 1'b0;
  logic       clk_cnt = 1'b0;
  logic       rst_n;
  logic       pd = 1'b1;
  logic       wide_pulse = 1'b0;
  logic       we = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;

  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] trim;
  logic       cp_en;
  logic       preset;
  logic       lock;

  // Pack the controls so that the plant reads them once a period
  logic [9:0] controls;
  assign controls = {lock, preset, cp_en, trim, band};

  // Hold clk_logic low while logic_run is low, as a stopped reference does
  always begin
    #(logic_half_ns);
    if (!clk_logic && !logic_run) @(posedge logic_run);
    clk_logic = ~clk_logic;
  end

  // Restart the feedback clock after a delay that sets the counter phase
  always begin
    if (!cnt_run) begin
      @(posedge cnt_run);
      #(cnt_delay_ns);
    end
    #(cnt_half_ns) clk_cnt = ~clk_cnt;
  end

  wiska_controller dut (
    .clk_logic  (clk_logic),
    .clk_cnt    (clk_cnt),
    .rst_n      (rst_n),
    .pd         (pd),
    .wide_pulse (wide_pulse),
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

endmodule
