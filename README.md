# wisp-colamp

wisp-colamp is the column readout channel of a passive-pixel CMOS image sensor on IHP SG13G2. The pixel's access transistor puts the photodiode charge on the column bus. A charge integrator holds the bus at the 1.0 V reference and converts the charge in one of two ranges, a switched-capacitor stage inverts and doubles the step, and a sample-and-hold with a reset branch and a signal branch drives two PMOS followers off the column. The output outr - outs equals 2Q/C, with C = C1 (25 fF, 12.8 uV/e-) in the high range and C1+C2 (100 fF, 3.2 uV/e-) in the low range. Amplifier offset and switch injection are removed by autozero and correlated double sampling, as in the passive single-pixel test structure of D. X. D. Yang, H. Min, B. Fowler, A. El Gamal, M. Beiley and K. Cham, "Test Structures for Characterization and Comparative Analysis of CMOS Image Sensors" (section 4.1).

The analog blocks use sg13_hv devices on 3.3 V (3.0 to 3.6 V). A SystemVerilog sequencer on the 1.2 V logic supply derives every switch phase from one 4 MHz clock, and seven level shifters turn its phases into 3.3 V switch drives. The bench supplies the 2 uA bias current, the 1.0 V reference and the clock.

```
 pixel, bus ──► integrator ────────► SC amplifier, gain -2 ──┬──► SHR hold ──► PMOS follower ──► outr
               OTA1, C1 or C1+C2     OTA2, C3/C4, S01,       └──► SHS hold ──► PMOS follower ──► outs
               S0 autozero           park, vref2 sampled by S0

 clk ──► colamp_seq (1.2 V) ──► level shifters ──► S0 S01 SHR SHS mc park (3.3 V), row driver ──► S1 on the row
 ibias ──► colamp_bias ──► vbp1 vbp2 vbpf vbn, vref2 = vref + 0.5 V
```

## Leakage-cancelling read

Correlated double sampling keeps the ramp that the bus leakage of the 63 off pixels draws on C1 between the two samples, which reaches 13 pA at the slow corner and about 400 pA with fast devices at 85 C. The read therefore measures the column's own ramp before every transfer and cancels it. The SC amplifier is zeroed twice. After the first zero, park holds the input plates of 12 of the 16 C3 units at vref, so the reset branch sees the ramp at a gain of -0.5 over a pre-window of 4D less two clock cycles. The second zero joins the units back while S01 is closed, and the signal branch sees the ramp at -2 over D after the transfer starts. The two contributions cancel in outr - outs for any state of the off pixels. The two cycles taken off the pre-window return the residue of OTA2's lag, 1.5 times the ramp times OTA2's closed-loop time constant (0.10 to 0.15 us). vref2 is sampled once a read while S0 is closed, so both zeros hold the same sample.

| Event (colamp_seq localparam) | Cycle | Time (us) |
|---|---|---|
| S0, S01 close, read starts | 0 | 0 |
| park rises (PARK_START) | 1 | 0.25 |
| S0 opens (S0_END) | 12 | 3.0 |
| first zero ends, S01 opens (ZERO1_END) | 22 | 5.5 |
| SHR holds (SHR_END = ZERO1_END + 4D - LAG_TRIM) | 100 | 25.0 |
| S01 closes (ZERO2_START), park falls (PARK_END) | 101, 102 | 25.25, 25.5 |
| second zero ends (ZERO2_END) | 105 | 26.25 |
| S1 on (S1_START to S1_END), SHS tracks | 106 to 112 | 26.5 to 28.0 |
| SHS holds (SHS_END = ZERO2_END + D) | 125 | 31.25 |
| output valid (VALID_START to LAST) | 131 to 133 | 32.75 to 33.25 |

D is 20 cycles (5 us at 4 MHz) and a read takes 134 cycles. Every bench and the Python take these instants from rtl/colamp_seq.sv (`python3 -m colamp.timing`), and none types them again.

## Results

