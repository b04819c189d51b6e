# wisp-colamp

wisp-colamp is the column readout channel of a passive-pixel CMOS image sensor on IHP SG13G2. The pixel's access transistor puts the photodiode charge on the column bus. A charge integrator holds the bus at the 1.0 V reference and converts the charge in one of two ranges, a switched-capacitor stage inverts and doubles the step, and a sample-and-hold with a reset branch and a signal branch drives two PMOS followers off the column. The output outr - outs equals 2Q/C, with C = C1 (25 fF, 12.8 uV/e-) in the high range and C1+C2 (100 fF, 3.2 uV/e-) in the low range. Amplifier offset and switch injection are removed by autozero and correlated double sampling, as in the passive single-pixel test structure of D. X. D. Yang, H. Min, B. Fowler, A. El Gamal, M. Beiley and K. Cham, "Test Structures for Characterization and Comparative Analysis of CMOS Image Sensors" (section 4.1).

The analog blocks use sg13_hv devices on 3.3 V (3.0 to 3.6 V). A SystemVerilog sequencer on the 1.2 V logic supply derives every switch phase from one 4 MHz clock, and seven level shifters turn its phases into 3.3 V switch drives. The bench supplies the 2 uA bias current, the 1.0 V reference and the clock.

```
 pixel, bus ──► integrator ────────► SC amplifier, gain -2 ──┬──► SHR hold ──► PMOS follower ──► outr
               OTA1, C1 or C1+C2     OTA2, C3/C4, S01,       └──► SHS hold ──► PMOS follower ──► outs
               S0 autozero           park, vref2 sampled by S0

 clk ──► colamp_seq (1.2 V) ──► level shifters ──► S0 S01 SHR SHS mc park (3.3 V), row driver ──► S1 on the row
 ibias ──► colamp_bias ──► vbp1 vbp2 vbpf vbn, vref2 = vref + 0.7 V, trip taps vtriph vtripl
 intout ──► colamp_sun ──► holds forced past full scale after a railed pre-window
```

The datasheet, doc/datasheet.md, covers both ranges: pins and levels, read timing, and every figure with the run that made it.

## Results

Every figure below comes from the clean-clone run of `.ci/run` on revision bdebde1 (signoff 1.6c, `signoff run signoff/colamp.toml` and `signoff run signoff/colamp_integrator.toml`, empty HOME, CI=true, 8 cores, with the read-only copy of the lock beside it). Its spec phase met all 23 rows in 854 s and the lock check passed, but its faults group stopped, because the planted slip c3_unit_missing still named the 12.5 fF units of C3 and its patch no longer applied. The patch was redrawn for the 25 fF units in a later revision, and the closing run of the faults is named below the table. The channel benches simulate the extracted netlist of the drawn integrator core (OTA1, C1/C2, S0 and the range switches, capacitance extracted by Magic) and every other block from its schematic with estimated wire loads, so a figure marked "extracted core" is of that mix. signoff labels these rows "on the schematic" because the other blocks are schematics. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs passives), fast (ff, 3.6 V, -20 C, bcs passives) and slow_cold (ss, 3.0 V, -20 C, wcs passives). The mismatch rows use 30 fixed-seed samples at tt.

Every row is met at every corner, and the read noise now meets the stretch row at every corner (86.4 e- at slow, against 120.8 e- before the low-noise step). signoff/pending holds one row of the project's own, the time of signoff's spec phase.

