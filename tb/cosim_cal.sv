// Calibration sequence wrapper for d_cosim

`timescale 1ps/1ps
`include "cosim_defs.svh"

`ifndef POR_CLOCKS
`define POR_CLOCKS 4
`endif
`ifndef SWINGS
`define SWINGS 1
`endif
`ifndef SWING0
`define SWING0 11
`endif
`ifndef SWING1
`define SWING1 27
`endif
`ifndef SWING2
`define SWING2 0
`endif
`ifndef SWING3
`define SWING3 31
`endif
`ifndef SETTLE
`define SETTLE 8
`endif
`ifndef SETTLE_NEXT
`define SETTLE_NEXT `SETTLE
`endif
`ifndef STEPS
`define STEPS 2
`endif
`ifndef HOLD
`define HOLD 3
`endif
`ifndef HS_SETTLE
`define HS_SETTLE 1
`endif

module cosim_cal (
  input  logic [1:0]  din,
  output logic [31:0] dout_0,
  output logic [31:0] dout_1,
  output logic [31:0] dout_2,
  output logic [22:0] dout_3
);

  logic wclk;
  logic cmp_out;

  assign wclk    = din[0];
  assign cmp_out = din[1];

  // Power-on reset
  logic [3:0] por_count = 4'd0;
  logic       rst_n;

  always @(posedge wclk)
    if (por_count != 4'(`POR_CLOCKS))
      por_count <= por_count + 4'd1;

  assign rst_n = por_count == 4'(`POR_CLOCKS);

  // Swing schedule
  logic [1:0] swing_index;
  logic [4:0] vs_code;

  always_comb
    case (swing_index)
      2'd0: vs_code = 5'(`SWING0);
      2'd1: vs_code = 5'(`SWING1);
      2'd2: vs_code = 5'(`SWING2);
      default: vs_code = 5'(`SWING3);
    endcase

  // Calibration logic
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
  logic       restart;
  logic [7:0] settle;

  // Settle the regulator after a swing change
  // The run starts from the DC point at the first code, so only later codes need a settle step.
  assign settle = swing_index == 2'd0 ? 8'(`SETTLE) : 8'(`SETTLE_NEXT);

  tx_seq seq (
    .clk     (wclk),
    .rst_n   (rst_n),
    .restart (restart),
    .settle  (settle),
    .hs_settle(6'(`HS_SETTLE)),
    .override(1'b0),
    .power   (2'd0),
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
    .idle    (),
    .park    (),
    .parked  (),
    .status  (status)
  );

  // Measurement steps after each calibration
  // Step 0 drives a one and step 1 a zero at k = 0. Steps 2k+2 and 2k+3 hold a
  // transition bit and a repeated bit at de-emphasis code k. Measuring starts
  // once high speed is on, after the high-speed settle step with step 0 on the
  // driver. After a calibration error it starts at once, and step 0 is held
  // for the settle time as well, so that the regulator has recovered from the
  // replica's release in both cases.
  typedef enum logic [1:0] {START, WAIT, MEASURE, FINISHED} phase_t;

  phase_t     phase;
  logic [5:0] step;
  logic [6:0] hold;
  logic       failed;
  logic       dm;
  logic       dp;
  logic [3:0] k;

  assign failed = status[0] && (status[3:1] != 3'd0);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= START;
      swing_index <= 2'd0;
      step        <= 6'd0;
      hold        <= 7'd0;
    end else
      case (phase)
        START: begin
          phase <= WAIT;
          step  <= 6'd0;
        end
        WAIT:
          if (status[4] || failed) begin
            phase <= MEASURE;
            step  <= 6'd0;
            hold  <= failed ? 7'(`HOLD + `HS_SETTLE) : 7'(`HOLD);
          end
        MEASURE:
          if (hold > 7'd1)
            hold <= hold - 7'd1;
          else if (step + 6'd1 < 6'(`STEPS)) begin
            step <= step + 6'd1;
            hold <= 7'(`HOLD);
          end else if (3'(swing_index) + 3'd1 < 3'(`SWINGS)) begin
            swing_index <= swing_index + 2'd1;
            phase       <= START;
          end else
            phase <= FINISHED;
        default: phase <= FINISHED;
      endcase
  end

  assign restart = phase == START;

  always_comb begin
    if (step < 6'd2) begin
      k  = 4'd0;
      dm = step == 6'd0;
      dp = dm;
    end else begin
      k  = 4'((step - 6'd2) >> 1);
      dm = 1'b1;
      dp = step[0];
    end
  end

  // Driver codes
  logic [5:0] mup;
  logic [4:0] pup;
  logic [5:0] mdn;
  logic [4:0] pdn;

  tx_deemph split (
    .code_pu(code_pu),
    .code_pd(code_pd),
    .k      (k),
    .mup    (mup),
    .pup    (pup),
    .mdn    (mdn),
    .pdn    (pdn)
  );

  logic measuring;
  logic finished;

  assign measuring = phase == MEASURE;
  assign finished  = phase == FINISHED;

  // Driver gates
  // The calibration benches drive the driver arrays' gates at logic level, in
  // the order of tx_drv's ports, so side n has its data swapped. The gates also
  // follow the steps while measuring, so that a calibration that ends in error,
  // with high speed off, is still measured at the codes the logic holds.
  logic        drive;
  logic [21:0] gate_p;
  logic [21:0] gate_n;

  assign drive  = hs_en || measuring;
  assign gate_p = drive ? {pdn & {5{dp}}, mdn & {6{~dm}}, pup & {5{~dp}}, mup & {6{dm}}} : 22'd0;
  assign gate_n = drive ? {pdn & {5{~dp}}, mdn & {6{dm}}, pup & {5{dp}}, mup & {6{~dm}}} : 22'd0;

  // Pack the output vector
  // Unknown bits are sent as 0 because d_cosim stalls ngspice on an unknown output, and the
  // vector leaves in ports of at most 32 bits because the Icarus bridge of d_cosim misplaces or
  // stalls on bits of a wider port.
  logic [118:0] raw;
  logic [118:0] known;

  assign raw = {gate_n, gate_p, finished, measuring, step, ~dp, ~dm, dp, dm, pdn, mdn, pup, mup, status, hs_en,
                code_pd, code_pu, vs_code, rpd, rpu, sel_pd, cmp_clk, cmp_en, rep_en, bleed, vreg_en};

  always_comb
    for (int i = 0; i < 119; i++)
      known[i] = raw[i] === 1'b1;

  assign dout_0 = known[31:0];
  assign dout_1 = known[63:32];
  assign dout_2 = known[95:64];
  assign dout_3 = known[118:96];

endmodule
