Design review
=============

The plan of the channel was reviewed once before design work, from the requirements and the plan alone, by working concrete cases through it. A second set of cases came later from a reading of the plan and the specification, a third from a reading of the first cut and of the leakage-cancelling read, and a fourth from runs of the signed-off channel on the scenes a sensor sees (highlights, continuous strong light, lag) and a reading of the fixes planned for them (rows 16 to 23), a fifth from the review of the highlights work (rows 24, 25, 30 and 31), a sixth from the same review's reading of the black-sun detector (rows 27, 28, 29 and 32), a seventh from the review of the recorded phases, the detector redesign and the two-pass reset (rows 33 to 36), an eighth from a reading of the fixes planned for the next work (rows 39 to 41), row 42 from trying the project in a fresh clone, and row 43 from .noise runs of the zero phase and a simulation of the routed sequencer. Each case below is kept with the fix and the run that now covers it. Figures come from the full run ``signoff run signoff/colamp.toml`` named in the README results table, with the integrator core extracted and every other block from the schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The access transistor takes about 1.5 fC from the bus at S1's rise and gives it back during the fall. With the fall ending 1 us before SHS against a 1.3 us loop time constant, 26 to 50 mV stayed unsettled, so dark reads, the read row and the settle row all failed.
     - high
     - OTA1 made fast (28 uA, 14.5 MHz at tt, 11 MHz at slow). S1 is on for 1.5 us with a 0.5 us current-starved fall that ends 2.75 us before SHS holds, 7 to 9 high-range time constants at slow.
     - offset bench prints offset_high_mv, offset_low_mv and both dark-column values at every corner (worst -1.85 mV at fast; at tt -1.18, -1.12, -0.98 and -0.98 mV). The settle bench compares two reads that differ only in D (-0.024 mV worst, at slow).
   * - 2
     - S0 opened 0.5 us before S01 and 2 us before SHR held, so only a third of S0's kick reached C3, 6 to 13 mV of offset, and about 72 e- of S0's frozen kT/C stayed uncancelled.
     - high
     - S01 falls 2.5 us after S0, about 5.5 time constants of the high-range loop at slow (0.45 us in the OTA bench), and SHR holds 22 us after S0. S0 is NMOS with half-size dummies.
     - offset bench in the high range. The noise bench prints noise_s0_e (slow: 0.031 e-) and each other sampled term.
   * - 3
     - The settling budget used the typical time constant, while weak-inversion gm falls by 16% at 85 C.
     - high
     - Every gap of the read sequence is counted in slow-corner time constants.
     - stab bench prints tau_high_us at every corner (0.22 to 0.32 us, 0.32 us at slow); the noise bench prints the closed-loop value.
   * - 4
     - Linearising the integrating phase with no DC feedback rails the operating point, so noise and phase margin come from a saturated circuit.
     - high
     - The stab and noise benches hold S0, S01 and the open hold switch subthreshold (100 to 290 Gohm), return the bus leakage measured on a copy of the off pixels to the bus, print op_int_v, op_bus_v and op_sc_v, and print no pm_deg or read_noise_e when a point is more than 20 mV from its level.
     - stab and noise benches at every corner (tt: op_int_v 1.001 V, op_bus_v 0.999 V, op_sc_v 1.686 V against vref2; read noise 108.3 e-; phase margins 81.4 to 98.7 deg).
   * - 5
     - colamp_cds had no vdd, so its PMOS wells could only go to a signal or to vss.
     - high
     - vdd added to colamp_cds; the PMOS halves of both transmission gates have their wells on vdd.
     - read bench (read_tt met: -0.50 and -0.27%) and LVS of the drawn core.
   * - 6
     - The channel took the raw range pin, so a range change in the middle of a full-scale high-range read switched an empty C2 across C1.
     - medium
     - The sequencer latches range into mc at the start of a read, and the channel takes mc from it.
     - seqsim bench prints mc_midread_changes = 0 and mc_next_read = 1. The read and offset benches toggle range in the middle of a read. The sequencer's self-checking bench (``make seq``) flips range inside four reads and checks that mc changes only at the first cycle of a read (30 range checks, 0 failed), and its planted case mc_every_cycle fails them.
   * - 7
     - vref2 noise through the SC amplifier's gain of 3 is 46 to 55 e- after CDS if vref2 is only decoupled.
     - medium
     - vref2 is sampled onto 200 fF at OTA2's non-inverting input, so its noise is frozen for the read. Since the second zero came in, S0 drives that sample, once a read and before both zeros.
     - noise bench prints noise_vref2_e (slow: 0.016 e-).
   * - S1
     - The integrator core was planned as two leaves with the wiring between them left schematic, so coupling between vg and out would add to C1 in both ranges and escape the extracted ratio row. 0.1 fF of coupling uses up the 0.3% layout share of the ratio budget.
     - high
     - OTA1, the C1/C2 array with a ring of dummies, S0 and the range switches are one drawn cell, colamp_integrator, placed by layout/colamp_integrator.py. Every C1 and C2 unit leaves on the same two risers. In the extraction (``signoff extract signoff/colamp_integrator.toml colamp_integrator``, its coupling capacitors read line by line) bus to out carries 0.678 fF beyond C1's two MIM units and c2t to c2b 2.056 fF beyond C2's six, 0.339 and 0.343 fF a unit. That part lies across each unit's own plates and follows the range with the units, so it belongs to C1 and C2. What does not follow the units is -0.007 fF between bus and out in both ranges (0.678 fF less two units at 0.343 fF) and 0.227 fF that bus to c2b and c2t to out add in the low range only. A low-range-only coupling moves the ratio a third as much as the same coupling in both ranges, so the wiring is worth 0.069 fF against the 0.1 fF target.
     - colamp_integrator configuration: 0 DRC errors, LVS matched (26 devices, 10 ports), core_ratio 0.09 to 0.19% over the four corners. Every channel row runs on the extracted core.

