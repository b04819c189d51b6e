wisp-colamp offset: dark reads in each range and both states of the off pixels
.include $ROOT/benches/channel.spice

* READS
* 0 flush, 1 and 2 dark in the high range, 3 flush, 4 and 5 dark in the low range. The off photodiodes
* sit at 0 V (most leakage) for reads 1 and 5 and at 1.0 V (a dark column, junction leakage only) for
* reads 2 and 4. They move after SHS holds in the read before, and S0 clears their kick. Each range
* has its own flush, because the first read after a range change takes back the small difference
* in the level that the two ranges leave on the photodiode.
VRANGE rangesrc 0 pwl(0 0 {tfirst+2.5*tread} 0 {tfirst+2.5*tread+10n} {vddd})
VTRACK tracksrc 0 0
VOFFPD offpd 0 pwl(0 0 {lighton(2)} 0 {lighton(2)+1u} 1.0 {lighton(5)} 1.0 {lighton(5)+1u} 0)
IPH pd 0 0

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+6*tread}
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
echo "read_range = 0 0 0 1 1 1" >> offset.params
echo "read_charge_c = 0 0 0 0 0 0" >> offset.params
echo "read_role = 0 1 1 0 1 1" >> offset.params
echo "read_state = 0 0 1 1 1 0" >> offset.params
echo "c1_f = $&c1f" >> offset.params
echo "c2_f = $&c2f" >> offset.params
write offset.raw v(outr) v(outs)
.endc
.end
