// 16:8 serializer stage

module tx_ser16 (
  input  logic        wclk,
  input  logic        sclk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [7:0]  ser8
);

  // Toggle once per word
  logic word_toggle;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= ~word_toggle;
  end

  // Select the word half
  // The word is taken on the sclk edge in the middle of its wclk cycle, a full sclk period after
  // it changed, so the crossing has the same setup and hold as any sclk path.
  logic       seen_toggle;
  logic       load;
  logic [7:0] upper;

  assign load = word_toggle != seen_toggle;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      seen_toggle <= 1'b0;
      ser8        <= 8'd0;
      upper       <= 8'd0;
    end else begin
      seen_toggle <= word_toggle;
      if (load) begin
        ser8  <= word[7:0];
        upper <= word[15:8];
      end else begin
        ser8 <= upper;
      end
    end
  end

endmodule
