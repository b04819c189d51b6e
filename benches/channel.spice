.include $ROOT/benches/pixel.spice
.include $ROOT/benches/seqdrv.spice
.include $ROOT/cells/colamp_integrator.spice
.include $ROOT/cells/colamp_scamp.spice
.include $ROOT/cells/colamp_channel.spice

* SUPPLIES AND REFERENCE
* The run starts from power-up: every supply ramps in 1 us and the transient uses uic, because
* at time zero the hold nodes float and the operating point fails at the fast corner.
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 10
VDDD vdddsrc 0 pwl(0 0 1u {vddd})
RDDD vdddsrc vddd 10
VREF vrefsrc 0 pwl(0 0 1u 1.0)
RREF vrefsrc vref 100
IBIAS vdd ibias pwl(0 0 1u 2u)
RBIAS vdd ibias 1G

* CLOCK AND CONTROL, 1.2 V
VCLK clksrc 0 pulse(0 {vddd} 125n 1n 1n 124n 250n)
RCLK clksrc clk 50
VRST rstsrc 0 pwl(0 0 200n 0 201n {vddd})
RRST rstsrc rst_n 50
VRUN runsrc 0 pwl(0 0 300n 0 301n {vddd})
RRUN runsrc run 50
RRANGE rangesrc range 50
RTRACK tracksrc track 50

* CHANNEL UNDER TEST
XSEQ clk rst_n run range track s0 s01 s1 shr shs mc vddd 0 colamp_seqdrv
XCH bus vref ibias s0 s01 s1 shr shs mc outr outs row vdd vddd 0 colamp_channel
XPIX bus row pd 0 colamp_pixelbus
.ic v(pd)=1.0
COUTR outr 0 5p
COUTS outs 0 5p
