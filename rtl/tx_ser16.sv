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

  // Find the sclk edge shared with wclk
  // The toggle is sampled on the falling sclk edge, half an sclk period after any wclk edge, and
  // again on the rising edge, so no flop here samples a wclk signal at an edge that wclk shares.
  // The two samples agree only at the rising sclk edge that coincides with the wclk edge.
  logic toggle_fall;
  logic toggle_rise;
  logic load;

  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n)
      toggle_fall <= 1'b0;
    else
      toggle_fall <= word_toggle;
  end

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      toggle_rise <= 1'b0;
    else
      toggle_rise <= toggle_fall;
  end

  assign load = toggle_fall == toggle_rise;

  // Take the word at the wclk edge, its upper half one sclk period later
  logic [7:0] upper;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      ser8  <= 8'd0;
      upper <= 8'd0;
    end else if (load) begin
      ser8  <= word[7:0];
      upper <= word[15:8];
    end else begin
      ser8 <= upper;
    end
  end

endmodule
