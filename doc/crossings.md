# Crossing runs

The specification's corners pair slow transistors with the hot end and fast ones with the cold end. Before the corners count as closed, we ran each block's bench once more, outside CI, at the crossings that the ranges allow. The runs use a scratch configuration (build/scratch_cross/cross.toml), which is signoff/colamp.toml with three extra corners. Every channel figure is from the channel with the extracted integrator core, and every other block is from its schematic. The block benches (lshift, rowdrv, buffer, bias) hold their own block alone, and leak holds the pixel column alone. Each figure was made from the project root by

    signoff sim build/scratch_cross/cross.toml BENCH --corner CORNER --samples 0

whose log and spec/values.csv are written to build/signoff/colamp_cross.sim.BENCH. That folder is emptied by every run, so a copy of each run is kept in build/scratch_cross/v2/runs/BENCH.CORNER.

| Corner | Transistors | vdd, vddd | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low | ff | 3.0 V, 1.08 V | 85 C | bcs |
| ss_fastpass | ss | 3.0 V, 1.08 V | 85 C | bcs |
| ff_slowpass | ff | 3.6 V, 1.32 V | -20 C | wcs |

slow_cold (ss, 3.0 V, -20 C, wcs) is one of the specification's own corners and runs in CI.

## Results

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read, gain_err_pct, high range, 10 fC (%) | -0.50 | -0.55 | -0.50 |
| read, gain_err_pct, low range, 40 fC (%) | -0.26 | -0.31 | -0.24 |
| read, gain_err_nominal_pct, high range (%) | -3.40 | -3.44 | -2.90 |
| read, gain_err_nominal_pct, low range (%) | -3.42 | -3.47 | -2.86 |
| read, cds_out_v, high range (V) | 0.8546 | 0.8542 | 0.7080 |
| read, cds_out_v, low range (V) | 0.8544 | 0.8540 | 0.7083 |
| read, overexposed_v, low range (V) | 1.129 | 1.247 | 1.074 |
| read, overexposed_v, high range (V) | 1.387 | 1.548 | 1.716 |
| read, c1_netlist_ff (fF) | 23.29 | 23.29 | 28.11 |
| read, c2_netlist_ff (fF) | 70.11 | 70.11 | 84.57 |
| offset, offset_high_mv (mV) | -0.36 | -0.68 | -1.59 |
| offset, offset_high_dark_mv (mV) | -0.06 | -0.61 | -1.55 |
| offset, offset_low_mv (mV) | -0.70 | -0.60 | -1.29 |
| offset, offset_low_dark_mv (mV) | -0.91 | -0.60 | -1.28 |
| offset, offset_mv (mV) | -0.91 | -0.68 | -1.59 |
| offset, s1_charge_fc (fC) | -1.11 | -1.29 | -2.31 |
| settle, err_mv (mV) | 0.29 | -0.02 | -0.02 |
| settle, full_scale_v (V) | 1.0681 | 1.0679 | 0.8853 |
| settle, full_scale_long_v (V) | 1.0678 | 1.0679 | 0.8854 |
| settle, track_drift_mv_per_us (mV/us) | 34.5 | 1.15 | 0.020 |
| ratio, ratio_err_pct (%) | 0.34 | 0.30 | 0.36 |
| ratio, gain_high_uv_per_e (uV/e-) | 13.70 | 13.70 | 11.37 |
| ratio, gain_low_uv_per_e (uV/e-) | 3.413 | 3.415 | 2.832 |
| stab, bus_leak_pa (pA) | 403.8 | 13.37 | 0.242 |
| leak, bus_leak_pa (pA) | 403.8 | 13.37 | 0.242 |
| stab, pm_deg, OTA1 reset (deg) | 83.3 | 80.3 | 94.1 |
| stab, pm_deg, OTA1 high range (deg) | 95.6 | 95.3 | 98.0 |
| stab, pm_deg, OTA1 low range (deg) | 95.9 | 95.3 | 103.1 |
| stab, pm_deg, OTA2 autozero (deg) | 73.7 | 71.0 | 92.0 |
| stab, pm_deg, OTA2 pre-window (deg) | 84.7 | 84.4 | 87.8 |
| stab, pm_deg, OTA2 amplification (deg) | 84.9 | 84.4 | 88.0 |
| stab, crossover_mhz, OTA1 reset (MHz) | 13.90 | 13.05 | 32.28 |
| stab, crossover_mhz, OTA1 high range (MHz) | 0.524 | 0.507 | 0.713 |
| stab, crossover_mhz, OTA1 low range (MHz) | 1.837 | 1.770 | 2.510 |
| stab, crossover_mhz, OTA2 autozero (MHz) | 6.01 | 5.80 | 7.76 |
| stab, crossover_mhz, OTA2 pre-window (MHz) | 1.230 | 1.222 | 1.531 |
| stab, crossover_mhz, OTA2 amplification (MHz) | 1.229 | 1.222 | 1.529 |
| stab, tau_high_us (us) | 0.304 | 0.314 | 0.223 |
| stab, tau2_us, pre-window (us) | 0.129 | 0.130 | 0.104 |
| stab, tau2_us, amplification (us) | 0.130 | 0.130 | 0.104 |
| noise, gain_uv_per_e (uV/e-) | 13.71 | 13.71 | 11.37 |
| noise, tau_high_us (us) | 0.246 | 0.299 | 0.217 |
| noise, noise_spectrum_e (e-) | 158.4 | 106.4 | 82.2 |
| noise, noise_ota2_e (e-) | 31.7 | 31.3 | 28.5 |
| noise, noise_zeros_e (e-) | 50.2 | 50.2 | 44.9 |
| noise, noise_hold_e (e-) | 7.26 | 7.25 | 7.35 |
| noise, noise_follower_e (e-) | 3.24 | 3.24 | 3.29 |
| noise, noise_s0_e (e-) | 0.003 | 0.019 | 0.0007 |
| noise, noise_vref2_e (e-) | 0.013 | 0.013 | 0.013 |
| noise, read_noise_e (e-) | 169.3 | 122.0 | 98.2 |
| lshift, lshift_rise_ns (ns) | 2.28 | 2.99 | 1.31 |
| lshift, lshift_fall_ns (ns) | 2.31 | 3.05 | 1.34 |
| lshift, lshift_static_na (nA) | 3.66 | 0.062 | 0.065 |
| rowdrv, row_rise_ns (ns) | 13.4 | 16.1 | 8.5 |
| rowdrv, row_fall_us (us) | 0.472 | 0.459 | 0.585 |
| rowdrv, row_static_na (nA) | 0.055 | 0.0029 | 0.0032 |
| buffer, buf_shift_lo_v (V) | 0.605 | 0.711 | 0.715 |
| buffer, buf_shift_hi_v (V) | 0.603 | 0.709 | 0.714 |
| buffer, buf_out_hi_v (V) | 2.353 | 2.459 | 2.464 |
| buffer, buf_headroom_v (V) | 0.647 | 0.541 | 1.136 |
| buffer, buf_idd_lo_ua (uA) | 8.09 | 8.07 | 8.18 |
| buffer, buf_idd_hi_ua (uA) | 8.04 | 8.02 | 8.14 |
| buffer, buf_gain_lo | 0.9986 | 0.9986 | 0.9988 |
| buffer, buf_gain_hi | 0.9984 | 0.9983 | 0.9989 |
| buffer, buf_settle_rise_us (us) | 1.021 | 1.022 | 0.901 |
| buffer, buf_settle_fall_us (us) | 0.650 | 0.646 | 0.522 |
| bias, i_ota1_ua (uA) | 28.20 | 28.00 | 28.81 |
| bias, i_ota2_ua (uA) | 12.04 | 11.96 | 12.27 |
| bias, i_buf_ua (uA) | 8.07 | 8.05 | 8.16 |
| bias, i_vbn_ua (uA) | 1.047 | 1.042 | 1.067 |
| bias, vref2_v (V) | 1.6277 | 1.6262 | 1.7615 |
| bias, vref2_step_v (V) | 0.6277 | 0.6262 | 0.7615 |
| bias, bias_idd_ua (uA) | 5.06 | 5.05 | 5.11 |