| Row | Limit | Result | Corner | Source | Status |
|---|---|---|---|---|---|
| read_tt, CDS output against 2Q/C on the design's capacitors | within 2% | -0.49% and -0.48% (high, low range) | tt | extracted core | met |
| read | within 2% | -1.19% to +0.14% | all four | extracted core | met |
| edges (own row), live against recorded phase edges | at most 1 ns | 0.10 ns | all four | extracted core, RTL in Icarus | met |
| overexposed (own row), twice the full well | at least 1 V | 1.062 V (low range) | slow | extracted core | met |
| lag (own row), 10 fC after 2 and 10 times the full well | within 1 mV | -0.581 mV worst | fast | extracted core | met |
| lag_floor (own row), two references after dark reads | within 0.1 mV | +0.001 mV worst | fast | extracted core | met |
| sun (own row), lowest output past full scale | at least 1 V | 1.040 V (low range) | slow | extracted core | met |
| sun_darker (own row), points darker than one with less light | at most 0 | 0 | all four | extracted core | met |
| sun_trip_high (own row), high-range trip above vref | at least 0.80 V | 0.870 V | fast | schematic | met |
| sun_trip_low (own row), low-range trip above vref | at least 0.20 V | 0.353 V | fast | schematic | met |
| ratio, range ratio error, from the offset bench | within 1.5% | +0.17% worst | fast | extracted core | met |
| ratio_mismatch, mean and 3 sigma | within 1.5% | -0.45% to +0.76% | tt | extracted core | met |
| offset, both ranges, both off-pixel states | within 5 mV | -0.99 mV worst | fast | extracted core | met |
| offset_mismatch, sigma | at most 2 mV | 1.45 mV | tt | extracted core | met |
| settle, D against D + 4 us | within 1 mV | -0.417 mV worst | slow_cold | extracted core | met |
| noise, high range | at most 200 e- | 86.4 e- | slow | extracted core | met |
| supply | at most 80 uA | 77.1 uA | tt | extracted core | met |
| stability, six loops a corner | at least 55 deg | 77.3 deg (OTA1 in reset) | slow_cold | extracted core | met |
| noise_stretch | at most 100 e- | 86.4 e- (tt 75.6, fast 68.3, slow_cold 69.4) | slow | extracted core | stretch, met |
| inl_stretch, low range | at most 0.3% | 0.013% | tt | extracted core | stretch, met |
| core_ratio, integrator alone | within 1.5% | -0.03% to +0.16% (see below) | all four | extracted | met |
| DRC, LVS of colamp_integrator | clean, matched | 0 errors, matched | | layout | met |
| model_gain, model against transistors, high-range gain | within 1% | -0.131, -0.105, -0.055, -0.208% | tt, slow, fast, slow_cold | model | met |
| seq_reset, unknown outputs after reset in Icarus | 0 | 0 | logic | RTL | met |
| seq_bench, failed checks of the self-checking bench | 0 | 0 | logic | RTL and model | met |
| flow_slack, 5% derate | at least 0 ns | 0.147 ns | slow and fast Liberty | routed | met |
| flow_violations, routing and antenna | 0 | 0 | | routed | met |

In the run above the core bench still biased OTA1 at the old 1 uA a finger and loaded it with the old 200 fF of C3, and read -1.01% to -0.29%. With 2 uA a finger and 400 fF it read -0.03% to +0.16% at the four corners (`signoff run signoff/colamp_integrator.toml` at a later revision, SIGNOFF PASS).

The faults of the channel are c3_unit_missing (caught by read_tt), mc_reset_missing (seq_reset), park_crossed (model_gain) and sun_detector_on_vref (sun), and c2_plate_open is caught by the LVS of colamp_integrator, which passed in the run above.

The read is held to 2Q/C on the design's C1 = 25 fF and C1 + C2 = 100 fF, scaled by the corner's MIM density. The drawn units are 2.795 um, and the extracted C1 and C1 + C2 are 25.01 and 100.28 fF at tt. doc/failures.md (Conversion gain of the extracted core) gives the trim and the plate coupling behind it.

Figures per corner from the same run.

