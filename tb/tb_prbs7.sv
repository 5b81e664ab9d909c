// PRBS7 generator and checker testbench

`timescale 1ns/1ps

module tb_prbs7;

  // First 64 stream bits from x^7 + x^6 + 1 with seed 0x7F, bit 0 first
  localparam logic [63:0] EXPECTED = 64'b0111_0000_1011_1110_0101_0111_0011_0100_0100_1111_0001_0100_0011_0000_0100_0000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] word;
  logic [15:0] check_word = 16'd0;
  logic        check_clear = 1'b0;
  logic [15:0] errors;

  int passed = 0;
  int failed = 0;

  tx_prbs7 dut (.*);

  always #3.333 clk = ~clk;

  task automatic check(input string name, input bit condition);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  logic [63:0] stream;
  logic [15:0] sent [0:255];

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // Generate four words and compare with the expected bits
    $display("tb_prbs7: generator against the first 64 bits");
    @(negedge clk) enable = 1'b1;
    for (int w = 0; w < 4; w++) begin
      @(posedge clk);
      #0.1;
      stream[16 * w +: 16] = word;
      $display("tb_prbs7: word %0d = 0x%04h", w, word);
    end
    for (int i = 0; i < 64; i++)
      check($sformatf("stream bit %0d", i), stream[i] == EXPECTED[i]);
    $write("tb_prbs7: first 32 bits, bit 0 first: ");
    for (int i = 0; i < 32; i++)
      $write("%0d", stream[i]);
    $write("\n");

    // Check the period of 127 bits
    $display("tb_prbs7: period over 252 words");
    for (int w = 4; w < 256; w++) begin
      @(posedge clk);
      #0.1;
      sent[w] = word;
    end
    begin
      int mismatches;
      mismatches = 0;
      for (int j = 64; j < 4096 - 127; j++)
        if (sent[j / 16][j % 16] != sent[(j + 127) / 16][(j + 127) % 16])
          mismatches++;
      check($sformatf("period of 127 bits (%0d mismatches)", mismatches), mismatches == 0);
    end

    // Feed a clean stream to the checker
    // The checker needs seven bits to lock, so the count is cleared after the first words.
    $display("tb_prbs7: checker on a clean stream");
    for (int w = 0; w < 64; w++) begin
      @(posedge clk);
      #0.1 check_word = word;
      check_clear = w == 4;
    end
    @(posedge clk);
    #0.1;
    check($sformatf("clean stream gives no errors (%0d)", errors), errors == 0);

    // Flip one bit and expect the self-synchronizing checker to count it three times
    $display("tb_prbs7: checker with one flipped bit");
    check_word = word ^ 16'h0010;
    for (int w = 0; w < 8; w++) begin
      @(posedge clk);
      #0.1 check_word = word;
    end
    @(posedge clk);
    #0.1;
    check($sformatf("one flipped bit gives three errors (%0d)", errors), errors == 3);

    // Clear
    check_clear = 1'b1;
    @(posedge clk);
    #0.1 check_clear = 1'b0;
    check("clear", errors == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
