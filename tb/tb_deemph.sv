// De-emphasis split testbench

`timescale 1ns/1ps

module tb_deemph;

  logic [5:0] code_pu;
  logic [5:0] code_pd;
  logic [3:0] k;
  logic [5:0] mup;
  logic [4:0] pup;
  logic [5:0] mdn;
  logic [4:0] pdn;

  int passed = 0;
  int failed = 0;

  tx_deemph dut (.*);

  // Reference split in real arithmetic
  function automatic int post_ref(int legs, int k_code);
    return int'($floor(k_code * legs / 45.0 + 0.5));
  endfunction

  function automatic real deemph_db(int legs);
    int post;
    post = post_ref(legs, 15);
    return 20.0 * $log10(real'(legs) / real'(legs - 2 * post));
  endfunction

  initial begin
    // Sweep every code pair and k
    $display("tb_deemph: sweeping PU and PD codes 36 to 60, k 0 to 15");
    for (int n_pu = 36; n_pu <= 60; n_pu++) begin
      for (int n_pd = 36; n_pd <= 60; n_pd++) begin
        for (int k_code = 0; k_code < 16; k_code++) begin
          code_pu = 6'(n_pu);
          code_pd = 6'(n_pd);
          k       = 4'(k_code);
          #1;
          if (pup == post_ref(n_pu, k_code) && mup == n_pu - post_ref(n_pu, k_code) &&
              pdn == post_ref(n_pd, k_code) && mdn == n_pd - post_ref(n_pd, k_code))
            passed++;
          else begin
            failed++;
            if (failed <= 10)
              $display("FAIL split N_pu=%0d N_pd=%0d k=%0d: mup=%0d pup=%0d mdn=%0d pdn=%0d",
                       n_pu, n_pd, k_code, mup, pup, mdn, pdn);
          end
        end
      end
      if (n_pu % 6 == 0)
        $display("tb_deemph: N_pu up to %0d done, %0d passed, %0d failed", n_pu, passed, failed);
    end

    // Check the ideal de-emphasis at k = 15
    $display("tb_deemph: checking ideal de-emphasis at k = 15");
    for (int legs = 36; legs <= 60; legs++) begin
      if (deemph_db(legs) >= 9.0)
        passed++;
      else begin
        failed++;
        $display("FAIL de-emphasis N=%0d: %0.3f dB", legs, deemph_db(legs));
      end
    end
    $display("tb_deemph: worst case at N = 37 is %0.3f dB", deemph_db(37));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
