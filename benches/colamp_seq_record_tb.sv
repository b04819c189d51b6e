// Runs colamp_seq over a bench's schedule of reads and prints the clock edge of every change.

`timescale 1ns / 1ps

module colamp_seq_record_tb #(
    parameter int unsigned D = 20  // set by the recorder from the build's own D
);

  localparam int MAX_READS = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic range;
  logic track;
  logic s0, s01, s1, shr, shs, mc, park;

  logic schedule_range[MAX_READS];
  logic schedule_track[MAX_READS];
  int   reads = 0;
  int   started = 0;
  int   log_file;

  colamp_seq #(.D(D)) dut (.*);

  // Rising edge k at 10k + 5 ns, so every change is logged against the edge that caused it.
  always #5 clk = ~clk;

  function automatic int edge_count();
    return ($time - 5) / 10;
  endfunction

  // LOG
  always @(s0)   $fdisplay(log_file, "edge %0d s0 %b", edge_count(), s0);
  always @(s01)  $fdisplay(log_file, "edge %0d s01 %b", edge_count(), s01);
  always @(s1)   $fdisplay(log_file, "edge %0d s1 %b", edge_count(), s1);
  always @(shr)  $fdisplay(log_file, "edge %0d shr %b", edge_count(), shr);
  always @(shs)  $fdisplay(log_file, "edge %0d shs %b", edge_count(), shs);
  always @(mc)   $fdisplay(log_file, "edge %0d mc %b", edge_count(), mc);
  always @(park) $fdisplay(log_file, "edge %0d park %b", edge_count(), park);

  // SCHEDULE
  // Each line holds a read's range and track bits.
  initial begin
    string schedule_path, log_path;
    int schedule_file, code, range_bit, track_bit;

    if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("error: +schedule=FILE and +log=FILE are needed");
      $finish;
    end
    schedule_file = $fopen(schedule_path, "r");
    if (schedule_file == 0) begin
      $display("error: cannot open %s", schedule_path);
      $finish;
    end
    while (reads < MAX_READS) begin
      code = $fscanf(schedule_file, "%d %d\n", range_bit, track_bit);
      if (code != 2) break;
      schedule_range[reads] = range_bit[0];
      schedule_track[reads] = track_bit[0];
      reads++;
    end
    $fclose(schedule_file);
    if (reads == 0) begin
      $display("error: %s holds no read", schedule_path);
      $finish;
    end
    log_file = $fopen(log_path, "w");
    if (log_file == 0) begin
      $display("error: cannot write %s", log_path);
      $finish;
    end

    // Reset is held over edge 0 and released, with run, before edge 1, which starts read 0.
    range = schedule_range[0];
    track = schedule_track[0];
    $fdisplay(log_file, "input -1 range %b", range);
    $fdisplay(log_file, "input -1 track %b", track);
    #7 rst_n = 1'b1;
    #1 run = 1'b1;
  end

  // WATCHDOG
  // A read runs well under 1024 cycles, so a sequencer that stops starting reads ends the run.
  always @(posedge clk) begin
    if (edge_count() > (started + 1) * 1024) begin
      $display("error: no read started within 1024 cycles of read %0d", started);
      $finish;
    end
  end

  // Inputs for the next read change at the falling edge after a read starts, never on a start edge.
  always @(posedge clk) begin
    if (dut.start) begin
      started++;
      if (started > reads) begin
        $fdisplay(log_file, "reads %0d", reads);
        $fclose(log_file);
        $finish;
      end
      @(negedge clk);
      if (started < reads) begin
        if (range !== schedule_range[started]) $fdisplay(log_file, "input %0d range %b", edge_count(), schedule_range[started]);
        if (track !== schedule_track[started]) $fdisplay(log_file, "input %0d track %b", edge_count(), schedule_track[started]);
        range = schedule_range[started];
        track = schedule_track[started];
      end
    end
  end

endmodule
