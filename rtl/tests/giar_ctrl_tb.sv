`timescale 1ns / 1ps

module giar_ctrl_tb;

  parameter int STARTUP = 1;
  parameter int SEED = 1;

  localparam real PERIOD = 500.0;
  // the controller's clock lags the macro's CLK by its routed delay
  localparam real SKEW = 0.8;
  localparam int MAX_CONVERSIONS = 200;

  logic clk_macro = 1'b0;
  logic clk;
  logic rst_n;
  logic en = 1'b0;
  logic bit_in = 1'b0;
  logic [6:0] therm = '0;

  logic [5:0] cycle;
  logic c0, chan, bit_q, valid;
  logic [6:0] therm_q;
  logic [63:0] raw;
  logic [2:0] code;
  logic [19:0] pins_out;
  logic [63:0][15:0] taps;
  logic [7:0][15:0] levels;
  logic signed [15:0] result;
  logic result_valid;

  always #(PERIOD / 2) clk_macro = ~clk_macro;
  assign #(SKEW) clk = clk_macro;

  giar_ctrl #(.STARTUP_CONVERSIONS(STARTUP)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .bit_in(bit_in), .therm(therm),
    .cycle(cycle), .c0(c0), .chan(chan), .bit_q(bit_q), .therm_q(therm_q),
    .raw(raw), .code(code), .valid(valid),
    .taps(taps), .levels(levels), .result(result), .result_valid(result_valid)
  );

  giar_ctrl_cosim #(.STARTUP_CONVERSIONS(STARTUP)) wrapper (
    .pins_in({rst_n, en, bit_in, therm, clk}),
    .pins_out(pins_out)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int results = 0;
  int combined_results = 0;
  int saturated = 0;
  int seed = SEED;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s", $realtime, what);
  endtask

  function automatic int ones(input logic [6:0] value);
    int count = 0;
    for (int i = 0; i < 7; i++)
      count += value[i];
    return count;
  endfunction

  // combiner reference
  function automatic logic signed [15:0] combined(input logic [63:0] bits, input int level);
    longint total = 0;
    for (int n = 0; n < 64; n++)
      total += bits[n] ? longint'($signed(taps[n])) : -longint'($signed(taps[n]));
    total = (total + longint'($signed(levels[level])) + 4) >>> 3;
    return total > 32767 ? 16'sd32767 : total < -32768 ? -16'sd32768 : 16'(total);
  endfunction

  task automatic check_known;
    // Icarus 13 gives $isunknown wrong on this 121-bit concatenation, so reduce instead
    if ((^{cycle, c0, chan, bit_q, therm_q, raw, code, valid, pins_out, result, result_valid}) === 1'bx) begin
      unknown_outputs++;
      fail("unknown output");
    end
  endtask

  // macro model
  int conversion = 0;
  int macro_cycle = -1;
  logic [63:0] decisions [0:MAX_CONVERSIONS];
  logic [6:0] patterns [0:MAX_CONVERSIONS];
  realtime start_time [0:MAX_CONVERSIONS];
  int ordinal [0:MAX_CONVERSIONS];
  int interval [0:MAX_CONVERSIONS];

  realtime release_time = 0;

  // enable history
  int en_interval = 0;
  int starts_since_en = 0;
  realtime en_rise = 0;
  logic seen_valid = 1'b0;

  always @(posedge clk_macro) begin
    if (c0 === 1'b1) begin
      if (macro_cycle >= 0 && macro_cycle != 63)
        fail($sformatf("C0 seen after cycle %0d", macro_cycle));
      if (macro_cycle < 0 && $realtime > release_time + 2 * PERIOD)
        fail("first conversion later than the second rise after reset");
      conversion++;
      macro_cycle = 0;
      decisions[conversion] = {$random(seed), $random(seed)};
      patterns[conversion] = $random(seed);
      start_time[conversion] = $realtime;
      if (en)
        starts_since_en++;
      ordinal[conversion] = starts_since_en;
      interval[conversion] = en_interval;
    end else if (macro_cycle >= 0) begin
      macro_cycle++;
    end
  end

  // BIT changes anywhere in its window after the fall
  int bit_cycle, bit_conversion, bit_delay;

  always @(negedge clk_macro) begin
    bit_cycle = macro_cycle;
    bit_conversion = conversion;
    bit_delay = 3 + {$random(seed)} % 240;
    #(bit_delay);
    if (bit_conversion > 0 && bit_cycle >= 0 && bit_cycle < 64)
      bit_in = decisions[bit_conversion][bit_cycle];
    else
      bit_in = $random(seed);
  end

  // THERM is unsettled for a while after the flash strobe
  int flash_conversion, flash_settle;

  always @(negedge clk_macro) begin
    if (macro_cycle == 0) begin
      flash_conversion = conversion - 1;
      flash_settle = 2 + {$random(seed)} % 40;
      therm = $random(seed);
      #(flash_settle);
      therm = flash_conversion > 0 ? patterns[flash_conversion] : $random(seed);
    end
  end

  // sampled outputs
  logic valid_before = 1'b0;
  int valid_conversion = 0;

  int k;
  logic expected;

  always @(posedge clk) begin
    #1;
    check_known();
    if (rst_n && macro_cycle >= 0) begin
      if (cycle !== macro_cycle[5:0])
        fail($sformatf("cycle %0d, macro in cycle %0d", cycle, macro_cycle));
      if (chan !== (macro_cycle == 0))
        fail("chan not high exactly in cycle 0");
      if (bit_q !== bit_in)
        fail("bit_q is not the BIT at the edge");
      if (wrapper.pins_out !== {c0, valid, chan, bit_q, therm_q, code, cycle})
        fail("cosim wrapper disagrees with the controller");

      k = conversion - 1;
      expected = macro_cycle == 1 && k > 0 && en && interval[k] == en_interval && ordinal[k] >= STARTUP + 1;
      if (valid !== expected)
        fail($sformatf("valid %b, expected %b (conversion %0d, ordinal %0d)", valid, expected, k, k > 0 ? ordinal[k] : -1));
      if (valid) begin
        results++;
        seen_valid = 1'b1;
        if (raw !== decisions[k])
          fail($sformatf("raw %h, expected %h", raw, decisions[k]));
        if (therm_q !== patterns[k])
          fail("therm_q is not the strobed THERM");
        if (code !== ones(patterns[k]))
          fail($sformatf("code %0d for THERM %b", code, patterns[k]));
        if (start_time[k] < en_rise + STARTUP * 64 * PERIOD)
          fail("valid result from a conversion begun too soon after en");
      end
    end
    if (rst_n && result_valid !== valid_before)
      fail("result_valid is not valid delayed by one clock");
    if (rst_n && result_valid && result !== combined(decisions[valid_conversion], ones(patterns[valid_conversion])))
      fail($sformatf("result %0d, expected %0d", result, combined(decisions[valid_conversion], ones(patterns[valid_conversion]))));
    if (rst_n && result_valid) begin
      combined_results++;
      if (result == 16'sd32767 || result == -16'sd32768)
        saturated++;
    end
    if (valid && valid_before)
      fail("valid longer than one clock");
    valid_before = valid;
    if (valid)
      valid_conversion = conversion - 1;
    if (en && !seen_valid && $realtime > en_rise + (64 * (STARTUP + 2) + 1) * PERIOD + 10) begin
      fail("no valid result in time after en");
      seen_valid = 1'b1;
    end
  end

  // C0 moves only on the falling edge, and reads the cycle counter
  realtime last_fall = -1.0;

  always @(negedge clk) begin
    last_fall = $realtime;
    #1;
    check_known();
    if (rst_n && c0 !== (cycle == 6'd63))
      fail("c0 is not high exactly in cycle 0");
  end

  always @(c0)
    if (rst_n && $realtime - last_fall > 0.5)
      fail("c0 changed away from a falling edge");

  task automatic count_from_enable();
    en_rise = $realtime;
    en_interval++;
    starts_since_en = 0;
    seen_valid = 1'b0;
  endtask

  task automatic enable(input logic level);
    en = level;
    if (level)
      count_from_enable();
  endtask

  task automatic reset_pulse(input realtime width);
    rst_n = 1'b0;
    macro_cycle = -1;
    #1 check_known();
    #(width - 1);
    rst_n = 1'b1;
    release_time = $realtime;
    if (en)
      count_from_enable();
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_macro);
  endtask

  int first;

  // Full-range taps and levels, so that the sum saturates in some conversions and every
  // rounding case occurs.
  initial begin
    for (int n = 0; n < 64; n++)
      taps[n] = $random(seed);
    for (int c = 0; c < 8; c++)
      levels[c] = $random(seed);
  end

  initial begin
    #1 rst_n = 1'b0;
    #4 check_known();

    // enabled out of reset
    en = 1'b1;
    #(3 * PERIOD + 37);
    reset_pulse(1.0);
    wait_cycles(8 * 64 + 20);

    // disabled in cycle 0, so the result that is due next must not be valid
    @(posedge chan);
    #300 enable(1'b0);
    wait_cycles(10);
    #17 enable(1'b1);
    wait_cycles(4 * 64);

    // disabled in mid-conversion, enabled again at another phase
    #113 enable(1'b0);
    wait_cycles(100);
    #71 enable(1'b1);
    wait_cycles(5 * 64);

    // one sample, then off
    #29 enable(1'b0);
    wait_cycles(150);
    #211 enable(1'b1);
    first = results;
    @(posedge valid);
    #(PERIOD / 3) enable(1'b0);
    if (results != first + 1)
      fail("the single-sample run gave no checked result");
    wait_cycles(200);

    // reset in mid-conversion while enabled
    enable(1'b1);
    wait_cycles(90);
    #131 reset_pulse(777.0);
    wait_cycles(6 * 64);

    $display("results = %0d", results);
    $display("combined_results = %0d", combined_results);
    $display("saturated_results = %0d", saturated);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