Review of the first cut and of the leakage-cancelling read
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Plain CDS keeps the bus leakage's ramp between its samples, 10.2 mV of offset and 6.2 mV of settle error at slow in the first cut, and a read 40% off at fast devices, 3.0 V and 85 C.
     - high
     - The SC amplifier is zeroed twice, with 12 of the 16 C3 units parked at vref between the zeros, so the pre-window ramp is seen at -0.5 over 4D less two cycles and the signal-window ramp at -2 over D.
     - fixed. offset, settle and read rows at every corner (worst offset -0.47 mV at slow over both ranges and both off-pixel states, settle -0.024 mV at slow). Crossing runs at 404 pA: offset -0.36 mV in the high range, read -0.50 and -0.26% (Crossing runs).
   * - 9
     - Sample instants were typed again in the benches and the Python, so a new timing would leave stale figures with no error.
     - medium
     - The sequencer's localparams are the one source. colamp.timing reads them, make writes them as .param lines for the benches, and the benches measure the S0 falls, from which the Python places every window.
     - fixed. tests/test_timing.py and tests/test_noise.py build a sequencer with another D and see the instants, windows and noise weights move.
   * - 10
     - A settle figure taken as full-scale minus dark tracking reads drops every tail that does not depend on the signal.
     - high
     - settle compares two normal full-scale reads from two builds of colamp_seq, D and D + 4 us, compiled into one Icarus image because ivlng runs one image a simulation.
     - fixed. settle row at every corner (-0.024 mV worst, at slow).
   * - 11
     - With D = 4 us, S1's fall ends 3.9 time constants before SHS at slow.
     - high
     - D = 5 us, S1 on for 1.5 us, so its fall ends 2.75 us before SHS. A read is 134 cycles and the counter width follows from LAST.
     - fixed. settle and offset rows at slow (slow: settle -0.024 mV, offset -0.47 mV at worst).
   * - 12
     - Nothing drives the park switches, and parking after S01 falls would move 12 plates while the summing node floats.
     - medium
     - A seventh sequencer output, park, with its own level shifter. park rises one cycle into the first zero and falls one cycle into the second.
     - fixed. seqsim prints park_moves_s01_open = 0, and the sequencer's self-checking bench checks every edge of park against S01 (42 park checks, 0 failed). Its planted case park_late, park falling one cycle after S01 opens, fails them.
   * - 13
     - OTA2 follows the ramp with its closed-loop lag tau2 at both gains, leaving 1.5 r tau2 in the output.
     - medium
     - The residue takes the sign that calls for a shorter pre-window, not a longer one. At fast devices, 3.0 V and 85 C the high-range dark offset read -6.64 mV with the pre-window one cycle longer, -2.31 mV one cycle shorter and -0.14 mV two cycles shorter (offset bench at that crossing, extracted core), and -0.36 mV once vref2 had moved to vref + 0.7 V. LAG_TRIM is two cycles. stab prints tau2_us.
     - fixed. Crossing offset in both off-pixel states (Crossing runs); stab prints tau2_us at every corner (0.092 to 0.166 us).
   * - 14
     - An over-exposed read pixel below 0 V draws its excess photocurrent from the bus in the pre-window only, so the cancellation could read it darker than full scale.
     - medium
     - The read bench reads a pixel at twice the full well (100 fC) in both ranges, its light collected before the read. The output stays at or above full scale, so no clamp was added. By estimate, a pixel whose light keeps arriving through the read at more than about 2 nA would still rail OTA1 in the pre-window of a high-range read. That case is not in a bench.
     - own row overexposed, read.overexposed_v at least 1 V at every corner (lowest 1.034 V, low range at slow).
   * - 15
     - The signal sample sits at vref2 - 2Q/C - 2 x (ramp over D). With vref2 at vref + 0.5 V, a full-scale high-range read at 404 pA of bus leakage (fast devices, 3.0 V, 85 C) took the SC amplifier's output to 0.207 V, and to 0.076 V in the settle bench's read with D + 4 us, where OTA2's output device leaves saturation. The settle figure there read 5.61 mV.
     - medium
     - vref2 is vref + 0.7 V. The lowest signal sample at that crossing is 0.379 V with D and 0.242 V with D + 4 us, and OTA2 keeps its common-mode range up to 2.1 V at slow_cold. By estimate from the swing, a full-scale read keeps its signal sample above 0.24 V up to about 0.7 nA of bus leakage with D = 5 us.
     - settle at the crossings, 0.29 mV at fast_hot_low (Crossing runs); settle, read and offset rows at every corner.
   * - 16
     - In the high range OTA1 swings about 2 V, 50 fC on C1. A read of 200 fC railed it during the transfer, the bus left vref, and S1 closed on a photodiode 2 to 18 mV short of its level after a normal read. The next 10 fC read of that pixel read 1.3% (fast) to 9.2% (slow_cold) high.
     - high
     - Every read ends with a pixel reset (RESET_START to RESET_S1_END): S0 closes for two cycles to bring OTA1 off its rail, then S1 pulses with the transfer's own length and slow fall in the latched range, with both holds open. A frame's exposure starts at the reset's S1 fall, so the benches start their light there.
     - fixed. Own row lag, lag.lag_mv within 1 mV at every corner: a 10 fC high-range read after reads at 2 and 10 times the full well against the same read after a dark read (+0.122 mV worst, at slow).
   * - 17
     - A read pixel under continuous light draws current from the bus through its own access transistor once its photodiode sits below 0 V. The pre-window takes it for leakage and the cancellation subtracts it at four times the weight, so 10 nA read -0.74 V (high range) and -1.04 V (low range) at tt. The sun read black.
     - high
     - colamp_sun forces the read past full scale when OTA1 leaves its range before the second zero. A comparator on the integrator output trips at vref + 0.525 V in the high range and vref + 0.175 V in the low range, taken from taps of the vref2 string and selected by mc, while park is high. The flag is cleared while S0 and park are both high, at the start of every read, and while it is set and neither park nor SHS is high, the reset hold is pulled to vdd and the signal hold to vss.
     - fixed. Own rows sun (sun.sun_v at least 1 V) and sun_darker (sun.darker_points at most 0) at every corner, 0.1 nA to 1 uA in both ranges (high and low range: tt 1.686 and 1.149 V, slow 1.755 and 1.049 V, fast 1.619 and 1.268 V, slow_cold 1.742 and 1.049 V, no darker point). Planted fault sun_detector_on_vref is caught by spec:sun. The trips moved later (row 27).
   * - 18
     - The read rows took C from the simulated netlist, the MIM units plus the 0.34 fF a unit that extraction adds across their plates, which held the circuit to itself. Against the design's 25 and 100 fF the extracted channel read -2.81 to -3.45%.
     - high
     - The read is held to 2Q/C on the design's C1 = 25 fF and C1 + C2 = 100 fF, scaled by the corner's MIM density. Every drawn C1, C2 and dummy unit is trimmed to 2.795 um, so the extracted C1 and C1 + C2 are 25.01 and 100.28 fF at tt. The trim keeps the read within 2% whether or not the 0.188 fF that a bare unit extracts with repeats the model's edge term (Design failures, Conversion gain of the extracted core).
     - fixed. read_tt and read on the extracted core (-1.27% (fast) to +0.13% (slow_cold); -0.53% and -0.54% at tt).
   * - 19
     - A clamp on the reset sample's travel does not fix finding 17. Once OTA1 has railed before the second zero the signal window sees no step, so outr - outs is minus the clamped step.
     - high
     - No clamp. The detector of finding 17 forces the output from a decision taken before the second zero. Its trip lies above the largest leakage that the cancellation serves (404 pA at fast devices, 3.0 V, 85 C, about 0.39 V of ramp on C1 over the detection window) and below the current at which OTA1 has no room left for a full-scale transfer.
     - sun rows; the crossing runs hold the offset at fast_hot_low with the detector in (offset -0.89 mV worst at fast_hot_low, and every sun point there past full scale forced; the settle bench's second build trips there (Crossing runs)).
   * - 20
     - The sun row first asked for full scale where the charge per read passes the full well. In the high range full scale is 12.5 fC, so a pixel at 1 nA could read below 1 V and pass.
     - medium
     - The sun bench holds every point whose charge per read passes the range's own full scale (2Q/C above 1 V on the design's capacitance) to at least 1 V. The charge is the light times the exposure from the pixel reset before the read to the transfer's S1 fall (29 us).
     - own row sun.
   * - 21
     - A pixel reset with S0 closed leaves the photodiode at the level of a stiff loop, while a high-range transfer leaves it at the level of a 0.5 to 0.7 MHz loop. Every high-range dark read after such a reset would move by 3.5 to 7 mV and fail the offset row.
     - high
     - S0 is closed only for two cycles, then S1 pulses with S0 open, so the photodiode is left by the same loop as after a transfer. After a railed read the reset pulse moves at most about 0.9 fC, which OTA1 takes without railing.
     - offset row in both off-pixel states (-1.80 mV worst, at fast); lag row.
   * - 22
     - The reset does not fit in the eight cycles between SHS_END and LAST, and an S1 pulse placed where the benches switched the light on would send about 45% of a read's light into the held bus.
     - medium
     - The reset has its own localparams inside the read, which grows from 134 to 146 cycles, and the benches start the light two cycles after the reset's S1 falls. colamp.timing, the benches, the Python and the model take every instant from the localparams.
     - read, lag and sun rows; the sequencer's self-checking bench checks the reset's phases in both modes (pixel group), and the planted patch pixel_reset_left_out fails it.
   * - 23
     - With track high SHS stayed closed to LAST, so outs would follow the reset back to the zero level, and the settle bench's drift fit would span the reset's step.
     - medium
     - SHS opens at RESET_START - 1, one cycle before the reset's S0 closes, in both modes. The drift fit ends there.
     - settle bench's track_drift_mv_per_us; the self-checking bench's track group.

