.include $ROOT/benches/column.spice
.include $ROOT/cells/colamp_channel.spice
.include $ROOT/benches/seqdrv.spice

* CLOCK AND CONTROL, 1.2 V
* range and track come from the deck's schedule, through its recording in build/phases/BENCH.spice.
VCLK clksrc 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clksrc clk 50
VRST rstsrc 0 pwl(0 0 200n 0 201n {vddd})
RRST rstsrc rst_n 50
VRUN runsrc 0 pwl(0 0 300n 0 301n {vddd})
RRUN runsrc run 50
XIN rangesrc tracksrc 0 colamp_inputs
RRANGE rangesrc range 50
RTRACK tracksrc track 50

* SEQUENCER IN ICARUS
XSEQ clk rst_n run range track s0 s01 s1 shr shs mc park vddd 0 colamp_seqdrv

* RECORDED PHASES
* The same schedule's recording on nodes of its own, to compare with the live phases.
XREC rec_s0 rec_s01 rec_s1 rec_shr rec_shs rec_mc rec_park 0 colamp_phases
