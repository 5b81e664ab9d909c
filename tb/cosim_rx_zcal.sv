// Receiver calibration wrapper for d_cosim

`timescale 1ps/1ps
`include "cosim_defs.svh"

`ifndef POR_CLOCKS
`define POR_CLOCKS 4
`endif
`ifndef STEPS
`define STEPS 4
`endif
`ifndef HOLD
`define HOLD 3
`endif

module cosim_rx_zcal (
  input  logic [1:0]  din,
  output logic [21:0] dout_0
);

  logic wclk;
  logic cmp_out;

  assign wclk    = din[0];
  assign cmp_out = din[1];

  // Power-on reset
  logic [3:0] por_count = 4'd0;
  logic       rst_n;

  always @(posedge wclk)
    if (por_count != 4'(`POR_CLOCKS))
      por_count <= por_count + 4'd1;

  assign rst_n = por_count == 4'(`POR_CLOCKS);

  // Calibration logic
  logic       start;
  logic       rep_en;
  logic       cmp_en;
  logic       cmp_clk;
  logic [5:0] rep_code;
  logic [5:0] code;
  logic       done;
  logic       timeout;
  logic       window_error;

  rx_zcal zcal (
    .clk         (wclk),
    .rst_n       (rst_n),
    .start       (start),
    .cmp_out     (cmp_out),
    .rep_en      (rep_en),
    .cmp_en      (cmp_en),
    .cmp_clk     (cmp_clk),
    .rep_code    (rep_code),
    .code        (code),
    .busy        (),
    .done        (done),
    .timeout     (timeout),
    .window_error(window_error)
  );

  // Measurement steps after the calibration
  // The bench reads step as the common mode (bit 1) and the polarity (bit 0) of its sources on rxp
  // and rxn, so each step holds one side high and the other low at one common mode.
  typedef enum logic [1:0] {START, WAIT, MEASURE, FINISHED} phase_t;

  phase_t     phase;
  logic [1:0] step;
  logic [6:0] hold;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= START;
      step  <= 2'd0;
      hold  <= 7'd0;
    end else
      case (phase)
        START:
          phase <= WAIT;
        WAIT:
          if (done) begin
            phase <= MEASURE;
            step  <= 2'd0;
            hold  <= 7'(`HOLD);
          end
        MEASURE:
          if (hold > 7'd1)
            hold <= hold - 7'd1;
          else if (3'(step) + 3'd1 < 3'(`STEPS)) begin
            step <= step + 2'd1;
            hold <= 7'(`HOLD);
          end else
            phase <= FINISHED;
        default:
          phase <= FINISHED;
      endcase
  end

  assign start = phase == START;

  logic measuring;
  logic finished;

  assign measuring = phase == MEASURE;
  assign finished  = phase == FINISHED;

  // Pack the output vector
  // Unknown bits are sent as 0, because d_cosim stalls ngspice on an unknown output.
  logic [21:0] raw;

  assign raw = {finished, measuring, step, window_error, timeout, done, code, rep_code, cmp_clk, cmp_en,
                rep_en};

  always_comb
    for (int i = 0; i < 22; i++)
      dout_0[i] = raw[i] === 1'b1;

endmodule
