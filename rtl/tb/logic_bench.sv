`timescale 1ns / 1ps

module logic_bench;
  localparam real PERIOD = 100.0;
  // ain over source, with both ranges' input resistors loading the filter
  localparam real FILTER_GAIN = 0.9277;
  localparam real HOLD_LIMIT = 5e-3;
  localparam int T_NEAR = 3584;
  localparam int T_LOW = 3840;
  localparam int T_DRIVE = 4096;
  localparam int T_SAT = 4500;
  localparam int SETTLE_COUNT = 4;
  localparam int REFRESH_AFTER = 4;
  localparam int RELEASE_AFTER = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real source = 0.0;

  logic sample, code_valid;
  logic signed [15:0] code_high, code_low;
  real ain, sum_low, hold, out_high, out_low;
  logic track, preset, drive, range_low, merged_valid;
  logic signed [18:0] merged;
  logic cal_enable = 1'b0, cal_freeze = 1'b0;
  logic signed [12:0] cal_offset;
  logic signed [15:0] cal_gain;

  nevrange_model model (
    .clk, .source, .track, .preset, .drive, .sample, .code_valid, .code_high, .code_low,
    .ain, .sum_low, .hold, .out_high, .out_low
  );

  merge_ctrl dut (
    .clk, .rst_n, .code_valid, .code_high, .code_low, .cal_enable, .cal_freeze, .track, .preset, .drive,
    .range_low, .merged, .merged_valid, .cal_offset, .cal_gain
  );

  always #(PERIOD / 2) clk = ~clk;

  // case bookkeeping
  string case_name = "start";
  real hold_worst = 0.0;
  string reason = "";
  int case_errors = 0;
  int failures = 0;
  int cases = 0;

  function automatic void fail(input string why);
    if (case_errors == 0) reason = $sformatf("%s at %.1f us", why, $realtime / 1e3);
    case_errors++;
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
    reason = "";
    hold_worst = 0.0;
  endtask

  task automatic end_case(input string checked);
    cases++;
    if (case_errors == 0) begin
      $display("case %-22s pass: %s", case_name, checked);
    end else begin
      failures++;
      $display("case %-22s FAIL: %s (%0d failed checks)", case_name, reason, case_errors);
    end
  endtask

  function automatic string range_name(input logic low);
    return low ? "low" : "high";
  endfunction

  function automatic int magnitude_of(input int code);
    return code < 0 ? -code : code;
  endfunction

  // reference of the range rules, fed with the switch states seen at each sampling instant
  logic [2:0] at_sample[$];
  int released_edges = 0;
  int codes_since_reset, previous, settled, band, below;
  bit have_previous, hold_valid, hold_pending, level_only;
  bit track_expected, preset_expected, drive_expected, range_expected;
  logic signed [18:0] merged_expected;
  bit merged_due = 0;
  int compare_in = 0;

  task automatic clear_reference();
    codes_since_reset = 0;
    have_previous = 0;
    previous = 0;
    settled = 0;
    band = 0;
    below = 0;
    hold_valid = 0;
    hold_pending = 0;
    level_only = 0;
    track_expected = 0;
    preset_expected = 0;
    drive_expected = 0;
    merged_due = 0;
    compare_in = 0;
  endtask

  task automatic expect_next(input int high, input int low, input logic [2:0] sampled);
    int magnitude, prediction, look_ahead, demand;
    bit sampled_track, sampled_preset, sampled_drive;
    bit low_valid, spoiled, near, in_band, refresh, new_track, new_preset, new_drive, opened;

    {sampled_track, sampled_preset, sampled_drive} = sampled;
    magnitude = magnitude_of(high);
    if (!have_previous) previous = high;
    prediction = magnitude + 2 * magnitude_of(high - previous);
    look_ahead = magnitude + 8 * magnitude_of(high - previous);
    previous = high;
    have_previous = 1;
    codes_since_reset++;

    if (magnitude < T_DRIVE && !sampled_drive && codes_since_reset > 2)
      settled = settled < SETTLE_COUNT ? settled + 1 : settled;
    else
      settled = 0;
    low_valid = settled == SETTLE_COUNT;

    spoiled = magnitude >= T_SAT && sampled_track && !sampled_preset;
    if (spoiled) begin
      hold_valid = 0;
      hold_pending = 0;
    end else if (hold_pending && !sampled_track) begin
      hold_valid = magnitude < T_SAT;
      hold_pending = 0;
    end

    near = low_valid && prediction < T_NEAR;
    in_band = low_valid && !near && !drive_expected && magnitude < T_DRIVE;
    refresh = in_band && band == REFRESH_AFTER;
    band = (in_band && !refresh) ? band + 1 : 0;
    new_preset = !hold_valid && magnitude >= T_SAT && !track_expected;
    new_track = near || refresh || new_preset;
    opened = track_expected && !new_track;
    if (new_track) begin
      hold_valid = 0;
      hold_pending = 0;
    end else if (opened && preset_expected) begin
      hold_valid = 1;
    end else if (opened && !spoiled) begin
      hold_pending = 1;
    end

    below = (drive_expected && magnitude < T_DRIVE) ? below + 1 : 0;
    if (magnitude >= T_DRIVE) begin
      level_only = 0;
    end else if (below == RELEASE_AFTER) begin
      level_only = 1;
      below = 0;
    end
    demand = level_only ? magnitude : prediction;
    if (new_track || !hold_valid) new_drive = 0;
    else if (demand >= T_DRIVE) new_drive = 1;
    else if (look_ahead < T_NEAR || level_only) new_drive = 0;
    else new_drive = drive_expected;

    range_expected = low_valid && magnitude < T_LOW && low != 32767 && low != -32768;
    merged_expected = range_expected ? 19'(low) : 19'(high * 8);
    track_expected = new_track;
    preset_expected = new_preset;
    drive_expected = new_drive;
  endtask

  logic track_before, drive_before, track_earlier, drive_earlier, preset_before;
  bit sum_low_tracked = 0, opened_this_conversion = 0;

  always @(posedge clk) begin
    if (!rst_n) begin
      clear_reference();
      released_edges = 0;
    end else if (released_edges < 3) begin
      released_edges++;
    end

    if (sample) at_sample.push_back({track, preset, drive});

    // outputs while reset is asserted
    if (!rst_n && {track, preset, drive, range_low, merged, merged_valid} !== '0)
      fail("an output is not zero during reset");
    if (rst_n && ^{track, preset, drive, range_low, merged, merged_valid} === 1'bx)
      fail("an output is unknown");

    // code used, one clock after the strobe
    if (merged_due) begin
      merged_due = 0;
      if (merged_valid !== 1'b1) fail("merged_valid missing after a strobe");
      if (merged !== merged_expected || range_low !== range_expected)
        fail($sformatf("merged %0d from the %s range, expected %0d from the %s range", merged,
                       range_name(range_low), merged_expected, range_name(range_expected)));
    end else if (rst_n && merged_valid === 1'b1) begin
      fail("merged_valid without a strobe");
    end

    // switches, once every closing has been made
    if (compare_in > 0 && --compare_in == 0)
      if ({track, preset, drive} !== {track_expected, preset_expected, drive_expected})
        fail($sformatf("track preset drive %b%b%b, rules give %b%b%b", track, preset, drive,
                       track_expected, preset_expected, drive_expected));

    if (code_valid) begin
      logic [2:0] sampled;
      if (at_sample.size() == 0) begin
        fail("a code arrived with no sample recorded");
        sampled = '0;
      end else begin
        sampled = at_sample.pop_front();
      end
      // the logic's reset synchroniser lets it take strobes from the third clock after release
      if (rst_n && released_edges >= 3) begin
        expect_next(code_high, code_low, sampled);
        merged_due = 1;
        compare_in = 5;
      end
      opened_this_conversion = 0;
    end

    // break before make
    if (track && drive) fail("sw1 and sw2 closed together");
    if (track && !track_before && (drive_before || drive_earlier)) fail("sw1 closed within two clocks of sw2 opening");
    if (drive && !drive_before && (track_before || track_earlier)) fail("sw2 closed within two clocks of sw1 opening");
    if (preset !== preset_before && (track || track_before)) fail("preset changed while sw1 was closed");

    // sw2 stays open in the conversion in which sw1 opened from sum_low
    if (!track && track_before && sum_low_tracked) opened_this_conversion = 1;
    if (drive && !drive_before && opened_this_conversion) fail("sw2 closed in the conversion in which sw1 opened");
    if (track) sum_low_tracked = !preset;

    // the hold that sw2 forces onto sum_low
    if (drive && (hold > HOLD_LIMIT || hold < -HOLD_LIMIT))
      fail($sformatf("sw2 forced a hold of %.1f mV", hold * 1e3));
    if (drive && (hold > hold_worst || -hold > hold_worst)) hold_worst = hold < 0.0 ? -hold : hold;

    track_earlier = track_before;
    drive_earlier = drive_before;
    track_before = track;
    drive_before = drive;
    preset_before = preset;
  end

  // stimulus helpers
  real amplitude = 0.0;
  real frequency = 0.0;
  real sine_start = 0.0;

  always @(negedge clk)
    if (amplitude != 0.0)
      source = amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - sine_start) * 1e-9);

  function automatic real at_ain(input real volts);
    return volts / FILTER_GAIN;
  endfunction

  task automatic set_level(input real volts);
    amplitude = 0.0;
    source = volts;
  endtask

  task automatic wait_strobe();
    do @(posedge clk); while (code_valid !== 1'b1);
  endtask

  task automatic wait_sample();
    do @(posedge clk); while (sample !== 1'b1);
  endtask

  // strobe plus five clocks, when every switch has moved
  task automatic next_conversion();
    wait_strobe();
    repeat (5) @(posedge clk);
  endtask

  task automatic conversions(input int count);
    repeat (count) next_conversion();
  endtask

  // at a given number of clocks after the next sampling instant
  task automatic after_sample(input int clocks);
    wait_sample();
    repeat (clocks - 1) @(posedge clk);
    #1;
  endtask

  task automatic restart(input real volts, input int clocks);
    #(PERIOD / 4) rst_n = 1'b0;
    set_level(volts);
    repeat (clocks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic start_tracking(input real volts, input string change);
    restart(volts, 20);
    conversions(14);
    if (!track) fail({"sw1 was not tracking before ", change});
  endtask

  // cases
  task automatic sine_from_reset();
    bit tracked = 0, driven = 0, released = 0, presets = 0;
    begin_case("sine_from_reset");
    #(PERIOD / 4) rst_n = 1'b0;

    // a hold left far from vcm, as leakage leaves it at power-up
    model.v_hold = 0.6;
    frequency = 5e3;
    sine_start = $realtime;
    amplitude = 1.9;
    repeat (200) @(negedge clk);
    rst_n = 1'b1;

    repeat (80) begin
      next_conversion();
      if (drive && !tracked) fail("sw2 closed before any tracking or preset had passed");
      if (track) tracked = 1;
      if (preset) presets = 1;
      if (driven && !drive) released = 1;
      if (drive) driven = 1;
      if (range_low) fail("the low range was used on the full-scale sine");
    end
    if (!driven) fail("sw2 never closed on the sine");
    if (!presets) fail("no preset on the sine");
    if (released) fail("the sine released sw2");
    end_case($sformatf("sw2 only after a completed preset and never released, hold within %.1f uV",
                       hold_worst * 1e6));
  endtask

  task automatic thd_stimulus();
    bit driven = 0, released = 0, presets = 0;
    begin_case("thd_stimulus");
    restart(0.0, 20);
    conversions(20);
    if (!track) fail("sw1 was not tracking at vcm before the sine");
    frequency = 5e3;
    sine_start = $realtime;
    amplitude = 1.9;
    repeat (80) begin
      next_conversion();
      if (preset) presets = 1;
      if (driven && !drive) released = 1;
      if (drive) driven = 1;
    end
    if (!driven) fail("sw2 never closed on the sine");
    if (released) fail("the sine released sw2");
    end_case($sformatf("%s, sw2 engaged and never released",
                       presets ? "preset after the spoiled tracking" : "no preset"));
  endtask

  task automatic fast_exit();
    int after = 0, preset_at = 0, drive_at = 0;
    begin_case("fast_exit");
    start_tracking(at_ain(0.1), "the step");
    after_sample(25);
    set_level(1.0);
    repeat (12) begin
      next_conversion();
      after++;
      if (preset && preset_at == 0) preset_at = after;
      if (drive && drive_at == 0) drive_at = after;
      if (drive_at != 0 && !drive) fail("sw2 opened again at 1 V");
    end
    if (preset_at == 0) fail("no preset after the step");
    if (drive_at == 0) fail("sw2 never closed after the step");
    if (drive_at != 0 && drive_at <= preset_at) fail("sw2 closed before the preset");
    end_case($sformatf("preset %0d and sw2 %0d conversions after the step", preset_at, drive_at));
  endtask

  task automatic saturated_through_sw1();
    bit saturated_seen = 0, tracking_again = 0;
    int code_count = 0;
    begin_case("saturated_through_sw1");
    start_tracking(at_ain(0.1), "the pulse");

    // a 4 us pulse to 1 V around one sampling instant
    after_sample(30);
    set_level(1.0);
    repeat (40) @(posedge clk);
    #1 set_level(at_ain(0.1));

    repeat (14) begin
      wait_strobe();
      if (magnitude_of(code_high) >= T_SAT) saturated_seen = 1;
      repeat (5) @(posedge clk);
      code_count++;
      if (drive) fail("sw2 closed after a saturated sample through sw1");
      if (code_count > 4 && track) tracking_again = 1;
    end
    if (!saturated_seen) fail("no code of the pulse reached T_SAT");
    if (!tracking_again) fail("sw1 never tracked again after the pulse");
    if (hold > HOLD_LIMIT || hold < -HOLD_LIMIT) fail($sformatf("hold left at %.1f mV", hold * 1e3));
    end_case("sw2 stayed open, sw1 tracked again once the low range had settled");
  endtask

  task automatic step_after_sample();
    bit opened = 0, presets = 0;
    begin_case("step_after_sample");
    start_tracking(at_ain(0.1), "the steps");

    // the first code at 0.22 V opens sw1 by its slope, 1 us after the sample that the step follows
    after_sample(20);
    set_level(at_ain(0.22));
    after_sample(1);
    after_sample(5);
    set_level(1.0);
    next_conversion();
    opened = !track;
    if (!opened) fail("sw1 did not open 0.5 us after the step");

    repeat (10) begin
      if (drive && !presets) fail("sw2 closed on the hold taken after the step");
      if (preset) presets = 1;
      next_conversion();
    end
    if (!presets) fail("no preset followed the step");
    if (!drive) fail("sw2 never closed after the preset");
    end_case("the hold taken 0.5 us after the step stayed invalid, preset and sw2 followed");
  endtask

  task automatic parked_band();
    int window = 0, longest = 0, outside = 0, driven = 0;
    begin_case("parked_band");
    restart(0.0, 20);
    conversions(10);
    set_level(at_ain(0.23));
    conversions(10);
    repeat (2000) begin
      wait_strobe();
      if (magnitude_of(code_high) < T_NEAR || magnitude_of(code_high) >= T_DRIVE) outside++;
      repeat (5) @(posedge clk);
      window = track ? 0 : window + 1;
      if (window > longest) longest = window;
      if (drive) driven++;
    end
    if (outside != 0) fail($sformatf("%0d codes outside the band between T_NEAR and T_DRIVE", outside));
    if (longest > 4) fail($sformatf("sw1 stayed open for %0d conversions", longest));
    if (driven != 0) fail($sformatf("sw2 closed in %0d conversions", driven));
    if (ain < 0.229 || ain > 0.231) fail($sformatf("ain parked at %.4f V", ain));
    end_case($sformatf("10 ms at ain %.4f V, sw1 open at most %0d conversions in a row", ain, longest));
  endtask

  task automatic release_in_band();
    int below_count = 0, released_after = 0, after_release = 0, tracked_after = 0, code;
    bit low_used = 0, was_driving;
    begin_case("release_in_band");
    restart(1.0, 20);
    conversions(16);
    if (!drive) fail("sw2 was not driving at 1 V");
    set_level(at_ain(0.23));
    repeat (110) begin
      was_driving = drive;
      wait_strobe();
      code = code_high;
      repeat (5) @(posedge clk);
      if (was_driving && magnitude_of(code) < T_DRIVE) below_count++;
      else if (was_driving) below_count = 0;
      if (was_driving && !drive && released_after == 0) released_after = below_count;
      if (released_after != 0) after_release++;
      if (released_after != 0 && drive) fail("sw2 closed again inside the band");
      if (after_release > 20 && track) tracked_after++;
      if (after_release > 20 && range_low) low_used = 1;
    end
    if (released_after != RELEASE_AFTER)
      fail($sformatf("sw2 released after %0d conversions below T_DRIVE", released_after));
    if (tracked_after == 0) fail("no refresh after the release");
    if (!low_used) fail("the low range was not used after the release");
    end_case($sformatf("sw2 released after %0d conversions below T_DRIVE, then refresh and low range",
                       released_after));
  endtask

  // states of the logic that reset must leave from
  localparam int STATES = 11;
  string state_names[STATES] = '{"waiting to settle", "low valid", "tracking sum_low", "preset",
                                 "hold pending", "hold valid, open", "open in band", "driving",
                                 "driving below 4096", "level only", "switch closing"};

  function automatic logic [STATES-1:0] state_now();
    logic [STATES-1:0] state;
    state[0] = dut.settled != 0 && dut.settled != SETTLE_COUNT;
    state[1] = dut.settled == SETTLE_COUNT;
    state[2] = dut.want_track && !dut.want_preset;
    state[3] = dut.want_preset;
    state[4] = dut.hold_pending;
    state[5] = dut.hold_valid && !dut.want_track && !dut.want_drive;
    state[6] = dut.open_in_band != 0;
    state[7] = dut.want_drive;
    state[8] = dut.below_driving != 0;
    state[9] = dut.level_only;
    state[10] = dut.want_track != track || dut.want_drive != drive || dut.want_preset != preset;
    return state;
  endfunction

  task automatic reset_every_state();
    real levels[6] = '{0.0, at_ain(0.23), 1.0, at_ain(0.23), at_ain(-0.1), -1.0};
    int lengths[6] = '{12, 14, 8, 70, 10, 6};
    int entered[STATES];
    int offsets[6] = '{0, 1, 2, 3, 4, 20};
    int resets = 0, missed = 0, step = 0, chosen;
    logic [STATES-1:0] state;
    begin_case("reset_every_state");
    restart(0.0, 20);
    foreach (entered[i]) entered[i] = 0;

    for (int cycle = 0; cycle < 40 && resets < STATES; cycle++)
      for (int segment = 0; segment < 6; segment++) begin
        set_level(levels[segment]);
        repeat (lengths[segment]) begin
          chosen = -1;
          wait_strobe();
          repeat (offsets[step++ % 6]) @(posedge clk);
          #1 state = state_now();
          foreach (state[i])
            if (state[i] && entered[i] == 0 && chosen < 0) chosen = i;
          if (chosen >= 0) begin
            entered[chosen]++;
            resets++;
            rst_n = 1'b0;
            #1 if ({track, preset, drive, range_low, merged, merged_valid} !== '0)
              fail($sformatf("outputs not cleared by reset from %s", state_names[chosen]));
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
          end
        end
      end

    foreach (entered[i])
      if (entered[i] == 0) begin
        missed++;
        fail($sformatf("never reset from %s", state_names[i]));
      end
    end_case($sformatf("%0d resets, one from each of %0d states, and the logic restarted by the rules",
                       resets, STATES - missed));
  endtask

  initial begin
    clear_reference();
    sine_from_reset();
    thd_stimulus();
    fast_exit();
    saturated_through_sw1();
    step_after_sample();
    parked_band();
    release_in_band();
    reset_every_state();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
