wisp-colamp offset: dark reads in each range and both states of the off pixels, and a charged read in each range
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
+ {lighton(5)} {vdark*sched_state_4} {lighton(5)+1u} {vdark*sched_state_5}
+ {lighton(6)} {vdark*sched_state_5} {lighton(6)+1u} {vdark*sched_state_6}
+ {lighton(7)} {vdark*sched_state_6} {lighton(7)+1u} {vdark*sched_state_7})
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse} {lightoff(1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {sched_charge_c_2/tpulse} {lightoff(2)} {sched_charge_c_2/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {sched_charge_c_3/tpulse} {lightoff(3)} {sched_charge_c_3/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {sched_charge_c_4/tpulse} {lightoff(4)} {sched_charge_c_4/tpulse} {lightoff(4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {sched_charge_c_5/tpulse} {lightoff(5)} {sched_charge_c_5/tpulse} {lightoff(5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {sched_charge_c_6/tpulse} {lightoff(6)} {sched_charge_c_6/tpulse} {lightoff(6)+10n} 0
+ {lighton(7)} 0 {lighton(7)+10n} {sched_charge_c_7/tpulse} {lightoff(7)} {sched_charge_c_7/tpulse} {lightoff(7)+10n} 0)

* TIME STEPS
* Time points are forced every grid_step over 0.6 us after every S1 fall, through the row's turn-off.
* At the four corners a 5 ns grid or the 10 ns grid shifted by 5 ns moved the dark reads by 0.056 mV
* and the ratio by 0.004% at most, and 20 ns steps elsewhere against 50 ns the dark reads by
* 0.046 mV, so the grid is 10 ns and the transient steps 50 ns at most elsewhere (Design failures,
* Time grid through the row's fall).
.param grid_step = 10n
.param grid_shift = 0
.param grid_span = 600n
.param tran_step = 50n
XGRID 0 colamp_grid

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}
.csparam s1delay={(seq_s1_start-seq_s0_end)*tclk}
.csparam stepmax={tran_step}

.control
save v(outr) v(outs) v(s0) v(xch.intout)
tran $&stepmax $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
meas tran fall6 when v(s0)=0.5 fall=11
meas tran fall7 when v(s0)=0.5 fall=13
meas tran fall8 when v(s0)=0.5 fall=15

* access transistor channel charge: integrator step when S1 rises in the first dark read
let before = fall2 + s1delay - 0.3u
let during = fall2 + s1delay + 0.8u
meas tran intbefore find v(xch.intout) at=$&before
meas tran intduring find v(xch.intout) at=$&during
let chargefc = (intduring - intbefore)*c1f*1e15
echo "s1_charge_fc = $&chargefc"

echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8" > offset.params
echo "tclk_s = $&tclks" >> offset.params
echo "c1_f = $&c1f" >> offset.params
echo "c2_f = $&c2f" >> offset.params
write offset.raw v(outr) v(outs)
.endc
.end
