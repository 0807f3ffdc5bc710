`timescale 1ns / 1ps

module nevrange_model (
  input  logic clk,                          // 10 MHz, the model's time step
  input  real  source,                       // source voltage about vcm, V, ahead of the 50 ohm + 1 kOhm filter
  input  logic track, preset, drive,         // SW1 closed, F1's input on vcm, SW2 closed
  output logic sample,                       // one clk pulse at each sampling instant (every 50 clocks)
  output logic code_valid,                   // one clk pulse 60 clocks after a sample: that sample's codes
  output logic signed [15:0] code_high, code_low,
  output real  ain, sum_low, hold, out_high, out_low   // about vcm, V, for benches to observe
);

  localparam real STEP = 100e-9;
  localparam int FIRST_SAMPLE = 25;
  localparam int CONVERSION = 50;
  localparam int LATENCY = 60;
  localparam real FULL_SCALE = 1.6;
  localparam real CODES = 32768.0;
  localparam real PI = 3.14159265358979;

  // parameter          default      meaning (SI units, voltages about vcm)
  real r_source       = 50.0;       // source resistance ahead of the filter
  real r_filter       = 1e3;        // external series resistor
  real c_filter       = 1e-9;       // external capacitor from ain to ground
  real r_in_high      = 40.38e3;    // R_IN_H, 10 units
  real r_fb_high      = 32.30e3;    // R_FB_H, 8 units
  real c_fb_high      = 26.2e-12;   // C_FB_H, 16 MIM units
  real r_in_low       = 20.19e3;    // R_IN_L, 5 units
  real r_fb_low       = 129.2e3;    // R_FB_L, 32 units
  real c_fb_low       = 6.33e-12;   // C_FB_L, 4 MIM units
  real a0_high        = 23.6e3;     // open-loop gain of the high-range op-amp over its output span
  real a0_low         = 58.3e3;     // open-loop gain of the low-range op-amp over its output span
  real gbw_high       = 12e6;       // gain-bandwidth of the high-range op-amp, Hz
  real gbw_low        = 12e6;       // gain-bandwidth of the low-range op-amp, Hz
  real pole_high      = 0.0;        // high range's pole from ain to out, Hz; 0 takes it from the parts
  real pole_low       = 0.0;        // low range's pole from ain to out, Hz; 0 takes it from the parts
  real offset_high    = 0.0;        // high-range offset referred to ain
  real offset_low     = 0.0;        // low-range offset referred to ain
  real out_max        = 2.48;       // highest op-amp output
  real out_min        = -2.50;      // lowest op-amp output
  real offset_f1      = 0.0;        // offset of follower F1
  real offset_f2      = 0.0;        // offset of follower F2
  real r_track        = 5.5e3;      // SW1's on-resistance, with F1 driving it
  real c_hold         = 20.2e-12;   // hold capacitor with its wiring
  real r_drive        = 45.0;       // SW2's on-resistance, with F2 driving it
  real droop_rate     = 1.5e-3;     // hold drift while SW1 is open, V/s, a figure for 125 C
  real noise_high_ain = 0.0;        // high range's sampled noise referred to ain, V rms
  real noise_low_ain  = 0.0;        // low range's sampled noise referred to ain, V rms
  real noise_adc      = 45e-6;      // each ADC's input noise, V rms
  int  seed           = 1;          // noise seed

  real gain_high, gain_low, tau_high, tau_low;

  // decays over one step, formed once; the filter's changes only with the ranges' loading
  real decay_high, decay_low, decay_track, decay_filter, tau_filter;
  real vos_high, vos_low;
  real v_ain, v_out_high, v_out_low, v_sum_high, v_sum_low, v_hold;
  int  clocks;
  logic signed [15:0] pending_high [0:1];
  logic signed [15:0] pending_low [0:1];
  int  draws;

  // parameter file
  function automatic bit blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
        return 0;
    return 1;
  endfunction

  task automatic set_parameter(input string name, input string word, input int line);
    real value;
    string rest;
    int found;

    found = $sscanf(word, "%f%s", value, rest);
    if (found != 1)
      $fatal(1, "parameter file line %0d: %s has no readable number (%s)", line, name, word);
    if (name == "seed") begin
      if ($sscanf(word, "%d%s", seed, rest) != 1)
        $fatal(1, "parameter file line %0d: seed %s is no integer", line, word);
    end
    else if (name == "r_source") r_source = value;
    else if (name == "r_filter") r_filter = value;
    else if (name == "c_filter") c_filter = value;
    else if (name == "r_in_high") r_in_high = value;
    else if (name == "r_fb_high") r_fb_high = value;
    else if (name == "c_fb_high") c_fb_high = value;
    else if (name == "r_in_low") r_in_low = value;
    else if (name == "r_fb_low") r_fb_low = value;
    else if (name == "c_fb_low") c_fb_low = value;
    else if (name == "a0_high") a0_high = value;
    else if (name == "a0_low") a0_low = value;
    else if (name == "gbw_high") gbw_high = value;
    else if (name == "gbw_low") gbw_low = value;
    else if (name == "pole_high") pole_high = value;
    else if (name == "pole_low") pole_low = value;
    else if (name == "offset_high") offset_high = value;
    else if (name == "offset_low") offset_low = value;
    else if (name == "out_max") out_max = value;
    else if (name == "out_min") out_min = value;
    else if (name == "offset_f1") offset_f1 = value;
    else if (name == "offset_f2") offset_f2 = value;
    else if (name == "r_track") r_track = value;
    else if (name == "c_hold") c_hold = value;
    else if (name == "r_drive") r_drive = value;
    else if (name == "droop_rate") droop_rate = value;
    else if (name == "noise_high_ain") noise_high_ain = value;
    else if (name == "noise_low_ain") noise_low_ain = value;
    else if (name == "noise_adc") noise_adc = value;
    else
      $fatal(1, "parameter file line %0d: unknown parameter %s", line, name);
  endtask

  task automatic read_parameters(input string path);
    int file, line, found;
    string text, name, word, extra;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "parameter file %s cannot be opened", path);
    line = 0;
    while ($fgets(text, file)) begin
      line++;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "#") begin
          text = text.substr(0, i - 1);
          break;
        end
      if (blank(text))
        continue;
      name = "";
      word = "";
      extra = "";
      found = $sscanf(text, "%s %s %s", name, word, extra);
      if (found != 2)
        $fatal(1, "parameter file line %0d: expected a name and a value: %s", line, text);
      set_parameter(name, word, line);
    end
    $fclose(file);
  endtask

  function automatic void check_parameters();
    if (r_source < 0 || r_filter <= 0 || c_filter <= 0 || r_in_high <= 0 || r_fb_high <= 0 || r_in_low <= 0
        || r_fb_low <= 0 || c_fb_high <= 0 || c_fb_low <= 0 || a0_high <= 0 || a0_low <= 0 || gbw_high <= 0
        || gbw_low <= 0 || pole_high < 0 || pole_low < 0 || r_track <= 0 || c_hold <= 0 || r_drive <= 0 || noise_high_ain < 0
        || noise_low_ain < 0 || noise_adc < 0 || out_max <= out_min)
      $fatal(1, "a resistance, capacitance, gain or noise parameter is out of range, or out_max is not above out_min");
  endfunction

  // closed-loop gain with the finite loop gain
  function automatic real closed_loop(input real r_in, input real r_fb, input real a0);
    real beta;
    beta = r_in / (r_in + r_fb);
    return -(r_fb / r_in) / (1.0 + 1.0 / (a0 * beta));
  endfunction

  // feedback pole, lengthened by the op-amp's own bandwidth at the noise gain
  function automatic real time_constant(input real r_in, input real r_fb, input real c_fb, input real gbw);
    return r_fb * c_fb + (r_in + r_fb) / r_in / (2.0 * PI * gbw);
  endfunction

  function automatic real clip(input real value);
    return value > out_max ? out_max : value < out_min ? out_min : value;
  endfunction

  function automatic bit clipped(input real value);
    return value >= out_max || value <= out_min;
  endfunction

  // first-order update over one step, input ramping from x0 to x1
  function automatic real settle(input real y, input real x0, input real x1, input real tau, input real decay);
    return x1 - (x1 - x0) * tau / STEP * (1.0 - decay) + (y - x0) * decay;
  endfunction

  // summing node of a range
  // Once the output clips, the node leaves virtual ground and follows the divider
  // between ain and the output. Under drive, F2 pulls it towards the held value.
  function automatic real summing_node(input real v_in, input real v_out, input real r_in, input real r_fb,
                                       input real vos, input real a0, input bit driven, input real v_drive);
    if (driven)
      return (v_in / r_in + v_out / r_fb + v_drive / r_drive) / (1.0 / r_in + 1.0 / r_fb + 1.0 / r_drive);
    if (clipped(v_out))
      return (v_in * r_fb + v_out * r_in) / (r_in + r_fb);
    return vos - v_out / a0;
  endfunction

  // output that the op-amp settles towards for a given ain
  function automatic real output_target(input real v_in, input real gain, input real offset, input real r_in,
                                        input real r_fb, input real vos, input real a0, input bit driven,
                                        input real v_drive);
    real g_total, node;
    if (!driven)
      return gain * (v_in - offset);
    g_total = 1.0 / r_in + 1.0 / r_fb + 1.0 / r_drive;
    node = (v_in / r_in + a0 * vos / r_fb + v_drive / r_drive) / (g_total + a0 / r_fb);
    return a0 * (vos - node);
  endfunction

  // conductance and voltage that a range loads ain with
  task automatic loading(input real v_out, input real v_sum, input real r_in, input real r_fb, input bit driven,
                         input real v_drive, output real g, output real v);
    real r_shunt;
    if (driven) begin
      r_shunt = r_fb * r_drive / (r_fb + r_drive);
      g = 1.0 / (r_in + r_shunt);
      v = (v_out / r_fb + v_drive / r_drive) * r_shunt;
    end else if (clipped(v_out)) begin
      g = 1.0 / (r_in + r_fb);
      v = v_out;
    end else begin
      g = 1.0 / r_in;
      v = v_sum;
    end
  endtask

  // adc with its input noise
  function automatic real normal(input real sigma);
    return sigma * $dist_normal(draws, 0, 1000000) * 1e-6;
  endfunction

  function automatic logic signed [15:0] convert(input real value);
    real scaled;
    scaled = value / FULL_SCALE * CODES;
    scaled = scaled >= 0 ? $floor(scaled + 0.5) : -$floor(-scaled + 0.5);
    if (scaled > CODES - 1)
      return 16'sh7fff;
    if (scaled < -CODES)
      return -16'sh8000;
    return $rtoi(scaled);
  endfunction

  initial begin
    string path;
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    check_parameters();
    gain_high = closed_loop(r_in_high, r_fb_high, a0_high);
    gain_low = closed_loop(r_in_low, r_fb_low, a0_low);
    tau_high = pole_high > 0 ? 1.0 / (2.0 * PI * pole_high) : time_constant(r_in_high, r_fb_high, c_fb_high, gbw_high);
    tau_low = pole_low > 0 ? 1.0 / (2.0 * PI * pole_low) : time_constant(r_in_low, r_fb_low, c_fb_low, gbw_low);
    decay_high = $exp(-STEP / tau_high);
    decay_low = $exp(-STEP / tau_low);
    decay_track = $exp(-STEP / (r_track * c_hold));
    tau_filter = 0.0;
    decay_filter = 0.0;
    vos_high = offset_high * r_fb_high / (r_in_high + r_fb_high);
    vos_low = offset_low * r_fb_low / (r_in_low + r_fb_low);
    draws = seed;
    clocks = 0;
    v_ain = 0.0;
    v_out_high = -gain_high * offset_high;
    v_out_low = -gain_low * offset_low;
    v_sum_high = vos_high - v_out_high / a0_high;
    v_sum_low = vos_low - v_out_low / a0_low;
    v_hold = 0.0;
    sample = 0;
    code_valid = 0;
    code_high = 0;
    code_low = 0;
    ain = v_ain;
    sum_low = v_sum_low;
    hold = v_hold;
    out_high = v_out_high;
    out_low = v_out_low;
  end

  always @(posedge clk) begin
    real g_high, g_low, load_high, load_low, g_total, target, tau, ain_before, v_drive, x0, x1, held;
    int since;

    // filter node
    v_drive = v_hold + offset_f2;
    loading(v_out_high, v_sum_high, r_in_high, r_fb_high, 0, 0.0, g_high, load_high);
    loading(v_out_low, v_sum_low, r_in_low, r_fb_low, drive, v_drive, g_low, load_low);
    g_total = 1.0 / (r_source + r_filter) + g_high + g_low;
    target = (source / (r_source + r_filter) + g_high * load_high + g_low * load_low) / g_total;
    tau = c_filter / g_total;
    ain_before = v_ain;
    if (tau != tau_filter) begin
      tau_filter = tau;
      decay_filter = $exp(-STEP / tau);
    end
    v_ain = target + (v_ain - target) * decay_filter;

    // both ranges
    x0 = output_target(ain_before, gain_high, offset_high, r_in_high, r_fb_high, vos_high, a0_high, 0, 0.0);
    x1 = output_target(v_ain, gain_high, offset_high, r_in_high, r_fb_high, vos_high, a0_high, 0, 0.0);
    v_out_high = clip(settle(v_out_high, x0, x1, tau_high, decay_high));
    v_sum_high = summing_node(v_ain, v_out_high, r_in_high, r_fb_high, vos_high, a0_high, 0, 0.0);

    x0 = output_target(ain_before, gain_low, offset_low, r_in_low, r_fb_low, vos_low, a0_low, drive, v_drive);
    x1 = output_target(v_ain, gain_low, offset_low, r_in_low, r_fb_low, vos_low, a0_low, drive, v_drive);
    v_out_low = clip(settle(v_out_low, x0, x1, tau_low, decay_low));
    v_sum_low = summing_node(v_ain, v_out_low, r_in_low, r_fb_low, vos_low, a0_low, drive, v_drive);

    // sample and hold
    if (track) begin
      target = (preset ? 0.0 : v_sum_low) + offset_f1;
      v_hold = target + (v_hold - target) * decay_track;
    end else
      v_hold = v_hold + droop_rate * STEP;

    // conversions
    clocks++;
    since = clocks - FIRST_SAMPLE;
    sample <= since >= 0 && since % CONVERSION == 0;
    if (since >= 0 && since % CONVERSION == 0) begin
      held = v_out_high + normal(noise_high_ain) * gain_high;
      pending_high[(since / CONVERSION) % 2] = convert(held + normal(noise_adc));
      held = v_out_low + normal(noise_low_ain) * gain_low;
      pending_low[(since / CONVERSION) % 2] = convert(held + normal(noise_adc));
    end
    since = clocks - FIRST_SAMPLE - LATENCY;
    code_valid <= since >= 0 && since % CONVERSION == 0;
    if (since >= 0 && since % CONVERSION == 0) begin
      code_high <= pending_high[(since / CONVERSION) % 2];
      code_low <= pending_low[(since / CONVERSION) % 2];
    end

    ain <= v_ain;
    sum_low <= v_sum_low;
    hold <= v_hold;
    out_high <= v_out_high;
    out_low <= v_out_low;
  end

endmodule
