// Both builds of colamp_seq in one Icarus image, since ivlng runs one image a simulation.

`timescale 1ns / 1ps

module colamp_seq_pair #(
    parameter int unsigned LONG_D = 0  // set by the build from the sequencer's own D
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic range,
    input  logic track,
    output logic s0,
    output logic s01,
    output logic s1,
    output logic shr,
    output logic shs,
    output logic mc,
    output logic park,
    output logic s0_long,
    output logic s01_long,
    output logic s1_long,
    output logic shr_long,
    output logic shs_long,
    output logic mc_long,
    output logic park_long
);

  colamp_seq as_built (.*);

  colamp_seq #(.D(LONG_D)) longer (
      .clk, .rst_n, .run, .range, .track,
      .s0(s0_long), .s01(s01_long), .s1(s1_long), .shr(shr_long), .shs(shs_long), .mc(mc_long),
      .park(park_long)
  );

endmodule
