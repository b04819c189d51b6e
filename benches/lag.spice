wisp-colamp lag: a small high-range read after over-exposed reads of the same pixel
.include $ROOT/benches/channel.spice

* READS, ALL HIGH RANGE
* 0 flush, 1 dark, 2 the 10 fC reference after a dark read, 3 twice the full well (100 fC),
* 4 10 fC, 5 ten times the full well (500 fC), 6 10 fC. Reads 4 and 6 must match read 2.
.param qsmall = 10e-15
VRANGE rangesrc 0 0
VTRACK tracksrc 0 0
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(2)} 0 {lighton(2)+10n} {qsmall/tpulse} {lightoff(2)} {qsmall/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {100e-15/tpulse} {lightoff(3)} {100e-15/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {qsmall/tpulse} {lightoff(4)} {qsmall/tpulse} {lightoff(4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {500e-15/tpulse} {lightoff(5)} {500e-15/tpulse} {lightoff(5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {qsmall/tpulse} {lightoff(6)} {qsmall/tpulse} {lightoff(6)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+7*tread}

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
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7" > lag.params
echo "tclk_s = $&tclks" >> lag.params
echo "read_range = 0 0 0 0 0 0 0" >> lag.params
echo "read_charge_c = 0 0 10e-15 100e-15 10e-15 500e-15 10e-15" >> lag.params
echo "read_role = 0 0 1 2 1 2 1" >> lag.params
echo "c1_f = $&c1f" >> lag.params
echo "c2_f = $&c2f" >> lag.params
write lag.raw v(outr) v(outs)
.endc
.end
