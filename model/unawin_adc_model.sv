// ------------------------------------------------------------------------------------------------
// unawin_adc_model.sv        real-number model of the analog array
// ------------------------------------------------------------------------------------------------
// The model reads like its equations, with u the selected input (VTEST when TEST is high, else
// VIN) and k = 1 .. 15:
//
//   dVX/dt     = (u - VX) / tau_vx(VX),   tau_vx = (Rsource + Ron(VX)) C(VX, sign(u - VX))
//   dD/dt      = (dVX/dt - D) / tau_drag
//   x_k        = L tanh((VX - threshold_k - lambda_k D) / L)
//   dy_k/dt    = (x_k - y_k) / tau_pre
//   overdrive  = y_k + noise_mv N(0, 1),   at rising edge + t_ap
//   Q_k        = overdrive > 0, after t0 + tau ln(V1 / |overdrive|) (t0 beyond V1)
//
// y_k is preamplifier k's output referred back to VX by its small-signal gain, so tau_pre is its
// own pole with the latch load and L (preamp_limit_mv) the input at which its output limits: a
// steep input leaves the limit late and lags it by less than tau_pre, as the transistors do.
// VX moving drives current through the preamplifiers' input devices into the ladder, and tap k
// follows by lambda_k times VX's slope lagged by tau_drag, lambda_k being one figure for a rising
// VX (D > 0) and another for a falling one. Each comparator takes its input at the aperture delay
// t_ap after the rising edge, while its decision time still counts from the edge. Ron and C are
// tables against VX, interpolated, with one C for a rising VX and another for a falling one. A decision later than the capture edge (the falling edge less
// setup_ns) is captured as a random bit, which the set-reset latch then holds. The StrongARM
// resets while CLK is low and Q holds through it. Each input holds its value between updates.
//
// With dynamics = 0 in the parameters, VX follows the selected input at once and the comparators
// take VX - threshold_k at the clock edge: thresholds, decision law and noise alone, for the
// mismatch draws, whose test-mode sine is slow enough that the dynamics barely act. The dynamic
// figures are then neither needed nor read.
//
// ngspice has no periodic noise analysis and its devices are silent in transient, so noise_mv is
// an estimate from .noise runs of the preamplifier on its ladder tap and of the latch's input
// pair, with kT/C of the VX load added by hand, not a simulated figure.
//
// Every parameter comes from block simulations at one corner and mismatch draw, read at time zero
// from the file named by +params=PATH (one "name = value" a line, # starts a comment). A missing,
// repeated or garbled figure is fatal, and names that the model does not use are ignored.
// +seed=N seeds the noise and the metastable outcomes.

