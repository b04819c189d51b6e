# Crossing runs

The specification's corners pair slow transistors with the hot end and fast ones with the cold end. Before the corners count as closed, we ran each block's bench once more, outside CI, at the crossings that the ranges allow. The runs use a scratch configuration (build/scratch_cross/cross.toml), which is signoff/colamp.toml with three extra corners. Every channel figure is from the channel with the extracted integrator core, and every other block is from its schematic. The block benches (lshift, rowdrv, buffer, bias) hold their own block alone, and leak holds the pixel column alone. Each figure was made from the project root by

    signoff sim build/scratch_cross/cross.toml BENCH --corner CORNER --samples 0

whose log and spec/values.csv are written to build/signoff/colamp_cross.sim.BENCH. That folder is emptied by every run, so a copy of each run is kept in build/scratch_cross/runs/BENCH.CORNER.

| Corner | Transistors | vdd, vddd | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low | ff | 3.0 V, 1.08 V | 85 C | bcs |
| ss_fastpass | ss | 3.0 V, 1.08 V | 85 C | bcs |
| ff_slowpass | ff | 3.6 V, 1.32 V | -20 C | wcs |

slow_cold (ss, 3.0 V, -20 C, wcs) is one of the specification's own corners and runs in CI.

## Results

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read, gain_err_pct, high range, 10 fC (%) | -0.51 | -0.58 | -0.50 |
| read, gain_err_pct, low range, 40 fC (%) | -0.29 | -0.34 | -0.27 |
| read, gain_err_nominal_pct, high range (%) | -3.41 | -3.47 | -2.90 |
| read, gain_err_nominal_pct, low range (%) | -3.45 | -3.50 | -2.89 |
| read, cds_out_v, high range (V) | 0.8545 | 0.8539 | 0.7080 |
| read, cds_out_v, low range (V) | 0.8541 | 0.8537 | 0.7081 |
| read, overexposed_v, low range (V) | 1.128 | 1.245 | 1.073 |
| read, overexposed_v, high range (V) | 1.208 | 1.368 | 1.498 |
| read, c1_netlist_ff (fF) | 23.29 | 23.29 | 28.11 |
| read, c2_netlist_ff (fF) | 70.11 | 70.11 | 84.57 |
| offset, offset_high_mv (mV) | -0.14 | -0.88 | -1.38 |
| offset, offset_high_dark_mv (mV) | 0.11 | -0.62 | -1.20 |
| offset, offset_low_mv (mV) | -0.73 | -0.76 | -1.21 |
| offset, offset_low_dark_mv (mV) | -0.94 | -0.72 | -1.21 |
| offset, offset_mv (mV) | -0.94 | -0.88 | -1.38 |
| offset, s1_charge_fc (fC) | -1.11 | -1.29 | -2.30 |
| settle, err_mv (mV) | 5.61 | -0.04 | -0.23 |
| settle, full_scale_v (V) | 1.0673 | 1.0675 | 0.8851 |
| settle, full_scale_long_v (V) | 1.0617 | 1.0675 | 0.8854 |
| settle, track_drift_mv_per_us (mV/us) | 34.5 | 1.15 | 0.019 |
| ratio, ratio_err_pct (%) | 0.33 | 0.33 | 0.40 |
| ratio, gain_high_uv_per_e (uV/e-) | 13.69 | 13.70 | 11.37 |
| ratio, gain_low_uv_per_e (uV/e-) | 3.412 | 3.414 | 2.831 |
| stab, bus_leak_pa (pA) | 403.8 | 13.37 | 0.242 |
| leak, bus_leak_pa (pA) | 403.8 | 13.37 | 0.242 |
| stab, pm_deg, OTA1 reset (deg) | 83.3 | 80.1 | 94.1 |
| stab, pm_deg, OTA1 high range (deg) | 95.6 | 95.3 | 98.0 |
| stab, pm_deg, OTA1 low range (deg) | 95.9 | 95.3 | 103.1 |
| stab, pm_deg, OTA2 autozero (deg) | 73.8 | 71.8 | 92.0 |
| stab, pm_deg, OTA2 pre-window (deg) | 84.7 | 84.4 | 87.7 |
| stab, pm_deg, OTA2 amplification (deg) | 84.9 | 85.0 | 88.0 |
| stab, crossover_mhz, OTA1 reset (MHz) | 13.90 | 13.13 | 32.28 |
| stab, crossover_mhz, OTA1 high range (MHz) | 0.524 | 0.504 | 0.713 |
| stab, crossover_mhz, OTA1 low range (MHz) | 1.837 | 1.776 | 2.510 |
| stab, crossover_mhz, OTA2 autozero (MHz) | 6.01 | 5.80 | 7.76 |
| stab, crossover_mhz, OTA2 pre-window (MHz) | 1.230 | 1.212 | 1.531 |
| stab, crossover_mhz, OTA2 amplification (MHz) | 1.229 | 1.273 | 1.529 |
| stab, tau_high_us (us) | 0.304 | 0.316 | 0.223 |
| stab, tau2_us, pre-window (us) | 0.129 | 0.131 | 0.104 |
| stab, tau2_us, amplification (us) | 0.130 | 0.125 | 0.104 |
| noise, gain_uv_per_e (uV/e-) | failed | 13.71 | 11.37 |
| noise, tau_high_us (us) | failed | 0.297 | 0.217 |
| noise, noise_spectrum_e (e-) | failed | 106.4 | 82.2 |
| noise, noise_ota2_e (e-) | failed | 31.4 | 28.5 |
| noise, noise_zeros_e (e-) | failed | 50.2 | 44.9 |
| noise, noise_hold_e (e-) | failed | 7.25 | 7.35 |
| noise, noise_follower_e (e-) | failed | 3.24 | 3.29 |
| noise, noise_s0_e (e-) | failed | 0.018 | 0.0007 |
| noise, noise_vref2_e (e-) | failed | 0.014 | 0.014 |
| noise, read_noise_e (e-) | failed | 122.0 | 98.2 |
| lshift, lshift_rise_ns (ns) | 2.28 | 2.99 | 1.31 |
| lshift, lshift_fall_ns (ns) | 2.31 | 3.05 | 1.34 |
| lshift, lshift_static_na (nA) | 3.66 | 0.062 | 0.065 |
| rowdrv, row_rise_ns (ns) | 13.4 | 16.1 | 8.5 |
| rowdrv, row_fall_us (us) | 0.472 | 0.459 | 0.585 |
| rowdrv, row_static_na (nA) | 0.055 | 0.0029 | 0.0032 |
| buffer, buf_shift_lo_v (V) | 0.605 | 0.711 | 0.715 |
| buffer, buf_shift_hi_v (V) | 0.604 | 0.710 | 0.714 |
| buffer, buf_out_hi_v (V) | 2.104 | 2.210 | 2.214 |
| buffer, buf_headroom_v (V) | 0.896 | 0.790 | 1.386 |
| buffer, buf_idd_lo_ua (uA) | 8.09 | 8.07 | 8.18 |
| buffer, buf_idd_hi_ua (uA) | 8.06 | 8.03 | 8.15 |
| buffer, buf_gain_lo | 0.9986 | 0.9986 | 0.9988 |
| buffer, buf_gain_hi | 0.9986 | 0.9985 | 0.9989 |
| buffer, buf_settle_rise_us (us) | 1.021 | 1.022 | 0.901 |
| buffer, buf_settle_fall_us (us) | 0.650 | 0.646 | 0.522 |
| bias, i_ota1_ua (uA) | 28.20 | 28.00 | 28.81 |
| bias, i_ota2_ua (uA) | 12.05 | 11.97 | 12.29 |
| bias, i_buf_ua (uA) | 8.08 | 8.05 | 8.17 |
| bias, i_vbn_ua (uA) | 1.047 | 1.042 | 1.067 |
| bias, vref2_v (V) | 1.4489 | 1.4478 | 1.5445 |
| bias, vref2_step_v (V) | 0.4489 | 0.4478 | 0.5446 |
| bias, bias_idd_ua (uA) | 5.06 | 5.05 | 5.11 |

