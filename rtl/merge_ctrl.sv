`timescale 1ns / 1ps

module merge_ctrl #(
  parameter int SETTLE_COUNT = 4,
  parameter int COARSE_SHIFT = 6,
  parameter int FINE_SHIFT = 10
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               code_valid,
  input  logic signed [15:0] code_high,
  input  logic signed [15:0] code_low,
  input  logic               cal_enable,
  input  logic               cal_freeze,
  output logic               track,
  output logic               preset,
  output logic               drive,
  output logic               range_low,
  output logic signed [18:0] merged,
  output logic               merged_valid,
  output logic signed [12:0] cal_offset,
  output logic signed [15:0] cal_gain
);

  localparam int T_NEAR = 3584;
  localparam int T_LOW = 3840;
  localparam int T_DRIVE = 4096;
  localparam int T_SAT = 4500;
  localparam int REFRESH_AFTER = 4;
  localparam int RELEASE_AFTER = 16;
  localparam int SETTLE_WIDTH = $clog2(SETTLE_COUNT + 1);

  // calibration pairs
  localparam int QUIET_SLOPE = 256;
  localparam int NEAR = 4096;
  localparam int FAR = 16384;
  localparam int CLAMP = 128;
  localparam int RAW_LIMIT = 4095;
  localparam int COARSE_PAIRS = 1000;
  localparam int FAR_USES = 16;

  // accumulators carry fraction bits below the trims' least significant bits
  localparam int OFFSET_FRACTION = 12;
  localparam int GAIN_FRACTION = 10;
  localparam int OFFSET_WIDTH = 13 + OFFSET_FRACTION;
  localparam int GAIN_WIDTH = 16 + GAIN_FRACTION;
  localparam longint OFFSET_MAX = 64'sd4095 <<< OFFSET_FRACTION;
  localparam longint OFFSET_MIN = -(64'sd4096 <<< OFFSET_FRACTION);
  localparam longint GAIN_MAX = 64'sd32767 <<< GAIN_FRACTION;
  localparam longint GAIN_MIN = -(64'sd32768 <<< GAIN_FRACTION);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // state
  logic signed [15:0] previous;
  logic previous_valid;
  logic [16:0] previous_slope;
  logic [SETTLE_WIDTH-1:0] settled;
  logic want_track, want_preset, want_drive;
  logic sampled_track, sampled_preset, sampled_drive;
  logic sampled_known, strobed;
  logic hold_valid, hold_pending;
  logic [2:0] open_in_band;
  logic [4:0] below_driving;
  logic level_only;

  // prediction, and the longer look-ahead that releases sw2
  logic [16:0] magnitude, slope;
  logic signed [16:0] difference;
  logic [18:0] prediction;
  logic [20:0] look_ahead;

  always_comb begin
    magnitude = code_high < 0 ? 17'(-code_high) : 17'(code_high);
    difference = previous_valid ? 17'(code_high) - 17'(previous) : '0;
    slope = difference < 0 ? 17'(-difference) : 17'(difference);
    prediction = 19'(magnitude) + {slope, 1'b0};
    look_ahead = 21'(magnitude) + {slope, 3'b000};
  end

  // rules for the next conversion
  logic below_drive, saturated, low_valid, spoiled, confirmed;
  logic near, in_band, refresh, opened, quiet, settling;
  logic [SETTLE_WIDTH-1:0] settled_next;
  logic [2:0] open_in_band_next;
  logic [4:0] below_driving_next;
  logic level_only_next, hold_valid_next, hold_pending_next;
  logic track_next, preset_next, drive_next;
  logic [18:0] demand;
  logic use_low, low_clipped;

  always_comb begin
    below_drive = magnitude < 17'(T_DRIVE);
    saturated = magnitude >= 17'(T_SAT);

    if (below_drive && !sampled_drive && sampled_known)
      settled_next = (settled == SETTLE_WIDTH'(SETTLE_COUNT)) ? settled : settled + 1'b1;
    else
      settled_next = '0;
    low_valid = settled_next == SETTLE_WIDTH'(SETTLE_COUNT);

    // hold made good or spoiled by this code
    hold_valid_next = hold_valid;
    hold_pending_next = hold_pending;
    spoiled = saturated && sampled_track && !sampled_preset;
    confirmed = hold_pending && !sampled_track;
    if (spoiled) begin
      hold_valid_next = 1'b0;
      hold_pending_next = 1'b0;
    end else if (confirmed) begin
      hold_valid_next = !saturated;
      hold_pending_next = 1'b0;
    end

    // sw1
    near = low_valid && prediction < 19'(T_NEAR);
    in_band = low_valid && !near && !want_drive && below_drive;
    refresh = in_band && open_in_band == 3'(REFRESH_AFTER);
    open_in_band_next = (in_band && !refresh) ? open_in_band + 1'b1 : '0;
    preset_next = !hold_valid_next && saturated && !want_track;
    track_next = near || refresh || preset_next;
    opened = want_track && !track_next;

    // a tracking conversion replaces the held value
    if (track_next) begin
      hold_valid_next = 1'b0;
      hold_pending_next = 1'b0;
    end else if (opened && want_preset) begin
      hold_valid_next = 1'b1;
    end else if (opened && !spoiled) begin
      hold_pending_next = 1'b1;
    end

    // sw2
    // a level parked in the band is released after RELEASE_AFTER quiet conversions; a sine
    // fast enough to stay on the hold is never quiet inside the band
    quiet = {slope, 1'b0} < 18'(QUIET_SLOPE);
    below_driving_next = (want_drive && below_drive && quiet) ? below_driving + 1'b1 : '0;
    if (!below_drive) level_only_next = 1'b0;
    else if (below_driving_next == 5'(RELEASE_AFTER)) level_only_next = 1'b1;
    else level_only_next = level_only;
    if (below_driving_next == 5'(RELEASE_AFTER)) below_driving_next = '0;
    demand = level_only_next ? 19'(magnitude) : prediction;

    // a slope under a quarter of the one before is a step coming to rest, which no sine
    // inside the band gives, so the short prediction releases it
    settling = {slope, 2'b00} < 19'(previous_slope);

    if (track_next || !hold_valid_next) drive_next = 1'b0;
    else if (demand >= 19'(T_DRIVE)) drive_next = 1'b1;
    else if (look_ahead < 21'(T_NEAR) || (settling && prediction < 19'(T_NEAR)) || level_only_next) drive_next = 1'b0;
    else drive_next = want_drive;

    // code used
    low_clipped = code_low == 16'sh7fff || code_low == 16'sh8000;
    use_low = low_valid && magnitude < 17'(T_LOW) && !low_clipped;
  end

  // calibration
  // The low range sets the offset and the high range the gain: x' = 8c + d and
  // y' = y - g y. d learns from pairs near zero, g from the difference of the
  // errors of far pairs of opposite sign, in which the offset cancels.
  logic signed [OFFSET_WIDTH-1:0] offset_sum;
  logic signed [GAIN_WIDTH-1:0] gain_sum;
  logic signed [12:0] far_error_positive, far_error_negative;
  logic [4:0] far_positive_left, far_negative_left;
  logic [9:0] offset_pairs, gain_pairs;

  logic signed [31:0] gain_product;
  logic signed [16:0] low_corrected;
  logic signed [18:0] high_scaled;
  logic signed [19:0] high_shifted;
  logic signed [18:0] high_corrected;
  logic signed [20:0] error_full, error_raw_full;
  logic signed [8:0] error;
  logic signed [12:0] error_raw;
  logic signed [13:0] error_spread;
  logic signed [8:0] gain_error;
  logic [16:0] low_magnitude;
  logic pair, near_pair, far_pair, positive;
  logic signed [OFFSET_WIDTH+2:0] offset_step, offset_next;
  logic signed [GAIN_WIDTH+2:0] gain_step, gain_next;
  logic gain_update;

  function automatic logic signed [8:0] clamp(input logic signed [20:0] value);
    if (value > 21'(CLAMP)) return 9'(CLAMP);
    if (value < -21'(CLAMP)) return -9'(CLAMP);
    return 9'(value);
  endfunction

  always_comb begin
    cal_offset = 13'((offset_sum + (1 <<< (OFFSET_FRACTION - 1))) >>> OFFSET_FRACTION);
    cal_gain = 16'((gain_sum + (1 <<< (GAIN_FRACTION - 1))) >>> GAIN_FRACTION);

    // corrections, with g in units of 2^-20
    gain_product = 32'(cal_gain) * 32'(code_low);
    low_corrected = 17'(code_low) - 17'((gain_product + 32'sd524288) >>> 20);
    high_scaled = $signed({code_high, 3'b000});
    high_shifted = 20'(high_scaled) + 20'(cal_offset);
    if (high_shifted > 20'sd262143) high_corrected = 19'sd262143;
    else if (high_shifted < -20'sd262144) high_corrected = -19'sd262144;
    else high_corrected = 19'(high_shifted);

    // pairs: the low code is used, the input moves slowly and sw2 is open
    low_magnitude = code_low < 0 ? 17'(-code_low) : 17'(code_low);
    pair = cal_enable && !cal_freeze && use_low && previous_valid && quiet;
    near_pair = pair && low_magnitude < 17'(NEAR);
    far_pair = pair && low_magnitude > 17'(FAR);
    positive = !code_low[15];

    error_full = 21'(low_corrected) - 21'(high_corrected);
    error = clamp(error_full);
    error_raw_full = 21'(low_corrected) - 21'(high_scaled);
    if (error_raw_full > 21'(RAW_LIMIT)) error_raw = 13'(RAW_LIMIT);
    else if (error_raw_full < -21'(RAW_LIMIT)) error_raw = -13'(RAW_LIMIT);
    else error_raw = 13'(error_raw_full);

    // d += e / 2^shift
    offset_step = (OFFSET_WIDTH+3)'(error) <<< (OFFSET_FRACTION - (offset_pairs < 10'(COARSE_PAIRS) ? COARSE_SHIFT : FINE_SHIFT));
    offset_next = (OFFSET_WIDTH+3)'(offset_sum) + offset_step;
    if (offset_next > (OFFSET_WIDTH+3)'(OFFSET_MAX)) offset_next = (OFFSET_WIDTH+3)'(OFFSET_MAX);
    if (offset_next < (OFFSET_WIDTH+3)'(OFFSET_MIN)) offset_next = (OFFSET_WIDTH+3)'(OFFSET_MIN);

    // g += (e_positive - e_negative) / 2^15 / 2^shift, the far pairs spanning about 2^15 codes
    // each stored error serves at most FAR_USES updates, so a long stay on one side cannot
    // pull g onto the noise of one old sample
    gain_update = far_pair && (positive ? far_negative_left != 0 : far_positive_left != 0);
    error_spread = positive ? 14'(error_raw) - 14'(far_error_negative) : 14'(far_error_positive) - 14'(error_raw);
    gain_error = clamp(21'(error_spread));
    gain_step = (GAIN_WIDTH+3)'(gain_error)
                <<< (GAIN_FRACTION + 5 - (gain_pairs < 10'(COARSE_PAIRS) ? COARSE_SHIFT : FINE_SHIFT));
    gain_next = (GAIN_WIDTH+3)'(gain_sum) + gain_step;
    if (gain_next > (GAIN_WIDTH+3)'(GAIN_MAX)) gain_next = (GAIN_WIDTH+3)'(GAIN_MAX);
    if (gain_next < (GAIN_WIDTH+3)'(GAIN_MIN)) gain_next = (GAIN_WIDTH+3)'(GAIN_MIN);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      offset_sum <= '0;
      gain_sum <= '0;
      far_error_positive <= '0;
      far_error_negative <= '0;
      far_positive_left <= '0;
      far_negative_left <= '0;
      offset_pairs <= '0;
      gain_pairs <= '0;
    end else if (code_valid) begin
      if (near_pair) begin
        offset_sum <= OFFSET_WIDTH'(offset_next);
        if (offset_pairs < 10'(COARSE_PAIRS)) offset_pairs <= offset_pairs + 1'b1;
      end
      if (gain_update) begin
        gain_sum <= GAIN_WIDTH'(gain_next);
        if (gain_pairs < 10'(COARSE_PAIRS)) gain_pairs <= gain_pairs + 1'b1;
      end
      if (far_pair && positive) begin
        far_error_positive <= error_raw;
        far_positive_left <= 5'(FAR_USES);
        if (gain_update) far_negative_left <= far_negative_left - 1'b1;
      end
      if (far_pair && !positive) begin
        far_error_negative <= error_raw;
        far_negative_left <= 5'(FAR_USES);
        if (gain_update) far_positive_left <= far_positive_left - 1'b1;
      end
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      previous <= '0;
      previous_valid <= 1'b0;
      previous_slope <= '0;
      settled <= '0;
      want_track <= 1'b0;
      want_preset <= 1'b0;
      want_drive <= 1'b0;
      sampled_track <= 1'b0;
      sampled_preset <= 1'b0;
      sampled_drive <= 1'b0;
      sampled_known <= 1'b0;
      strobed <= 1'b0;
      hold_valid <= 1'b0;
      hold_pending <= 1'b0;
      open_in_band <= '0;
      below_driving <= '0;
      level_only <= 1'b0;
      range_low <= 1'b0;
      merged <= '0;
      merged_valid <= 1'b0;
    end else begin
      merged_valid <= code_valid;
      if (code_valid) begin
        previous <= code_high;
        previous_valid <= 1'b1;
        previous_slope <= slope;
        settled <= settled_next;
        want_track <= track_next;
        want_preset <= preset_next;
        want_drive <= drive_next;

        // the code arriving at the next strobe was sampled under the state in force now
        sampled_track <= want_track;
        sampled_preset <= want_preset;
        sampled_drive <= want_drive;
        // the first two codes after reset may have been sampled before it with sw2 closed,
        // so they never count as settled
        strobed <= 1'b1;
        sampled_known <= strobed;

        hold_valid <= hold_valid_next;
        hold_pending <= hold_pending_next;
        open_in_band <= open_in_band_next;
        below_driving <= below_driving_next;
        level_only <= level_only_next;
        range_low <= use_low;
        if (!cal_enable) merged <= use_low ? 19'(code_low) : high_scaled;
        else merged <= use_low ? 19'(low_corrected) : high_corrected;
      end
    end

  // switch outputs
  // openings follow a decision at once and closings wait for the third clock, so either
  // switch has been open for two clocks before the other one closes
  logic [2:0] closing;
  logic track_last, drive_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      closing <= '0;
      track <= 1'b0;
      preset <= 1'b0;
      drive <= 1'b0;
      track_last <= 1'b0;
      drive_last <= 1'b0;
    end else begin
      closing <= {closing[1:0], code_valid};
      track_last <= track;
      drive_last <= drive;

      if (!want_track) track <= 1'b0;
      else if (closing[2] && !drive && !drive_last) track <= 1'b1;

      if (!want_drive) drive <= 1'b0;
      else if (closing[2] && !track && !track_last) drive <= 1'b1;

      // the mux returns to sum_low only once sw1 has opened
      if (want_preset) preset <= 1'b1;
      else if (!track && !track_last) preset <= 1'b0;
    end

endmodule
