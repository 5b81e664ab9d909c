// Lane logic wrapper for d_cosim

`timescale 1ps/1ps
`include "cosim_defs.svh"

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
`ifndef HS_SETTLE
`define HS_SETTLE 1
`endif
`ifndef DATA_IN
`define DATA_IN 16'h0000
`endif
`ifndef DC_MUP
`define DC_MUP 0
`endif
`ifndef DC_PUP
`define DC_PUP 0
`endif
`ifndef DC_MDN
`define DC_MDN 0
`endif
`ifndef DC_PDN
`define DC_PDN 0
`endif
`ifndef HANDOVER_PS
`define HANDOVER_PS 7000
`endif
`ifndef STOP_PS
`define STOP_PS 1000000
`endif
`ifndef MARK_WORD
`define MARK_WORD 16'h0001
`endif

module cosim_lane (
  input  logic [2:0]  din,
  output logic [31:0] dout_low,
  output logic [12:0] dout_high
);

  logic wclk_in;
  logic wclk;
  logic sclk;
  logic cmp_out;

`ifdef DRY_RUN
  // Run the clocks here for a logic-only run
  logic wclk_local = 1'b0;
  logic sclk_local = 1'b0;

  initial begin
    #3000;
    forever begin
      sclk_local = ~sclk_local;
      if (sclk_local)
        wclk_local = ~wclk_local;
      #1667;
    end
  end

  assign wclk_in = wclk_local;
  assign sclk    = sclk_local;
  assign cmp_out = 1'b0;
