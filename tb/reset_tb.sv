// Reset test of avequad_ctrl
`timescale 1ns / 1ps

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  wire  [7:0] reg_rdata;
  wire  [3:0] band;
  wire  [2:0] ld;
  wire        bias_en;
  wire        ring_en;
  wire        cp_en;
  wire        preset;
  wire        preset_top;
  wire        preset_bottom;
  wire        quad_en;
  wire        lock;
  wire        lol;
  wire        cal_fail;

  avequad_ctrl dut (.*);

  // Run both clocks, fb off the reference's grid
  always #5.0 clk_ref = ~clk_ref;
  always #4.3 fb = ~fb;

  localparam int PORTS = 12;
  localparam int ADDRESSES = 16;

  bit unknown_port[PORTS];
  bit unknown_read[ADDRESSES];

  function automatic bit has_unknown(input logic [7:0] value);
    return ^value === 1'bx;
  endfunction

  // Mark every output port holding an X or Z bit
  task automatic check_ports(input string when);
    logic [7:0] value[PORTS];
    string name[PORTS];
    value = '{{4'd0, band}, {5'd0, ld}, {7'd0, bias_en}, {7'd0, ring_en}, {7'd0, cp_en},
              {7'd0, preset}, {7'd0, preset_top}, {7'd0, preset_bottom}, {7'd0, quad_en},
              {7'd0, lock}, {7'd0, lol}, {7'd0, cal_fail}};
    name = '{"band", "ld", "bias_en", "ring_en", "cp_en", "preset", "preset_top",
             "preset_bottom", "quad_en", "lock", "lol", "cal_fail"};
    for (int i = 0; i < PORTS; i++) begin
      if (has_unknown(value[i])) begin
        if (!unknown_port[i]) $display("reset test: %s unknown %s (%b)", name[i], when, value[i]);
        unknown_port[i] = 1'b1;
      end
    end
  endtask

  // Read every register address through the combinational port
  task automatic check_reads(input string when);
    for (int a = 0; a < ADDRESSES; a++) begin
      reg_addr = 4'(a);
      #0.1;
      if (has_unknown(reg_rdata)) begin
        if (!unknown_read[a]) $display("reset test: reg_rdata at 0x%h unknown %s (%b)", a, when, reg_rdata);
        unknown_read[a] = 1'b1;
      end
    end
    reg_addr = 4'h0;
  endtask

  initial begin
    int total;

    // Hold reset with both clocks running
    $display("reset test: rst_n low, clk_ref and fb running");
    repeat (20) @(posedge clk_ref);
    #1;
    check_ports("in reset");
    check_reads("in reset");

    // Release between edges and let both reset synchronisers clear
    #2;
    rst_n = 1'b1;
    $display("reset test: rst_n released");
    repeat (10) @(posedge clk_ref);
    #1;
    check_ports("after reset");
    check_reads("after reset");

    total = 0;
    for (int i = 0; i < PORTS; i++) total += unknown_port[i];
    for (int a = 0; a < ADDRESSES; a++) total += unknown_read[a];
    $display("reset test: %0d output ports and reg_rdata at %0d addresses checked", PORTS, ADDRESSES);
    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
