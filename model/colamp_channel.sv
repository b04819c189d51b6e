// Real-number model of the column channel, driven by the phases of colamp_seq.

`timescale 1ns / 1ps

module colamp_channel #(
    // INTEGRATOR
    parameter real C_HIGH = 0.0,       // charge per volt of integrator step, high range (F)
    parameter real C_LOW = 0.0,        // the same, low range (F)
    parameter real K_HIGH = 0.0,       // second-order term of the integrator step (1/V)
    parameter real K_LOW = 0.0,
    parameter real TAU_HIGH = 0.0,     // loop time constant, high range (s)
    parameter real TAU_LOW = 0.0,
    parameter real V_INT_RESET = 0.0,  // integrator output with S0 closed (V)
    parameter real Q_ROW = 0.0,        // charge that a dark row pulse leaves in the integrator (C)

    // SC AMPLIFIER
    parameter real GAIN_JOINED = 0.0,  // inverting gain with all 16 C3 units
    parameter real GAIN_PARKED = 0.0,  // inverting gain with 12 units parked
    parameter real K_SC = 0.0,         // second-order term of the SC step (1/V)
    parameter real TAU_JOINED = 0.0,   // OTA2 closed-loop time constant, 16 units (s)
    parameter real TAU_PARKED = 0.0,   // the same, 4 units (s)
    parameter real V_SC_ZERO = 0.0,    // SC output with S01 closed (V)

    // HOLD BRANCHES AND FOLLOWERS
    parameter real GAIN_CDS = 0.0,     // held level to follower output
    parameter real V_FOLLOWER = 0.0,   // follower output less GAIN_CDS times the held level (V)
    parameter real OFFSET = 0.0,       // outr - outs of a dark read with no leakage (V)

    // READ NOISE
    parameter real NOISE_HIGH = 0.0,   // sigma of outr - outs, high range (V)
    parameter real NOISE_LOW = 0.0,
    parameter int SEED = 1,

    parameter real STEP = 25.0         // longest integration step (ns)
) (
    input  logic s0,
    input  logic s01,
    input  logic s1,
    input  logic shr,
    input  logic shs,
    input  logic mc,
    input  logic park,
    input  real  charge,   // collected by the read pixel, moved onto the bus by its transfer (C)
    input  real  leakage,  // drawn from the bus by the column, constant over a read (A)
    output real  outr,
    output real  outs
);

  // STATE
  real q_int;          // charge on the integration capacitor
  real v_int;          // integrator output
  real v_int_zero;     // integrator output held on C3 at the last zero
  real v_sc;           // SC amplifier output
  real held_r;
  real held_s;
  real last_ns;
  int  seed;
  bit  pixel_full;     // the read pixel holds its charge until the transfer

  // phases as the state was last advanced under them
  logic was_s0, was_s01, was_s1, was_shr, was_shs, was_mc, was_park;

  initial begin
    q_int      = 0.0;
    v_int      = V_INT_RESET;
    v_int_zero = V_INT_RESET;
    v_sc       = V_SC_ZERO;
    held_r     = V_SC_ZERO;
    held_s     = V_SC_ZERO;
    last_ns    = 0.0;
    seed       = SEED;
    pixel_full = 1'b0;
    {was_s0, was_s01, was_s1, was_shr, was_shs, was_mc, was_park} = 7'b1100000;
    if (!(C_HIGH > 0.0 && C_LOW > 0.0 && TAU_HIGH > 0.0 && TAU_LOW > 0.0 && TAU_JOINED > 0.0
          && TAU_PARKED > 0.0
          && GAIN_CDS > 0.0 && GAIN_JOINED > 0.0 && GAIN_PARKED > 0.0))
      $fatal(1, "colamp_channel: a capacitance, time constant or gain parameter is not set");
    drive_outputs();
  end

  // STEP RESPONSES
  function automatic real integrator_target(input real q, input logic low_range);
    real x;
    x = q / (low_range ? C_LOW : C_HIGH);
    return V_INT_RESET + x * (1.0 + (low_range ? K_LOW : K_HIGH) * x);
  endfunction

  function automatic real sc_target(input real v_in, input real v_zero, input logic parked);
    real u;
    u = v_in - v_zero;
    return V_SC_ZERO - (parked ? GAIN_PARKED : GAIN_JOINED) * u * (1.0 + K_SC * u);
  endfunction

  // First-order lag over dt seconds of a target that moves linearly from start to stop.
  function automatic real lag(input real v, input real start, input real stop, input real tau,
                              input real dt);
    real slope;
    slope = (stop - start) / dt;
    return stop - slope * tau + (v - start + slope * tau) * $exp(-dt / tau);
  endfunction

  // ADVANCE UNDER THE LATCHED PHASES
  task automatic advance_to(input real now_ns);
    real dt, q_next, int_start, int_stop, sc_start, sc_stop, v_int_next, tau;
    while (now_ns > last_ns) begin
      dt = ((now_ns - last_ns) > STEP ? STEP : (now_ns - last_ns)) * 1.0e-9;
      tau = was_mc ? TAU_LOW : TAU_HIGH;

      // integrator: S0 clears the capacitor, otherwise the leakage ramps it
      q_next = was_s0 ? 0.0 : q_int + leakage * dt;
      int_start = integrator_target(q_int, was_mc);
      int_stop = integrator_target(q_next, was_mc);
      v_int_next = lag(v_int, int_start, int_stop, tau, dt);

      // SC amplifier: S01 holds the summing node, so C3 follows the integrator
      if (was_s01) begin
        sc_start = V_SC_ZERO;
        sc_stop = V_SC_ZERO;
        v_int_zero = v_int_next;
      end else begin
        sc_start = sc_target(v_int, v_int_zero, was_park);
        sc_stop = sc_target(v_int_next, v_int_zero, was_park);
      end
      v_sc = lag(v_sc, sc_start, sc_stop, was_park ? TAU_PARKED : TAU_JOINED, dt);
      v_int = v_int_next;
      q_int = q_next;

      if (was_shr) held_r = v_sc;
      if (was_shs) held_s = v_sc;
      last_ns = last_ns + dt * 1.0e9;
    end
    drive_outputs();
  endtask

  task automatic drive_outputs();
    outr = V_FOLLOWER + GAIN_CDS * held_r + OFFSET;
    outs = V_FOLLOWER + GAIN_CDS * held_s;
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1_000_000) * 1.0e-6;
  endfunction

  // PHASE EDGES
  // The transfer is the first S1 pulse after SHR holds. The pixel reset's S1 pulse finds the
  // photodiode empty and leaves only the row pulse's residue, like every S1 fall.
  // The signal sample takes the read's whole noise, since the model has no noise source of its own.
  always @(s0, s01, s1, shr, shs, mc, park) begin
    advance_to($realtime);
    if (!shr && was_shr) pixel_full = 1'b1;
    if (s1 && !was_s1 && pixel_full) begin
      q_int = q_int + charge;
      pixel_full = 1'b0;
    end
    if (!s1 && was_s1) q_int = q_int + Q_ROW;
    if (!shs && was_shs) held_s = held_s - (was_mc ? NOISE_LOW : NOISE_HIGH) * gaussian() / GAIN_CDS;
    {was_s0, was_s01, was_s1, was_shr, was_shs, was_mc, was_park} = {s0, s01, s1, shr, shs, mc, park};
    drive_outputs();
  end

  always #(STEP) advance_to($realtime);

endmodule
