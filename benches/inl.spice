wisp-colamp inl: six charges across the low range
.include $ROOT/benches/channel.spice

* READS: FLUSH, THEN 2.5 TO 47.5 fC IN 9 fC STEPS, ALL LOW RANGE
VRANGE rangesrc 0 {vddd}
VTRACK tracksrc 0 0
IPH pd 0 pwl(0 0 14u 0 14.01u 0.5n 19u 0.5n 19.01u 0
+ 38u 0 38.01u 2.3n 43u 2.3n 43.01u 0
+ 62u 0 62.01u 4.1n 67u 4.1n 67.01u 0
+ 86u 0 86.01u 5.9n 91u 5.9n 91.01u 0
+ 110u 0 110.01u 7.7n 115u 7.7n 115.01u 0
+ 134u 0 134.01u 9.5n 139u 9.5n 139.01u 0)

.param cunit={cap_carea*2.835*2.835 + 40e-18*4*2.835}
.csparam c1f={2*cunit}
.csparam c2f={6*cunit}

.control
save v(outr) v(outs) v(s0)
tran 10n 168.5u uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=2
meas tran fall3 when v(s0)=0.5 fall=3
meas tran fall4 when v(s0)=0.5 fall=4
meas tran fall5 when v(s0)=0.5 fall=5
meas tran fall6 when v(s0)=0.5 fall=6
meas tran fall7 when v(s0)=0.5 fall=7
let s1 = fall1 - 3u
let s2 = fall2 - 3u
let s3 = fall3 - 3u
let s4 = fall4 - 3u
let s5 = fall5 - 3u
let s6 = fall6 - 3u
let s7 = fall7 - 3u
echo "read_start_s = $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7" > inl.params
echo "read_range = 1 1 1 1 1 1 1" >> inl.params
echo "read_charge_c = 0 2.5e-15 11.5e-15 20.5e-15 29.5e-15 38.5e-15 47.5e-15" >> inl.params
echo "read_role = 0 1 1 1 1 1 1" >> inl.params
echo "c1_f = $&c1f" >> inl.params
echo "c2_f = $&c2f" >> inl.params
echo "window_start_s = 20e-6" >> inl.params
echo "window_stop_s = 23.5e-6" >> inl.params
echo "full_scale_v = 1.0" >> inl.params
write inl.raw v(outr) v(outs)
.endc
.end
