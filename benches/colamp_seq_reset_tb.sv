// Reset test of colamp_seq: counts every output sample that is not 0 or 1.

`timescale 1ns / 1ps

module colamp_seq_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic run;
  logic range;
  logic track;
  logic s0, s01, s1, shr, shs, mc, park;

  int unsigned unknown = 0;
  int unsigned samples = 0;

  colamp_seq dut (.*);

  always #125 clk = ~clk;

  // SAMPLE EVERY OUTPUT ON BOTH CLOCK EDGES ONCE RESET IS ASSERTED
  always @(clk) begin
    if (rst_n !== 1'bx) begin
      samples++;
      // Reduction XOR goes to x on any unknown bit; this Icarus returns 1 from $isunknown on known values.
      if ((^{s0, s01, s1, shr, shs, mc, park}) === 1'bx) unknown++;
    end
  end

  initial begin
    // inputs unknown at power-up, then reset asserted while they stay unknown
    rst_n = 1'bx;
    run   = 1'bx;
    range = 1'bx;
    track = 1'bx;
    #40 rst_n = 1'b0;
    #600;

    // release into idle, then two reads, range and track toggled on the way
    run   = 1'b0;
    range = 1'b0;
    track = 1'b0;
    #500 rst_n = 1'b1;
    #1000 run = 1'b1;
    #12000 range = 1'b1;
    track = 1'b1;
    #30000 run = 1'b0;
    #20000;

    // reset in the middle of a read
    run = 1'b1;
    #9000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #30000;

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