| Figure | tt | slow | fast | slow_cold | Bench |
|---|---|---|---|---|---|
| read against 2Q/C, high / low range (%) | -0.49 / -0.48 | -0.02 / +0.05 | -1.18 / -1.19 | +0.14 / +0.10 | read |
| live against recorded phase edges, 100 edges (ns) | 0.10 | 0.10 | 0.10 | 0.10 | read |
| offset, high range, off photodiodes at 0 V / 1.0 V (mV) | -0.58 / -0.55 | -0.17 / -0.11 | -0.99 / -0.97 | -0.16 / -0.14 | offset |
| offset, low range, off photodiodes at 0 V / 1.0 V (mV) | -0.62 / -0.62 | -0.15 / -0.14 | -0.96 / -0.97 | -0.21 / -0.21 | offset |
| ratio error, 10 fC high against 40 fC low (%) | +0.12 | +0.01 | +0.17 | +0.11 | offset |
| lag after 2 / 10 times the full well / light until the reset (mV) | -0.054 / -0.054 / -0.022 | -0.245 / -0.245 / -0.216 | -0.580 / -0.581 / -0.431 | +0.052 / +0.052 / -0.061 | lag |
| lag's numerical floor (mV) | +0.000 | -0.000 | +0.001 | -0.000 | lag |
| sun, lowest output past full scale, high / low range (V) | 1.686 / 1.140 | 1.754 / 1.040 | 1.617 / 1.258 | 1.742 / 1.041 | sun |
| detector trip above vref, high / low range (V) | 0.962 / 0.390 | 1.061 / 0.429 | 0.870 / 0.353 | 1.030 / 0.413 | sundet |
| settle error (mV) | -0.237 | -0.360 | -0.139 | -0.417 | settle |
| tracking-mode drift (mV/us) | 0.109 | 0.999 | 0.026 | 0.010 | settle |
| read noise (e-) | 75.6 | 86.4 | 68.3 | 69.4 | noise |
| of which OTA1 and the rest of the spectrum, OTA2, bus leakage shot noise, both zeros' kT/C (e-) | 64.9, 22.4, 6.5, 29.8 | 71.8, 25.1, 21.5, 33.7 | 59.4, 19.8, 2.5, 26.4 | 59.2, 20.9, 0.4, 28.4 | noise |
| conversion gain, high range (uV/e-) | 12.77 | 11.67 | 14.09 | 11.68 | noise |
| high-range loop time constant (us) | 0.304 | 0.366 | 0.258 | 0.276 | stab |
| phase margin, OTA1 reset, high, low range (deg) | 93.0, 99.5, 106.3 | 99.9, 99.2, 105.7 | 88.0, 99.7, 106.1 | 77.3, 101.2, 111.8 | stab |
| phase margin, OTA2 autozero, pre-window, amplification (deg) | 89.2, 89.3, 89.5 | 86.5, 89.1, 89.3 | 89.7, 89.3, 89.6 | 94.3, 91.1, 91.3 | stab |
| OTA2 closed-loop time constant tau2 (us) | 0.203 | 0.265 | 0.160 | 0.189 | stab |
| bus leakage of the 63 off pixels (pA) | 1.26 | 13.4 | 0.24 | 0.067 | stab |
| access transistor charge at S1's rise (fC, negative into the bus) | -1.74 | -1.26 | -2.27 | -1.35 | offset |
| model against transistors, high-range gain (%) | -0.131 | -0.105 | -0.055 | -0.208 | model |

The supply current at tt is 77.07 uA, of which the integrator (OTA1 and its switches) draws 39.62, the SC amplifier (OTA2) 12.08, both followers 16.19, the bias with its 2 uA reference 8.21, the black-sun detector 0.82, the level shifters and row driver 0.15 and the phase buffers 0.008 uA, which add up to the total within 0.01 uA (supply bench). The sequencer's own logic draws 4.16 uA at 1.2 V from the stock flow's power report, with its inputs toggling once in ten clock periods (flow bench). The low-noise step added 10.6 uA to OTA1 and 3 uA to the bias (Design failures, Read noise over the stretch limit).

## First run

Two commands do all the set-up on a fresh clone:

```
make typ   # the whole channel at typical with the drawn core, both ranges, CDS output against 2Q/C
make test  # the pytest cases of the measurement package
```

`make typ` builds the venv from requirements.txt (.venv), the sequencer image, the timing .param file, every schedule's recorded phases and the drawn integrator core, then runs `signoff sim signoff/colamp.toml read --corner tt`. signoff prints the bench's figures and "Not a sign-off", and they land in build/signoff/colamp.sim.read/spec/read/tt. Only `signoff run` gives a verdict, on its last line, and only SIGNOFF PASS is signed off. `make test` needs only the venv. Recipes and the benches' post scripts find python3 in .venv/bin first, because the machine's own python3 need not have scipy or pytest. Both commands need the tools below (Tools), `signoff` among them, and the IHP SG13G2 kit under $PDK_ROOT.

## Leakage-cancelling read

Correlated double sampling keeps the ramp that the bus leakage of the 63 off pixels draws on C1 between the two samples, which reaches 13 pA at the slow corner and about 400 pA with fast devices at 85 C. The read therefore measures the column's own ramp before every transfer and cancels it. The SC amplifier is zeroed twice. After the first zero, park holds the input plates of 12 of the 16 C3 units at vref, so the reset branch sees the ramp at a gain of -0.5 over a pre-window of 4D less three clock cycles. The second zero joins the units back while S01 is closed, and the signal branch sees the ramp at -2 over D after the transfer starts. The two contributions cancel in outr - outs for any state of the off pixels. The three cycles taken off the pre-window return the residue of OTA2's lag, 1.5 times the ramp times OTA2's closed-loop time constant (0.16 to 0.26 us). vref2 is sampled while S0 is closed, at the start of a read and again in its pixel reset, so both zeros of a read hold the same sample.

