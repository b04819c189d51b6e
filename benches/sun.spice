wisp-colamp sun: continuous light on the read pixel from 0.1 nA to 1 uA in both ranges
.include $ROOT/build/phases/sun.spice
.include $ROOT/benches/channel.spice

* READS
* Each read takes its light from just after the pixel reset of the read before to just after its own,
* so the light is on through the whole read, its pixel reset included.
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} {sched_light_a_0} {lighton(1)+10n} {sched_light_a_1}
+ {lighton(2)} {sched_light_a_1} {lighton(2)+10n} {sched_light_a_2}
+ {lighton(3)} {sched_light_a_2} {lighton(3)+10n} {sched_light_a_3}
+ {lighton(4)} {sched_light_a_3} {lighton(4)+10n} {sched_light_a_4}
+ {lighton(5)} {sched_light_a_4} {lighton(5)+10n} {sched_light_a_5}
+ {lighton(6)} {sched_light_a_5} {lighton(6)+10n} {sched_light_a_6}
+ {lighton(7)} {sched_light_a_6} {lighton(7)+10n} {sched_light_a_7}
+ {lighton(8)} {sched_light_a_7} {lighton(8)+10n} {sched_light_a_8}
+ {lighton(9)} {sched_light_a_8} {lighton(9)+10n} {sched_light_a_9}
+ {lighton(10)} {sched_light_a_9} {lighton(10)+10n} {sched_light_a_10}
+ {lighton(11)} {sched_light_a_10} {lighton(11)+10n} {sched_light_a_11}
+ {lighton(12)} {sched_light_a_11} {lighton(12)+10n} {sched_light_a_12}
+ {lighton(13)} {sched_light_a_12} {lighton(13)+10n} {sched_light_a_13}
+ {lighton(14)} {sched_light_a_13} {lighton(14)+10n} {sched_light_a_14}
+ {lighton(15)} {sched_light_a_14} {lighton(15)+10n} {sched_light_a_15}
+ {lighton(16)} {sched_light_a_15} {lighton(16)+10n} {sched_light_a_16}
+ {lighton(17)} {sched_light_a_16} {lighton(17)+10n} {sched_light_a_17}
+ {lighton(18)} {sched_light_a_17} {lighton(18)+10n} 0)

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
meas tran fall12 when v(s0)=0.5 fall=23
meas tran fall13 when v(s0)=0.5 fall=25
meas tran fall14 when v(s0)=0.5 fall=27
meas tran fall15 when v(s0)=0.5 fall=29
meas tran fall16 when v(s0)=0.5 fall=31
meas tran fall17 when v(s0)=0.5 fall=33
meas tran fall18 when v(s0)=0.5 fall=35
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9 $&fall10 $&fall11 $&fall12 $&fall13 $&fall14 $&fall15 $&fall16 $&fall17 $&fall18" > sun.params
echo "tclk_s = $&tclks" >> sun.params
echo "c1_f = $&c1f" >> sun.params
echo "c2_f = $&c2f" >> sun.params
write sun.raw v(outr) v(outs)
.endc
.end