Review of the highlights work
-----------------------------

The highlights work (pixel reset, black-sun detector, trimmed MIM units, lag and sun benches) was read and its clean-clone sign-off run repeated, and trial decks replayed the sequencer's phases as sources to measure what the long decks cost and where they stop. The rows below are those that the recorded phases and the detector's redesign answer. Row 26, the two-pass pixel reset, came after them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 24
     - d_cosim with Icarus cannot take a step back. When ngspice rejected a step after Icarus had advanced, the run printed "time reversal in Icarus Shim VPI" and stopped: the sun bench and the crossing ff_slowpass stopped at fast at 282.4 us, and where it struck moved with any small change of a circuit.
     - high
     - The channel benches replay phases recorded from rtl/colamp_seq.sv over each bench's schedule (README, Testbenches). Only the read bench keeps the live sequencer. With the phases replayed and trtol 1, the sun bench runs at every corner.
     - sun and sun_darker rows at every corner, at the default tolerances since the detector's redesign (lowest output past full scale 1.049 V at slow, 1.619 and 1.268 V at fast, no darker point); sun at the three crossings (Crossing runs); the read bench's edge row.
   * - 25
     - The sign-off run took 69 to 77 minutes. Every channel deck carried the 4 MHz clock's breakpoints and the co-simulation, the detector needed Gear's method at reltol 1e-4 in every channel deck, the 60 mismatch runs took 61% of the ngspice time, and a fault reran the sun bench at four corners.
     - high
     - Recorded phases and no clock in every channel deck but read. colamp_sun redrawn so that it simulates at ngspice's default method and tolerances (rows 28 and 29), and every channel deck but settle runs at them. The mismatch benches read six and five times, two and one of them flushes. Each fault is aimed at the shortest bench that catches it.
     - CI time of the clean-clone run, with its split and the ngspice time of each bench (README, CI time): 1251 s against 4602 s, spec 860 s and faults 310 s, 6375 s of ngspice in the spec against 21500 s.
   * - 26
     - The sun leaves a pixel. A pixel lit through its transfer until its pixel reset sits below 0 V when the reset begins, about 90 fC short, and a single reset pulse with S0 open rails OTA1 on C1. With the single-pass reset the lag bench's 10 fC read after a read lit with 1 pC until its reset read +34.3, +51.2, +19.3 and +75.4 mV at tt, slow, fast and slow_cold (Design failures, The sun leaves a pixel).
     - high
     - The pixel reset takes two passes: S1 pulses under S0 (BULK_S1_START to BULK_S1_END), S0 opens three cycles later, and the fine pass pulses S1 with S0 open as before. The read grows to 154 cycles.
     - own row lag on the lag bench's added read at every corner (-0.055, -0.253, -0.458 and +0.211 mV at tt, slow, fast and slow_cold) and at the three crossings (Crossing runs); offset in both off-pixel states; the sequencer's self-checking bench checks both passes, and its planted case bulk_pass_left_out fails it.
   * - 27
     - The detector's high-range trip at vref + 0.525 V took the bus current that the cancellation serves from beyond 1 nA down to about 0.58 nA at tt. 1 nA drawn by another row forced every high-range read of the column past full scale at every corner, and the settle bench's longer build tripped at fast_hot_low.
     - medium
     - Both trips sit as high as the read allows: vtriph at about vref + 0.935 V on its own resistor above vref2, vtripl at vref + 0.35 V in the middle of the vref2 string (README, Black-sun detector). Dark reads must stay within 5 mV up to at least 0.8 nA from another row at every corner in both ranges.
     - own rows sun_trip_high and sun_trip_low on sundet at every corner (high range 0.870 to 1.060 V, low range 0.353 to 0.428 V); the bus-current sweep outside CI (Datasheet, Bus current from another row), dark reads within 5 mV up to 0.8 nA at fast and 1.2 nA at tt, slow and slow_cold in the high range, and up to 1.2 nA at fast and the whole sweep of 1.5 nA at the other corners in the low range (0.4 and 1.0 nA at the fast, hot, low-supply crossing, where the off pixels already draw 404 pA); settle at the crossings unforced (Crossing runs).
   * - 28
     - sundet lost its operating point at tt once the rail detector was added, and the detector's figures in the README came from before it. The detector itself stopped channel decks at the default tolerances (at fast at 0.317 us in the supply ramp, and in the sun bench's trips).
     - low
     - colamp_sun redrawn with no node between series devices and no feedback, weak long logic devices, capacitors on its high-gain nodes and a 7.5 nA sink on the flag (Design failures, Detector at the default tolerances). sundet and every channel deck but settle run at the default tolerances.
     - sundet at four corners in the sign-off run (the trip rows) and at fast_hot_low (Crossing runs); the README's detector tables come from them. The sun bench ran at every corner and at the three crossings at the default tolerances.
   * - 29
     - The raised trips cannot come from the vref2 string. Its top is vref2 itself, 0.70 V above vref at tt and 0.63 V at fast, and 0.8 nA ramps C1 by 0.72 V at tt and 0.80 V at fast over the comparator's 22.5 us window. Near 2 V at slow_cold the NMOS tap switch stops passing and the PMOS pair's tail has about 0.2 V left.
     - high
     - vtriph has its own 235 kohm above vref2 in the 1 uA leg, with 0.5 pF on it. Each trip level reaches the comparator through a transmission gate, and the comparator is an NMOS pair.
     - own row sun_trip_high at every corner (0.870 to 1.060 V, lowest at fast against the 0.80 V ramp); sun rows at every corner.
   * - 30
     - With recorded phases alone, no run would have the logic acting in the whole circuit at any corner, which the specification asks for.
     - medium
     - The read bench runs the sequencer live at every corner, beside the recording of its own schedule, and compares every edge.
     - read_tt and read rows; own row edges, 0.10 ns at every corner over 90 edges.
   * - 31
     - At the default reltol a 10 fC read after ten times the full well once read 0.78 mV high where reltol 1e-4 read 0.01 mV, a simulator artifact close to the lag row's 1 mV.
     - medium
     - The lag bench reads its reference twice, each after a dark read, and prints their difference as lag_floor_mv. With the detector redrawn the lag bench runs at the default tolerances, because its floor stays far inside 0.1 mV there.
     - own row lag_floor within 0.1 mV at every corner (-0.000 to +0.001 mV). The over-exposed transfers still move by up to 0.5 mV with the simulator's settings, which the floor does not see (README, Results).
   * - 32
     - With a raised low-range trip, an unforced low-range pixel that saturates inside the pre-window reads lower with more light, by estimate from 1.25 V at 2.5 nA to 1.12 V at 4.3 nA at slow. Points a decade apart (1, 3, 10 nA) miss it.
     - low
     - The sun bench samples 0.1, 1, 2, 3, 5, 10 and 100 nA and 1 uA in both ranges, and no point may read more than 1 mV darker than one with less light.
     - own rows sun (lowest 1.049 V, low range at 2 nA, slow) and sun_darker (no darker point at any corner, and none at the three crossings).