| Event (colamp_seq localparam) | Cycle | Time (us) |
|---|---|---|
| S0, S01 close, read starts | 0 | 0 |
| park rises (PARK_START) | 1 | 0.25 |
| S0 opens (S0_END) | 12 | 3.0 |
| first zero ends, S01 opens (ZERO1_END) | 22 | 5.5 |
| SHR holds (SHR_END = ZERO1_END + 4D - LAG_TRIM) | 99 | 24.75 |
| S01 closes (ZERO2_START), park falls (PARK_END) | 100, 101 | 25.0, 25.25 |
| second zero ends (ZERO2_END) | 104 | 26.0 |
| S1 on (S1_START to S1_END), SHS tracks | 105 to 111 | 26.25 to 27.75 |
| SHS holds (SHS_END = ZERO2_END + D) | 124 | 31.0 |
| output valid (VALID_START to LAST) | 130 to 152 | 32.5 to 38.0 |
| pixel reset: S0 closes (RESET_START), opens (RESET_S0_END) | 132, 142 | 33.0, 35.5 |
| bulk pass: S1 on under S0 (BULK_S1_START to BULK_S1_END) | 133 to 139 | 33.25 to 34.75 |
| fine pass: S1 on (RESET_S1_START to RESET_S1_END) | 143 to 149 | 35.75 to 37.25 |

D is 20 cycles (5 us at 4 MHz), LAG_TRIM is 3 and a read takes 153 cycles. Every bench and the Python take these instants from rtl/colamp_seq.sv (`python3 -m colamp.timing`), and none types them again.

## Pixel reset

In the high range OTA1 swings about 2 V, 50 fC on C1. A pixel with more charge rails OTA1 during its transfer, the bus leaves vref, and S1 would close on a photodiode short of its reset level, which the next read of that pixel would carry as lag. Every read therefore ends by resetting its pixel, in two passes. A pixel under strong light through its transfer sits below 0 V again when its reset begins, about 90 fC short, which is more than OTA1 can take on C1 with S0 open. In the bulk pass S0 closes after SHS holds and S1 pulses while S0 stays closed, as long as the transfer, so OTA1 in unity feedback supplies whatever the photodiode needs. S0 opens three cycles after that S1 pulse, once the row has fallen. In the fine pass S1 pulses again with the transfer's own length and slow fall in the latched range. The photodiode is left by the same loop as after a transfer, because a level left under S0 differs by 3.5 mV or more (Design failures, First read after a range change). The fine pass moves only the fraction of a femtocoulomb between the two loops' levels. Both holds stay open, so the output stays valid through the reset, and what the reset couples into them counts in the offset row. A frame's exposure starts at the fine pass's S1 fall, and the benches start their light two cycles later (Design failures, The sun leaves a pixel).

## Black-sun detector

A read pixel under strong continuous light keeps drawing current from the bus through its own access transistor once its photodiode sits below 0 V. The pre-window takes that current for leakage and the cancellation subtracts it at four times the weight, so the sun would read black. colamp_sun sets a flag in two cases:

- The integrator output passes the trip level of the latched range while park is high, from the opening of S0 to the second zero. OTA1 then has left its range before the second zero, and the signal window could see no step.
- OTA1 sits within about 0.7 V of vdd while SHS tracks. This happens only when the pixel saturated before its transfer. With OTA1 railed the SC amplifier clips, and the reset sample falls with the pixel's own current in the pre-window, so without this case a pixel at 3 nA read 0.18 V darker than one at 1 nA in the high range (sun bench, tt). No read within full scale takes OTA1 this close to vdd.

While the flag is set and neither park nor SHS is high, from the second zero until park rises in the next read, a PMOS holds the reset hold at vdd and an NMOS holds the signal hold at vss. outr - outs then sits at vdd less a follower's VGS (2.58 V at tt), above every unforced read (at most vref2 less the SC amplifier's lowest output, about 1.7 V), so more light never reads darker.

| Part | Design |
|---|---|
| Trip levels | vtriph = vref + 0.935 V on its own 235 kohm above vref2 (high range), vtripl = vref + 0.35 V at the middle of the vref2 string (low range), both in the 1 uA leg of colamp_bias, chosen by mc through a transmission gate each |
| Comparator | NMOS pair on 0.25 uA from a local NMOS diode fed from vbpf, PMOS mirror, a PMOS gain stage into a 0.25 uA sink. A PMOS holds its output at vdd while park is low |
| Rail detector | a PMOS from vdd with its gate on the integrator output against a 15 nA sink. A PMOS holds its output at vdd while SHS is low |
| Flag | a 100 fF node with no keeper and a 7.5 nA sink. Each detector output drives its own weak PMOS set device, and an NMOS clears it while S0 and park are high (cycles PARK_START to S0_END - 1) |
| Force | flag and not park and not SHS, through transmission gates with a pull-down on each output |

