// Impedance search testbench

`timescale 1ns/1ps

module tb_zcal_fsm;

  localparam int MODEL_THRESHOLD = 0;
  localparam int MODEL_HIGH      = 1;
  localparam int MODEL_LOW       = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       run = 1'b0;
  logic       pd_search = 1'b0;
  logic       cmp_out = 1'b0;
  logic [5:0] code;
  logic       busy;
  logic       done;
  logic       timeout;

  int passed = 0;
  int failed = 0;
  int model = MODEL_THRESHOLD;
  int threshold = 40;

  tx_zcal_fsm dut (.*);

  always #3.333 clk = ~clk;

  // Comparator model strobed on the falling edge
  // PU: high when the code is at or above the threshold (too strong). PD: high when below it (too weak).
  always @(negedge clk) begin
    case (model)
      MODEL_HIGH: cmp_out <= 1'b1;
      MODEL_LOW:  cmp_out <= 1'b0;
      default:    cmp_out <= pd_search ? (code < threshold) : (code >= threshold);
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

  // Run one search and return its decision count
  task automatic search(input bit pd, input int kind, input int level, output int decisions,
                        output int held, output bit timed_out);
    pd_search = pd;
    model     = kind;
    threshold = level;
    @(posedge clk) load <= 1'b1;
    @(posedge clk) begin
      load <= 1'b0;
      run  <= 1'b1;
    end
    @(negedge clk);
    decisions = 0;
    for (int i = 0; i < 100 && busy; i++) begin
      @(posedge clk);
      decisions++;
      #0.1;
    end
    run       <= 1'b0;
    held      = code;
    timed_out = timeout;
  endtask

  int decisions;
  int held;
  bit timed_out;
  string label;

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // Threshold searches
    $display("tb_zcal_fsm: threshold searches, PU and PD");
    for (int pd = 0; pd < 2; pd++) begin
      for (int level = 2; level <= 62; level += 4) begin
        search(pd, MODEL_THRESHOLD, level, decisions, held, timed_out);
        label = $sformatf("%s threshold %0d: held %0d after %0d decisions, timeout %0d",
                          pd ? "PD" : "PU", level, held, decisions, timed_out);
        check({label, " (code)"}, held == ((level > 32) ? level : level - 1));
        check({label, " (no timeout)"}, !timed_out);
        check({label, " (decisions)"}, decisions == ((level > 32) ? level - 31 : 34 - level));
      end
      $display("tb_zcal_fsm: %s done, %0d passed, %0d failed", pd ? "PD" : "PU", passed, failed);
    end

    // PD direction: a junction above Vs/2 steps the PD code up
    search(1'b1, MODEL_THRESHOLD, 34, decisions, held, timed_out);
    check("PD steps up when the node is above Vs/2", held == 34 && decisions == 3);
    search(1'b0, MODEL_THRESHOLD, 30, decisions, held, timed_out);
    check("PU steps down when the node is above Vs/2", held == 29 && decisions == 4);

    // Stuck comparators
    $display("tb_zcal_fsm: stuck comparator cases");
    for (int pd = 0; pd < 2; pd++) begin
      for (int kind = MODEL_HIGH; kind <= MODEL_LOW; kind++) begin
        search(pd, kind, 0, decisions, held, timed_out);
        label = $sformatf("%s stuck %s: held %0d after %0d decisions, timeout %0d",
                          pd ? "PD" : "PU", kind == MODEL_HIGH ? "high" : "low", held, decisions,
                          timed_out);
        check({label, " (timeout)"}, timed_out && decisions == 48);
        check({label, " (rail)"}, held == (((kind == MODEL_HIGH) ^ pd) ? 0 : 63));
      end
    end

    // Rail hold: a change of decision at the rail does not end the search
    search(1'b0, MODEL_THRESHOLD, 1, decisions, held, timed_out);
    check("PU held at 0 ends in its time-out", timed_out && held == 0 && decisions == 48);
    search(1'b0, MODEL_THRESHOLD, 63, decisions, held, timed_out);
    check("PU held at 63 ends in its time-out", timed_out && held == 63 && decisions == 48);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