The off photodiodes sit at 0 V in offset_high_mv and offset_low_mv, and at 1.0 V (junction leakage only) in the two dark figures. The shot noise of the bus leakage is part of the .noise spectrum, so it is counted in noise_spectrum_e and has no term of its own.

Every column comes from the final build, with vref2 at vref + 0.7 V. lshift, rowdrv and leak hold no part that the vref2 change touched (rowdrv's bias line vbn does not depend on vref2), so they were not run again and their columns come from the build before it. The first stab run at fast_hot_low printed 455.9 degrees for the OTA1 low-range loop, because the continuous phase at crossover sat one turn away. The bench now folds the margin into -180 to 180 degrees.

Every row that these benches judge is met at every crossing. The inl, supply and model benches and the mismatch runs were not run at the crossings. The level shifters, row driver, follower and bias work at each of them. noise at ss_fastpass (122.0 e-) and fast_hot_low (169.3 e-) is above the 100 e- of the noise_stretch row, which is a stretch goal and gates nothing.

## Pixel reset, black-sun detector and trimmed units

After the pixel reset, the black-sun detector and the trim of the integrator's units, we ran lag, sun, offset, read and settle once more at the three crossings, with the channel benches at Gear's method and reltol 1e-4. Each crossing had its own scratch configuration (build/scratch_cross/crossN.toml, the same corners), so that the three ran at once, by

    signoff sim build/scratch_cross/crossN.toml BENCH --corner CORNER --samples 0

on the revision of the clean-clone run in the README results, and the logs are kept in build/scratch_cross/runs. The extracted core and every other block from its schematic, as in the sign-off.

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read, gain_err_pct, high / low range (%) | -1.26 / -1.24 | -1.31 / -1.28 | +0.06 / +0.09 |
| read, gain_err_netlist_pct, high / low range (%) | -0.52 / -0.27 | -0.55 / -0.32 | -0.48 / -0.23 |
| read, overexposed_v, low / high range (V) | 1.159 / 2.394 | 1.281 / 2.287 | 1.104 / 2.884 |
| offset, high range, off photodiodes at 0 V / 1.0 V (mV) | -0.45 / -0.12 | -0.69 / -0.65 | -1.54 / -1.52 |
| offset, low range, off photodiodes at 0 V / 1.0 V (mV) | -0.68 / -0.89 | -0.61 / -0.62 | -1.25 / -1.25 |
| lag, after 2 / 10 times the full well (mV) | +0.051 / +0.072 | +0.063 / +0.180 | -0.043 / -0.024 |
| sun, sun_v, high / low range (V) | 2.394 / 2.394 | 1.504 / 1.617 | no value |
| sun, darker_points, high / low range | 0 / 0 | 0 / 0 | no value |
| settle, err_mv (mV) | -1296 | -0.050 | -0.056 |
| settle, full_scale_v / full_scale_long_v (V) | 1.0969 / 2.3931 | 1.0969 / 1.0970 | 0.9099 / 0.9099 |
| settle, track_drift_mv_per_us (mV/us) | 35.4 | 1.18 | 0.022 |

The 404 pA of leakage at fast_hot_low trips no read of the offset and read benches there, and every point of the sun bench past full scale reads the forced level. Two figures were missed in those runs:

- settle at fast_hot_low. The settle bench's second build has D longer by 16 cycles, so its pre-window is 16 us longer, and 404 pA ramps C1 past the detector's high-range trip level in it. Its full-scale read is forced to 2.393 V, and the difference reads -1296 mV. The build with D = 20, which the product uses, reads 1.097 V unforced. The bench cannot measure settling there with the detector in, and the case stands in signoff/pending under crossings.
- sun at ff_slowpass stopped at 282.4 us with too small a timestep, at the same instant and in the same way as the sign-off run at fast.

With the channel benches replaying the recorded phases at Gear's method, reltol 1e-4 and trtol 3 (README, Testbenches), we ran sun at ff_slowpass and settle at fast_hot_low once more, from build/scratch_cross/cross.toml (signoff/colamp.toml with the three corners, configuration name colamp_cross):

| Bench, figure | fast_hot_low | ff_slowpass |
|---|---|---|
| sun, sun_v, high / low range (V) | not run | 1.756 / 1.277 |
| sun, darker_points, high / low range | not run | 0 / 0 |
| settle, err_mv (mV) | -1296.6 | not run |
| settle, full_scale_v / full_scale_long_v (V) | 1.0965 / 2.3931 | not run |

sun now runs at ff_slowpass and is met. settle at fast_hot_low is still forced in the longer build, which is the detector's trip level and not the co-simulation, so it stays in signoff/pending under crossings.

## Detector for the default tolerances

With colamp_sun redrawn for ngspice's default tolerances, its trips raised (vtriph on its own resistor at about vref + 0.935 V, vtripl at vref + 0.35 V) and every channel deck but settle at the default tolerances (README, Testbenches), we ran read, offset, sun and settle once more at the three crossings, and sundet at fast_hot_low, from build/scratch_cross/cross.toml (signoff/colamp.toml with the three corners, configuration name colamp_cross), by

    signoff sim build/scratch_cross/cross.toml BENCH --corner CORNER --samples 0

on the detector of the clean-clone run in the README results. The extracted core and every other block from its schematic, as in the sign-off.

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read, gain_err_pct, high / low range (%) | -1.23 / -1.25 | -1.27 / -1.31 | +0.06 / +0.09 |
| read, overexposed_v, low / high range (V) | 1.159 / 2.394 | 1.281 / 2.287 | 1.104 / 2.883 |
| read, edge_diff_ns (ns) | 0.10 | 0.10 | 0.10 |
| offset, high range, off photodiodes at 0 V / 1.0 V (mV) | -0.51 / -0.15 | -0.96 / -0.97 | -1.63 / -1.68 |
| offset, low range, off photodiodes at 0 V / 1.0 V (mV) | -0.71 / -0.92 | -0.69 / -0.70 | -1.36 / -1.36 |
| sun, sun_v, high / low range (V) | 2.394 / 1.264 | 1.616 / 1.265 | 1.756 / 1.052 |
| sun, darker_points, high / low range | 0 / 0 | 0 / 0 | 0 / 0 |
| settle, err_mv (mV) | +0.64 | -0.04 | -0.08 |
| settle, full_scale_v / full_scale_long_v (V) | 1.0969 / 1.0962 | 1.0966 / 1.0966 | 0.9099 / 0.9099 |
| sundet, trip level above vref, high / low range (V) | 0.876 / 0.356 | not run | not run |

Every row that these benches judge is met at every crossing. settle at fast_hot_low reads unforced in its longer build now, because the high-range trip sits above the ramp of the 404 pA of leakage over the longer pre-window, so its row in signoff/pending is gone. Its figure is close to what the simulator resolves there. The same deck read 1.02 mV at the default tolerances, 0.57 mV at reltol 1e-4, 0.39 mV with Gear's method and 0.49 mV at reltol 1e-5 before vddd was ramped first, and 0.01 mV at reltol 1e-4 with vddd first and the detector's first redesign (Design failures, Settle at the default tolerances). sun at ff_slowpass, which had stopped in the detector's edges, runs to the end.

The bus-current sweep (Datasheet, Bus current from another row) also ran at fast_hot_low. There the off pixels already draw 404 pA, so the high range serves 0.4 nA from another row on top of them, where the specification's corners serve 0.8 nA or more. The low range serves 1.0 nA there.

## Two-pass pixel reset

With the pixel reset in two passes (a bulk S1 pulse under S0, then the fine pass with S0 open) and the lag bench's added read after a read lit until its reset, we ran lag, offset, read and settle once more at the three crossings with the same command, at 08ef8c2 for settle and 5b494dd for the others (the same circuits and sequencer, settle's 20 ns step added in between). The extracted core and every other block from its schematic, as in the sign-off.

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| lag, after 2 / 10 times the full well (mV) | -0.057 / -0.056 | -0.340 / -0.340 | -0.490 / -0.488 |
| lag, after light on until the pixel reset (mV) | -0.030 | -0.321 | -0.433 |
| lag, numerical floor (mV) | -0.000 | -0.000 | -0.000 |
| read, gain_err_pct, high / low range (%) | -1.23 / -1.25 | -1.27 / -1.31 | +0.07 / +0.09 |
| read, overexposed_v, low / high range (V) | 1.159 / 2.394 | 1.281 / 2.287 | 1.104 / 2.883 |
| offset, high range, off photodiodes at 0 V / 1.0 V (mV) | -0.52 / -0.16 | -0.99 / -0.98 | -1.63 / -1.68 |
| offset, low range, off photodiodes at 0 V / 1.0 V (mV) | -0.71 / -0.92 | -0.69 / -0.70 | -1.36 / -1.36 |
| settle, err_mv (mV) | +0.54 | +0.03 | +0.11 |