`timescale 1ns / 1ps

module unawin_adc_model (
  input  real         vin,
  input  real         vtest,
  input  logic        test,
  input  logic        clk,
  output logic [14:0] therm
);

  localparam int  SLICES     = 15;
  localparam int  MAX_POINTS = 64;
  localparam real STEP_V     = 0.01;    // largest VX move in one integration step
  localparam int  MAX_STEPS  = 400;
  localparam real GRID_V     = 0.001;   // VX grid of the time constant tables
  localparam int  GRID       = 2000;

  // ==============================================================================================
  // Parameters
  // ==============================================================================================

  real    threshold [1:SLICES];   // V, ladder tap plus slice offset
  real    t0_ns;                  // decision time at large overdrive
  real    tau_ns;                 // regeneration time constant
  real    v1_v;                   // overdrive where t0 + tau ln(V1 / |overdrive|) meets t0
  real    setup_ns;               // capture flop setup before the falling edge
  real    preamp_tau_ns;          // preamplifier pole with its latch load
  real    aperture_ns;            // rising edge to the instant that the latch takes
  real    drag_tau_ns;            // lag of the taps' drag behind VX's slope
  real    drag [0:1][1:SLICES];   // ns, tap rise per VX slope, VX falling and rising
  real    limit_v;                // preamplifier input at which its output limits
  real    noise_v;                // comparator input-referred noise, rms
  real    rsource_vin;            // Ohm, bench source resistance on VIN
  real    rsource_vtest;          // Ohm, bench source resistance on VTEST
  bit     dynamic;                // VX pole, preamplifier pole, aperture and drag in use
  integer seed;

  // VX pole table: VX (V), selected gate's Ron in each mode (Ohm), whole VX node load (fF) while
  // VX rises and while it falls
  localparam int POLE_V = 0, RON_VIN = 1, RON_VTEST = 2, CVX_RISE = 3, CVX_FALL = 4, COLUMNS = 5;
  real pole [0:COLUMNS-1][1:MAX_POINTS];
  int  points;

  // file
  localparam int T0 = 0, TAU = 1, V1 = 2, SETUP = 3, NOISE = 4, RSOURCE_VIN = 5, RSOURCE_VTEST = 6;
  localparam int PREAMP_TAU = 7, APERTURE = 8, DRAG_TAU = 9, LIMIT = 10, DYNAMICS = 11;
  localparam int SCALARS = 12;
  real scalar         [0:SCALARS-1];
  bit  scalar_seen    [0:SCALARS-1];
  bit  threshold_seen [1:SLICES];
  bit  drag_seen      [0:1][1:SLICES];
  bit  pole_seen      [0:COLUMNS-1][1:MAX_POINTS];

  function automatic int scalar_index(input string name);
    if (name == "t0_ns")             return T0;
    if (name == "tau_ns")            return TAU;
    if (name == "v1_mv")             return V1;
    if (name == "setup_ns")          return SETUP;
    if (name == "noise_mv")          return NOISE;
    if (name == "rsource_vin_ohm")   return RSOURCE_VIN;
    if (name == "rsource_vtest_ohm") return RSOURCE_VTEST;
    if (name == "preamp_tau_ns")     return PREAMP_TAU;
    if (name == "aperture_ns")       return APERTURE;
    if (name == "tap_drag_tau_ns")   return DRAG_TAU;
    if (name == "preamp_limit_mv")   return LIMIT;
    if (name == "dynamics")          return DYNAMICS;
    return -1;
  endfunction

  function automatic string scalar_name(input int index);
    case (index)
      T0:            return "t0_ns";
      TAU:           return "tau_ns";
      V1:            return "v1_mv";
      SETUP:         return "setup_ns";
      NOISE:         return "noise_mv";
      RSOURCE_VIN:   return "rsource_vin_ohm";
      RSOURCE_VTEST: return "rsource_vtest_ohm";
      PREAMP_TAU:    return "preamp_tau_ns";
      APERTURE:      return "aperture_ns";
      DRAG_TAU:      return "tap_drag_tau_ns";
      LIMIT:         return "preamp_limit_mv";
      default:       return "dynamics";
    endcase
  endfunction

  // Row of a name such as cvx_rise_ff_3, or -1 when the name is not one of the column's.
  function automatic int row_of(input string name, input string column);
    int    row;
    string tail;
    if (name.len() <= column.len() + 1) return -1;
    if (name.substr(0, column.len()) != {column, "_"}) return -1;
    tail = name.substr(column.len() + 1, name.len() - 1);
    if ($sscanf(tail, "%d", row) != 1) return -1;
    return (name == $sformatf("%s_%0d", column, row)) ? row : -1;
  endfunction

  task automatic pole_entry(input string name, output int column, output int row);
    column = -1;
    row    = row_of(name, "pole_v");
    if (row >= 0) column = POLE_V;
    else begin
      row = row_of(name, "ron_vin_ohm");
      if (row >= 0) column = RON_VIN;
      else begin
        row = row_of(name, "ron_vtest_ohm");
        if (row >= 0) column = RON_VTEST;
        else begin
          row = row_of(name, "cvx_rise_ff");
          if (row >= 0) column = CVX_RISE;
          else begin
            row = row_of(name, "cvx_fall_ff");
            if (row >= 0) column = CVX_FALL;
          end
        end
      end
    end
  endtask

  task automatic read_parameters();
    string  path, line, name, rest;
    real    value;
    integer file, fields, index, row, column, rising, falling;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "unawin_adc_model: no +params=PATH");
    if (!$value$plusargs("seed=%d", seed))   $fatal(1, "unawin_adc_model: no +seed=N");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "unawin_adc_model: cannot open %s", path);

    points = 0;
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s = %f %s", name, value, rest);
      if (fields != 2) $fatal(1, "unawin_adc_model: %s: garbled line: %s", path, line);

      index  = scalar_index(name);
      pole_entry(name, column, row);
      if (index >= 0) begin
        if (scalar_seen[index]) $fatal(1, "unawin_adc_model: %s given twice", name);
        scalar_seen[index] = 1'b1;
        scalar[index] = value;
      end else if (row_of(name, "threshold") >= 0) begin
        index = row_of(name, "threshold");
        if (index < 1 || index > SLICES) $fatal(1, "unawin_adc_model: no slice %0d", index);
        if (threshold_seen[index]) $fatal(1, "unawin_adc_model: %s given twice", name);
        threshold_seen[index] = 1'b1;
        threshold[index] = value;
      end else if (row_of(name, "tap_drag_rise_ns") >= 0 || row_of(name, "tap_drag_fall_ns") >= 0)
      begin
        rising  = row_of(name, "tap_drag_rise_ns");
        falling = row_of(name, "tap_drag_fall_ns");
        index   = (rising >= 0) ? rising : falling;
        rising  = (rising >= 0);
        if (index < 1 || index > SLICES) $fatal(1, "unawin_adc_model: no slice %0d", index);
        if (drag_seen[rising][index]) $fatal(1, "unawin_adc_model: %s given twice", name);
        drag_seen[rising][index] = 1'b1;
        drag[rising][index] = value;
      end else if (column >= 0) begin
        if (row < 1 || row > MAX_POINTS) $fatal(1, "unawin_adc_model: no pole point %0d", row);
        if (pole_seen[column][row]) $fatal(1, "unawin_adc_model: %s given twice", name);
        pole_seen[column][row] = 1'b1;
        pole[column][row] = value;
        if (row > points) points = row;
      end
    end
    $fclose(file);

    // completeness and range
    if (!scalar_seen[DYNAMICS]) $fatal(1, "unawin_adc_model: no dynamics in the parameters");
    if (scalar[DYNAMICS] != 0.0 && scalar[DYNAMICS] != 1.0)
      $fatal(1, "unawin_adc_model: dynamics = %f, not 0 or 1", scalar[DYNAMICS]);
    dynamic = (scalar[DYNAMICS] == 1.0);
    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k] && (dynamic || k <= NOISE))
        $fatal(1, "unawin_adc_model: no %s in the parameters", scalar_name(k));
    for (int k = 1; k <= SLICES; k++)
      if (!threshold_seen[k]) $fatal(1, "unawin_adc_model: no threshold_%0d", k);

    t0_ns    = scalar[T0];
    tau_ns   = scalar[TAU];
    v1_v     = scalar[V1] * 1e-3;
    setup_ns = scalar[SETUP];
    noise_v  = scalar[NOISE] * 1e-3;
    if (!(t0_ns > 0 && tau_ns > 0 && v1_v > 0 && setup_ns >= 0 && noise_v >= 0))
      $fatal(1, "unawin_adc_model: decision or noise figure out of range");
    if (!dynamic) begin
      aperture_ns = 0;
      return;
    end

    for (int k = 1; k <= SLICES; k++) begin
      if (!drag_seen[1][k]) $fatal(1, "unawin_adc_model: no tap_drag_rise_ns_%0d", k);
      if (!drag_seen[0][k]) $fatal(1, "unawin_adc_model: no tap_drag_fall_ns_%0d", k);
    end
    if (points < 2) $fatal(1, "unawin_adc_model: the VX pole needs two points or more");
    for (int k = 1; k <= points; k++) begin
      for (int c = 0; c < COLUMNS; c++)
        if (!pole_seen[c][k]) $fatal(1, "unawin_adc_model: pole point %0d is incomplete", k);
      if (k > 1 && !(pole[POLE_V][k] > pole[POLE_V][k-1]))
        $fatal(1, "unawin_adc_model: pole_v_%0d does not rise", k);
      if (!(pole[RON_VIN][k] > 0 && pole[RON_VTEST][k] > 0 && pole[CVX_RISE][k] > 0
            && pole[CVX_FALL][k] > 0))
        $fatal(1, "unawin_adc_model: pole point %0d is not positive", k);
    end

    rsource_vin   = scalar[RSOURCE_VIN];
    rsource_vtest = scalar[RSOURCE_VTEST];
    preamp_tau_ns = scalar[PREAMP_TAU];
    aperture_ns   = scalar[APERTURE];
    drag_tau_ns   = scalar[DRAG_TAU];
    limit_v       = scalar[LIMIT] * 1e-3;
    if (!(preamp_tau_ns > 0)) $fatal(1, "unawin_adc_model: preamp_tau_ns is not positive");
    if (!(aperture_ns > 0))   $fatal(1, "unawin_adc_model: aperture_ns is not positive");
    if (!(aperture_ns < t0_ns))
      $fatal(1, "unawin_adc_model: aperture_ns is not shorter than the decision time t0_ns");
    if (!(drag_tau_ns > 0))   $fatal(1, "unawin_adc_model: tap_drag_tau_ns is not positive");
    if (!(limit_v > 0))       $fatal(1, "unawin_adc_model: preamp_limit_mv is not positive");
    if (!(rsource_vin >= 0 && rsource_vtest >= 0))
      $fatal(1, "unawin_adc_model: negative source resistance");
  endtask

  // ==============================================================================================
  // VX, the preamplifier and the taps' drag
  // ==============================================================================================

  // Icarus spends most of a cycle in function calls, so the time constant of each mode is put on
  // a 1 mV grid once and read by index.
  real tau_vx [0:1][0:1][0:GRID-1];   // ns, TEST low and high, VX falling and rising
  real grid_low;
  int  grid_last;

  function automatic real interpolate(input real v, input int column);
    int k;
    if (v <= pole[POLE_V][1])      return pole[column][1];
    if (v >= pole[POLE_V][points]) return pole[column][points];
    k = 1;
    while (pole[POLE_V][k+1] < v) k++;
    return pole[column][k] + (pole[column][k+1] - pole[column][k])
           * (v - pole[POLE_V][k]) / (pole[POLE_V][k+1] - pole[POLE_V][k]);
  endfunction

  // Ohm x fF = 1e-6 ns
  function automatic void tabulate();
    real v;
    grid_low  = pole[POLE_V][1];
    grid_last = $rtoi((pole[POLE_V][points] - grid_low) / GRID_V);
    if (grid_last >= GRID) $fatal(1, "unawin_adc_model: the VX pole table spans over %0d mV", GRID);
    for (int i = 0; i <= grid_last; i++) begin
      v = grid_low + i * GRID_V;
      for (int rising = 0; rising <= 1; rising++) begin
        tau_vx[0][rising][i] = (rsource_vin + interpolate(v, RON_VIN))
                               * interpolate(v, rising ? CVX_RISE : CVX_FALL) * 1e-6;
        tau_vx[1][rising][i] = (rsource_vtest + interpolate(v, RON_VTEST))
                               * interpolate(v, rising ? CVX_RISE : CVX_FALL) * 1e-6;
      end
    end
  endfunction

  // Each input holds its value between updates, as a real signal does, so a testbench that
  // updates a sine on a fine grid gives VX behind the sine by half a grid step.
  real vx;                 // at vx_time
  real lagged_slope;       // D at vx_time, V/ns
  real out   [1:SLICES];   // y_k at vx_time
  real drive [1:SLICES];   // x_k at vx_time
  real vx_time;
  real held_vin, held_vtest;
  bit  held_test;

  function real time_constant_at(input real v, input bit mode, input bit rising);
    integer index;
    index = $rtoi((v - grid_low) / GRID_V + 0.5);
    return tau_vx[mode][rising][index < 0 ? 0 : index > grid_last ? grid_last : index];
  endfunction

  // D's part after a step h from a term c exp(-t / tau_in) of VX's slope
  function automatic real lag_term(input real c, input real tau_in, input real h);
    if (tau_in == drag_tau_ns) return c * (h / tau_in) * $exp(-h / tau_in);
    return c * tau_in / (tau_in - drag_tau_ns) * ($exp(-h / tau_in) - $exp(-h / drag_tau_ns));
  endfunction

  function automatic real drive_at(input int k, input real v, input real d);
    return limit_v * $tanh((v - threshold[k] - drag[d > 0][k] * d) / limit_v);
  endfunction

  function void start_outputs();
    for (int k = 1; k <= SLICES; k++) begin
      drive[k] = dynamic ? drive_at(k, vx, lagged_slope) : vx - threshold[k];
      out[k]   = drive[k];
    end
  endfunction

  // VX, D and every y_k after span ns towards a held input u. VX and D are exact for the time
  // constant at the step's middle VX, found from a first pass at its starting VX. Each y_k is
  // exact for a drive x_k that moves linearly over the step, so the steps are sized by how far
  // VX moves, a small part of L.
  function void relax(input real span, input real u, input bit mode);
    real    step, tau, first, gap, v, d, decay, x, slope;
    integer steps;
    bit     rising;
    v      = vx;
    d      = lagged_slope;
    rising = (u > v);
    tau    = time_constant_at(v, mode, rising);
    gap   = (u > v) ? u - v : v - u;
    steps = 1 + $rtoi(gap * (span < tau ? span / tau : 1.0) / STEP_V);
    if (steps > MAX_STEPS) steps = MAX_STEPS;
    step  = span / steps;
    decay = $exp(-step / preamp_tau_ns);
    for (int i = 0; i < steps; i++) begin
      if (i > 0) tau = time_constant_at(v, mode, rising);
      first = u + (v - u) * $exp(-step / tau);
      tau   = time_constant_at((v + first) / 2, mode, rising);
      d     = d * $exp(-step / drag_tau_ns) + lag_term((u - v) / tau, tau, step);
      v     = u + (v - u) * $exp(-step / tau);
      for (int k = 1; k <= SLICES; k++) begin
        x        = drive_at(k, v, d);
        slope    = (x - drive[k]) / step;
        out[k]   = x - slope * preamp_tau_ns
                   + (out[k] - drive[k] + slope * preamp_tau_ns) * decay;
        drive[k] = x;
      end
    end
    vx           = v;
    lagged_slope = d;
  endfunction

  // Without dynamics VX takes the input held up to t, so an update and a clock edge at the same
  // instant give the same sample in either order, as the relaxing VX does.
  function void advance(input real t);
    if (t > vx_time) begin
      if (dynamic) relax(t - vx_time, held_test ? held_vtest : held_vin, held_test);
      else vx = held_test ? held_vtest : held_vin;
    end
    vx_time = t;
  endfunction

  // VX and the preamplifiers start settled at the selected input's value at time zero.
  always @(vin or vtest or test) begin
    advance($realtime);
    held_vin   = vin;
    held_vtest = vtest;
    held_test  = test;
    if ($realtime == 0) begin
      vx           = test ? vtest : vin;
      lagged_slope = 0;
      start_outputs();
    end
  end

  // ==============================================================================================
  // Comparators
  // ==============================================================================================

  // Only the comparators within reach of their input (V1 and ten noise sigmas) draw noise and take
  // a decision time of their own. The others decide in t0. Without dynamics they are counted on
  // the sorted thresholds, which saves a loop over all fifteen each cycle.
  localparam real NOISE_REACH = 10.0;   // sigma

  int          order       [1:SLICES];   // comparators by rising threshold
  real         sorted      [0:SLICES+1]; // with sentinels at both ends
  logic [14:0] at_or_below [0:SLICES];   // comparators of the j lowest thresholds
  real         near_delay  [1:SLICES];
  logic [14:0] state;                    // what each output holds, or takes at its change
  int          ones, upper;              // thresholds at or below VX - reach and VX + reach
  real         rise_time;
  real         high_ns;                  // clock high time, measured each cycle

  function automatic void sort_thresholds();
    int swap;
    for (int k = 1; k <= SLICES; k++) order[k] = k;
    for (int i = 2; i <= SLICES; i++)
      for (int j = i; j > 1 && threshold[order[j]] < threshold[order[j-1]]; j--) begin
        swap       = order[j];
        order[j]   = order[j-1];
        order[j-1] = swap;
      end
    sorted[0]         = -1e9;
    sorted[SLICES+1]  = 1e9;
    at_or_below[0]    = '0;
    for (int j = 1; j <= SLICES; j++) begin
      sorted[j]      = threshold[order[j]];
      at_or_below[j] = at_or_below[j-1] | (15'b1 << (order[j] - 1));
    end
  endfunction

  always @(negedge clk) if (rise_time >= 0) high_ns = $realtime - rise_time;

  // Decision of comparator k near its input: its output bit and its delay after the edge.
  task automatic decide(input int k, input real input_v, input real capture, output logic bit_out);
    real overdrive, size, delay;
    overdrive = input_v;
    if (noise_v > 0) overdrive = overdrive + noise_v * $dist_normal(seed, 0, 1000000) * 1e-6;
    size = (overdrive < 0) ? -overdrive : overdrive;
    if (size >= v1_v)      delay = t0_ns;
    else if (size == 0.0)  delay = capture;
    else                   delay = t0_ns + tau_ns * $ln(v1_v / size);
    if (delay < capture) begin
      bit_out = (overdrive > 0);
    end else begin
      bit_out = ($random(seed) & 1) != 0;
      delay   = capture;
    end
    near_delay[k] = delay;
  endtask

  // The comparators take their inputs at the aperture delay after the edge, and their outputs
  // still change at their decision times after the edge.
  always @(posedge clk) begin
    real         capture, reach;
    logic        decision;
    logic [14:0] next, near, changed;

    rise_time = $realtime;
    advance($realtime);
    #(aperture_ns);
    advance($realtime);

    // A latch slower than the capture edge even at large overdrive leaves none of them far.
    capture = high_ns - setup_ns;
    reach   = (t0_ns < capture) ? v1_v + NOISE_REACH * noise_v : 1e9;
    if (dynamic) begin
      next = '0;
      near = '0;
      for (int k = 1; k <= SLICES; k++) begin
        if (out[k] >= reach) next[k-1] = 1'b1;
        else if (out[k] > -reach) begin
          near[k-1] = 1'b1;
          decide(k, out[k], capture, decision);
          next[k-1] = decision;
        end
      end
    end else begin
      while (sorted[ones + 1] <= vx - reach)  ones++;
      while (sorted[ones] > vx - reach)       ones--;
      while (sorted[upper + 1] <= vx + reach) upper++;
      while (sorted[upper] > vx + reach)      upper--;
      next = at_or_below[ones];
      near = at_or_below[upper] & ~at_or_below[ones];
      for (int j = ones + 1; j <= upper; j++) begin
        decide(order[j], vx - threshold[order[j]], capture, decision);
        next[order[j]-1] = decision;
      end
    end

    // outputs
    changed = next ^ state;
    state   = next;
    if (changed != '0) begin
      for (int i = 1; i <= SLICES; i++)
        if (changed[i-1])
          therm[i-1] <= #((near[i-1] ? near_delay[i] : t0_ns) - aperture_ns) next[i-1];
    end
  end

  initial begin
    therm        = '0;
    state        = '0;
    ones         = 0;
    upper        = 0;
    rise_time    = -1.0;
    high_ns      = 5.0;     // half the 100 MHz period until the first falling edge
    vx_time      = 0.0;
    held_vin     = vin;
    held_vtest   = vtest;
    held_test    = test;
    vx           = test ? vtest : vin;
    lagged_slope = 0;
    read_parameters();
    if (dynamic) tabulate();
    sort_thresholds();
    start_outputs();
  end

endmodule
