// Lane logic wrapper for d_cosim

`timescale 1ps/1ps
`include "cosim_defs.svh"

`ifndef POR_CLOCKS
`define POR_CLOCKS 4
`endif
`ifndef ZOVR_EN
`define ZOVR_EN 1
`endif
`ifndef ZOVR_PU
`define ZOVR_PU 48
`endif
`ifndef ZOVR_PD
`define ZOVR_PD 48
`endif
`ifndef PROFILE
`define PROFILE 1
`endif
`ifndef SWING
`define SWING 27
`endif
`ifndef DEEMPH
`define DEEMPH 15
`endif
`ifndef SETTLE
`define SETTLE 0
`endif
`ifndef TEST
`define TEST 1
`endif
`ifndef DATA_IN
`define DATA_IN 16'h0000
`endif
`ifndef RUN_CLOCKS
`define RUN_CLOCKS 20
`endif
`ifndef LONG_K
`define LONG_K 15
`endif

module cosim_lane (
  input  logic [2:0]  din,
  output logic [31:0] dout_low,
  output logic [11:0] dout_high
);

  logic wclk;
  logic sclk;
  logic cmp_out;

  assign wclk    = din[0];
  assign sclk    = din[1];
  assign cmp_out = din[2];

  // Hold power-on reset
  // The count starts from an initial value, so the reset is asserted from time zero.
  logic [3:0] por_count = 4'd0;
  logic       rst_n;

  always @(posedge wclk)
    if (por_count != 4'(`POR_CLOCKS))
      por_count <= por_count + 4'd1;

  assign rst_n = por_count == 4'(`POR_CLOCKS);

  // Write registers after reset
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic [3:0]  step;

  always @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= 4'd0;
      we    <= 1'b0;
      addr  <= 4'd0;
      wdata <= 16'd0;
    end else begin
      we <= 1'b1;
      if (step != 4'd6)
        step <= step + 4'd1;
      // The PROFILE write comes last, because it restarts bring-up. SWING and
      // DEEMPH are only written for the custom profile.
      case (step)
        4'd0: begin addr <= 4'd6; wdata <= {3'd0, 6'(`ZOVR_PD), 6'(`ZOVR_PU), 1'(`ZOVR_EN)}; end
        4'd1: begin addr <= 4'd5; wdata <= 16'(`SETTLE); end
        4'd2: begin addr <= 4'd4; wdata <= 16'(`TEST); end
        4'd3: begin addr <= (`PROFILE == 2) ? 4'd1 : 4'd0; wdata <= (`PROFILE == 2) ? 16'(`SWING) : 16'(`PROFILE); end
        4'd4: begin addr <= (`PROFILE == 2) ? 4'd2 : 4'd7; wdata <= 16'(`DEEMPH); we <= `PROFILE == 2; end
        4'd5: begin addr <= (`PROFILE == 2) ? 4'd0 : 4'd7; wdata <= 16'(`PROFILE); we <= `PROFILE == 2; end
        default: begin we <= 1'b0; addr <= 4'd7; wdata <= 16'd0; end
      endcase
    end
  end

  // Connect lane logic
  logic [7:0] ser8;
  logic [5:0] mup;
  logic [4:0] pup;
  logic [5:0] mdn;
  logic [4:0] pdn;
  logic       hs_en;
  logic [4:0] vs_code;
  logic       vreg_en;
  logic       bleed;

  tx_ctrl dut (
    .wclk    (wclk),
    .sclk    (sclk),
    .rst_n   (rst_n),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .rdata   (rdata),
    .data_in (`DATA_IN),
    .ser8    (ser8),
    .mup     (mup),
    .pup     (pup),
    .mdn     (mdn),
    .pdn     (pdn),
    .hs_en   (hs_en),
    .vs_code (vs_code),
    .vreg_en (vreg_en),
    .bleed   (bleed),
    .rpu     (),
    .rpd     (),
    .sel_pd  (),
    .rep_en  (),
    .cmp_en  (),
    .cmp_clk (),
    .cmp_out (cmp_out)
  );

  // End of the run
  // finished rises RUN_CLOCKS word clocks after high speed comes on, so the
  // bench can stop the transient there.
  logic [7:0] run_count;
  logic       finished;

  always @(posedge wclk or negedge rst_n)
    if (!rst_n)
      run_count <= 8'd0;
    else if (hs_en && run_count != 8'(`RUN_CLOCKS))
      run_count <= run_count + 8'd1;

  assign finished = run_count == 8'(`RUN_CLOCKS);

  // Pack the output vector
  // Unknown bits are sent as 0 because d_cosim stalls ngspice on an unknown output, and the
  // registers are unknown until the first reset edge. The vector leaves in two ports of at most
  // 32 bits because the Icarus bridge of d_cosim misplaces or stalls on bits of a wider port.
  logic [43:0] raw;

  assign raw = {finished, dut.status, bleed, vreg_en, vs_code, hs_en, pdn, mdn, pup, mup, ser8};

  logic [43:0] known;

  always_comb
    for (int i = 0; i < 44; i++)
      known[i] = raw[i] === 1'b1;

  assign dout_low  = known[31:0];
  assign dout_high = known[43:32];

endmodule