Every row that these benches judge is met at every crossing, and the read and offset figures stay within 0.03 mV and 0.01% of the single-pass reset's.

## Noise with the capacitances from the netlist

The noise bench now takes C4 and the summing node's capacitance from the simulated netlist and measures OTA2's input capacitance in the deck, and it prints the shot noise of the bus leakage as a term of its own. We ran it at the three crossings on 9f22dc0 by

    make crossings-noise

which appends signoff/crossings.corners to signoff/colamp.toml as build/crossings/colamp_cross.toml (configuration name colamp_cross) and runs `signoff sim build/crossings/colamp_cross.toml noise --corner fast_hot_low,ss_fastpass,ff_slowpass --samples 0 -j 2`. The log and spec/values.csv are in build/signoff/colamp_cross.sim.noise, which every run empties. The extracted core and every other block from its schematic, as in the sign-off.

| noise, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read_noise_e (e-) | 167.7 | 120.5 | 96.5 |
| noise_spectrum_e, OTA1 and the rest of the spectrum (e-) | 101.6 | 104.1 | 81.4 |
| noise_ota2_e (e-) | 30.8 | 30.3 | 27.7 |
| noise_leak_e, shot noise of the bus leakage (e-) | 120.6 | 21.9 | 2.5 |
| noise_zeros_e (e-) | 47.5 | 47.2 | 43.0 |
| noise_hold_e (e-) | 7.06 | 7.06 | 7.16 |
| noise_follower_e (e-) | 3.16 | 3.16 | 3.20 |
| noise_s0_e (e-) | 0.003 | 0.023 | 0.001 |
| noise_vref2_e (e-) | 0.013 | 0.013 | 0.013 |
| gain_uv_per_e (uV/e-) | 14.08 | 14.08 | 11.68 |
| c4_netlist_ff (fF) | 90.4 | 90.4 | 109.7 |
| summing_cap_ff, of which ota2_input_cap_ff (fF) | 370.7, 96.4 | 365.5, 91.2 | 434.4, 102.2 |
| op_int_v, op_bus_v, op_sc_v (V) | 0.986, 0.999, 1.633 | 1.006, 0.999, 1.635 | 1.000, 0.999, 1.755 |

