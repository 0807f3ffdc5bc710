`timescale 1ns / 1ps

module budget_tb;
  logic clk = 0, rst_n = 0;
  logic track, preset, drive, range_low, merged_valid;
  logic track_channel, preset_channel, drive_channel;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  logic signed [18:0] merged;
  logic signed [12:0] cal_offset;
  logic signed [15:0] cal_gain;
  real source = 0.0;
  real ain, sum_low, hold, out_high, out_low;

  real amplitude, frequency, start;
  int conversions, settle, taken, hold_on;

  nevrange_model channel (
    .clk(clk), .source(source), .track(track_channel), .preset(preset_channel), .drive(drive_channel),
    .sample(sample), .code_valid(code_valid), .code_high(code_high), .code_low(code_low),
    .ain(ain), .sum_low(sum_low), .hold(hold), .out_high(out_high), .out_low(out_low)
  );

  merge_ctrl control (
    .clk(clk), .rst_n(rst_n), .code_valid(code_valid), .code_high(code_high), .code_low(code_low),
    .cal_enable(1'b0), .cal_freeze(1'b0), .track(track), .preset(preset), .drive(drive), .range_low(range_low),
    .merged(merged), .merged_valid(merged_valid), .cal_offset(cal_offset), .cal_gain(cal_gain)
  );

  // the record without the hold gates the switches here, outside the logic
  assign track_channel = track && hold_on != 0;
  assign preset_channel = preset && hold_on != 0;
  assign drive_channel = drive && hold_on != 0;

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("conversions=%d", conversions) || !$value$plusargs("settle=%d", settle)
        || !$value$plusargs("hold=%d", hold_on))
      $fatal(1, "budget_tb needs +amplitude, +frequency, +conversions, +settle and +hold");
    if (conversions < 1 || settle < 0)
      $fatal(1, "budget_tb needs at least one conversion");
    start = 25e3;
    taken = 0;
    #200 rst_n = 1;
  end

  // sine from 25 us, once the logic has settled at vcm
  always @(posedge clk)
    source <= $realtime < start ? 0.0 : amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - start) * 1e-9);

  always @(posedge clk)
    if (merged_valid) begin
      if (taken >= settle)
        $display("merged %0d %0d %0d", merged, range_low, drive);
      taken++;
      if (taken == settle + conversions)
        $finish;
    end
endmodule
