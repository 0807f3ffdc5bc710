`timescale 1ns / 1ps

module merge_ctrl #(
  parameter int SETTLE_COUNT = 4
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               code_valid,
  input  logic signed [15:0] code_high,
  input  logic signed [15:0] code_low,
  output logic               track,
  output logic               preset,
  output logic               drive,
  output logic               range_low,
  output logic signed [18:0] merged,
  output logic               merged_valid
);

  localparam int T_NEAR = 3584;
  localparam int T_LOW = 3840;
  localparam int T_DRIVE = 4096;
  localparam int T_SAT = 4500;
  localparam int REFRESH_AFTER = 4;
  localparam int RELEASE_AFTER = 16;
  localparam int SETTLE_WIDTH = $clog2(SETTLE_COUNT + 1);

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
  logic [SETTLE_WIDTH-1:0] settled;
  logic want_track, want_preset, want_drive;
  logic sampled_track, sampled_preset, sampled_drive;
  logic sampled_known, strobed;
  logic hold_valid, hold_pending;
  logic [2:0] open_in_band;
  logic [4:0] below_driving;
  logic level_only;

  // prediction
  logic [16:0] magnitude, slope;
  logic signed [16:0] difference;
  logic [18:0] prediction;

  always_comb begin
    magnitude = code_high < 0 ? 17'(-code_high) : 17'(code_high);
    difference = previous_valid ? 17'(code_high) - 17'(previous) : '0;
    slope = difference < 0 ? 17'(-difference) : 17'(difference);
    prediction = 19'(magnitude) + {slope, 1'b0};
  end

  // rules for the next conversion
  logic below_drive, saturated, low_valid, spoiled, confirmed;
  logic near, in_band, refresh, opened;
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
    below_driving_next = (want_drive && below_drive) ? below_driving + 1'b1 : '0;
    if (!below_drive) level_only_next = 1'b0;
    else if (below_driving_next == 5'(RELEASE_AFTER)) level_only_next = 1'b1;
    else level_only_next = level_only;
    if (below_driving_next == 5'(RELEASE_AFTER)) below_driving_next = '0;
    demand = level_only_next ? 19'(magnitude) : prediction;

    if (track_next || !hold_valid_next) drive_next = 1'b0;
    else if (demand >= 19'(T_DRIVE)) drive_next = 1'b1;
    else if (demand < 19'(T_NEAR) || level_only_next) drive_next = 1'b0;
    else drive_next = want_drive;

    // code used
    low_clipped = code_low == 16'sh7fff || code_low == 16'sh8000;
    use_low = low_valid && magnitude < 17'(T_LOW) && !low_clipped;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      previous <= '0;
      previous_valid <= 1'b0;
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
        merged <= use_low ? 19'(code_low) : {code_high, 3'b000};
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
