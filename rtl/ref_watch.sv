// Reference watchdog on fb
`timescale 1ns / 1ps

module ref_watch (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic fb,
    input  logic rst_fb_n,
    output logic ref_stopped,
    output logic ref_event
);

  logic [1:0] ref_gray;
  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic [3:0] quiet;
  logic [3:0] quiet_next;
  logic       stopped_meta;
  logic       stopped_sync;
  logic       stopped_seen;

  // Two-bit Gray counter on the reference
  // One bit changes a cycle, so fb samples it safely at any ratio of the two clocks.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) ref_gray <= 2'b00;
    else ref_gray <= {ref_gray[0], ~ref_gray[1]};
  end

  // Count fb cycles with no reference change
  assign quiet_next = (gray_sync != gray_last) ? 4'd0 : (quiet == 4'd8) ? quiet : quiet + 4'd1;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      gray_meta   <= 2'b00;
      gray_sync   <= 2'b00;
      gray_last   <= 2'b00;
      quiet       <= 4'd0;
      ref_stopped <= 1'b0;
    end else begin
      gray_meta   <= ref_gray;
      gray_sync   <= gray_meta;
      gray_last   <= gray_sync;
      quiet       <= quiet_next;
      ref_stopped <= quiet_next == 4'd8;
    end
  end

  // Bring the flag back once the reference runs again
  // The first clk_ref edge after a stop latches the flag, since the flag falls only once fb has
  // seen that edge through its own synchroniser.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      stopped_meta <= 1'b0;
      stopped_sync <= 1'b0;
      stopped_seen <= 1'b0;
    end else begin
      stopped_meta <= ref_stopped;
      stopped_sync <= stopped_meta;
      stopped_seen <= stopped_sync;
    end
  end

  assign ref_event = stopped_sync && !stopped_seen;

endmodule
