// Lane logic top

module tx_ctrl (
  input  logic        wclk,
  input  logic        sclk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic [15:0] data_in,
  output logic [7:0]  ser8,

  output logic [5:0]  mup,
  output logic [4:0]  pup,
  output logic [5:0]  mdn,
  output logic [4:0]  pdn,
  output logic        hs_en,
  output logic        park,

  output logic [4:0]  vs_code,
  output logic        vreg_en,
  output logic        bleed,

  output logic [5:0]  rpu,
  output logic [5:0]  rpd,
  output logic        sel_pd,
  output logic        rep_en,
  output logic        cmp_en,
  output logic        cmp_clk,
  input  logic        cmp_out
);

  logic [1:0]  profile;
  logic [4:0]  swing;
  logic [3:0]  deemph;
  logic        test;
  logic [7:0]  settle;
  logic [5:0]  hs_settle;
  logic        idle;
  logic [4:0]  swing_code;
  logic [3:0]  k;
  logic        override;
  logic [5:0]  override_pu;
  logic [5:0]  override_pd;
  logic        restart;
  logic        errors_clear;
  logic [1:0]  power;
  logic [1:0]  rate;
  logic [4:0]  seq_status;
  logic        parked;
  logic [5:0]  status;
  logic [15:0] errors;
  logic [5:0]  held_pu;
  logic [5:0]  held_pd;
  logic [5:0]  code_pu;
  logic [5:0]  code_pd;

  tx_regs regs (
    .clk         (wclk),
    .rst_n       (rst_n),
    .addr        (addr),
    .wdata       (wdata),
    .we          (we),
    .rdata       (rdata),
    .status      (status),
    .code_pu     (held_pu),
    .code_pd     (held_pd),
    .errors      (errors),
    .profile     (profile),
    .swing       (swing),
    .deemph      (deemph),
    .test        (test),
    .settle      (settle),
    .hs_settle   (hs_settle),
    .swing_code  (swing_code),
    .k           (k),
    .override    (override),
    .override_pu (override_pu),
    .override_pd (override_pd),
    .power       (power),
    .rate        (rate),
    .restart     (restart),
    .errors_clear(errors_clear)
  );

  tx_seq seq (
    .clk     (wclk),
    .rst_n   (rst_n),
    .restart (restart),
    .settle  (settle),
    .hs_settle(hs_settle),
    .override(override),
    .power   (power),
    .cmp_out (cmp_out),
    .vreg_en (vreg_en),
    .bleed   (bleed),
    .rep_en  (rep_en),
    .cmp_en  (cmp_en),
    .cmp_clk (cmp_clk),
    .sel_pd  (sel_pd),
    .rpu     (rpu),
    .rpd     (rpd),
    .code_pu (held_pu),
    .code_pd (held_pd),
    .hs_en   (hs_en),
    .idle    (idle),
    .park    (park),
    .parked  (parked),
    .status  (seq_status)
  );

  assign status = {parked, seq_status};

  // Select codes in use
  assign code_pu = override ? override_pu : held_pu;
  assign code_pd = override ? override_pd : held_pd;

  // Split legs
  logic [5:0] split_mup;
  logic [4:0] split_pup;
  logic [5:0] split_mdn;
  logic [4:0] split_pdn;

  tx_deemph split (
    .code_pu(code_pu),
    .code_pd(code_pd),
    .k      (k),
    .mup    (split_mup),
    .pup    (split_pup),
    .mdn    (split_mdn),
    .pdn    (split_pdn)
  );

  // Register lane settings at the word boundary
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      mup     <= 6'd48;
      pup     <= 5'd0;
      mdn     <= 6'd48;
      pdn     <= 5'd0;
      vs_code <= 5'd11;
    end else begin
      mup     <= split_mup;
      pup     <= split_pup;
      mdn     <= split_mdn;
      pdn     <= split_pdn;
      vs_code <= swing_code;
    end
  end

  // Select the word source
  // The idle pattern 1100 loads the driver as PRBS7 does, so Vs settles at the data's load.
  // No register holds the word here: tx_ser16 takes it into ser8 at the word-clock edge.
  localparam logic [15:0] IDLE_WORD = 16'h3333;

  logic [15:0] prbs_word;
  logic [15:0] word;

  tx_prbs7 prbs (
    .clk        (wclk),
    .rst_n      (rst_n),
    .enable     (test),
    .word       (prbs_word),
    .check_word (data_in),
    .check_clear(errors_clear),
    .errors     (errors)
  );

  assign word = idle ? IDLE_WORD : test ? prbs_word : data_in;

  tx_ser16 ser (
    .wclk (wclk),
    .sclk (sclk),
    .rst_n(rst_n),
    .word (word),
    .ser8 (ser8)
  );

endmodule
