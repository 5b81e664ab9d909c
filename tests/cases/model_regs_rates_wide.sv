module tx_regs;
  localparam logic [3:0] LONG_K = 4'd13;
  localparam logic [3:0] LONG_K_1G2 = 4'd7;
  localparam logic [3:0] LONG_K_0G6 = 4'd19;
endmodule