Review of the recorded phases, the detector redesign and the two-pass reset
---------------------------------------------------------------------------

The recorded phases, the detector at the default tolerances and the two-pass pixel reset were read, the clean-clone sign-off run was repeated with an empty HOME, and the review's own decks ran the scenes of the highlights work again at the four corners on the extracted core. Figures in the failing cases come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The spec phase took 965 s against the 12 minutes aimed at, and the whole run 1392 s. Its 137 runs held 7100 s of ngspice, about 3600 s of it in the 60 mismatch samples of offset and ratio, each of which reads six times, two of them flushes. The next steps (a slower, larger OTA1, the SC amplifier extracted) add to every run.
     - medium
     - One bench gives both mismatch rows. The offset bench adds a charged read in each range and prints ratio_err_pct, and the ratio rows take their figure from it, so the ratio bench leaves the sign-off run.
     - the offset bench with its charged reads in 34 runs (four corners and 30 mismatch samples) and no ratio bench in the sign-off run; the spec phase's time in clean-clone runs, which stands in signoff/pending until it is under 12 minutes.
   * - 34
     - The settle figure depends on the transient's largest step. With 50 ns steps it moved by up to 0.8 mV against the row's 1 mV, and with 20 ns it read 0.279 mV at fast where it read 0.017 mV before. Nothing showed that 20 ns had converged, so the row could pass or fail on the simulator.
     - medium
     - The time grid is refined until the figure moves by less than 0.1 mV (row 41 gives the grid).
     - settle on the forced grid at every corner, and its convergence runs at the four corners outside CI.
   * - 35
     - The supply current rose by 1.2 uA during the detector's redesign, beyond the detector's own 0.82 uA, and no block was found to carry it. A supply figure that cannot be placed cannot be budgeted, and the noise step spends most of the 17 uA that remain.
     - low
     - The supply bench prints each block's current, and the blocks add up to the total within 0.1 uA.
     - the supply bench's split by block at tt.
   * - 36
     - A sun that ends inside a pixel reset. With 100 nA on the read pixel through the bulk pass, off as the fine pass starts, the next dark read gave +43 mV at tt and +2.4 mV at fast, and with the light on through the fine pass until its S1 falls, +983 mV at tt. The fine pass, with S0 open, cannot take what the photodiode collects after the bulk pass. Light that lasts any longer saturates the next read anyway (100 nA fills the high range in 0.13 us), so the case needs strong light that ends within the few microseconds of a pixel reset.
     - low
     - No change of the circuit. The datasheet states the limit, the light and the window from a run (Datasheet, Pixel reset and lag).
     - the sunreset bench, the lag bench's measurement on its own schedule, run by hand outside CI at the four corners: 100 to 25 nA ending as the fine pass starts and 100 to 1 nA ending as its S1 falls, each followed by a dark read against a dark reference (Datasheet, Light that ends inside the pixel reset).

