wisp-colamp read: one pixel in each range against 2Q/C, then over-exposed pixels
.include $ROOT/benches/channel.spice

* READS
* 0 flush, 1 high range 10 fC, 2 low range 40 fC, 3 low range and 4 high range at twice the full
* well (100 fC). The range input changes in the middle of reads 1 and 3, so each change must wait
* for the next read.
.param qover = 100e-15
VRANGE rangesrc 0 pwl(0 0 {tfirst+1.5*tread} 0 {tfirst+1.5*tread+10n} {vddd}
+ {tfirst+3.5*tread} {vddd} {tfirst+3.5*tread+10n} 0)
VTRACK tracksrc 0 0
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {10e-15/tpulse} {lightoff(1)} {10e-15/tpulse} {lightoff(1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {40e-15/tpulse} {lightoff(2)} {40e-15/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {qover/tpulse} {lightoff(3)} {qover/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {qover/tpulse} {lightoff(4)} {qover/tpulse} {lightoff(4)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam mimarea={cap_carea}
.csparam tclks={tclk}
.csparam tstop={tfirst+5*tread}

.control
save v(outr) v(outs) v(s0) v(s01) v(s1) v(shr) v(shs) v(park) v(xch.intout) v(xch.scout) v(xch.holdr) v(xch.holds)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5" > read.params
echo "tclk_s = $&tclks" >> read.params
echo "read_range = 0 0 1 1 0" >> read.params
echo "read_charge_c = 0 10e-15 40e-15 100e-15 100e-15" >> read.params
echo "read_role = 0 1 1 2 2" >> read.params
echo "c1_f = $&c1f" >> read.params
echo "c2_f = $&c2f" >> read.params
echo "mim_area_f_per_um2 = $&mimarea" >> read.params
echo "mim_edge_f_per_um = 40e-18" >> read.params
write read.raw v(outr) v(outs) v(s0) v(s01) v(s1) v(shr) v(shs) v(park) v(xch.intout) v(xch.scout) v(xch.holdr) v(xch.holds)
.endc
.end
