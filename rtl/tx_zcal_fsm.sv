// Impedance search state machine

module tx_zcal_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       run,
  input  logic       pd_search,
  input  logic       cmp_out,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic       timeout
);

  localparam logic [5:0] START_CODE = 6'd32;

  // Every search within 36 to 60 ends within 29 decisions, and either rail is reached within 32.
  // The time-out after 48 keeps the longest bring-up within 200 word clocks at two word clocks a
  // decision.
  localparam logic [5:0] LAST_DECISION = 6'd47;

  logic [5:0] count;
  logic       first;
  logic       last;
  logic       railed;
  logic       step_down;
  logic       changed;
  logic [5:0] next_code;

  // Choose the step direction
  // A high decision means the node is above Vs/2: the PU is too strong, the PD too weak.
  assign step_down = pd_search ? ~cmp_out : cmp_out;
  assign changed   = ~first && (cmp_out != last) && ~railed;

  always_comb begin
    next_code = code;
    if (step_down && code != 6'd0)
      next_code = code - 6'd1;
    else if (!step_down && code != 6'd63)
      next_code = code + 6'd1;
  end

  // Step the search code
  // A code that reaches 0 or 63 is frozen there, so that search can only end in its time-out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= START_CODE;
      count   <= 6'd0;
      first   <= 1'b1;
      last    <= 1'b0;
      railed  <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      timeout <= 1'b0;
    end else if (load) begin
      code    <= START_CODE;
      count   <= 6'd0;
      first   <= 1'b1;
      last    <= 1'b0;
      railed  <= 1'b0;
      busy    <= 1'b1;
      done    <= 1'b0;
      timeout <= 1'b0;
    end else if (run && busy) begin
      count <= count + 6'd1;
      first <= 1'b0;
      last  <= cmp_out;
      // Hold the code whose decision differs from the one before, without a further step.
      if (changed) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (count == LAST_DECISION) begin
        busy    <= 1'b0;
        done    <= 1'b1;
        timeout <= 1'b1;
      end else if (!railed) begin
        code   <= next_code;
        railed <= (next_code == 6'd0) || (next_code == 6'd63);
      end
    end
  end

endmodule
