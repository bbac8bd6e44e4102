// Reset test check: avequad_ctrl with cal_fail undriven
`timescale 1ns / 1ps

module avequad_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       late,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [2:0] ld,
    output logic       bias_en,
    output logic       ring_en,
    output logic       cp_en,
    output logic       preset,
    output logic       preset_top,
    output logic       preset_bottom,
    output logic       quad_en,
    output logic       lock,
    output logic       lol,
    output wire        cal_fail
);

  assign reg_rdata     = 8'h00;
  assign band          = 4'd8;
  assign ld            = 3'd7;
  assign bias_en       = 1'b1;
  assign ring_en       = 1'b0;
  assign cp_en         = 1'b0;
  assign preset        = 1'b1;
  assign preset_top    = 1'b0;
  assign preset_bottom = 1'b0;
  assign quad_en       = 1'b0;
  assign lock          = 1'b0;
  assign lol           = 1'b0;

endmodule
