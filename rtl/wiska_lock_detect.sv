// Lock detector on wide_pulse

module wiska_lock_detect
  import wiska_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic wide,
  input  logic zero_count,
  output logic lock,
  output logic loss
);

  logic [6:0]             clean_run;
  logic [LOSS_WINDOW-1:0] history;
  logic [4:0]             wide_in_window;
  logic [4:0]             wide_next;

  // Count wide cycles in the last LOSS_WINDOW samples, this one included
  assign wide_next = wide_in_window + {4'd0, wide} - {4'd0, history[LOSS_WINDOW-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      loss <= 1'b0;
      clean_run <= '0;
      history <= '0;
      wide_in_window <= '0;
    end else begin
      loss <= 1'b0;

      if (!enable) begin
        lock <= 1'b0;
        clean_run <= '0;
        history <= '0;
        wide_in_window <= '0;

      end else if (lock) begin
        // Watch for loss
        if (zero_count || wide_next >= 5'(LOSS_WIDE)) begin
          lock <= 1'b0;
          loss <= 1'b1;
          clean_run <= '0;
          history <= '0;
          wide_in_window <= '0;
        end else begin
          history <= {history[LOSS_WINDOW-2:0], wide};
          wide_in_window <= wide_next;
        end

      end else begin
        // Wait for a clean run
        if (wide) begin
          clean_run <= '0;
        end else if (clean_run == 7'(LOCK_CLEAN_CYCLES - 1)) begin
          lock <= 1'b1;
          clean_run <= '0;
        end else begin
          clean_run <= clean_run + 1'b1;
        end
      end
    end
  end

endmodule
