`timescale 1ns / 1ps

module giar_model_tb;

  localparam real PERIOD = 500.0;
  localparam real RELEASE = 100.0;
  // giar_ctrl starts its first conversion at the second rise after reset
  localparam real FIRST_CYCLE0 = 750.0;
  localparam real SINE_STEP = 10.0;

  logic clk_macro = 1'b0;
  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  real u = 0.0;

  logic bit_out;
  logic [6:0] therm;
  logic [5:0] cycle;
  logic c0, chan, bit_q, valid, result_valid;
  logic [6:0] therm_q;
  logic [63:0] raw;
  logic [2:0] code;
  logic [63:0][15:0] taps = '0;
  logic [7:0][15:0] levels = '0;
  logic signed [15:0] result;

  // the controller's clock lags the macro's CLK by its routed delay
  real skew = 0.8;

  always #(PERIOD / 2) clk_macro = ~clk_macro;
  always @(clk_macro) clk <= #(skew) clk_macro;

  giar_model model (
    .clk(clk_macro), .en(en), .c0(c0), .u(u), .bit_out(bit_out), .therm(therm)
  );

  giar_ctrl control (
    .clk(clk), .rst_n(rst_n), .en(en), .bit_in(bit_out), .therm(therm),
    .cycle(cycle), .c0(c0), .chan(chan), .bit_q(bit_q), .therm_q(therm_q),
    .raw(raw), .code(code), .valid(valid),
    .taps(taps), .levels(levels), .result(result), .result_valid(result_valid)
  );

  // plusargs and schedules
  string path, mode;
  int handle, conversions;
  real values [$];
  real value, amplitude, frequency, phase, origin;
  real enable_times [$];
  int enable_levels [$];
  int level, entry;
  logic configured = 1'b0;

  function automatic int count_ones(input logic [6:0] pattern);
    int count = 0;
    for (int k = 0; k < 7; k++)
      count += pattern[k];
    return count;
  endfunction

  initial begin
    if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
      $fatal(1, "giar_model_tb: no +conversions=N");
    if ($value$plusargs("skew_ps=%d", level))
      skew = level * 1.0e-3;

    // inputs: 'dc' and one value per conversion, or 'sine amplitude frequency phase'
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "giar_model_tb: no +inputs=FILE");
    handle = $fopen(path, "r");
    if (handle == 0 || $fscanf(handle, "%s", mode) != 1)
      $fatal(1, "giar_model_tb: cannot read %s", path);
    if (mode == "dc") begin
      while ($fscanf(handle, "%f", value) == 1)
        values.push_back(value);
      if (!$feof(handle) || values.size() < conversions)
        $fatal(1, "giar_model_tb: %s: need %0d DC values", path, conversions);
      u = values[0];
    end else if (mode == "sine") begin
      if ($fscanf(handle, "%f %f %f", amplitude, frequency, phase) != 3)
        $fatal(1, "giar_model_tb: %s: expected 'sine amplitude frequency phase'", path);
    end else
      $fatal(1, "giar_model_tb: %s: unknown input mode %s", path, mode);
    $fclose(handle);

    // taps then levels, as signed register codes
    if ($value$plusargs("coefficients=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0)
        $fatal(1, "giar_model_tb: cannot read %s", path);
      for (int k = 0; k < 72; k++) begin
        if ($fscanf(handle, "%d", entry) != 1 || entry < -32768 || entry > 32767)
          $fatal(1, "giar_model_tb: %s: need 72 codes of 16 bits", path);
        if (k < 64)
          taps[k] = entry;
        else
          levels[k - 64] = entry;
      end
      $fclose(handle);
    end

    // enable: 'time_ns level' lines, high from the start without them
    if ($value$plusargs("enable=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0)
        $fatal(1, "giar_model_tb: cannot read %s", path);
      while ($fscanf(handle, "%f %d", value, level) == 2) begin
        enable_times.push_back(value);
        enable_levels.push_back(level);
      end
      if (!$feof(handle))
        $fatal(1, "giar_model_tb: %s: expected 'time_ns level' lines", path);
      $fclose(handle);
    end else begin
      enable_times.push_back(0.0);
      enable_levels.push_back(1);
    end
    configured = 1'b1;
  end

  // reset, enable, the sine and the run length
  initial begin
    #1 rst_n = 1'b0;
    #(RELEASE - 1) rst_n = 1'b1;
  end

  initial begin
    wait (configured);
    fork
      for (int k = 0; k < enable_times.size(); k++) begin
        if (enable_times[k] > $realtime)
          #(enable_times[k] - $realtime);
        en = enable_levels[k] != 0;
      end

      // The sine is timed from the cycle-0 fall of the first conversion after the settling one,
      // and updated between the model's events so that it never races them.
      if (mode == "sine") begin
        origin = FIRST_CYCLE0 + 64 * PERIOD + PERIOD / 2;
        #(SINE_STEP / 2);
        forever begin
          u = amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * ($realtime - origin) * 1.0e-9 + phase);
          #(SINE_STEP);
        end
      end

      begin
        #(FIRST_CYCLE0 + conversions * 64 * PERIOD + 3 * PERIOD);
        $display("done %0d", conversions);
        $finish(0);
      end
    join_none
  end

  // DC inputs switch at each chan strobe
  int strobes = 0;

  always @(posedge chan)
    if (mode == "dc") begin
      if (strobes < values.size())
        u = values[strobes];
      strobes++;
    end

  // the model's conversions, as seen on its pins
  int conversion = -1;
  int macro_cycle = 0;
  realtime start = 0.0;
  logic [0:63] decisions;
  logic whole = 1'b0;

  // the conversion that ended at the last cycle-0 rise, printed once the flash has been strobed
  int finished = -1;
  realtime finished_start;
  logic [0:63] finished_decisions;
  logic finished_whole;

  always @(posedge clk_macro) begin
    if (c0 === 1'b1) begin
      finished = conversion;
      finished_start = start;
      finished_decisions = decisions;
      finished_whole = whole && en === 1'b1;
      conversion++;
      macro_cycle = 0;
      start = $realtime;
      whole = en === 1'b1;
    end else
      macro_cycle++;
  end

  always @(negedge clk_macro)
    if (macro_cycle == 0 && finished >= 0) begin
      #1;
      $display("conversion %0d %0.3f %b %0d %.9e %.9e %.9e %0d", finished, finished_start,
               finished_decisions, count_ones(therm), model.residue, model.last_peak_x1,
               model.last_peak_x2, finished_whole && en === 1'b1);
    end

  always @(negedge clk_macro) begin
    #1;
    if (conversion >= 0 && macro_cycle < 64)
      decisions[macro_cycle] = bit_out;
  end

  always @(en) begin
    if (en !== 1'b1)
      whole = 1'b0;
    $display("enable %0.3f %0d", $realtime, en === 1'b1);
  end

  // the controller's outputs
  logic [0:63] readout;

  always @(chan)
    if (rst_n)
      $display("chan %0.3f %0d", $realtime, chan === 1'b1);

  always @(posedge clk) begin
    #1;
    if (rst_n && cycle == 6'd1) begin
      for (int n = 0; n < 64; n++)
        readout[n] = raw[n];
      $display("readout %0d %0.3f %b %0d %0d", conversion - 1, $realtime, readout, code, valid === 1'b1);
    end
    if (rst_n && cycle == 6'd2)
      $display("result %0d %0.3f %0d %0d", conversion - 1, $realtime, result, result_valid === 1'b1);
  end

endmodule
