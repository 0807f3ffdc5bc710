`timescale 1ns / 1ps

module poles_tb;
  logic clk = 0;
  real source = 0.0;
  logic track = 0, preset = 0, drive = 0;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  real ain, sum_low, hold, out_high, out_low;

  localparam real PI = 3.14159265358979;
  localparam real STEP = 100e-9;

  real frequency, amplitude;
  int settle, periods, per_period, count;

  nevrange_model channel (.*);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("settle=%d", settle) || !$value$plusargs("periods=%d", periods))
      $fatal(1, "poles_tb needs +frequency, +amplitude, +settle and +periods");
    per_period = $rtoi(1.0 / (frequency * STEP) + 0.5);
    if (frequency <= 0 || amplitude <= 0 || periods < 1 || settle < 0
        || $abs(per_period * frequency * STEP - 1.0) > 1e-9)
      $fatal(1, "poles_tb needs a frequency with a whole number of model steps in its period");
    count = 0;
  end

  // the source moves between clock edges, so the model never reads it mid-update
  always @(negedge clk)
    source = amplitude * $sin(2.0 * PI * frequency * STEP * count);

  always @(posedge clk) begin
    count++;
    if (count > settle * per_period)
      $display("wave %.12e %.12e %.12e", ain, out_high, out_low);
    if (count == (settle + periods) * per_period)
      $finish;
  end

endmodule
