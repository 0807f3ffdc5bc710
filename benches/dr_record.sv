`timescale 1ns / 1ps

module dr_record;

  localparam int SETTLE = 8;
  localparam int RECORDS = 4096;
  localparam int STEPS = 64;
  localparam real STEP = 0.1;

  logic clk = 0, track = 0, preset = 0, drive = 0;
  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  real source = 0.0;
  real ain, sum_low, hold, out_high, out_low;

  string path;
  int file;
  int taken = 0, written = 0, clocks = 0;
  real ain_taken [$];
  string segment_taken [$];

  nevrange_model channel (
    .clk(clk), .source(source), .track(track), .preset(preset), .drive(drive),
    .sample(sample), .code_valid(code_valid), .code_high(code_high), .code_low(code_low),
    .ain(ain), .sum_low(sum_low), .hold(hold), .out_high(out_high), .out_low(out_low)
  );

  always #50 clk = ~clk;

  // segment of a sample: the record at vcm, then a step either side for the gains
  function automatic string segment(input int index);
    if (index < SETTLE + RECORDS)
      return index < SETTLE ? "" : "vcm";
    index -= SETTLE + RECORDS;
    if (index < SETTLE + STEPS)
      return index < SETTLE ? "" : "plus";
    index -= SETTLE + STEPS;
    return index < SETTLE ? "" : "minus";
  endfunction

  function automatic real level(input int index);
    if (index < SETTLE + RECORDS)
      return 0.0;
    return index < 2 * SETTLE + RECORDS + STEPS ? STEP : -STEP;
  endfunction

  initial begin
    if (!$value$plusargs("records=%s", path))
      $fatal(1, "no +records=FILE given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    $fdisplay(file, "segment ain code_high code_low");
  end

  // the model presents sample, ain and the codes one clock after it computes them
  always @(posedge clk) begin
    clocks++;
    if (sample) begin
      ain_taken.push_back(ain);
      segment_taken.push_back(segment(taken));
      taken++;
      source <= level(taken);
    end

    if (code_valid) begin
      if (ain_taken.size() == 0)
        $fatal(1, "a code arrived before any sample");
      if (segment_taken[0] != "")
        $fdisplay(file, "%s %.9e %0d %0d", segment_taken[0], ain_taken[0], code_high, code_low);
      void'(ain_taken.pop_front());
      void'(segment_taken.pop_front());
      written++;
      if (written == 3 * SETTLE + RECORDS + 2 * STEPS) begin
        $fclose(file);
        $finish;
      end
    end

    // a conversion takes 50 clocks, so twice that per code is far past any working model
    if (clocks > 100 * (3 * SETTLE + RECORDS + 2 * STEPS + 2))
      $fatal(1, "only %0d codes after %0d clocks", written, clocks);
  end

endmodule
