# Design failures

Each entry is a failure met while building the channel, with its cause and the fix. Figures are from runs at the corner named, on the schematic unless an entry says that the integrator core was extracted.

## OTA bandwidth short at the slow corner
With a 2 pF Miller capacitor, OTA1 reached 9.2 MHz at tt and 7.0 MHz at slow, so the high-range loop time constant would have been about 0.7 us at slow against the 0.5 us the read sequence is timed for. The hv PMOS pair reaches a gm/Id of only 21 at 27 C and 17.6 at 85 C, and widening it adds gate capacitance to the bus. We lowered the Miller capacitor to 1.27 pF. OTA1 now has 11 MHz and a 0.45 us loop time constant at slow. The price is OTA1 thermal noise, which rises by about the square root of the capacitor ratio.

## OTA2 margin with an even current split
Moving OTA current to 14 uA tail and 14 uA second stage left OTA2 with 50 degrees into its 1.2 pF load, because its second stage became too weak. The split went back to 11 to 17.

## OTA2 margin at the fast corner
With a 7.8 kohm nulling resistor OTA2 had 56 to 60 degrees at fast. The rppd was lengthened to 13 kohm, which gives 64 degrees.

## Bias mirror currents high
The OTA tail and load devices sit at 1.7 to 2.3 V source-drain against 0.76 V on their diodes, so channel-length modulation put the currents 5% high, and a first vbp2 diode copied from the follower ratio would have given OTA2 28 uA. The vbp1 and vbp2 diodes were resized to give 28 and 12 uA.

## Level shifter latch weak at slow_cold
A 0.5/1 um latch PMOS left only 1.8 to 1 margin against the input pull-down at slow_cold from a 1.08 V input. The latch PMOS was lengthened to 2 um, for about 3.5 to 1.

## Row driver fall time
A first starving mirror at 1 to 2 gave a 0.33 us fall, because the row load is about 136 fF effective once the access gates lose their channel. Then the starving device was sized for a 2u/2u bias diode while colamp_bias gives 1 uA per unit W/L, so in the channel the fall stretched to about 1 us. Xstarve is now 4u/5u, and the row driver bench takes vbn from colamp_bias itself. The fall is 0.46 to 0.59 us over the four corners.

## Phantom bus leakage from gmin
The settle bench first showed a 0.42 mV/us ramp at tt, 2.7 mV against the 1 mV limit. ngspice's default gmin of 1e-12 S across every junction put about 5 pA onto the bus and the sampled vref2 node, four times the real leakage of the 63 off pixels (1.26 pA at tt). All runs now use gmin = 1e-15, and the settle error at tt fell to 0.65 mV (settle bench, schematic).

## Linearised benches would not solve their operating point
In the stab and noise benches a held node (SHR open) floats at DC, and with it Newton's method failed and ngspice fell back to a pseudo-transient operating point that left the integrator railed. The hold switches are now held subthreshold like S0 and S01, so each held node has a DC path of about 200 Gohm. The bus leakage is measured on a copy of the 63 off pixels and returned to the bus by a bench current, and four subthreshold levels between 100 and 290 Gohm are tried in turn, because Newton's method finds the linear operating point for some and not for others. The S01 replica first sat at a fixed 1.5 V while vref2 reaches 1.545 V with wcs resistors, which held S01 at several times the intended resistance and stopped the operating point at ff_slowpass; it now sits at vref2. At the slow corner Newton's method failed for every level, and ngspice's pseudo-transient fallback stopped after its default 10 us with OTA1 railed, long before nodes held at 100 Gohm and more had settled. The benches now set that fallback to run 2 s in 1 ms steps, and at slow it reaches the linear operating point (OTA1 output 1.001 V, OTA2 output 5.6 mV from vref2).

## Sequencer inputs held low never reached Icarus
d_cosim passes an input to Icarus only when it differs from its stored 0, so an input held low from time zero stayed x and reset never fired. The sequencer wrapper forces every input high for the first 2 ns. A second trap was a clock edge passing through the unknown band of a two-threshold bridge, which Icarus counted as two rising edges; the bridge now has one threshold at half of vddd.

## Bus leakage at 85 C
The 63 off pixels leak 13.4 pA at the slow corner (ss, 85 C). With plain CDS that current integrated on C1 between the reset and signal samples and read as 10.24 mV of offset and 6.21 mV of settle error at slow (schematic). A shorter interval could not close it, because S1's return needs about 5 us at slow, and a fixed replica current would have pushed dark columns the other way. The read now measures the column's own ramp in every read. The SC amplifier is zeroed twice, with 12 of the 16 C3 units parked at vref between the zeros, so the ramp is seen at a gain of -0.5 over 4D + 1 cycles before the transfer and at -2 over D after it, and it cancels in outr - outs. At slow the offset is now -0.72 mV at worst over both ranges and both off-pixel states, and the settle error -0.020 mV (clean-clone CI run, extracted core).

## S01 injection differed between the two zeros
The first leakage-cancelling build read -7.3 mV of dark offset at tt (schematic) with the first cut's S01 (1 um NMOS, 2 um PMOS). The step that S01's opening leaves at the SC output was +4.4 mV at the first zero and about +8.4 mV at the second. At the first zero only 4 C3 units sit on the integrator output and 12 on vref, and at the second all 16 sit on the integrator output. The opening kicks the integrator output through C3, OTA1 pulls it back after the summing node has been isolated, and that charge is stored with the gain of C3/C4. We confirmed the cause with park held high through both zeros, which made the two steps equal. S01 is now 0.5 um NMOS and 1 um PMOS with minimum dummies, and the dark offset at tt is -1.24 mV at worst (clean-clone CI run, extracted core).

