// Register file
`timescale 1ns / 1ps

module regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic [3:0] band,
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic       searching,
    input  logic [7:0] fcount,
    output logic       enable,
    output logic       auto_relock,
    output logic       quad_allow,
    output logic       force_band,
    output logic [3:0] n_value,
    output logic [3:0] forced_band,
    output logic       restart,
    output logic       n_change,
    output logic       force_change
);

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_BAND = 4'h1;
  localparam logic [3:0] ADDR_STATUS = 4'h2;
  localparam logic [3:0] ADDR_FCOUNT = 4'h3;
  localparam logic [3:0] ADDR_BADWRITE = 4'h4;

  logic       badwrite;
  logic       ctrl_write;
  logic       n_legal;
  logic       ctrl_accept;
  logic       refused;

  // Decode writes
  assign ctrl_write  = reg_we && reg_addr == ADDR_CTRL;
  assign n_legal     = reg_wdata[7:4] >= 4'd5 && reg_wdata[7:4] <= 4'd8;
  assign ctrl_accept = ctrl_write && n_legal;
  assign refused     = reg_we && ((ctrl_write && !n_legal) || reg_addr > ADDR_BADWRITE
                                  || reg_addr == ADDR_STATUS || reg_addr == ADDR_FCOUNT);

  assign restart  = ctrl_accept && reg_wdata[0] && !enable;
  assign n_change = ctrl_accept && reg_wdata[7:4] != n_value;
  assign force_change = ctrl_accept && reg_wdata[3] != force_band;

  // Write CTRL and BAND
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      auto_relock <= 1'b1;
      quad_allow  <= 1'b1;
      force_band  <= 1'b0;
      n_value     <= 4'd8;
      forced_band <= 4'd0;
    end else begin
      if (ctrl_accept) begin
        enable      <= reg_wdata[0];
        auto_relock <= reg_wdata[1];
        quad_allow  <= reg_wdata[2];
        force_band  <= reg_wdata[3];
        n_value     <= reg_wdata[7:4];
      end
      if (reg_we && reg_addr == ADDR_BAND) forced_band <= reg_wdata[3:0];
    end
  end

  // Set BADWRITE on a refused write, clear it on a 1 written to bit 0
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) badwrite <= 1'b0;
    else if (refused) badwrite <= 1'b1;
    else if (reg_we && reg_addr == ADDR_BADWRITE && reg_wdata[0]) badwrite <= 1'b0;
  end

  // Read
  always_comb begin
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {n_value, force_band, quad_allow, auto_relock, enable};
      ADDR_BAND: reg_rdata = {4'd0, band};
      ADDR_STATUS: reg_rdata = {3'd0, searching, ref_lost, cal_fail, lol, lock};
      ADDR_FCOUNT: reg_rdata = fcount;
      ADDR_BADWRITE: reg_rdata = {7'd0, badwrite};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
