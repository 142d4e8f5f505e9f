`timescale 1ns / 1ps

module giar_ctrl #(
  parameter int STARTUP_CONVERSIONS = 1,
  parameter int TAP_BITS = 16,
  parameter int LEVEL_BITS = 16,
  parameter int RESULT_BITS = 16,
  parameter int FRACTION_BITS = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        bit_in,
  input  logic [6:0]  therm,
  output logic [5:0]  cycle,
  output logic        c0,
  output logic        chan,
  output logic        bit_q,
  output logic [6:0]  therm_q,
  output logic [63:0] raw,
  output logic [2:0]  code,
  output logic        valid,
  input  logic [63:0][TAP_BITS-1:0] taps,
  input  logic [7:0][LEVEL_BITS-1:0] levels,
  output logic signed [RESULT_BITS-1:0] result,
  output logic        result_valid
);

  // starts seen with en high: the start-up conversions, the converted one and the next
  localparam int READY = STARTUP_CONVERSIONS + 2;
  localparam int COUNT_WIDTH = $clog2(READY + 1);

  // Reset lands two cycles before the end, so that C0 rises at the next fall and the first
  // conversion starts at the second rise. Cycle 63 is too late, because C0 would be missing.
  localparam logic [5:0] RESET_CYCLE = 6'd62;

  logic [63:0] stream;
  logic [COUNT_WIDTH-1:0] starts;
  logic last_cycle;
  logic first_cycle;

  assign last_cycle = cycle == 6'd63;
  assign first_cycle = cycle == 6'd0;

  function automatic logic [2:0] ones(input logic [6:0] value);
    logic [2:0] count;
    count = '0;
    for (int i = 0; i < 7; i++)
      count = count + value[i];
    return count;
  endfunction

  // cycle counter and bit sampling
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= RESET_CYCLE;
      chan <= 1'b0;
      bit_q <= 1'b0;
      stream <= '0;
    end else begin
      cycle <= cycle + 6'd1;
      chan <= last_cycle;
      bit_q <= bit_in;
      stream <= {bit_in, stream[63:1]};
    end

  // start-up count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      starts <= '0;
    else if (!en)
      starts <= '0;
    else if (last_cycle && starts != COUNT_WIDTH'(READY))
      starts <= starts + 1'b1;

  // The edge that starts cycle 1 sees the finished bitstream (v[0] in raw[0]) and
  // the flash code of the same conversion, strobed at the fall in cycle 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      raw <= '0;
      therm_q <= '0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      valid <= first_cycle && en && starts == COUNT_WIDTH'(READY);
      if (first_cycle) begin
        raw <= stream;
        therm_q <= therm;
        code <= ones(therm);
      end
    end

  // FIR combiner
  // The edge in cycle n samples v[n], so tap n is added there and v[0] restarts the sum. The
  // result and result_valid follow raw, code and valid by one clock, because the level is taken
  // from the registered code.
  localparam int SUM_BITS = (TAP_BITS > LEVEL_BITS ? TAP_BITS : LEVEL_BITS) + 8;
  localparam logic signed [SUM_BITS-1:0] HALF_STEP = SUM_BITS'(1) <<< (FRACTION_BITS - 1);
  localparam logic signed [SUM_BITS-1:0] HIGHEST = SUM_BITS'(2 ** (RESULT_BITS - 1) - 1);
  localparam logic signed [SUM_BITS-1:0] LOWEST = -HIGHEST - SUM_BITS'(1);

  logic signed [SUM_BITS-1:0] tap, term, sum, total, level, rounded;

  assign tap = $signed(taps[cycle]);
  assign term = bit_in ? tap : -tap;
  assign level = $signed(levels[code]);
  assign rounded = (total + level + HALF_STEP) >>> FRACTION_BITS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum <= '0;
      total <= '0;
      result <= '0;
      result_valid <= 1'b0;
    end else begin
      sum <= first_cycle ? term : sum + term;
      if (first_cycle)
        total <= sum;
      if (cycle == 6'd1)
        result <= rounded > HIGHEST ? HIGHEST[RESULT_BITS-1:0]
                : rounded < LOWEST ? LOWEST[RESULT_BITS-1:0] : rounded[RESULT_BITS-1:0];
      result_valid <= valid;
    end

  // c0 on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      c0 <= 1'b0;
    else
      c0 <= last_cycle;

endmodule
