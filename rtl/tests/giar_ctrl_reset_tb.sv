`timescale 1ns / 1ps

module giar_ctrl_reset_tb;

  localparam real PERIOD = 500.0;
  localparam int CHECKED_CYCLES = 200;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic bit_in;
  logic [6:0] therm;
  logic [63:0][15:0] taps;
  logic [7:0][15:0] levels;

  logic [5:0] cycle;
  logic c0, chan, bit_q, valid, result_valid;
  logic [6:0] therm_q;
  logic [63:0] raw;
  logic [2:0] code;
  logic signed [15:0] result;

  always #(PERIOD / 2) clk = ~clk;

  giar_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .bit_in(bit_in), .therm(therm),
    .cycle(cycle), .c0(c0), .chan(chan), .bit_q(bit_q), .therm_q(therm_q),
    .raw(raw), .code(code), .valid(valid),
    .taps(taps), .levels(levels), .result(result), .result_valid(result_valid)
  );

  int seed = 11;
  int checks = 0;
  int unknown_outputs = 0;
  logic checking = 1'b0;

  // Icarus 13 gives $isunknown wrong on wide concatenations, so reduce instead
  task automatic check(input string when);
    checks++;
    if ((^{cycle, c0, chan, bit_q, therm_q, raw, code, valid, result, result_valid}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output at %0.1f ns, %s: cycle %b c0 %b chan %b bit_q %b therm_q %b code %b valid %b result %b result_valid %b",
                 $realtime, when, cycle, c0, chan, bit_q, therm_q, code, valid, result, result_valid);
    end
  endtask

  // inputs move after every edge, away from it
  always @(clk) begin
    #37;
    bit_in = $random(seed);
    therm = $random(seed);
  end

  always @(clk) begin
    #1;
    if (checking)
      check(clk ? "after a rise" : "after a fall");
  end

  task automatic release_and_check(input realtime after);
    #(after);
    rst_n = 1'b1;
    #1 check("at release");
    checking = 1'b1;
    repeat (CHECKED_CYCLES) @(posedge clk);
    checking = 1'b0;
  endtask

  initial begin
    // every input unknown at first, then reset with the inputs driven
    #1 rst_n = 1'b0;
    #2 check("in reset");
    en = 1'b1;
    bit_in = 1'b0;
    therm = '0;
    for (int n = 0; n < 64; n++)
      taps[n] = $random(seed);
    for (int c = 0; c < 8; c++)
      levels[c] = $random(seed);
    repeat (3) @(posedge clk);
    release_and_check(121);

    // reset in mid-conversion, released just after a fall
    #(3 * PERIOD + 77) rst_n = 1'b0;
    @(negedge clk);
    release_and_check(2);

    // reset with enable low, then enable raised mid-conversion
    en = 1'b0;
    #(PERIOD / 3) rst_n = 1'b0;
    @(posedge clk);
    fork
      release_and_check(200);
      #(40 * PERIOD + 91) en = 1'b1;
    join

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
