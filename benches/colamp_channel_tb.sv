// Reads listed in a file, taken through colamp_seq and the channel model, one output line a read.

`timescale 1ns / 1ps

module colamp_channel_tb;

  // localparams of the model and the clock period, written by python3 -m colamp.model
  `include "model_params.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic range = 1'b0;
  logic track = 1'b0;
  logic s0, s01, s1, shr, shs, mc, park;
  real  charge = 0.0;
  real  leakage = 0.0;
  real  outr, outs;

  colamp_seq #(.D(SEQ_D)) seq (.*);

  colamp_channel #(
      .C_HIGH(C_HIGH), .C_LOW(C_LOW), .K_HIGH(K_HIGH), .K_LOW(K_LOW),
      .TAU_HIGH(TAU_HIGH), .TAU_LOW(TAU_LOW), .V_INT_RESET(V_INT_RESET),
      .Q_ROW(Q_ROW),
      .GAIN_JOINED(GAIN_JOINED), .GAIN_PARKED(GAIN_PARKED), .K_SC(K_SC),
      .TAU_JOINED(TAU_JOINED), .TAU_PARKED(TAU_PARKED),
      .V_SC_ZERO(V_SC_ZERO), .GAIN_CDS(GAIN_CDS), .V_FOLLOWER(V_FOLLOWER), .OFFSET(OFFSET),
      .NOISE_HIGH(NOISE_HIGH), .NOISE_LOW(NOISE_LOW), .SEED(SEED)
  ) channel (.*);

  always #(TCLK_NS / 2.0) clk = ~clk;

  // READ LIST
  // Each line holds range (0 high, 1 low), track, charge in C and leakage in A.
  int   reads_file, out_file, count, index;
  int   next_range, next_track;
  real  next_charge, next_leakage;
  real  sum;
  int   samples;
  string reads_path, out_path;

  function automatic bit fetch();
    return $fscanf(reads_file, "%d %d %f %f\n", next_range, next_track, next_charge,
                   next_leakage) == 4;
  endfunction

  initial begin
    if (!$value$plusargs("reads=%s", reads_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "usage: vvp colamp_channel_tb.vvp +reads=FILE +out=FILE");
    reads_file = $fopen(reads_path, "r");
    out_file = $fopen(out_path, "w");
    if (reads_file == 0 || out_file == 0) $fatal(1, "cannot open %s or %s", reads_path, out_path);
    if (!fetch()) $fatal(1, "%s holds no read", reads_path);

    // first read's inputs before run rises
    range = next_range[0];
    track = next_track[0];
    charge = next_charge;
    leakage = next_leakage;
    index = 0;
    #(2 * TCLK_NS) rst_n = 1'b1;
    #(TCLK_NS) run = 1'b1;

    forever begin
      // average of outr - outs over the valid window of this read
      sum = 0.0;
      samples = 0;
      do @(negedge clk); while (!(seq.busy && seq.cycle == seq.VALID_START));
      forever begin
        sum += outr - outs;
        samples++;
        if (seq.cycle == seq.LAST) break;
        @(negedge clk);
      end
      $fdisplay(out_file, "%0d %0d %0d %.6e %.6e %.9e", index, range, track, charge, leakage,
                sum / samples);
      index++;

      // inputs of the next read, which starts at the next rising edge
      if (!fetch()) break;
      range = next_range[0];
      track = next_track[0];
      charge = next_charge;
      leakage = next_leakage;
    end

    $fclose(out_file);
    $display("reads = %0d", index);
    $finish;
  end

endmodule
