module tx_regs;
  // De-emphasis code of the long profile
  localparam logic [3:0] LONG_K = 4'd13;
  localparam logic [1:0] PROFILE_CUSTOM = 2'd2;
endmodule
