wisp-colamp offset: dark reads in each range and both states of the off pixels
.include $ROOT/benches/channel.spice

* READS
* 0 flush, then dark reads: 1 high and 2 low range with the off photodiodes at 0 V (most leakage),
* 3 low and 4 high range with them at 1.0 V (a dark column, junction leakage only). The off
* photodiodes move after SHS holds in read 2, and S0 clears the kick at the start of read 3.
VRANGE rangesrc 0 pwl(0 0 {tfirst+1.5*tread} 0 {tfirst+1.5*tread+10n} {vddd}
+ {tfirst+3.5*tread} {vddd} {tfirst+3.5*tread+10n} 0)
VTRACK tracksrc 0 0
VOFFPD offpd 0 pwl(0 0 {lighton(3)} 0 {lighton(3)+1u} 1.0)
IPH pd 0 0

.param cunit={cap_carea*2.835*2.835 + 40e-18*4*2.835}
.csparam c1f={2*cunit}
.csparam c2f={6*cunit}
.csparam tclks={tclk}
.csparam tstop={tfirst+5*tread}
.csparam s1delay={(seq_s1_start-seq_s0_end)*tclk}

.control
save v(outr) v(outs) v(s0) v(xch.intout)
tran 10n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=2
meas tran fall3 when v(s0)=0.5 fall=3
meas tran fall4 when v(s0)=0.5 fall=4
meas tran fall5 when v(s0)=0.5 fall=5

* access transistor channel charge: integrator step when S1 rises in the first dark high-range read
let before = fall2 + s1delay - 0.3u
let during = fall2 + s1delay + 0.8u
meas tran intbefore find v(xch.intout) at=$&before
meas tran intduring find v(xch.intout) at=$&during
let chargefc = (intduring - intbefore)*c1f*1e15
echo "s1_charge_fc = $&chargefc"

echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5" > offset.params
echo "tclk_s = $&tclks" >> offset.params
echo "read_range = 0 0 1 1 0" >> offset.params
echo "read_charge_c = 0 0 0 0 0" >> offset.params
echo "read_role = 0 1 1 1 1" >> offset.params
echo "read_state = 0 0 0 1 1" >> offset.params
echo "c1_f = $&c1f" >> offset.params
echo "c2_f = $&c2f" >> offset.params
write offset.raw v(outr) v(outs)
.endc
.end
