// Controller outputs after reset

`timescale 1ns / 1ps

module reset_test;

  logic       clk_logic = 1'b0;
  logic       clk_cnt = 1'b0;
  logic       rst_n;
  logic       pd = 1'b1;
  logic       wide_pulse = 1'b1;
  logic       we = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;

  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] trim;
  logic       cp_en;
  logic       preset;
  logic       lock;

  int unknown_bits = 0;
  int samples = 0;

  // Leave clk_cnt stopped, as it is with the oscillator off
  always #13.333 clk_logic = ~clk_logic;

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

  task automatic sample(input string when);
    logic [18:0] outputs;
    int count;
    outputs = {rdata, band, trim, cp_en, preset, lock};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) count++;
    if (count != 0) $display("reset_test: %0d unknown output bits %s (rdata %b band %b trim %b cp_en %b preset %b lock %b)",
                             count, when, rdata, band, trim, cp_en, preset, lock);
    unknown_bits += count;
    samples++;
  endtask

  initial begin
    // Assert reset from an unknown level, as at power-up
    #5 rst_n = 1'b0;
    #1 sample("as reset is asserted");
    repeat (3) @(negedge clk_logic) sample("in reset");

    // Release and read every address with pd high, then low
    @(negedge clk_logic) rst_n = 1'b1;
    for (int pass = 0; pass < 2; pass++) begin
      for (int a = 0; a < 8; a++) begin
        @(negedge clk_logic) addr = 3'(a);
        @(negedge clk_logic) sample($sformatf("after release, pd %0d, address %0d", pd, a));
      end
      pd = 1'b0;
    end
    repeat (60) @(negedge clk_logic) sample("running");

    $display("reset_test: %0d samples", samples);
    $display("reset_test: unknown output bits = %0d", unknown_bits);
    $finish;
  end

endmodule
