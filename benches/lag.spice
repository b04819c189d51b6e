wisp-colamp lag: a small high-range read after over-exposed reads of the same pixel
.include $ROOT/build/phases/lag.spice
.include $ROOT/benches/channel.spice

* READS
* The reads after an over-exposed read must match the references, which follow dark reads. A read
* with through set keeps its light on until its own pixel reset begins, instead of until S0 opens.
.func lightend(k, through) {through > 0.5 ? tfirst + k*tread + seq_reset_start*tclk : lightoff(k)}
.func lightlevel(k, charge, through) {charge/(lightend(k, through) - lighton(k))}
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(2)} 0 {lighton(2)+10n} {lightlevel(2, sched_charge_c_2, sched_through_2)} {lightend(2, sched_through_2)} {lightlevel(2, sched_charge_c_2, sched_through_2)} {lightend(2, sched_through_2)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {lightlevel(4, sched_charge_c_4, sched_through_4)} {lightend(4, sched_through_4)} {lightlevel(4, sched_charge_c_4, sched_through_4)} {lightend(4, sched_through_4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {lightlevel(5, sched_charge_c_5, sched_through_5)} {lightend(5, sched_through_5)} {lightlevel(5, sched_charge_c_5, sched_through_5)} {lightend(5, sched_through_5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {lightlevel(6, sched_charge_c_6, sched_through_6)} {lightend(6, sched_through_6)} {lightlevel(6, sched_charge_c_6, sched_through_6)} {lightend(6, sched_through_6)+10n} 0
+ {lighton(7)} 0 {lighton(7)+10n} {lightlevel(7, sched_charge_c_7, sched_through_7)} {lightend(7, sched_through_7)} {lightlevel(7, sched_charge_c_7, sched_through_7)} {lightend(7, sched_through_7)+10n} 0
+ {lighton(8)} 0 {lighton(8)+10n} {lightlevel(8, sched_charge_c_8, sched_through_8)} {lightend(8, sched_through_8)} {lightlevel(8, sched_charge_c_8, sched_through_8)} {lightend(8, sched_through_8)+10n} 0
+ {lighton(9)} 0 {lighton(9)+10n} {lightlevel(9, sched_charge_c_9, sched_through_9)} {lightend(9, sched_through_9)} {lightlevel(9, sched_charge_c_9, sched_through_9)} {lightend(9, sched_through_9)+10n} 0
+ {lighton(10)} 0 {lighton(10)+10n} {lightlevel(10, sched_charge_c_10, sched_through_10)} {lightend(10, sched_through_10)} {lightlevel(10, sched_charge_c_10, sched_through_10)} {lightend(10, sched_through_10)+10n} 0)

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
meas tran fall10 when v(s0)=0.5 fall=19
meas tran fall11 when v(s0)=0.5 fall=21
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9 $&fall10 $&fall11" > lag.params
echo "tclk_s = $&tclks" >> lag.params
echo "c1_f = $&c1f" >> lag.params
echo "c2_f = $&c2f" >> lag.params
write lag.raw v(outr) v(outs)
.endc
.end