The .noise run carries the shot noise of the 63 off pixels' leakage. Their devices' spectrum is now written apart and weighted with the read's samples, as the rest of the spectrum is, and printed as noise_leak_e. Before, it was part of noise_spectrum_e and had no term of its own. At fast_hot_low it is 120.6 e- of the 167.7 e-. A Poisson count of the leakage over the read's windows, the square root of I/q times (19.5 us of pre-window / 16 + 5 us of signal window), gives 125 e- for the 404 pA there, 22.8 e- for the 13.4 pA at ss_fastpass (21.9 e- from .noise) and 7.0 e- for the 1.26 pA at tt (6.6 e- from .noise at tt), so the models' noise of the leakage is within 6% of full shot noise. No capacitor lowers it, and every crossing still meets the noise row. fast_hot_low and ss_fastpass stay above the 100 e- of the noise_stretch row, which is a stretch goal and gates nothing.

## What failed on the way

- settle at fast_hot_low first read 5.61 mV against the settle row (-1 to 1 mV). The signal sample took the SC amplifier's output down to 0.076 V in the bench's longer read, where OTA2's output device leaves saturation. vref2 was raised from vref + 0.5 V to vref + 0.7 V, and the figure is now 0.29 mV (Design failures, SC amplifier swing at the fast, hot, low-supply crossing).
- noise at fast_hot_low first gave no figure. With fast devices at 85 C every subthreshold gate level needs ngspice's pseudo-transient fallback, and started from the all-closed operating point it ended in NaN, which voids the run. The bench now solves a point with the supplies at zero first, so the fallback starts from rest. With that change alone, before vref2 moved, the four corners' figures did not move (tt 108.3, slow 122.5, fast 97.7, slow_cold 99.1 e-, one `signoff sim` run at each).
- The offset at fast_hot_low first showed the sign of OTA2's lag residue, and the pre-window was shortened by two cycles (design review, finding 13).
- An offset run with mismatch at slow_cold, outside CI, lost 4 of its 30 samples to a time reversal in ngspice's Icarus co-simulation shim during power-up. CI runs the mismatch rows at tt, where all 30 samples ran (offset_mismatch sigma 1.087 mV).