No node sits between series devices and nothing regenerates, every logic device is 2 um long, and the comparator's two high-gain nodes, the rail detector's output and the flag carry capacitors, so no node of the detector moves faster than about 10 V/us. The detector then simulates at ngspice's default method and tolerances (Design failures, Detector at the default tolerances). The flag is rewritten in every read, and its sink lets a set flag fall by about 0.55 V over the 29 cycles from park's fall to the valid output. S0 alone does not clear the flag, so the pixel reset's S0 phase, with park low, leaves a forced read forced. A full-scale transfer crosses the trip levels only after park has fallen, and sets nothing.

### Trip levels

A pixel of another row under strong light draws its current from the bus, and every read of the column sees it as leakage. The trip levels sit as high as the read allows, so that the cancellation serves that current. Dark reads must stay within 5 mV of dark up to at least 0.8 nA drawn from the bus by another row, at every corner and in both ranges. The trip follows the rppd sheet resistance while C1 follows the MIM density, so the fast corner (bcs resistors, the lowest MIM density) binds: 0.8 nA ramps C1 there by 0.80 V over the 22.5 us from the opening of S0 to the second zero, and vtriph sits 0.85 V up. A tap of the vref2 string cannot reach that, because its top is vref2 itself (vref + 0.63 V at fast), so vtriph has its own resistor above vref2. Near 2 V at slow and slow_cold the high-range level passes a transmission gate (an NMOS alone stops passing about 2.06 V at 3.0 V), and the comparator is an NMOS pair, because a PMOS tail would have about 0.2 V left there.

The room above the high-range trip ends where a dark read's signal window would reach the rail detector. The integrator ramps on for 23 cycles after the second zero, so a dark read that ramps up to the trip in the pre-window ends SHS 1.256 times the trip level above vref. The rail detector sits at 2.67 V (tt), 2.38 V (slow) and 2.27 V (slow_cold), from a scratch DC sweep of the detector's schematic with its bias (not part of any bench), which leaves room for trips of 1.33, 1.10 and 1.01 V. At slow_cold the trip sits 20 mV above that room, so there a dark read under the largest bus currents is forced by the rail detector a little before the comparator would force it, which reads the same. The SC amplifier's pre-window output stays above 1.2 V. A full-scale read under the largest bus currents reaches the rail detector and is forced past full scale, which the datasheet's bus-current table states per corner. In the low range the NMOS range switch sets the room: at 3.0 V the bottom plate of C2 stops following the integrator output at 2.06 V (slow_cold), 2.13 V (slow), 2.16 V (tt) and 2.20 V (fast), taken where the two part by 10 mV in a scratch run of the integrator schematic with 4 nA drawn from the bus. A full-scale low-range transfer that starts at the low-range trip ends near 2.0 V at slow and slow_cold, with the signal window's ramp, below that point.