## First read after a range change
A dark high-range read that follows a low-range read came out 3.5 mV below one that follows a high-range read at tt (schematic). The access transistor leaves the photodiode at a slightly different level in each range, because the bus's virtual ground recovers at a different speed when S1 falls. The first read after a range change takes that difference back. The offset bench now reads each range after a flush read in the same range. The effect is a one-read lag after a range change and is stated in the datasheet.

## Two sequencer images in one simulation
The settle bench first ran two copies of colamp_seq, each through its own d_cosim instance. ivlng runs one Icarus image a simulation, and the second instance came up with no ports. Both builds now sit in one image (colamp_seq_pair), compiled with the longer D as a parameter. The settle bench now replays both builds' recorded phases and runs no sequencer, so the pair is gone.

## Light pulses placed inside the previous read
The first timing placed the photodiode's light for read k after S1 of read k-1, but before SHS held. A 100 fC over-exposure then drained into the bus while the previous read was still sampling and moved its result by +2.9%. The light now starts two cycles after SHS holds and ends while S0 is still closed in the next read.

## Conversion gain of the extracted core
With 2.835 um MIM units the extracted core read 2.8 to 3.5% below 2Q/C on the design's capacitors (-3.15% at tt, clean-clone CI run before the trim). Extraction adds 0.34 fF across the plates of every C1 unit and 0.38 fF across every C2 unit, so the core held C1 = 25.70 fF and C1 + C2 = 103.04 fF at tt against the design's 25 and 100 fF. The read had first been taken against the netlist's own capacitance, which hid the error by holding the circuit to itself.

A bare cap_cmim PCell unit, drawn alone and extracted the same way, shows 0.188 fF between its own plates, and the tabs and wiring of the array add 0.151 fF per C1 unit and 0.191 fF per C2 unit. Whether the bare-unit part repeats the 40 aF/um edge term of the cap_cmim model is not settled. The kit's capacitor model file says beside cap_cmim that the plate parasitics come from extraction, which speaks for counting all of it. We therefore sized the trim for both readings:

- (a) all of the extracted coupling is real: the simulated read, which the read rows judge.
- (b) the bare-unit 0.188 fF is counted twice: the real capacitance is lower by that much a unit.

Every C1, C2 and dummy unit is now 2.795 um, and the extracted C1 and C1 + C2 are 25.01 and 100.28 fF at tt. With the read's own error against its netlist (-0.50% high, -0.26% low at tt), the read at tt is -0.54% under (a) and +0.98% under (b). Over the four corners the worst is -1.27% under (a) at fast and +1.53% under (b) at slow_cold, because about 1.6 fF of C1 (edge and coupling) does not follow the MIM area density. A side of 2.790 um would land (a) exactly but leave (b) at +1.3%, and 2.800 um would read -0.87% under (a) at tt. The figures are from `signoff extract` of the drawn core and the read bench at each corner (extracted core).

