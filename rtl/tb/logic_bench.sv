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
  localparam int RELEASE_AFTER = 16;
  localparam int QUIET_SLOPE = 256;
  localparam int NEAR = 4096;
  localparam int FAR = 16384;
  localparam int FAR_USES = 16;
  // low-range codes per volt at ain, and g's unit
  localparam real CODES_PER_VOLT = 131072.0;
  localparam real GAIN_UNIT = 1048576.0;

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

  // the cases on codes formed in the bench stop this clock, and with it the model
  bit clock_running = 1;

  always begin
    #(PERIOD / 2) clk = ~clk;
    if (!clock_running) wait (clock_running);
  end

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

  task automatic finish_bench();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // the bench stops at the first failing case, so that a planted fault's rerun is short
  task automatic end_case(input string checked);
    cases++;
    if (case_errors == 0) begin
      $display("case %-22s pass: %s", case_name, checked);
    end else begin
      failures++;
      $display("case %-22s FAIL: %s (%0d failed checks)", case_name, reason, case_errors);
      $display("stopped at the first failing case; the cases after it were not run");
      finish_bench();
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

  // codes that may move the trims, and why the others may not
  localparam int GATES = 5;
  string gate_names[GATES] = '{"sw2 closed", "low range unsettled", "outside the band", "clipped low code", "steep slope"};
  int gated[GATES];
  int positive_left, negative_left, slope_before;
  bit offset_may_move, gain_may_move;
  logic signed [12:0] offset_before;
  logic signed [15:0] gain_before;
  logic [28:0] trims_before;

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
    positive_left = 0;
    negative_left = 0;
    slope_before = 0;
    offset_may_move = 0;
    gain_may_move = 0;
  endtask

  // corrections: y' = y - round(g y / 2^20), x' = 8c + d within 19 bits
  function automatic int low_trimmed(input int low, input int gain);
    longint product = longint'(gain) * low;
    return low - int'((product + 524288) >>> 20);
  endfunction

  function automatic int high_trimmed(input int high, input int offset);
    int shifted = 8 * high + offset;
    return shifted > 262143 ? 262143 : shifted < -262144 ? -262144 : shifted;
  endfunction

  task automatic expect_next(input int high, input int low, input logic [3:0] sampled);
    int magnitude, prediction, look_ahead, demand, slope;
    bit sampled_track, sampled_preset, sampled_drive, had_previous, clipped, quiet, running, pair, far;
    bit low_valid, spoiled, near, in_band, refresh, new_track, new_preset, new_drive, opened;

    {sampled_track, sampled_preset, sampled_drive} = sampled[3:1];
    magnitude = magnitude_of(high);
    had_previous = have_previous;
    if (!have_previous) previous = high;
    slope = magnitude_of(high - previous);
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

    quiet = 2 * slope < QUIET_SLOPE;
    below = (drive_expected && magnitude < T_DRIVE && quiet) ? below + 1 : 0;
    if (magnitude >= T_DRIVE) begin
      level_only = 0;
    end else if (below == RELEASE_AFTER) begin
      level_only = 1;
      below = 0;
    end
    demand = level_only ? magnitude : prediction;
    if (new_track || !hold_valid) new_drive = 0;
    else if (demand >= T_DRIVE) new_drive = 1;
    else if (look_ahead < T_NEAR || (4 * slope < slope_before && prediction < T_NEAR) || level_only) new_drive = 0;
    else new_drive = drive_expected;

    clipped = low == 32767 || low == -32768;
    range_expected = low_valid && magnitude < T_LOW && !clipped;
    if (!cal_enable) merged_expected = range_expected ? 19'(low) : 19'(high * 8);
    else merged_expected = range_expected ? 19'(low_trimmed(low, cal_gain)) : 19'(high_trimmed(high, cal_offset));

    // pairs, and the gate that stopped each code that would have been one
    running = cal_enable && !cal_freeze;
    pair = running && range_expected && had_previous && quiet;
    far = magnitude_of(low) > FAR;
    offset_may_move = pair && magnitude_of(low) < NEAR;
    gain_may_move = pair && far && (low >= 0 ? negative_left : positive_left) > 0;
    if (gain_may_move && low >= 0) negative_left--;
    if (gain_may_move && low < 0) positive_left--;
    if (pair && far && low >= 0) positive_left = FAR_USES;
    if (pair && far && low < 0) negative_left = FAR_USES;
    if (running && !pair && (far || magnitude_of(low) < NEAR)) begin
      if (sampled_drive) gated[0]++;
      else if (!low_valid) gated[1]++;
      else if (magnitude >= T_LOW) gated[2]++;
      else if (clipped) gated[3]++;
      else if (had_previous) gated[4]++;
    end
    slope_before = slope;
    track_expected = new_track;
    preset_expected = new_preset;
    drive_expected = new_drive;
  endtask

  logic track_before, drive_before, track_earlier, drive_earlier, preset_before;
  bit sum_low_tracked = 0, opened_this_conversion = 0;

  // samples of at least T_DRIVE taken with sw2 open while the hold was valid
  bit watch_release = 0;
  int outside_samples = 0, release_misses = 0;
  bit strobe_before = 0;

  always @(posedge clk) begin
    if (!rst_n) begin
      clear_reference();
      released_edges = 0;
    end else if (released_edges < 3) begin
      released_edges++;
    end

    if (sample) at_sample.push_back({track, preset, drive, hold_valid});

    // outputs while reset is asserted
    if (!rst_n && {track, preset, drive, range_low, merged, merged_valid, cal_offset, cal_gain} !== '0)
      fail("an output is not zero during reset");
    if (rst_n && ^{track, preset, drive, range_low, merged, merged_valid, cal_offset, cal_gain} === 1'bx)
      fail("an output is unknown");

    // trims move only at a strobe
    if (rst_n && !strobe_before && {cal_offset, cal_gain} !== trims_before)
      fail("a trim moved between strobes");
    trims_before = {cal_offset, cal_gain};
    strobe_before = code_valid;

    // code used, one clock after the strobe
    if (merged_due) begin
      merged_due = 0;
      if (merged_valid !== 1'b1) fail("merged_valid missing after a strobe");
      if (merged !== merged_expected || range_low !== range_expected)
        fail($sformatf("merged %0d from the %s range, expected %0d from the %s range", merged,
                       range_name(range_low), merged_expected, range_name(range_expected)));
      if (!offset_may_move && cal_offset !== offset_before)
        fail($sformatf("d moved from %0d to %0d on a code that is no near pair", offset_before, cal_offset));
      if (!gain_may_move && cal_gain !== gain_before)
        fail($sformatf("g moved from %0d to %0d on a code that gives no gain update", gain_before, cal_gain));
    end else if (rst_n && merged_valid === 1'b1) begin
      fail("merged_valid without a strobe");
    end

    // switches, once every closing has been made
    if (compare_in > 0 && --compare_in == 0)
      if ({track, preset, drive} !== {track_expected, preset_expected, drive_expected})
        fail($sformatf("track preset drive %b%b%b, rules give %b%b%b", track, preset, drive,
                       track_expected, preset_expected, drive_expected));

    if (code_valid) begin
      logic [3:0] sampled;
      if (at_sample.size() == 0) begin
        fail("a code arrived with no sample recorded");
        sampled = '0;
      end else begin
        sampled = at_sample.pop_front();
      end
      // the logic's reset synchroniser lets it take strobes from the third clock after release
      if (rst_n && released_edges >= 3) begin
        offset_before = cal_offset;
        gain_before = cal_gain;
        expect_next(code_high, code_low, sampled);
        merged_due = 1;
        compare_in = 5;
        if (watch_release && magnitude_of(code_high) >= T_DRIVE) begin
          outside_samples++;
          if (!sampled[1] && sampled[0]) release_misses++;
        end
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
  real wave;
  bit cubed = 0;

  always @(negedge clk)
    if (amplitude != 0.0) begin
      wave = $sin(2.0 * 3.14159265358979 * frequency * ($realtime - sine_start) * 1e-9);
      source = amplitude * (cubed ? wave * wave * wave : wave);
    end

  task automatic start_sine(input real volts, input real hertz, input bit cube);
    cubed = cube;
    frequency = hertz;
    sine_start = $realtime;
    amplitude = volts;
  endtask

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
    int below_count = 0, released_after = 0, after_release = 0, tracked_after = 0, code, last;
    bit low_used = 0, was_driving;
    begin_case("release_in_band");
    restart(1.0, 20);
    conversions(16);
    if (!drive) fail("sw2 was not driving at 1 V");
    set_level(at_ain(0.23));
    last = code_high;
    repeat (110) begin
      was_driving = drive;
      wait_strobe();
      code = code_high;
      repeat (5) @(posedge clk);
      if (was_driving && magnitude_of(code) < T_DRIVE && 2 * magnitude_of(code - last) < QUIET_SLOPE) below_count++;
      else if (was_driving) below_count = 0;
      last = code;
      if (was_driving && !drive && released_after == 0) released_after = below_count;
      if (released_after != 0) after_release++;
      if (released_after != 0 && drive) fail("sw2 closed again inside the band");
      if (after_release > 20 && track) tracked_after++;
      if (after_release > 20 && range_low) low_used = 1;
    end
    if (released_after != RELEASE_AFTER)
      fail($sformatf("sw2 released after %0d quiet conversions below T_DRIVE", released_after));
    if (tracked_after == 0) fail("no refresh after the release");
    if (!low_used) fail("the low range was not used after the release");
    end_case($sformatf("sw2 released after %0d quiet conversions below T_DRIVE, then refresh and low range",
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


  // channel figures for the calibration cases
  real gain_low_nominal = 0.0;

  task automatic set_channel(input real offset_low, input real offset_high, input real mismatch);
    @(negedge clk);
    if (gain_low_nominal == 0.0) gain_low_nominal = model.gain_low;
    model.offset_low = offset_low;
    model.offset_high = offset_high;
    model.vos_low = offset_low * model.r_fb_low / (model.r_in_low + model.r_fb_low);
    model.vos_high = offset_high * model.r_fb_high / (model.r_in_high + model.r_fb_high);
    model.gain_low = gain_low_nominal * (1.0 + mismatch);
    model.noise_high_ain = 85e-6;
    model.noise_low_ain = 18.7e-6;
    model.noise_adc = 45e-6;
  endtask

  task automatic set_calibration(input bit enable, input bit freeze);
    @(negedge clk);
    cal_enable = enable;
    cal_freeze = freeze;
  endtask

  // known answers: d in low-range codes, g in units of 2^-20
  function automatic real offset_expected();
    return CODES_PER_VOLT * (model.offset_low - model.offset_high);
  endfunction

  function automatic real gain_expected();
    return (1.0 - 8.0 * model.gain_high / model.gain_low) * GAIN_UNIT;
  endfunction

  function automatic real percent(input real gain);
    return gain / GAIN_UNIT * 100.0;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ain that gives a code, without noise
  function automatic real ain_for_high(input int code);
    return model.offset_high + code / (20480.0 * model.gain_high);
  endfunction

  // A cubed sine spends about a third of its time near zero against a tenth for a sine,
  // so d converges about three times sooner, and still reaches the far pairs of both signs.
  task automatic calibration_signal();
    start_sine(at_ain(0.22), 800.0, 1);
  endtask

  localparam int CONVERGE_AFTER = 3000;
  localparam int CONVERGE_HELD = 400;
  localparam real OFFSET_TOLERANCE = 3.0;
  // a fifth of the mismatch, which also holds g's bias from the model's 5 % pole difference
  localparam real GAIN_TOLERANCE = 0.1;

  task automatic converge(input string name, input real offset_low, input real offset_high, input real mismatch);
    real offset_target, gain_target, offset_error, gain_error, offset_worst = 0.0, gain_worst = 0.0;
    begin_case(name);
    set_channel(offset_low, offset_high, mismatch);
    set_calibration(1, 0);
    restart(0.0, 20);
    offset_target = offset_expected();
    gain_target = gain_expected();
    calibration_signal();
    conversions(CONVERGE_AFTER);
    repeat (CONVERGE_HELD) begin
      next_conversion();
      offset_error = absolute(cal_offset - offset_target);
      gain_error = absolute(percent(cal_gain - gain_target));
      if (offset_error > offset_worst) offset_worst = offset_error;
      if (gain_error > gain_worst) gain_worst = gain_error;
    end
    if (offset_worst > OFFSET_TOLERANCE)
      fail($sformatf("d was up to %.1f codes from %.1f after %0d conversions", offset_worst, offset_target,
                     CONVERGE_AFTER));
    if (gain_worst > GAIN_TOLERANCE)
      fail($sformatf("g was up to %.3f %% from %.3f %% after %0d conversions", gain_worst, percent(gain_target),
                     CONVERGE_AFTER));
    end_case($sformatf("offsets %+.1f/%+.1f mV, gain %+.1f %%: d %0d for %.1f, g %.3f %% for %.3f %%, within %.1f codes and %.3f %% from conversion %0d to %0d",
                       offset_low * 1e3, offset_high * 1e3, mismatch * 100.0, cal_offset, offset_target,
                       percent(cal_gain), percent(gain_target), offset_worst, gain_worst, CONVERGE_AFTER,
                       CONVERGE_AFTER + CONVERGE_HELD));
  endtask

  // The stay sits just above half of the low range's full scale, so that every pair is a far pair.
  task automatic half_scale_stay();
    logic signed [12:0] offset_converged;
    logic signed [15:0] gain_converged;
    int low, difference, worst = 0, stay_low;
    begin_case("half_scale_stay");
    offset_converged = cal_offset;
    gain_converged = cal_gain;
    set_level(at_ain(0.13));
    conversions(10000);
    stay_low = code_low;
    set_level(at_ain(-0.13));
    conversions(4);
    repeat (20) begin
      wait_strobe();
      low = code_low;
      @(posedge clk);
      #1;
      if (!range_low) fail("the low range was not used at minus half scale");
      difference = merged - low_trimmed(low, gain_converged);
      if (magnitude_of(difference) > worst) worst = magnitude_of(difference);
      repeat (4) @(posedge clk);
    end
    if (worst > 2)
      fail($sformatf("the merged code lay up to %0d codes from the converged trims' at -0.13 V; g moved %+.3f %% over the stay at 0.13 V (low code %0d)",
                     worst, percent(cal_gain - gain_converged), stay_low));
    end_case($sformatf("10000 conversions at ain 0.13 V (low code %0d), then -0.13 V: merged within %0d codes of the converged trims', g moved %+.3f %%, d %+0d",
                       stay_low, worst, percent(cal_gain - gain_converged), cal_offset - offset_converged));
  endtask

  task automatic pulse_train();
    logic signed [12:0] offset_start;
    int worst = 0, lowest, highest;
    begin_case("pulse_train");

    // d's fine steps settle on the level first, so that what moves it is the pulses
    set_level(0.0);
    conversions(800);
    offset_start = cal_offset;
    lowest = cal_offset;
    highest = cal_offset;

    // 2 us to 1 V, 0.2 us after a sample, once a millisecond
    repeat (6) begin
      after_sample(2);
      set_level(1.0);
      repeat (20) @(posedge clk);
      #1 set_level(0.0);
      repeat (199) begin
        next_conversion();
        if (magnitude_of(cal_offset - offset_start) > worst) worst = magnitude_of(cal_offset - offset_start);
        if (cal_offset < lowest) lowest = cal_offset;
        if (cal_offset > highest) highest = cal_offset;
      end
    end
    if (worst > 1)
      fail($sformatf("d moved from %0d to between %0d and %0d under the pulses, for %.1f", offset_start, lowest, highest,
                     offset_expected()));
    end_case($sformatf("six pulses over 6 ms at ain 0 V: d %0d for %.1f, between %0d and %0d", offset_start,
                       offset_expected(), lowest, highest));
  endtask

  task automatic frozen_running_off(input real offset_low, input real offset_high, input real mismatch);
    logic signed [12:0] offset_start;
    logic signed [15:0] gain_start;
    real offset_target, gain_target;
    int offset_moved, gain_moved, low_codes = 0, high_codes = 0;
    begin_case("frozen_running_off");
    offset_start = cal_offset;
    gain_start = cal_gain;

    // frozen, while the channel moves and a sine crosses both range edges
    set_calibration(1, 1);
    set_channel(offset_low + 0.3e-3, offset_high, mismatch + 0.003);
    offset_target = offset_expected();
    gain_target = gain_expected();
    start_sine(at_ain(0.3), 1000.0, 0);
    repeat (300) begin
      next_conversion();
      if (cal_offset !== offset_start || cal_gain !== gain_start) fail("a trim moved while frozen");
    end

    // running again, towards the channel's new figures
    set_calibration(1, 0);
    calibration_signal();
    conversions(600);
    offset_moved = cal_offset - offset_start;
    gain_moved = cal_gain - gain_start;
    if (offset_moved < 3 || cal_offset > offset_target + OFFSET_TOLERANCE)
      fail($sformatf("d went from %0d to %0d, for %.1f", offset_start, cal_offset, offset_target));
    if (percent(gain_moved) < 0.03 || percent(cal_gain - gain_target) > GAIN_TOLERANCE)
      fail($sformatf("g went from %.3f %% to %.3f %%, for %.3f %%", percent(gain_start), percent(cal_gain),
                     percent(gain_target)));

    // off: the untrimmed code, which the reference checks, and trims held
    offset_start = cal_offset;
    gain_start = cal_gain;
    set_calibration(0, 0);
    start_sine(at_ain(0.3), 1000.0, 0);
    repeat (200) begin
      next_conversion();
      if (range_low) low_codes++;
      else high_codes++;
      if (cal_offset !== offset_start || cal_gain !== gain_start) fail("a trim moved while off");
    end
    if (low_codes == 0 || high_codes == 0) fail("the sine did not use both ranges while off");
    end_case($sformatf("held 300 conversions frozen, then d %+0d and g %+.3f %% in 600 running, held 200 off (%0d low, %0d high codes)",
                       offset_moved, percent(gain_moved), low_codes, high_codes));
  endtask

  task automatic reset_clears_trims();
    logic signed [12:0] offset_start;
    logic signed [15:0] gain_start;
    int count = 0, first = 0, high, low;
    begin_case("reset_clears_trims");
    offset_start = cal_offset;
    gain_start = cal_gain;
    if (offset_start == 0 || gain_start == 0) fail("no calibrated state before the reset");
    set_calibration(1, 0);
    calibration_signal();
    #(PERIOD / 4) rst_n = 1'b0;
    repeat (20) @(negedge clk);
    rst_n = 1'b1;

    // the untrimmed code until a pair moves a trim
    repeat (300) begin
      wait_strobe();
      high = code_high;
      low = code_low;
      @(posedge clk);
      #1;
      count++;
      if (first == 0 && (cal_offset != 0 || cal_gain != 0)) first = count;
      if (first == 0 && merged != (range_low ? low : 8 * high))
        fail($sformatf("merged %0d after the reset, untrimmed %0d", merged, range_low ? low : 8 * high));
      repeat (4) @(posedge clk);
    end
    if (first == 0) fail("no pair moved a trim after the reset");
    end_case($sformatf("d %0d and g %0d cleared, untrimmed code until the first pair moved a trim at conversion %0d",
                       offset_start, gain_start, first));
  endtask

  task automatic hold_trims(input real volts, input int count, input string where);
    logic signed [12:0] offset_start = cal_offset;
    logic signed [15:0] gain_start = cal_gain;
    set_level(volts);
    repeat (count) begin
      next_conversion();
      if (cal_offset !== offset_start || cal_gain !== gain_start) fail({"a trim moved ", where});
    end
  endtask

  task automatic update_gates();
    logic signed [12:0] offset_start;
    logic signed [15:0] gain_start;
    bit was_driving;
    int after_release = 0;
    string counts = "", separator = "";
    begin_case("update_gates");
    set_channel(-2.4e-3, 4.7e-3, 0.005);
    set_calibration(1, 0);
    restart(0.0, 20);
    foreach (gated[i]) gated[i] = 0;

    // too steep near zero: d stays at reset while g learns at the peaks
    start_sine(at_ain(0.22), 4000.0, 0);
    conversions(200);
    if (cal_offset !== 0) fail($sformatf("d moved to %0d on the steep sine", cal_offset));
    if (cal_gain == 0) fail("g did not learn at the steep sine's peaks");

    // g far from the channel's figure now, so any far pair would move it
    set_channel(-2.4e-3, 4.7e-3, -0.005);
    hold_trims(at_ain(ain_for_high(-3900)), 40, "outside the band");
    set_channel(12e-3, -12e-3, -0.005);
    hold_trims(at_ain(ain_for_high(3770)), 40, "on a clipped low code");

    // driving inside the band until the release, then settling
    set_channel(-2.4e-3, 4.7e-3, -0.005);
    hold_trims(1.0, 16, "at 1 V");
    if (!drive) fail("sw2 was not driving at 1 V");
    offset_start = cal_offset;
    gain_start = cal_gain;
    set_level(at_ain(ain_for_high(-3700)));
    for (int count = 0; count < 100 && after_release < 3; count++) begin
      was_driving = drive;
      next_conversion();
      if (!drive && !was_driving) after_release++;
      if (cal_offset !== offset_start || cal_gain !== gain_start) fail("a trim moved while driving or settling");
    end
    if (after_release < 3) fail("sw2 was not released inside the band");

    foreach (gated[i]) begin
      counts = {counts, separator, $sformatf("%0d %s", gated[i], gate_names[i])};
      separator = ", ";
      if (gated[i] == 0) fail({"no code was stopped by ", gate_names[i]});
    end
    end_case({"trims held on ", counts});
  endtask

  task automatic release_rule();
    real frequencies[4] = '{450.0, 500.0, 550.0, 1000.0};
    int period, waited, reached[2], entered[2], after;
    string alignments[2] = '{"0.2 us after", "0.2 us before"};
    real step_time;
    string report = "", separator = "";
    begin_case("release_rule");
    foreach (frequencies[i]) begin
      restart(0.0, 20);
      conversions(20);
      start_sine(1.9, frequencies[i], 0);
      for (waited = 0; waited < 100 && !hold_valid; waited++) next_conversion();
      if (!hold_valid) fail($sformatf("no hold taken on the %.0f Hz sine", frequencies[i]));
      period = int'(1.0 / (frequencies[i] * 5e-6));
      outside_samples = 0;
      release_misses = 0;
      watch_release = 1;
      conversions(period + 10);
      watch_release = 0;
      if (release_misses != 0)
        fail($sformatf("%0d samples at or above T_DRIVE with sw2 open and the hold valid at %.0f Hz", release_misses,
                       frequencies[i]));
      report = {report, separator, $sformatf("%.0f Hz %0d of %0d", frequencies[i], release_misses, outside_samples)};
      separator = ", ";
    end

    // from 1 V to 0.1 V at the source, 0.2 us after and 0.2 us before a sample;
    // a conversion counts from its sample, which its code follows by 60 clocks
    foreach (reached[i]) begin
      restart(1.0, 20);
      conversions(16);
      if (!drive) fail("sw2 was not driving at 1 V");
      after_sample(i == 0 ? 2 : 48);
      step_time = $realtime;
      set_level(0.1);
      reached[i] = 0;
      entered[i] = 0;
      for (after = 0; after < 14 && reached[i] == 0;) begin
        wait_strobe();
        if ($realtime - 60 * PERIOD > step_time) after++;
        if (entered[i] == 0 && after > 0 && magnitude_of(code_high) < T_DRIVE) entered[i] = after;
        @(posedge clk);
        #1 if (range_low && after > 0) reached[i] = after;
      end
      if (reached[i] == 0 || reached[i] > 8)
        fail($sformatf("the low range came with conversion %0d after the step %s a sample (the first code inside was conversion %0d); sines %s",
                       reached[i], alignments[i], entered[i], report));
    end
    end_case($sformatf("samples at or above T_DRIVE taken open with a valid hold: %s; the step reached the low range at conversion %0d and %0d",
                       report, reached[0], reached[1]));
  endtask

  // a second logic on codes formed in the bench from the model's gains, offsets and noise, for the long stays
  localparam int CODED_CLOCKS = 4;
  logic coded_clk = 1'b0, coded_rst_n = 1'b1, coded_valid = 1'b0;
  logic signed [15:0] coded_high = '0, coded_low = '0;
  logic coded_enable = 1'b1, coded_freeze = 1'b0;
  logic coded_track, coded_preset, coded_drive, coded_range_low, coded_merged_valid;
  logic signed [18:0] coded_merged;
  logic signed [12:0] coded_offset;
  logic signed [15:0] coded_gain;
  int coded_draws = 7;

  merge_ctrl coded (
    .clk(coded_clk), .rst_n(coded_rst_n), .code_valid(coded_valid), .code_high(coded_high), .code_low(coded_low),
    .cal_enable(coded_enable), .cal_freeze(coded_freeze), .track(coded_track), .preset(coded_preset),
    .drive(coded_drive), .range_low(coded_range_low), .merged(coded_merged), .merged_valid(coded_merged_valid),
    .cal_offset(coded_offset), .cal_gain(coded_gain)
  );

  function automatic int quantized(input real volts);
    real scaled = volts / 1.6 * 32768.0;
    scaled = scaled >= 0 ? $floor(scaled + 0.5) : -$floor(-scaled + 0.5);
    return scaled > 32767.0 ? 32767 : scaled < -32768.0 ? -32768 : $rtoi(scaled);
  endfunction

  function automatic real normal(input real sigma);
    return sigma * $dist_normal(coded_draws, 0, 1000000) * 1e-6;
  endfunction

  task automatic coded_tick();
    #(PERIOD / 2) coded_clk = 1'b1;
    #(PERIOD / 2) coded_clk = 1'b0;
  endtask

  task automatic coded_conversion(input real volts, input bit noisy);
    real high = model.gain_high * (volts - model.offset_high);
    real low = model.gain_low * (volts - model.offset_low);
    if (noisy) begin
      high += model.gain_high * normal(model.noise_high_ain) + normal(model.noise_adc);
      low += model.gain_low * normal(model.noise_low_ain) + normal(model.noise_adc);
    end
    coded_high = 16'(quantized(high));
    coded_low = 16'(quantized(low));
    coded_valid = 1'b1;
    coded_tick();
    coded_valid = 1'b0;
    repeat (CODED_CLOCKS - 1) coded_tick();
  endtask

  task automatic coded_restart(input bit enable, input bit freeze);
    coded_enable = enable;
    coded_freeze = freeze;
    coded_rst_n = 1'b0;
    repeat (3) coded_tick();
    coded_rst_n = 1'b1;
    repeat (3) coded_tick();
  endtask

  task automatic stop_model();
    @(negedge clk);
    clock_running = 0;
  endtask

  task automatic trims_saturate();
    int limit, reached, backwards, previous_trim, count, side;
    string report = "";
    begin_case("trims_saturate");

    // d past 4095 codes with the low code near zero, so that every code is a near pair
    for (side = 1; side >= -1; side -= 2) begin
      model.offset_low = side * 20e-3;
      model.offset_high = -side * 20e-3;
      model.gain_low = gain_low_nominal;
      limit = side > 0 ? 4095 : -4096;
      coded_restart(1, 0);
      reached = 0;
      backwards = 0;
      for (count = 1; count <= 19000; count++) begin
        previous_trim = coded_offset;
        coded_conversion(model.offset_low, 1);
        if ((coded_offset - previous_trim) * side < 0) backwards++;
        if (reached == 0 && coded_offset == limit) reached = count;
      end
      if (coded_offset != limit || reached == 0 || reached > 18000 || backwards != 0)
        fail($sformatf("d ended at %0d for %.0f, %0d steps back, at its limit from conversion %0d", coded_offset,
                       offset_expected(), backwards, reached));
      report = {report, $sformatf("d %0d for %.0f from conversion %0d, ", coded_offset, offset_expected(), reached)};
    end

    // g past 3.1 % on a sine of 200 conversions a period; each stored far error serves 16
    // updates, so g moves by at most 32 clamped steps a period
    for (side = 1; side >= -1; side -= 2) begin
      model.offset_low = 0.0;
      model.offset_high = 0.0;
      model.gain_low = gain_low_nominal * (1.0 + side * 0.04);
      limit = side > 0 ? 32767 : -32768;
      coded_restart(1, 0);
      reached = 0;
      backwards = 0;
      for (count = 1; count <= 5000; count++) begin
        previous_trim = coded_gain;
        coded_conversion(0.2 * $sin(2.0 * 3.14159265358979 * count / 200.0), 1);
        if ((coded_gain - previous_trim) * side < 0) backwards++;
        if (reached == 0 && coded_gain == limit) reached = count;
      end
      if (coded_gain != limit || reached == 0 || reached > 4500 || backwards != 0)
        fail($sformatf("g ended at %0d for %.0f, %0d steps back, at its limit from conversion %0d", coded_gain,
                       gain_expected(), backwards, reached));
      report = {report, $sformatf("g %0d for %.0f from conversion %0d", coded_gain, gain_expected(), reached)};
      if (side > 0) report = {report, ", "};
    end
    end_case(report);
  endtask

  task automatic coded_ramp(input int from, input int to);
    int step = to > from ? 100 : -100;
    for (int code = from; (to - code) * step > 0; code += step) coded_conversion(ain_for_high(code), 0);
    repeat (3) coded_conversion(ain_for_high(to), 0);
  endtask

  // the merged code's jump at a range edge, y' - x' at the last low code, on noise-free codes
  task automatic handover_step(input int side, output int trimmed, output int untrimmed);
    int last_low = side * 3838, first_high = side * 3841, merged_low;
    coded_ramp(coded_high, last_low);
    if (!coded_range_low) fail("the last code inside the edge was not taken from the low range");
    merged_low = coded_merged;
    untrimmed = coded_low - 8 * last_low;
    coded_conversion(ain_for_high(first_high), 0);
    if (coded_range_low) fail("the first code past the edge was taken from the low range");
    trimmed = merged_low - (coded_merged - 8 * (first_high - last_low));
  endtask

  task automatic one_side_from_reset();
    int gain_worst = 0, offset_worst = 0, trimmed[2], untrimmed[2];
    real level;
    begin_case("one_side_from_reset");
    model.offset_low = 2.4e-3;
    model.offset_high = -4.7e-3;
    model.gain_low = gain_low_nominal * 1.005;
    coded_restart(1, 0);

    // +0.6 of the low range's full scale at ain
    level = 0.15;
    repeat (20000) begin
      coded_conversion(level, 1);
      if (magnitude_of(coded_gain) > gain_worst) gain_worst = magnitude_of(coded_gain);
      if (magnitude_of(coded_offset) > offset_worst) offset_worst = magnitude_of(coded_offset);
    end
    if (percent(gain_worst) > 0.05) fail($sformatf("g moved by up to %.3f %% on one side", percent(gain_worst)));

    coded_freeze = 1'b1;
    handover_step(1, trimmed[0], untrimmed[0]);
    handover_step(-1, trimmed[1], untrimmed[1]);
    foreach (trimmed[i])
      if (magnitude_of(trimmed[i]) > magnitude_of(untrimmed[i]))
        fail($sformatf("handover step %0d codes against %0d untrimmed", trimmed[i], untrimmed[i]));
    end_case($sformatf("20000 conversions at ain %.2f V: g within %.3f %%, d within %0d; steps %0d and %0d against %0d and %0d untrimmed",
                       level, percent(gain_worst), offset_worst, trimmed[0], trimmed[1], untrimmed[0], untrimmed[1]));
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

    converge("converge_1", 2.4e-3, -4.7e-3, 0.005);
    half_scale_stay();
    converge("converge_2", 2.4e-3, 4.7e-3, -0.005);
    pulse_train();
    converge("converge_3", -2.4e-3, 4.7e-3, 0.005);
    frozen_running_off(-2.4e-3, 4.7e-3, 0.005);
    reset_clears_trims();
    update_gates();
    converge("converge_4", -2.4e-3, -4.7e-3, -0.005);
    release_rule();

    stop_model();
    trims_saturate();
    one_side_from_reset();
    finish_bench();
  end
endmodule
