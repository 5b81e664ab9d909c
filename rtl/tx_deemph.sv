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

  // Round half up as floor((2 k N + 45) / 90)
  function automatic logic [4:0] post_legs(input logic [5:0] legs, input logic [3:0] k_code);
    logic [10:0] scaled;
    scaled = 11'(2 * k_code * legs) + 11'd45;
    return 5'(scaled / 11'd90);
  endfunction

  logic [4:0] post_pu;
  logic [4:0] post_pd;

  assign post_pu = post_legs(code_pu, k);
  assign post_pd = post_legs(code_pd, k);

  assign pup = post_pu;
  assign pdn = post_pd;
  assign mup = code_pu - 6'(post_pu);
  assign mdn = code_pd - 6'(post_pd);

endmodule
