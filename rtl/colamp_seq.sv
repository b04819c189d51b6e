// Read sequencer that derives every switch phase of the column channel from one clock.

`timescale 1ns / 1ps

module colamp_seq #(
    parameter int unsigned D = 20  // signal window in clock cycles, 5 us at 4 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic range,   // 0 high range (C1), 1 low range (C1+C2)
    input  logic track,   // keep shs closed until the pixel reset
    output logic s0,
    output logic s01,
    output logic s1,
    output logic shr,
    output logic shs,
    output logic mc,
    output logic park     // 12 of the 16 C3 units held at vref
);

  // READ TIMING, IN CLOCK CYCLES
  // Each name marks the cycle at which its phase changes. The pre-window runs 4D less LAG_TRIM.
  // OTA2 lags the bus leakage ramp by its closed-loop time constant at both gains, which loses
  // 2 - 0.5 = 1.5 ramp times that lag from the signal sample, and the shorter pre-window gives it back.
  // The pixel reset takes two S1 pulses. The bulk pass runs under S0, so OTA1 supplies whatever a
  // photodiode left below 0 V needs, and S0 opens only after the row's slow fall. The fine pass then
  // leaves the photodiode through the transfer's own open loop.
  localparam int unsigned LAG_TRIM = 3;  // 3 tau2 at 0.25 us, the middle of OTA2's 0.16 to 0.26 us
  localparam int unsigned PARK_START = 1;
  localparam int unsigned S0_END = 12;
  localparam int unsigned ZERO1_END = 22;
  localparam int unsigned SHR_START = ZERO1_END + 1;
  localparam int unsigned SHR_END = ZERO1_END + 4 * D - LAG_TRIM;
  localparam int unsigned ZERO2_START = SHR_END + 1;
  localparam int unsigned PARK_END = ZERO2_START + 1;
  localparam int unsigned ZERO2_END = PARK_END + 3;
  localparam int unsigned S1_START = ZERO2_END + 1;
  localparam int unsigned S1_END = S1_START + 6;
  localparam int unsigned SHS_START = S1_START;
  localparam int unsigned SHS_END = ZERO2_END + D;
  localparam int unsigned VALID_START = SHS_END + 6;
  localparam int unsigned RESET_START = VALID_START + 2;
  localparam int unsigned BULK_S1_START = RESET_START + 1;
  localparam int unsigned BULK_S1_END = BULK_S1_START + S1_END - S1_START;
  localparam int unsigned RESET_S0_END = BULK_S1_END + 3;
  localparam int unsigned RESET_S1_START = RESET_S0_END + 1;
  localparam int unsigned RESET_S1_END = RESET_S1_START + S1_END - S1_START;
  localparam int unsigned LAST = RESET_S1_END + 3;
  localparam int unsigned WIDTH = $clog2(LAST + 1);

  logic             busy;           // a read is under way
  logic [WIDTH-1:0] cycle;          // cycle of the read, 0 to LAST
  logic             track_latched;

  logic             start;
  logic             busy_next;
  logic [WIDTH-1:0] cycle_next;
  logic             track_next;

  // NEXT STATE
  // A read under way always runs to LAST, and the next one follows at once while run is high.
  assign start      = run && (!busy || cycle == WIDTH'(LAST));
  assign busy_next  = start || (busy && cycle != WIDTH'(LAST));
  assign cycle_next = start ? '0 : (busy_next ? cycle + 1'b1 : '0);
  assign track_next = start ? track : track_latched;

  // REGISTERS
  // The phases are decoded from the next state, so every output comes straight from a flip-flop.
  // park changes one cycle inside each S01 phase, never while the summing node floats.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      cycle         <= '0;
      track_latched <= 1'b0;
      mc            <= 1'b0;
      s0            <= 1'b1;
      s01           <= 1'b1;
      s1            <= 1'b0;
      shr           <= 1'b0;
      shs           <= 1'b0;
      park          <= 1'b0;
    end else begin
      busy          <= busy_next;
      cycle         <= cycle_next;
      track_latched <= track_next;
      if (start) mc <= range;
      s0   <= !busy_next || cycle_next < WIDTH'(S0_END)
              || (cycle_next >= WIDTH'(RESET_START) && cycle_next < WIDTH'(RESET_S0_END));
      s01  <= !busy_next || cycle_next < WIDTH'(ZERO1_END)
              || (cycle_next >= WIDTH'(ZERO2_START) && cycle_next < WIDTH'(ZERO2_END));
      park <= busy_next && cycle_next >= WIDTH'(PARK_START) && cycle_next < WIDTH'(PARK_END);
      s1   <= busy_next && ((cycle_next >= WIDTH'(S1_START) && cycle_next < WIDTH'(S1_END))
              || (cycle_next >= WIDTH'(BULK_S1_START) && cycle_next < WIDTH'(BULK_S1_END))
              || (cycle_next >= WIDTH'(RESET_S1_START) && cycle_next < WIDTH'(RESET_S1_END)));
      shr  <= busy_next && cycle_next >= WIDTH'(SHR_START) && cycle_next < WIDTH'(SHR_END);
      shs  <= busy_next && cycle_next >= WIDTH'(SHS_START)
              && (cycle_next < WIDTH'(SHS_END) || (track_next && cycle_next < WIDTH'(RESET_START - 1)));
    end
  end

endmodule
