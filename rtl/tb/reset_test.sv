`timescale 1ns / 1ps

module reset_test;
  localparam int PERIOD = 100;
  localparam int CONVERSION = 50;
  localparam int SEGMENTS = 10;
  localparam int CONVERSIONS = 170;
  localparam int STATES = 15;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic code_valid = 1'b0;
  logic signed [15:0] code_high = '0, code_low = '0;
  logic track, preset, drive, range_low, merged_valid;
  logic signed [18:0] merged;
  logic cal_enable = 1'b1, cal_freeze = 1'b0;
  logic signed [12:0] cal_offset;
  logic signed [15:0] cal_gain;

  merge_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // high-range codes that walk the logic through every state
  // the long stay at 3800 after driving reaches the release of a level parked in the band
  function automatic int level(int k);
    int levels[SEGMENTS] = '{-10000, 3800, 1000, -3800, 6000, 3800, 1000, 9000, -3800, 0};
    int lengths[SEGMENTS] = '{10, 20, 10, 10, 10, 70, 10, 10, 10, 10};
    foreach (lengths[i]) begin
      if (k < lengths[i]) return levels[i];
      k -= lengths[i];
    end
    return 0;
  endfunction

  // the low range 40 codes and 0.5 % above the high one, so that both trims learn
  function automatic logic signed [15:0] low_code(int high);
    int low = 8 * high + 40 + 8 * high / 200;
    if (low > 32767) low = 32767;
    if (low < -32768) low = -32768;
    return 16'(low);
  endfunction

  string names[STATES] = '{"power-up", "waiting to settle", "low valid", "tracking sum_low", "preset",
                           "hold pending", "hold valid, open", "open in band", "refresh", "driving",
                           "driving below 4096", "level only", "switch closing", "far errors stored",
                           "trims learned"};
  int entered[STATES];
  int unknown = 0;
  int resets = 0;

  function automatic logic [STATES-1:0] state_now();
    logic [STATES-1:0] state;
    int magnitude = dut.previous < 0 ? -dut.previous : dut.previous;

    state[0] = $isunknown(dut.want_track);
    state[1] = dut.settled != 4 && !dut.want_track && !dut.want_drive && !dut.hold_valid;
    state[2] = dut.settled == 4;
    state[3] = dut.want_track && !dut.want_preset;
    state[4] = dut.want_preset;
    state[5] = dut.hold_pending;
    state[6] = dut.hold_valid && !dut.want_track && !dut.want_drive;
    state[7] = dut.open_in_band != 0;
    state[8] = dut.want_track && dut.settled == 4 && magnitude >= 3584 && magnitude < 4096;
    state[9] = dut.want_drive;
    state[10] = dut.below_driving != 0;
    state[11] = dut.level_only;
    state[12] = dut.closing != 0;
    state[13] = dut.far_positive_left != 0 || dut.far_negative_left != 0;
    state[14] = dut.cal_offset != 0 || dut.cal_gain != 0;
    return state;
  endfunction

  task automatic count_unknown();
    logic [52:0] outputs = {track, preset, drive, range_low, merged, merged_valid, cal_offset, cal_gain};
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
  endtask

  // asserted between clock edges with unknown inputs, released at a falling edge
  task automatic enter_reset();
    logic [STATES-1:0] state = state_now();
    foreach (state[i])
      if (state[i] === 1'b1) entered[i]++;
    resets++;

    #(PERIOD / 4);
    rst_n = 1'b0;
    code_valid = 1'bx;
    code_high = 'x;
    code_low = 'x;
    #1 count_unknown();
    repeat (3) begin
      @(negedge clk);
      count_unknown();
    end

    code_valid = 1'b0;
    code_high = '0;
    code_low = '0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk);
      count_unknown();
    end
  endtask

  task automatic run_until(int last, int offset);
    for (int k = 0; k <= last; k++) begin
      repeat (CONVERSION - 1) @(negedge clk);
      code_valid = 1'b1;
      code_high = 16'(level(k));
      code_low = low_code(level(k));
      @(negedge clk);
      code_valid = 1'b0;
    end
    repeat (offset) @(negedge clk);
  endtask

  int offsets[5] = '{0, 1, 2, 3, 25};
  int missed = 0;

  initial begin
    repeat (2) @(negedge clk);
    enter_reset();

    for (int last = 0; last < CONVERSIONS; last++)
      foreach (offsets[i]) begin
        run_until(last, offsets[i]);
        enter_reset();
      end

    foreach (names[i]) begin
      $display("reset from %-20s %4d times", names[i], entered[i]);
      if (entered[i] == 0) missed++;
    end
    if (missed != 0) $fatal(1, "%0d states never reached before a reset", missed);

    $display("resets = %0d", resets);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