## Noise after the low-noise step

With OTA1's and OTA2's Miller capacitors doubled, 25 fF C3 and C4 units and LAG_TRIM at three cycles, we ran `make crossings-noise` again on 8798721, extracted core and every other block from its schematic. At fast_hot_low the first four subthreshold levels of S0 left the integrator 25 to 49 mV from 1.0 V, because OTA1's gate current of about 0.25 pA there is not in the pixel copy that the bench balances, and the operating-point check stopped the figure. The bench now tries a fifth level at 50 Gohm last, which left 16 mV.

| noise, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read_noise_e (e-) | 147.1 | 89.2 | 71.3 |
| noise_spectrum_e, OTA1 and the rest of the spectrum (e-) | 74.9 | 76.2 | 60.3 |
| noise_ota2_e (e-) | 25.7 | 25.3 | 23.7 |
| noise_leak_e, shot noise of the bus leakage (e-) | 119.7 | 21.7 | 2.5 |
| noise_zeros_e (e-) | 31.3 | 31.2 | 28.5 |
| noise_hold_e (e-) | 7.06 | 7.06 | 7.16 |
| noise_follower_e (e-) | 3.16 | 3.16 | 3.20 |
| gain_uv_per_e (uV/e-) | 14.08 | 14.08 | 11.68 |
| c4_netlist_ff (fF) | 180.6 | 180.6 | 219.5 |
| summing_cap_ff, of which ota2_input_cap_ff (fF) | 641.1, 96.4 | 636.4, 91.7 | 763.8, 102.2 |
| op_int_v, op_bus_v, op_sc_v (V) | 0.984, 0.997, 1.625 | 1.003, 0.997, 1.632 | 1.000, 0.998, 1.755 |

ss_fastpass and ff_slowpass now read under the 100 e- of the noise_stretch row, on figures that book each zero as its kT/C alone (Datasheet, Read noise), so that row is not shown met there. fast_hot_low reads above it, because 119.7 e- of its 147.1 e- are the shot noise of the 404 pA of bus leakage, which no capacitor lowers. Without that term it would read 86 e-.
