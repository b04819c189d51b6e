wisp-colamp ratio: gain of each range from two charges
.include $ROOT/benches/channel.spice

* READS: FLUSH, HIGH 3 fC AND 10 fC, LOW 12 fC AND 40 fC
VRANGE rangesrc 0 pwl(0 0 60u 0 60.01u {vddd})
VTRACK tracksrc 0 0
IPH pd 0 pwl(0 0 14u 0 14.01u 0.6n 19u 0.6n 19.01u 0
+ 38u 0 38.01u 2n 43u 2n 43.01u 0
+ 62u 0 62.01u 2.4n 67u 2.4n 67.01u 0
+ 86u 0 86.01u 8n 91u 8n 91.01u 0)

.param cunit={cap_carea*2.835*2.835 + 40e-18*4*2.835}
.csparam c1f={2*cunit}
.csparam c2f={6*cunit}

.control
save v(outr) v(outs) v(s0)
tran 10n 120.5u uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=2
meas tran fall3 when v(s0)=0.5 fall=3
meas tran fall4 when v(s0)=0.5 fall=4
meas tran fall5 when v(s0)=0.5 fall=5
let start1 = fall1 - 3u
let start2 = fall2 - 3u
let start3 = fall3 - 3u
let start4 = fall4 - 3u
let start5 = fall5 - 3u
echo "read_start_s = $&start1 $&start2 $&start3 $&start4 $&start5" > ratio.params
echo "read_range = 0 0 0 1 1" >> ratio.params
echo "read_charge_c = 0 3e-15 10e-15 12e-15 40e-15" >> ratio.params
echo "read_role = 0 1 1 1 1" >> ratio.params
echo "c1_f = $&c1f" >> ratio.params
echo "c2_f = $&c2f" >> ratio.params
echo "window_start_s = 20e-6" >> ratio.params
echo "window_stop_s = 23.5e-6" >> ratio.params
write ratio.raw v(outr) v(outs)
.endc
.end
