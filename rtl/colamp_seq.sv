// Read sequencer that derives every switch phase of the column channel from one clock.

`timescale 1ns / 1ps

module colamp_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic range,   // 0 high range (C1), 1 low range (C1+C2)
    input  logic track,   // keep shs closed to the end of the read
    output logic s0,
    output logic s01,
    output logic s1,
    output logic shr,
    output logic shs,
    output logic mc
);

  // READ TIMING, IN CLOCK CYCLES
  localparam int unsigned LAST = 95;
  localparam int unsigned S0_END = 12;
  localparam int unsigned S01_END = 22;
  localparam int unsigned SHR_START = 23;
  localparam int unsigned SHR_END = 29;
  localparam int unsigned S1_START = 30;
  localparam int unsigned S1_END = 42;
  localparam int unsigned SHS_START = 30;
  localparam int unsigned SHS_END = 70;

  logic       busy;           // a read is under way
  logic [6:0] cycle;          // cycle of the read, 0 to LAST
  logic       track_latched;

  logic       start;
  logic       busy_next;
  logic [6:0] cycle_next;
  logic       track_next;

  // NEXT STATE
  // A read under way always runs to LAST, and the next one follows at once while run is high.
  assign start      = run && (!busy || cycle == 7'(LAST));
  assign busy_next  = start || (busy && cycle != 7'(LAST));
  assign cycle_next = start ? 7'd0 : (busy_next ? cycle + 7'd1 : 7'd0);
  assign track_next = start ? track : track_latched;

  // REGISTERS
  // The phases are decoded from the next state, so every output comes straight from a flip-flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      cycle         <= 7'd0;
      track_latched <= 1'b0;
      mc            <= 1'b0;
      s0            <= 1'b1;
      s01           <= 1'b1;
      s1            <= 1'b0;
      shr           <= 1'b0;
      shs           <= 1'b0;
    end else begin
      busy          <= busy_next;
      cycle         <= cycle_next;
      track_latched <= track_next;
      if (start) mc <= range;
      s0  <= !busy_next || cycle_next < 7'(S0_END);
      s01 <= !busy_next || cycle_next < 7'(S01_END);
      s1  <= busy_next && cycle_next >= 7'(S1_START) && cycle_next < 7'(S1_END);
      shr <= busy_next && cycle_next >= 7'(SHR_START) && cycle_next < 7'(SHR_END);
      shs <= busy_next && cycle_next >= 7'(SHS_START) && (cycle_next < 7'(SHS_END) || track_next);
    end
  end

endmodule
