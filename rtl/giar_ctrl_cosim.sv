`timescale 1ns / 1ps

// d_cosim reorders separate ports, so every pin travels in one vector each way. The transistor
// benches decode the raw readout themselves, so the combiner's registers are tied to zero here.
module giar_ctrl_cosim #(
  parameter int STARTUP_CONVERSIONS = 1
) (
  input  logic [10:0] pins_in,
  output logic [19:0] pins_out
);

  logic rst_n, en, bit_in, clk;
  logic [6:0] therm;
  logic [5:0] cycle;
  logic c0, chan, bit_q, valid;
  logic [6:0] therm_q;
  logic [2:0] code;
  logic [63:0] raw;

  assign {rst_n, en, bit_in, therm, clk} = pins_in;
  assign pins_out = {c0, valid, chan, bit_q, therm_q, code, cycle};

  giar_ctrl #(.STARTUP_CONVERSIONS(STARTUP_CONVERSIONS)) control (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .bit_in(bit_in),
    .therm(therm),
    .cycle(cycle),
    .c0(c0),
    .chan(chan),
    .bit_q(bit_q),
    .therm_q(therm_q),
    .raw(raw),
    .code(code),
    .valid(valid),
    .taps('0),
    .levels('0),
    .result(),
    .result_valid()
  );

endmodule
