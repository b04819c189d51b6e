# wisp-colamp datasheet

## Description

wisp-colamp is the column readout channel of a passive-pixel CMOS image sensor on IHP SG13G2. The read pixel's access transistor puts its photodiode charge on the column bus. A charge integrator (OTA1) holds the bus at the 1.0 V reference and converts the charge on C1 (25 fF) in the high range or on C1+C2 (100 fF) in the low range. A switched-capacitor amplifier (OTA2) inverts the step and doubles it, and a sample-and-hold with a reset branch and a signal branch drives two PMOS source followers off the column. The output is outr - outs = 2Q/C, which is 12.8 uV/e- in the high range and 3.2 uV/e- in the low range on the design's capacitors. The drawn MIM units are trimmed so that C1 and C1+C2, with the plate coupling that extraction adds, land on 25 and 100 fF at tt (Conversion gain).

Amplifier offset and switch injection are removed by autozero and correlated double sampling. The SC amplifier is zeroed twice in every read, so the ramp that the bus leakage of the off pixels draws on C1 is measured before the transfer and cancelled in outr - outs (see Leakage tolerance).

```
 pixel, bus ──► integrator ────────► SC amplifier, gain -2 ──┬──► SHR hold ──► PMOS follower ──► outr
               OTA1, C1 or C1+C2     OTA2, C3/C4, S01,       └──► SHS hold ──► PMOS follower ──► outs
               S0 autozero           park, vref2 sampled by S0

 clk ──► colamp_seq (1.2 V) ──► level shifters ──► S0 S01 SHR SHS mc park (3.3 V), row driver ──► S1 on the row
 ibias ──► colamp_bias ──► vbp1 vbp2 vbpf vbn, vref2 = vref + 0.7 V
```

The analog blocks use sg13_hv devices on a 3.3 V supply (3.0 to 3.6 V). The sequencer colamp_seq runs on the 1.2 V logic supply and derives every switch phase from one 4 MHz clock. Seven level shifters in the channel turn its phases into 3.3 V switch drives.

## Pins

The channel (colamp_channel) has these ports.

| Pin | Direction | Level | Function |
|---|---|---|---|
| bus | input | held at vref | column bus, the drains of the column's access transistors |
| vref | input | 1.0 V | reference of OTA1 and of vref2 (vref + 0.7 V) |
| ibias | input | 2 uA into the pin | bias current for every block |
| s0 | input | vddd logic | OTA1 autozero, also samples vref2 |
| s01 | input | vddd logic | zero of the SC amplifier |
| s1 | input | vddd logic | transfer, drives row through the row driver |
| shr | input | vddd logic | reset hold tracks while high |
| shs | input | vddd logic | signal hold tracks while high |
| mc | input | vddd logic | range, 0 high range (C1), 1 low range (C1+C2) |
| park | input | vddd logic | holds 12 of the 16 C3 units at vref |
| row | output | 0 V to vdd | gate line of the read row's access transistors |
| outr | output | analog | reset level, PMOS source follower |
| outs | output | analog | signal level, PMOS source follower |
| vdd | supply | 3.3 V (3.0 to 3.6 V) | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic supply, input side of the level shifters |
| vss | supply | 0 V | ground |

The sequencer (colamp_seq) has these ports. Its parameter D sets the signal window in clock cycles.

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | input | vddd logic | 4 MHz clock |
| rst_n | input | vddd logic | asynchronous reset, active low |
| run | input | vddd logic | reads follow each other while high |
| range | input | vddd logic | range of the next read, latched into mc when the read starts |
| track | input | vddd logic | keeps shs closed until the pixel reset, latched when the read starts |
| s0, s01, s1, shr, shs, mc, park | output | vddd logic | switch phases to the channel, each straight from a flip-flop |

During reset and between reads s0 and s01 are high, and s1, shr, shs and park are low. mc keeps the range of the last read and is low after reset. The range input is taken only at the start of a read, so a change in the middle of a read waits for the next one. The first read after a range change takes back the small difference in photodiode level that the two ranges leave on the pixel (3.5 mV at tt on the schematic, Design failures, First read after a range change), so that read should be discarded.

## Read timing

Every phase changes at a localparam of colamp_seq, in this order:

- S0 and S01 close at cycle 0 and the read starts. park rises at PARK_START.
- S0 opens at S0_END, which ends OTA1's autozero. S01 opens at ZERO1_END, which ends the first zero of the SC amplifier, and SHR tracks from SHR_START.
- SHR holds at SHR_END, 4D less LAG_TRIM after ZERO1_END. This ends the pre-window, in which the reset branch sees the bus leakage ramp.
- S01 closes at ZERO2_START, park falls at PARK_END, and the second zero ends at ZERO2_END.
- S1 is on from S1_START to S1_END and transfers the pixel charge. SHS tracks from SHS_START and holds at SHS_END, D after ZERO2_END.
- The output is valid from VALID_START to LAST, the last cycle of the read.
- The read ends by resetting its pixel in two passes. In the bulk pass S0 closes at RESET_START and S1 pulses from BULK_S1_START to BULK_S1_END while S0 stays closed, so OTA1 in unity feedback supplies whatever the photodiode needs, even when strong light has left it below 0 V. S0 opens at RESET_S0_END, after the row's slow fall. In the fine pass S1 pulses from RESET_S1_START to RESET_S1_END, as long as the transfer and with the same slow fall, in the latched range, so the photodiode is left by the same loop as after a transfer. The holds stay open, so the output stays valid through the reset. A frame's exposure starts at the fine pass's S1 fall.
- In tracking mode SHS stays closed until RESET_START - 1, one cycle before the reset's S0 closes.

D is {{cycle D}} cycles and a read runs from cycle 0 to cycle {{cycle LAST}}. The table lists every integer parameter and localparam of the sequencer. The time column uses the clock period of the read bench in {{run}} at tt.

{{timing read tt}}

![Read timing](read_timing.png)

The diagram is drawn from the localparams by `make plots`.

## Electrical characteristics

Every figure in this section comes from the sign-off run in {{run}} (signoff {{version}}), made by `signoff run signoff/colamp.toml`. The channel benches simulate the extracted netlist of the drawn integrator core (OTA1, C1/C2, S0 and the range switches, capacitance extracted by Magic) together with every other block from its schematic. The Source columns call this mix "extracted core". signoff labels these rows "on the schematic" because the other blocks are schematics. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs passives), fast (ff, 3.6 V, -20 C, bcs passives) and slow_cold (ss, 3.0 V, -20 C, wcs passives). The mismatch rows use 30 fixed-seed samples at tt.

