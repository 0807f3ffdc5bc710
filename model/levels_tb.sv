`timescale 1ns / 1ps

module levels_tb;
  logic clk = 0;
  real source = 0.0;
  logic track = 0, preset = 0, drive = 0;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  real ain, sum_low, hold, out_high, out_low;

  real first, second;
  int conversions, settle, level, taken, printed;
  int pending_level [$];
  real pending_ain [$];

  nevrange_model channel (.*);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("first=%f", first) || !$value$plusargs("second=%f", second)
        || !$value$plusargs("conversions=%d", conversions) || !$value$plusargs("settle=%d", settle))
      $fatal(1, "levels_tb needs +first, +second, +conversions and +settle");
    if (conversions < 1 || settle < 1)
      $fatal(1, "levels_tb needs at least one conversion and one to settle");
    level = 0;
    taken = 0;
    printed = 0;
    source = first;
  end

  // each sample is tagged with its level, or -1 while the channel settles
  always @(posedge clk) begin
    if (sample) begin
      pending_level.push_back(taken >= settle && level < 2 ? level : -1);
      pending_ain.push_back(ain);
      taken++;
      if (taken == settle + conversions) begin
        source = second;
        level++;
        taken = 0;
      end
    end

    if (code_valid) begin
      if (pending_level.size() == 0)
        $fatal(1, "a code arrived with no sample before it");
      if (pending_level[0] >= 0) begin
        $display("record %0d %.9e %0d %0d", pending_level[0], pending_ain[0], code_high, code_low);
        printed++;
      end
      void'(pending_level.pop_front());
      void'(pending_ain.pop_front());
      if (printed == 2 * conversions)
        $finish;
    end
  end

endmodule
