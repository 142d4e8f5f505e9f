`timescale 1ns / 1ps

module giar_model (
  input  logic       clk,
  input  logic       en,
  input  logic       c0,
  input  real        u,
  output logic       bit_out,
  output logic [6:0] therm
);

  // block parameters, as written by giar/params.py
  localparam int PARAMETERS = 25;
  string names [PARAMETERS] = '{
    "period", "in_gain", "dac_step", "dac_delay", "dac_tau", "leak1", "lag1", "int2_gain",
    "leak2", "lag2", "b", "a1", "a2", "cmp_offset", "sampler_gain", "trip0", "trip1", "trip2",
    "trip3", "trip4", "trip5", "trip6", "noise_in", "noise_x1", "dac_ktc"};

  real period, in_gain, dac_step, dac_delay, dac_tau, leak1, lag1, int2_gain, leak2, lag2;
  real b, a1, a2, cmp_offset, sampler_gain, noise_in, noise_x1, dac_ktc;
  real trip [7];

  // Devices are silent in a transient, so the noise is an estimate: the white densities come
  // from .noise and the DAC's kT/C is added per charge, both applied as a seeded sequence.
  int noise;
  int seed;

  // state vector: the loop's states, then the inputs over one step
  localparam int X1 = 0, X1O = 1, X2 = 2, X2O = 3, CHARGE = 4;
  localparam int U = 5, SLOPE = 6, NOISE_IN = 7, NOISE_X1 = 8;
  localparam int STATES = 5, SIZE = 9;

  // Steps are cut at every clock edge and DAC start and are at most this long, which sets the
  // resolution of the peaks and the bandwidth of the noise.
  localparam real MAX_STEP = 125e-9;
  localparam int CACHED = 4;

  real generator [SIZE][SIZE];
  real state [SIZE];
  real step_length [CACHED];
  real propagator [CACHED][STATES][SIZE];
  int cached = 0;

  real last_time = 0.0;
  real last_input = 0.0;
  logic running = 1'b0;
  logic armed = 1'b0;
  logic decision = 1'b0;
  int cycle = 0;

  // residue held by the sampler, and the conversion's peaks
  real residue = 0.0;
  real peak_x1 = 0.0, peak_x2 = 0.0;
  real last_peak_x1 = 0.0, last_peak_x2 = 0.0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // parameter file
  task automatic read_parameters(input string path);
    real values [PARAMETERS];
    logic [PARAMETERS-1:0] seen;
    string line, name, rest;
    real value;
    int handle, fields, number, index;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "giar_model: cannot open parameter file %s", path);
    seen = '0;
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields != 2 || !finite(value))
        $fatal(1, "giar_model: %s:%0d: expected 'name value', got %s", path, number, line);
      index = -1;
      for (int k = 0; k < PARAMETERS; k++)
        if (names[k] == name)
          index = k;
      if (index < 0)
        $fatal(1, "giar_model: %s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "giar_model: %s:%0d: %s given twice", path, number, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(handle);
    for (int k = 0; k < PARAMETERS; k++)
      if (!seen[k])
        $fatal(1, "giar_model: %s: parameter %s missing", path, names[k]);

    period = values[0];
    in_gain = values[1];
    dac_step = values[2];
    dac_delay = values[3];
    dac_tau = values[4];
    leak1 = values[5];
    lag1 = values[6];
    int2_gain = values[7];
    leak2 = values[8];
    lag2 = values[9];
    b = values[10];
    a1 = values[11];
    a2 = values[12];
    cmp_offset = values[13];
    sampler_gain = values[14];
    for (int k = 0; k < 7; k++)
      trip[k] = values[15 + k];
    noise_in = values[22];
    noise_x1 = values[23];
    dac_ktc = values[24];

    if (!(period > 0.0 && dac_tau > 0.0 && lag1 > 0.0 && lag2 > 0.0))
      $fatal(1, "giar_model: %s: period, dac_tau, lag1 and lag2 must be positive", path);
    if (!(dac_delay > 0.0 && dac_delay < period / 2.0))
      $fatal(1, "giar_model: %s: dac_delay must lie inside the low half of the clock", path);
  endtask

  // loop equations, in the loop model's signs
  task automatic write_generator();
    for (int i = 0; i < SIZE; i++)
      for (int j = 0; j < SIZE; j++)
        generator[i][j] = 0.0;

    // dx1/dt = in_gain (u + n_in) - leak1 x1 - charge / dac_tau
    generator[X1][U] = in_gain;
    generator[X1][NOISE_IN] = in_gain;
    generator[X1][X1] = -leak1;
    generator[X1][CHARGE] = -1.0 / dac_tau;

    // dx1o/dt = (x1 - x1o) / lag1
    generator[X1O][X1] = 1.0 / lag1;
    generator[X1O][X1O] = -1.0 / lag1;

    // dx2/dt = int2_gain (x1o + n_x1) - leak2 x2
    generator[X2][X1O] = int2_gain;
    generator[X2][NOISE_X1] = int2_gain;
    generator[X2][X2] = -leak2;

    // dx2o/dt = (x2 - x2o) / lag2
    generator[X2O][X2] = 1.0 / lag2;
    generator[X2O][X2O] = -1.0 / lag2;

    // the DAC charge not yet delivered decays with dac_tau
    generator[CHARGE][CHARGE] = -1.0 / dac_tau;

    // the input moves linearly over a step
    generator[U][SLOPE] = 1.0;
  endtask

  // The loop is linear between events and its input moves linearly over a step, so a step of
  // length h is exp(generator h) and exact whatever h is. It is formed by scaling and squaring a
  // Taylor series and kept for the few step lengths that the clock gives.
  real term [SIZE][SIZE], sum [SIZE][SIZE], product [SIZE][SIZE];

  function automatic int propagator_for(input real h);
    real norm, row, scale;
    int squarings, slot;

    for (int k = 0; k < cached && k < CACHED; k++)
      if (magnitude(step_length[k] - h) <= 1.0e-9 * h)
        return k;

    norm = 0.0;
    for (int i = 0; i < SIZE; i++) begin
      row = 0.0;
      for (int j = 0; j < SIZE; j++)
        row += magnitude(generator[i][j]) * h;
      if (row > norm)
        norm = row;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end
    scale = h / (2.0 ** squarings);

    for (int i = 0; i < SIZE; i++)
      for (int j = 0; j < SIZE; j++) begin
        term[i][j] = i == j ? 1.0 : 0.0;
        sum[i][j] = term[i][j];
      end
    for (int order = 1; order <= 16; order++) begin
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++) begin
          product[i][j] = 0.0;
          for (int k = 0; k < SIZE; k++)
            product[i][j] += term[i][k] * generator[k][j];
        end
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++) begin
          term[i][j] = product[i][j] * scale / order;
          sum[i][j] += term[i][j];
        end
    end
    repeat (squarings) begin
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++) begin
          product[i][j] = 0.0;
          for (int k = 0; k < SIZE; k++)
            product[i][j] += sum[i][k] * sum[k][j];
        end
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++)
          sum[i][j] = product[i][j];
    end

    slot = cached % CACHED;
    cached++;
    step_length[slot] = h;
    for (int i = 0; i < STATES; i++)
      for (int j = 0; j < SIZE; j++)
        propagator[slot][i][j] = sum[i][j];
    return slot;
  endfunction

  // integration from the last event to now
  task automatic advance();
    real now, span, h, slope;
    real next [STATES];
    int steps, slot;

    now = $realtime * 1.0e-9;
    span = now - last_time;
    if (running && span > 0.0) begin
      steps = $rtoi($ceil(span / MAX_STEP - 1.0e-6));
      if (steps < 1)
        steps = 1;
      h = span / steps;
      slot = propagator_for(h);
      slope = (u - last_input) / span;
      for (int n = 0; n < steps; n++) begin
        state[U] = last_input + slope * h * n;
        state[SLOPE] = slope;
        state[NOISE_IN] = noise ? noise_in / $sqrt(2.0 * h) * normal() : 0.0;
        state[NOISE_X1] = noise ? noise_x1 / $sqrt(2.0 * h) * normal() : 0.0;
        for (int i = 0; i < STATES; i++)
          next[i] = propagator[slot][i][X1] * state[X1] + propagator[slot][i][X1O] * state[X1O]
                  + propagator[slot][i][X2] * state[X2] + propagator[slot][i][X2O] * state[X2O]
                  + propagator[slot][i][CHARGE] * state[CHARGE] + propagator[slot][i][U] * state[U]
                  + propagator[slot][i][SLOPE] * state[SLOPE]
                  + propagator[slot][i][NOISE_IN] * state[NOISE_IN]
                  + propagator[slot][i][NOISE_X1] * state[NOISE_X1];
        for (int i = 0; i < STATES; i++)
          state[i] = next[i];
        // inline, because a function call costs more than the step in Icarus
        if (state[X1O] > peak_x1)
          peak_x1 = state[X1O];
        else if (-state[X1O] > peak_x1)
          peak_x1 = -state[X1O];
        if (state[X2O] > peak_x2)
          peak_x2 = state[X2O];
        else if (-state[X2O] > peak_x2)
          peak_x2 = -state[X2O];
      end
    end
    last_time = now;
    last_input = u;
  endtask

  task automatic clear_states();
    for (int i = 0; i < SIZE; i++)
      state[i] = 0.0;
  endtask

  // set-up
  initial begin
    string path;

    bit_out = 1'b0;
    therm = '0;
    clear_states();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "giar_model: no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("noise=%d", noise))
      noise = 0;
    if (noise && !$value$plusargs("seed=%d", seed))
      $fatal(1, "giar_model: +noise=1 needs +seed=N");
    write_generator();
  end

  // enable low holds everything at zero until the next cycle 0
  always @(en)
    if (en !== 1'b1) begin
      advance();
      clear_states();
      running = 1'b0;
      armed = 1'b0;
      residue = 0.0;
      bit_out = 1'b0;
      therm = '0;
    end

  // clock rise: the sampler holds in cycle 0, the comparator decides in cycles 1 to 63
  always @(posedge clk) begin
    advance();
    // DAC charge not delivered by the rise is lost
    state[CHARGE] = 0.0;
    if (en === 1'b1 && c0 === 1'b1) begin
      residue = sampler_gain * state[X2O];
      last_peak_x1 = peak_x1;
      last_peak_x2 = peak_x2;
      clear_states();
      running = 1'b0;
      armed = 1'b1;
      cycle = 0;
    end else if (armed) begin
      cycle++;
      decision = b * u + a1 * state[X1O] + a2 * state[X2O] + cmp_offset >= 0.0;
    end
  end

  // clock fall: the DAC flop takes the decision, and its discharge starts dac_delay later
  always @(negedge clk) begin
    advance();
    if (armed) begin
      // Cycle 0: v[0] on the reset state, then the reset ends and the flash is strobed. The
      // macro decides v[0] late in the high half; the states are zero all through it, so the
      // decision is taken here, on the input at the fall.
      if (cycle == 0) begin
        decision = b * u + cmp_offset >= 0.0;
        running = 1'b1;
        peak_x1 = 0.0;
        peak_x2 = 0.0;
        for (int k = 0; k < 7; k++)
          therm[k] = residue > trip[k];
      end
      bit_out = decision;

      #(dac_delay * 1.0e9);
      advance();
      if (armed)
        state[CHARGE] = (bit_out ? dac_step : -dac_step) * (1.0 + (noise ? dac_ktc * normal() : 0.0));
    end
  end

endmodule