`else
  assign wclk_in = din[0];
  assign sclk    = din[1];
  assign cmp_out = din[2];
`endif

  // Delay wclk by 1 ps
  // tx_clkdiv raises wclk and sclk together. The delay lets every sclk flop take the value from
  // before a shared edge, as the routed logic's clock-to-output does, instead of racing it.
  assign #1 wclk = wclk_in;

  // Boot the registers at reset
  // A private clock makes every write within 160 ps, while tx_clkdiv still holds wclk low.
  // Its last edge writes TEST and moves the sequencer from SETTLE (0) to HS_WAIT, so STATUS[4]
  // rises on the first wclk edge instead of the second, which saves a word clock of the run.
  // The PRBS source still loads its seed on that last edge and steps on the real clocks.
  localparam int BOOT_WRITES = (`PROFILE == 2) ? 7 : 5;

  // With a marked word the boot writes TEST = 0, so data_in goes out after the idle word
`ifdef MARK_WORDS
  localparam logic [15:0] TEST_VALUE = 16'd0;
`else
  localparam logic [15:0] TEST_VALUE = 16'd1;
`endif

  logic booting    = 1'b1;
  logic boot_clock = 1'b0;
  logic rst_n;
  logic logic_clock;

  // Assert the reset after time zero, so every flop sees its edge
  initial begin
    #1 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    repeat (BOOT_WRITES) begin
      #10 boot_clock = 1'b1;
      #10 boot_clock = 1'b0;
    end
    #10 booting = 1'b0;
  end

  assign logic_clock = booting ? boot_clock : wclk;

  // Sequence the register writes
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic [2:0]  step;

  always @(posedge logic_clock or negedge rst_n)
    if (!rst_n)
      step <= 3'd0;
    else if (step != 3'd7)
      step <= step + 3'd1;

  // The PROFILE write restarts bring-up, so it comes after every setting it uses.
  always_comb begin
    we    = 1'b1;
    addr  = 4'd7;
    wdata = 16'd0;
    case (step)
      3'd0: begin addr = 4'd6;  wdata = {3'd0, 6'(`ZOVR_PD), 6'(`ZOVR_PU), 1'(`ZOVR_EN)}; end
      3'd1: begin addr = 4'd5;  wdata = 16'd0; end
      3'd2: begin addr = 4'd10; wdata = 16'(`HS_SETTLE); end
      3'd3: begin addr = (`PROFILE == 2) ? 4'd1 : 4'd0; wdata = (`PROFILE == 2) ? 16'(`SWING) : 16'(`PROFILE); end
      3'd4: begin addr = (`PROFILE == 2) ? 4'd2 : 4'd4; wdata = (`PROFILE == 2) ? 16'(`DEEMPH) : TEST_VALUE; end
      3'd5: begin addr = (`PROFILE == 2) ? 4'd0 : 4'd7; wdata = 16'(`PROFILE); we = `PROFILE == 2; end
      3'd6: begin addr = (`PROFILE == 2) ? 4'd4 : 4'd7; wdata = TEST_VALUE; we = `PROFILE == 2; end
      default: we = 1'b0;
    endcase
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
  logic [15:0] data_in;

  tx_ctrl dut (
    .wclk    (logic_clock),
    .sclk    (sclk),
    .rst_n   (rst_n),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .rdata   (rdata),
    .data_in (data_in),
    .ser8    (ser8),
    .mup     (mup),
    .pup     (pup),
    .mdn     (mdn),
    .pdn     (pdn),
    .hs_en   (hs_en),
    .park    (),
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

  // Hand the legs over from the DC split
  // The bench starts from the DC split, and d_cosim outputs are 0 at the DC point, so the bench
  // inverts every leg bit that is 1 in the DC split. The legs leave here XORed with that split.
  // The logic's own legs take over HANDOVER_PS after STATUS[4], when its first idle bits reach
  // the driver, so the driver's load stays at the data's mean.
  logic        live;
  logic        handed = 1'b0;
  logic [21:0] dc_legs;
  logic [21:0] logic_legs;
  logic [21:0] legs_out;

  assign live       = dut.status[4];
  assign dc_legs    = {5'(`DC_PDN), 6'(`DC_MDN), 5'(`DC_PUP), 6'(`DC_MUP)};
  assign logic_legs = {pdn, mdn, pup, mup};
  assign legs_out   = (handed ? logic_legs : dc_legs) ^ dc_legs;

  always @(posedge live)
    handed <= #(`HANDOVER_PS) 1'b1;

  // End of the run
  // finished rises STOP_PS after STATUS[4], and the bench stops the transient there.
  logic finished = 1'b0;

  always @(posedge live)
    finished <= #(`STOP_PS) 1'b1;

  // Present the data words
  // A register on wclk drives data_in 200 ps after each edge, for the clock-to-output of the
  // chip's logic. The marked word goes out MARK_WORDS edges after the edge that sets STATUS[4],
  // between words of zeros, and mark is high while data_in holds it.
  logic mark = 1'b0;

`ifdef MARK_WORDS
  int words_live = 0;

  initial data_in = 16'h0000;

  always @(posedge wclk) begin
    if (live)
      words_live = words_live + 1;
    data_in <= #200 (words_live == `MARK_WORDS) ? `MARK_WORD : 16'h0000;
    mark    <= #200 words_live == `MARK_WORDS;
  end
`else
  assign data_in = `DATA_IN;
`endif

`ifdef DRY_RUN
  // Report the legs that the logic drives with data
  initial begin
    @(posedge live);
    repeat (2) @(posedge wclk);
    $display("legs %0d %0d %0d %0d status %b", mup, pup, mdn, pdn, dut.status[4:0]);
    $finish;
  end

  initial begin
    #2000000;
    $display("no data after 2 us, status %b", dut.status);
    $finish;
  end
`endif

  // Pack the output vector
  // Unknown bits are sent as 0 because d_cosim stalls ngspice on an unknown output. The vector
  // leaves in two ports of at most 32 bits because the Icarus bridge of d_cosim misplaces or
  // stalls on bits of a wider port.
  logic [44:0] raw;

  assign raw = {mark, finished, dut.status[4:0], bleed, vreg_en, vs_code, hs_en, legs_out, ser8};

  logic [44:0] known;

  always_comb
    for (int i = 0; i < 45; i++)
      known[i] = raw[i] === 1'b1;

  assign dout_low  = known[31:0];
  assign dout_high = known[44:32];

endmodule