The off photodiodes sit at 0 V in offset_high_mv and offset_low_mv, and at 1.0 V (junction leakage only) in the two dark figures. The shot noise of the bus leakage is part of the .noise spectrum, so it is counted in noise_spectrum_e and has no term of its own.

The sequencer's pre-window was shortened by two cycles after the first pass of these runs, because the offset at fast_hot_low showed the sign of OTA2's lag residue (design review, finding 13). The fast_hot_low column of read, offset, settle and stab comes from runs of the final build with the same command on a copy of the configuration (build/scratch_me/crossme.toml). The ss_fastpass and ff_slowpass columns and the other benches come from the build whose pre-window was one cycle longer than 4D, three cycles longer than the final one. At their leakage (13.4 pA and 0.24 pA) one cycle moves the high-range offset by about 0.07 mV, from the 2.2 mV a cycle measured at 404 pA.

The first stab run at fast_hot_low printed 455.9 degrees for the OTA1 low-range loop, because the continuous phase at crossover sat one turn away. The bench now folds the margin into -180 to 180 degrees, and the rerun prints 95.9 degrees.

The level shifters, row driver, follower and bias work at every crossing.

## What failed

- settle at fast_hot_low misses the settle row (-1 to 1 mV) with err_mv = 5.61 mV. The column's ramp cancels in both reads, so the difference comes from what changes with D. By estimate, not isolated in a run, the read pixel's own photodiode sits below the bus before its transfer and takes about 6 pA through its off access transistor, and the read with the longer D waits 20 us more before S1. That charge belongs to the pixel and no read of the column can take it back. It is listed in signoff/pending.
- noise at fast_hot_low gives no figure for the noise row (at most 200 e-). The linearised operating point at the first subthreshold gate level does not converge (transient op, timestep too small), and signoff voids a run with any ngspice error, even though a later level converges. Trying the 140 Gohm level first failed the same way. It is listed in signoff/pending.
- noise at ss_fastpass reads 122.0 e-, above the 100 e- of the noise_stretch row. That row is a stretch goal and gates nothing.
