wisp-colamp offset: dark reads in each range and both states of the off pixels
.include $ROOT/build/phases/offset.spice
.include $ROOT/benches/channel.spice

* READS
* The off photodiodes take the state of the read in the schedule after SHS holds in the read before,
* and S0 clears their kick.
.param vdark = 1.0
VOFFPD offpd 0 pwl(0 0
+ {lighton(1)} {vdark*sched_state_0} {lighton(1)+1u} {vdark*sched_state_1}
+ {lighton(2)} {vdark*sched_state_1} {lighton(2)+1u} {vdark*sched_state_2}
+ {lighton(3)} {vdark*sched_state_2} {lighton(3)+1u} {vdark*sched_state_3}
+ {lighton(4)} {vdark*sched_state_3} {lighton(4)+1u} {vdark*sched_state_4}
+ {lighton(5)} {vdark*sched_state_4} {lighton(5)+1u} {vdark*sched_state_5})
IPH pd 0 0

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}
.csparam s1delay={(seq_s1_start-seq_s0_end)*tclk}

.control
save v(outr) v(outs) v(s0) v(xch.intout)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
meas tran fall6 when v(s0)=0.5 fall=11

* access transistor channel charge: integrator step when S1 rises in the first dark read
let before = fall2 + s1delay - 0.3u
let during = fall2 + s1delay + 0.8u
meas tran intbefore find v(xch.intout) at=$&before
meas tran intduring find v(xch.intout) at=$&during
let chargefc = (intduring - intbefore)*c1f*1e15
echo "s1_charge_fc = $&chargefc"

echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6" > offset.params
echo "tclk_s = $&tclks" >> offset.params
echo "c1_f = $&c1f" >> offset.params
echo "c2_f = $&c2f" >> offset.params
write offset.raw v(outr) v(outs)
.endc
.end
