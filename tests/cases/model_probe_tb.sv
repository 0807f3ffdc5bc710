`timescale 1ns / 1ps

module model_probe_tb;
  logic clk = 0;
  real source = 0.0;
  logic track = 0, preset = 0, drive = 0;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  real ain, sum_low, hold, out_high, out_low;
  int clocks = 0, steps, drive_from, open_at;
  real level;

  nevrange_model channel (.*);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("source=%f", level) || !$value$plusargs("steps=%d", steps))
      $fatal(1, "model_probe_tb needs +source and +steps");
    if (!$value$plusargs("open=%d", open_at))
      open_at = 0;
    if (!$value$plusargs("drive=%d", drive_from))
      drive_from = steps + 1;
    preset = $test$plusargs("preset");
    track = open_at > 0;
  end

  always @(posedge clk) begin
    clocks++;
    if (sample)
      $display("sample %0d", clocks - 1);
    if (code_valid)
      $display("code %0d %0d %0d", clocks - 1, code_high, code_low);
    if (clocks == open_at)
      track <= 0;
    if (clocks == drive_from) begin
      source = level;
      drive <= 1;
    end else if (clocks == 1 && drive_from > steps)
      source = level;
    if (clocks == steps) begin
      $display("state %.9e %.9e %.9e %.9e %.9e", ain, sum_low, hold, out_high, out_low);
      $finish;
    end
  end
endmodule
