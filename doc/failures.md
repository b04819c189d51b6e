# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic runs at the corner named.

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

## Bus leakage at 85 C (open)
The 63 off pixels leak 13.4 pA at the slow corner (ss, 85 C). Over the 10.25 us between the reset and signal samples that is 0.14 fC, which reads as about 11 mV of offset in the high range, and the same ramp spoils the settle figure. The read sequence and the offset budget assumed about 2.5 pA. This stays open in signoff/pending. Notes for the fix:

- A shorter reset-to-signal interval helps the offset row only. The settle row compares outs 10 us after the transfer starts with its value 6.4 us later, so any leakage ramp above about 2 pA at slow fails it whatever the timing.
- A fixed cancellation current from a replica of the off pixels would meet both rows in the bench, which holds every pixel at the worst leakage state, but it would push the same error the other way in a dark column whose pixels sit near 1 V. A fix that measures the column's own leakage (during reset, through S0) does not have that flaw.
