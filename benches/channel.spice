.include $ROOT/benches/column.spice
.include $ROOT/cells/colamp_channel.spice
.include $ROOT/benches/phasebuf.spice

* RECORDED PHASES
* Every deck that includes this file first includes its own recording, build/phases/BENCH.spice,
* which the build makes from the deck's schedule.
XPH s0_q s01_q s1_q shr_q shs_q mc_q park_q 0 colamp_phases
XBUF s0_q s01_q s1_q shr_q shs_q mc_q park_q s0 s01 s1 shr shs mc park vddd 0 colamp_phasebuf
