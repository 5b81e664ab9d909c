// Lane logic reset testbench

`timescale 1ns/1ps

module tb_ctrl_reset;

  logic        wclk = 1'b0;
  logic        sclk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [15:0] data_in = 16'd0;
  logic        cmp_out = 1'b0;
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

  int passed = 0;
  int failed = 0;

  tx_ctrl dut (.*);

  always #1.6667 sclk = ~sclk;
  always @(posedge sclk) wclk <= ~wclk;

  // Count unknown output bits
  function automatic int unknown_bits();
    logic [70:0] outputs;
    int count;
    outputs = {ser8, mup, pup, mdn, pdn, hs_en, park, vs_code, vreg_en, bleed, rpu, rpd, sel_pd,
               rep_en, cmp_en, cmp_clk, rdata};
    count = 0;
    for (int i = 0; i < 71; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(input string name, input int unknown);
    if (unknown == 0)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d unknown output bits", name, unknown);
    end
  endtask

  int worst = 0;

  initial begin
    // Assert reset with no clock edge yet
    $display("tb_ctrl_reset: asserting reset before the first clock edge");
    #1 rst_n = 1'b0;
    #0.1;
    worst = unknown_bits();
    check("in reset before any clock", worst);

    // Hold reset over clock edges and every register address
    $display("tb_ctrl_reset: holding reset over clock edges and reading every address");
    for (int a = 0; a < 16; a++) begin
      @(negedge wclk) addr = 4'(a);
      #0.1;
      if (unknown_bits() > worst)
        worst = unknown_bits();
      check($sformatf("in reset, address %0d", a), unknown_bits());
    end

    // Release and run idle
    $display("tb_ctrl_reset: releasing reset");
    @(negedge wclk) rst_n = 1'b1;
    for (int i = 0; i < 32; i++) begin
      @(negedge sclk);
      if (unknown_bits() > worst)
        worst = unknown_bits();
      check($sformatf("after reset, sclk cycle %0d", i), unknown_bits());
    end

    $display("unknown_outputs = %0d", worst);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