Figures come from the schematic (no block is drawn yet) in the full sign-off run of this revision, `make signoff`, at the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs passives), fast (ff, 3.6 V, -20 C, bcs passives) and slow_cold (ss, 3.0 V, -20 C, wcs passives). The mismatch rows use 30 fixed-seed samples at tt. Every row that is not met stands in signoff/pending with its reason.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| read_tt, CDS output against 2Q/C | within 2% | -0.39% and -0.19% (high, low range) | tt | met |
| read | within 2% | -0.54% to +0.85% | all four | met |
| ratio, range ratio error | within 1.5% | -0.11% worst | slow_cold | met |
| ratio_mismatch, mean and 3 sigma | within 1.5% | -0.64% to +0.62% | tt | met |
| offset | within 5 mV | 10.24 mV (tt 1.37, fast 1.37, slow_cold 0.62) | slow | missed |
| offset_mismatch, sigma | at most 2 mV | 1.23 mV | tt | met |
| settle, 10 us after the transfer starts | within 1 mV | 6.21 mV (tt 0.64, fast 0.14, slow_cold 0.04) | slow | missed |
| noise, high range | at most 200 e- | 110.6 e- (tt 97.1, fast 88.4, slow_cold 87.8) | slow | met |
| supply | at most 80 uA | 61.9 uA | tt | met |
| stability, every OTA loop | at least 55 deg | 81.8 deg (five loops at each corner, 81.8 to 95.9) | fast | met |
| noise_stretch | at most 100 e- | 110.6 e- (met at tt, fast and slow_cold) | slow | stretch, missed at slow |
| inl_stretch, low range | at most 0.3% | 0.017% | tt | stretch, met |
| model_gain | within 1% | | | model not built |
| seq_reset, unknown outputs after reset in Icarus | 0 | 0 of 833 samples | logic | met |
| seq_bench | 0 failures | | | not built |
| flow_slack, worst setup or hold slack of colamp_seq after the stock flow, 5% derate | at least 0 ns | 0.159 ns (hold, fast Liberty corner) | slow and fast Liberty | met |
| flow_violations, routing and antenna | 0 | 0 | routed layout | met |

The offset and settle misses at slow have one cause. The 63 off pixels leak 13.4 pA at 85 C, and that current integrates on C1 between the reset and signal samples. The noise and stability benches linearise the integrating phase with S0 and S01 held subthreshold at 100 to 290 Gohm, and they print no figure when OTA1's output, the bus or OTA2's output sits more than 20 mV from its level. Runs at the crossings of the corners are in doc/crossings.md.

Other figures measured for the next step, all from the schematic. The leak and ota benches carry no row, so their figures come from `signoff sim signoff/colamp.toml BENCH --corner CORNER`.

| Figure | tt | slow | fast | slow_cold | Bench |
|---|---|---|---|---|---|
| bus leakage of the 63 off pixels at 1.0 V (pA) | 1.26 | 13.4 | 0.24 | 0.067 | leak |
| access transistor charge at S1's rise (fC, negative into the bus) | -1.94 | -1.46 | | | offset, dark high-range read |
| high-range loop time constant (us), loop crossover | 0.30 | 0.37 | 0.26 | 0.27 | stab |
| high-range loop time constant (us), OTA1 at 0.032 feedback and 0.3 pF | 0.35 | 0.45 | 0.26 | 0.34 | ota |
| conversion gain, high range (uV/e-) | 12.74 | 11.62 | 14.09 | 11.63 | noise |
| OTA1 DC gain (dB), GBW (MHz) | 86.8, 14.5 | 86.3, 11.0 | 87.0, 19.0 | 87.2, 14.9 | ota |

## Use

```
make typ     # the whole channel at typical, both ranges, CDS output against 2Q/C
make test    # pytest of the measurement package
make seq-reset # reset test of the sequencer in Icarus
make flow    # colamp_seq through the kit's stock OpenROAD flow, slack and violations
make signoff # every bench at every corner, judged against the specification
```

`make build` compiles the sequencer for ngspice's d_cosim. `.ci/run` installs the Python packages into .venv, then runs `make build`, `make test` and `signoff run` on each configuration in signoff/; the sign-off run covers the read bench of `make typ`, the reset test and the flow.

## Tools

- `signoff` judges the channel against the locked limits in signoff/colamp.limits.toml. The project needs it, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.
- ngspice 45 with the kit's OSDI models, and Icarus Verilog 13 with ngspice's ivlng for d_cosim.
- Python 3.11 with numpy, scipy and pytest (requirements.txt).
- The IHP SG13G2 kit under $PDK_ROOT.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with a reason beside each device |
| rtl/colamp_seq.sv | the read sequencer |
| flow/ | configuration, constraints and script for the stock OpenROAD flow of the sequencer |
| benches/ | ngspice benches, the bench pixel and bus, the d_cosim wrapper of the sequencer |
| colamp/ | raw-file reader, CDS, noise integral and linearity fit (`python3 -m colamp.post BENCH`) |
| tests/ | pytest cases, the RC deck whose ngspice raw files the reader tests make at run time, and the planted faults (a C3 unit left out, the mc reset left out) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review cases, design failures and the crossing runs |
