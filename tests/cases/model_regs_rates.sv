module tx_regs;
  // De-emphasis codes of the long profile at 2.4, 1.2 and 0.6 Gb/s
  localparam logic [3:0] LONG_K = 4'd13;
  localparam logic [3:0] LONG_K_1G2 = 4'd7;
  localparam logic [3:0] LONG_K_0G6 = 4'd4;
  localparam logic [1:0] PROFILE_CUSTOM = 2'd2;
endmodule
