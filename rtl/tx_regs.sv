// Control and status registers

module tx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  input  logic [5:0]  status,
  input  logic [5:0]  code_pu,
  input  logic [5:0]  code_pd,
  input  logic [15:0] errors,
  output logic [1:0]  profile,
  output logic [4:0]  swing,
  output logic [3:0]  deemph,
  output logic        test,
  output logic [7:0]  settle,
  output logic [5:0]  hs_settle,
  output logic [4:0]  swing_code,
  output logic [3:0]  k,
  output logic        override,
  output logic [5:0]  override_pu,
  output logic [5:0]  override_pd,
  output logic [1:0]  power,
  output logic [1:0]  rate,
  output logic        restart,
  output logic        errors_clear
);

  localparam logic [3:0] ADDR_PROFILE = 4'd0;
  localparam logic [3:0] ADDR_SWING   = 4'd1;
  localparam logic [3:0] ADDR_DEEMPH  = 4'd2;
  localparam logic [3:0] ADDR_CTRL    = 4'd3;
  localparam logic [3:0] ADDR_TEST    = 4'd4;
  localparam logic [3:0] ADDR_SETTLE  = 4'd5;
  localparam logic [3:0] ADDR_ZOVR    = 4'd6;
  localparam logic [3:0] ADDR_STATUS  = 4'd7;
  localparam logic [3:0] ADDR_CODES   = 4'd8;
  localparam logic [3:0] ADDR_ERRORS  = 4'd9;
  localparam logic [3:0] ADDR_HS      = 4'd10;
  localparam logic [3:0] ADDR_POWER   = 4'd11;
  localparam logic [3:0] ADDR_RATE    = 4'd12;

  // De-emphasis code of the long profile, the best eye height of the model's sweep at ss_hot
  localparam logic [3:0] LONG_K = 4'd13;
  localparam logic [3:0] LONG_K_1G2 = 4'd8;
  localparam logic [3:0] LONG_K_0G6 = 4'd7;

  localparam logic [1:0] PROFILE_CUSTOM = 2'd2;
  localparam logic [1:0] RATE_1G2       = 2'd1;
  localparam logic [1:0] RATE_0G6       = 2'd2;

  logic       write_profile;
  logic       write_swing;
  logic       write_power;
  logic       write_rate;
  logic [3:0] long_k;

  assign write_profile = we && addr == ADDR_PROFILE && wdata[1:0] != 2'd3;
  assign write_swing   = we && addr == ADDR_SWING;
  assign write_rate    = we && addr == ADDR_RATE && wdata[1:0] != 2'd3;

  // Take a park request only in high speed
  // A bring-up that failed must never reach high speed through a wake, so a write of standby or
  // sleep is dropped unless STATUS[4] is set. A write of 0 is always taken.
  assign write_power = we && addr == ADDR_POWER &&
                       (wdata[1:0] == 2'd0 || (wdata[1:0] != 2'd3 && status[4]));

  // Detect restart writes
  assign restart = write_profile ||
                   (write_swing && profile == PROFILE_CUSTOM) ||
                   (we && addr == ADDR_CTRL && wdata[0]);

  assign errors_clear = we && addr == ADDR_ERRORS;

  // Write registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      profile     <= 2'd0;
      swing       <= 5'd11;
      deemph      <= 4'd0;
      test        <= 1'b0;
      settle      <= 8'd64;
      hs_settle   <= 6'd32;
      override    <= 1'b0;
      override_pu <= 6'd48;
      override_pd <= 6'd48;
      power       <= 2'd0;
      rate        <= 2'd0;
    end else begin
      if (we)
        case (addr)
          ADDR_PROFILE: if (write_profile) profile <= wdata[1:0];
          ADDR_SWING:   swing  <= wdata[4:0];
          ADDR_DEEMPH:  deemph <= wdata[3:0];
          ADDR_TEST:    test   <= wdata[0];
          ADDR_SETTLE:  settle <= wdata[7:0];
          ADDR_HS:      hs_settle <= (wdata[5:0] == 6'd0) ? 6'd1 : wdata[5:0];
          ADDR_POWER:   if (write_power) power <= wdata[1:0];
          ADDR_RATE:    if (write_rate) rate <= wdata[1:0];
          ADDR_ZOVR: begin
            override    <= wdata[0];
            override_pu <= wdata[6:1];
            override_pd <= wdata[12:7];
          end
          default: ;
        endcase

      // Clear a park request on a restart
      if (restart)
        power <= 2'd0;
    end
  end

  // Read registers
  always_comb begin
    case (addr)
      ADDR_PROFILE: rdata = {14'd0, profile};
      ADDR_SWING:   rdata = {11'd0, swing};
      ADDR_DEEMPH:  rdata = {12'd0, deemph};
      ADDR_TEST:    rdata = {15'd0, test};
      ADDR_SETTLE:  rdata = {8'd0, settle};
      ADDR_ZOVR:    rdata = {3'd0, override_pd, override_pu, override};
      ADDR_STATUS:  rdata = {10'd0, status};
      ADDR_CODES:   rdata = {4'd0, code_pd, code_pu};
      ADDR_ERRORS:  rdata = errors;
      ADDR_HS:      rdata = {10'd0, hs_settle};
      ADDR_POWER:   rdata = {14'd0, power};
      ADDR_RATE:    rdata = {14'd0, rate};
      default:      rdata = 16'd0;
    endcase
  end

  // Pick the long profile's code for the rate
  always_comb
    case (rate)
      RATE_1G2: long_k = LONG_K_1G2;
      RATE_0G6: long_k = LONG_K_0G6;
      default:  long_k = LONG_K;
    endcase

  // Map the profile to swing and de-emphasis
  always_comb begin
    case (profile)
      2'd0:    begin swing_code = 5'd11; k = 4'd0;   end
      2'd1:    begin swing_code = 5'd27; k = long_k; end
      default: begin swing_code = swing; k = deemph; end
    endcase
  end

endmodule
