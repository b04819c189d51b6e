.include $ROOT/benches/pixel.spice
.include $ROOT/benches/clock.spice
.include $ROOT/build/seq/timing.spice
.include $ROOT/cells/colamp_integrator.spice
.include $ROOT/cells/colamp_scamp.spice

* SUPPLIES AND REFERENCE
* The run starts from power-up and the transient uses uic, because at time zero the hold nodes float
* and the operating point fails at the fast corner. vddd ramps first, so the level shifters' inputs
* are defined before vdd, vref and the bias ramp in the next microsecond (Design failures, Power-up
* with both supplies ramping).
VDD vddsrc 0 pwl(0 0 0.5u 0 1.5u {vdd})
RDD vddsrc vdd 10
VDDD vdddsrc 0 pwl(0 0 0.5u {vddd})
RDDD vdddsrc vddd 10
VREF vrefsrc 0 pwl(0 0 0.5u 0 1.5u 1.0)
RREF vrefsrc vref 100
IBIAS vdd ibias pwl(0 0 0.5u 0 1.5u 2u)
RBIAS vdd ibias 1G

* CHANNEL UNDER TEST
* The deck that includes this file brings colamp_channel, so the supply bench can bring its own copy.
XCH bus vref ibias s0 s01 s1 shr shs mc park outr outs row vdd vddd 0 colamp_channel
XPIX bus row pd offpd 0 colamp_column
.ic v(pd)=1.0
COUTR outr 0 5p
COUTS outs 0 5p

* READ TIMES
* S0 falls twice a read, at S0_END and at the end of the pixel reset's S0 pulse, so the benches
* take the S0_END of read k from S0's fall number 2k + 1.
* Read k starts at the first clock edge with run high plus k read lengths. The light for read k
* falls on the photodiode from just after the pixel reset of read k-1 until S0 is about to open in
* read k, as a frame's exposure starts in the sensor, so it is collected before read k and a pixel
* past full well drains into the bus while S0 is closed.
.param tfirst = {1.5*tclk}
.param tread = {(seq_last+1)*tclk}
.param tlight = {(seq_reset_s1_end+2)*tclk}
.param tpulse = {(seq_last+1-seq_reset_s1_end-2+seq_s0_end-2)*tclk}
.func lighton(k) {tfirst + (k-1)*tread + tlight}
.func lightoff(k) {tfirst + (k-1)*tread + tlight + tpulse}

* DESIGN CAPACITANCE
* The read is held to 2Q/C on the design's C1 = 25 fF and C1 + C2 = 100 fF at the typical MIM
* density of 1.5 fF/um2, scaled by the corner's density.
.param c1design = {25e-15*cap_carea/1.5e-15}
.param c2design = {75e-15*cap_carea/1.5e-15}
