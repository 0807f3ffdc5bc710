`timescale 1ns / 1ps

module calibration_tb;
  localparam real PI = 3.14159265358979;

  logic clk = 0, rst_n = 0;
  logic cal_enable = 0, cal_freeze = 0;
  logic track, preset, drive, range_low, merged_valid;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  logic signed [18:0] merged;
  logic signed [12:0] cal_offset;
  logic signed [15:0] cal_gain;
  real source = 0.0;
  real ain, sum_low, hold, out_high, out_low;

  string mode, levels_path;
  real cal_amplitude, thd_amplitude, frequency;
  int calibrate, thd_settle, thd_conversions, level_conversions, level_settle, quiet;
  real levels [$];

  // what the source does and which conversions are printed
  real amplitude, start, level;
  bit sine;
  string tag;
  int index, converted;
  real sampled_ain [$];
  real code_ain;

  nevrange_model channel (
    .clk(clk), .source(source), .track(track), .preset(preset), .drive(drive),
    .sample(sample), .code_valid(code_valid), .code_high(code_high), .code_low(code_low),
    .ain(ain), .sum_low(sum_low), .hold(hold), .out_high(out_high), .out_low(out_low)
  );

  merge_ctrl control (
    .clk(clk), .rst_n(rst_n), .code_valid(code_valid), .code_high(code_high), .code_low(code_low),
    .cal_enable(cal_enable), .cal_freeze(cal_freeze), .track(track), .preset(preset), .drive(drive),
    .range_low(range_low), .merged(merged), .merged_valid(merged_valid), .cal_offset(cal_offset),
    .cal_gain(cal_gain)
  );

  always #50 clk = ~clk;

  always @(posedge clk)
    source <= sine ? amplitude * $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9) : level;

  // ain at each sampling instant, handed to the code that the sample becomes
  always @(posedge clk) begin
    if (sample)
      sampled_ain.push_back(ain);
    if (code_valid) begin
      if (sampled_ain.size() == 0)
        $fatal(1, "a code arrived with no sample before it");
      code_ain = sampled_ain.pop_front();
    end
  end

  always @(posedge clk)
    if (merged_valid) begin
      converted++;
      if (tag == "cal")
        $display("cal %0d %0d %0d", converted, cal_offset, cal_gain);
      else if (tag == "sine")
        $display("sine %0d %0d", merged, range_low);
      else if (tag == "level")
        $display("level %0d %.9e %0d %0d", index, code_ain, merged, range_low);
    end

  task automatic conversions(input int count);
    repeat (count) begin
      @(posedge clk);
      while (!merged_valid) @(posedge clk);
    end
  endtask

  task automatic read_levels(input string path);
    int file, found;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "levels file %s cannot be opened", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", value);
      if (found != 1)
        $fatal(1, "levels file %s holds a line that is no number", path);
      levels.push_back(value);
    end
    $fclose(file);
    if (levels.size() < 3)
      $fatal(1, "levels file %s holds fewer than three levels", path);
  endtask

  // The records are taken with the channel's noise off unless +quiet=0, because
  // THD leaves noise out and eight periods of the noise alone read near -80 dBc.
  task automatic measure();
    if (quiet != 0) begin
      channel.noise_adc = 0.0;
      channel.noise_high_ain = 0.0;
      channel.noise_low_ain = 0.0;
    end

    // sine of the thd budget
    tag = "";
    amplitude = thd_amplitude;
    start = $realtime;
    sine = 1;
    conversions(thd_settle);
    tag = "sine";
    conversions(thd_conversions);

    // staircase through both ranges
    sine = 0;
    for (int i = 0; i < levels.size(); i++) begin
      index = i;
      level = levels[i];
      tag = "";
      conversions(level_settle);
      tag = "level";
      conversions(level_conversions - level_settle);
    end
    tag = "";
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("cal_amplitude=%f", cal_amplitude)
        || !$value$plusargs("thd_amplitude=%f", thd_amplitude) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("calibrate=%d", calibrate) || !$value$plusargs("thd_settle=%d", thd_settle)
        || !$value$plusargs("thd_conversions=%d", thd_conversions)
        || !$value$plusargs("level_conversions=%d", level_conversions)
        || !$value$plusargs("level_settle=%d", level_settle) || !$value$plusargs("levels=%s", levels_path)
        || !$value$plusargs("quiet=%d", quiet))
      $fatal(1, "calibration_tb misses a plusarg; see calibration.py for the full set");
    if (mode != "before" && mode != "after")
      $fatal(1, "+mode is before or after, not %s", mode);
    if (calibrate <= 8 || thd_conversions < 1 || level_settle < 0 || level_conversions <= level_settle)
      $fatal(1, "calibration_tb needs conversions to calibrate and to record");
    read_levels(levels_path);

    tag = "";
    sine = 0;
    level = 0.0;
    converted = 0;
    cal_enable = mode == "after";
    #200 rst_n = 1;

    // the logic settles at vcm before the sine starts, and the calibration counts
    // every conversion from reset
    if (mode == "after")
      tag = "cal";
    conversions(8);
    if (mode == "after") begin
      amplitude = cal_amplitude;
      start = $realtime;
      sine = 1;
      conversions(calibrate - 8);
      @(negedge clk) cal_freeze = 1;
      $display("frozen %0d %0d", cal_offset, cal_gain);
    end
    measure();
    if (mode == "after")
      $display("held %0d %0d", cal_offset, cal_gain);
    $display("done");
    $finish;
  end

endmodule
