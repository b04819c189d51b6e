// Self-checking bench of colamp_seq, with reads back to back through the channel model.

`timescale 1ns / 1ps

module colamp_seq_tb;

  `include "colamp_channel_tt.svh"

  localparam real FULL_SCALE_HIGH = 12.5e-15;  // C
  localparam real FULL_SCALE_LOW = 50.0e-15;   // C
  localparam real GAIN_LIMIT = 0.02;           // the specification's limit for the whole read
  localparam int ROW_FALL_CYCLES = 2;          // the row driver's slow fall, about 0.5 us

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

  // The read noise is set to zero, so one read against one dark read measures the gain alone.
  colamp_channel #(
      .C_HIGH(C_HIGH), .C_LOW(C_LOW), .K_HIGH(K_HIGH), .K_LOW(K_LOW),
      .TAU_HIGH(TAU_HIGH), .TAU_LOW(TAU_LOW), .V_INT_RESET(V_INT_RESET), .Q_ROW(Q_ROW),
      .GAIN_JOINED(GAIN_JOINED), .GAIN_PARKED(GAIN_PARKED), .K_SC(K_SC),
      .TAU_JOINED(TAU_JOINED), .TAU_PARKED(TAU_PARKED),
      .V_SC_ZERO(V_SC_ZERO), .GAIN_CDS(GAIN_CDS), .V_FOLLOWER(V_FOLLOWER), .OFFSET(OFFSET),
      .NOISE_HIGH(0.0), .NOISE_LOW(0.0), .SEED(SEED)
  ) channel (.*);

  always #(TCLK_NS / 2.0) clk = ~clk;

  // CHECK COUNTS
  localparam int CHECK_ORDER = 0;
  localparam int CHECK_RELATION = 1;
  localparam int CHECK_PARK = 2;
  localparam int CHECK_RANGE = 3;
  localparam int CHECK_TRACK = 4;
  localparam int CHECK_GAIN = 5;
  localparam int CHECK_RESET = 6;
  localparam int CHECK_PIXEL = 7;
  localparam int GROUPS = 8;

  int unsigned checks = 0;
  int unsigned failures = 0;
  int unsigned group_checks[GROUPS];
  int unsigned group_failures[GROUPS];

  function automatic string group_name(input int group);
    case (group)
      CHECK_ORDER:    return "order";
      CHECK_RELATION: return "relation";
      CHECK_PARK:     return "park";
      CHECK_RANGE:    return "range";
      CHECK_TRACK:    return "track";
      CHECK_GAIN:     return "gain";
      CHECK_PIXEL:    return "pixel";
      default:        return "reset";
    endcase
  endfunction

  task automatic check(input int group, input bit ok, input int read, input int at,
                       input string what);
    checks++;
    group_checks[group]++;
    if (!ok) begin
      failures++;
      group_failures[group]++;
      if (at < 0) $display("FAIL %s: idle after read %0d: %s", group_name(group), read, what);
      else $display("FAIL %s: read %0d, cycle %0d: %s", group_name(group), read, at, what);
    end
  endtask

  task automatic report();
    for (int group = 0; group < GROUPS; group++)
      $display("  %-9s %6d checks %4d failed", group_name(group), group_checks[group],
               group_failures[group]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  // PHASES
  // Bit positions in a sample of the outputs.
  localparam int PHASE_S0 = 0;
  localparam int PHASE_S01 = 1;
  localparam int PHASE_S1 = 2;
  localparam int PHASE_SHR = 3;
  localparam int PHASE_SHS = 4;
  localparam int PHASE_PARK = 5;
  localparam int PHASE_MC = 6;
  localparam logic [6:0] RESET_LEVELS = 7'b0000011;

  function automatic string phase_name(input int phase);
    case (phase)
      PHASE_S0:   return "s0";
      PHASE_S01:  return "s01";
      PHASE_S1:   return "s1";
      PHASE_SHR:  return "shr";
      PHASE_SHS:  return "shs";
      PHASE_PARK: return "park";
      default:    return "mc";
    endcase
  endfunction

  // READ REFERENCE
  // A read that starts from idle shows no s0 edge, because s0 is already high, so the bench
  // counts reads from run as the sequencer samples it.
  int reads = 0;         // reads started since time 0
  bit in_read = 1'b0;
  int cycle = 0;         // cycle of the current read
  bit read_range;        // range and track at the start of the current read
  bit read_track;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_read = 1'b0;
      cycle = 0;
    end else if (in_read && cycle != seq.LAST) begin
      cycle++;
    end else if (run) begin
      in_read = 1'b1;
      cycle = 0;
      reads++;
      read_range = range;
      read_track = track;
    end else begin
      in_read = 1'b0;
    end
  end

  // WAVE OF THE READ UNDER CHECK
  // Outputs are sampled at the falling clock edge. Cycle LAST + 1 of a read is idle or the next
  // read's cycle 0, and holds the read's closing edges.
  localparam int WAVE_CYCLES = 1024;
  logic [6:0] wave[WAVE_CYCLES];
  bit   [6:0] marked[WAVE_CYCLES];  // edges that the order check expects
  bit         recording = 1'b0;
  bit         closing = 1'b0;
  bit         have_previous = 1'b0;
  logic [6:0] previous;
  int         record_read;
  bit         record_range;
  bit         record_track;
  int         judged = 0;
  int         aborted = 0;

  initial
    if (seq.LAST + 2 > WAVE_CYCLES)
      $fatal(1, "colamp_seq_tb: a read of %0d cycles does not fit the wave", seq.LAST + 1);

  always @(negedge rst_n) begin
    if (recording || closing) aborted++;
    recording = 1'b0;
    closing = 1'b0;
    have_previous = 1'b0;
  end

  always @(negedge clk) begin
    logic [6:0] now;
    now = {mc, park, shs, shr, s1, s01, s0};

    if (closing) begin
      wave[seq.LAST + 1] = now;
      closing = 1'b0;
      judge_read();
    end

    if (in_read && cycle == 0) begin
      recording = 1'b1;
      record_read = reads;
      record_range = read_range;
      record_track = read_track;
    end
    if (in_read && recording) begin
      wave[cycle] = now;
      if (cycle == seq.LAST) begin
        recording = 1'b0;
        closing = 1'b1;
      end
    end

    // idle levels
    if (rst_n === 1'b1 && !in_read)
      check(CHECK_ORDER, now[5:0] === RESET_LEVELS[5:0], reads, -1,
            $sformatf("outputs %b while idle, s0 and s01 alone expected high", now[5:0]));

    // mc edges
    if (have_previous && now[PHASE_MC] !== previous[PHASE_MC])
      check(CHECK_RANGE, in_read && cycle == 0 && now[PHASE_S0] === 1'b1, reads,
            in_read ? cycle : -1, "mc moves outside the first cycle of a read");

    previous = now;
    have_previous = rst_n === 1'b1;
  end

  // EDGES OF THE RECORDED WAVE
  function automatic bit edge_at(input int phase, input bit rising, input int at);
    return wave[at - 1][phase] === !rising && wave[at][phase] === rising;
  endfunction

  // Cycle of the nth edge (from 0) of one direction within the read, or -1.
  function automatic int nth_edge(input int phase, input bit rising, input int nth);
    int seen;
    seen = 0;
    for (int at = 1; at <= seq.LAST + 1; at++)
      if (edge_at(phase, rising, at)) begin
        if (seen == nth) return at;
        seen++;
      end
    return -1;
  endfunction

  task automatic expect_edge(input int phase, input bit rising, input int at);
    marked[at][phase] = 1'b1;
    check(CHECK_ORDER, edge_at(phase, rising, at), record_read, at,
          $sformatf("%s does not %s", phase_name(phase), rising ? "rise" : "fall"));
  endtask

  task automatic expect_no_other_edge(input int phase);
    int stray;
    stray = -1;
    for (int at = seq.LAST + 1; at >= 1; at--)
      if (wave[at][phase] !== wave[at - 1][phase] && !marked[at][phase]) stray = at;
    check(CHECK_ORDER, stray < 0, record_read, stray,
          $sformatf("%s has an edge that the read timing does not hold", phase_name(phase)));
  endtask

  // First cycle within 0 to LAST at which the selected outputs are at the given levels, or -1.
  function automatic int first_cycle(input logic [6:0] select, input logic [6:0] levels);
    for (int at = 0; at <= seq.LAST; at++)
      if ((wave[at] & select) === levels) return at;
    return -1;
  endfunction

  task automatic expect_never(input logic [6:0] select, input logic [6:0] levels,
                              input string what);
    int at;
    at = first_cycle(select, levels);
    check(CHECK_RELATION, at < 0, record_read, at, what);
  endtask

  task automatic expect_before(input int group, input int early, input int late, input string what);
    check(group, early >= 0 && late >= 0 && early < late, record_read, late, what);
  endtask

  // JUDGE ONE READ
  task automatic judge_read();
    int last;
    int s0_fall, zero1_end, zero2_start, zero2_end, s1_rise, s1_fall, shr_rise, shr_fall;
    int shs_fall, mc_at;
    int reset_s0_rise, reset_s0_fall, bulk_s1_rise, bulk_s1_fall, reset_s1_rise, reset_s1_fall;
    int quiet_at, both_at;
    last = seq.LAST;
    judged++;
    for (int at = 0; at <= last + 1; at++) marked[at] = '0;

    // ORDER AND SPACING
    expect_edge(PHASE_S0, 1'b0, seq.S0_END);
    expect_edge(PHASE_S0, 1'b1, seq.RESET_START);
    expect_edge(PHASE_S0, 1'b0, seq.RESET_S0_END);
    expect_edge(PHASE_S0, 1'b1, last + 1);
    expect_edge(PHASE_S01, 1'b0, seq.ZERO1_END);
    expect_edge(PHASE_S01, 1'b1, seq.ZERO2_START);
    expect_edge(PHASE_S01, 1'b0, seq.ZERO2_END);
    expect_edge(PHASE_S01, 1'b1, last + 1);
    expect_edge(PHASE_PARK, 1'b1, seq.PARK_START);
    expect_edge(PHASE_PARK, 1'b0, seq.PARK_END);
    expect_edge(PHASE_S1, 1'b1, seq.S1_START);
    expect_edge(PHASE_S1, 1'b0, seq.S1_END);
    expect_edge(PHASE_S1, 1'b1, seq.BULK_S1_START);
    expect_edge(PHASE_S1, 1'b0, seq.BULK_S1_END);
    expect_edge(PHASE_S1, 1'b1, seq.RESET_S1_START);
    expect_edge(PHASE_S1, 1'b0, seq.RESET_S1_END);
    expect_edge(PHASE_SHR, 1'b1, seq.SHR_START);
    expect_edge(PHASE_SHR, 1'b0, seq.SHR_END);
    expect_edge(PHASE_SHS, 1'b1, seq.SHS_START);
    expect_edge(PHASE_SHS, 1'b0, record_track ? seq.RESET_START - 1 : seq.SHS_END);
    for (int phase = PHASE_S0; phase <= PHASE_PARK; phase++) expect_no_other_edge(phase);

    // RELATIONS THE READ NEEDS
    s0_fall = nth_edge(PHASE_S0, 1'b0, 0);
    zero1_end = nth_edge(PHASE_S01, 1'b0, 0);
    zero2_start = nth_edge(PHASE_S01, 1'b1, 0);
    zero2_end = nth_edge(PHASE_S01, 1'b0, 1);
    s1_rise = nth_edge(PHASE_S1, 1'b1, 0);
    s1_fall = nth_edge(PHASE_S1, 1'b0, 0);
    shr_rise = nth_edge(PHASE_SHR, 1'b1, 0);
    shr_fall = nth_edge(PHASE_SHR, 1'b0, 0);
    shs_fall = nth_edge(PHASE_SHS, 1'b0, 0);
    reset_s0_rise = nth_edge(PHASE_S0, 1'b1, 0);
    reset_s0_fall = nth_edge(PHASE_S0, 1'b0, 1);
    bulk_s1_rise = nth_edge(PHASE_S1, 1'b1, 1);
    bulk_s1_fall = nth_edge(PHASE_S1, 1'b0, 1);
    reset_s1_rise = nth_edge(PHASE_S1, 1'b1, 2);
    reset_s1_fall = nth_edge(PHASE_S1, 1'b0, 2);

    check(CHECK_RELATION, zero1_end >= 0 && shr_fall - zero1_end == 4 * seq.D - seq.LAG_TRIM,
          record_read, shr_fall,
          $sformatf("SHR holds %0d cycles after the first zero ends, 4D - LAG_TRIM is %0d",
                    shr_fall - zero1_end, 4 * seq.D - seq.LAG_TRIM));
    if (!record_track)
      check(CHECK_RELATION, zero2_end >= 0 && shs_fall - zero2_end == seq.D, record_read, shs_fall,
            $sformatf("SHS holds %0d cycles after the second zero ends, D is %0d",
                      shs_fall - zero2_end, seq.D));
    expect_before(CHECK_RELATION, s0_fall, zero1_end, "S01 opens before S0");
    expect_before(CHECK_RELATION, zero1_end, shr_rise, "SHR tracks before the first zero ends");
    expect_before(CHECK_RELATION, shr_fall, zero2_start, "SHR holds after the second zero starts");
    expect_before(CHECK_RELATION, zero2_end, s1_rise, "S1 rises before the second zero ends");
    expect_before(CHECK_RELATION, s1_fall, shs_fall, "SHS holds before S1 opens");
    expect_never(7'b0000110, 7'b0000110, "s1 high while s01 is closed");
    expect_never(7'b0011000, 7'b0011000, "shr and shs high together");
    expect_never(7'b0001001, 7'b0001001, "shr high while s0 is closed");
    expect_never(7'b0001010, 7'b0001010, "shr high while s01 is closed");
    expect_never(7'b0010001, 7'b0010001, "shs high while s0 is closed");
    expect_never(7'b0010010, 7'b0010010, "shs high while s01 is closed");

    // PIXEL RESET
    // The reset follows the held samples in two passes. The bulk pass pulses S1 inside the S0
    // pulse, at least as long as the transfer, and S0 opens only after the row's slow fall. The
    // fine pass leaves the photodiode through the transfer's own loop, so its S1 pulse must match
    // the transfer's and come after S0 has opened again.
    expect_before(CHECK_PIXEL, shs_fall, reset_s0_rise,
                  "S0 closes for the pixel reset before SHS holds");
    expect_before(CHECK_PIXEL, reset_s0_rise, reset_s0_fall, "no S0 pulse in the pixel reset");
    expect_before(CHECK_PIXEL, reset_s0_rise, bulk_s1_rise,
                  "the bulk pass's S1 rises before S0 closes");
    expect_before(CHECK_PIXEL, bulk_s1_rise, bulk_s1_fall, "no S1 pulse in the bulk pass");
    expect_before(CHECK_PIXEL, bulk_s1_fall + ROW_FALL_CYCLES - 1, reset_s0_fall,
                  "S0 opens before the bulk pass's row has fallen");
    check(CHECK_PIXEL, bulk_s1_rise >= 0 && s1_rise >= 0
          && bulk_s1_fall - bulk_s1_rise >= s1_fall - s1_rise, record_read, bulk_s1_fall,
          $sformatf("the bulk pass's S1 pulse lasts %0d cycles, shorter than the transfer's %0d",
                    bulk_s1_fall - bulk_s1_rise, s1_fall - s1_rise));
    expect_before(CHECK_PIXEL, reset_s0_fall, reset_s1_rise,
                  "the fine pass's S1 rises before S0 opens");
    expect_before(CHECK_PIXEL, reset_s1_rise, reset_s1_fall, "no S1 pulse in the fine pass");
    expect_before(CHECK_PIXEL, reset_s1_fall, last + 1,
                  "the fine pass's S1 falls after the read ends");
    check(CHECK_PIXEL, reset_s1_rise >= 0 && s1_rise >= 0
          && reset_s1_fall - reset_s1_rise == s1_fall - s1_rise, record_read, reset_s1_fall,
          $sformatf("the fine pass's S1 pulse lasts %0d cycles, the transfer's %0d",
                    reset_s1_fall - reset_s1_rise, s1_fall - s1_rise));
    both_at = -1;
    for (int at = last + 1; at >= 0; at--)
      if (wave[at][PHASE_S0] === 1'b1 && wave[at][PHASE_S1] === 1'b1
          && !(at > bulk_s1_rise - 1 && at < bulk_s1_fall && bulk_s1_rise >= 0)) both_at = at;
    check(CHECK_PIXEL, both_at < 0, record_read, both_at, "s0 and s1 high together outside the bulk pass");
    quiet_at = -1;
    for (int at = last; at >= seq.RESET_START - 1; at--)
      if ((wave[at] & 7'b0111010) !== 7'b0000000
          || wave[at][PHASE_MC] !== wave[seq.S1_START][PHASE_MC]) quiet_at = at;
    check(CHECK_PIXEL, quiet_at < 0, record_read, quiet_at,
          "s01, park, shr or shs closed, or mc off the transfer's level, in the pixel reset");

    // PARK ONLY UNDER S01
    for (int at = 1; at <= last + 1; at++)
      if (wave[at][PHASE_PARK] !== wave[at - 1][PHASE_PARK])
        check(CHECK_PARK, wave[at - 1][PHASE_S01] === 1'b1 && wave[at][PHASE_S01] === 1'b1,
              record_read, at, "park moves while s01 is open");

    // RANGE LATCHED AT THE START
    mc_at = -1;
    for (int at = last; at >= 0; at--)
      if (wave[at][PHASE_MC] !== record_range) mc_at = at;
    check(CHECK_RANGE, mc_at < 0, record_read, mc_at,
          $sformatf("mc differs from the range %0d at the start of the read", record_range));

    // TRACKING
    // In tracking mode SHS opens one cycle before S0 closes for the pixel reset.
    check(CHECK_TRACK, wave[seq.RESET_START - 2][PHASE_SHS] === record_track, record_read,
          seq.RESET_START - 2,
          $sformatf("shs %b just before the pixel reset, with track %0d at the start",
                    wave[seq.RESET_START - 2][PHASE_SHS], record_track));
    if (record_track)
      check(CHECK_TRACK, reset_s0_rise >= 0 && shs_fall == reset_s0_rise - 1, record_read, shs_fall,
            $sformatf("SHS opens at cycle %0d, S0 closes for the pixel reset at %0d",
                      shs_fall, reset_s0_rise));
  endtask

  // STIMULUS
  task automatic wait_cycle(input int target);
    while (!(in_read && cycle == target)) @(negedge clk);
  endtask

  // Sets the inputs of the next read and returns at the falling edge of its cycle 0.
  task automatic start_read(input bit low, input bit tracking, input real q);
    int started;
    range = low;
    track = tracking;
    charge = q;
    run = 1'b1;
    started = reads;
    do @(negedge clk); while (reads == started);
  endtask

  // Runs one read up to the falling edge of its cycle LAST, and returns outr - outs averaged
  // over the valid window.
  task automatic read(input bit low, input bit tracking, input real q, input bit flip_range,
                      input bit flip_track, output real level);
    real sum;
    int samples;
    start_read(low, tracking, q);

    // range and track turned over while the read runs
    if (flip_range) range = !low;
    if (flip_track) track = !tracking;
    if (flip_range) begin
      wait_cycle(seq.SHR_START + 5);
      range = low;
      wait_cycle(seq.S1_START);
      range = !low;
    end

    wait_cycle(seq.VALID_START);
    sum = outr - outs;
    samples = 1;
    while (cycle != seq.LAST) begin
      @(negedge clk);
      sum += outr - outs;
      samples++;
      if (flip_range && cycle == seq.RESET_START) range = low;
      if (flip_range && cycle == seq.BULK_S1_START) range = !low;
      if (flip_range && cycle == seq.RESET_S0_END) range = low;
      if (flip_range && cycle == seq.RESET_S1_START) range = !low;
    end
    level = sum / samples;
  endtask

  function automatic string range_name(input bit low);
    return low ? "low" : "high";
  endfunction

  task automatic judge_gain(input int group, input bit low, input real q, input real level,
                            input real dark);
    real ideal, error;
    ideal = 2.0 * q / (low ? C_LOW : C_HIGH);
    error = (level - dark) / ideal - 1.0;
    check(group, error >= -GAIN_LIMIT && error <= GAIN_LIMIT, reads, seq.LAST,
          $sformatf("%s range, %.3f fC: outr - outs less dark %.5f V against 2Q/C %.5f V, %+.2f%%",
                    range_name(low), q * 1.0e15, level - dark, ideal, 100.0 * error));
  endtask

  // Resets at the falling edge of the given cycle plus a quarter period, holds reset for three
  // cycles and releases it at a falling edge with run as given.
  task automatic reset_at(input int target, input bit run_after);
    int read_index;
    wait_cycle(target);
    read_index = reads;
    #(TCLK_NS / 4.0) rst_n = 1'b0;
    #1;
    check(CHECK_RESET, {mc, park, shs, shr, s1, s01, s0} === RESET_LEVELS, read_index, target,
          $sformatf("outputs %b on reset, %b expected", {mc, park, shs, shr, s1, s01, s0},
                    RESET_LEVELS));
    for (int held = 1; held <= 3; held++) begin
      @(negedge clk);
      check(CHECK_RESET, {mc, park, shs, shr, s1, s01, s0} === RESET_LEVELS, read_index,
            target + held, $sformatf("outputs %b under reset, %b expected",
                                     {mc, park, shs, shr, s1, s01, s0}, RESET_LEVELS));
    end
    run = run_after;
    rst_n = 1'b1;
  endtask

  real dark[2];
  real level;

  initial begin
    #(2 * TCLK_NS);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk);

    // QUARTER, HALF AND FULL SCALE IN BOTH RANGES
    for (int low = 0; low < 2; low++) begin
      read(low[0], 1'b0, 0.0, 1'b0, 1'b0, dark[low]);
      for (int step = 0; step < 3; step++) begin
        real q;
        q = 0.25 * (1 << step) * (low ? FULL_SCALE_LOW : FULL_SCALE_HIGH);
        read(low[0], 1'b0, q, 1'b0, 1'b0, level);
        judge_gain(CHECK_GAIN, low[0], q, level, dark[low]);
      end
    end

    // RANGE TURNED OVER INSIDE READS
    read(1'b0, 1'b0, 0.5 * FULL_SCALE_HIGH, 1'b1, 1'b0, level);
    read(1'b1, 1'b0, 0.5 * FULL_SCALE_LOW, 1'b1, 1'b0, level);
    read(1'b1, 1'b0, 0.5 * FULL_SCALE_LOW, 1'b1, 1'b0, level);
    read(1'b0, 1'b0, 0.5 * FULL_SCALE_HIGH, 1'b1, 1'b0, level);

    // TRACKING
    read(1'b0, 1'b1, 0.0, 1'b0, 1'b1, level);
    read(1'b0, 1'b1, 0.0, 1'b0, 1'b1, level);
    read(1'b1, 1'b0, 0.0, 1'b0, 1'b1, level);
    read(1'b1, 1'b1, 0.0, 1'b1, 1'b0, level);
    read(1'b0, 1'b0, 0.0, 1'b1, 1'b1, level);

    // START FROM IDLE
    run = 1'b0;
    repeat (5) @(negedge clk);
    read(1'b1, 1'b0, FULL_SCALE_LOW, 1'b0, 1'b0, level);
    judge_gain(CHECK_GAIN, 1'b1, FULL_SCALE_LOW, level, dark[1]);

    // RESET IN THE MIDDLE OF READS
    // The first comes during the transfer, the second during the pre-window, and each is
    // followed by a full-scale read.
    start_read(1'b1, 1'b1, FULL_SCALE_LOW);
    reset_at(seq.S1_START + 1, 1'b1);
    read(1'b1, 1'b0, FULL_SCALE_LOW, 1'b0, 1'b0, level);
    judge_gain(CHECK_RESET, 1'b1, FULL_SCALE_LOW, level, dark[1]);

    start_read(1'b0, 1'b0, FULL_SCALE_HIGH);
    reset_at((seq.SHR_START + seq.SHR_END) / 2, 1'b0);
    repeat (4) @(negedge clk);
    read(1'b0, 1'b0, FULL_SCALE_HIGH, 1'b0, 1'b0, level);
    judge_gain(CHECK_RESET, 1'b0, FULL_SCALE_HIGH, level, dark[0]);
    read(1'b1, 1'b1, 0.0, 1'b0, 1'b0, level);

    // CLOSE
    run = 1'b0;
    repeat (3) @(negedge clk);
    check(CHECK_ORDER, judged + aborted == reads && !recording && !closing, reads, -1,
          $sformatf("%0d reads started, %0d judged and %0d cut by reset", reads, judged, aborted));
    report();
    $finish;
  end

  // WATCHDOG
  initial begin
    #(50.0 * (seq.LAST + 1) * TCLK_NS);
    check(CHECK_ORDER, 1'b0, reads, cycle, "the bench ran out of time");
    report();
    $fatal(1, "colamp_seq_tb: time-out");
  end

endmodule
