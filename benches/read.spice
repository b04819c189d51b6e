wisp-colamp read: one pixel in each range against 2Q/C, then over-exposed pixels
.include $ROOT/build/phases/read.spice
.include $ROOT/benches/live.spice

* READS
* The sequencer runs live in Icarus here, and the schedule's recording runs beside it on its own
* nodes, so that the edges of the other channel benches can be held to the live ones.
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse} {lightoff(1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {sched_charge_c_2/tpulse} {lightoff(2)} {sched_charge_c_2/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {sched_charge_c_3/tpulse} {lightoff(3)} {sched_charge_c_3/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {sched_charge_c_4/tpulse} {lightoff(4)} {sched_charge_c_4/tpulse} {lightoff(4)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam mimarea={cap_carea}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}

.control
save v(outr) v(outs) v(s0) v(s01) v(s1) v(shr) v(shs) v(park) v(xch.intout) v(xch.scout) v(xch.holdr) v(xch.holds)
+ v(xseq.s0_q) v(xseq.s01_q) v(xseq.s1_q) v(xseq.shr_q) v(xseq.shs_q) v(xseq.mc_q) v(xseq.park_q)
+ v(rec_s0) v(rec_s01) v(rec_s1) v(rec_shr) v(rec_shs) v(rec_mc) v(rec_park)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5" > read.params
echo "tclk_s = $&tclks" >> read.params
echo "c1_f = $&c1f" >> read.params
echo "c2_f = $&c2f" >> read.params
echo "mim_area_f_per_um2 = $&mimarea" >> read.params
echo "mim_edge_f_per_um = 40e-18" >> read.params
write read.raw v(outr) v(outs) v(s0) v(s01) v(s1) v(shr) v(shs) v(park) v(xch.intout) v(xch.scout) v(xch.holdr) v(xch.holds)
+ v(xseq.s0_q) v(xseq.s01_q) v(xseq.s1_q) v(xseq.shr_q) v(xseq.shs_q) v(xseq.mc_q) v(xseq.park_q)
+ v(rec_s0) v(rec_s01) v(rec_s1) v(rec_shr) v(rec_shs) v(rec_mc) v(rec_park)
.endc
.end
