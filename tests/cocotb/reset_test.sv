// Controller outputs after reset

`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS = 19;

  logic       clk_logic = 1'b0;
  logic       clk_cnt = 1'b0;
  logic       rst_n;
  logic       rst_cold_n = 1'b0;
  logic       pd = 1'b1;
  logic       wide_pulse = 1'b1;
  logic       we = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] cold_outputs;

  int unknown_bits = 0;
  int samples = 0;

  // Leave clk_cnt stopped, as it is with the oscillator off
  always #13.333 clk_logic = ~clk_logic;

  // rst_n comes from an unknown level here, and is low from time zero in the cold instance
  wiska_controller dut (
    .clk_logic  (clk_logic),
    .clk_cnt    (clk_cnt),
    .rst_n      (rst_n),
    .pd         (pd),
    .wide_pulse (wide_pulse),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (outputs[18:11]),
    .band       (outputs[10:7]),
    .trim       (outputs[6:4]),
    .cp_en      (outputs[3]),
    .preset     (outputs[2]),
    .lock       (outputs[1])
  );

  wiska_controller cold (
    .clk_logic  (clk_logic),
    .clk_cnt    (clk_cnt),
    .rst_n      (rst_cold_n),
    .pd         (pd),
    .wide_pulse (wide_pulse),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (cold_outputs[18:11]),
    .band       (cold_outputs[10:7]),
    .trim       (cold_outputs[6:4]),
    .cp_en      (cold_outputs[3]),
    .preset     (cold_outputs[2]),
    .lock       (cold_outputs[1])
  );

  // Bit 0 of each bus is spare
  assign outputs[0] = 1'b0;
  assign cold_outputs[0] = 1'b0;

  task automatic sample(input string when, input bit cold_too = 1'b1);
    int count;
    int cold_count;
    count = 0;
    cold_count = 0;
    for (int i = 1; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i])) count++;
      if (cold_too && $isunknown(cold_outputs[i])) cold_count++;
    end
    if (count != 0) $display("reset_test: %0d unknown output bits %s (rdata band trim cp_en preset lock = %b)",
                             count, when, outputs[18:1]);
    if (cold_count != 0) $display("reset_test: %0d unknown output bits %s, reset from time zero (%b)",
                                  cold_count, when, cold_outputs[18:1]);
    unknown_bits += count + cold_count;
    samples++;
  endtask

  initial begin
    // Assert reset from an unknown level, as at power-up. The cold instance has seen no edge of
    // either clock yet, so it is judged from the first clk_logic edge on.
    #5 rst_n = 1'b0;
    #1 sample("as reset is asserted", 1'b0);
    repeat (3) @(negedge clk_logic) sample("in reset");

    // Release and read every address with pd high, then low
    @(negedge clk_logic) begin
      rst_n = 1'b1;
      rst_cold_n = 1'b1;
    end
    for (int pass = 0; pass < 2; pass++) begin
      for (int a = 0; a < 8; a++) begin
        @(negedge clk_logic) addr = 3'(a);
        @(negedge clk_logic) sample($sformatf("after release, pd %0d, address %0d", pd, a));
      end
      pd = 1'b0;
    end

    // Run through the search, whose windows read the stopped counter, and read every address
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge clk_logic) addr = 3'(cycle % 8);
      sample("running");
    end

    $display("reset_test: %0d samples of two instances", samples);
    $display("reset_test: unknown output bits = %0d", unknown_bits);
    $finish;
  end

endmodule
