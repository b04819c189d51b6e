wisp-colamp settle: full-scale high-range reads with the signal window D and D + 4 us
.include $ROOT/benches/column.spice
.include $ROOT/build/seq/timing_long.spice
.include $ROOT/benches/seqdrv_pair.spice
XSEQ clk rst_n run range track s0 s01 s1 shr shs mc park s0l s01l s1l shrl shsl mcl parkl vddd 0
+ colamp_seqdrv_pair

* SECOND CHANNEL
* The same channel behind the second build of colamp_seq, on its own bias current, bus and pixel.
IBIASL vdd ibiasl pwl(0 0 1u 2u)
RBIASL vdd ibiasl 1G
XCHL busl vref ibiasl s0l s01l s1l shrl shsl mcl parkl outrl outsl rowl vdd vddd 0 colamp_channel
XPIXL busl rowl pdl offpd 0 colamp_column
.ic v(pdl)=1.0
COUTRL outrl 0 5p
COUTSL outsl 0 5p
.param treadl = {(long_last+1)*tclk}
.param tlightl = {(long_reset_s1_end+2)*tclk}

* READS
* Both channels: 0 flush, 1 full scale (12.5 fC) in the high range. The first channel then reads
* dark in tracking mode. track rises just after the second channel has latched it low for its read 1,
* and the first channel latches it high at its read 2.
.param qfull = 12.5e-15
VRANGE rangesrc 0 0
VTRACK tracksrc 0 pwl(0 0 {tfirst+treadl+4*tclk} 0 {tfirst+treadl+4*tclk+10n} {vddd})
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0 {lighton(1)} 0 {lighton(1)+10n} {qfull/tpulse} {lightoff(1)} {qfull/tpulse}
+ {lightoff(1)+10n} 0)
IPHL pdl 0 pwl(0 0 {tfirst+tlightl} 0 {tfirst+tlightl+10n} {qfull/tpulse} {tfirst+tlightl+tpulse} {qfull/tpulse}
+ {tfirst+tlightl+tpulse+10n} 0)

.csparam tclks={tclk}
.csparam tstop={tfirst+2*treadl}
.csparam longd={long_d}

.control
save v(outr) v(outs) v(outrl) v(outsl) v(s0) v(s0l)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran falll1 when v(s0l)=0.5 fall=1
meas tran falll2 when v(s0l)=0.5 fall=3
echo "s0_fall_s = $&fall1 $&fall2 $&fall3" > settle.params
echo "s0_fall_long_s = $&falll1 $&falll2" >> settle.params
echo "long_d = $&longd" >> settle.params
echo "tclk_s = $&tclks" >> settle.params
write settle.raw v(outr) v(outs) v(outrl) v(outsl)
.endc
.end