The specification table is copied from the run as signoff wrote it. Its supply figure is the channel alone (Supply current per block), and its read noise is a low estimate (Read noise), so the total supply current is not shown met, and the stretch read noise is missed at the slow corner.

{{spec seq="RTL in Icarus" flow="routed layout" model=model}}

### Gain and offset

The read figure is taken against the design's capacitors, C1 = 25 fF and C1+C2 = 100 fF at tt, scaled at each corner by the MIM area density against tt (1.35 fF/um2 at fast, 1.65 fF/um2 at slow and slow_cold, against 1.5 fF/um2). The same read against C1 and C1+C2 as the simulated netlist has them (MIM units at the corner's density plus the coupling that extraction adds across their plates) is listed beside it, and separates the channel's own gain error from the drawn capacitors' distance to the design values.

The range ratio and the conversion gains from reads come from the offset bench, so one mismatch run serves both the offset and the ratio rows. After its dark reads in each range, the bench reads 10 fC in the high range and 40 fC in the low range, 0.8 V at 2Q/C in both, and takes each range's gain against the dark read of the same range and off-pixel state, so the offset cancels. The offset and settle benches step on a grid of forced time points through the row's fall after every S1 fall (Design failures, Time grid through the row's fall).

The read bench runs colamp_seq live in Icarus at every corner. Every other channel bench replays the sequencer's phases recorded from the RTL over its own schedule of reads, and the read bench compares its live phase edges with the recording of its schedule: the largest difference is {{fig read tt edge_diff_ns %.2f}} ns at tt, {{fig read slow edge_diff_ns %.2f}} ns at slow, {{fig read fast edge_diff_ns %.2f}} ns at fast and {{fig read slow_cold edge_diff_ns %.2f}} ns at slow_cold, against 1 ns.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| conversion gain, high range, small signal at 10 kHz | uV/e- | {{fig noise tt gain_uv_per_e %.2f}} | {{fig noise slow gain_uv_per_e %.2f}} | {{fig noise fast gain_uv_per_e %.2f}} | {{fig noise slow_cold gain_uv_per_e %.2f}} | noise | {{source noise}} |
| conversion gain, high range, from reads | uV/e- | {{fig offset tt gain_high_uv_per_e %.2f}} | {{fig offset slow gain_high_uv_per_e %.2f}} | {{fig offset fast gain_high_uv_per_e %.2f}} | {{fig offset slow_cold gain_high_uv_per_e %.2f}} | offset | {{source offset}} |
| conversion gain, low range, from reads | uV/e- | {{fig offset tt gain_low_uv_per_e %.3f}} | {{fig offset slow gain_low_uv_per_e %.3f}} | {{fig offset fast gain_low_uv_per_e %.3f}} | {{fig offset slow_cold gain_low_uv_per_e %.3f}} | offset | {{source offset}} |
| CDS output against 2Q/C, high range, 10 fC | % | {{fig read tt gain_err_pct#1/2 %+.2f}} | {{fig read slow gain_err_pct#1/2 %+.2f}} | {{fig read fast gain_err_pct#1/2 %+.2f}} | {{fig read slow_cold gain_err_pct#1/2 %+.2f}} | read | {{source read}} |
| CDS output against 2Q/C, low range, 40 fC | % | {{fig read tt gain_err_pct#2/2 %+.2f}} | {{fig read slow gain_err_pct#2/2 %+.2f}} | {{fig read fast gain_err_pct#2/2 %+.2f}} | {{fig read slow_cold gain_err_pct#2/2 %+.2f}} | read | {{source read}} |
| the same against the netlist's capacitance, high range | % | {{fig read tt gain_err_netlist_pct#1/2 %+.2f}} | {{fig read slow gain_err_netlist_pct#1/2 %+.2f}} | {{fig read fast gain_err_netlist_pct#1/2 %+.2f}} | {{fig read slow_cold gain_err_netlist_pct#1/2 %+.2f}} | read | {{source read}} |
| the same against the netlist's capacitance, low range | % | {{fig read tt gain_err_netlist_pct#2/2 %+.2f}} | {{fig read slow gain_err_netlist_pct#2/2 %+.2f}} | {{fig read fast gain_err_netlist_pct#2/2 %+.2f}} | {{fig read slow_cold gain_err_netlist_pct#2/2 %+.2f}} | read | {{source read}} |
| C1 in the extracted netlist, units and plate coupling | fF | {{fig read tt c1_netlist_ff %.2f}} | {{fig read slow c1_netlist_ff %.2f}} | {{fig read fast c1_netlist_ff %.2f}} | {{fig read slow_cold c1_netlist_ff %.2f}} | read | {{source read}} |
| C2 in the extracted netlist, units and plate coupling | fF | {{fig read tt c2_netlist_ff %.2f}} | {{fig read slow c2_netlist_ff %.2f}} | {{fig read fast c2_netlist_ff %.2f}} | {{fig read slow_cold c2_netlist_ff %.2f}} | read | {{source read}} |
| range ratio error, high over low range against 4 | % | {{fig offset tt ratio_err_pct %+.2f}} | {{fig offset slow ratio_err_pct %+.2f}} | {{fig offset fast ratio_err_pct %+.2f}} | {{fig offset slow_cold ratio_err_pct %+.2f}} | offset | {{source offset}} |
| offset, high range, off photodiodes at 0 V | mV | {{fig offset tt offset_high_mv %+.2f}} | {{fig offset slow offset_high_mv %+.2f}} | {{fig offset fast offset_high_mv %+.2f}} | {{fig offset slow_cold offset_high_mv %+.2f}} | offset | {{source offset}} |
| offset, high range, off photodiodes at 1.0 V | mV | {{fig offset tt offset_high_dark_mv %+.2f}} | {{fig offset slow offset_high_dark_mv %+.2f}} | {{fig offset fast offset_high_dark_mv %+.2f}} | {{fig offset slow_cold offset_high_dark_mv %+.2f}} | offset | {{source offset}} |
| offset, low range, off photodiodes at 0 V | mV | {{fig offset tt offset_low_mv %+.2f}} | {{fig offset slow offset_low_mv %+.2f}} | {{fig offset fast offset_low_mv %+.2f}} | {{fig offset slow_cold offset_low_mv %+.2f}} | offset | {{source offset}} |
| offset, low range, off photodiodes at 1.0 V | mV | {{fig offset tt offset_low_dark_mv %+.2f}} | {{fig offset slow offset_low_dark_mv %+.2f}} | {{fig offset fast offset_low_dark_mv %+.2f}} | {{fig offset slow_cold offset_low_dark_mv %+.2f}} | offset | {{source offset}} |
| access transistor charge at S1's rise, negative into the bus | fC | {{fig offset tt s1_charge_fc %+.2f}} | {{fig offset slow s1_charge_fc %+.2f}} | {{fig offset fast s1_charge_fc %+.2f}} | {{fig offset slow_cold s1_charge_fc %+.2f}} | offset | {{source offset}} |
| settle error, D against D + 4 us, full scale | mV | {{fig settle tt err_mv %+.3f}} | {{fig settle slow err_mv %+.3f}} | {{fig settle fast err_mv %+.3f}} | {{fig settle slow_cold err_mv %+.3f}} | settle | {{source settle}} |
| full-scale output, high range, 12.5 fC | V | {{fig settle tt full_scale_v %.4f}} | {{fig settle slow full_scale_v %.4f}} | {{fig settle fast full_scale_v %.4f}} | {{fig settle slow_cold full_scale_v %.4f}} | settle | {{source settle}} |

Figures at tt alone:

| Figure | Unit | tt | Bench | Source |
|---|---|---|---|---|
| output offset mismatch, sigma of 30 samples | mV | {{value offset_mismatch tt %.2f}} | offset | {{source offset tt}} |
| range ratio error, mean minus and plus 3 sigma of 30 samples | % | {{value ratio_mismatch tt#1/2 %+.2f}} and {{value ratio_mismatch tt#2/2 %+.2f}} | offset | {{source offset tt}} |
| integral nonlinearity, low range, share of 1 V full scale | % | {{fig inl tt inl_pct %.3f}} | inl | {{source inl tt}} |
| points in the linearity fit | | {{fig inl tt inl_points %.0f}} | inl | {{source inl tt}} |
| supply current over a read cycle, channel alone, vdd and vddd | uA | {{fig supply tt idd_ua %.1f}} | supply | {{source supply tt}} |

### Supply current per block

The supply bench runs a bench-only copy of colamp_channel, written by `make build` (`python3 -m colamp.supplies`) from the cell, in which every block sits on supply nets of its own, each fed through a 0 V source. The product netlist has no such source. The currents are means over one read in continuous reads at tt, and every block's current on vdd and vddd is added in uA. The sequencer's phases are replayed, so the bench's total is the channel alone. The specification's total also counts the sequencer's logic, which no simulation holds and which the flow's vectorless estimate puts at {{fig flow tt seq_idd_ua %.2f}} uA (81.2 uA in all), so the total is not shown within its 80 uA.

| Block | Current (uA) | Source |
|---|---|---|
| integrator (OTA1, with S0 and the range switches) | {{fig supply tt idd_integrator_ua %.2f}} | {{source supply tt}} |
| SC amplifier (OTA2, with S01, park and the vref2 sample) | {{fig supply tt idd_scamp_ua %.2f}} | {{source supply tt}} |
| both followers | {{fig supply tt idd_followers_ua %.2f}} | {{source supply tt}} |
| bias, with the 2 uA reference drawn from vdd | {{fig supply tt idd_bias_ua %.2f}} | {{source supply tt}} |
| black-sun detector | {{fig supply tt idd_sun_ua %.2f}} | {{source supply tt}} |
| hold switches (colamp_cds), well leakage | {{fig supply tt idd_cds_ua %.1e}} | {{source supply tt}} |
| seven level shifters and the row driver, vdd and vddd | {{fig supply tt idd_shifters_ua %.3f}} | {{source supply tt}} |
| sequencer's output buffers, vddd | {{fig supply tt idd_phasebuf_ua %.4f}} | {{source supply tt}} |
| total less the blocks above | {{fig supply tt idd_residual_ua %.1e}} | {{source supply tt}} |
| sequencer logic at 1.2 V, typical Liberty corner, from its routed power | {{fig flow tt seq_idd_ua %.2f}} | flow's power report |

The sequencer's figure is the routed design's total power at 1.2 V and 25 C divided by 1.2 V. OpenSTA takes every input but the clock to toggle once in ten clock periods and carries that activity through the logic, and the flip-flops' clock pins and the clock tree, which switch at 4 MHz whatever the data do, make up most of it.

### Read noise

The noise bench linearises the integrating phase with S0, S01 and the open hold switch held subthreshold, runs .noise at the signal hold and weights the spectrum with the read's samples. The kT/C terms of the sampled nodes are added to it. The total is input-referred in the high range, and the bench prints no figure when OTA1's output, the bus or OTA2's output sits more than 20 mV off its level.

| Figure (e-) | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|
| read noise, high range | {{fig noise tt read_noise_e %.1f}} | {{fig noise slow read_noise_e %.1f}} | {{fig noise fast read_noise_e %.1f}} | {{fig noise slow_cold read_noise_e %.1f}} | noise | {{source noise}} |
| OTA1 and the rest of the spectrum | {{fig noise tt noise_spectrum_e %.1f}} | {{fig noise slow noise_spectrum_e %.1f}} | {{fig noise fast noise_spectrum_e %.1f}} | {{fig noise slow_cold noise_spectrum_e %.1f}} | noise | {{source noise}} |
| OTA2's devices | {{fig noise tt noise_ota2_e %.1f}} | {{fig noise slow noise_ota2_e %.1f}} | {{fig noise fast noise_ota2_e %.1f}} | {{fig noise slow_cold noise_ota2_e %.1f}} | noise | {{source noise}} |
| shot noise of the bus leakage, 63 off pixels | {{fig noise tt noise_leak_e %.1f}} | {{fig noise slow noise_leak_e %.1f}} | {{fig noise fast noise_leak_e %.1f}} | {{fig noise slow_cold noise_leak_e %.1f}} | noise | {{source noise}} |
| kT/C of both zeros | {{fig noise tt noise_zeros_e %.1f}} | {{fig noise slow noise_zeros_e %.1f}} | {{fig noise fast noise_zeros_e %.1f}} | {{fig noise slow_cold noise_zeros_e %.1f}} | noise | {{source noise}} |
| kT/C of both hold capacitors | {{fig noise tt noise_hold_e %.2f}} | {{fig noise slow noise_hold_e %.2f}} | {{fig noise fast noise_hold_e %.2f}} | {{fig noise slow_cold noise_hold_e %.2f}} | noise | {{source noise}} |
| both followers, kT/C of their load | {{fig noise tt noise_follower_e %.2f}} | {{fig noise slow noise_follower_e %.2f}} | {{fig noise fast noise_follower_e %.2f}} | {{fig noise slow_cold noise_follower_e %.2f}} | noise | {{source noise}} |
| S0 residue | {{fig noise tt noise_s0_e %.4f}} | {{fig noise slow noise_s0_e %.4f}} | {{fig noise fast noise_s0_e %.4f}} | {{fig noise slow_cold noise_s0_e %.4f}} | noise | {{source noise}} |
| vref2 droop | {{fig noise tt noise_vref2_e %.4f}} | {{fig noise slow noise_vref2_e %.4f}} | {{fig noise fast noise_vref2_e %.4f}} | {{fig noise slow_cold noise_vref2_e %.4f}} | noise | {{source noise}} |

The zeros' kT/C is that of the summing node's capacitance, carried to the output by C4. This leaves out the noise of OTA2, S01 and the join switches that each zero freezes with that charge, so the total is a low estimate, and the stretch row of 100 e- is missed at the slow corner. It excludes the photodiode's reset kT/C, as the specification defines the row. C4 and the summing node's capacitance come from the simulated netlist at the corner's MIM density, as the read rows' netlist figures do: C4 is every capacitance between the summing node and the SC output in colamp_sccaps, and the summing node's capacitance is every capacitance on it, C3's and C4's units and the wire, plus the input capacitance of OTA2's inverting input. That last part is measured in the noise bench on a copy of colamp_ota in unity feedback at OTA2's operating point, at 1 MHz.

| Figure (fF) | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|
| C4 | {{fig noise tt c4_netlist_ff %.1f}} | {{fig noise slow c4_netlist_ff %.1f}} | {{fig noise fast c4_netlist_ff %.1f}} | {{fig noise slow_cold c4_netlist_ff %.1f}} | noise | {{source noise}} |
| summing node, everything on it | {{fig noise tt summing_cap_ff %.1f}} | {{fig noise slow summing_cap_ff %.1f}} | {{fig noise fast summing_cap_ff %.1f}} | {{fig noise slow_cold summing_cap_ff %.1f}} | noise | {{source noise}} |
| of which OTA2's input | {{fig noise tt ota2_input_cap_ff %.1f}} | {{fig noise slow ota2_input_cap_ff %.1f}} | {{fig noise fast ota2_input_cap_ff %.1f}} | {{fig noise slow_cold ota2_input_cap_ff %.1f}} | noise | {{source noise}} |

### Loops and leakage

OTA1's phase margins come from the return ratio of the closed loop, because its loops lie inside the drawn cell. On the schematic this reads 6 to 8 degrees above a Tian probe of the same loops (Design failures, Phase margin from the closed loop). OTA2's margins come from a Tian probe.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| phase margin, OTA1 in reset | deg | {{fig stab tt pm_deg#1/6 %.1f}} | {{fig stab slow pm_deg#1/6 %.1f}} | {{fig stab fast pm_deg#1/6 %.1f}} | {{fig stab slow_cold pm_deg#1/6 %.1f}} | stab | {{source stab}} |
| phase margin, OTA1 in the high range | deg | {{fig stab tt pm_deg#2/6 %.1f}} | {{fig stab slow pm_deg#2/6 %.1f}} | {{fig stab fast pm_deg#2/6 %.1f}} | {{fig stab slow_cold pm_deg#2/6 %.1f}} | stab | {{source stab}} |
| phase margin, OTA1 in the low range | deg | {{fig stab tt pm_deg#3/6 %.1f}} | {{fig stab slow pm_deg#3/6 %.1f}} | {{fig stab fast pm_deg#3/6 %.1f}} | {{fig stab slow_cold pm_deg#3/6 %.1f}} | stab | {{source stab}} |
| phase margin, OTA2 in autozero | deg | {{fig stab tt pm_deg#4/6 %.1f}} | {{fig stab slow pm_deg#4/6 %.1f}} | {{fig stab fast pm_deg#4/6 %.1f}} | {{fig stab slow_cold pm_deg#4/6 %.1f}} | stab | {{source stab}} |
| phase margin, OTA2 in the pre-window | deg | {{fig stab tt pm_deg#5/6 %.1f}} | {{fig stab slow pm_deg#5/6 %.1f}} | {{fig stab fast pm_deg#5/6 %.1f}} | {{fig stab slow_cold pm_deg#5/6 %.1f}} | stab | {{source stab}} |
| phase margin, OTA2 in amplification | deg | {{fig stab tt pm_deg#6/6 %.1f}} | {{fig stab slow pm_deg#6/6 %.1f}} | {{fig stab fast pm_deg#6/6 %.1f}} | {{fig stab slow_cold pm_deg#6/6 %.1f}} | stab | {{source stab}} |
| crossover, OTA1 in reset | MHz | {{fig stab tt crossover_mhz#1/6 %.2f}} | {{fig stab slow crossover_mhz#1/6 %.2f}} | {{fig stab fast crossover_mhz#1/6 %.2f}} | {{fig stab slow_cold crossover_mhz#1/6 %.2f}} | stab | {{source stab}} |
| crossover, OTA1 in the high range | MHz | {{fig stab tt crossover_mhz#2/6 %.3f}} | {{fig stab slow crossover_mhz#2/6 %.3f}} | {{fig stab fast crossover_mhz#2/6 %.3f}} | {{fig stab slow_cold crossover_mhz#2/6 %.3f}} | stab | {{source stab}} |
| crossover, OTA1 in the low range | MHz | {{fig stab tt crossover_mhz#3/6 %.3f}} | {{fig stab slow crossover_mhz#3/6 %.3f}} | {{fig stab fast crossover_mhz#3/6 %.3f}} | {{fig stab slow_cold crossover_mhz#3/6 %.3f}} | stab | {{source stab}} |
| crossover, OTA2 in autozero | MHz | {{fig stab tt crossover_mhz#4/6 %.2f}} | {{fig stab slow crossover_mhz#4/6 %.2f}} | {{fig stab fast crossover_mhz#4/6 %.2f}} | {{fig stab slow_cold crossover_mhz#4/6 %.2f}} | stab | {{source stab}} |
| crossover, OTA2 in the pre-window | MHz | {{fig stab tt crossover_mhz#5/6 %.3f}} | {{fig stab slow crossover_mhz#5/6 %.3f}} | {{fig stab fast crossover_mhz#5/6 %.3f}} | {{fig stab slow_cold crossover_mhz#5/6 %.3f}} | stab | {{source stab}} |
| crossover, OTA2 in amplification | MHz | {{fig stab tt crossover_mhz#6/6 %.3f}} | {{fig stab slow crossover_mhz#6/6 %.3f}} | {{fig stab fast crossover_mhz#6/6 %.3f}} | {{fig stab slow_cold crossover_mhz#6/6 %.3f}} | stab | {{source stab}} |
| high-range loop time constant, from the crossover | us | {{fig stab tt tau_high_us %.3f}} | {{fig stab slow tau_high_us %.3f}} | {{fig stab fast tau_high_us %.3f}} | {{fig stab slow_cold tau_high_us %.3f}} | stab | {{source stab}} |
| high-range loop time constant, closed-loop corner | us | {{fig noise tt tau_high_us %.3f}} | {{fig noise slow tau_high_us %.3f}} | {{fig noise fast tau_high_us %.3f}} | {{fig noise slow_cold tau_high_us %.3f}} | noise | {{source noise}} |
| OTA2 closed-loop time constant, pre-window | us | {{fig stab tt tau2_us#1/2 %.3f}} | {{fig stab slow tau2_us#1/2 %.3f}} | {{fig stab fast tau2_us#1/2 %.3f}} | {{fig stab slow_cold tau2_us#1/2 %.3f}} | stab | {{source stab}} |
| OTA2 closed-loop time constant, amplification | us | {{fig stab tt tau2_us#2/2 %.3f}} | {{fig stab slow tau2_us#2/2 %.3f}} | {{fig stab fast tau2_us#2/2 %.3f}} | {{fig stab slow_cold tau2_us#2/2 %.3f}} | stab | {{source stab}} |
| bus leakage of the 63 off pixels | pA | {{fig stab tt bus_leak_pa %.3g}} | {{fig stab slow bus_leak_pa %.3g}} | {{fig stab fast bus_leak_pa %.3g}} | {{fig stab slow_cold bus_leak_pa %.3g}} | stab | {{source stab}} |

## Leakage tolerance

The 63 off pixels of the column leak into the bus through their access transistors, and plain correlated double sampling would keep the ramp that this current draws on C1 between the two samples. The read therefore measures the column's own ramp before every transfer. After the first zero, park holds the input plates of 12 of the 16 C3 units at vref, so the reset branch sees the ramp at a gain of -0.5 over the pre-window. The second zero joins the units back while S01 is closed, and the signal branch sees the ramp at -2 over D after the transfer starts. The two contributions cancel in outr - outs for any state of the off pixels. The pre-window is LAG_TRIM cycles shorter than 4D to return the residue of OTA2's lag, 1.5 times the ramp times OTA2's closed-loop time constant.

The offsets in both off-pixel states (photodiodes at 0 V for the most leakage, at 1.0 V for a dark column) and the bus leakage at every corner are in the tables above. At the slow corner (85 C) the off pixels leak {{fig stab slow bus_leak_pa %.3g}} pA ({{source stab slow}}).

Outside the specification's corners, at fast devices, 3.0 V and 85 C, the off pixels leak about 400 pA (Crossing runs, Results, extracted core). The read, offset, settle and noise rows hold there (settle 0.29 mV, high-range offset -0.36 mV, read noise 169.3 e- (a low estimate, Read noise)). The cancellation's limit is the SC amplifier's swing. The signal sample sits at vref2 - 2Q/C - 2 x (ramp over D), and by estimate from that run a full-scale read keeps it above 0.24 V up to about 0.7 nA of bus leakage with D = 5 us. A read below full scale takes more.

## Over-exposure

A pixel past full well must never read darker than full scale, which is 1 V at the output in both ranges. The read bench reads a pixel at twice the full well (100 fC), its light collected before the read, in both ranges. The lowest output over the corners is {{value overexposed worst %.3f}} V at {{where overexposed}}.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| output at twice the full well, low range | V | {{fig read tt overexposed_v#1/2 %.3f}} | {{fig read slow overexposed_v#1/2 %.3f}} | {{fig read fast overexposed_v#1/2 %.3f}} | {{fig read slow_cold overexposed_v#1/2 %.3f}} | read | {{source read}} |
| output at twice the full well, high range | V | {{fig read tt overexposed_v#2/2 %.3f}} | {{fig read slow overexposed_v#2/2 %.3f}} | {{fig read fast overexposed_v#2/2 %.3f}} | {{fig read slow_cold overexposed_v#2/2 %.3f}} | read | {{source read}} |

The over-exposed pixel's light ends while S0 is still closed at the start of its read, so its excess drains into the bus under the autozero. A high-range read past about 45 fC rails OTA1 during its transfer and is then forced past full scale (Bright light).

## Pixel reset and lag

Every read ends by resetting its pixel in two passes (Read timing), so a read that rails OTA1 leaves no charge behind in its photodiode. The bulk pass also takes back a photodiode that light has driven below 0 V after the transfer, which a single pass with S0 open cannot do, because OTA1 has only about 50 fC of room on C1. The lag bench reads 10 fC in the high range after a dark read, after reads at 2 and 10 times the full well (100 and 500 fC, light collected before the read), and after a read whose light stays on through its transfer until its pixel reset begins (1 pC over 33.75 us, about 30 nA, which holds the photodiode below 0 V at the reset). It prints each difference from the reference. The reference is read twice, each time after a dark read, and the difference of the two is the run's numerical floor.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| lag after twice the full well | mV | {{fig lag tt lag_mv#1/3 %+.3f}} | {{fig lag slow lag_mv#1/3 %+.3f}} | {{fig lag fast lag_mv#1/3 %+.3f}} | {{fig lag slow_cold lag_mv#1/3 %+.3f}} | lag | {{source lag}} |
| lag after ten times the full well | mV | {{fig lag tt lag_mv#2/3 %+.3f}} | {{fig lag slow lag_mv#2/3 %+.3f}} | {{fig lag fast lag_mv#2/3 %+.3f}} | {{fig lag slow_cold lag_mv#2/3 %+.3f}} | lag | {{source lag}} |
| lag after light on until the pixel reset | mV | {{fig lag tt lag_mv#3/3 %+.3f}} | {{fig lag slow lag_mv#3/3 %+.3f}} | {{fig lag fast lag_mv#3/3 %+.3f}} | {{fig lag slow_cold lag_mv#3/3 %+.3f}} | lag | {{source lag}} |
| the 10 fC reference read, mean of two | V | {{fig lag tt lag_reference_v %.4f}} | {{fig lag slow lag_reference_v %.4f}} | {{fig lag fast lag_reference_v %.4f}} | {{fig lag slow_cold lag_reference_v %.4f}} | lag | {{source lag}} |
| numerical floor, second reference less the first | mV | {{fig lag tt lag_floor_mv %+.3f}} | {{fig lag slow lag_floor_mv %+.3f}} | {{fig lag fast lag_floor_mv %+.3f}} | {{fig lag slow_cold lag_floor_mv %+.3f}} | lag | {{source lag}} |

### Light that ends inside the pixel reset

Light that goes off inside a pixel's own reset leaves a ghost in the next read of that pixel. This is a limit of the channel, and no row holds it. Light that goes off as the reset begins is the lag bench's last lit read above, and light that lasts past the fine pass's S1 fall belongs to the next exposure, which at these levels it fills many times over (1 nA collects 29 fC against the high range's 12.5 fC of full scale). The ghost therefore needs strong light whose end falls in the reset. Only the two ends in the table were run, and light that ends during the bulk pass was not.

- Light of 100 nA that goes off as the fine pass starts (RESET_S1_START) leaves +47 mV in the next dark read at tt, about +100 mV at slow and slow_cold and +3.6 mV at fast. From 75 nA down the ghost is at most 9.4 mV, and at 50 nA and below it is under 4 mV at every corner.
- Light that lasts through the fine pass and goes off as its S1 falls (RESET_S1_END) leaves about +1 V at 100 nA and +0.3 V at 50 nA. Weaker light still leaves a few millivolts: +8.7 mV at 10 nA at tt and +12.9 mV at slow. The ghost falls under the lag row's 1 mV only at 1 nA at tt, and at the other corners it is +1.1 to +1.3 mV at 1 nA, the lowest light run.

The sunreset bench lights the read pixel at a constant level from two cycles after the fine pass of the read before, through its own high-range read, until the fine pass of its pixel reset starts or until that pass's S1 falls. The next read of the pixel is dark, and the table gives it less a dark read that follows a dark read, in mV. The detector forces every lit read from 3 nA up past full scale, and the 1 nA read gives 1.62 to 1.75 V, also past full scale. The figures come from one run of the sunreset bench at each corner with `signoff sim signoff/colamp.toml sunreset --corner CORNER`, run by hand outside the sign-off run and not in CI, at revision 8798721, with LAG_TRIM at three cycles (the light then lasts 145 or 151 cycles, so each level is 0.7% above its label), on the extracted integrator core with every other block from its schematic, at reltol 1e-4 (Design failures, Light ending in the pixel reset).

| Light on the read pixel, ending | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| 100 nA, off as the fine pass starts | +47.1 | +100 | +3.57 | +108 |
| 75 nA, off as the fine pass starts | +2.14 | +9.37 | +0.89 | +7.55 |
| 50 nA, off as the fine pass starts | +1.38 | +3.75 | +0.56 | +1.26 |
| 25 nA, off as the fine pass starts | +0.67 | +1.91 | +0.25 | +0.61 |
| 100 nA, off as the fine pass's S1 falls | +968 | +890 | +1030 | +967 |
| 50 nA, off as the fine pass's S1 falls | +296 | +306 | +292 | +312 |
| 25 nA, off as the fine pass's S1 falls | +22.3 | +32.3 | +14.3 | +21.5 |
| 15 nA, off as the fine pass's S1 falls | +13.0 | +19.3 | +8.29 | +12.8 |
| 10 nA, off as the fine pass's S1 falls | +8.74 | +12.9 | +6.04 | +8.65 |
| 3 nA, off as the fine pass's S1 falls | +3.46 | +3.90 | +2.40 | +2.78 |
| 1 nA, off as the fine pass's S1 falls | +0.76 | +1.33 | +1.25 | +1.08 |
| numerical floor, second dark reference less the first | -0.002 | +0.001 | -0.000 | -0.002 |

## Bright light

A read pixel under continuous strong light draws current from the bus through its own access transistor once its photodiode sits below 0 V, which the leakage cancellation would subtract at four times the weight. The detector colamp_sun forces such a read past full scale. It sets its flag when the integrator output passes its trip level (about vref + 0.935 V in the high range and vref + 0.35 V in the low range) while park is high, before the second zero, or when OTA1 sits within about 0.7 V of vdd while SHS tracks. While the flag is set and neither park nor SHS is high, the reset hold is pulled to vdd and the signal hold to vss, so outr - outs sits at vdd less a follower's VGS. The flag is cleared at the start of every read, while S0 and park are both high.

The sun bench lights the read pixel continuously at 0.1, 1, 2, 3, 5, 10 and 100 nA and 1 uA in each range, one read a point with the light stepped just after the pixel reset of the read before. A point's charge per read is its light times 29 us, the time from that pixel reset to the transfer's S1 fall. Every point whose charge passes the range's full scale must read at or above 1 V, and no point may read more than 1 mV darker than a point with less light.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| lowest output past full scale, high range | V | {{fig sun tt sun_v#1/2 %.3f}} | {{fig sun slow sun_v#1/2 %.3f}} | {{fig sun fast sun_v#1/2 %.3f}} | {{fig sun slow_cold sun_v#1/2 %.3f}} | sun | {{source sun}} |
| lowest output past full scale, low range | V | {{fig sun tt sun_v#2/2 %.3f}} | {{fig sun slow sun_v#2/2 %.3f}} | {{fig sun fast sun_v#2/2 %.3f}} | {{fig sun slow_cold sun_v#2/2 %.3f}} | sun | {{source sun}} |
| points darker than one with less light, high range | | {{fig sun tt darker_points#1/2 %.0f}} | {{fig sun slow darker_points#1/2 %.0f}} | {{fig sun fast darker_points#1/2 %.0f}} | {{fig sun slow_cold darker_points#1/2 %.0f}} | sun | {{source sun}} |
| points darker than one with less light, low range | | {{fig sun tt darker_points#2/2 %.0f}} | {{fig sun slow darker_points#2/2 %.0f}} | {{fig sun fast darker_points#2/2 %.0f}} | {{fig sun slow_cold darker_points#2/2 %.0f}} | sun | {{source sun}} |
| output at 1 uA, high range (forced) | V | {{fig sun tt sun_high_out_v#8/8 %.3f}} | {{fig sun slow sun_high_out_v#8/8 %.3f}} | {{fig sun fast sun_high_out_v#8/8 %.3f}} | {{fig sun slow_cold sun_high_out_v#8/8 %.3f}} | sun | {{source sun}} |

The trip levels follow the sheet resistance of the 1 uA leg in colamp_bias, and they must sit above the ramp of 0.8 nA drawn by another row over the 22.5 us from the opening of S0 to the second zero, which is largest at the fast corner's MIM density (0.80 V on C1 and 0.20 V on C1 + C2). The block bench sundet ramps the integrator output through each level.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| trip level above vref, high range | V | {{value sun_trip_high tt %.3f}} | {{value sun_trip_high slow %.3f}} | {{value sun_trip_high fast %.3f}} | {{value sun_trip_high slow_cold %.3f}} | sundet | {{source sundet}} |
| trip level above vref, low range | V | {{value sun_trip_low tt %.3f}} | {{value sun_trip_low slow %.3f}} | {{value sun_trip_low fast %.3f}} | {{value sun_trip_low slow_cold %.3f}} | sundet | {{source sundet}} |
| detector supply current, idle | uA | {{fig sundet tt sun_idd_ua %.2f}} | {{fig sundet slow sun_idd_ua %.2f}} | {{fig sundet fast sun_idd_ua %.2f}} | {{fig sundet slow_cold sun_idd_ua %.2f}} | sundet | {{source sundet}} |

A column whose bus draws more than the trip level allows, from its own off pixels or from a pixel of another row under strong light, reads forced past full scale.

## Bus current from another row

A pixel of another row under strong light draws current from the column bus, and every read of the column sees it as leakage. The read cancels a constant bus current by measuring its ramp before the transfer, as it does for the off pixels (Leakage tolerance), until the ramp trips colamp_sun or takes OTA1 or the SC amplifier out of range.

The bus bench draws 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.5 nA from the bus with an ideal current source in each range. Each current is set just after the pixel reset of the read before and stays constant through a full-scale read (12.5 fC in the high range, 50 fC in the low range) and the dark read after it. A current is served when the dark read stays within 5 mV of the dark read without bus current and the full-scale read stays within 2% of 2Q/C on the design's capacitance. A forced read misses both bounds by far. The table gives the highest current up to which every current of the sweep is served. The limit lies between it and the next current of the sweep, and 1.5 nA means that the whole sweep is served.

The figures come from the bus bench on the {{source @colamp_bus bus}}, run by hand with `signoff sim signoff/colamp.toml bus` outside the sign-off run, at the four corners into {{run @colamp_bus}} and at fast_hot_low (ff, 3.0 V, 85 C, bcs passives) from a scratch copy of the configuration with that corner added into {{run @colamp_bus_cross}} ({{source @colamp_bus_cross bus}}), on the circuits of revision caad3ae.

| Highest bus current served (nA) | tt | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| high range, dark read | {{fig @colamp_bus bus tt bus_dark_high_na %.1f}} | {{fig @colamp_bus bus slow bus_dark_high_na %.1f}} | {{fig @colamp_bus bus fast bus_dark_high_na %.1f}} | {{fig @colamp_bus bus slow_cold bus_dark_high_na %.1f}} | {{fig @colamp_bus_cross bus fast_hot_low bus_dark_high_na %.1f}} |
| high range, full-scale read | {{fig @colamp_bus bus tt bus_full_high_na %.1f}} | {{fig @colamp_bus bus slow bus_full_high_na %.1f}} | {{fig @colamp_bus bus fast bus_full_high_na %.1f}} | {{fig @colamp_bus bus slow_cold bus_full_high_na %.1f}} | {{fig @colamp_bus_cross bus fast_hot_low bus_full_high_na %.1f}} |
| low range, dark read | {{fig @colamp_bus bus tt bus_dark_low_na %.1f}} | {{fig @colamp_bus bus slow bus_dark_low_na %.1f}} | {{fig @colamp_bus bus fast bus_dark_low_na %.1f}} | {{fig @colamp_bus bus slow_cold bus_dark_low_na %.1f}} | {{fig @colamp_bus_cross bus fast_hot_low bus_dark_low_na %.1f}} |
| low range, full-scale read | {{fig @colamp_bus bus tt bus_full_low_na %.1f}} | {{fig @colamp_bus bus slow bus_full_low_na %.1f}} | {{fig @colamp_bus bus fast bus_full_low_na %.1f}} | {{fig @colamp_bus bus slow_cold bus_full_low_na %.1f}} | {{fig @colamp_bus_cross bus fast_hot_low bus_full_low_na %.1f}} |

## Tracking mode

With track high at the start of a read, the sequencer keeps SHS closed until RESET_START - 1, one cycle before the pixel reset, so outs follows the SC output instead of holding it. The settle bench reads dark in tracking mode and fits the slope of the output from two cycles after SHS would have held to the cycle before SHS opens. The drift is the bus leakage ramp on C1 seen at the SC amplifier's gain, which the read cancels only between held samples.

| Figure | Unit | tt | slow | fast | slow_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| output drift in tracking mode, dark | mV/us | {{fig settle tt track_drift_mv_per_us %.3f}} | {{fig settle slow track_drift_mv_per_us %.3f}} | {{fig settle fast track_drift_mv_per_us %.3f}} | {{fig settle slow_cold track_drift_mv_per_us %.3f}} | settle | {{source settle}} |

## Layout

OTA1, the C1/C2 array with a ring of dummies, S0 and the range switches are drawn as one cell, colamp_integrator, placed from the kit's PCells by the layout script. Every C1 and C2 unit leaves on the same two risers, so every unit carries the same fringe coupling and the range ratio does not see it. The other blocks are schematics.

In the extracted netlist of `signoff extract signoff/colamp_integrator.toml colamp_integrator`, read line by line, each C1 unit carries 0.339 fF of coupling across its plates beyond the MIM model and each C2 unit 0.343 fF. The coupling between bus and out that does not follow the units is -0.007 fF in both ranges, with 0.227 fF more between the C2 plates' wires and the opposite nets in the low range only. By its effect on the ratio that is worth 0.069 fF of bus-to-out coupling, against the 0.1 fF that the ratio budget leaves to the layout.

The figures below come from the sign-off run of the drawn core in {{run @colamp_integrator}} (signoff {{version @colamp_integrator}}), made by `signoff run signoff/colamp_integrator.toml`.

| Figure | Result |
|---|---|
| area of the drawn core | {{report @colamp_integrator colamp_integrator.area_um2 %.0f}} um2 |
| extracted wiring capacitance | {{report @colamp_integrator colamp_integrator.wiring_fF %.1f}} fF |
| DRC | {{check @colamp_integrator drc colamp_integrator}} |
| LVS | {{check @colamp_integrator lvs colamp_integrator}} |

{{spec @colamp_integrator}}

![Drawn integrator core](colamp_integrator_layout.png)

## Plots

Both plots come from single-corner runs at tt, made by `signoff sim signoff/colamp.toml read --corner tt` and `signoff sim signoff/colamp.toml noise --corner tt` and drawn by `make plots`. They are transistor-level simulations of the extracted core, and each plot names its run folder in its caption.

The read waveform shows the second read of the read bench, a 10 fC charge in the high range. The traces are the integrator output, the SC output, both held levels, outr and outs, with the sequencer's phases below.

![Read waveform](read_waveform.png)

The noise plot shows the output noise density at the signal hold, with OTA2's devices and the hold switches and followers apart, and below it the weighting that the samples of a read apply to each part of the spectrum. Above 25 periods of the longest sample spacing the weighting is drawn as its mean.

![Noise spectrum](noise_spectrum.png)

## Model

A real-number SystemVerilog model of the channel (model/colamp_channel.sv) runs under colamp_seq in Icarus. It carries the integrator with its charge gain, a second-order term and a first-order loop time constant in each range, the residue that a dark row pulse leaves, both zeros of the SC amplifier with its gain and time constant with the 12 units parked and joined, the leakage ramp and its cancellation, the hold branches and followers with their gain and offset, and a seeded Gaussian read noise.

The model bench (`python3 -m colamp.model`, a command bench of the sign-off run) sets every parameter at the corner from three block simulations and the noise bench, then holds the model to the transistors:

- model_int reads the integrator core with the bench column, the row driver and its level shifter. Its charges come through the read pixel's access transistor, as in a read, and a bench source draws one more charge from the bus for the loop's settling. The leakage ramp after the last step gives the column's leakage.
- model_back reads the SC amplifier, the hold branches and the followers under the sequencer, with a bench source in place of OTA1's output.
- The noise bench gives the read noise, which the model takes as the sigma of outr - outs in the high range. In the low range that sigma scales with the ratio of the loop time constants, because OTA1's share, which dominates, scales with the loop's noise gain.
- model_channel reads the whole channel (a flush, a dark read and 10 fC in the high range) at the corner's leakage. The model reads the same charges with the leakage that model_int measured.

| Figure | Unit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| model against transistors, high-range conversion gain (model_gain) | % | {{fig model tt gain_agree_pct %+.3f}} | {{fig model slow gain_agree_pct %+.3f}} | {{fig model fast gain_agree_pct %+.3f}} | {{fig model slow_cold gain_agree_pct %+.3f}} |
| conversion gain, model | uV/e- | {{fig model tt gain_model_uv_per_e %.3f}} | {{fig model slow gain_model_uv_per_e %.3f}} | {{fig model fast gain_model_uv_per_e %.3f}} | {{fig model slow_cold gain_model_uv_per_e %.3f}} |
| conversion gain, transistors | uV/e- | {{fig model tt gain_transistor_uv_per_e %.3f}} | {{fig model slow gain_transistor_uv_per_e %.3f}} | {{fig model fast gain_transistor_uv_per_e %.3f}} | {{fig model slow_cold gain_transistor_uv_per_e %.3f}} |
| dark output, model | mV | {{fig model tt offset_model_mv %+.2f}} | {{fig model slow offset_model_mv %+.2f}} | {{fig model fast offset_model_mv %+.2f}} | {{fig model slow_cold offset_model_mv %+.2f}} |
| dark output, transistors | mV | {{fig model tt offset_transistor_mv %+.2f}} | {{fig model slow offset_transistor_mv %+.2f}} | {{fig model fast offset_transistor_mv %+.2f}} | {{fig model slow_cold offset_transistor_mv %+.2f}} |
| integrator charge gain as capacitance, high / low range | fF | {{fig model tt c_high_ff %.2f}} / {{fig model tt c_low_ff %.1f}} | {{fig model slow c_high_ff %.2f}} / {{fig model slow c_low_ff %.1f}} | {{fig model fast c_high_ff %.2f}} / {{fig model fast c_low_ff %.1f}} | {{fig model slow_cold c_high_ff %.2f}} / {{fig model slow_cold c_low_ff %.1f}} |
| loop time constant, high / low range | us | {{fig model tt tau_high_us %.3f}} / {{fig model tt tau_low_us %.3f}} | {{fig model slow tau_high_us %.3f}} / {{fig model slow tau_low_us %.3f}} | {{fig model fast tau_high_us %.3f}} / {{fig model fast tau_low_us %.3f}} | {{fig model slow_cold tau_high_us %.3f}} / {{fig model slow_cold tau_low_us %.3f}} |
| SC gain, joined / parked | | {{fig model tt gain_joined %.4f}} / {{fig model tt gain_parked %.4f}} | {{fig model slow gain_joined %.4f}} / {{fig model slow gain_parked %.4f}} | {{fig model fast gain_joined %.4f}} / {{fig model fast gain_parked %.4f}} | {{fig model slow_cold gain_joined %.4f}} / {{fig model slow_cold gain_parked %.4f}} |
| OTA2 time constant, joined / parked | us | {{fig model tt tau_joined_us %.3f}} / {{fig model tt tau_parked_us %.3f}} | {{fig model slow tau_joined_us %.3f}} / {{fig model slow tau_parked_us %.3f}} | {{fig model fast tau_joined_us %.3f}} / {{fig model fast tau_parked_us %.3f}} | {{fig model slow_cold tau_joined_us %.3f}} / {{fig model slow_cold tau_parked_us %.3f}} |
| hold and follower gain | | {{fig model tt gain_cds %.4f}} | {{fig model slow gain_cds %.4f}} | {{fig model fast gain_cds %.4f}} | {{fig model slow_cold gain_cds %.4f}} |
| column leakage measured by model_int | pA | {{fig model tt leak_pa %.3g}} | {{fig model slow leak_pa %.3g}} | {{fig model fast leak_pa %.3g}} | {{fig model slow_cold leak_pa %.3g}} |
| read noise sigma at the output, high range | mV | {{fig model tt noise_high_mv %.3f}} | {{fig model slow noise_high_mv %.3f}} | {{fig model fast noise_high_mv %.3f}} | {{fig model slow_cold noise_high_mv %.3f}} |

The block simulations use the same netlists as the channel benches (extracted core), and every figure in this table is from the model bench of the run in {{run}}. The gain agrees within 0.2% at every corner. The dark output does not: the model's offset comes from model_back, whose 100 ohm source holds the SC amplifier's input still while S01 switches, and this misses 0.8 to 1.9 mV of the offset that the transistors read. In a probe run at tt with a 10 kohm source in place of the 100 ohm one, model_back's dark output moved from -0.02 mV to -2.3 mV, which points at S01's charge reaching OTA1's output through C3 at the two zeros. The offset is therefore given from the offset bench, not from the model.

A designer's slip at the channel top, the park pins of the SC amplifier crossed, is planted as the fault park_crossed. The transistors then read the signal at a gain of 0.5, while the block simulations drive park directly, so model_gain fails at every corner.

### Long records

`make model-params` takes the parameters at tt from the model bench into model/colamp_channel_tt.svh (generated, committed), and `make records` runs the model from them. The records and their figures are in model_records.md, which the same command writes. The sequencer's self-checking bench (`make seq`) uses the same header.

![Model transfer](model_transfer.png)

![Model noise histogram](model_noise_histogram.png)

![Model leakage residue](model_leakage.png)
