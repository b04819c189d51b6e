Design review
=============

The plan of the channel was reviewed once before design work, by reviewers who had no part in it and worked concrete cases by hand. A second set of cases came later from a reading of the plan and the specification. Each case below is kept with the fix and the run that now covers it. Figures come from schematic runs of ``signoff run signoff/colamp.toml`` (run named in the README results table) unless the row says otherwise.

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
     - OTA1 made fast (28 uA, 14.5 MHz at tt, 11 MHz at slow). S1 is on for 3 us with a 0.5 us current-starved fall that ends 6.5 us before SHS.
     - offset bench prints offset_high_mv and offset_low_mv at every corner (tt: 1.37 and 1.24 mV). The settle bench takes its reference 13 us after S1 is off (tt: 0.64 mV).
   * - 2
     - S0 opened 0.5 us before S01 and 2 us before SHR held, so only a third of S0's kick reached C3, 6 to 13 mV of offset, and about 72 e- of S0's frozen kT/C stayed uncancelled.
     - high
     - S01 falls 2.5 us and SHR holds 4.25 us after S0, about 5.5 and 9.4 time constants of the high-range loop at slow (0.45 us in the OTA bench). S0 is NMOS with half-size dummies.
     - offset bench in the high range. The noise bench prints noise_s0_e (tt: 1.3e-4 e-) and each other sampled term.
   * - 3
     - The settling budget used the typical time constant, while weak-inversion gm falls by 16% at 85 C.
     - high
     - Every gap of the read sequence is counted in slow-corner time constants.
     - stab bench prints tau_high_us at every corner (tt: 0.30 us); the noise bench prints the closed-loop value.
   * - 4
     - Linearising the integrating phase with no DC feedback rails the operating point, so noise and phase margin come from a saturated circuit.
     - high
     - The stab and noise benches hold S0, S01 and the open hold switch subthreshold (100 to 290 Gohm), return the bus leakage measured on a copy of the off pixels to the bus, print op_int_v, op_bus_v and op_sc_v, and print no pm_deg or read_noise_e when a point is more than 20 mV from its level.
     - stab and noise benches at every corner. tt: op_int_v 0.997 V, op_bus_v 0.999 V, op_sc_v 1.487 V against vref2 1.495 V, read noise 97.1 e-, phase margins 83.1 to 93.0 deg.
   * - 5
     - colamp_cds had no vdd, so its PMOS wells could only go to a signal or to vss.
     - high
     - vdd added to colamp_cds; the PMOS halves of both transmission gates have their wells on vdd.
     - read bench (read_tt met: -0.39 and -0.19%).
   * - 6
     - The channel took the raw range pin, so a range change in the middle of a full-scale high-range read switched an empty C2 across C1.
     - medium
     - The sequencer latches range into mc at the start of a read, and the channel takes mc from it.
     - seqsim bench prints mc_midread_changes = 0 and mc_next_read = 1 at every corner. The read bench also toggles range in the middle of its second read.
   * - 7
     - vref2 noise through the SC amplifier's gain of 3 is 46 to 55 e- after CDS if vref2 is only decoupled.
     - medium
     - S01 samples vref2 onto 200 fF at OTA2's non-inverting input, so its noise is frozen for the read.
     - noise bench prints noise_vref2_e (tt: 0.017 e-).
   * - 8
     - The integrator core is drawn as two leaves with the wiring between them left schematic, so coupling between vg and out adds to C1 in both ranges and escapes the extracted ratio row. 0.1 fF of coupling uses up the 0.3% layout share of the ratio budget.
     - high
     - Not built yet. The layout will draw OTA1, the C1/C2 array, S0 and the range switches and their wiring as one listed leaf, and the ratio, settle and offset rows will run on its extracted netlist. The schematic carries a 0.05 fF estimate between vg and out meanwhile.
     - listed in signoff/pending under the layout part.
