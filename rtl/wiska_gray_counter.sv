// Feedback Gray counter

module wiska_gray_counter #(
  parameter int WIDTH = 9
) (
  input  logic             clk_cnt,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             cnt_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  // Release reset on clk_cnt, which may be stopped
  wiska_sync #(.WIDTH(1)) reset_sync (
    .clk   (clk_cnt),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (cnt_rst_n)
  );

  assign binary_next = binary + 1'b1;

  // Register the Gray code so that one bit changes per clk_cnt edge
  always_ff @(posedge clk_cnt or negedge cnt_rst_n) begin
    if (!cnt_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
