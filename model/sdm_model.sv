// Real-number model of the second-order modulator, one update per rising clk edge.
`timescale 1ns / 1ps

module sdm_model (
  input  logic       clk,
  input  real        vin,    // differential input (V)
  input  logic       cal,    // high: the first integrator samples VCM, vin is ignored
  input  logic [5:0] trim,   // trim code from the pins
  output logic       d       // bit, 1 for a positive input
);

  // PARAMETERS
  localparam int COUNT = 30;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam real CLOCK_HZ = 5.12e6;

  real vos, vos_comp, vref;
  real trim_w [0:5];
  real a1, a2, sr1, sr2, tau1, tau2, swing1, swing2, t_window;
  real cs1, cf1, cp1, cs2, cd2, cf2, cp2, ron1, ron2;
  real temp_k, en1, flicker1;
  bit  seen [0:COUNT-1];

  // STATE
  real y1, y2, vdac_last;
  real flicker [0:4];
  real flicker_pole [0:4];
  real flicker_gain;
  real sigma1, sigma_cs2, sigma_cd2;
  real keep1, keep2;
  logic [63:0] state;

  // Read by the testbench
  real y1_peak, y2_peak;
  int  y1_clips, y2_clips, clocks;

  // PARAMETER FILE
  // Names are held right-justified in 32 characters, as %s reads them.
  function automatic logic [255:0] name_of(input int index);
    case (index)
      0: return "vos";
      1: return "trim_w0";
      2: return "trim_w1";
      3: return "trim_w2";
      4: return "trim_w3";
      5: return "trim_w4";
      6: return "trim_w5";
      7: return "vos_comp";
      8: return "vref";
      9: return "a1";
      10: return "a2";
      11: return "sr1";
      12: return "sr2";
      13: return "tau1";
      14: return "tau2";
      15: return "swing1";
      16: return "swing2";
      17: return "t_window";
      18: return "cs1";
      19: return "cf1";
      20: return "cp1";
      21: return "cs2";
      22: return "cd2";
      23: return "cf2";
      24: return "cp2";
      25: return "ron1";
      26: return "ron2";
      27: return "temp_k";
      28: return "en1";
      29: return "flicker1";
      default: return "";
    endcase
  endfunction

  function automatic int index_of(input logic [255:0] name);
    for (int k = 0; k < COUNT; k++)
      if (name == name_of(k)) return k;
    return -1;
  endfunction

  task automatic store(input int index, input real value);
    case (index)
      0: vos = value;
      1: trim_w[0] = value;
      2: trim_w[1] = value;
      3: trim_w[2] = value;
      4: trim_w[3] = value;
      5: trim_w[4] = value;
      6: trim_w[5] = value;
      7: vos_comp = value;
      8: vref = value;
      9: a1 = value;
      10: a2 = value;
      11: sr1 = value;
      12: sr2 = value;
      13: tau1 = value;
      14: tau2 = value;
      15: swing1 = value;
      16: swing2 = value;
      17: t_window = value;
      18: cs1 = value;
      19: cf1 = value;
      20: cp1 = value;
      21: cs2 = value;
      22: cd2 = value;
      23: cf2 = value;
      24: cp2 = value;
      25: ron1 = value;
      26: ron2 = value;
      27: temp_k = value;
      28: en1 = value;
      29: flicker1 = value;
    endcase
  endtask

  task automatic read_params();
    string path;
    logic [255:0] name;
    int fd, code, index, line;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sdm_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sdm_model: cannot open parameter file %s", path);
    line = 0;
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s %f\n", name, value);
      line = line + 1;
      if (code == 2) begin
        index = index_of(name);
        if (index < 0)
          $fatal(1, "sdm_model: unknown parameter '%0s' in %s", name, path);
        if (seen[index])
          $fatal(1, "sdm_model: parameter '%0s' given twice in %s", name, path);
        seen[index] = 1;
        store(index, value);
      end else if (code > 0 || !$feof(fd)) begin
        $fatal(1, "sdm_model: %s line %0d is not 'name value'", path, line);
      end
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k])
        $fatal(1, "sdm_model: parameter '%0s' is missing from %s", name_of(k), path);
  endtask

  // NOISE SOURCE
  // xorshift64* with a Box-Muller transform, so that a seed gives the same
  // record on every simulator.
  function automatic real uniform();
    logic [63:0] product;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    product = state * 64'h2545F4914F6CDD1D;
    return (real'(product >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // OTA STEP
  // Slewing at the slew rate down to the linear range, then exponential
  // settling over the rest of the integration window.
  function automatic real settle(input real start, input real target, input real rate, input real tau);
    real step, size, linear, slewing;
    step = target - start;
    size = (step < 0.0) ? -step : step;
    linear = rate * tau;
    if (size <= linear)
      return target - step * $exp(-t_window / tau);
    slewing = (size - linear) / rate;
    if (slewing >= t_window)
      return start + ((step < 0.0) ? -rate : rate) * t_window;
    return target - ((step < 0.0) ? -linear : linear) * $exp(-(t_window - slewing) / tau);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // SET-UP
  initial begin
    longint seed;
    real decades;
    read_params();
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "sdm_model: no +seed=N given");
    state = 64'h9E3779B97F4A7C15 ^ seed;
    if (state == 0) state = 64'h1;
    for (int k = 0; k < 16; k++) void'(uniform());

    // Each capacitor pair samples 2kT/C differentially in both phases.
    sigma1 = $sqrt(4.0 * BOLTZMANN * temp_k / cs1 + en1 * en1 / (4.0 * tau1));
    sigma_cs2 = $sqrt(4.0 * BOLTZMANN * temp_k / cs2);
    sigma_cd2 = (cd2 > 0.0) ? $sqrt(4.0 * BOLTZMANN * temp_k / cd2) : 0.0;

    // Flicker noise as five first-order processes a decade apart, each with
    // the power of one decade of the band from 10 Hz to 20 kHz.
    decades = $log10(20.0e3 / 10.0);
    flicker_gain = flicker1 / $sqrt(decades);
    for (int k = 0; k < 5; k++) begin
      flicker_pole[k] = $exp(-2.0 * PI * 3.1623 * (10.0 ** k) / CLOCK_HZ);
      flicker[k] = flicker_gain * gauss();
    end

    keep1 = (ron1 > 0.0) ? $exp(-t_window / (ron1 * cs1)) : 0.0;
    keep2 = (ron2 > 0.0) ? $exp(-t_window / (ron2 * cs2)) : 0.0;

    y1 = 0.0;
    y2 = 0.0;
    vdac_last = 0.0;
    y1_peak = 0.0;
    y2_peak = 0.0;
    y1_clips = 0;
    y2_clips = 0;
    clocks = 0;
    d = 1'b0;
  end

  // ONE CLOCK
  always @(posedge clk) begin
    real input_sample, held1, sampled1, sampled2, shift, flicker_sum, noise1;
    real vdac, charge1, charge2, target1, target2, next1, next2;
    logic bit_now;

    // comparator at the start of phase 1
    bit_now = (y2 + vos_comp > 0.0);

    // phase 1 samples
    input_sample = cal ? 0.0 : vin;
    sampled1 = input_sample + (vdac_last - input_sample) * keep1;
    sampled2 = y1 * (1.0 - keep2);

    // trim and noise
    shift = 0.0;
    for (int k = 0; k < 6; k++) begin
      if (trim[k]) shift = shift + trim_w[k];
      shift = shift - 0.5 * trim_w[k];
    end
    flicker_sum = 0.0;
    noise1 = 0.0;
    if (flicker1 > 0.0)
      for (int k = 0; k < 5; k++) begin
        flicker[k] = flicker_pole[k] * flicker[k]
                   + flicker_gain * $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]) * gauss();
        flicker_sum = flicker_sum + flicker[k];
      end
    if (sigma1 > 0.0) noise1 = sigma1 * gauss();
    if (sigma_cs2 > 0.0) sampled2 = sampled2 + sigma_cs2 * gauss();

    // phase 2 charge transfer with finite gain and the virtual-ground parasitic
    vdac = bit_now ? vref : -vref;
    held1 = sampled1 + vos + shift + noise1 + flicker_sum;
    charge1 = cs1 * (held1 - vdac);
    target1 = (y1 * (cf1 + (cf1 + cp1) / a1) + charge1) / (cf1 + (cs1 + cf1 + cp1) / a1);
    charge2 = cs2 * sampled2 - cd2 * vdac;
    if (sigma_cd2 > 0.0) charge2 = charge2 - cd2 * sigma_cd2 * gauss();
    target2 = (y2 * (cf2 + (cf2 + cp2) / a2) + charge2) / (cf2 + (cs2 + cd2 + cf2 + cp2) / a2);

    next1 = settle(y1, target1, sr1, tau1);
    next2 = settle(y2, target2, sr2, tau2);
    if (next1 > swing1 || next1 < -swing1) y1_clips = y1_clips + 1;
    if (next2 > swing2 || next2 < -swing2) y2_clips = y2_clips + 1;
    y1 = clip(next1, swing1);
    y2 = clip(next2, swing2);
    if ((y1 < 0.0 ? -y1 : y1) > y1_peak) y1_peak = (y1 < 0.0 ? -y1 : y1);
    if ((y2 < 0.0 ? -y2 : y2) > y2_peak) y2_peak = (y2 < 0.0 ? -y2 : y2);

    vdac_last = vdac;
    clocks = clocks + 1;
    d <= bit_now;
  end

endmodule
