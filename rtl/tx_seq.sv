// Bring-up sequencer

module tx_seq #(
  parameter int ARM_CLOCKS = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic [7:0] settle,
  input  logic [5:0] hs_settle,
  input  logic       override,
  input  logic [1:0] power,
  input  logic       cmp_out,
  output logic       vreg_en,
  output logic       bleed,
  output logic       rep_en,
  output logic       cmp_en,
  output logic       cmp_clk,
  output logic       sel_pd,
  output logic [5:0] rpu,
  output logic [5:0] rpd,
  output logic [5:0] code_pu,
  output logic [5:0] code_pd,
  output logic       hs_en,
  output logic       idle,
  output logic       park,
  output logic       parked,
  output logic [4:0] status
);

  localparam logic [5:0] DEFAULT_CODE = 6'd48;
  localparam logic [5:0] WINDOW_LOW   = 6'd36;
  localparam logic [5:0] WINDOW_HIGH  = 6'd60;
  localparam logic [1:0] POWER_SLEEP  = 2'd2;

  // Keep high speed for three words after a park request
  // The last data word and two idle words leave ser8 before hs_en drops. The serializer and
  // multiplexer lag ser8 by about 4 ns at 2.4 Gb/s, under one word clock at every rate, so the
  // pads carry the data word and the first idle word whole before park cuts the second.
  localparam logic [9:0] LEAVE_CLOCKS = 10'd3;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    PU_ARM,
    PU_RUN,
    PD_ARM,
    PD_RUN,
    HS_WAIT,
    READY,
    FAIL,
    LEAVE,
    STANDBY,
    SLEEP,
    WAKE
  } state_t;

  state_t     state;
  state_t     next_state;
  logic [9:0] count;
  logic       cmp_gate;
  logic       done;
  logic       pu_timeout;
  logic       pd_timeout;
  logic       window_error;
  logic       live;
  logic       second;
  logic       to_sleep;
  logic       parking;

  logic [5:0] search_code;
  logic       search_busy;
  logic       search_done;
  logic       search_timeout;
  logic       search_load;
  logic       search_run;
  logic       searching;
  logic       in_window;
  logic       search_next;
  logic       pd_next;

  assign search_next = (next_state == PU_ARM) || (next_state == PU_RUN) || pd_next;
  assign pd_next     = (next_state == PD_ARM) || (next_state == PD_RUN);
  // Keep the pads parked through a wake until hs_en rises
  assign parking     = (next_state == STANDBY) || (next_state == SLEEP) || (next_state == WAKE);
  assign in_window   = (search_code >= WINDOW_LOW) && (search_code <= WINDOW_HIGH);
  assign searching   = (state == PU_RUN) || (state == PD_RUN);
  assign search_run  = searching && second;
  assign search_load = (state == SETTLE && next_state == PU_ARM) ||
                       (state == PU_RUN && next_state == PD_ARM);

  tx_zcal_fsm search (
    .clk      (clk),
    .rst_n    (rst_n),
    .load     (search_load),
    .run      (search_run),
    .pd_search(state == PD_RUN),
    .cmp_out  (cmp_out),
    .code     (search_code),
    .busy     (search_busy),
    .done     (search_done),
    .timeout  (search_timeout)
  );

  // Pick the next state
  always_comb begin
    next_state = state;
    if (restart)
      next_state = SETTLE;
    else
      case (state)
        SETTLE:
          if (count <= 10'd1) begin
            if (override)
              next_state = HS_WAIT;
            else
              next_state = PU_ARM;
          end
        PU_ARM:
          if (count <= 10'd1)
            next_state = PU_RUN;
        PD_ARM:
          if (count <= 10'd1)
            next_state = PD_RUN;
        PU_RUN:
          if (search_done) begin
            if (search_timeout || !in_window)
              next_state = FAIL;
            else
              next_state = PD_ARM;
          end
        PD_RUN:
          if (search_done) begin
            if (search_timeout || !in_window)
              next_state = FAIL;
            else
              next_state = HS_WAIT;
          end
        HS_WAIT:
          if (count <= 10'd1)
            next_state = READY;
        READY:
          if (power != 2'd0)
            next_state = LEAVE;
        LEAVE:
          if (count <= 10'd1) begin
            if (to_sleep)
              next_state = SLEEP;
            else
              next_state = STANDBY;
          end
        STANDBY:
          if (power == 2'd0)
            next_state = HS_WAIT;
        SLEEP:
          if (power == 2'd0)
            next_state = WAKE;
        WAKE:
          if (count <= 10'd1)
            next_state = HS_WAIT;
        default:
          next_state = state;
      endcase
  end

  // Hold each search code for two word clocks
  // The decision is taken from the second strobe, 1.5 word clocks after the code step. Half a word
  // clock after the step, the comparator's preamplifier and vhalf still carry about half of the
  // previous code's input, which held both codes one or two steps past the crossing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      second <= 1'b0;
    else
      second <= searching && (next_state == state) && !second;
  end

  // Update state, count and flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= 10'd0;
      to_sleep     <= 1'b0;
      code_pu      <= DEFAULT_CODE;
      code_pd      <= DEFAULT_CODE;
      done         <= 1'b0;
      pu_timeout   <= 1'b0;
      pd_timeout   <= 1'b0;
      window_error <= 1'b0;
    end else begin
      state <= next_state;

      if (state == READY && next_state == LEAVE)
        to_sleep <= power == POWER_SLEEP;

      if (restart || next_state != state)
        case (next_state)
          SETTLE:  count <= {settle, 2'b00};
          WAKE:    count <= {settle, 2'b00};
          HS_WAIT: count <= {4'd0, hs_settle};
          LEAVE:   count <= LEAVE_CLOCKS;
          default: count <= ARM_CLOCKS[9:0];
        endcase
      else if (count != 10'd0)
        count <= count - 10'd1;

      if (restart) begin
        code_pu      <= DEFAULT_CODE;
        code_pd      <= DEFAULT_CODE;
        done         <= 1'b0;
        pu_timeout   <= 1'b0;
        pd_timeout   <= 1'b0;
        window_error <= 1'b0;
      end else begin
        if (state == PU_RUN && next_state == PD_ARM)
          code_pu <= search_code;
        if (state == PD_RUN && next_state == HS_WAIT)
          code_pd <= search_code;

        if (searching && next_state == FAIL) begin
          code_pu      <= DEFAULT_CODE;
          code_pd      <= DEFAULT_CODE;
          pu_timeout   <= (state == PU_RUN) && search_timeout;
          pd_timeout   <= (state == PD_RUN) && search_timeout;
          window_error <= !search_timeout && !in_window;
        end

        if (next_state == HS_WAIT || next_state == FAIL)
          done <= 1'b1;
      end
    end
  end

  // Decode analog controls
  // Every control is a flop decoded from the next state, so the gate of cmp_clk never glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vreg_en  <= 1'b0;
      bleed    <= 1'b0;
      rep_en   <= 1'b0;
      cmp_en   <= 1'b0;
      cmp_gate <= 1'b0;
      sel_pd   <= 1'b0;
      hs_en    <= 1'b0;
      idle     <= 1'b0;
      live     <= 1'b0;
      park     <= 1'b0;
      parked   <= 1'b0;
    end else begin
      vreg_en  <= next_state != IDLE && next_state != SLEEP;
      bleed    <= next_state == SETTLE || next_state == SLEEP || next_state == WAKE;
      rep_en   <= search_next;
      cmp_en   <= search_next;
      cmp_gate <= search_next;
      sel_pd   <= pd_next;
      hs_en    <= next_state == HS_WAIT || next_state == READY || next_state == LEAVE;
      idle     <= next_state == HS_WAIT || next_state == LEAVE || parking;
      live     <= next_state == READY;
      park     <= parking;
      parked   <= (next_state == STANDBY || next_state == SLEEP) && next_state == state;
    end
  end

  // Gate the comparator clock
  // The gate changes just after the rising edge of clk, while the inverted clock is low.
  assign cmp_clk = ~clk & cmp_gate;

  // Select replica codes
  assign rpu = (state == PU_ARM || state == PU_RUN) ? search_code : code_pu;
  assign rpd = (state == PD_ARM || state == PD_RUN) ? search_code : code_pd;

  assign status = {live, window_error, pd_timeout, pu_timeout, done};

endmodule
