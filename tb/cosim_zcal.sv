// Calibration logic wrapper for d_cosim

`timescale 1ps/1ps
`include "cosim_defs.svh"

`ifndef POR_CLOCKS
`define POR_CLOCKS 4
`endif
`ifndef SWING
`define SWING 11
`endif
`ifndef SETTLE
`define SETTLE 1
`endif
`ifndef START
`define START 2
`endif

module cosim_zcal (
  input  logic [1:0]  din,
  output logic [31:0] dout_low,
  output logic [8:0]  dout_high
);

  logic wclk;
  logic cmp_out;

  assign wclk    = din[0];
  assign cmp_out = din[1];

  // Hold power-on reset
  logic [3:0] por_count = 4'd0;
  logic       rst_n;

  always @(posedge wclk)
    if (por_count != 4'(`POR_CLOCKS))
      por_count <= por_count + 4'd1;

  assign rst_n = por_count == 4'(`POR_CLOCKS);

  // Pulse start
  logic [7:0] clocks;
  logic       restart;

  always @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      clocks <= 8'd0;
    else if (clocks != 8'hFF)
      clocks <= clocks + 8'd1;
  end

  assign restart = rst_n && clocks == 8'(`START);

  // Connect calibration logic
  logic       vreg_en;
  logic       bleed;
  logic       rep_en;
  logic       cmp_en;
  logic       cmp_clk;
  logic       sel_pd;
  logic [5:0] rpu;
  logic [5:0] rpd;
  logic [5:0] code_pu;
  logic [5:0] code_pd;
  logic       hs_en;
  logic [4:0] status;
  logic [4:0] vs_code;

  assign vs_code = 5'(`SWING);

  tx_seq seq (
    .clk     (wclk),
    .rst_n   (rst_n),
    .restart (restart),
    .settle  (8'(`SETTLE)),
    .override(1'b0),
    .cmp_out (cmp_out),
    .vreg_en (vreg_en),
    .bleed   (bleed),
    .rep_en  (rep_en),
    .cmp_en  (cmp_en),
    .cmp_clk (cmp_clk),
    .sel_pd  (sel_pd),
    .rpu     (rpu),
    .rpd     (rpd),
    .code_pu (code_pu),
    .code_pd (code_pd),
    .hs_en   (hs_en),
    .status  (status)
  );

  // Pack the output vector
  // Unknown bits are sent as 0 because d_cosim stalls ngspice on an unknown output, and the
  // registers are unknown until the first reset edge. The vector leaves in two ports of at most
  // 32 bits because the Icarus bridge of d_cosim misplaces or stalls on bits of a wider port.
  logic [40:0] raw;

  assign raw = {status, hs_en, code_pd, code_pu, vs_code, rpd, rpu, sel_pd, cmp_clk, cmp_en, rep_en, bleed, vreg_en};

  logic [40:0] known;

  always_comb
    for (int i = 0; i < 41; i++)
      known[i] = raw[i] === 1'b1;

  assign dout_low  = known[31:0];
  assign dout_high = known[40:32];

endmodule
