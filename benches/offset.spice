wisp-colamp offset: dark reads in each range after autozero and CDS
.include $ROOT/benches/channel.spice

* READS: FLUSH, DARK HIGH RANGE, DARK LOW RANGE
VRANGE rangesrc 0 pwl(0 0 36u 0 36.01u {vddd})
VTRACK tracksrc 0 0
IPH pd 0 0

.param cunit={cap_carea*2.835*2.835 + 40e-18*4*2.835}
.csparam c1f={2*cunit}
.csparam c2f={6*cunit}

.control
save v(outr) v(outs) v(s0) v(xch.intout)
tran 10n 72.5u uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=2
meas tran fall3 when v(s0)=0.5 fall=3
let start1 = fall1 - 3u
let start2 = fall2 - 3u
let start3 = fall3 - 3u

* access transistor channel charge: integrator step when S1 rises in the dark high-range read
let before = start2 + 7.4u
let during = start2 + 10u
meas tran intbefore find v(xch.intout) at=$&before
meas tran intduring find v(xch.intout) at=$&during
let chargefc = (intduring - intbefore)*c1f*1e15
echo "s1_charge_fc = $&chargefc"
echo "read_start_s = $&start1 $&start2 $&start3" > offset.params
echo "read_range = 0 0 1" >> offset.params
echo "read_charge_c = 0 0 0" >> offset.params
echo "read_role = 0 1 1" >> offset.params
echo "c1_f = $&c1f" >> offset.params
echo "c2_f = $&c2f" >> offset.params
echo "window_start_s = 20e-6" >> offset.params
echo "window_stop_s = 23.5e-6" >> offset.params
write offset.raw v(outr) v(outs)
.endc
.end
