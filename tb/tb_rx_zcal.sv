// Receiver calibration testbench

`timescale 1ns/1ps

module tb_rx_zcal;

  localparam int MODEL_THRESHOLD = 0;
  localparam int MODEL_HIGH      = 1;
  localparam int MODEL_LOW       = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp_out = 1'b0;
  logic       rep_en;
  logic       cmp_en;
  logic       cmp_clk;
  logic [5:0] rep_code;
  logic [5:0] code;
  logic       busy;
  logic       done;
  logic       timeout;
  logic       window_error;

  int passed = 0;
  int failed = 0;
  int model = MODEL_THRESHOLD;
  int threshold = 48;
  int strobes = 0;

  rx_zcal dut (.*);

  always #3.333 clk = ~clk;

  // Comparator model, strobed by its own clock
  // High when the replica is at or above the threshold code, so that zq is above vhalf.
  always @(posedge cmp_clk) begin
    strobes++;
    case (model)
      MODEL_HIGH: cmp_out <= 1'b1;
      MODEL_LOW:  cmp_out <= 1'b0;
      default:    cmp_out <= rep_code >= threshold;
    endcase
  end

  task automatic check(input string name, input bit condition);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Run one calibration and return its clocks from start to done
  task automatic calibrate(input int kind, input int level, output int clocks);
    model     = kind;
    threshold = level;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    #0.1;
    clocks = 1;
    for (int i = 0; i < 300 && !done; i++) begin
      @(posedge clk);
      clocks++;
      #0.1;
    end
  endtask

  int clocks;
  string label;

  initial begin
    repeat (3) @(posedge clk);
    #0.1;
    check("reset holds the default code", code == 6'd48 && !done && !busy);
    check("reset leaves the replica and comparator off", !rep_en && !cmp_en);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.1;
    check("idle until started", !busy && !done && !rep_en && strobes == 0);

    // Threshold searches inside the window
    $display("tb_rx_zcal: searches inside the window");
    for (int level = 36; level <= 60; level++) begin
      calibrate(MODEL_THRESHOLD, level, clocks);
      label = $sformatf("threshold %0d: held %0d after %0d clocks", level, code, clocks);
      check({label, " (code)"}, code == level);
      check({label, " (flags)"}, done && !timeout && !window_error);
      check({label, " (two clocks a decision)"}, clocks == 8 + 2 * (level - 31) + 2);
    end

    // Controls after done
    repeat (4) @(posedge clk);
    #0.1;
    strobes = 0;
    repeat (4) @(posedge clk);
    check("replica and comparator off after done", !rep_en && !cmp_en && !busy);
    check("no strobe after done", strobes == 0);
    check("held code on the replica after done", rep_code == code);

    // Codes outside the window keep the default
    $display("tb_rx_zcal: window edges");
    calibrate(MODEL_THRESHOLD, 35, clocks);
    check("code 35 is outside the window", window_error && !timeout && code == 48);
    calibrate(MODEL_THRESHOLD, 61, clocks);
    check("code 61 is outside the window", window_error && !timeout && code == 48);
    calibrate(MODEL_THRESHOLD, 36, clocks);
    check("a restart clears the window error at code 36", done && !window_error && code == 36);

    // Stuck comparators end in the time-out
    $display("tb_rx_zcal: stuck comparators");
    calibrate(MODEL_HIGH, 0, clocks);
    label = $sformatf("stuck high after %0d clocks", clocks);
    check({label, " (time-out)"}, done && timeout && !window_error && code == 48);
    calibrate(MODEL_LOW, 0, clocks);
    label = $sformatf("stuck low after %0d clocks", clocks);
    check({label, " (time-out)"}, done && timeout && !window_error && code == 48);
    check("the time-out ends within 120 clocks", clocks <= 120);

    // Restart in the middle of a search
    $display("tb_rx_zcal: restart during a search");
    model     = MODEL_THRESHOLD;
    threshold = 50;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (20) @(posedge clk);
    #0.1;
    check("searching before the restart", busy && rep_en && !done);
    calibrate(MODEL_THRESHOLD, 44, clocks);
    check("a restart during a search holds the new code", done && code == 44);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
