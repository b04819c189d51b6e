wisp-colamp model_channel: high-range gain of the whole channel for the model's comparison
.include $ROOT/build/phases/model_channel.spice
.include $ROOT/benches/channel.spice

* READS
* The off photodiodes sit at 0 V, the state with the most leakage.
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(2)} 0 {lighton(2)+10n} {sched_charge_c_2/tpulse} {lightoff(2)} {sched_charge_c_2/tpulse} {lightoff(2)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam mimarea={cap_carea}
.csparam tstop={tfirst+sched_reads*tread}

.control
save v(outr) v(outs) v(s0)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
echo "s0_fall_s = $&fall1 $&fall2 $&fall3" > model_channel.params
echo "tclk_s = $&tclks" >> model_channel.params
echo "c1_f = $&c1f" >> model_channel.params
echo "c2_f = $&c2f" >> model_channel.params
echo "mim_area_f_per_um2 = $&mimarea" >> model_channel.params
echo "mim_edge_f_per_um = 40e-18" >> model_channel.params
write model_channel.raw v(outr) v(outs)
.endc
.end
