// Lane logic bring-up testbench

`timescale 1ns/1ps

module tb_ctrl;

  localparam real LEG_OHMS = 2400.0;

  localparam logic [3:0] PROFILE = 4'd0;
  localparam logic [3:0] SWING   = 4'd1;
  localparam logic [3:0] DEEMPH  = 4'd2;
  localparam logic [3:0] CTRL    = 4'd3;
  localparam logic [3:0] TEST    = 4'd4;
  localparam logic [3:0] SETTLE  = 4'd5;
  localparam logic [3:0] ZOVR    = 4'd6;
  localparam logic [3:0] STATUS  = 4'd7;
  localparam logic [3:0] CODES   = 4'd8;
  localparam logic [3:0] HS      = 4'd10;
  localparam logic [3:0] POWER   = 4'd11;

  logic        wclk = 1'b0;
  logic        sclk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [15:0] data_in = 16'd0;
  logic [7:0]  ser8;
  logic [5:0]  mup;
  logic [4:0]  pup;
  logic [5:0]  mdn;
  logic [4:0]  pdn;
  logic        hs_en;
  logic        park;
  logic [4:0]  vs_code;
  logic        vreg_en;
  logic        bleed;
  logic [5:0]  rpu;
  logic [5:0]  rpd;
  logic        sel_pd;
  logic        rep_en;
  logic        cmp_en;
  logic        cmp_clk;
  logic        cmp_out = 1'b0;

  int passed = 0;
  int failed = 0;

  tx_ctrl dut (.*);

  always #1.6667 sclk = ~sclk;
  always @(posedge sclk) wclk <= ~wclk;

  // Comparator and replica model
  // zq is above Vs/2 when the PU replica is below rext, the junction when the PD replica is above the PU.
  real rext = 50.0;
  int  stuck = 0;
  int  stuck_pd_only = 0;

  always @(posedge cmp_clk or negedge cmp_en) begin
    if (!cmp_en)
      cmp_out <= 1'b0;
    else if (stuck != 0 && (!stuck_pd_only || sel_pd))
      cmp_out <= stuck > 0;
    else if (!sel_pd)
      cmp_out <= rpu * rext > LEG_OHMS;
    else
      cmp_out <= rpd < rpu;
  end

  task automatic check(input string name, input bit condition);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge wclk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge wclk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    @(negedge wclk);
    addr = where;
    #0.1 value = rdata;
  endtask

  // Wait for done and count word clocks from the edge that enables the replica
  task automatic bring_up(output int settle_clocks, output int cal_clocks);
    settle_clocks = 0;
    cal_clocks    = -1;
    if (bleed)
      settle_clocks++;
    for (int i = 0; i < 2000 && !dut.status[0]; i++) begin
      @(posedge wclk);
      #0.1;
      if (bleed)
        settle_clocks++;
      if (rep_en && cal_clocks < 0)
        cal_clocks = 0;
      else if (cal_clocks >= 0)
        cal_clocks++;
    end
  endtask

  // Check for unknown outputs by reduction
  // Icarus misreports $isunknown on this 71-bit concatenation, so an xor reduction is used.
  function automatic bit outputs_known();
    return (^{ser8, mup, pup, mdn, pdn, hs_en, park, vs_code, vreg_en, bleed, rpu, rpd,
              sel_pd, rep_en, cmp_en, cmp_clk, rdata}) !== 1'bx;
  endfunction

  // Count word clocks from done to STATUS[4], checking the idle word on ser8
  task automatic wait_high_speed(output int clocks, output bit idle);
    clocks = 0;
    idle   = 1'b1;
    for (int i = 0; i < 100 && dut.status[0] && !dut.status[4] && hs_en; i++) begin
      @(posedge wclk);
      #0.1;
      clocks++;
      if (clocks > 2 && !dut.status[4] && ser8 !== 8'h33)
        idle = 1'b0;
    end
  endtask

  int settle_clocks;
  int cal_clocks;
  int hs_clocks;
  bit idle_sent;
  int worst_cal = 0;
  logic [15:0] value;
  logic [15:0] codes_before;
  string label;

  // Calibration case against the model
  task automatic calibrate(input string name, input real ohms, input int stuck_level,
                           input int pd_only, input logic [4:0] status_expected,
                           input int pu_expected, input int pd_expected);
    rext          = ohms;
    stuck         = stuck_level;
    stuck_pd_only = pd_only;
    write(CTRL, 16'd1);
    bring_up(settle_clocks, cal_clocks);
    wait_high_speed(hs_clocks, idle_sent);
    read(STATUS, value);
    label = $sformatf("%s: status %05b, codes %0d/%0d, %0d word clocks", name, value[4:0],
                      dut.code_pu, dut.code_pd, cal_clocks);
    $display("tb_ctrl: %s", label);
    check({label, " (status)"}, value[4:0] == status_expected);
    check({label, " (codes)"}, dut.code_pu == pu_expected && dut.code_pd == pd_expected);
    check({label, " (high speed)"}, hs_en == status_expected[4]);
    check({label, " (replica and comparator off)"}, !rep_en && !cmp_en && !cmp_clk);
    if (status_expected[4]) begin
      check($sformatf("%s (STATUS[4] after %0d word clocks of idle)", label, hs_clocks),
            hs_clocks == int'(dut.hs_settle));
      check({label, " (idle word while settling)"}, idle_sent);
    end
    if (cal_clocks > worst_cal)
      worst_cal = cal_clocks;
  endtask

  initial begin
    repeat (3) @(posedge wclk);
    rst_n = 1'b1;

    // Defaults after reset
    $display("tb_ctrl: defaults after reset");
    read(SETTLE, value);
    check("SETTLE resets to 64", value == 16'd64);
    read(HS, value);
    check("HS_SETTLE resets to 32", value == 16'd32);
    check("high speed off after reset", !hs_en && !vreg_en);

    // Cold start with the default settle
    rext = 50.0;
    write(CTRL, 16'd1);
    bring_up(settle_clocks, cal_clocks);
    $display("tb_ctrl: cold start settle %0d word clocks, calibration %0d word clocks",
             settle_clocks, cal_clocks);
    check("default settle is 256 word clocks", settle_clocks == 256);
    write(SETTLE, 16'd1);

    // Calibration cases
    calibrate("rext 50", 50.0, 0, 0, 5'b10001, 49, 49);
    calibrate("rext 60", 60.0, 0, 0, 5'b10001, 41, 41);
    calibrate("rext 5", 5.0, 0, 0, 5'b00011, 48, 48);
    calibrate("rext 499", 499.0, 0, 0, 5'b01001, 48, 48);
    calibrate("rext 5000", 5000.0, 0, 0, 5'b00011, 48, 48);
    calibrate("stuck high", 50.0, 1, 0, 5'b00011, 48, 48);
    calibrate("stuck low", 50.0, -1, 0, 5'b00011, 48, 48);
    calibrate("PD stuck high", 50.0, 1, 1, 5'b00101, 48, 48);
    calibrate("PU at 60, PD stuck low", 40.1, -1, 1, 5'b00101, 48, 48);
    $display("tb_ctrl: worst calibration time %0d word clocks", worst_cal);
    check("calibration within 200 word clocks", worst_cal <= 200);

    // Settings that must not disturb a running lane
    calibrate("rext 50 again", 50.0, 0, 0, 5'b10001, 49, 49);
    read(CODES, codes_before);
    write(TEST, 16'd1);
    write(PROFILE, 16'd3);
    repeat (4) @(posedge wclk);
    read(STATUS, value);
    check("TEST and PROFILE 3 keep status", value[4:0] == 5'b10001 && hs_en);
    read(CODES, value);
    check("TEST and PROFILE 3 keep codes", value == codes_before);
    check("no unknown output with PRBS on", outputs_known());

    // De-emphasis change at the next word
    write(SWING, 16'd20);
    write(PROFILE, 16'd2);
    bring_up(settle_clocks, cal_clocks);
    check("custom profile swing", vs_code == 5'd20);
    @(negedge wclk);
    addr  = DEEMPH;
    wdata = 16'd15;
    we    = 1'b1;
    @(posedge wclk);
    #0.1 we = 1'b0;
    check("de-emphasis waits for the word boundary", pup == 5'd0);
    @(posedge wclk);
    #0.1;
    check($sformatf("de-emphasis at the next word (mup %0d, pup %0d)", mup, pup),
          mup == 6'd33 && pup == 5'd16 && hs_en);

    // Restart on a profile write
    write(PROFILE, 16'd1);
    check("PROFILE write turns high speed off", !hs_en);
    bring_up(settle_clocks, cal_clocks);
    check("long profile swing and split", vs_code == 5'd27 && pup == 5'd14 && hs_en);

    // Override codes and the least settle
    write(ZOVR, {3'd0, 6'd45, 6'd52, 1'b1});
    write(SETTLE, 16'd0);
    write(CTRL, 16'd1);
    bring_up(settle_clocks, cal_clocks);
    repeat (2) @(posedge wclk);
    #0.1;
    check($sformatf("override codes (mup %0d pup %0d mdn %0d pdn %0d)", mup, pup, mdn, pdn),
          mup == 6'd37 && pup == 5'd15 && mdn == 6'd32 && pdn == 5'd13 && hs_en);
    check("override skips the searches", cal_clocks < 0);

    // Data path: ser8 takes the word at the wclk edge, the high byte one sclk period later
    write(TEST, 16'd0);
    wait_high_speed(hs_clocks, idle_sent);
    @(negedge wclk) data_in = 16'hA5C3;
    @(posedge wclk) #0.1;
    check($sformatf("low byte on ser8 at the wclk edge that takes the word (%h)", ser8), ser8 == 8'hC3);
    @(posedge sclk) #0.1;
    check($sformatf("high byte on ser8 one sclk period later (%h)", ser8), ser8 == 8'hA5);
    data_in = 16'h0000;

    // Sleep and wake with a settle of 8 word clocks
    $display("tb_ctrl: sleep and wake");
    write(SETTLE, 16'd2);
    write(POWER, 16'd2);
    repeat (5) @(posedge wclk);
    read(STATUS, value);
    check($sformatf("sleep parks the pads with the regulator off (status %02h)", value[5:0]),
          value[5:0] == 6'h21 && park && !hs_en && !vreg_en && bleed);
    write(POWER, 16'd0);
    settle_clocks = 0;
    hs_clocks     = 0;
    for (int i = 0; i < 100 && !dut.status[4]; i++) begin
      @(posedge wclk);
      #0.1;
      if (vreg_en && bleed && park)
        settle_clocks++;
      if (hs_en && !park && !dut.status[4])
        hs_clocks++;
    end
    check($sformatf("wake settles the regulator for 8 word clocks (%0d)", settle_clocks), settle_clocks == 8);
    check($sformatf("wake sends the idle word for HS_SETTLE = 32 word clocks (%0d)", hs_clocks),
          hs_clocks == 32 && hs_en && !park && dut.status[5:0] == 6'h11);
    check("no unknown output after the wake", outputs_known());

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
