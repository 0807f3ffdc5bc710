`timescale 1ns/1ps

// bench side of the cosimulation: conversion timing around merge_ctrl
// ivlng loses the bits above 31 of a wider port, so the inputs come as three ports
module channel_logic (
  input  logic [2:0]  timing,
  input  logic [15:0] quantized_high,
  input  logic [15:0] quantized_low,
  output logic [2:0]  switches
);
  // the first clock after the sampling edge sees it, and merge_ctrl takes the
  // code at the edge after code_valid, 1.05 us after the sample
  localparam int LATCH_AFTER = 8;

  // each edge of the 5 MHz tick is a rising edge of the 10 MHz logic clock,
  // which falls and rises again within one time step
  logic tick, rst_n, sampler;
  assign {tick, rst_n, sampler} = timing;

  logic clk = 1'b1;
  always @(tick) begin
    clk = 1'b0;
    #0 clk = 1'b1;
  end

  logic code_valid, track, preset, drive, range_low, merged_valid;
  logic signed [15:0] code_high, code_low;
  logic signed [18:0] merged;
  logic signed [12:0] cal_offset;
  logic signed [15:0] cal_gain;

  // calibration running, as the channel ships
  merge_ctrl control (
    .clk, .rst_n, .code_valid, .code_high, .code_low, .cal_enable(1'b1), .cal_freeze(1'b0),
    .track, .preset, .drive, .range_low, .merged, .merged_valid, .cal_offset, .cal_gain
  );

  assign switches = {track, preset, drive};

  // the stand-ins sample on the falling edge of their clock
  logic sampler_last;
  int count;
  realtime sampled_at, held_at, code_at;
  logic [15:0] held_high, held_low;
  logic held;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampler_last <= 1'b1;
      count <= -1;
      held <= 1'b0;
      code_valid <= 1'b0;
    end else begin
      sampler_last <= sampler;
      code_valid <= 1'b0;
      if (sampler_last && !sampler) begin
        count <= 0;
        sampled_at <= $realtime;
      end else if (count >= 0) begin
        count <= count + 1;
      end

      // one conversion of latency: the code of the previous sample goes out
      // as this one is read from the held value
      if (count == LATCH_AFTER) begin
        if (held) begin
          code_high <= held_high;
          code_low <= held_low;
          code_at <= held_at;
          code_valid <= 1'b1;
        end
        held_high <= quantized_high;
        held_low <= quantized_low;
        held_at <= sampled_at;
        held <= 1'b1;
      end
    end

  // record of the logic's own merged code, one line a conversion
  int record;
  initial record = $fopen("logic.txt", "w");

  // ngspice never finishes the simulation, so nothing may wait in the buffer
  always @(posedge clk)
    if (merged_valid) begin
      $fdisplay(record, "%0.1f %0d %0d %0d %0d %0d %0d %0d",
                code_at, code_high, code_low, merged, range_low, track, preset, drive);
      $fflush(record);
    end
endmodule