## Ratio of the drawn core
The first drawing read 0.33 to 0.49% of core ratio error. Cutting the bus-to-out wiring then raised it to 0.68 to 0.90%, because the C2 side carried more coupling per unit than C1 (a c2t track running over every unit's bottom-plate edge). Every active unit now leaves on the same two risers, the C2 tracks run outside the active row, and the core ratio is 0.09 to 0.19% over the four corners (core bench, extracted).

## Phase margin from the closed loop
OTA1's loops now sit inside one drawn cell, so the stab bench takes their loop gain as the return ratio from the closed loop, T = H/(1 - H) with H = v(bus)/v(vref). Against a Tian probe on the schematic of the same loops this reads 6 to 8 degrees high (tt and slow), because vref also reaches the bus through the input pair's gate capacitance and the shared tail. Every OTA1 loop keeps more than 30 degrees over the 55 degree row on either measure, so the bias is stated and not corrected.

## Drawing the core
The first drawings of the core failed DRC and LVS in a few places, each fixed in the layout script:

- The transistor function of the layout script passed the total width as the finger width to the PCell. It now passes w/ng.
- MIM tab centres at half of 2.835 um fell off the 5 nm grid and gave via errors. The tabs are centred at 1.42 um.
- The tail device's well enclosure, the pair's pSD spacing and three latch-up distances over 20 um from a well tie failed. The well was widened, one pSD now covers the whole pair, and two more ntap1 cells were placed.
- The core bench first read +4.0% of ratio error at fast with 5 ns row falls, because a fast fall splits the access transistor's channel charge differently at each output level. The bench now uses the 0.5 us fall that the row driver gives, and one flush transfer after S0 opens, because the photodiode level after a reset under S0 differs from its level after a transfer.

Magic books the whole metal area of a net onto a shorted dummy's empty terminal, so the extracted S0 dummies carry 2.29 um2 of junction area on the bus (as=2.29p) and 16.5 um2 on out, against 0.9 um2 of drawn bus diffusion. It adds a few fF and some junction leakage to the extracted bus, which the read cancels with the rest. It is left as it is.

## Model parameters from the wrong reference
The first fit of model_back (model bench, `signoff sim signoff/colamp.toml model --corner tt`, extracted core) took each signal swing of the SC amplifier against the dark read before it and gave a gain of 2.148 and a hold gain of 1.064 at tt. vref2 and with it the zero level of OTA2 still settle from power-up over the first reads (0.869 V in the flush read, 1.483 V in the dark read, 1.491 V after), so swings from two reads carried that drift. Each swing is now taken inside its own read, from just before the step to the end of the signal window (gain 1.996, hold gain 0.9996). The read's own output cancels the zero level, so only the fit was wrong.

## Sparse time points in the block decks
ngspice's default largest step is a fiftieth of the run, about 2.7 us in model_back, so a window that ended 25 ns before a step took its last value from a point after the step and read 1.414 V for 1.491 V. Both block decks now give a 20 ns largest step.

## Row-pulse residue from the initial photodiode level
The first integrator deck read the residue of a dark row pulse as -0.41 fC at tt, and the transfer gain as 22.2 fF for 25.7 fF. The photodiode started from its initial condition of 1.0 V while the bus sat at vref plus OTA1's offset, so the first pulse carried that difference. A first pulse now levels the photodiode with the bus, as a previous read would, and the dark pulse then leaves 0.001 fC.

## Read noise in the model's transfer record
The first transfer record of `make records` gave an end-point INL of 0.16% (low range) and 0.53% (high range), because each of its reads carried the model's read noise (1.34 mV sigma at tt). The transfer and leakage records now run the model with its noise set to zero, and read 0.008% and 0.005%. The noise record keeps the noise.

## Model offset from the back end alone
In the model bench at tt (`signoff sim signoff/colamp.toml model --corner tt`, extracted core) the model's dark output is +0.05 mV against -1.24 mV from the transistors, though its gain agrees within 0.1%. The offset comes from model_back, whose 100 ohm source holds the SC amplifier's input still. In a probe run at tt with a 10 kohm source, model_back's dark output moved from -0.02 mV to -2.3 mV, which points at S01's charge reaching OTA1's output through C3 at each zero, with 4 units on it at the first zero and 16 at the second. No block deck drives the SC amplifier from OTA1 itself, so the model carries no such term. The datasheet gives the offset from the offset bench and states the model's difference.

## SC amplifier swing at the fast, hot, low-supply crossing
At fast devices, 3.0 V and 85 C the off pixels leak 404 pA, and the settle bench read 5.61 mV against its 1 mV row (crossing run, extracted core). We first put this down to the read pixel's own leakage during the longer wait. A run with the second channel's light moved so that both pixels waited equally long before their transfers still read 5.62 mV, while a run with the off photodiodes at 1.0 V read -0.008 mV, so the cause was the column's ramp. The signal sample sits at vref2 - 2Q/C - 2 x (ramp over D), which at that leakage took the SC amplifier's output to 0.207 V at SHS with D and to 0.076 V with D + 4 us. There OTA2's output device leaves saturation, and the slope of the signal window fell from 4.01 to 3.59 times that of the pre-window. vref2 now sits 0.7 V above vref instead of 0.5 V (the four rppd legs of colamp_bias are 336 um long), and the same run now holds the signal sample at 0.379 V with D and 0.242 V with D + 4 us and reads 0.29 mV. In a probe run of OTA2 in unity feedback at slow_cold, slow, tt and the crossing, its error stays at its offset of 0.8 to 1.0 mV from 1.4 to 2.1 V of common mode, so the higher vref2 costs no input range. The first CI run after the change lost the noise, stab and model figures at slow_cold, because the S01 replica of the linearised benches sits at vref2 and its gate sweep, which ended at 2.3 V, no longer reached the subthreshold levels (2.38 to 2.41 V at slow_cold). The sweep now runs to 3.0 V.

## Noise operating point at the fast, hot crossing
At fast devices, 3.0 V and 85 C the noise bench gave no figure. Newton's method found no linear operating point at any subthreshold gate level, and ngspice's pseudo-transient fallback, started from the all-closed point before it, ended in NaN, which voids the run. The bench now solves a point with the supplies and the bias at zero before the first level, so the fallback starts from rest. It then reads 169.4 e- there (crossing run, extracted core), and the four corners' figures did not move.

## Black-sun flag lost in the simulator
The first colamp_sun held its flag in a cross-coupled NAND latch with 1 fF on each node. In the sundet bench at ngspice's default tolerances the latch turned over on its own at phase edges and at comparator edges: at slow_cold it lost a set flag when park fell, at fast it set itself in a read whose input stayed below the trip level, and some corners stopped with too small a timestep. The same deck with reltol=1e-4 or gear integration read correctly at every corner, and a run with 2 ns steps showed no drive that could flip it, so the simulator had settled a strong bistable pair on its other state within one step. Reordering the series stacks, so that park and the feedback inputs sit next to the outputs, and 10 fF on each latch node did not cure it. The flag is now a 20 fF node that the set and clear devices drive, with a keeper starved to 7.5 nA from vbpf, which needs 8 us to move it. With a first keeper of about 1 uA, a channel deck with 3 nA of continuous light on the read pixel still stopped with too small a timestep at tt when the comparator tripped. With the 7.5 nA keeper the same deck runs through its trips at the default tolerances and reads as it does with reltol=1e-4 (1.69 V at 1 nA, 2.58 V at 3 nA). The block bench still stopped at fast at the default tolerances, at the park edge that opens the clear of its fourth read, so sundet runs with gear integration and reltol=1e-4, and so did the channel decks with continuous light.

## Lag after a railed read
A 200 fC read rails OTA1 in the high range during its transfer, the bus leaves vref, and S1 closed on a photodiode 2 to 18 mV short of its level after a normal read. The next 10 fC read of the same pixel read 1.3% (fast) to 9.2% (slow_cold) high, up to 0.92 fC of lag. Every read now ends with a pixel reset: S0 closes for two cycles to bring OTA1 off its rail, then S1 pulses with the transfer's own length and slow fall with S0 open, so the photodiode is left by the same loop as after a transfer. In the lag bench at tt the photodiode after the reset sits at 0.99437 V after a read at ten times the full well and at 0.99443 V after a dark read (extracted core).

With Gear's method at the default reltol the 10 fC read after ten times the full well read 0.78 mV high at tt, against under 0.25 mV at the other corners. Its photodiode started the transfer at the same level as the reference read, and the difference arose in the transfer's S1 fall, where the row line's fall landed a few nanoseconds apart from read to read. At reltol 1e-4, which the channel benches now use (Timestep too small with the detector in the channel), the same read is 0.01 mV from the reference, so the 0.78 mV was the simulator's.

## The sun leaves a pixel
A pixel whose light stays on through its transfer goes on discharging after S1 falls, and with enough light it sits below 0 V again when its pixel reset begins, about 90 fC short of its level. The single reset pulse ran with S0 open, and OTA1 has about 50 fC of room on C1, so it railed and left the photodiode short, and the next read of that pixel carried the rest. In the lag bench, a 10 fC high-range read after a read lit with 1 pC over 33.75 us (about 30 nA, on until its reset began) read +34.3 mV at tt, +51.2 mV at slow, +19.3 mV at fast and +75.4 mV at slow_cold above the same read after a dark read (lag bench with the single-pass sequencer of 34028d7, scratch runs, extracted core). A sun that moves across the scene would leave a trail.

The pixel reset now takes two passes. In the bulk pass S1 pulses, as long as the transfer, while S0 is closed, so OTA1 in unity feedback supplies whatever the photodiode needs, and S0 opens three cycles after that pulse, once the row has fallen. The fine pass is the former reset pulse, with S0 open and the transfer's own length and fall. The read grew from 146 to 154 cycles. The same 10 fC read then sat at -0.055, -0.253, -0.458 and +0.211 mV from the reference (lag bench at 5b494dd, scratch runs, extracted core).

## Black sun
With continuous light on the read pixel the signed-off channel read 10 nA as -0.74 V (high range) and -1.04 V (low range) at tt, and the sun bench read 100 nA and 1 uA as 0 V in both ranges, because OTA1 railed before the first zero ended. colamp_sun now forces the read past full scale when the integrator output passes a trip level while park is high. With that alone the sun bench read 1.504 V at 3 nA against 1.687 V at 1 nA in the high range at tt, one point darker than a point with less light. At 3 nA the pixel saturates late in the pre-window and draws 9 fC there, below the trip level, and the reset sample falls with it while the clipped SC amplifier holds the signal sample at its floor. A pixel that saturates before its transfer always rails OTA1 in the high range, so the flag is now also set when OTA1 sits within about 0.7 V of vdd while SHS tracks. The 3 nA point then reads 2.575 V, forced, and no point reads darker (sun bench, tt, extracted core).

## Timestep too small with the detector in the channel
With colamp_sun in the channel the read and sun benches stopped at 4.46 us at tt with "Timestep too small" on vdd. At power-up vref2 and with it the trip taps rise over several microseconds, the comparator sees the integrator output above its reference in the first read and sets the flag, and its edges fell between time points that the trapezoidal rule could not resolve. Gear's method at the default reltol ran those two decks, but the first full sign-off run still lost ten runs the same way: three mismatch samples of each of ratio and offset at power-up, settle at fast during the supply ramp, and read, lag and sun at the transfers that rail OTA1. The same decks ran through with reltol 1e-4, so the channel benches now use Gear's method at reltol 1e-4 (benches/column.spice). It costs time: in a scratch run of the read bench at fast the detector took the run from 75 s to 137 s. The first read after power-up is a flush in every bench and may come out forced.

The stab bench lost its operating point at tt in the same run, with "Timestep too small" in ngspice's pseudo-transient fallback, after the integrator's units were trimmed. Each integrating phase now starts from a point with the supplies at zero, as the noise bench already did, and stab reads 81.4 to 98.6 degrees at tt.

## Sun bench stops at fast
In the clean-clone sign-off run the sun bench at fast stopped at 282.4 us with "Timestep too small", after an Icarus co-simulation time reversal at 256.1 us, at the transfer of the dark flush read that follows the 1 uA point of the high range. The crossing ff_slowpass (ff, 3.6 V, -20 C) stops at the same instant. At that transfer the photodiode sits deep below 0 V and S1 pulls it back to 1.0 V. Two attempts are recorded. Gear's method at reltol 1e-4, which cured the other stops of the detector, did not cure this one. Ending the 1 uA light one cycle before that read's pixel reset, so that the reset and not the low-range flush takes the photodiode back, stopped at the same instant in a scratch run at fast, so the light through the reset is not the trigger; the bench was left as it was. It was not fixed in the co-simulated bench. With the phases replayed and trtol 1 the sun bench runs at every corner (Timestep too small with the phases replayed), and the sun rows are met at fast.

## Timestep too small with the phases replayed
The first channel decks with recorded phases kept Gear's method at reltol 1e-4 and left trtol at ngspice's default of 7. They stopped where the co-simulated decks had run: sun at tt at 410.4 us with "Timestep too small" on vdd, in the pre-window of the low-range 3 nA read where the detector's comparator trips, and lag at fast at 0.345 us, in the supply ramp, where the level shifters resolve while the rail detector's railb and the comparator's trip node slew on their starved currents. supply at fast at the default method and tolerances stopped the same way at 0.317 us. A deck that holds an XSPICE device runs at trtol 1 ("Reducing trtol to 1 for xspice 'A' devices" in every co-simulated log), so the co-simulated decks had always run at trtol 1.

- trtol 1 with Gear's method at reltol 1e-4 ran every channel bench at every corner and every mismatch sample in a full sign-off run, and the sun bench at fast, which the co-simulated run had stopped at 282.4 us.
- trtol 7 with vddd ramped before vdd, vref and the bias passed the power-up at fast, but the lag bench there read -0.49 mV where trtol 3 read -0.01 mV, with the two references 0.003 mV apart. The over-exposed transfers, which the floor does not see, were resolved too coarsely, so trtol 7 was dropped and the supplies ramp together as before.
- trtol 3 ran sun at tt and fast and lag at fast, with sun within 1 mV of trtol 1 and the offset at tt within 0.15 mV (-1.09 against -1.24 mV). Side by side, the offset bench at tt took 0.815 times as long as at trtol 1 (104 s against 127 s). The channel decks run at trtol 3.
- In the first clean-clone run at trtol 3 every row was met, but the planted fault sun_detector_on_vref (the detector's input on vref) stopped the sun bench at slow at 0.696 us, in the supply ramp, so the fault could not be judged. At trtol 1 that fault had run and been caught at all four corners, so the sun bench alone went back to trtol 1.

## Detector at the default tolerances
At ngspice's default method and tolerances, with the phases replayed, the sun and offset benches stopped at fast at 0.317 us, in the supply ramp, with too small a timestep on vdd. In copies of the sun deck at fast with parts of colamp_sun taken out, the run passed the power-up without the starved keeper, and without the rail detector it stopped later, at 3.95 us, where the comparator trips on the rising taps. Without the keeper the whole run went on to 355.5 us, the transfer of the low-range 3 nA read, and stopped as the comparator's output fell. At that instant the node between the park and trip devices of the set stack stood at 4.76 V, above vdd, and the flag at -0.23 V. Both floated, pumped by the gate edges around them, and the keeper's own stack nodes floated the same way whenever its switches were off.

colamp_sun was redrawn with no node between series devices and no feedback:

- park and SHS hold the comparator's output and the rail detector's output at vdd through one PMOS each outside their windows, and each output drives its own PMOS set device on the flag.
- The flag is a 20 fF node with no keeper, set and cleared in every read. A bistable keeper turned the flag over within one time step (Black-sun flag lost in the simulator), and a starved one left floating nodes.
- The clear (S0 and park) and the force (flag and not park and not SHS) are transmission gates with a pull-down on each output.

With it the sun bench ran at the four corners at the default tolerances, in 106 s at fast and tt, and sundet at every corner and at the fast, hot, low-supply crossing, where it had lost its operating point at tt. The crossing ff_slowpass (ff, 3.6 V, -20 C) still stopped, at 259.6 us in the sun bench, as the comparator began to trip on the 100 nA read, with the level-shifter outputs and S0's gates ringing by 20 to 30 mV from one time point to the next. Copies with either detector path taken out stopped too (the rail path alone at 173.3 us, where the flag rose 0.54 V within one 43 ns step), and a copy with no detector ran on. The detector's logic had minimum devices, and a half-switched gate among them drew hundreds of microamperes, through the bench's 10 ohm supply resistance, at the iterates that ngspice tried. Every logic device of the detector is now 2 um long and 0.3 or 0.5 um wide, so that it draws a few microamperes at most, and the set devices are as weak. The sun bench then ran at ff_slowpass but stopped at fast at 259.6 us, where the comparator's output fell by 1.4 V and the flag rose by 1.7 V within one 37 ns step. The comparator's two high-gain nodes now carry 50 and 100 fF, the rail detector's output 10 fF and the flag 100 fF, so no node of the detector moves faster than about 10 V/us, and the sun bench ran at the four corners and at the three crossings.

The first sign-off run of that detector lost the stab bench at fast: its operating point failed in the low-range phase, with the singular-matrix warning on vtripl. The stab bench holds colamp_bias but no detector, so vtriph, the top of the 1 uA leg, had no load but its resistor, and the pseudo-transient fallback stopped with too small a timestep. vtriph got 0.5 pF, and the bench then ran at every corner (80.6 to 98.6 degrees at fast). The flag, which had no DC path but its off devices, also got a 7.5 nA sink, so that an operating point of a chip that holds the detector finds it at 0 V. Every channel deck dropped Gear's method and reltol 1e-4 but settle (Settle at the default tolerances).

## Settle at the default tolerances
With the detector redrawn, settle at the fast, hot, low-supply crossing (ff, 3.0 V, 85 C, bcs) read 1.02 mV at the default tolerances, against the settle row's 1 mV. The same deck read 0.57 mV at reltol 1e-4, 0.39 mV with Gear's method at reltol 1e-4 and trtol 3, and 0.49 mV at reltol 1e-5, so half a millivolt of the first figure was the simulator's. At the four corners the default tolerances read -0.02 (tt), -0.21 (slow), +0.01 (fast) and -0.03 mV (slow_cold). The settle bench keeps reltol 1e-4, which took 107 s at the crossing against 72 s at the default tolerances. At reltol 1e-4 the crossing then read 0.01 mV with vddd ramped first (Power-up with both supplies ramping) and 0.64 mV once the detector's comparator nodes carried their capacitors, so the figure there moves by more than half a millivolt with changes that do not touch the signal path, and stays within the row.

With the two-pass pixel reset the settle bench read -0.80 mV at tt, +0.25 mV at slow, -0.78 mV at fast and +0.60 mV at slow_cold at reltol 1e-4 (scratch runs at 5b494dd, extracted core), where it had read within 0.07 mV. The settling error is the difference of the two channels' transfers, and both photodiodes followed each other within 0.01 mV until the row's slow fall crossed the access transistor's threshold. There the transient took 50 ns steps, the default for a 50 ns print step, so the fall through turn-off took two or three time points, and the short channel's photodiode landed 0.21 mV below the long one's at tt. Where those points landed followed the step sequence of the whole run, which the reset's new edges had moved. Other settings scattered the same way at tt and fast: reltol 3e-5 read +0.03 and -0.47 mV at tt and slow and stopped at fast with too small a timestep in the row driver, reltol 1e-5 read +0.11 and +0.66 mV at tt and fast, chgtol 1e-16 read +0.70 and +0.23 mV, and Gear's method +0.40 mV at tt. A 20 ns largest step at reltol 1e-4 read +0.04, -0.04, +0.28 and +0.005 mV at tt, slow, fast and slow_cold, in 155 to 171 s against 131 s. The settle bench now steps 20 ns at most.

## Power-up with both supplies ramping
With every channel deck at the default tolerances, mismatch sample 7 of both the offset and the ratio bench at tt stopped at 0.178 us with too small a timestep on vdd, and without colamp_sun in the deck the same sample stopped at 0.378 us. vdd and vddd ramped together over the first microsecond, and at that point the level shifters' outputs sat between 0.1 and 0.5 V with vdd at 1.25 V, their cross-coupled pairs resolving while their inputs were still rising. The same deck ran on when stopped at 2 us instead of the read's end, so where it stopped followed the step sizes. The benches now ramp vddd in the first 0.5 us and vdd, vref and the bias current over the next microsecond, so each shifter's input is settled before its latch gets supply. The first read of every bench is a flush and starts its S0 at 0.375 us, so no measured read moved.

## Read noise over the stretch limit
The signed-off channel read 120.8 e- at slow (106.8 at tt) against the stretch row's 100 e-. The noise bench at slow on the schematic read 123.5 e-: the integrator and the rest of the spectrum 107.6, OTA2 31.8 and the two zeros' kT/C 50.7. Each step below is the noise bench at slow with every block on its schematic (`signoff sim signoff/colamp.toml noise --corner slow --schematic`), and the split inside the spectrum comes from the .noise contribution of each device, weighted by the read's samples in a scratch copy of the deck.

- OTA1's Miller capacitor went from 1.27 to 2.53 pF and its tail from 11 to 21 uA, by running vbp1 at 2 uA a finger, with the second stage kept at 16 uA on fingers of half the width. C3 and C4 went to 25 fF units. This read 99.0 e- (spectrum 87.5, OTA2 30.7, zeros 33.4), and the loop time constant at slow went from 0.33 to 0.38 us.
- The spectrum's split then showed the input pair at 63 e-, mostly flicker noise up to about 50 kHz, the vbp1 bias chain at 42 e-, the mirror at 35 e-, the column (bus leakage and access transistor) at 22 e- and the tail device at 7 e-. The bias noise reaches the bus through the tail current. With OTA1's tail gate filtered in a scratch copy it vanished, and with the second stage's gate filtered it did not move. The pair's two drains sit at different levels (the mirror's VGS on d1, XM6's VGS on o1), so a tail current step does not split evenly, and a mirror with a higher VGS (3u/8u) raised the bias share to 64 e-.
- colamp_bias now runs vbp1 from 4 uA into two diode fingers instead of 1 uA into one. The density, and so every OTA1 current, stays the same, and the noise voltage on vbp1 falls by the square root of 2.
- OTA2's Miller capacitor went from 1.27 to 2.53 pF. OTA2's own share fell from 30.7 to 24.5 e-, and the rest of the spectrum from 81.2 to 78.3 e-, because the slower SC loop band-limits OTA1's noise before the holds. tau2 is now 0.16 to 0.26 us over the four corners (stab bench), against 0.10 to 0.15 us before.

With these the noise bench read 89.0 e- at slow on the schematic. Tried and not kept: a pair with 1 um gates (108 e-, its gate capacitance raises the noise gain and the tail coupling), a mirror of 6u/8u (2.5 e- less, but it does not fit beside the pair in the drawn core), and 37.5 fF C3 and C4 units (1.9 e- less for half as much more load on OTA1). The supply rose from 62.7 to 77.1 uA at tt (supply bench, extracted core).

The slower OTA2 broke the leakage cancellation's lag trim. The bus bench (by hand, extracted core) read the high-range dark read at slow 5.6 mV off at 0.8 nA from another row, a slope of 7 mV/nA, where the channel had served 1.2 nA, because two cycles taken off the pre-window match 3 tau2 only for tau2 near 0.17 us. A 1.90 pF capacitor (tau2 0.12 to 0.20 us, 89.5 e- at slow) would have kept two cycles, but with it every channel deck at tt stopped at 1.455 us, in the power-up ramp, with too small a timestep on vdd while OTA1's tail and d1 moved. With 2.53 pF the same decks ran at all four corners. OTA2 keeps 2.53 pF, and LAG_TRIM is now three cycles, which matches 3 tau2 for 0.25 us. The read is 153 cycles long.

## Light ending in the pixel reset
The sunreset bench at fast stopped at 226.3 us at the default tolerances, with "Timestep too small" on vdd, in the read lit at 75 nA until its fine pass starts. The read had been forced past full scale, its photodiode sat at -0.42 V and pulled the bus to -0.31 V with OTA1 railed at vdd, and S0 had just closed at RESET_START and was bringing the bus back towards vref. A scratch copy of the run stopped at the same instant. Copies with Gear's method, or with reltol 1e-4, ran past it, and the bench now runs at reltol 1e-4. At tt the default tolerances and reltol 1e-4 differ by 3.4 mV on the 47 mV ghost after 100 nA ending as the fine pass starts, by at most 2 mV on every other ghost above 5 mV, and by less than 0.1 mV on the ghosts under 2 mV (sunreset bench at d35b19c and 1a25162, extracted core).

## OTA2's input capacitance from a copy
The noise bench measures the gate capacitance of OTA2's inverting input on a copy of colamp_ota. With the copy open-loop, its output and every pin held at OTA2's levels, it read 41 fF at 1 kHz and 95 fF from 300 kHz to 3 MHz, because below about 30 kHz the first stage's output swings by its full gain and pulls the pair's source node along. A copy on sources held at 0 V until after the noise run, to leave the bench's operating points alone, stopped the operating point at tt with a singular matrix on the copy's Miller node. The copy now sits in unity feedback through a voltage copy of its own output, as OTA2 does at a zero, with its input, bias and supply taken from OTA2's. It reads 96.2 fF at tt, flat within 0.3% from 10 kHz to 3 MHz, and the bench takes it at 1 MHz with 316 kHz and 3.16 MHz beside it.

## Time grid through the row's fall
The settle figure followed where the time points landed in the row's fall through the access transistor's turn-off (Settle at the default tolerances), and the offset bench stepped 50 ns through the same falls in every read, so every dark read carried the same scatter. The phase recorder now writes, for every S1 fall of a schedule (the transfer, the bulk pass and the fine pass), a train of trapezoids on a dummy node with a 1 Gohm load, whose corners every grid_step from the fall on are breakpoints that ngspice steps on. The offset and settle decks instantiate it for each recorded build and set grid_step, grid_shift and grid_span as .params, so `signoff sim signoff/colamp.toml settle --corner tt --at grid_step=5n,10n` sweeps the grid. In the settle bench at slow and slow_cold (scratch run at 566ed61 saving the row, 20 ns steps) the row ramps down at about 4.5 V/us, reaches the bus level 0.44 us after S1's phase edge and 0.1 V after 0.66 us, so the grid spans 0.6 us. In the raw files of offset and settle at tt every grid time of every fall (24 falls in offset, 9 in each settle channel) is a time point within 1e-19 s, where the offset run without the grid missed them by up to 22 ns.

`make convergence` ran settle and offset at the four corners on a 10 ns grid, a 5 ns grid and the 10 ns grid shifted by 5 ns, at 24d61d9, with the extracted integrator core, the other cells as schematics and no mismatch. Both benches stepped at most 50 ns away from the grid, settle at reltol 1e-4 and offset at the default tolerances. Figures in mV, ratio_err_pct in %:

| Corner | Figure | 10 ns grid | 5 ns grid | 10 ns grid shifted 5 ns | Spread |
|---|---|---|---|---|---|
| tt | settle.err_mv | +0.064 | +0.032 | +0.041 | 0.032 |
| tt | offset.offset_high_mv | -1.081 | -1.107 | -1.114 | 0.033 |
| tt | offset.offset_high_dark_mv | -1.100 | -1.112 | -1.126 | 0.026 |
| tt | offset.offset_low_dark_mv | -1.063 | -1.071 | -1.081 | 0.018 |
| tt | offset.offset_low_mv | -1.065 | -1.071 | -1.080 | 0.015 |
| tt | offset.ratio_err_pct | +0.149 | +0.149 | +0.147 | 0.002 |
| slow | settle.err_mv | -0.026 | -0.032 | -0.028 | 0.006 |
| slow | offset.offset_high_mv | -0.266 | -0.321 | -0.272 | 0.054 |
| slow | offset.offset_high_dark_mv | -0.236 | -0.288 | -0.238 | 0.052 |
| slow | offset.offset_low_dark_mv | -0.330 | -0.340 | -0.332 | 0.010 |
| slow | offset.offset_low_mv | -0.329 | -0.339 | -0.331 | 0.011 |
| slow | offset.ratio_err_pct | +0.084 | +0.085 | +0.084 | 0.001 |
| fast | settle.err_mv | +0.253 | +0.234 | +0.231 | 0.022 |
| fast | offset.offset_high_mv | -1.753 | -1.777 | -1.734 | 0.043 |
| fast | offset.offset_high_dark_mv | -1.745 | -1.764 | -1.728 | 0.036 |
| fast | offset.offset_low_dark_mv | -1.577 | -1.584 | -1.574 | 0.011 |
| fast | offset.offset_low_mv | -1.576 | -1.583 | -1.570 | 0.012 |
| fast | offset.ratio_err_pct | +0.178 | +0.179 | +0.180 | 0.001 |
| slow_cold | settle.err_mv | +0.022 | +0.024 | +0.040 | 0.018 |
| slow_cold | offset.offset_high_mv | -0.380 | -0.393 | -0.362 | 0.031 |
| slow_cold | offset.offset_high_dark_mv | -0.370 | -0.381 | -0.352 | 0.029 |
| slow_cold | offset.offset_low_dark_mv | -0.397 | -0.402 | -0.393 | 0.008 |
| slow_cold | offset.offset_low_mv | -0.398 | -0.401 | -0.393 | 0.008 |
| slow_cold | offset.ratio_err_pct | +0.140 | +0.140 | +0.140 | 0.000 |

Every figure stays within 0.1 mV over the three grids. The largest spread is 0.054 mV, the high-range offset at slow with the 5 ns grid against both 10 ns grids, and settle spreads 0.032 mV at most. The ratio moves by 0.002% at most. The default grid is therefore 10 ns. Away from the grid, settle at 20 ns steps against 50 ns moved by 0.001 to 0.020 mV at the four corners and offset at 20 ns against 50 ns by 0.046 mV at most and the ratio by 0.006%, so both benches step 50 ns at most elsewhere (scratch runs at 5d72464). Side by side at tt, the offset run took 59 s against 36 s before, with eight reads in place of six and the grid, and the settle run 131 s against 127 s with 20 ns steps and no grid.

The grid moved the figures themselves. At tt the high-range offsets read -1.08 and -1.10 mV against -1.25 and -1.29 mV at 50 ns steps without it (scratch run at e1228a1), and settle at fast reads +0.25 mV against +0.28 mV at 20 ns steps.

After the low-noise step (larger Miller capacitors in OTA1 and OTA2, 25 fF C3 and C4 units, LAG_TRIM at three cycles) `make convergence` ran again at bdebde1, in the same mix of extracted core and schematics. Every figure again stays within 0.1 mV over the three grids. The largest spread is 0.056 mV (high-range offset at slow), settle spreads 0.020 mV at most, and the ratio 0.004%.

| Corner | Figure | 10 ns grid | 5 ns grid | 10 ns grid shifted 5 ns | Spread |
|---|---|---|---|---|---|
| tt | settle.err_mv | -0.237 | -0.223 | -0.217 | 0.020 |
| tt | offset.offset_high_mv | -0.582 | -0.600 | -0.621 | 0.039 |
| tt | offset.offset_high_dark_mv | -0.553 | -0.579 | -0.604 | 0.051 |
| tt | offset.offset_low_dark_mv | -0.616 | -0.624 | -0.631 | 0.015 |
| tt | offset.offset_low_mv | -0.617 | -0.628 | -0.631 | 0.014 |
| tt | offset.ratio_err_pct | +0.115 | +0.116 | +0.119 | 0.004 |
| slow | settle.err_mv | -0.360 | -0.362 | -0.359 | 0.002 |
| slow | offset.offset_high_mv | -0.172 | -0.228 | -0.179 | 0.056 |
| slow | offset.offset_high_dark_mv | -0.108 | -0.156 | -0.114 | 0.048 |
| slow | offset.offset_low_dark_mv | -0.145 | -0.156 | -0.146 | 0.011 |
| slow | offset.offset_low_mv | -0.150 | -0.158 | -0.150 | 0.008 |
| slow | offset.ratio_err_pct | +0.009 | +0.009 | +0.009 | 0.000 |
| fast | settle.err_mv | -0.139 | -0.143 | -0.144 | 0.005 |
| fast | offset.offset_high_mv | -0.993 | -1.018 | -0.974 | 0.045 |
| fast | offset.offset_high_dark_mv | -0.966 | -0.987 | -0.946 | 0.041 |
| fast | offset.offset_low_dark_mv | -0.967 | -0.971 | -0.960 | 0.011 |
| fast | offset.offset_low_mv | -0.962 | -0.968 | -0.958 | 0.010 |
| fast | offset.ratio_err_pct | +0.166 | +0.166 | +0.165 | 0.001 |
| slow_cold | settle.err_mv | -0.417 | -0.425 | -0.414 | 0.010 |
| slow_cold | offset.offset_high_mv | -0.161 | -0.176 | -0.146 | 0.029 |
| slow_cold | offset.offset_high_dark_mv | -0.141 | -0.158 | -0.128 | 0.030 |
| slow_cold | offset.offset_low_dark_mv | -0.214 | -0.219 | -0.212 | 0.008 |
| slow_cold | offset.offset_low_mv | -0.213 | -0.220 | -0.212 | 0.008 |
| slow_cold | offset.ratio_err_pct | +0.112 | +0.113 | +0.113 | 0.000 |
