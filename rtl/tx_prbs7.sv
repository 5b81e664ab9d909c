// PRBS7 word generator and checker

module tx_prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word,
  input  logic [15:0] check_word,
  input  logic        check_clear,
  output logic [15:0] errors
);

  localparam logic [6:0] SEED = 7'h7F;

  // Stream bit n is bit n-7 xor bit n-6, with bit 0 of a word first.
  function automatic logic [22:0] extend(input logic [6:0] history);
    logic [22:0] stream;
    stream = {16'd0, history};
    for (int i = 0; i < 16; i++)
      stream[7 + i] = stream[i] ^ stream[i + 1];
    return stream;
  endfunction

  // Generate words
  // The register holds the last seven bits sent, oldest in bit 0, and restarts from the seed while disabled.
  logic [6:0]  state;
  logic [22:0] next_stream;

  assign next_stream = extend(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= 16'd0;
    end else if (!enable) begin
      state <= SEED;
      word  <= 16'd0;
    end else begin
      state <= next_stream[22:16];
      word  <= next_stream[22:7];
    end
  end

  // Check received words
  // Each received bit is predicted from the seven received before it, so the checker locks by itself.
  logic [6:0]  received;
  logic [22:0] actual;
  logic [15:0] mismatch;
  logic [4:0]  count;
  logic [16:0] total;

  assign actual = {check_word, received};

  always_comb begin
    count = 5'd0;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = check_word[i] ^ actual[i] ^ actual[i + 1];
      count       = count + 5'(mismatch[i]);
    end
  end

  assign total = {1'b0, errors} + 17'(count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received <= SEED;
      errors   <= 16'd0;
    end else begin
      received <= check_word[15:9];
      if (check_clear)
        errors <= 16'd0;
      else
        errors <= total[16] ? 16'hFFFF : total[15:0];
    end
  end

endmodule
