wisp-colamp sun: continuous light on the read pixel from 0.1 nA to 1 uA in both ranges
.include $ROOT/benches/channel.spice

* READS
* 0 flush, 1 to 6 high range, 7 flush, 8 to 13 low range. Each read takes its light from just after
* the pixel reset of the read before to just after its own, so the light is on through the whole
* read, its pixel reset included. The light rises from read to read within a range, and the dark
* flush resets the photodiode before the low range. The range input changes in the middle of read 6.
VRANGE rangesrc 0 pwl(0 0 {tfirst+6.5*tread} 0 {tfirst+6.5*tread+10n} {vddd})
VTRACK tracksrc 0 0
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} 0.1n {lighton(2)} 0.1n {lighton(2)+10n} 1n
+ {lighton(3)} 1n {lighton(3)+10n} 3n {lighton(4)} 3n {lighton(4)+10n} 10n
+ {lighton(5)} 10n {lighton(5)+10n} 100n {lighton(6)} 100n {lighton(6)+10n} 1u
+ {lighton(7)} 1u {lighton(7)+10n} 0
+ {lighton(8)} 0 {lighton(8)+10n} 0.1n {lighton(9)} 0.1n {lighton(9)+10n} 1n
+ {lighton(10)} 1n {lighton(10)+10n} 3n {lighton(11)} 3n {lighton(11)+10n} 10n
+ {lighton(12)} 10n {lighton(12)+10n} 100n {lighton(13)} 100n {lighton(13)+10n} 1u)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+14*tread}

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
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9 $&fall10 $&fall11 $&fall12 $&fall13 $&fall14" > sun.params
echo "tclk_s = $&tclks" >> sun.params
echo "read_range = 0 0 0 0 0 0 0 1 1 1 1 1 1 1" >> sun.params
echo "read_charge_c = 0 0 0 0 0 0 0 0 0 0 0 0 0 0" >> sun.params
echo "read_role = 0 1 1 1 1 1 1 0 1 1 1 1 1 1" >> sun.params
echo "read_light_a = 0 0.1e-9 1e-9 3e-9 10e-9 100e-9 1e-6 0 0.1e-9 1e-9 3e-9 10e-9 100e-9 1e-6" >> sun.params
echo "c1_f = $&c1f" >> sun.params
echo "c2_f = $&c2f" >> sun.params
write sun.raw v(outr) v(outs)
.endc
.end
