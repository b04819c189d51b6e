wisp-colamp lag: a small high-range read after over-exposed reads of the same pixel
.include $ROOT/build/phases/lag.spice
.include $ROOT/benches/channel.spice

* READS
* The reads after an over-exposed read must match the references, which follow dark reads.
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(2)} 0 {lighton(2)+10n} {sched_charge_c_2/tpulse} {lightoff(2)} {sched_charge_c_2/tpulse} {lightoff(2)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {sched_charge_c_4/tpulse} {lightoff(4)} {sched_charge_c_4/tpulse} {lightoff(4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {sched_charge_c_5/tpulse} {lightoff(5)} {sched_charge_c_5/tpulse} {lightoff(5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {sched_charge_c_6/tpulse} {lightoff(6)} {sched_charge_c_6/tpulse} {lightoff(6)+10n} 0
+ {lighton(7)} 0 {lighton(7)+10n} {sched_charge_c_7/tpulse} {lightoff(7)} {sched_charge_c_7/tpulse} {lightoff(7)+10n} 0
+ {lighton(8)} 0 {lighton(8)+10n} {sched_charge_c_8/tpulse} {lightoff(8)} {sched_charge_c_8/tpulse} {lightoff(8)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}

.control
save v(outr) v(outs) v(s0)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
meas tran fall6 when v(s0)=0.5 fall=11
meas tran fall7 when v(s0)=0.5 fall=13
meas tran fall8 when v(s0)=0.5 fall=15
meas tran fall9 when v(s0)=0.5 fall=17
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9" > lag.params
echo "tclk_s = $&tclks" >> lag.params
echo "c1_f = $&c1f" >> lag.params
echo "c2_f = $&c2f" >> lag.params
write lag.raw v(outr) v(outs)
.endc
.end
