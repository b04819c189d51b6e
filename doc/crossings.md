# Crossing runs

The specification's corners pair slow transistors with the hot end and fast ones with the cold end. Before the corners count as closed, each block's shortest bench was run once more, outside CI, at the crossings that the ranges allow. These runs use a scratch configuration with three extra corners, and every figure below is from the schematic.

| Corner | Transistors | vdd, vddd | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low | ff | 3.0 V, 1.08 V | 85 C | bcs |
| ss_fastpass | ss | 3.0 V, 1.08 V | 85 C | bcs |
| ff_slowpass | ff | 3.6 V, 1.32 V | -20 C | wcs |

slow_cold (ss, 3.0 V, -20 C, wcs) is one of the specification's own corners and runs in CI.

## Results

| Bench, figure | fast_hot_low | ss_fastpass | ff_slowpass |
|---|---|---|---|
| read, gain error (%) | +10.0, +40.3 | +0.02, +0.75 | -0.42, -0.13 |
| offset, high and low range (mV) | 364, 92 | 12.4, 3.8 | 0.51, 1.16 |
| settle (mV) | 8.19 | 7.52 | 0.12 |
| ratio error (%) | -0.33 | -0.11 | +0.02 |
| bus leakage, stab bench (pA) | 404 | 13.4 | 0.24 |
| stab, phase margin (deg) | 75.4 to 90.5 | 73.5 to 90.3 | 87.9 to 96.6 |
| noise (e-) | 190 | 112 | 87.2 |
| level shifter delay, worst edge (ns) | 2.31 | 3.05 | 1.34 |
| row driver fall (us) | 0.47 | 0.46 | 0.58 |
| follower settling to 1 mV, rise (us) | 1.02 | 1.02 | 0.90 |
| bias, OTA1 current (uA), vref2 (V) | 28.2, 1.449 | 28.0, 1.448 | 28.8, 1.545 |

The level shifters, row driver, follower and bias work at every crossing. Scratch decks of colamp_ota at the crossings gave at least 59.8 degrees for OTA2 in unity feedback (ss transistors, bcs passives, 85 C).

## What failed

- Fast transistors at 85 C leak about 400 pA from the bus, thirty times the slow corner. The read row is missed by 40% in the high range, the offset by 364 mV and the settle figure by 8.2 mV. This is the same failure as the offset and settle rows at slow, thirty times larger, and it is listed with them in signoff/pending.
- The noise at fast_hot_low, 190 e-, is mostly the shot noise of that leakage. It stays under the specification's 200 e- but leaves no margin.
- The first stab and noise runs at ff_slowpass printed no figure, because the subthreshold replica of S01 sat at 1.5 V while vref2 sits at 1.545 V with wcs resistors, so S01 was held at several times the intended resistance. The replica now sits at vref2 itself.
