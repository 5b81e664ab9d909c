// De-emphasis leg split

module tx_deemph (
  input  logic [5:0] code_pu,
  input  logic [5:0] code_pd,
  input  logic [3:0] k,
  output logic [5:0] mup,
  output logic [4:0] pup,
  output logic [5:0] mdn,
  output logic [4:0] pdn
);

  // Tabulate post legs for every k and N
  // Round half up as floor((2 k N + 45) / 90). The split is a table lookup,
  // because a divider by 90 in the word clock's path took 7.7 ns at the slow corner.
  function automatic logic [5119:0] post_table();
    logic [5119:0] table_bits;
    table_bits = '0;
    for (int k_code = 0; k_code < 16; k_code++)
      for (int legs = 0; legs < 64; legs++)
        table_bits[(k_code * 64 + legs) * 5 +: 5] = 5'((2 * k_code * legs + 45) / 90);
    return table_bits;
  endfunction

  localparam logic [5119:0] POST = post_table();

  assign pup = POST[{k, code_pu} * 5 +: 5];
  assign pdn = POST[{k, code_pd} * 5 +: 5];
  assign mup = code_pu - 6'(pup);
  assign mdn = code_pd - 6'(pdn);

endmodule