Reading of the planned fixes for the next work
----------------------------------------------

The fixes planned for the next work (the read-noise step, one mismatch run for offset and ratio, the convergence of settle) were read against the specification, the benches and the netlists, with cases worked by hand and nothing simulated. The two findings on drawing the SC amplifier as one cell belong to that step and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The noise bench typed C3, C4 and the summing node's capacitance itself, so the kT/C term of the two zeros (52.0 e- at slow) did not follow the circuit. Doubling C3 + C4 would leave it at 52 e-, and the split that chooses each noise step would point away from the lever.
     - medium
     - The noise bench takes C3, C4 and the summing node from the simulated netlist, as the read rows take C1 and C2.
     - a unit test that changes C4's unit count in a netlist and sees the zeros' term move; the noise bench's split at every corner.
   * - 40
     - One mismatch run for offset and ratio does not bring the spec phase under 12 minutes. The ratio bench's 1862 s goes, but the offset bench gains two reads in each of its 34 runs (about 650 s), which leaves about 5900 s of ngspice, about 800 s on 8 cores.
     - medium
     - The saving is counted as about 1200 s, and the spec phase's time stays in signoff/pending with its figure until a second lever is found.
     - the spec phase's time in the clean-clone run, and its row in signoff/pending.
   * - 41
     - The settle figure depends on where the time points land in the row's slow fall, not smoothly on the step. At 50 ns it read -0.80, +0.25, -0.78 and +0.60 mV at the four corners, and other tolerances scattered as much, so a 20 ns run and a 10 ns run that agree can agree by chance. The offset bench kept 50 ns steps, so every read there carries the same scatter, and a small charged read would widen ratio_mismatch. A slower OTA1 also leaves more real settling, by estimate 0.35 mV at slow for a loop 1.5 times slower.
     - medium
     - Time points are forced every 5 to 10 ns across each S1 fall in settle and offset, and convergence is judged over two grid spacings and a shifted grid. The charged reads sit near full scale with the same output swing in both ranges.
     - settle and offset on the forced grid in the sign-off run; the convergence runs of both benches outside CI.
   * - 43
     - Stretch noise and supply total were called met, but each zero was booked as kT/C alone and 77.1 uA omits the sequencer's 4.16 uA.
     - medium
     - Documented: with each zero's frozen noise, stretch is missed at slow. Supply total pending.
     - signoff/pending

Trying the project in a fresh clone
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - In a fresh clone with an empty HOME, ``make typ`` stopped because build/gds/colamp_integrator.gds did not exist (typ depended on the build but not on the drawn core), and ``make test`` stopped with "No module named pytest", because only the CI script made the venv. The README named no set-up step, so a user's first two commands both failed.
     - medium
     - The README opens, after the design, its block diagram and its results, with the two commands that do all the set-up. ``make typ`` builds the venv from requirements.txt, the sequencer, the recorded phases and the drawn core, then runs the read bench at tt. ``make test`` builds the venv and runs the tests. Recipes and the benches' post scripts find python3 in the venv first, and the CI script calls ``make test``.
     - both commands in a fresh clone with an empty HOME, exactly as the README gives them. At d8b7840 ``make typ`` took 139 s and met read_tt, and ``make test`` took 49 s with 496 tests passed, each building its own venv.
