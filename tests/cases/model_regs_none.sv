module tx_regs;
  localparam logic [3:0] SHORT_K = 4'd0;
endmodule
