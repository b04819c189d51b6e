wisp-colamp read: one pixel in each range against 2Q/C
.include $ROOT/benches/channel.spice

* READS: FLUSH, HIGH RANGE 10 fC, LOW RANGE 40 fC
* The range input changes in the middle of the second read, so the low range must wait for the third.
VRANGE rangesrc 0 pwl(0 0 36u 0 36.01u {vddd})
VTRACK tracksrc 0 0
IPH pd 0 pwl(0 0 14u 0 14.01u 2n 19u 2n 19.01u 0 38u 0 38.01u 8n 43u 8n 43.01u 0)

.param cunit={cap_carea*2.835*2.835 + 40e-18*4*2.835}
.csparam c1f={2*cunit}
.csparam c2f={6*cunit}

.control
save v(outr) v(outs) v(s0)
tran 10n 72.5u uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=2
meas tran fall3 when v(s0)=0.5 fall=3
let start1 = fall1 - 3u
let start2 = fall2 - 3u
let start3 = fall3 - 3u
echo "read_start_s = $&start1 $&start2 $&start3" > read.params
echo "read_range = 0 0 1" >> read.params
echo "read_charge_c = 0 10e-15 40e-15" >> read.params
echo "read_role = 0 1 1" >> read.params
echo "c1_f = $&c1f" >> read.params
echo "c2_f = $&c2f" >> read.params
echo "window_start_s = 20e-6" >> read.params
echo "window_stop_s = 23.5e-6" >> read.params
write read.raw v(outr) v(outs)
.endc
.end
