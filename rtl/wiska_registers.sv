// Host register block

module wiska_registers (
  input  logic       clk,
  input  logic       rst_n,

  // Host port
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  // Live status
  input  logic       lock,
  input  logic       cal_done,
  input  logic [3:0] band_in_use,
  input  logic [2:0] trim_in_use,
  input  logic [7:0] count,

  // Sticky flag events
  input  logic       set_loss,
  input  logic       set_cal_fail,
  input  logic       set_divider_fail,

  // Control fields
  output logic       recal,
  output logic       band_override,
  output logic       trim_override,
  output logic       relock_on_loss,
  output logic       open_loop,
  output logic [3:0] band_ovr,
  output logic [2:0] trim_ovr
);

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND_OVR = 3'd1;
  localparam logic [2:0] ADDR_TRIM_OVR = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_CODES = 3'd4;
  localparam logic [2:0] ADDR_COUNT = 3'd5;

  logic loss_of_lock;
  logic cal_fail;
  logic divider_fail;
  logic clear_status;
  logic unused_wdata;

  assign unused_wdata = ^wdata[7:5];
  assign clear_status = we && addr == ADDR_STATUS;

  // Write control fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      recal <= 1'b0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      relock_on_loss <= 1'b0;
      open_loop <= 1'b0;
      band_ovr <= '0;
      trim_ovr <= '0;
    end else begin
      recal <= we && addr == ADDR_CTRL && wdata[0];
      if (we && addr == ADDR_CTRL) begin
        band_override <= wdata[1];
        trim_override <= wdata[2];
        relock_on_loss <= wdata[3];
        open_loop <= wdata[4];
      end
      if (we && addr == ADDR_BAND_OVR) band_ovr <= wdata[3:0];
      if (we && addr == ADDR_TRIM_OVR) trim_ovr <= wdata[2:0];
    end
  end

  // Hold sticky flags until a write of one clears them. A new event in the same cycle wins.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      cal_fail <= 1'b0;
      divider_fail <= 1'b0;
    end else begin
      loss_of_lock <= set_loss || (loss_of_lock && !(clear_status && wdata[1]));
      cal_fail <= set_cal_fail || (cal_fail && !(clear_status && wdata[3]));
      divider_fail <= set_divider_fail || (divider_fail && !(clear_status && wdata[4]));
    end
  end

  // Register the read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        ADDR_CTRL:     rdata <= {3'd0, open_loop, relock_on_loss, trim_override, band_override, 1'b0};
        ADDR_BAND_OVR: rdata <= {4'd0, band_ovr};
        ADDR_TRIM_OVR: rdata <= {5'd0, trim_ovr};
        ADDR_STATUS:   rdata <= {3'd0, divider_fail, cal_fail, cal_done, loss_of_lock, lock};
        ADDR_CODES:    rdata <= {1'b0, trim_in_use, band_in_use};
        ADDR_COUNT:    rdata <= count;
        default:       rdata <= '0;
      endcase
    end
  end

endmodule
