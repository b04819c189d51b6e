wisp-colamp ratio: gain of each range from two charges
.include $ROOT/benches/channel.spice

* READS: FLUSH, HIGH 3 fC AND 10 fC, LOW 12 fC AND 40 fC
VRANGE rangesrc 0 pwl(0 0 {tfirst+2.5*tread} 0 {tfirst+2.5*tread+10n} {vddd})
VTRACK tracksrc 0 0
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {3e-15/tpulse} {lightoff(1)} {3e-15/tpulse} {lightoff(1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {10e-15/tpulse} {lightoff(2)} {10e-15/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {12e-15/tpulse} {lightoff(3)} {12e-15/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {40e-15/tpulse} {lightoff(4)} {40e-15/tpulse} {lightoff(4)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+5*tread}

.control
save v(outr) v(outs) v(s0)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5" > ratio.params
echo "tclk_s = $&tclks" >> ratio.params
echo "read_range = 0 0 0 1 1" >> ratio.params
echo "read_charge_c = 0 3e-15 10e-15 12e-15 40e-15" >> ratio.params
echo "read_role = 0 1 1 1 1" >> ratio.params
echo "c1_f = $&c1f" >> ratio.params
echo "c2_f = $&c2f" >> ratio.params
write ratio.raw v(outr) v(outs)
.endc
.end
