// Lock detector
`timescale 1ns / 1ps

module lock_detect (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       late,
    input  logic       acquire,
    input  logic       locked,
    input  logic       window_done,
    input  logic [7:0] window_count,
    output logic       lock_seen,
    output logic       lost
);

  localparam logic [6:0] LOCK_CYCLES = 7'd64;
  localparam logic [4:0] LATE_LIMIT = 5'd8;
  localparam logic [7:0] COUNT_LOW = 8'd62;
  localparam logic [7:0] COUNT_HIGH = 8'd66;

  logic        late_meta;
  logic        late_sync;
  logic [ 6:0] low_run;
  logic [15:0] late_history;
  logic [ 4:0] late_total;
  logic        count_off;

  // Synchronise late
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      late_meta <= 1'b0;
      late_sync <= 1'b0;
    end else begin
      late_meta <= late;
      late_sync <= late_meta;
    end
  end

  // Count cycles of late low while acquiring
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) low_run <= 7'd0;
    else if (!acquire || late_sync) low_run <= 7'd0;
    else if (low_run != LOCK_CYCLES) low_run <= low_run + 7'd1;
  end

  assign lock_seen = acquire && (low_run == LOCK_CYCLES);

  // Keep the last 16 cycles of late while locked
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      late_history <= 16'd0;
      late_total   <= 5'd0;
    end else if (!locked) begin
      late_history <= 16'd0;
      late_total   <= 5'd0;
    end else begin
      late_history <= {late_history[14:0], late_sync};
      late_total   <= late_total + {4'd0, late_sync} - {4'd0, late_history[15]};
    end
  end

  // Lose lock on late in 8 of 16 cycles or a window count off 64 by more than 2
  assign count_off = window_done && (window_count < COUNT_LOW || window_count > COUNT_HIGH);
  assign lost = locked && (late_total >= LATE_LIMIT || count_off);

endmodule