| Corner | high-range trip above vref (V) | ramp of 0.8 nA on C1 (V) | margin (mV) | bus current at the trip (nA) | low-range trip above vref (V) | ramp of 0.8 nA on C1 + C2 (V) | margin (mV) | bus current at the trip (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.962 | 0.720 | 242 | 1.07 | 0.390 | 0.180 | 210 | 1.73 |
| slow | 1.060 | 0.655 | 405 | 1.30 | 0.428 | 0.164 | 264 | 2.09 |
| fast | 0.870 | 0.800 | 70 | 0.87 | 0.353 | 0.200 | 153 | 1.41 |
| slow_cold | 1.030 | 0.655 | 375 | 1.26 | 0.413 | 0.164 | 249 | 2.02 |
| ff, 3.0 V, 85 C | 0.876 | 0.800 | 76 | 0.88 | 0.356 | 0.200 | 156 | 1.42 |

The trip levels come from sundet in the clean-clone run of the Results section and, for the crossing, from a scratch configuration, and the ramps from the design's C1 = 25 fF and C1 + C2 = 100 fF scaled by the corner's MIM density (22.5 and 90 fF at fast, 27.5 and 110 fF at slow). The bus current at the trip is the current whose ramp reaches the trip level at the second zero. It counts the off pixels' own leakage too, which is 404 pA at the fast, hot, low-supply crossing, so another row may draw about 0.4 nA there (Datasheet, Bus current from another row).

### Block bench

The block bench sundet drives colamp_sun, colamp_bias and colamp_cds (schematics) through 1 kohm phase sources at ngspice's default tolerances. It ramps the integrator output through each trip level, rails it once park has fallen, and reads two dark reads under the ramp of 0.8 nA from another row at the fast corner's MIM density. Figures from the clean-clone run of the Results section, and from a scratch configuration for the crossing of fast devices, 3.0 V and 85 C:

| Figure | tt | slow | fast | slow_cold | ff, 3.0 V, 85 C |
|---|---|---|---|---|---|
| trip level above vref, high range (V) | 0.962 | 1.060 | 0.870 | 1.030 | 0.876 |
| trip level above vref, low range (V) | 0.390 | 0.428 | 0.353 | 0.413 | 0.356 |
| forced reset hold (V) | 3.30 | 3.00 | 3.60 | 3.00 | 3.00 |
| forced signal hold at the valid output, from 1.8 V at SHS (uV) | 0.48 | 0.35 | -0.29 | 0.06 | 1.1 |
| flag after S0 alone / after S0 and park (V) | 2.54 / 0.00 | 2.18 / 0.00 | 2.67 / 0.00 | 2.41 / 0.00 | 2.05 / 0.00 |
| holds of the two dark reads under 0.8 nA (V) | 1.800 | 1.800 | 1.800 | 1.800 | 1.800 |
| supply current, idle / tripped (uA) | 0.83 / 0.55 | 0.81 / 0.54 | 0.86 / 0.56 | 0.82 / 0.54 | 0.82 / 0.55 |
| droop of a 1 pF hold over 10 us through the off switches, reset / signal (uV) | +0.35 / -0.03 | +1.2 / -0.43 | +4.8 / -0.02 | +0.03 / -0.02 | +11.4 / -2.5 |

The flag after S0 alone is read 21 us after park fell in the first read, with the 7.5 nA sink pulling it down all that time, and it still sits well above the inverter's threshold. The holds of the two dark reads are those of the bench's source, so neither read was forced. The trip levels read about 20 mV above the design's levels, because the bench's ramp of 18 mV/us runs on while the comparator's 100 fF output node slews.

## Testbenches

Every channel bench keeps its reads as a schedule beside its deck (benches/BENCH.schedule): the range, track and role of each read, and the charge, light or off-pixel state that the deck applies and the measurement expects. `make build` runs rtl/colamp_seq.sv in Icarus over each schedule (`python3 -m colamp.phases`, with benches/colamp_seq_record_tb.sv) and writes build/phases/BENCH.spice. That file holds every phase as a source at vddd with the edges of the live path, the schedule's values as .param lines, and the range and track inputs that the live sequencer needs. The deck replays the phases through the same sg13g2_buf_2 output buffers and route into the level shifters and the row driver (benches/phasebuf.spice). The settle schedule also names its second build, D longer by 16 cycles, which is recorded from its own build of the RTL. No bench or script types an instant of the read.

The channel benches replay recorded phases for two reasons. d_cosim with Icarus cannot take a step back, so a step that ngspice rejects after Icarus has advanced ends the run ("time reversal in Icarus Shim VPI"), and where that strikes moves with any small change of a circuit. The 4 MHz clock as an analog source also put a breakpoint at each of its edges, 16 a microsecond, into every run.

The read bench still runs the sequencer live through d_cosim at every corner, so one run of the whole channel has its logic acting at each corner. The recording of its own schedule runs beside it on separate nodes, and the measurement compares all 90 phase edges of its five reads at half of vddd. The largest difference is the figure edge_diff_ns, held to 1 ns by the own row edges. The recorder adds the live path's delays: the clock's threshold crossing as ngspice takes it (0.7 ns, the first time point after the crossing), the input bridge (1 ns), the start-up gate (1 ps) and the clock-to-output delay (0.3 ns), with the output bridge's 0.2 ns edge.

| Decks | Integration |
|---|---|
| lag, inl, supply, sun, model_channel, model_int, model_back, noise, stab, sundet | ngspice's defaults |
| offset | ngspice's defaults, time points every 10 ns over 0.6 us after each S1 fall, 50 ns largest step elsewhere |
| read (live sequencer) | ngspice's defaults but trtol 1, which ngspice sets for a deck with an XSPICE device |
| settle | reltol 1e-4, time points every 10 ns over 0.6 us after each S1 fall, 50 ns largest step elsewhere |
| buffer | Gear's method, reltol 1e-4 |
| core (colamp_integrator alone) | Gear's method |

The channel decks run at ngspice's default method and tolerances, as a chip-level simulation of the column would. The black-sun detector once needed Gear's method at reltol 1e-4 in every channel deck, and its redesign removed that need (Design failures, Detector at the default tolerances). The settle bench keeps reltol 1e-4, because at the fast, hot, low-supply crossing the default reltol reads its settling error 0.5 mV high (Design failures, Settle at the default tolerances). Where the time points landed in the row's fall through the access transistor's turn-off moved the settle figure by up to 0.8 mV, so the settle and offset benches step on time points forced every 10 ns over the 0.6 us after each S1 fall. Their figures then move by less than 0.1 mV with a 5 ns grid or a shifted one (`make convergence`, Design failures, Time grid through the row's fall).

The lag row's 1 mV is close to what the simulator resolves. The lag bench therefore reads its 10 fC reference twice, each time after a dark read, and prints their difference as lag_floor_mv, which the own row lag_floor holds within 0.1 mV.

Two channel benches have no row, so the sign-off run leaves them out, and they are run by hand with `signoff sim signoff/colamp.toml BENCH --corner CORNER`. The bus bench draws current from the bus as a pixel of another row would. The sunreset bench lights the read pixel through a read until its pixel reset's fine pass starts or its S1 falls, and reads dark after it with the lag bench's measurement. The datasheet gives both with their runs.

The supply bench now prints each block's current from a bench-only copy of colamp_channel with a supply net a block (Datasheet, Supply current per block). At tt (`signoff sim signoff/colamp.toml supply --corner tt` on 37adbd4, extracted core) the blocks draw:

| Block | Current (uA) | Budget (uA) |
|---|---|---|
| integrator (OTA1) | 28.38 | 28 |
| SC amplifier (OTA2) | 12.11 | 12 |
| both followers | 16.19 | 2 x 8 |
| bias, with the 2 uA reference | 5.08 | 5 |
| black-sun detector | 0.82 | 0.82 |
| seven level shifters and the row driver | 0.148 | |
| sequencer's output buffers | 0.008 | |
| hold switches | below 0.00001 | |
| total | 62.74, residual -0.000002 | 80 |

The sequencer logic adds 4.15 uA at 1.2 V by the flow's power report (typical Liberty corner, inputs toggling once in ten clock periods, two runs of `bash flow/run.sh` on two cores at 4c1b2c6), which no simulation holds because the phases are replayed. Every block sits within 0.4 uA of its budget. No split was made before the detector's redesign, so the split cannot say which block carried the rise.

The noise bench takes C4 and the summing node's capacitance from the simulated netlist at the corner's MIM density, and measures OTA2's input capacitance on a copy of colamp_ota at OTA2's operating point, where it had typed 24 units and an estimated 120 fF. The summing node now holds its 3 fF wire too, and OTA2's input reads 96.2 fF at tt and 91.9 fF at slow. With `signoff sim signoff/colamp.toml noise --corner tt,slow` before (566ed61) and after (64661f7), extracted core, the zeros' kT/C went from 46.2 to 45.0 e- at tt and from 52.0 to 50.5 e- at slow, and the read noise from 106.8 to 106.3 e- and from 120.8 to 120.3 e-. The bus leakage's shot noise is now printed apart from the rest of the spectrum (6.6 e- at tt, 21.8 e- at slow).

## CI time

The clean-clone run of bdebde1 spent 854 s on the channel's spec rows while two other ngspice runs shared its 8 cores (the convergence runs of doc/failures.md), so its times are high by up to about a quarter. Its faults group stopped on the stale c3_unit_missing patch (Results). The review of the recorded phases had measured 965 s for the spec phase of 566ed61, with 7100 s of ngspice over 137 runs, 1962 s of them in offset and 1862 s in ratio. The offset bench now gives both mismatch rows, so the ratio bench is gone and the spec phase has 104 runs. The ngspice time of each bench is the span of the file times in its run folders (build/signoff/colamp/spec/BENCH/RUN):

| Bench | Runs | ngspice time (s) | At 566ed61 (s) | Tolerances |
|---|---|---|---|---|
| offset | 34 (30 mismatch samples) | 3268, 82 to 111 a run (8 reads, time grid) | 1962 | defaults, 10 ns grid through each S1 fall |
| ratio | none | none | 1862 | |
| read (live sequencer) | 4 | 811 | 693 | defaults, trtol 1 |
| settle | 4 | 760 | 649 | reltol 1e-4, 10 ns grid through each S1 fall |
| sun | 4 | 538 | 638 | defaults |
| lag | 4 | 398 | 379 | defaults |
| model | 4 | 332 | 317 | as its decks |
| stab, noise | 8 | 258 | 402 | defaults |
| flow, seq | 2 | 161 | | |
| inl, supply | 2 | 69 | 78 | defaults |
| sundet | 4 | 42 | 47 | defaults |
| spec, all | 104 | 6635 | 7100 | |

The spec phase stays in signoff/pending against its 12 minutes.

Faults: c3_unit_missing reruns read at tt, park_crossed the model bench at four corners, sun_detector_on_vref the sun bench at four corners, and mc_reset_missing the reset test. In `signoff run signoff/colamp.toml --only faults` at 37c3e97, with the redrawn c3 patch, c3_unit_missing read -6.69% at tt in 103 s, park_crossed read +299.8% in 237 s, sun_detector_on_vref -1.33 V in 414 s and mc_reset_missing 19 unknown outputs, each caught.

One ratio was measured side by side with farm-bench, three pairs of runs in turn on an otherwise idle machine: the offset bench's ngspice run at tt as built here (redrawn detector, default tolerances) took 0.427 times as long as the same bench of 9858813 (the detector before its redesign, Gear's method at reltol 1e-4 and trtol 3), 41.1 s against 101.1 s, medians of three. Runs at the crossings of the corners are in doc/crossings.md, and the drawn core is shown in doc/colamp_integrator_layout.png (5295 um2).

## Use

```
make venv       # .venv from requirements.txt, which every target that runs Python builds first
make build      # sequencer image for d_cosim, the timing .param file and every schedule's recorded phases
make layout     # the drawn integrator core, build/gds/colamp_integrator.gds
make layout-png # doc/colamp_integrator_layout.png from that GDS
make typ        # the whole channel at typical with the drawn core, both ranges, CDS output against 2Q/C
make test       # pytest of the measurement package
make seq-reset  # reset test of the sequencer in Icarus
make seq        # reset test and self-checking bench of the sequencer around the channel model
make model-params # model parameters at tt from the model bench, into model/colamp_channel_tt.svh
make records    # the model's long records: noise histogram, transfer of both ranges, leakage sweep
make flow       # colamp_seq through the kit's stock OpenROAD flow, slack, violations and its supply current
make crossings-noise # the noise bench at the three crossings of doc/crossings.md, outside CI
make signoff    # every bench at every corner, judged against the specification
make convergence # settle and offset at the four corners on 10 ns, 5 ns and shifted time grids, and their spread
make datasheet  # doc/datasheet.md from doc/datasheet.in.md and the last sign-off run
make plots      # read waveform and noise spectrum from signoff sim runs at tt, and the read timing diagram
```

`.ci/run` installs make and the venv module from Debian where they are missing, checks the other tools, then runs `make build`, `make layout`, `make test` and `signoff run` on each configuration in signoff/, with .venv/bin first on PATH. signoff/colamp_integrator.toml judges the drawn core alone (DRC, LVS, extraction and its ratio row), and signoff/colamp.toml judges the channel with that core extracted. The channel run covers the read bench of `make typ`, the reset test, the sequencer's self-checking bench, the model bench and the flow.

## Tools

- `signoff` judges the channel against the locked limits in signoff/colamp.limits.toml and the drawn core against signoff/colamp_integrator.limits.toml. The project needs it, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.
- ngspice 45 with the kit's OSDI models, and Icarus Verilog 13 with ngspice's ivlng for d_cosim.
- KLayout with the kit's PCells and DRC deck, Magic and netgen, which signoff runs for extraction and LVS.
- Python 3.11 with numpy, scipy, matplotlib and pytest (requirements.txt), installed into .venv by the Makefile.
- The IHP SG13G2 kit under $PDK_ROOT.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with a reason beside each device |
| rtl/colamp_seq.sv | the read sequencer; its localparams are the one source of every sample instant |
| model/ | the real-number model of the channel, and its parameters at tt (generated by `make model-params`) |
| layout/ | the KLayout scripts that place the integrator core from the kit's PCells and draw its PNG |
| flow/ | configuration, constraints and script for the stock OpenROAD flow of the sequencer |
| benches/ | ngspice benches with the schedules of their reads, the bench pixel and bus, the model bench's block decks, the d_cosim wrapper of the sequencer, the output buffers that carry live or recorded phases, and the Icarus benches of the sequencer (reset test, self-checking bench, phase recorder) and the model |
| colamp/ | raw-file reader, sequencer timing, schedules and the phase recorder (`python3 -m colamp.phases`), CDS, sampled-noise integral, netlist capacitance and linearity fit (`python3 -m colamp.post BENCH`), the model bench (`python3 -m colamp.model`), the model's records, the datasheet generator and the plots |
| tests/ | pytest cases, the RC deck whose ngspice raw files the reader tests make at run time, the planted sequencer bugs of the self-checking bench, and the planted faults (a C3 unit left out, the park pins crossed at the channel top, the mc reset left out, a C2 unit's bottom plate left open in the layout) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its template, design review cases, design failures, the crossing runs, the model's records and the plots |
