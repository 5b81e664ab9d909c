// Receiver termination calibration

module rx_zcal #(
  parameter int ARM_CLOCKS = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_out,
  output logic       rep_en,
  output logic       cmp_en,
  output logic       cmp_clk,
  output logic [5:0] rep_code,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic       timeout,
  output logic       window_error
);

  localparam logic [5:0] DEFAULT_CODE = 6'd48;
  localparam logic [5:0] WINDOW_LOW   = 6'd36;
  localparam logic [5:0] WINDOW_HIGH  = 6'd60;

  typedef enum logic [1:0] {IDLE, ARM, RUN, HOLD} state_t;

  state_t     state;
  state_t     next_state;
  logic [3:0] count;
  logic       second;
  logic       cmp_gate;

  logic [5:0] search_code;
  logic       search_busy;
  logic       search_done;
  logic       search_timeout;
  logic       search_load;
  logic       search_run;
  logic       in_window;

  assign in_window   = (search_code >= WINDOW_LOW) && (search_code <= WINDOW_HIGH);
  assign search_load = (state == ARM) && (next_state == RUN);
  assign search_run  = (state == RUN) && second;

  // The termination replica is strengthened by more legs as the transmitter's pull-up replica
  // is, so the search runs in the pull-up direction.
  tx_zcal_fsm search (
    .clk      (clk),
    .rst_n    (rst_n),
    .load     (search_load),
    .run      (search_run),
    .pd_search(1'b0),
    .cmp_out  (cmp_out),
    .code     (search_code),
    .busy     (search_busy),
    .done     (search_done),
    .timeout  (search_timeout)
  );

  // Pick the next state
  always_comb begin
    next_state = state;
    if (start)
      next_state = ARM;
    else
      case (state)
        ARM:
          if (count <= 4'd1)
            next_state = RUN;
        RUN:
          if (search_done)
            next_state = HOLD;
        default:
          next_state = state;
      endcase
  end

  // Hold each search code for two clocks
  // The decision comes from the second strobe, 1.5 clocks after the step, as in the
  // transmitter's bring-up, so that the replica's top and vhalf have settled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      second <= 1'b0;
    else
      second <= (state == RUN) && (next_state == RUN) && !second;
  end

  // Update state, count, code and flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= 4'd0;
      code         <= DEFAULT_CODE;
      done         <= 1'b0;
      timeout      <= 1'b0;
      window_error <= 1'b0;
    end else begin
      state <= next_state;

      if (start || next_state != state)
        count <= 4'(ARM_CLOCKS);
      else if (count != 4'd0)
        count <= count - 4'd1;

      if (start) begin
        code         <= DEFAULT_CODE;
        done         <= 1'b0;
        timeout      <= 1'b0;
        window_error <= 1'b0;
      end else if (state == RUN && next_state == HOLD) begin
        // Keep the default code after a time-out or a code outside the window
        if (!search_timeout && in_window)
          code <= search_code;
        timeout      <= search_timeout;
        window_error <= !search_timeout && !in_window;
        done         <= 1'b1;
      end
    end
  end

  // Decode the analog controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rep_en   <= 1'b0;
      cmp_en   <= 1'b0;
      cmp_gate <= 1'b0;
    end else begin
      rep_en   <= next_state == ARM || next_state == RUN;
      cmp_en   <= next_state == ARM || next_state == RUN;
      cmp_gate <= next_state == ARM || next_state == RUN;
    end
  end

  // Gate the comparator clock
  // The gate changes just after the rising edge of clk, while the inverted clock is low.
  assign cmp_clk  = ~clk & cmp_gate;
  assign rep_code = (state == RUN) ? search_code : code;
  assign busy     = (state == ARM) || (state == RUN);

endmodule
