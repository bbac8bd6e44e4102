// Feedback frequency counter
`timescale 1ns / 1ps

module freq_count (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       fb,
    input  logic       rst_fb_n,
    input  logic       restart,
    input  logic       clear,
    output logic       done,
    output logic [7:0] window_count
);

  logic [3:0] fb_bin;
  logic [3:0] fb_gray;
  logic [3:0] fb_bin_next;

  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] sync_bin;
  logic [3:0] last_bin;
  logic [3:0] step;
  logic [5:0] cycle;
  logic [7:0] total;
  logic [8:0] total_sum;
  logic [7:0] total_next;

  // Gray counter on fb
  assign fb_bin_next = fb_bin + 4'd1;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fb_bin  <= 4'd0;
      fb_gray <= 4'd0;
    end else begin
      fb_bin  <= fb_bin_next;
      fb_gray <= fb_bin_next ^ (fb_bin_next >> 1);
    end
  end

  // Gray to binary after the synchroniser
  assign sync_bin = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

  // Edges since the last reference cycle, 0 to 3 in use
  assign step       = sync_bin - last_bin;
  assign total_sum  = {1'b0, total} + {5'd0, step};
  assign total_next = total_sum[8] ? 8'hff : total_sum[7:0];

  // Synchronise, difference and add over 64 cycles
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_meta    <= 4'd0;
      gray_sync    <= 4'd0;
      last_bin     <= 4'd0;
      cycle        <= 6'd0;
      total        <= 8'd0;
      done         <= 1'b0;
      window_count <= 8'd0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      last_bin  <= sync_bin;
      done      <= 1'b0;
      if (restart || clear) begin
        cycle <= 6'd0;
        total <= 8'd0;
        if (clear) window_count <= 8'd0;
      end else begin
        cycle <= cycle + 6'd1;
        if (cycle == 6'd63) begin
          total        <= 8'd0;
          window_count <= total_next;
          done         <= 1'b1;
        end else begin
          total <= total_next;
        end
      end
    end
  end

endmodule
